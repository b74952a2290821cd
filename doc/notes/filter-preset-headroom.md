# Preset amplifier input pair out of headroom at the outer taps

The preset amplifier first used an NMOS pair whose output fed an output stage balanced near 0.34 V. At slow_hot the 0.41 V tap put the pair's source near 0.29 V, so the pair sat in triode with about 50 mV across it. The loop gain collapsed, C1 settled 9 mV below the tap and the last 20 mV took more than 40 ns. A PMOS pair moved the same fault to the 0.20 V tap, where C1 stopped 69 mV above the tap. Before the tail was a current source, the tail acted as a resistor whose current grew with the tap, and the 0.43 V tap ended 15 mV high at typ.

The pair is NMOS again with a tail copied from a bias that is fed from the buffered preset. The output stage was resized (lvt pull-up, pull-down at twice minimum length) so that its input balances near 0.39 V, which keeps the pair in saturation at the top tap and matches the mirror's own level. The static error is now within 2 mV at every tap and corner (1.6 mV at slow_hot).

Runs: `build/runs/filter/lpf_op_slow_hot` and `build/runs/filter/lpf_preset_slow_hot` (scratch operating-point deck and `benches/lpf_preset.cir`).
