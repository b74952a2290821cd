# Open items

These items stand in `signoff/pending`. Each design attempt is recorded in the note named, with its runs. A trial is a run of the attempt's circuit on a private copy of the tree (schematic), and no trial circuit is in the tree yet.

| item | figure in the tree | budget or limit | best figure in a trial | why the trial is not in the tree | note |
|---|---|---|---|---|---|
| jitter, stretch row | 4.16 ps at typ (R1, model estimate) | 4 ps | 2.82 ps with the V-to-I mirror ratio at 6.875 (attempt 1), 3.05 ps with the tuning change below as well | on that circuit the transistor loop at typ overshoots 19.6% against the model's 23.2%, so the overshoot agreement goes from 11.0 to 18.7% of its 20% limit (`build/runs/lead/loop_noise_typ`); the model has to follow first | noise-jitter-stretch |
| noise budget, ring with V-to-I | 3.71 ps (R1) | 2.5 ps | 2.11 ps (attempt 1) | as above | noise-jitter-stretch |
| noise budget, filter resistors | 1.80 ps (R1) | 1 ps | 1.24 ps with R3 at 5 kΩ (attempt 2, 0.55° less phase margin), 1.31 ps with C2 traded for C3 (attempt 3) | R alone gives 0.97 ps, so the line is out of reach within R3 and C3; it needs a smaller R with C1 and the pump current larger | noise-jitter-stretch |
| tuning ratio | 1.389, 1.359, 1.360 at typ, slow_hot, fast_cold (C3, vco) | 1.25 to 1.35 | 1.258 to 1.349 at every corner and crossing (attempt 3: share from a weakly inverted device, 14 kΩ input, 15-fin band unit) | jitter rises to 4.73 ps, fast_hot sits 0.001 inside the budget, and the loop, pfd_pump and monitor benches and mismatch were not run on it | vco-tuning-ratio |
| oscillator at the crossings | half span over step 0.90, K_VCO flatness 10.3%, tuning ratio 1.54 (X1) | ≥ 1, ±8%, 1.25 to 1.35 | 1.07, 6.4%, 1.324 (attempt 3) | as above | vco-crossings |
| pump trim top | 1.72 at slow_hot (pump_currents) | 1.8 | 1.805 (attempt 2: rvt bit switches, wider switches and mirrors, a switch copy under the diode) | static phase error with mismatch rises to 15.84 ps at fast_cold (10.47 now), the spur to −66.7 dBc (−90.6 now), and the planted trim fault would stop the model bench instead of lowering its bandwidth | pump-trim-top |
| bleed spread | 5.8, 4.2, 7.7% (pump_currents) | about 5% | 3.19, 2.40, 4.14% (attempt 2) | the same cell as above | pump-bleed-spread |
| monitor trim range and step | ±19 mV at fast_cold, step 1.04 mV at slow_hot (trim scans) | ±20 mV, about 0.7 mV | ±21 mV, step 0.68 to 0.70 mV (attempt 1: beta-multiplier tail, trim units on a line of their own) | the four-cycle scan keeps a neighbouring code at one seed at slow_hot, the flag falls later after power-up (78 against 35 ns at typ), seven runs stop on the step size, and the bench costs more CPU | monitor-trim-range |
| CI time | 2944 s of CI wall time in C4 on an idle machine, 237.1 CPU-minutes of rows and 702 s of wall time in the faults, which print no CPU | about 30 minutes, 180 CPU-minutes with the faults and no simulator run over 20 | about 100 CPU-seconds saved in each characterisation (in the tree since fa59209) | the loop, selftest, monitor and model benches and the flow set the rest | ci-characterisation-cpu, flow-route-time |
| crossings | the misses of run X1 in Crossings | every row | | not mended yet | the crossing notes |
