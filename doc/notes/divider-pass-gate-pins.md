# Counter wrapped early at N = 16

## Cause

The n-channel device of the pass gate that selects `end45b` onto `endb` was written with its gate and source swapped (gate on `end45b`, source on `state1`). With ratio code 4 it connected `state1` to a high control line through an on device, so a low `state1` sat at 0.11 V and `end67b` was pulled down to 0.63 V. The next-state logic then took the wrap from state 101 to 000, and the counter divided by 7 instead of 8 (fb every 14 input periods).

## Fix

The device was rewritten as `Nnk1 endb state1 end45b vss`, gate on `state1` and source on `end45b`, like its p-channel partner. Every ratio then counted correctly at typ and 6.5 GHz.

## Runs

The early wrap is kept in `build/runs/divider/note_pin_swap` (typ, 6.5 GHz, ratio code 4, seven clocks per fb period). The corrected cell counts every ratio in `build/runs/divider/typ`.
