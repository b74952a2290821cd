# Crossings

Every bench's shortest case was run once at the four crossings of the supply, temperature and passive ranges, outside signoff (run X1 of Clock PLL with phase-error monitor, ASAP7, section Results, schematic). The crossings are slow devices at −40 °C with slow passives (slow_cold), fast devices at 125 °C and 0.665 V with fast passives (fast_hot), slow devices at 125 °C and 0.665 V with fast passives, and fast devices at −40 °C and 0.735 V with slow passives. The loop at fast devices with slow passives and the selftest at the last three crossings ran on the tree of b24f40d, with the shorter characterisation of fa59209, and the rest on earlier trees with the same analog circuits. The monitor ran its nominal case alone, the divider bench its start from state 0000, and the selftest N = 10 alone (`benches/selftest.py --ratio 10`).

| bench | slow_cold | fast_hot | slow devices, fast passives | fast devices, slow passives |
|---|---|---|---|---|
| vco: coverage, overlap, duty, R10, top ratios | met, 1.47 to 5.71 GHz, overlap 70.6% | met, 1.60 to 5.95 GHz, 52.7% | met, 1.70 to 5.82 GHz, 66.3% | met, 1.55 to 5.98 GHz, 42.5% |
| pfd_pump: spur, static error over 20 seeds | met, −77.5 dBc, 12.7 ps | met, −61.0 dBc, 7.1 ps | met, −68.4 dBc, 7.7 ps | met, −79.4 dBc, 12.9 ps |
| review: R1, R5, R7 | met | **R1 at code 31 −1.14%** (≥ 0) | met, R1 +1.34% | met |
| pfd and pump blocks | reset 62 ps, dump offset ≤ 2.1 mV, bleed 2.50% | reset 47 to 49 ps | reset 53 to 54 ps | reset 56 to 57 ps |
| lockwin | window 76 to 79 ps | 54 ps | 46 to 49 ps | 84 to 86 ps |
| div2, counter, divider bench | no ratio missed, div2 to 18.9 GHz | none, 29.2 GHz | none, 20.3 GHz | none, 32.9 GHz |
| filter_lpf | **bench stops** in its trim sweep | met, steps 2.27 to 7.14% | met | **bench stops** in its trim sweep |
| filter_rc_cal: range margins at code 0 and 31 | +15.0, +6.9% | **+15.5, −1.17%** | +15.4, +1.31% | +13.7, +6.8% |
| monitor_trim, nominal | step 0.62 mV | 0.91 mV | 1.25 mV | 0.54 mV |
| model: bandwidth, margin, lock, ratios | met, 9.14 to 9.51 MHz, ≥ 55.78°, lock ≤ 1.92 µs | met, 9.78 to 10.10 MHz, ≥ 59.0° (damping 0.730) | met, 9.36 to 10.10 MHz, ≥ 58.5° (damping 0.734) | met, 9.18 to 9.48 MHz, ≥ 55.74° |
| monitor, nominal | met, trip 50.4 to 51.2 ps | met, 47.3 to 47.4 ps | met, 49.5 to 50.1 ps | met, 48.6 to 50.5 ps |
| loop, N = 16 on transistors | met, 0.74 ps, 0.65 mW, agreement 4.7 and 1.3% | locks, 3.54 ps, 1.13 mW, **overshoot agreement 29.0%** | locks, 1.38 ps, 0.81 mW, **overshoot agreement 28.8%** | met, 2.38 ps, 1.24 mW, agreement 7.7 and 2.8% |
| selftest, N = 10 | **false flag 1** from the bias start-up, flag read at 98.8 ps, 93.2 ps on transistors | met, flag read at 107.2 ps, 127.6 ps on transistors | met, 103.3 ps, 111.9 ps on transistors | met, 101.7 ps, 97.7 ps on transistors |

The misses have notes in `doc/notes/` (the rc_cal range at fast_hot, the filter trim sweep, the overshoot agreement at two crossings, the monitor's bias start at slow_cold, the oscillator at the crossings) and rows in `signoff/pending`. The damping row is judged at typ alone, so its figures at the crossings are given for information. The oscillator's budgets (tuning ratio 1.46 to 1.54 at slow_cold, K_VCO flatness 10.3% with slow devices and fast passives, half span over step 0.90 with fast devices and slow passives) and the monitor's trim step are missed as before.

Figures that are not met, and every row of the specification that is not built yet, are listed in `signoff/pending`, which CI prints. Each design attempt on them is recorded in `doc/notes/`, and Open items gives the best figure of each.
