# Monitor trim step followed the temperature

## Cause

The trim step is the trim unit's current over the input pair's gm. The units and the tail were mirrored from one bias line, so the step was the pair's current-to-gm ratio over 80 (the units in one side of the pair). The pair runs in moderate inversion, where that ratio is about 2.3 thermal voltages (58.7, 82.0 and 46.3 mV at typ, slow_hot and fast_cold), and the step was 0.746, 1.044 and 0.588 mV, a spread of 1.78 to 1. With 32 codes on each side of code 32, a range of ±20 mV needs a step of at least 0.625 mV and the trim step budget of 4 ps allows about 0.70 mV, so every corner has to fall inside a spread of 1.12 to 1. No bias that feeds the tail and the units from one line can change the ratio, a constant-gm bias included. The units must be set against a different reference from the tail, so that the unit tracks the pair's gm.

## Attempts

Attempt 1 feeds the tail from a beta multiplier and the trim units from a line of their own. The multiplier's narrow device is one input device (8 fins at 100 nm) at the pair's current, so the pair's gm is set by the multiplier's resistor. The trim line is the supply less one n-channel gate voltage across a resistor, so the unit current over the pair's gm is close to a fixed voltage. The first version had an n-channel multiplier at 400 nm and a super-low-threshold diode on the trim line, and its step was 1.20, 1.44 and 1.14 mV (spread 1.27). That multiplier did not run at the pair's density, so the pair's gm drifted against it by 6 to 7% each way. At slow_hot the diode also sat 86 mV above ground, under three thermal voltages, and its copy carried about 17% more current than it, against 9% at the other corners. A p-channel multiplier at the pair's density with a regular-threshold diode gave 0.754, 0.830 and 0.742 mV (spread 1.12). The rest came from the pair's gm, which still fell 5% short of the multiplier's at slow_hot. A copy of the multiplier's current, which grows with temperature, now draws about a fifth of the resistor's current off the trim line and lowers the unit most at slow_hot. The step over all 64 codes is then 0.679, 0.689 and 0.704 mV, and the range is −21.7 to +21.1, −22.0 to +21.4 and −22.5 to +21.9 mV. These figures are from the schematic, with the first stage held at balance. This attempt meets the row at the three corners. It is given below as the fix, with one point open (the four-cycle scan at slow_hot seed 1).

## Fix

The fix is attempt 1. It is not applied to the cell. It adds eleven transistors and three resistors (the multiplier with its start-up, and the trim line) and takes out `Rbias`. The trim units, the fixed half scale and the half unit move to the new line `trimbias`. The tail line `bias` keeps its diode and its hold capacitor. The pair's tail current changes from 4.06, 3.78 and 4.92 µA a side to 4.2, 5.1 and 3.9 µA, and the monitor's supply current at typ changes from about 16 to 28 µA.

