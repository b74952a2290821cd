# Monitor xor read short and glitched in cal mode

## Cause

With 2-fin devices throughout the xor, the average read 3.0 ps short at 100 ps at typ and 4.4 to 5.6 ps short at the slow corner and crossing. The two p-channel devices in series pulled up more slowly than the two n-channel devices pulled down, so every xor pulse lost part of its area.

In cal mode both toggle flops switch together. When both outputs fall, the pull-up through the q inputs opens before the pull-down through the complements (one inverter later) closes the gap, so the xor gives a short glitch on every other reference edge. The glitches averaged 0.2 mV at typ and 0.75 mV at slow_hot. The trim search takes this average for comparator offset, which lowers the threshold in normal operation by the same amount (up to about 4 ps).

## Fix

The xor's p-channel devices were widened to 3 fins, which brings the read error at 100 ps to +1.1 to +1.2 ps at typ, slow_hot and fast_cold. The inverter that makes each flop's complement output was widened to 2 fins, so the complement follows q sooner. This cut the cal-mode glitch average at slow_hot from 0.75 to 0.42 mV, and 3 fins would only have reached 0.35 mV.

## Runs

The short read was seen with `benches/monitor_r5.cir` in `build/runs/monitor/r5_CORNER` (since rerun) and in `build/runs/monitor/sweep_typ` (since rerun). The sizes were compared in `build/runs/monitor/probe/xor` and `build/runs/monitor/probe/runt`.
