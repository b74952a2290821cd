# Preset loop ringing after C1 was tripled

The scaled filter has C1 at 12 pF, three times the first loop's 4 pF. With the preset amplifier's output stage (Npull, Npush) and the preset switch made three times wider and the first stage left as it was, the step from the middle tap to the low tap overshot by 15 mV and rang with a period near 8 ns. Its tail to 2 mV was 27.4 ns at slow_hot and 29.8 ns at typ, against 11.8 and 12.6 ns for the first loop. The first stage's output node now carried three times the gate load, so its pole fell toward the output pole set by C1, which left the preset loop with little phase margin at the low tap, where the tail current has the least headroom.

The first stage was scaled as well. The input pair went to 48 fins, the mirror to 12 fins, the parking device to 3 fins, and the tail to 9 fins against the 2-fin bias diode, so that the first pole stays ahead of the output pole. Npull went to 54 fins, because the step from the low to the high tap is slew limited by the pull-up. The tails after the three tap steps of the pump trim (middle to low, low to high, high to middle) are then 12.2, 9.8 and 10.2 ns at slow_hot, 13.2, 7.1 and 9.3 ns at typ and 10.9, 5.5 and 8.1 ns at fast_cold, all under the 14 ns that the pump trim's settling slot allows.

The wider pull-up moves the balance point of the output stage, and the settled taps in the characterisation at typ went from 0.2100, 0.3251 and 0.4276 V to 0.2105, 0.3257 and 0.4289 V, so the tap difference that the pump trim divides by is 0.43% larger. At N = 16 the model's pick moved from icp 10 (run C5) to 9 at typ and slow_hot, the code that the pfd_pump bench already picked from its exact taps. A shift of this size can move a pick that lies near a rounding boundary, but the model's unrounded pump size was not compared. The model bench reads 9.14 MHz and 56.52° at N = 16 at typ, the same figures that the first loop's parameter set gives at icp 9. Npush at 54 fins would restore the first cell's ratio of the two devices, and was not tried.

Runs (schematic, `benches/lpf_taps.cir`): `build/runs/taps_old_CORNER` (first loop), `build/runs/taps_a1_CORNER` (output stage and switch only), `build/runs/var_v2_CORNER` (the fix), then `benches/filter_lpf.py` in `build/runs/filter_lpf_a4/CORNER`. The taps and loop figures are from `python -m pll.params` in `build/params/CORNER` and `benches/model.py` in `build/runs/model_a4/CORNER`.
