# Jitter stretch row and the noise budget lines

## Cause

The jitter estimate at typ was 4.15 ps (run N1) against the 4 ps stretch row, and the V-to-I gave 3.58 ps of it. Its output noise at 10 MHz is 93 pA/√Hz, 80 of it the channel noise of the mirror's diode device `Ndiode`. The mirror copies the input side into the ring 27.5 times, and the noise current of every input-side device is copied with it. If the ratio is made k times lower and every input-side device k times wider (`Rinput` and `Roffset` k times smaller), every node voltage and the transfer stay as they are. The noise power of each input-side device grows k times with its current, and the ratio that multiplies it into the ring falls k times, so the noise power at the ring falls by k, apart from the 15 pA/√Hz of the output device. The cost is (k − 1)·39 µA of supply current.

The filter line (1.80 ps against 1 ps) is set by the two resistors at the control input. The loop resistor R (8.2 kΩ at rtrim 20) gives 0.97 ps by itself, and R is fixed with C1 and the pump current by the loop's zero and gain. R3 gives 1.52 ps, and at a fixed R3·C3 pole its noise power falls in proportion to R3. R3 would have to give less than 0.24 ps for the line to reach 1 ps, which needs R3 below about 0.5 kΩ and C3 above 0.5 pF. Below the third pole that C3 loads vin with more than ten times C2 and moves the loop's high-frequency pole down.

## Attempts

Attempt 1 lowers the mirror ratio from 27.5 to 6.875 (k = 4): `Ninput` 128 fins, `Rinput` 2.5 kΩ, `Noffset` 8 fins, `Roffset` 700 Ω, `Ndiode` 256 fins, and `Noutput` as it was. The fixed-share branch is scaled with the rest of the input side and not otherwise changed. The wider `Ninput` raises the V-to-I input capacitance from 0.59 to 2.37 fF at typ, so `Cthree` goes from 12 to 10.2 fF to keep the 13.1 fF of the third pole. At typ the output current into a held ring node is the same to 0.01 µA at 0.2, 0.337 and 0.45 V, and the output noise at 10 MHz falls from 93 to 48 pA/√Hz. The model bench at typ gives 2.82 ps (V-to-I 1.86 ps, ring 0.98 ps), so the ring line is 2.11 ps against 2.5 ps and the stretch row is met. The logic picks the same codes at every ratio as in N1, and the bandwidth (9.18 to 9.64 MHz), phase margin (56.54 to 57.33°) and K_VCO at N = 16 (4.875 GHz/V, 4.871 in N1) are unchanged. The vco bench gives the rows below. Every frequency and K_VCO is within 0.1% of the same bench on the present circuit, and the overlap within 0.6 points. The pfd_pump bench at typ gives the same spur (−90.5 dBc) and static phase error (9.77 ps) as in S1. The V-to-I draws 117 µA more, and the core power at 4.0 GHz at typ rises from 0.78 to 0.86 mW. The filter line stays at 1.80 ps.

| vco bench | typ | slow_hot | fast_cold |
|---|---|---|---|
| lowest frequency (GHz), limit ≤ 2.0 | 1.628 (1.628) | 1.575 (1.575) | 1.706 (1.706) |
| highest frequency (GHz), limit ≥ 4.0 | 6.062 (6.060) | 5.246 (5.251) | 6.828 (6.828) |
| worst overlap (%), limit ≥ 20 | 59.7 (59.8) | 62.7 (62.1) | 51.3 (51.3) |
| K_VCO at 4.0 GHz (GHz/V) | 4.734 (4.733) | 4.901 (4.895) | 4.589 (4.588) |
| tuning ratio, lowest and highest | 1.336, 1.389 | 1.314, 1.359 | 1.309, 1.360 |
| ratios missed at the top of band 0, static start failures | 0, 0 | 0, 0 | 0, 0 |

The figures of the present circuit are in parentheses.

Attempt 2 keeps attempt 1 and makes R3 four times smaller and C3 four times larger (`Rthree` 5 kΩ, `Cthree` 49.5 fF, 52.4 fF with the V-to-I input and the wire), at the same pole. The estimate gives 0.77 ps for R3 and 0.98 ps for R, so the filter line is 1.24 ps, and 2.54 ps in all. The larger C3 lies on vin below the third pole, and the model's phase margin at typ falls by about 0.55° at every ratio (worst 55.99° at N = 14, from 56.54°), with the bandwidth 0.13 MHz lower. That would leave about 0.2° at the crossing of fast devices and slow passives, where the margin is now 55.74°.

