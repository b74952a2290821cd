# rc_cal trim range short of the R1 case at fast_hot

The design review's R1 row asks that rc_cal at rtrim code 31, with R·C at 0.6 of nominal, finishes no earlier than the logic's count target of 165.5 ns. At the fast_hot crossing (ff, 0.665 V, 125 °C) the review bench gives a margin of −1.14%, so code 31 finishes 1.9 ns ahead of the target and the row is missed. The other three crossings meet it: slow_cold 6.96%, slow devices with fast passives 1.34% and fast devices with slow passives 6.79%. The high side (code 0 with R·C at 1.5) has 13.7 to 15.5% at all four.

This is a schematic result. The corner's own R·C at fast_hot is 0.64, inside the range, and the logic there picks rtrim 30 of 31 (pump_crossings and loop runs), so the loop still trims. The row is missed only in the R·C spread that the review adds on top.

## Cause

R1 replaces the corner's passive scales, so the four crossings run the same ideal resistors and capacitor and differ only in devices, supply and temperature. The short case is the capacitor at 0.6 with the resistors at nominal. Its time to the ramp crossing is 175.9 ns at slow_cold, 167.7 ns with slow devices at 125 °C and 163.1 ns at fast_hot, and the comparator adds only −0.02 to +1.1 ns after it. Code 31 turns every binary leg off and leaves the base leg alone, so the five off legs (31 slvt fins in their pass gates) sit in parallel with it. The time falls with temperature and is shortest with fast devices, in the order that their subthreshold leakage rises. In the replica an off leg's pass gate has its leg node near vdd on one side and the ramp, below the comparator threshold, on the other, so it leaks with most of the supply across it. The filter bench holds only 10 mV across its network and shows no such loss: at 0.325 V its code 31 stands at 1.786 of code 20 at both hot crossings, while rc_cal's code 31 stands at 1.688 of its nominal code at fast_hot and 1.71 with slow devices at 125 °C, against 1.756 and 1.763 at the cold crossings (filter_lpf and filter_rc_cal benches). The leakage of the off legs therefore most likely lowers the replica's resistance at 125 °C, and the replica then also reads the filter's resistance about 5% low at the top codes. Hot corners are the thin side, since slow_hot has 1.34% in signoff.

A copy of the netlist with the five binary legs of the replica removed confirmed the cause. Code 31 with the capacitor at 0.6 then took 175.1 ns at fast_hot against 163.6 ns with the legs, and 175.6 ns against 167.7 ns with slow devices at 125 °C, while slow_cold (177.0 ns either way) and typ (176.3 against 175.8 ns) hardly moved. The off legs therefore shorten code 31 by 6.5% at fast_hot and by 4.5% with slow devices at 125 °C. Most of it is the p-channel switch of each off leg, whose source sits near vdd through the leg resistor with its gate at vdd, so it leaks at zero gate drive with most of the supply across it. The n-channel switch has its gate at 0 V below a source at the ramp and is turned off harder as the ramp rises.

## Attempts

1. Every switch of both trim networks in lvt, base leg included, kept as `build/lvt_all.patch`. Code 31 at R·C 0.6 gained 5.6% at fast_hot, and the R1 margin became 4.45% there and 5.69 to 7.86% at the other corners and crossings. The filter's resistance rose by 0.4 to 0.7% and its switch share from 1.31 to 1.85% at typ, with the same steps. The filter's leakage grew from −0.204 to −0.213 nA at typ, from −0.182 to −0.201 nA at fast_cold and from −4.679 to −4.688 nA at fast_hot, so the attempt was not taken. The filter's leakage bench with the legs split by flavour put the rise in the binary legs' n-channel switches. Their device listing at fast_cold with 0.45 V on the filter gave a gate-induced drain leakage into vss of 2.7 pA a fin in slvt and 3.3 pA in lvt, with the gate at 0 V. rvt switches and slvt switches of 40 nm raised the leakage further (−0.222 and −0.227 nA at typ), and slvt of 40 nm gave only 2.66% at fast_hot.
2. Only the p-channel switches of both trim networks in lvt, the n-channel ones left in slvt. This is the fix below.

## Fix

The p-channel switches of the base and binary legs (Nbasep, Nleg0p to Nleg4p) are pmos_lvt in `rc_cal_trim` and `lpf_trim`, with unchanged fins. Both R1 rows now hold at every corner and crossing, and the filter's leakage falls slightly at all seven. The replica follows the filter more closely at hot corners, since code 31 of rc_cal stands at 1.749 of its nominal code at slow_hot against 1.704 before, and the filter's stands at 1.786.

