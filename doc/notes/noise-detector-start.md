# Detector edge deck started with a flip-flop half set

## Cause

The first edge deck of the noise estimate held the detector enabled from time zero with both inputs low. Its operating point left the feedback flip-flop on the balance point of its keeper, with `nqdn` at 0.337 V and `qdn` at 0.346 V, and the flop then fell to the set state on its own before any feedback edge arrived. Its switching node never fell through the window that the jitter is read over, so the run failed with "the detector's switching node does not fall through its window" (first attempt in `build/runs/noise/scratch/est1`, whose files the run after the fix replaced).

## Fix

The deck now starts with `en` low, which holds both flip-flops cleared through their enable devices, and enables the detector 50 ps in, 250 ps before the locked edges. Both switching nodes then start at the supply and fall on the input edges, 7.1 and 7.5 ps from 90% to 50% of the supply at typ.
