* Read-access testbench
* The access benches include it after their clock period and their stimulus, which
* sets ncycles.
.include benches/macro_tb.spice

* Hold a receiver copy at its trip
* Its input is tied to its output, so it sits at OUT = RBL. A ramp is no substitute,
* since the receiver settles in hundreds of ns near its trip. Its own supply keeps its
* standing current out of the macro's.
VDDT VDDT 0 {vdd}
XRXT TRIPN VDDT 0 TRIPN VDDT 0 tl_rx

* Save the pins, lines and outputs
.save v(VDD) v(CLK) v(TRIPN)
+ v(RAA0) v(RAA1) v(RAA2) v(RAA3) v(RAB0) v(RAB1) v(RAB2) v(RAB3)
.include benches/access_saves.spice
.include benches/storage_saves.spice

* Simulate every cycle
* Use Gear, because trapezoidal integration rang at the clock edges. Steps of at most
* 0.1 ns, since the receiver output crosses slowly: halving them moves no corner's
* figure by 1 %.
.options method=gear klu
.param tstep=0.1n
.tran 0.1n {ncycles*tc} 0 {tstep}
