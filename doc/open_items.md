# Open items

These items stand in `signoff/pending`. Each design attempt is recorded in the note named, with its runs. A trial is a run of an attempt's circuit on a private copy of the tree (schematic) that is not in the tree. Runs are named as in Clock PLL with phase-error monitor, ASAP7 (Results).

| item | figure in the tree | budget or limit | best figure in a trial | why the trial is not in the tree | note |
|---|---|---|---|---|---|
| noise budget, filter resistors | 1.49 ps at typ (C5, model estimate: R3 1.26 ps, R 0.80 ps) | 1 ps | 1.24 ps with R3 at 5 kΩ on the first V-to-I (attempt 2, 0.55° less phase margin), 1.31 ps with C2 traded for C3 (attempt 3) | R alone gives 0.8 to 0.97 ps, so the line is out of reach within R3 and C3; it needs R and R3 lower with C1 and the pump current higher by the same factor | noise-jitter-stretch |
| pump trim top | 1.72 at slow_hot (pump_currents) | 1.8 | 1.810, 1.805, 1.808 at typ, slow_hot and fast_cold (attempt 3: attempt 2's rvt bit switches, wide mirrors and switch copy, with 16-fin amplifier pairs, a 192-fin dump sink and the edge deck started from a settled pump) | on attempt 3 the transistor loop at typ overshoots 28.7% against the model's 21.6%, so the settling and overshoot agreement reach 24.0 and 24.8% against the 20% limit of the specification; three attempts are recorded | pump-trim-top |
| bleed spread | 5.8, 4.2, 7.7% (pump_currents) | about 5% | 3.24, 2.40, 4.22% (attempt 3) | the same cell as above | pump-bleed-spread |
| monitor trim range at slow_cold | −18.2 to +17.7 mV (X2, operating points of attempt 2, in the tree) | ±20 mV | −18.6 to +18.0 mV (attempt 1) | the supply enters the trim line's current through its resistor, and a trim line without the supply term swung by 1.78 between corners | monitor-trim-range |
| monitor bench CPU | 1037 CPU-seconds at fast_cold in C5 on attempt 2, against 892 for the first cell on the same machine | no rise | | two sweeps and two cal scans still stop on the step size under trap and rerun under gear | monitor-trim-range |
| CI time | 2929 s of CI wall time in C5 on an idle machine, 233.9 CPU-minutes of rows and 647 s of wall time in the faults, which print no CPU | about 30 minutes, 180 CPU-minutes with the faults and no simulator run over 20 | about 100 CPU-seconds saved in each characterisation (in the tree since fa59209) | the loop, selftest, monitor and model benches and the flow set the rest | ci-characterisation-cpu, flow-route-time |
| overshoot agreement at the fast_hot crossing | 23.2% (X3, revised V-to-I); 29.0% in X1. With slow devices and fast passives 10.0% in X3, met (28.8% in X1) | 20% | | no design attempt yet; the skew deck's ring stand-in is the suspect, as the model settles 2.5 ps farther from zero than the transistors | model-crossing-overshoot |
