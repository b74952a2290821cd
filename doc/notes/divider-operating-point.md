# Divider decks have no operating point

## Cause

The div2 and counter cells store state on dynamic nodes (the TSPC output and precharge nodes, the C2MOS master and slave nodes), and the state loop through the counter logic has several DC solutions. ngspice's operating point diverged to NaN on every node after dynamic gmin, true gmin and source stepping had all failed. Without initial conditions this happened with div2 and the counter at typ and fast_cold. With `.ic` on the dynamic nodes and a normal operating point, fast_cold still failed. `.option rshunt=1e10` got through at typ and fast_cold but failed at slow_hot, so it was not kept.

## Fix

Every divider deck starts its transient with `uic` and sets `.ic` on the dynamic nodes: the div2 output latch (`xdiv.vd2` high, `xdiv.pre` high, `xdiv.sense` low, so `clk` starts low) and, for the counter, each slave node, state output and state complement. The start-up check uses the same lines to force each of the eight states. A deck that holds these cells, the whole loop included, needs the same treatment.

## Runs

Without `uic` and `.ic`, the operating point failed in `build/runs/divider/note_op_typ` and `note_op_fast_cold`. With `.ic` but no `uic` it failed in `note_ic_fast_cold`. With `rshunt=1e10` it ran in `note_rshunt_typ` and `note_rshunt_fast_cold` and failed in `note_rshunt_slow_hot`. The decks with `uic` run at every corner in `build/runs/divider/typ`, `fast_cold`, `slow_hot`, `slow_cold` and `fast_hot`, including a start with every divider node at 0 V (`zero_*` runs).
