# Tuning ratio of 1.389 at typ against the 1.25 to 1.35 budget

## Cause

The ring turns the V-to-I's current ratio into a smaller frequency ratio, f ∝ I^α with α = β/(1 + β), where β is the slope of log frequency against log ring supply. With the ring supply driven from a voltage source (band 0, ring node at 0.40 to 0.55 V), β is 1.40 at slow_hot, 1.71 at typ, 1.94 at fast_cold and 2.05 at slow and cold, because the higher thresholds in the cold make the ring's speed more sensitive to its supply. The heavy bands have a higher α than band 0 at every corner, which gives the 4% spread from band 0 to band 15 (1.335 to 1.389 at typ). The former fixed share, a 2-fin rvt device in series with 2.8 kΩ, follows the process but has almost no temperature coefficient and does not follow the resistors. The current ratio from 0.20 to 0.45 V was therefore 1.665 at typ, 1.703 at slow_hot and 1.826 at slow and cold, which put band 15 at 1.389, 1.359 and 1.538. To hold every band inside 1.25 to 1.35, the fixed share must scale with 1/R, be about 17% larger at −40 °C and 30% smaller at 125 °C than at 25 °C, and depend little on the process. A larger share also raises the ring current at the top of the window. With slow transistors and fast passives the ring node then comes within 0.14 V of the 0.665 V supply, the mirror's output device leaves saturation and K_VCO falls at the top of the window.

## Attempts

The first attempt replaced the rvt device with a share set by the gate voltage of a weakly inverted device across a resistor. An lvt device (l=100n, 8 fins) biased at about 1.5 µA from 200 kΩ holds the source of a 64-fin slvt follower at its own gate voltage, which falls with temperature, and 8 kΩ to ground sets the share. The input resistor stayed at 10 kΩ. Bands 0 and 15 at typ tuned 1.269 and 1.317, but with slow transistors and fast passives the share grew too much. The ring current at the top of the window rose 38% there, the ring node reached 0.567 V, band 0 tuned only 1.138 and K_VCO flatness reached 17.3%. The temperature term was also too weak (1.220 at slow_hot against 1.358 at slow and cold), and the lowest frequency at slow and cold rose to 1.994 GHz.

The second attempt moved the sensing device deep into weak inversion (lvt, l=100n, 32 fins, about 0.3 µA from 1 MΩ) for a steeper fall with temperature, and raised the input resistor from 10 to 14 kΩ with 8 kΩ on the share. The ring current at the top of the window then fell by 7 to 34% at every corner. All 16 bands tuned 1.299 to 1.341 at typ, 1.296 to 1.348 at slow_hot and 1.290 to 1.331 at fast_cold, with K_VCO flat within 0.7, 3.5 and 2.2%. The lower current raised the ring's gain at fast_cold and its largest band step grew to 13.7%, so the half span over the step fell to 0.992. Fast and hot tuned up to 1.381, because the sensing device's gate voltage is higher on slow transistors, so the share was too small on fast ones. Adding back part of the old rvt share lowered fast and hot but raised slow and cold by as much (quick runs a3 and mix).

The third attempt makes two changes to the second, and meets the row. The band bank's unit capacitor is cut from 17 to 15 fins (binary 15, 30, 60, 120), which lowers the capacitance ratio from 2.77 to 2.58 at typ and the largest step at fast_cold to 12.2%. The sensing device is fed by a long p-channel device (rvt, l=1u, gate at ground) instead of 1 MΩ. Its current does not follow the resistors and is larger on fast transistors, which raises the share there, and the share resistor is 8.7 kΩ. With the band bank change alone, fast and hot still tuned up to 1.379 (`attempt3`). With both changes every band at every corner and crossing tunes 1.258 to 1.349, and K_VCO is flat within 6.5%. K_VCO at 4.0 GHz falls from 4.73 to 4.21 GHz/V at typ, nearer the 4 GHz/V of the architecture, and the pump trim takes up the change. The crossings are given in the note on the oscillator at the crossings.

The share adds noise of its own. With a 32-fin sensing device fed with 1 µA (`attempt3b_model_narrow`), the jitter estimate of the model bench at typ was 5.24 ps, of which 4.84 ps came from the V-to-I, against 4.15 and 3.58 ps before. The sensing device and its feed were then widened four times at the same current density (128 fins fed with about 4 µA by 4 fins), which leaves every operating point unchanged. The V-to-I's output noise at 10 MHz is then 92 pA/√Hz against 91 pA/√Hz before, and the estimate is 4.73 ps with 4.31 ps from the V-to-I. The rest of the rise comes from the lower ring current at 4.0 GHz, which raises the ring's gain per unit current. The jitter row (5 ps) stays met, but the stretch row and the budget line of the ring with its V-to-I move further away. With the mirror ratio lowered to 6.875 and the input side, this share included, four times wider at the same operating points, the model bench at typ gives 3.05 ps with 2.29 ps from the V-to-I, and the same loop figures. Mismatch was not run. The share's offset from its three devices is about 1% (1σ), about 0.003 in the tuning ratio, and fast and hot is only 0.001 inside the budget.

