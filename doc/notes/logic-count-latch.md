# Count read-back showed N instead of 16·N

## Cause

The window count was loaded at both marks of a window, the start as well as the end. The sequencer reads the count in the cycle after the end mark and was not affected, but the register block returned the two-cycle interval between one window's end and the next one's start, which is about N steps, for most of each window.

## Fix

`freq_count` takes separate start and end strobes and loads the count at the end only.

## Runs

Every case that read the count in lock failed in the first full run of `benches/logic.py` on the design parameter set (`build/runs/logic_dev`), with counts of 8 to 17.