Attempt 3 keeps attempt 1 and trades C2 for C3, so that C2 + C3 (44 fF) and R3·C3 (262 ps) stay as they were: `Ctwo` 5 fF, `Rthree` 6.875 kΩ, `Cthree` 35.2 fF. The model's bandwidth and phase margin stay within 0.01 MHz and 0.01° at every ratio. The estimate gives 0.89 ps for R3 and 0.97 ps for R, a filter line of 1.31 ps and 2.53 ps in all. The pfd_pump bench at typ gives a spur of −84.5 dBc (−90.6 dBc in S1) and the same static phase error (9.77 ps), because the smaller C2 leaves more of the pump's pulse on vin.

Neither filter attempt meets the line, because R alone gives 0.97 ps of the 1 ps. The line needs a smaller R with C1 and the pump current larger in the same proportion, or a lower K_VCO, none of which lies in R3 and C3.

Attempt 4 builds attempt 1 into the cells together with the tuning fix of the note Tuning ratio of 1.389 at typ against the 1.25 to 1.35 budget, whose share branch is scaled with the rest of the input side (`Nsense` 512 fins, `Nfeed` 16 fins, `Nfollow` 256 fins, `Roffset` 2.12 kΩ, `Rinput` 3.5 kΩ). `Cthree` is 10.4 fF for the V-to-I input of 2.24 fF at typ. At the operating point of the noise estimate (0.3208 V, ring node at 0.4353 V) the output noise at 10 MHz is 49 pA/√Hz: 39 from `Ndiode`, 19 from `Roffset`, 15 from `Noutput`, 12 from `Rinput`, 11 from `Nsense` and 6 from `Nfeed`. The model bench at typ (run V1, `build/runs/a3/model_typ`) gives 2.85 ps, with 2.13 ps from the V-to-I and 1.06 ps from the ring, so the ring line is 2.38 ps against 2.5 ps and the stretch row is met. The filter line is 1.49 ps (R3 1.26 ps, R 0.80 ps), lower than before because the pump runs at code 10 (24.7 µA) against K_VCO of 4.11 GHz/V. The bandwidth is 9.29 to 9.50 MHz, the phase margin 56.75 to 57.10°, the damping 0.661 to 0.671 and the lock time 1.87 to 1.92 µs, with no missed ratio.

The model bench at slow_hot and fast_cold gives a bandwidth of 9.19 to 9.70 and 9.22 to 9.60 MHz, a phase margin of 56.53 to 57.39 and 56.66 to 57.30°, a damping of 0.656 to 0.680 and 0.659 to 0.676, a lock time of at most 1.88 and 1.94 µs and no missed ratio (`build/runs/g/model_slow_hot`, `build/runs/g/model_fast_cold`). The pfd_pump bench at typ picks icp 9 from its own counts (20.39 trim units, where the model's counts give code 10), reads K_VCO of 4.12 GHz/V at 0.320 V and gives a spur of −85.9 dBc and a static phase error of 9.08 ps over nominal and 20 seeds (`build/runs/g/pfd_pump_typ`), against −90.6 dBc and 9.77 ps in S1. The loop bench at typ locks at cycle 17.5 with a static phase error of 1.35 ps and 0.944 mW in lock at 4.0 GHz, and the model agrees with the transistors within 5.2% on settling and 12.4% on overshoot (`build/runs/h/loop_typ`, after the change to the bench's preset that the note on the overshoot at fast_cold records). At slow_hot and fast_cold the loop bench locks at cycle 17.5 and 18.5 with 1.04 and 4.60 ps and 0.685 and 1.324 mW, and agrees within 3.7 and 5.2% on settling and 8.0 and 9.9% on overshoot (`build/runs/h/loop_slow_hot`, `build/runs/h/loop_fast_cold`).

The V-to-I share is still above its 1.2 ps budget. The architecture's remaining lever is a lower gm/I of the mirror, which lowers the diode's copied noise and the output device's own together, at the cost of headroom at the ring node. Each trial below keeps the mirror ratio and changes the diode and the output device alike. The noise is at 10 MHz at the same operating point, and the droop is the loss of output current from a ring node of 0.30 V to one of 0.48 V with slow devices at 125 °C and fast passives, against 7.5% for the mirror in the tree (`build/scratch/head`).

