tonlatch power: supply current at 50 MHz, a write and two reads every cycle
* The pattern bench's stimulus (benches/patterns.py): the first 16 cycles write every
* word (0x55/0xAA by word) while both ports read behind; the next 16 write the inverse
* while port A reads the word written one cycle before and port B the word written two
* cycles before, so both ports step through different words each cycle and every read
* line toggles. idd_ua is the macro's VDD current averaged over those 16 cycles
* (from the 16th CLK rise to the 32nd). Outputs drive one sky130_fd_sc_hd__inv_1 each, on their
* own supply (their current is not the macro's). Fails itself (no figure) where a
* storage node sits within VDD/4 of mid-rail at the end (design review R2), or where
* fewer than all 128 are found (R9).
.param tclk_ns=20
.include benches/macro_tb.spice
.include benches/pattern_stim.spice

.save v(VDD) i(VDD) v(CLK)
.include benches/storage_saves.spice
.options method=gear klu
* A quarter cycle past the 32nd rise: the last write has ended and its cell's
* feedback has closed before the storage nodes are checked.
.tran 0.1n {32.25*tclk_ns*1n} 0 0.5n

.control
run
let last = length(time) - 1
let vdd_end = v(VDD)[last]
let half = vdd_end/2
* 16 whole periods, from the 16th CLK rise to the 32nd.
meas tran t16 when v(CLK)=$&half rise=16 > /dev/null
meas tran t32 when v(CLK)=$&half rise=32 > /dev/null
meas tran iavg avg i(VDD) from=$&t16 to=$&t32 > /dev/null
* Every storage node, found by its flat-row name (R9), away from mid-rail (R2)
let split_min = vdd_end
let found = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach b 0 1 2 3 4 5 6 7
    let s = -1e9
    let s = v(xdut.xarr.xr{$r}.xb{$b}_s)[last]
    if s gt -1e8
      let found = found + 1
      let split_min = min(split_min, abs(s - vdd_end/2))
    end
  end
end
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
