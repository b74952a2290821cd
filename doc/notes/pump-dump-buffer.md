# Dump buffer offset and stability

The dump node must follow vctrl within 10 mV across 0.20 to 0.45 V. The first buffer was a five-transistor amplifier with a p input pair and an lvt n mirror. At slow_hot the mirror diode sat near 0.28 V, above a 0.2 V input, so the input device on the diode side left saturation and the offset reached 16 mV. With slvt mirror devices the pair stayed saturated, but the two mirror devices then sat at different drain voltages (the diode near 0.15 V, the output at vctrl), and the offset ran from -2 mV to -12 mV across the window.

The buffer is now two stages. The first-stage output drives an n device of the same current density as the mirror, so both mirror devices sit at the same drain voltage at every control voltage. The first two-stage version oscillated whenever both pump legs were switched to vctrl and the buffer alone held the dump node. A 20 kOhm resistor in series with the Miller capacitor moved its zero into the left half plane, and a second stage that sources 1.2 times the pump current keeps the dump node up while only the down leg dumps. The worst offset is now 0.7 mV at typ and 1.4 mV at slow_hot.

The runs were `benches/pump_currents.py` at slow_hot in `build/runs/pump/currents_slow_hot`.
