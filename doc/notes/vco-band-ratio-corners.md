# Band ratio moved from 2.5 to 3.8 between slow_hot and fast_cold

## Cause

The kit's corner models change the oxide thickness (1.25, 1.0 and 0.75 nm for ss, tt and ff) and the fin height. The inversion capacitance of a band capacitor therefore moves by 0.75 to 1.42 times between slow_hot and fast_cold. The rest of a ring node (overlap capacitance of the ring devices, the off state of the band capacitors and the wire loads) does not follow. With the bank alone on the ring nodes, the ratio of band 0 to band 15 was 2.52 at slow_hot, 3.04 at typ and 3.79 at fast_cold. At fast_cold the first band step reached 18.6% and the worst half span over the largest step fell to 0.84.

## Fix

Every ring node now carries an always-on p-channel capacitor of the same kind as the band capacitors (60 fins, l=160n, channel at vdd), so that most of the base capacitance is oxide capacitance too. The ring devices were widened to 64 and 32 fins and the ring current raised to keep band 0 fast. The ratio is now 2.50, 2.73 and 3.00 at slow_hot, typ and fast_cold, the largest step 13.4% and the half span over the step at least 1.07.

## Runs

The spread is in `build/runs/vco/sh.out` and `build/runs/vco/fc.out` (bench runs in `build/runs/vco/bench_slow_hot` and `bench_fast_cold`). The capacitor curves per corner are in `build/runs/vco/char/{typ,slow_hot,fast_cold}/cvc.log`. The sizing steps are `build/runs/vco/explore2/*_[a-r].txt`, and the final figures are in `build/runs/vco/final2/*.out`.