| corner | R1 code 31 at R·C 0.6 (%) | R1 code 0 at R·C 1.5 (%) | filter leakage (nA) |
|---|---|---|---|
| typ | 6.23 → 6.61 | 14.96 → 14.89 | −0.204 → −0.195 |
| slow_hot | 1.34 → 5.12 | 15.35 → 15.22 | −2.135 → −2.118 |
| fast_cold | 6.79 → 6.95 | 13.71 → 13.67 | −0.182 → −0.175 |
| slow_cold | 6.96 → 7.19 | 14.83 after | −0.111 → −0.105 |
| fast_hot | −1.14 → 4.01 | 15.41 after | −4.679 → −4.658 |
| slow devices, fast passives | 1.34 → 5.12 | 15.22 after | −2.136 → −2.120 |
| fast devices, slow passives | 6.79 → 6.95 | 13.67 after | −0.183 → −0.175 |

The high side at the crossings was 13.7 to 15.5% before. The filter's resistance rose by 0.18% at every code at typ, slow_hot and fast_cold (8.204 to 8.218 kΩ at code 20 at typ), and its switch share from 1.31 to 1.49% at typ. Every step and the ratio of every code to code 20 are unchanged within 0.003%. rc_cal's time at code 20 at typ went from 165.5 to 165.9 ns, so the logic still picks code 20 there. Its step at code 20 is 4.01, 4.00 and 3.92% at typ, slow_hot and fast_cold (4.00, 3.86 and 3.92% before), and its comparator offset over the 20 seeds at typ is unchanged at a sigma of 0.38% and a worst seed of 1.15%.

The model bench at typ picks rtrim 20 at every ratio as before. Its bandwidth rose by 0.11% (9.177 to 9.187 MHz at N = 14, the lowest), its phase margin by 0.06° (56.54 to 56.60° at N = 14) and its damping by 0.001 to 0.002, and the lock times (1.84 to 1.95 µs) and the frequency-step settling (119.9 ns) are unchanged. The rc_cal residual at the picked code went from −0.23 to −0.06 half periods. Attempt 1 had given the same codes, a bandwidth 0.35% higher and a residual of +0.20.

With the p-channel switches in lvt, the rc_cal deck found no operating point for code 18 at the fast-devices, slow-passives crossing, whether it started afresh or from code 17, and the rc_cal bench stopped there. The same deck converges with `pivrel=1e-2`, `noopiter` or KLU. The rc_cal decks of the bench, the review and the characterisation now run again with the next solver setting when the operating point fails, with the deck's own options tried first, as the pump benches do. Decks that converge are therefore run exactly as before. Code 18 then takes 220.9 ns, between 213.4 and 229.0 ns for codes 17 and 19, in the bench and in the characterisation's deck alike. The model bench at that crossing then ran through (rtrim 8 at every ratio, phase margin 55.8 to 56.3°, lock in 1.87 to 1.88 µs), in `build/runs/model_plvt/fast_devices_slow_passives`. The rc_cal bench at the crossings, against its own target of 165.9 ns, now gives a code 31 margin of 6.94% at slow_cold, 3.77% at fast_hot (−1.17% before), 4.88% with slow devices and fast passives and 6.70% with fast devices and slow passives.

## Runs

All figures are from the schematic. The misses were found by `tools/crossings.py` with the review bench and the rc_cal bench (`filter_rc_cal.py --no-seeds`, which gave −1.167% for the same margin at fast_hot), in `build/runs/crossings/review` and `build/runs/crossings/filter_rc_cal`, which now hold the runs of the fix. The run with the legs removed and the flavour trials of rc_cal are in `build/runs/offlegs`, the leakage splits of the filter in `build/runs/leak_split`. Before the change, from a copy of the tree: `build/runs/review_before/<corner>`, `build/runs/rccal_before` and `build/runs/model_before/typ`, with the filter bench in `build/runs/filter_after/<corner>` and the crossings' filter runs in `build/runs/crossings_slvt/filter_lpf`. Attempt 1: `build/runs/filter_lvt`, `build/runs/review_lvt`, `build/runs/rccal_lvt`, `build/runs/model_lvt/typ` and the crossings in `build/runs/crossings_lvt`. The fix: `build/runs/filter_plvt`, `build/runs/review_plvt`, `build/runs/rccal_plvt`, `build/runs/model_plvt/typ`, and the crossings in `build/runs/crossings/{review,filter_lpf,filter_rc_cal}`, from `tools/crossings.py`. The rc_cal bench's failed run at the fast-devices, slow-passives crossing is in the last of these, its rerun with the solver fallback in `build/runs/rccal_fdsp_plvt`, the old netlist's run there in `build/runs/rccal_fdsp_before`, the operating-point trials of code 18 in `build/runs/rc18` and the characterisation's deck in `build/runs/rccal_char_fdsp`. The model bench ran with its two characterisation workers one at a time.
