# Preset loop ringing at the low tap

With the pair and mirror at 100 nm and a stronger output stage, the preset loop rang at the 0.21 V tap with a 4 ns period and settled into a limit cycle of about 5 mV. C1 makes the output pole the lowest one, and a long, lightly biased first stage put its own pole close behind it, so the loop had almost no phase margin. The low tap is the worst case because the tail there runs with the least headroom and current.

Sensing ahead of the preset switch gave the loop a zero with the switch resistance, but C1 then followed through the switch with a 5 to 10 ns tail. Blending the two sense points with a 500 kΩ and 20 fF network made the loop overshoot by 40 mV, because the capacitor carried the output swing of the slewing phase into the input.

The fix senses C1 directly, with the pair and mirror at 40 nm so that the first stage stays fast, and a tail current source so that the pair current no longer falls with the tap. Settling to 2 mV now takes at most 22 ns at slow_hot, 18 ns at typ and 15 ns at fast_cold.

Runs: `build/runs/filter/lpf_preset_typ`, `build/runs/filter/lpf_preset_slow_hot` and `build/runs/filter/lpf_preset_fast_cold` from `benches/lpf_preset.cir`, and `build/runs/filter/CORNER/lpf_preset` from `benches/filter_lpf.py`.
