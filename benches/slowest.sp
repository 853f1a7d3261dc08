tonlatch slowest read bench
* Both ports from word 8 to 7, where every address bit changes, with address-unique
* data (0x87 and 0x78): the macro's slowest read
.param tclk_ns=20
.param tc={tclk_ns*1n}
.include benches/slowest_stim.spice
.include benches/access_ic.spice
.include benches/access_tb.spice

.control
run
.include benches/slowest_timing.spice
.include benches/storage_nodes.spice
.include benches/access_probes.spice
.include benches/access_measure.spice
.endc
.end