| corner | step over 64 codes (mV) | range (mV) | scan-fit step, nominal (mV) | missed / false flags | trip at nominal, fb late / early (ps) | trip over nominal and seeds (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| typ | 0.679 | −21.7 to +21.1 | 0.661 | 0 / 0 | 50.05 / 50.58 | 46.3 to 53.4 | 1356 |
| slow_hot | 0.689 | −22.0 to +21.4 | 0.616 | 0 / 0 | 49.69 / 50.38 | 45.5 to 56.0 | 1089 |
| fast_cold | 0.704 | −22.5 to +21.9 | 0.703 | 0 / 0 | 49.19 / 49.50 | 46.5 to 52.3 | 1127 |

The scan-fit step is the one `monitor_trim` prints. It fits trip codes at three thresholds that span only 11 to 19 codes, so one code moves it by 5 to 9%, and the step over 64 codes is the finer figure. Over seeds 1 to 5 and 8 at the three corners, the step over 64 codes lies between 0.636 and 0.837 mV, and the smallest range is −20.35 to +19.75 mV (seed 5 at typ). Every seed is monotonic through code 32 in the trim scans, and the R7 scans cross zero at every corner.

At the crossings of the supply, temperature and passive ranges the step is 0.581 (slow and cold), 0.695 (fast and hot), 0.680 (slow transistors, fast passives) and 0.697 mV (fast transistors, slow passives), against 0.585, 0.964, 1.172 and 0.514 mV in the present cell (its last three from codes 30 to 34 only). Slow and cold still reaches only −18.6 to +18.0 mV, as the present cell reaches −18.7 to +18.2 mV there. The supply is low at that crossing and the diode's gate voltage high, so the unit current, scaled by the resistor, is 18% below typ. A diode of super-low threshold at four fins moved it only to 0.89 of typ while fast_cold rose to 1.04 (operating points only).

The `monitor` bench was run with one worker on nominal and seeds 1, 2, 3, 5 and 8 at each corner. The present cell's figures in Phase-error monitor (Results) are 49.6 / 50.1, 48.8 / 49.4 and 49.7 / 49.9 ps at nominal and 47.7 to 54.5, 45.1 to 56.3 and 47.6 to 52.4 ps over the seeds, so the trip moves little. At slow_hot seed 1 the scan's first flagging code was 38 and its first quiet code 36, and the logic kept 37. A scan of that seed with 64 cycles a code kept 38, so four cycles a code are no longer enough for every seed, and the trip there (54.5 and 52.0 ps) carries one step of that. Scans with 64 cycles a code kept the bench's code at slow_hot for nominal and seeds 2, 3, 5 and 8, and at fast_cold for nominal. The present cell kept code 31 at slow_hot seed 1 with both holds. Note that the added devices change which device each seed's draws reach, so a seed's offset differs between the two cells. The trim unit at slow_hot is 40.5 nA against 47.3 nA in the present cell, which may slow the comparator near the null, but this was not checked.

Five follow-ups go with the change. The slow code at slow_hot seed 1 is the first. The power-up is the second. From a start under `uic` with the clocks idle, cal low and clear held at code 32, the flag falls 78.2 ns into the run at typ and 214.6 ns at slow_cold, against 34.8 and 126.3 ns in the present cell. This makes the false flag of the self-test's settling run at slow_cold (see the note on the bias start-up at slow_cold) later still, and it leaves less margin at typ against a quiet window that opens 24 reference cycles after the release of clear. These runs start the monitor alone, not the self-test's deck. The selftest and loop benches were not run on the change. The test of the transistor self-test must count 728 transistors in place of 717. At typ three of the six sweeps, and at fast_cold two sweeps and two cal scans, stopped with "timestep too small" and were rerun under `method=gear`, so the bench took 1356, 1089 and 1127 CPU-seconds at typ, slow_hot and fast_cold, against 13.4 to 16.4 CPU-minutes a corner in Clock PLL with phase-error monitor (Benches and CPU). The typ nominal sweep stopped as the flag switched at 8.14 ns. The same sweep of the present cell at code 32 ran under `method=trap` in 176 s, and a 200 fF capacitor on `trimbias` did not move the stop. The trim table in Phase-error monitor (Offset trim) and the monitor row in Clock PLL with phase-error monitor (Blocks) give the old step and would need the new one.

## Runs

All runs are in `build/runs/monitor-trim-range` of the work tree `/work/wt/monitor`. The operating-point steps are in `base`, `a1_try1` to `a1_try6`, `a1_seeds` and `base_seeds`, the four-fin diode in `slvt4`, with the ranges over 64 codes in `a1_range`, `a1_range_cross`, `base_range` and `base_cross`. The scans of `monitor_trim` are in `a1_trim_CORNER`, the `monitor` bench (one worker) in `a1_monitor_CORNER`, and `review` in `a1_review_CORNER`. The scans with 64 cycles a code are in `a1_hold64_CORNER_SEED`, and the present cell's in `base_hold4_slow_hot_seed1` and `base_hold64_slow_hot_seed1`. The power-up runs are in `a1_start_CORNER` and `base_start_CORNER`. The stop under `method=trap` is in `a1_sweep_typ_trap`, next to the present cell's sweep in `base_sweep_typ`.
