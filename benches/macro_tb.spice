* The whole macro on its bench, shared by the whole-macro decks: tonlatch (instance
* XDUT, with the levels above the leaf cells) on supply VDD = {vdd}, and the
* specification's output load, one sky130_fd_sc_hd__inv_1 a pin on its own supply
* VDDQ (the loads' current is not the macro's). Each deck adds its stimulus, which
* drives the input pins (CLK WE WA0-3 D0-7 REA REB RAA0-3 RAB0-3) through 50 ohm.
.include cells/tonlatch.spice
.include cells/tl_array.spice
.include cells/tl_row.spice
.include benches/loads.spice
VDD VDD 0 {vdd}
XDUT CLK WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7
+ REA REB RAA0 RAA1 RAA2 RAA3 RAB0 RAB1 RAB2 RAB3
+ QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDD 0 tonlatch
VDDQ VDDQ 0 {vdd}
XLOAD QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDDQ 0 tl_qloads
