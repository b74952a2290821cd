# Monitor trim failed on the first cold start

## Cause

The monitor calibration was started by a registered strobe in the last cycle of the reset step, so its own clear request began one cycle after the sequencer's clear was dropped. For that one cycle the monitor ran in normal mode from the loop's edges, the averaging filter charged, and the flag was still high when the upward scan read code 0. The scan treats a flag already high at code 0 as a trim that cannot reach, so every cold start on a fresh model ended in a monitor failure.

## Fix

The resistor and monitor calibrations now start in the first cycle of the reset step, while the sequencer still holds `clear`, so the two requests overlap. Code 0 is also applied together with `cal` and held 16 cycles before the first read, so that a filter charged by the loop before a restart has discharged.

## Runs

The failure was seen with the model's design parameter set from its unit tests, in the first closed-loop runs under `build/standin/run`. The cold-start cases of `benches/logic.py` now pass on that set (`build/runs/logic_dev`).
