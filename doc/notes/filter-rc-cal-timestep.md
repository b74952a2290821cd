# rc_cal bench aborts at the comparator edge

With a 0.5 ns step cap the rc_cal transient stopped with "timestep too small" just as `done` switched, for most codes at typ. A 0.1 ns cap still failed for 9 of 32 codes at fast_cold, and `method=gear` failed in the same way. Each abort came on the first step after a large step across the output edge, while the output inverter's drain dipped a fraction of a millivolt below ground. Trapezoidal ringing of about 1 mV between steps was also seen on `startb` and `top`, which only device capacitance holds.

One code's operating point also printed a singular-matrix warning on a switch's internal node during gmin stepping, and the runner treats that warning as fatal.

The bench now caps the step at 0.05 ns, ends each code's transient shortly after the latest expected `done`, and sets `rshunt=1e12`. With these settings all 32 codes finish at each corner. The cell was not changed for this. A heavier load on `done` (10 fF) or on `startb` (1 fF) also removed the abort, so the cause appears to lie in the solver's step control rather than in the circuit.

Runs: `build/runs/filter/rc_cal_typ` and `build/runs/filter/rc_cal_fast_cold` from `benches/rc_cal.cir`.
