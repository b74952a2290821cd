# Open items

These items stand in `signoff/pending`. Each design attempt is recorded in the note named, with its runs. A trial is a run of an attempt's circuit on a private copy of the tree (schematic) that is not in the tree. Runs are named as in Clock PLL with phase-error monitor, ASAP7 (Results).

| item | figure in the tree | budget or limit | best figure in a trial | why the trial is not in the tree | note |
|---|---|---|---|---|---|
| noise budget, V-to-I and ring lines | V-to-I 1.71 ps and ring 1.09 ps at typ (I1, model estimate, 2.24 ps in all); 2.17 and 1.43 ps at slow_hot | 1.2 and 1.0 ps | V-to-I 1.43 ps at a mirror ratio of 2.75 (attempt 7, estimate 2.37 ps before the filter's scaling) | a ratio of 2.75 takes 1.7 fF more from C3 for 0.2 ps, and the output device's own 0.63 ps needs a lower gm/I that the headroom at the crossing of slow devices and fast passives does not allow (flatness 7.95% against 8% at l = 80 nm); no attempt yet on the ring line | noise-jitter-stretch |
| pump trim top | 1.723 at slow_hot on the pump scaled by three (F2, pump_currents) | 1.8 | 1.810, 1.805, 1.808 at typ, slow_hot and fast_cold (attempt 3, on the unscaled pump) | on attempt 3 the transistor loop at typ overshoots 28.7% against the model's 21.6%, so the settling and overshoot agreement reach 24.0 and 24.8% against the 20% limit of the specification; three attempts are recorded | pump-trim-top |
| spur against the loop's transistor run | the pfd_pump bench reads 8 to 17 dB less at 250 MHz and 8 to 11 dB less at 125 MHz than the loop bench's settled run (P2 against the C5 loop runs) | 3 dB | | the loop's 40 cycles end before its phase step has settled, with 56 to 106 aC of net pump charge a cycle at typ against 0.3 aC of leakage, and a settled loop run needs about 28 more cycles | pump-spur-loop-agreement |
| fitted damping of the transistor loop | 0.607 at typ (C7); 0.618 on the C5 runs | 0.62 to 0.68 | a pump trim constant of 152 for 144 raises it by about 0.014 with the pole damping at most 0.69 (arithmetic on the C5 parameter set) | not built; on the merged parameter sets the logic's rule and its cold start pick different icp codes at N = 16, so the constant must be read again there | model-damping-fit |
| figure of merit printed by a bench | −232.3 dB at typ from the jitter of the model bench and the power of the loop bench (I1) | printed at every corner | | the model bench has no power figure | |
| monitor trim range at slow_cold | −18.2 to +17.7 mV (X2, operating points of attempt 2, in the tree) | ±20 mV | −18.6 to +18.0 mV (attempt 1) | the supply enters the trim line's current through its resistor, and a trim line without the supply term swung by 1.78 between corners | monitor-trim-range |
| monitor bench CPU | 1037 CPU-seconds at fast_cold in C5 on attempt 2, against 892 for the first cell on the same machine | no rise | | two sweeps and two cal scans still stop on the step size under trap and rerun under gear | monitor-trim-range |
| CI time | 4783 s of CI wall time and 361.0 CPU-minutes of rows in C7 on the low-jitter revision (2929 s and 233.9 in C5); the faults print no CPU | about 30 minutes, 180 CPU-minutes with the faults and no simulator run over 20 | about 100 CPU-seconds saved in each characterisation (in the tree since fa59209) | the loop, selftest, monitor and model benches and the flow set the rest | ci-characterisation-cpu, flow-route-time |
| overshoot agreement at the fast_hot crossing | 22.9% (X3's transistor run against the model with the V-to-I lag); 23.2% in X3 | 20% | | no design attempt yet; the skew deck's ring stand-in is the suspect, as the model settles 2.5 ps farther from zero than the transistors | model-crossing-overshoot, model-v2i-lag |
| crossings of the low-jitter cells | `make crossings` not rerun on the V-to-I, lpf and cp of the revision | every bench at the four crossings | the vco bench at the crossing of slow devices and fast passives (V2) and the filter's preset deck at every crossing (F2) | not run in this revision | |
