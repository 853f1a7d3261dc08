* Whole-macro testbench
.include cells/tonlatch.spice
.include cells/tl_array.spice
.include cells/tl_addr.spice
.include cells/tl_col.spice
.include cells/tl_row.spice
.include benches/loads.spice

* Place the macro
VDD VDD 0 {vdd}
XDUT CLK WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7
+ REA REB RAA0 RAA1 RAA2 RAA3 RAB0 RAB1 RAB2 RAB3
+ QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDD 0 tonlatch

* Load the outputs from their own supply
* The loads' current is kept out of the macro's.
VDDQ VDDQ 0 {vdd}
XLOAD QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDDQ 0 tl_qloads
