tonlatch read access bench
* Both ports read from stored words, every timed read flipping every bit: words 5 and
* 10 together, then apart over words 4, 5 and 13, then words 7 and 8 together
.param tclk_ns=20
.param tc={tclk_ns*1n}
.include benches/access_stim.spice
.include benches/access_ic.spice
.include benches/access_tb.spice

.control
run
.include benches/access_timing.spice
.include benches/storage_nodes.spice
.include benches/access_probes.spice
.include benches/access_measure.spice
.endc
.end
