# Monitor flag raised by the start of the locked run

## Cause

The ten transistor cycles under the bleed start with `uic`, as the loop run does. The supply then steps to vdd at the first time point, and the monitor's bias line, which is held to vdd by 200 fF, steps with it to about 0.68 V above its preset. It discharges only through the 1.25 MΩ bias resistor, so it was still 75 mV above its settled 473 mV after 48 ns. With the line that high the comparator's tail is starved, and the flag rose within 30 ps of the start whatever the input. In runs of the monitor alone from the same start, with the reference at 6 ns and the average preset to its level, the flag fell only at 35 ns with no error and at 39 ns with 30 ps of error. A ten-cycle run ends at 46 to 49 ns, so a flag read at its end had little margin against a false flag. A preset on the bias line alone does not help, because the step lands on top of it (1.16 V from a 473 mV preset), and an initial condition on the supply node gave no clean start either.

## Fix

The bias line is one of the monitor nodes that the settling run hands over. The locked run's phase pass presets the line to the handed value and reads the step at the first time point (683 mV at typ). The locked run then presets the line that much lower, and it starts within 2 mV of the handed value. In the monitor alone the flag then fell at 2.9 ns with no error and at 6.6 ns with 30 ps, and it stayed high at 70 and 100 ps.

Since the monitor's tail line is held to vss (attempt 2 of the note on the monitor trim range), the step at the first time point is 98 mV at typ in place of 683 mV, and the correction is kept. The selftest bench at typ then reads 99.8 and 97.3 ps with the flag set at the end of the ten cycles at N = 10 and 14 (`build/runs/monitor-trim-range/a2_selftest_typ`).

## Runs

Schematic, typ. The starts of the monitor alone are in `build/runs/selftest_transistor/monitor_start` (`zero`, `op`, `bias_only`, `supply_only` and `supply_comparator` at 100 ps, `levels` at 0, 30 and 70 ps without the correction, `kick` at 0 to 100 ps with it). The whole deck at N = 10 and 14 without the correction is in `first_ratio1` and `first_ratio3`, and with it in `ratio1` and `ratio3`.
