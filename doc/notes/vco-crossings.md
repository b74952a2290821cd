# Oscillator missed its budgets at three crossings

## Cause

The former fixed share of the ring current, a 2-fin rvt device in series with 2.8 kΩ, held the tuning ratio between 1.31 and 1.39 at the three corners only because transistors and resistors moved together there. In ring current at the bottom of the window the share was 663 µA at typ, 464 µA with slow transistors at −40 °C and 926 µA with fast transistors and slow passives, while the input's slope follows the resistors alone. With slow transistors in the cold the share was too small and the ring's own gain was high, so band 15 tuned 1.538. With fast transistors and slow passives the share was too large, band 0 tuned only 1.257 against a first step of about 13.5%, and the half span over the step fell to 0.90. With slow transistors at 125 °C and fast passives the ring drew 1.33 mA at the top of the window and its node reached 0.525 V at a 0.665 V supply. The mirror's output device then left saturation, so K_VCO fell by 10.3% across the window. The note on the tuning ratio at typ derives what the share must do instead and records the three attempts, which serve both notes.

## Attempts

The first attempt, a share that falls with temperature and a 10 kΩ input resistor, brought slow and cold down to 1.294 to 1.358. It also took the headroom away with slow transistors and fast passives, where K_VCO flatness reached 17.3% and band 0 tuned 1.138.

The second attempt, which takes the share from a sensing device deep in weak inversion and uses a 14 kΩ input resistor, met the three budgets of this note. Slow and cold tuned 1.289 to 1.337. Slow transistors with fast passives gave K_VCO flat within 6.4% and tuned 1.252 to 1.295. Fast transistors with slow passives gave a half span over the step of 1.05. Fast and hot, however, rose from 1.344 to 1.381 at band 15, and fast transistors with slow passives tuned up to 1.357. That crossing also failed the bench's run of band 0 at the supply through the dividers. The probe of that run starts with `uic`, the supply steps under the device charges and lifts the mirror gate to about 1.08 V, and the ring starts only once the V-to-I pulls the gate back. With the smaller V-to-I current this took 0.74 ns instead of 0.45 ns, and the ninth output edge fell after the 2 ns probe.

The third attempt feeds the sensing device from a long p-channel device, so that the share is larger on fast transistors and no longer follows the resistors through its bias, and cuts the band bank's unit capacitor to 15 fins. It meets the three budgets, and every band tunes 1.258 to 1.349 at every crossing. The run of band 0 at the supply passes at every crossing. The margins are small. Fast and hot is 0.001 below the 1.35 limit, slow transistors with fast passives are 0.008 above 1.25, and their lowest frequency is 1.922 GHz against 2.0 GHz. The crossings were run with the 32-fin sensing device. The 128-fin device that was later chosen for its lower noise runs at the same current density and the same operating points, and it was run again at the crossing of fast transistors and slow passives, where the start of the probe depends on the share.

| figure, attempt 3 (schematic, vco bench) | slow and cold | fast and hot | slow devices, fast passives | fast devices, slow passives |
|---|---|---|---|---|
| tuning ratio, band 0 to band 15 | 1.279 to 1.324 | 1.302 to 1.349 | 1.258 to 1.299 | 1.290 to 1.322 |
| K_VCO flatness (%) | 4.77 | 3.33 | 6.42 | 1.83 |
| K_VCO at 4.0 GHz (GHz/V) | 4.07 | 4.64 | 4.16 | 4.01 |
| lowest frequency (GHz) | 1.869 | 1.470 | 1.922 | 1.295 |
| highest frequency (GHz) | 5.873 | 5.258 | 5.721 | 4.885 |
| worst overlap (%) | 61.6 | 56.5 | 61.0 | 51.0 |
| half span over step | 1.37 | 1.20 | 1.33 | 1.07 |
| ratios missed at the top of band 0 | 0 | 0 | 0 | 0 |

The fourth attempt is the third built into the cells with the mirror ratio of 6.875, the input side four times wider, a share resistor of 2.12 kΩ (2.6% more share than the third attempt scaled) and a unit capacitor of 16 fins beside a 64-fin fixed capacitor, as the note on the tuning ratio at typ gives. Its crossings were run by `tools/crossings.py --only vco` (`build/runs/crossings/vco`). Every row of the vco bench is met at every crossing, every band tunes 1.255 to 1.344, and no ratio is missed at the top of band 0. The smallest margins are fast and hot at 0.006 below 1.35, slow devices with fast passives at 0.005 above 1.25 with K_VCO flat within 6.6%, and fast devices with slow passives at a half span over step of 1.033.

| figure, attempt 4 (schematic, vco bench) | slow and cold | fast and hot | slow devices, fast passives | fast devices, slow passives |
|---|---|---|---|---|
| tuning ratio, band 0 to band 15 | 1.275 to 1.318 | 1.301 to 1.344 | 1.255 to 1.294 | 1.285 to 1.316 |
| K_VCO flatness (%) | 4.91 | 3.22 | 6.62 | 1.92 |
| K_VCO at 4.0 GHz (GHz/V) | 4.17 | 4.44 | 3.48 | 4.16 |
| lowest frequency (GHz) | 1.802 | 1.406 | 1.844 | 1.243 |
| highest frequency (GHz) | 5.731 | 5.089 | 5.560 | 4.739 |
| worst overlap (%) | 59.8 | 55.8 | 59.5 | 49.2 |
| half span over step | 1.30 | 1.19 | 1.29 | 1.033 |
| duty at 4.0 GHz (%) | 50.87 | 50.72 | 51.11 | 50.54 |
| ratios missed at the top of band 0, static start failures | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

## Fix

The circuit of the fourth attempt, described in the note on the tuning ratio at typ, is in the tree.

## Runs

The crossings before the attempts are in `build/runs/crossings/vco`. The attempts are in the work trees `/work/wt/vco` (`build/runs/vco/quick/a1` for attempt 1, `build/runs/vco/attempt2/<crossing>` for attempt 2), `/work/wt/vco3` (`build/runs/vco/attempt3/<crossing>`, the band bank change alone) and `/work/wt/vco4` (`build/runs/vco/attempt3b/<crossing>` for attempt 3, `build/runs/vco/attempt3c/<crossing>` with the 128-fin sensing device). The probe of band 0 at the supply was repeated with its waveforms saved, from the second attempt and from the crossings run before the attempts, in `build/runs/vco/probe` of `/work/wt/vco`. The fourth attempt's crossings are in `build/runs/crossings/vco` of the tree that holds it.
