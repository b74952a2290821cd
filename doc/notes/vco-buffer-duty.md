# Output buffer held the output high 58 to 60% of the period

## Cause

The first output buffer was a latch with p-channel inputs on p0 and p4 and cross-coupled n-channel loads, followed by an inverter and the driver. Each latch node rises through its own input device but falls only after the other node has risen far enough to turn on its cross-coupled load. The falling edge therefore lags the rising edge by a fixed delay, and the output duty cycle was 58 to 60% at 4.3 to 6.4 GHz and 55 to 57% at 1.6 to 2.1 GHz.

## Fix

The buffer now has two equal inverter chains, one from p0 and one from p4, and a weak cross-coupled inverter pair after each of the first two stages. The pairs hold the chains in antiphase, so the output edges follow the crossings of p0 and p4 rather than the threshold of the first stage. The output driver has 24 p-channel against 20 n-channel fins, which keeps its rising and falling delays equal across the corners. An unloaded copy of the predriver on the p4 chain was removed, because its node switched in under a picosecond and stalled the simulator (see the convergence note). The duty cycle at 4.0 GHz is now 50.6 to 50.9% at every corner, with doubled ring wiring too.

## Runs

The latch buffer is in `build/runs/vco/explore/typ/vco4.log`. The four buffer structures were compared side by side in `build/runs/vco/explore/{typ,slow_hot,fast_cold}/buf*.log`, and the driver ratio was set in `buf5.log`. The final figures are in `build/runs/vco/final2/*.out`.