| mirror | output noise (pA/√Hz) | droop (%) | vco bench with slow devices and fast passives |
|---|---|---|---|
| l=40n, 256 and 1760 fins (in the tree) | 47.7 | 7.5 | flatness 6.52%, band 0 tunes 1.261 (2.175 kΩ) |
| l=80n, same fins | 45.2 | 8.0 | flatness 7.83%, band 0 tunes 1.259 (2.175 kΩ) |
| l=160n, same fins | 42.0 | 9.9 | flatness 11.28%, band 0 tunes 1.245 (fails) |
| l=40n, 128 and 880 fins | 44.2 | 9.7 | not run |
| l=40n, 64 and 440 fins | 40.2 | 13.7 | not run |

The noise figures of this table were taken with the share resistor at 2.175 kΩ. The mirror of l=80n would lower the V-to-I share by about 5% (0.1 ps) and leaves 0.2 points of the 8% flatness budget at that crossing, before the 2.6% larger share of the tree, which lowers the headroom further. None of these is therefore in the tree. The next step down is a lower mirror ratio still. The architecture puts a ratio near 4 at about 1.5 ps, at about 110 µA more supply current than 6.875, and the wider input device would add about 1.6 fF more to C3. Attempt 5 tries it.

Attempt 5 lowers the mirror ratio from 6.875 to 3.93. The input side is made 1.75 times wider and its resistors 1.75 times smaller, seven times the input side of the 27.5 mirror: `Ninput` 224 fins, `Rinput` 2.0 kΩ, `Nfeed` 28 fins, `Nsense` 896 fins, `Nfollow` 448 fins, `Roffset` 1.2114 kΩ and `Ndiode` 448 fins, with `Noutput` at 1760 fins as before. A ratio of exactly 4 would need 27.5 fins in the feed, and 1.75 keeps every fin count whole. The V-to-I input capacitance rises from 2.24 to 3.92 fF at typ (2.11 to 3.69 fF at slow_hot, 2.41 to 4.22 fF at fast_cold, from the vco bench), so `Cthree` goes from 10.4 to 8.7 fF, and the third pole's capacitance in the typ parameter set is 13.12 fF against 13.14 fF. Into a held ring node at 0.4353 V the output current is 762, 968 and 1157 µA at a control of 0.2, 0.337 and 0.45 V, the same as attempt 4 to 0.03 µA, and the droop with slow devices and fast passives stays at 7.56%. The output noise at 10 MHz falls from 48.9 to 38.2 pA/√Hz: 29.2 from `Ndiode`, 14.6 from `Noutput`, 14.5 from `Roffset`, 9.3 from `Rinput`, 8.1 from `Nsense`, 4.3 from `Nfeed` and 3.0 from `Ninput`.

The model bench at typ (`build/runs/a5/model_typ`, schematic blocks, model estimate) gives 2.52 ps, with 1.66 ps from the V-to-I (2.13 in V1), 1.06 ps from the ring, 1.26 ps from R3, 0.80 ps from R, 0.41 ps from the pump and 0.18 ps from the dividers. The ring line is 1.97 ps against 2.5 ps. The logic picks the same codes as in V1 at every ratio (bands 13, 9, 6, 4 and 2, icp 8 to 10, rtrim 20), and the bandwidth (9.30 to 9.51 MHz), phase margin (56.81 to 57.16°), damping (0.663 to 0.672) and lock time (1.87 to 1.92 µs) are within 0.005 MHz, 0.01° and 0.004 µs of the model bench of C5. The vco bench gives the rows below, with the figures of C5 in parentheses (X2 for the crossing). The V-to-I draws 113 µA more at 4.0 GHz at typ, which raises the core power there from 0.764 to 0.844 mW.

| vco bench | typ | slow_hot | fast_cold | slow devices, fast passives |
|---|---|---|---|---|
| lowest frequency (GHz), limit ≤ 2.0 | 1.617 (1.617) | 1.487 (1.487) | 1.634 (1.635) | 1.844 (1.84) |
| highest frequency (GHz), limit ≥ 4.0 | 5.476 (5.476) | 4.677 (4.677) | 6.016 (6.016) | 5.560 (5.56) |
| worst overlap (%), limit ≥ 20 | 55.5 (55.5) | 62.1 (62.1) | 48.2 (48.2) | 59.5 (59.5) |
| duty at 4.0 GHz (%) | 50.80 (50.80) | 50.85 (50.85) | 50.62 (50.62) | 51.12 |
| tuning ratio, lowest and highest | 1.275, 1.312 (1.275, 1.312) | 1.290, 1.324 (1.290, 1.324) | 1.266, 1.302 (1.266, 1.302) | 1.255, 1.294 (1.255, 1.294) |
| K_VCO at 4.0 GHz (GHz/V) | 4.015 (4.015) | 4.314 (4.314) | 3.926 (3.925) | 3.480 |
| K_VCO flatness (%), budget 8 | 0.98 (0.98) | 2.68 (2.70) | 2.45 (2.45) | 6.62 (6.6) |
| core power at 4.0 GHz (mW) | 0.844 (0.764) | 0.553 (0.504) | 1.265 (1.142) | 0.847 |
| top ratio errors, static start failures | 0, 0 (0, 0) | 0, 0 (0, 0) | 0, 0 (0, 0) | 0, 0 (0, 0) |

