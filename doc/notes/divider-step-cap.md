# Divider transient stops at 1 GHz with a long step

## Cause

At 1 GHz input the bench first set its step cap to a fiftieth of the input period (20 ps). At fast_cold every ratio stopped at the first input edge with "timestep too small" on the input node. A 10 ps cap failed in the same way.

## Fix

The divider decks cap the step at 5 ps whatever the input frequency, and also at a fiftieth of the input period. The 1 GHz runs then pass at every corner.

## Runs

`build/runs/divider/note_step_2e-11_fast_cold` and `note_step_1e-11_fast_cold` stop, and `note_step_5e-12_fast_cold` runs. The capped `low_*` runs are in `build/runs/divider/fast_cold` and the other corner folders.
