# Monitor flag held high by the bias start-up at slow_cold

The selftest bench at slow_cold (ss, 0.665 V, −40 °C, passives at 1.2), run at N = 10 alone, reports one false flag. The settling run's flag is high in the quiet window, which opens 24 reference cycles after the release of `clear` and closes when the bleed goes on. The self-test itself works there: under the bleed the loop moves by 99.4 ps, the monitor reads 98.8 ps and the logic reads the flag, and the ten transistor cycles give 92.5 ps with the monitor at 93.2 ps and the flag set. The row on quiet flags is judged at typ alone, where the same bench gives none. The figures are from the schematic with the fitted oscillator and divider of the settling run.

## Cause

The settling run starts under `uic` with the supply stepping up at the first time point. The comparator's bias line is held towards vdd by its 200 fF capacitor and falls as the diode draws its 0.35 µA through 1.25 MΩ, and the comparator keeps the flag high until the line has come down far enough. At typ the flag falls 34.7 ns into the run. At slow_cold it falls at 125.7 ns, 6.7 ns after the quiet window opens at 119 ns, while the averaged XOR reads under 0.5 mV throughout. The flag never rises again before the bleed, so the false flag belongs to the power-up of the run and not to a phase error.

The window was set from the average, which settles within about 70 ns of the release of `clear`, and not from the bias line, which takes about 250 ns at typ as the transistor run of the self-test already notes.

## Fix

At first none was made. The settling run can start the bias line at its operating point, as the transistor run does with the state that it is handed, or open the quiet window only once the flag has fallen after power-up. The circuit needs no change for the self-test, because the self-test comes microseconds after power-up. The monitor trim in cal mode runs in parallel with the resistor trim from reset, though, and at slow_cold its first decisions would fall inside this start-up. The cold start of the logic on the transistor monitor at slow_cold has not been run to check this.

The fix came with attempt 2 of the note on the monitor trim range, whose tail line is held by its capacitor to vss, so that under `uic` the line starts low with the tail on. In the monitor alone, from a start with the clocks idle, cal low and clear held at code 32, the flag falls 0.8 ns into the run at slow_cold in place of 126.6 ns. The selftest bench at slow_cold, N = 10, then gives no false and no missed flag. The quiet flag stays low, the monitor reads 98.8 ps under the bleed, and the ten transistor cycles give 92.5 ps with the monitor at 94.5 ps and the flag set. The quiet window was left as it is.

## Runs

`build/runs/crossings/selftest/slow_cold` (`n10/settling.txt`, `n10_transistor`) and its log `build/runs/crossings/selftest/slow_cold.log`, against the signoff run at typ in `build/signoff/pll.sim.selftest/spec/selftest/typ/n10`. The run on the fix is in `build/runs/monitor-trim-range/a2_selftest_slow_cold` with its log `a2_selftest_slow_cold.log`, and the starts of the monitor alone in `a2_start` and `base_start` there.
