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

The noise figures of this table were taken with the share resistor at 2.175 kΩ. The mirror of l=80n would lower the V-to-I share by about 5% (0.1 ps) and leaves 0.2 points of the 8% flatness budget at that crossing, before the 2.6% larger share of the tree, which lowers the headroom further. None of these is therefore in the tree. The next step down is a lower mirror ratio still. The architecture puts a ratio near 4 at about 1.5 ps, at about 110 µA more supply current than 6.875, and the wider input device would add about 1.6 fF more to C3. It was not tried.

## Fix

Attempt 4 is in the tree. It meets the stretch row and the ring line at typ, with the V-to-I at 2.13 ps against its 1.2 ps budget. The filter line is out of reach within R3 and C3.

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
