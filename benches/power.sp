tonlatch power bench
.param tclk_ns=20
.include benches/macro_tb.spice
.include benches/power_stim.spice

* Start from the checkerboard, as the fill that no cycle is spent on leaves it
.include benches/power_ic.spice

* Save the supply and storage nodes
.save v(VDD) i(VDD) v(CLK)
.include benches/storage_saves.spice

* Simulate a quarter cycle past the 18th rise
* By then the last write's feedback has closed, so its cell can be checked.
.options method=gear klu
.tran 0.1n {18.25*tclk_ns*1n} 0 0.5n

.control
run
let last = length(time) - 1
let vdd_end = v(VDD)[last]
let half = vdd_end/2

* Average the current over 16 whole periods
* In each of them every read line and write line toggles and a cell flips.
meas tran t2 when v(CLK)=$&half rise=2 > /dev/null
meas tran t18 when v(CLK)=$&half rise=18 > /dev/null
meas tran iavg avg i(VDD) from=$&t2 to=$&t18 > /dev/null

* Find every storage node's distance from mid-rail
.include benches/storage_nodes.spice
let split_min = vdd_end
let found = 0
foreach node $storage_nodes
  let s = -1e9
  let s = v($node)[last]
  if s gt -1e8
    let found = found + 1
    let split_min = min(split_min, abs(s - vdd_end/2))
  end
end

* Print the current, unless a node is lost or near mid-rail
echo "storage nodes found: $&found of 128"
if found lt 128
  echo "power: storage nodes missing from the netlist: state unknown"
else
  if split_min gt vdd_end/4
    let idd_ua = -iavg*1e6
    echo "idd_ua = $&idd_ua"
  else
    echo "power: a storage node sits $&split_min V from mid-rail: state unknown"
  end
end
.endc
.end
