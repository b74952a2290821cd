# Comparator switching moved its own bias line

## Cause

At fast_cold the trim scan stopped with "timestep too small" as the second stage of the comparator switched, and it stopped again with the step cap halved twice. The waveforms show the bias line rising by 12 mV while `second` swung up. The second stage's current source (48 fins at 100 nm) has its gate on the bias line and its drain on `second`, and its gate-drain capacitance coupled the full swing into a line held only by a diode-connected device carrying 0.35 µA. Every current on the line, the tail and the trim units included, moved during each decision.

## Fix

A 200 fF capacitor (scaled by cap_scale) was placed from the bias line to vdd. The same fast_cold deck then ran to the end with the 0.5 ns step cap and with the 0.125 ns cap, and also without the capacitor under `method=gear`, which points to the disturbance as what the solver could not follow.

## Runs

The stop was seen in `build/runs/monitor/trim_fast_cold/nominal/scan_nominal` (since rerun), where `dbg.sp` and the `v_*.sp` variants reproduce it and its fixes.
