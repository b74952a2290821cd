# Preset deck aborts at fast_cold on the scaled cell

On the scaled preset amplifier the preset deck stopped at fast_cold with "timestep too small" on node `preset` 15 ps after the preset rose, in the run for the low tap, which starts C1 at both rails. The first loop's cell ran the same deck without a fault, and so did the scaled cell with either the old first stage or the old switch sizes, so the abort is marginal rather than a fault of one device. The 1-fin inverter that makes `presetb` now drove the gate of a 48-fin p-channel switch.

The inverter went to 3 fins. The preset deck then runs to its end at typ, slow_hot, fast_cold and the four crossings.

Runs (schematic, `benches/lpf_preset.cir`): `build/runs/var_cur_fast_cold` (the abort), `build/runs/var_pull36_fast_cold`, `build/runs/var_swold_fast_cold`, `build/runs/var_firstold_fast_cold`, `build/runs/preset_old_fast_cold`, and `build/runs/var_inv3_CORNER` (the fix).
