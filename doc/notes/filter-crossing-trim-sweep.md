# Filter trim bench stops at the cold crossings on its DC sweep

The loop filter bench (`benches/filter_lpf.py`) stops with "resistance does not rise with every code step" at slow_cold and with fast devices and slow passives, and gives no figures there. It runs at fast_hot and with slow devices and fast passives, where the resistance at the nominal code is 6.58 and 6.64 kΩ, code 0 and code 31 stand at 0.556 and 1.786 of it, the steps lie between 2.27 and 7.14%, the preset settles in 13.2 and 17.7 ns and the leakage is under 4.7 nA. The figures are from the schematic.

The circuit is monotonic at both cold crossings. Operating points of the same deck, one code at a time, give 6.32, 6.49, 6.66 and 6.85 kΩ for codes 6 to 9 at 0.2 V at slow_cold, where the sweep gave 6.85, 7.05, 6.65 and 6.84 kΩ. With fast devices and slow passives they give 13.62, 14.43, 15.33 and 16.35 kΩ for codes 27 to 30 at 0.325 V, where the sweep gave 13.60, 14.40, 12.25 and 16.32 kΩ.

## Cause

Each code's `dc` sweep starts from the solution of the code before, and the control inverters of the trim network land on a wrong state. At slow_cold, codes 6 and 7 leave `on4` at 0.05 V where it must be at vdd, so the 16-unit leg conducts through its p-channel device alone, and the resistance at 0.2 V comes out 8% high. With fast devices and slow passives, code 29 leaves `on2` at vdd where it must be at 0 V, so an off leg conducts and the resistance comes out 20% low. The same state was seen before at codes 29 and 31 of that crossing, which is why the model's characterisation steps the codes in one transient.

## Attempts

1. The bench now steps the trim network through every code and node voltage in one transient (32 codes by 11 voltages from 0.2 to 0.45 V, 2 ns a step) and reads each step at the end of its hold, with the same deck as the model's characterisation. Every solution follows on from the last as the bits change, so the inverters cannot land on a wrong state. The schematic bench then runs at all four crossings, with the resistance rising at every code.

At typ, slow_hot and fast_cold the resistance at every code and voltage agrees with the dc sweep within 0.02%, and every figure of the bench stays within 0.5% except the change of resistance over the control window. That figure is a difference of about 0.25% of the resistance and moves by up to 0.006 points (4.5% of itself at fast_cold). The old dc sweep at the default tolerances was off by up to 0.9·10⁻⁴ of the resistance, rising with the node voltage. The same sweep with `reltol=1e-6` agrees with the transient within 1.3·10⁻⁵ at every point of the three corners, so the new figures stand and the old ones carried the sweep's convergence error. The bench takes about 34 s of CPU at each corner against 26 s before.

| crossing | R at code 20 (kΩ) | code 0, code 31 | steps (%) | window change, worst code (%) | preset settling (ns) | leakage (nA) |
|---|---|---|---|---|---|---|
| slow_cold | 9.854 | 0.556, 1.786 | 2.27 to 7.14 | 0.502 | 29.0 | −0.11 |
| fast_hot | 6.578 | 0.556, 1.786 | 2.27 to 7.14 | 0.307 | 13.2 | −4.68 |
| slow devices, fast passives | 6.635 | 0.556, 1.786 | 2.27 to 7.14 | 0.747 | 17.7 | −2.14 |
| fast devices, slow passives | 9.790 | 0.556, 1.786 | 2.27 to 7.14 | 0.093 | 15.4 | −0.18 |

## Fix

Attempt 1 is in the bench. `benches/lpf_trim.cir` is gone, and the bench and the characterisation share one stepped deck.

## Runs

The dc sweep's misses were found by `tools/crossings.py` in `build/runs/crossings/filter_lpf/<crossing>`, which now holds later runs, and its operating-point and sweep checks are `check.sp` and `sweep.sp` in `build/runs/crossings/filter_lpf/check_slow_cold` and `check_fdsp`, run by hand. Attempt 1 was run on the schematic. The dc sweep and the transient ran back to back at typ, slow_hot and fast_cold in `build/runs/filter_before/<corner>` and `build/runs/filter_after/<corner>`, the sweep with tight tolerances in `build/runs/filter_check/<corner>`, and the crossings again by `tools/crossings.py`, kept in `build/runs/crossings_slvt/filter_lpf`. After the p-channel switches of the trim network became lvt (see the note on the rc_cal trim range), the bench ran again at the four crossings into `build/runs/crossings/filter_lpf` and rose with every code there too.