The loop bench at typ (`build/runs/a5/loop_typ`, schematic) locks at cycle 17.5 with a static phase error of 1.35 ps and draws 1.037 mW in lock at 4.0 GHz, against 0.958 mW in C5. The transistor loop settles in 91.7 ns and overshoots by 26.6%, and the model in 86.8 ns and by 22.8%, so the agreement is 5.3% on settling (5.3% in C5) and 14.3% on overshoot (13.1% in C5). The loop bench was not run at the other corners. The pfd_pump bench at typ picks the same codes as in C5 and gives a spur of −85.86 dBc (−85.88 dBc in C5) and a static phase error of 9.08 ps, as in C5 (`build/runs/a5/pfd_pump_typ`).

A lower ratio raises the V-to-I's own pole, because the diode's transconductance grows with its width while the capacitance of the mirror node is mostly the gate of `Noutput`. The table gives the frequency at which the ring current lags the control voltage by 45°, with the ring node held at the mean voltage of the free-running ring at that operating point. Band 0 draws the least current of the bands in use. At 2.0 GHz the bands picked at N = 8 (13 at typ, 11 at slow_hot) are heavily loaded and draw more. At typ band 0 does not reach 4.0 GHz inside the window, and the point is taken at 0.123 V on the model's curve.

| operating point | control (V) | ring node (V) | ring current (µA) | attempt 4 (GHz) | attempt 5 (GHz) | attempt 7 (GHz) |
|---|---|---|---|---|---|---|
| typ, band 0 at 4.0 GHz | 0.123 | 0.395 | 692 | 2.32 | 2.99 | 3.39 |
| typ, band 13 at 2.0 GHz (N = 8) | 0.310 | 0.433 | 924 | 3.38 | 4.56 | 5.32 |
| slow_hot, band 0 at 4.0 GHz | 0.286 | 0.410 | 655 | 2.36 | 3.24 | 3.83 |
| slow_hot, band 11 at 2.0 GHz (N = 8) | 0.302 | 0.415 | 675 | 2.40 | 3.30 | 3.90 |

Attempt 6 keeps attempt 5 and lengthens the mirror to l=80n at the same fins, for a lower gm/I. The output noise at 10 MHz falls to 36.1 pA/√Hz (`Ndiode` 27.1, `Noutput` 13.7), which would lower the V-to-I share by about 5.5%, to about 1.57 ps by the ratio of the noise densities. The output current at typ falls by 1.3 to 1.4%, and the droop with slow devices and fast passives rises to 8.07%. The vco bench at that crossing gives a K_VCO flatness of 7.95% against the 8% budget and a lowest tuning ratio of 1.252 against 1.25, with an overlap of 59.0% (`build/runs/a6/vco_sdfp`). A mirror at l=40n with half the fins (224 and 880) gives 35.3 pA/√Hz for a droop of 9.83% at the same crossing and was not run in the vco bench. Neither is in the tree, because the gain of about 0.09 ps would leave no headroom margin at the crossing of slow devices and fast passives.

