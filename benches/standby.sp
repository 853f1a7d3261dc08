tonlatch standby: clock stopped, all wordlines low, worst-leakage pattern
* The whole macro writes 0 to every word and reads it back through both ports, then
* spends one low phase with WE = 0, D = 0xFF and both read ports disabled, so every
* write line sits high over stored zeros (design review R5) and every read line is
* clamped low (R3); the clock then stops high (benches/patterns.py, standby_schedule).
* The supply current is the average of the macro's VDD current over the last
* 200 ns of a 1 us settle after the clock stops (a transient, never an operating point:
* latches from an operating point can sit metastable). Outputs drive one
* sky130_fd_sc_hd__inv_1 each, on their own supply.
* Prints idd_ua (row standby), idd_early_ua (the 200 ns before, to show it has
* settled) and s0_max_mv (the highest stored 0 at S, design review R5). Fails itself
* (no figure) where a storage node is not a clean 0 (above VDD/4) at the end, or where
* fewer than all 128 are found (R9).
.param tclk_ns=20
.include benches/macro_tb.spice
.include benches/standby_stim.spice

.save v(VDD) i(VDD) v(CLK)
.include benches/storage_saves.spice
* 17 cycles, then 1 us with the clock stopped.
.options method=gear klu
.tran 0.1n {17*tclk_ns*1n+1u} 0 0.5n

.control
run
let last = length(time) - 1
* The stop time follows tclk_ns; windows count back from the run's end.
let tend = time[last]
let t_early = tend - 400n
let t_late = tend - 200n
meas tran iearly avg i(VDD) from=$&t_early to=$&t_late > /dev/null
meas tran ilate avg i(VDD) from=$&t_late to=$&tend > /dev/null
* Design review R2 and R5: every cell must hold a clean 0, found by its flat-row
* name (R9).
let vdd_end = v(VDD)[last]
let s0_max = 0
let found = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach b 0 1 2 3 4 5 6 7
    let s = -1e9
    let s = v(xdut.xarr.xr{$r}.xb{$b}_s)[last]
    if s gt -1e8
      let found = found + 1
      let s0_max = max(s0_max, s)
    end
  end
end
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
