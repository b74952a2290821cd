# Lock-window MOS capacitor stopped the slow_hot run

## Cause

The ramp capacitance of the lock window was first a separate n-channel device with drain, source and bulk tied to vss. At slow_hot the gmin stepping of the operating point reported a singular matrix at the internal node of that device, and the deck runner stops on that message.

## Fix

The separate capacitor was removed. The ramp now drives the gate of the inverter that restores it, drawn at 60 nm length and 2 fins, so the gate that would have been a capacitor also does the work. This also saves one device on each side.

## Runs

The singular matrix was reported by the first slow_hot run of `benches/lockwin.cir` in `build/runs/monitor/lockwin_slow_hot`, which later runs have overwritten. Every corner and crossing of the present cell runs without it.
