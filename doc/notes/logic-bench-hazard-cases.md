# Logic bench cases that did not reach their hazard

## Cause

Two cases passed on logic that should have failed them. In the R9 case the static error was held at 20 ps early, so every read fell on the wrap and both ends of each window carried the same one-period error, which cancels in the count. A copy of the logic without the correction passed. In the count-error case the lock window was held at good and the control voltage stepped by 80 mV. The loop pulled back with a phase excursion of 1.14 ns at most, 2.3 counter steps, so no window count left the tolerance of 2 steps and no loss of lock followed.

## Fix

The R9 case moves the detector offset between 25 ps early and 25 ps late every 45 cycles, so one end of a window can fall on the wrap and the other not, and it requires about half of the reads on the wrap. The count-error case makes every band faster until the band in use runs 10% above 4.0 GHz at 0 V, so the loop cannot pull back and only the count sees it. Without the correction the R9 case now fails with a relock.

## Runs

Copies of the tree with the slip applied, run with `benches/logic.py` on the design parameter set under `build/mutants`.
