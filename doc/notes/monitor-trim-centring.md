# Monitor trim kept the first code past the null

## Cause

The logic scans the trim upward to the first code that flags (F) and downward to the first code that is quiet (Q), and keeps (F + Q + 1) / 2 rounded down. A comparator without hysteresis gives Q = F − 1, so the rule keeps F, the first code past the null. In normal operation that code pushes the comparator toward flagging by between zero and one trim step, half a step on average, and the trip falls that much below 50 ps (up to 6.7 ps at slow_hot).

## Fix

A source of half a trim unit is steered into the comparator's output node in cal mode only, and dumped outside it. The scan then finds the null half a step lower than normal operation sees it, so the kept code lies within half a step of the null on either side. The half unit is half the fins of the smallest unit on the same bias line, so it tracks the step at every corner.

## Runs

The `monitor` bench prints the half unit against each seed's own step, 0.48 to 0.52 at three corners, and the nominal trip at 48.8 to 50.1 ps, in `build/final/monitor_CORNER` (copies of the signoff run folders).