| figure, attempt 3 (schematic, vco bench) | typ | slow_hot | fast_cold |
|---|---|---|---|
| tuning ratio, band 0 to band 15 | 1.279 to 1.318 | 1.283 to 1.329 | 1.271 to 1.308 |
| K_VCO flatness (%) | 0.87 | 3.33 | 2.34 |
| K_VCO at 4.0 GHz (GHz/V) | 4.21 | 3.92 | 4.00 |
| lowest frequency (GHz) | 1.683 | 1.550 | 1.702 |
| highest frequency (GHz) | 5.632 | 4.827 | 6.198 |
| worst overlap (%) | 57.2 | 61.2 | 50.0 |
| largest step (%) | 10.6 | 10.0 | 12.2 |
| half span over step | 1.22 | 1.31 | 1.04 |
| duty at 4.0 GHz (%) | 50.70 | 50.91 | 50.61 |
| ratios missed at the top of band 0, static start failures | 0, 0 | 0, 0 | 0, 0 |

With the wires of the ring and band bank doubled at slow_hot, the highest frequency is 4.707 GHz, the lowest 1.534 GHz and the worst overlap 62.3% (`attempt3b_wires2x/slow_hot`, run with the 128-fin sensing device). Doubled wires were not run at typ or fast_cold.

The model bench at typ (`attempt3c_model`) gives a bandwidth of 9.14 to 9.58 MHz, a phase margin of 56.47 to 57.24° and a damping of 0.654 to 0.675 over the ratios, a lock time of 1.83 to 1.88 µs and no missed ratio. At N = 16 the loop locks in band 2 at 0.291 V, 91 mV inside the window, with K_VCO of 4.33 GHz/V and the pump at 23.6 µA (code 9).

The fourth attempt builds the third into the cells together with the mirror ratio of 6.875 from the note Jitter stretch row and the noise budget lines. The whole input side is four times wider at the same operating points: `Ninput` 128 fins with `Rinput` 3.5 kΩ, the sensing device `Nsense` 512 fins fed by `Nfeed` of 16 fins, the follower `Nfollow` 256 fins and `Ndiode` 256 fins, with `Noutput` at 1760 fins. A DC sweep at every corner and crossing reproduced the ring currents of the third attempt, and its vco bench at typ (`build/runs/a1/vco_typ`) tuned 1.280 to 1.318 with K_VCO flat within 0.86%, against 1.279 to 1.318 and 0.87% in the third attempt. Three changes followed.

1. The vco bench at fast_cold stopped in its run of band 0 at the supply through the dividers (`build/runs/a1/vco_fast_cold`). ngspice gave up with "timestep too small" 0.75 ns into the 2 ns probe, while the ring ran normally, and the same deck stopped with the former V-to-I and the 15-fin band bank as well. The bench's rerun after such a stop doubled the steps of the main run but kept the probe's 5 ps step cap. The rerun now halves the probe's step too, and the probe passes at 2.5 ps.
2. With the unit capacitor at 16 fins and the share resistor scaled from the third attempt (2.175 kΩ, the 8.7 kΩ of the narrow input side), band 15 tuned 1.3504 at fast_hot. That run's folder was overwritten by a later run, and the two crossings of devices and passives of the same circuit are kept in `build/runs/f/crossings_vco_killed`. `Roffset` is 2.12 kΩ, which raises the share by 2.6%. Fast and hot then tunes up to 1.344 and slow devices with fast passives down to 1.255 (`build/runs/gm/r212_fast_hot`, `build/runs/gm/r212_sdfp`).
3. The unit capacitor has 16 fins (16, 32, 64, 128) in place of 15, and the fixed capacitor 64 fins in place of 60. The edit that moved the unit to 16 fins moved the fixed capacitor as well, and every run of the 16-fin unit has it, so the bank in the tree is the 15-fin bank of the third attempt scaled by 16/15. With 15 fins and 2.12 kΩ every budget of this note was met as well (half span over step 1.020 at fast_cold, `build/runs/f/vco_fast_cold`), but the logic's pump trim then left the sampled loop at N = 10 with 1.5% less gain than the other ratios, and the model's phase margin at typ fell to 56.34° against the 56.45° of the first loop (`build/runs/f/model_typ`). With 16 fins the codes fall differently, and the margin is 56.75 to 57.10° (`build/runs/a3/model_typ`). The margin moves by about 0.14° for each 1% of loop gain, so either figure is a matter of the rounding of the pump code.

