# Monitor operating point failed at fast_cold with mismatch

## Cause

At fast_cold the operating point of the monitor failed for about a third of the mismatch seeds: Newton, both gmin steppings and source stepping all failed and every node ended at nan. The original cell failed as well, for two of sixteen seeds. Which seeds failed changed with unrelated details of the deck, and no device or group of devices was found to be the cause.

## Fix

The monitor decks set `.option rshunt=1e10` in place of 1e12. The added 0.1 nS on each node is below a thousandth of the conductance at the comparator's output node and at the filter's output. With it, sixteen seeds at each corner and crossing converged at trim codes 0, 32 and 63, in cal mode and out of it.

## Runs

The failures are in `build/probe/hold*_fast_cold_seed*` and `build/probe/op_fast_cold_N`, and the group search in `build/probe/groups_fast_cold_N`.
