# Comparator trim step came out at 1.2 mV

## Cause

The first comparator had 48 trim units of current in each side of its input pair (tail of 96 units). The trip code moved by 7 codes for the 8.7 mV threshold, a step near 1.2 mV against the 0.7 mV planned. The input pair ran closer to strong inversion than assumed, so its gm per unit of current was lower and each trim unit moved the offset further.

## Fix

The tail was raised to 160 units (80 a side) and the input pair to 8 fins at 100 nm, with the load devices at 12 fins to keep their current density. The step is now 0.72 mV at typ, and the larger pair also lowers the input offset.

## Runs

The large step was seen in the operating-point scan in `build/runs/monitor/probe/trim`. The present step was measured by `benches/monitor_trim.py` in `build/runs/monitor/trim_typ`.