Every band now tunes 1.255 to 1.344 at the three corners and the four crossings, K_VCO is flat within 6.6%, and the half span over step is at least 1.003. The vco bench meets every row at the three corners, with doubled ring wires and at the crossings. Two margins are small. At fast_cold the half span over step is 1.003, and slow devices with fast passives tune down to 1.255 with K_VCO flat within 6.6%.

| figure, attempt 4 (schematic, vco bench) | typ | slow_hot | fast_cold |
|---|---|---|---|
| tuning ratio, band 0 to band 15 | 1.275 to 1.312 | 1.290 to 1.324 | 1.266 to 1.302 |
| K_VCO flatness (%) | 0.98 | 2.70 | 2.45 |
| K_VCO at 4.0 GHz (GHz/V) | 4.01 | 4.31 | 3.92 |
| lowest frequency (GHz) | 1.617 | 1.487 | 1.635 |
| highest frequency (GHz) | 5.476 | 4.677 | 6.016 |
| worst overlap (%) | 55.5 | 62.1 | 48.2 |
| largest step (%) | 10.9 | 9.5 | 12.5 |
| half span over step | 1.18 | 1.40 | 1.003 |
| duty at 4.0 GHz (%) | 50.80 | 50.85 | 50.62 |
| core power at 4.0 GHz (mW) | 0.764 | 0.504 | 1.142 |
| ratios missed at the top of band 0, static start failures | 0, 0 | 0, 0 | 0, 0 |

With the ring and band bank wires doubled (`signoff sim signoff/pll.toml vco --at ring_wire_factor=2`, `build/runs/g/wires`), typ, slow_hot and fast_cold give a lowest frequency of 1.606, 1.473 and 1.628 GHz, a highest of 5.383, 4.566 and 5.950 GHz, a worst overlap of 56.2, 63.0 and 48.7%, duty of 50.79, 50.91 and 50.62%, tuning ratios of 1.276 to 1.312, 1.290 to 1.324 and 1.266 to 1.302 and a half span over step of 1.20, 1.44 and 1.013. No ratio is missed at the top of band 0 and every static start runs.

Mismatch was not run. The share's devices are four times wider than in the third attempt, so its offset is about 0.5% (1σ), about 0.002 in the tuning ratio.

## Fix

The circuit of the fourth attempt is in the tree. The fixed share of the ring current is the gate voltage of a weakly inverted lvt device (l=100n, 512 fins, fed with about 16 µA by a 16-fin rvt p-channel device of l=1u) across 2.12 kΩ, buffered by a 256-fin slvt follower. The input device has 128 fins over 3.5 kΩ, the mirror copies a 256-fin diode into 1760 fins (6.875), and the band bank's unit capacitor has 16 fins beside a 64-fin fixed capacitor. `Cthree` is 10.4 fF, so that the third pole keeps its 13.1 fF with the wider input device (2.24 fF at typ).

## Runs

The runs are in the work trees of the attempts, `/work/wt/vco` (base, attempts 1 and 2), `/work/wt/vco3` (attempt 3 with the band bank change alone) and `/work/wt/vco4` (attempt 3). The base bench at typ is `build/runs/vco/base_typ`. The ring driven from a voltage is `build/runs/vco/quick/vr`. The quick runs of bands 0 and 15 at three control voltages through the bench's oscillator deck are `build/runs/vco/quick/{base,a1,a2,a3,mix,p4,p5}`, with attempt 1 in `a1`, and the V-to-I currents by DC sweep are in `build/runs/vco/v2idc`. The bench runs are `build/runs/vco/attempt2/<corner>` and `build/runs/vco/attempt3/<corner>`, each with its output beside the folder. The bench runs of attempt 3 with the narrow sensing device are `build/runs/vco/attempt3b/<corner>`, and with the wide one `build/runs/vco/attempt3c/<corner>`. The model bench at typ is `build/runs/vco/attempt3b_model_narrow/typ` for the narrow sensing device and `build/runs/vco/attempt3c_model/typ` for the wide one. The V-to-I noise by device is in `build/runs/vco/v2inoise`. The model bench with the lower mirror ratio is `build/runs/vco/with_noise_model/typ` in `/work/wt/vco5`. The fourth attempt's runs are in `build/runs` of the tree that holds it: `a1/vco_<corner>` (attempt 3 built in with the 15-fin unit), `a2/vco_<corner>` (16-fin unit, 2.175 kΩ), `gm/<variant>_<corner>` (the share resistor and mirror trials), `f/vco_<corner>` and `f/model_typ` (15-fin unit with 2.12 kΩ), and for the circuit in the tree `a3/vco_typ`, `a3/vco_slow_hot`, `g/vco_fast_cold`, `a3/model_typ`, `g/wires` and `crossings/vco`. The DC sweeps, .noise runs and headroom sweeps of the V-to-I alone are in `build/scratch`.
