# Monitor XOR output in cal mode was trimmed out as offset

## Cause

In cal mode both toggle flip-flops were clocked by the reference and switched on the same edges. Each flip-flop's complement output came one inverter after its true output, so on every other edge the XOR pulled up for a few picoseconds. The scan nulled that average as comparator offset (0.19 mV at typ, 0.42 mV at slow_hot), and in normal operation, where the flip-flops switch tens of picoseconds apart, the average was no longer there, so the trip moved by the same amount.

A slave latch with two matched pass gates, which drove the true and complement outputs through one inverter each, was tried first. It brought the two outputs within 1.5 ps of each other at the three corners, but with all four XOR inputs crossing mid-rail together the XOR output still rose to about 0.12 V on every edge. The cal-mode average stayed at 0.93 ps of offset at typ and 2.0 ps at slow_hot.

## Fix

`cal` now holds both flip-flops cleared, in the same way as `clear`, so the XOR stays low through the scan and the average input is at 0 V. The trim then nulls the comparator alone. The selector that fed the reference to the feedback flip-flop in cal mode was removed, and both clock inputs are the same two inverters.

The second pull-down stack of the XOR was reordered so that the reference flip-flop's complement drives the lower device. Feedback early and feedback late now switch the same stack positions, and the reading at 50 ps is within 0.8 ps of the ideal at typ, slow_hot and fast_cold in both directions.

## Runs

The matched slave latch was measured in `build/probe/edge_CORNER` and `build/probe/read_CORNER` (since rerun). The present cell reads a cal-mode average of 0.0 ps at typ and fast_cold and 0.4 ps at slow_hot, and 50 ps as 49.7 to 50.3 ps, in `build/probe/read_CORNER`, with 300 ns a segment at trim code 32.
