# Lock-window edge depended on the sweep direction

## Cause

With fb drifting 2.5 ps a cycle from early to late, the late edge of the window read 5 ps wider than the early edge at typ (48.75 against 43.75 ps), and 10 ps at slow_hot. The two sides are the same cell, so the difference came from the sweep direction, that is from the result the flip-flop held before. The likely path is the slave node, still at the previous result, pulling the master's output back when the slave opens just after a marginal capture.

## Fix

The master's forward inverter was widened to 2 fins, so it overrides the slave node. The bench now sweeps fb both ways with two instances, so both entering and leaving the window are measured on each side. The edges now differ by one sweep step (2.5 ps) at typ and by two (5 ps) at slow_hot and slow_cold.

## Runs

The asymmetry was seen with the one-way sweep in `build/runs/monitor/lockwin_typ` and `build/runs/monitor/lockwin_slow_hot` (since overwritten). The two-way sweep results are in the same folders.
