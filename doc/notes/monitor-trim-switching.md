# Monitor trim code changes upset the comparator

## Cause

An unselected trim unit was dumped to vss through a p-channel switch, whose source then sat near its threshold (0.34 V at fast_cold) while the comparator's output node sat at 0.23 V. With the 400 nm units the drain capacitance of a large unit is tens of femtofarads, and each change of its bit moved that drain by about 0.1 V and dumped the charge into a node that recovers at a few nanoamperes. At fast_cold the scan then read some codes wrong after four reference cycles, in both directions, and the kept code differed from a 64-cycle scan by one code for three of ten seeds.

## Fix

Each unit is now switched between the output node and a diode-connected n-channel device (`spill`) drawn at the loads' current density for a mid-scale code, through two n-channel switches driven by the bit and its complement. A unit's drain now moves by a few millivolts when its bit changes.

## Runs

The kick was seen in `build/probe/settle_fast_cold` (seed 6, codes 34 to 37) and the scan comparison in `build/probe/hold3_fast_cold.out`.
