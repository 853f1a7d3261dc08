# tonlatch: design notes

Each failure met while designing, with its symptom, cause and fix, newest last. Figures
name the run that made them (bench, corner, schematic or extracted).

## 1. Pattern bench stopped at a clock edge, and ran far too slowly

- Symptom: the first pattern run at tt (schematic) stopped at 80 ns with "Timestep too
  small ... trouble with node vsclk#branch", after four minutes for 80 of 690 ns.
- Cause: the deck's 20 ps output step also capped ngspice's internal step (TMAX
  defaults to TSTEP), so every quiet stretch of each cycle was taken in 20 ps steps;
  and trapezoidal integration rang at the 50-ohm-driven clock edge until the step
  collapsed.
- Fix: gear integration, the KLU solver, and a 0.5 ns step cap (truncation-error
  control still refines every edge). 100 ns of the macro then took 27 s against
  220 s, and the whole pattern at tt ran in 3 min 13 s (three variants side by side),
  with 0 bit errors.

## 2. Power bench refused its own figure

- Symptom: the power bench at tt (schematic) measured 95.6 uA but printed no figure:
  its end-of-run guard (design review R2) found a storage node 0.37 V from mid-rail.
- Cause: the run stopped exactly at the CLK rise that ends the last write; a 1 being
  written sits at VDD - Vt through the nMOS write pass until the wordline has fallen
  and the feedback pass has closed. The guard was right to refuse.
- Fix: the run stops a quarter cycle after the 32nd rise, and the current is averaged
  between the 16th and 32nd rises, found on CLK itself.

## 3. A stored 0 sits above ground in hold

- Symptom: an operating point of tl_bit alone at ss_cold (WWL = 0, WBL = 0) gives
  S = 0.28 V for a stored 0.
- Cause: in hold, the feedback pass's gate (WWL) is at 0 V and F = 0, so the pMOS
  passes a 0 only towards its threshold; S is held by subthreshold currents alone
  (design review R5).
- Fix: none needed at this point; the hold bench prints S's settled low (s_low_mv)
  and the hold margin with WBL opposite, and the standby bench prints the highest
  stored 0 in the macro after writes (17 mV at ff_hot, schematic): a transient that
  starts from writes settles far lower than that operating point.
