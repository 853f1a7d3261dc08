tonlatch standby bench
.param tclk_ns=20
.include benches/macro_tb.spice
.include benches/standby_stim.spice

* Start with every cell storing 0
.include benches/standby_ic.spice

* Save the supply and storage nodes
.save v(VDD) i(VDD) v(CLK)
.include benches/storage_saves.spice

* Simulate one cycle, which raises the write lines, then 1 us with the clock stopped
* Take the current from a transient, since latches from an operating point can sit
* metastable. Steps of at most 2 ns: truncation-error control still refines the cycle's
* edges, and the quiet microsecond reads within 0.002 % of 0.5 ns steps.
.options method=gear klu
.tran 0.1n {1*tclk_ns*1n+1u} 0 2n

.control
run
let last = length(time) - 1

* Average the current over the last two 200 ns windows
* The stop time follows tclk_ns, so the windows count back from the run's end.
let tend = time[last]
let t_early = tend - 400n
let t_late = tend - 200n
meas tran iearly avg i(VDD) from=$&t_early to=$&t_late > /dev/null
meas tran ilate avg i(VDD) from=$&t_late to=$&tend > /dev/null

* Find the highest stored 0
.include benches/storage_nodes.spice
let vdd_end = v(VDD)[last]
let s0_max = 0
let found = 0
foreach node $storage_nodes
  let s = -1e9
  let s = v($node)[last]
  if s gt -1e8
    let found = found + 1
    let s0_max = max(s0_max, s)
  end
end

* Print the currents, unless a node is lost or not a clean 0
echo "storage nodes found: $&found of 128"
if found lt 128
  echo "standby: storage nodes missing from the netlist: state unknown"
else
  if s0_max lt vdd_end/4
    let idd_ua = -ilate*1e6
    let idd_early_ua = -iearly*1e6
    let s0_max_mv = s0_max*1000
    echo "idd_ua = $&idd_ua"
    echo "idd_early_ua = $&idd_early_ua"
    echo "s0_max_mv = $&s0_max_mv"
  else
    echo "standby: a stored 0 sits at $&s0_max V, above VDD/4: not the pattern written"
  end
end
.endc
.end