Attempt 7 goes past the ratio of 4 to 2.75, ten times the input side of the 27.5 mirror: `Ninput` 320 fins, `Rinput` 1.4 kΩ, `Nfeed` 40 fins, `Nsense` 1280 fins, `Nfollow` 640 fins, `Roffset` 848 Ω and `Ndiode` 640 fins, with `Cthree` at 7.0 fF for the V-to-I input of 5.60 fF at typ (5.27 fF at slow_hot, 6.02 fF at fast_cold). The third pole's capacitance in the model bench's parameter set is 13.10 fF. The output current into the held ring node is the same as in attempt 5 to 0.02 µA and the droop with slow devices and fast passives stays at 7.56%. The output noise at 10 MHz is 32.9 pA/√Hz: 24.4 from `Ndiode`, 14.6 from `Noutput`, 12.1 from `Roffset`, 7.8 from `Rinput` and 6.8 from `Nsense`. The model bench at typ (`build/runs/m275/model_typ`, run with one simulator process) gives 2.37 ps, with 1.43 ps from the V-to-I and every other share as in attempt 5, and the same codes, bandwidth, phase margin, damping and lock time to 0.003 MHz, 0.01°, 0.001 and 0.004 µs. The vco bench rows at typ, slow_hot, fast_cold and with slow devices and fast passives are those of attempt 5 to 0.001 GHz in frequency, 0.03 points in overlap, 0.001 in tuning ratio and 0.03 points in K_VCO flatness, with no top ratio error and no static start failure (`build/runs/m275/vco_typ`, `vco_slow_hot`, `vco_fast_cold`, `vco_sdfp`). The core power at 4.0 GHz rises by another 0.079 mW at typ, to 0.923 mW, and to 1.388 mW at fast_cold. The loop bench was not run, and the power in lock at typ would be about 1.12 mW by adding that step to the 1.037 mW of attempt 5. The 45° lag of the ring current is 3.39 and 5.32 GHz at the two points of typ and 3.83 and 3.90 GHz at those of slow_hot in the table above. Attempt 7 is not in the tree, because the plan of this revision takes the ratio to about 4 and the wider input moves 1.7 fF more out of `Cthree`, which the filter's own scaling has to take up.

## Fix

Attempt 5 is in the tree. It lowers the V-to-I's share to 1.66 ps and the estimate at typ to 2.52 ps, and every vco row at typ, slow_hot, fast_cold and with slow devices and fast passives is unchanged. The V-to-I misses its 1.2 ps line. Of its 38.2 pA/√Hz, 14.6 come from the output device, about 0.63 ps by itself, which only a lower gm/I of the mirror lowers, and the mirror of l=80n already uses the flatness budget at the crossing of slow devices and fast passives. The input side gives the rest, and attempt 7 shows that a ratio of 2.75 brings the share to 1.43 ps for 0.08 mW more. The filter line is out of reach within R3 and C3.

## Runs

Every run is at typ unless named otherwise, in `build/runs/noise/`. The estimate alone was rerun with `noise_only.py` (kept in that folder), which takes the N1 parameter set and cold start, replaces r3, c3 and c2 with those of the trial netlist, measures the V-to-I input capacitance again and, with `--table`, the oscillator rows of bands 2 to 4.

| run | what |
|---|---|
| `model` | N1, the model bench on the present circuit |
| `base` | the estimate alone on the present circuit (4.15 ps, the check of the method) |
| `probe/base`, `probe/a1` | V-to-I transfer and noise by device (`v2i_probe.py`) |
| `a1_estimate` | attempt 1, the estimate alone (2.81 ps) |
| `a1_model` | attempt 1, the model bench (2.82 ps) |
| `a1_vco_typ`, `a1_vco_slow_hot`, `a1_vco_fast_cold` | attempt 1, the vco bench |
| `base_vco_typ`, `base_vco_slow_hot`, `base_vco_fast_cold` | the vco bench on the present circuit |
| `a1_pfd_pump_typ` | attempt 1, the pfd_pump bench |
| `a2_estimate`, `a3_estimate` | attempts 2 and 3, the estimate alone |
| `loop_r3.out` | the model's loop figures at every ratio with the filter of attempts 2 and 3 (`loop_r3.py`) |
| `a3_pfd_pump_typ` | attempt 3, the pfd_pump bench |

The circuit changes are `a1.patch`, `a2_lpf.patch` and `a3_lpf.patch` in the same folder (the last two on top of the first).

The runs of attempt 4 are in `build/runs` of the tree that holds it: `a3/model_typ` (run V1), `gm/l80_sdfp`, `gm/l160_sdfp` and `gm/l160_slow_hot` (the mirror trials in the vco bench), and the V-to-I alone by .noise, DC and headroom sweeps in `build/scratch/contrib`, `build/scratch/noise`, `build/scratch/dc` and `build/scratch/head`.

The runs of attempts 5 to 7 are in `build/runs` of the tree that holds attempt 5: `a5/vco_typ`, `a5/vco_slow_hot`, `a5/vco_fast_cold`, `a5/vco_sdfp`, `a5/model_typ`, `a5/loop_typ`, `a5/pfd_pump_typ`, `a6/vco_sdfp` and the `m275` folders. The V-to-I alone (transfer, droop, noise at 10 MHz, input capacitance and the 45° lag of the ring current) is in `v2i/VARIANT/CORNER`, made by `v2i/probe.py`, with the noise by device from `v2i/contrib.py` and the netlists of each attempt in `v2i/variants`. Attempt 7 ran from a copy of the tree in `build/tree_m275`.
