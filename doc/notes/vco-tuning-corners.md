# Tuning ratio fell to 1.24 at slow_hot and rose to 1.40 at fast_cold

## Cause

The fixed share of the ring current came from a resistor on the mirror diode. The ring's frequency rises more slowly with current at slow_hot than at fast_cold, and the input device's threshold falls at 125 °C, which adds current at the bottom of the window. Both lowered the tuning ratio at slow_hot and raised it at fast_cold: 1.24 to 1.27 at slow_hot, 1.30 to 1.35 at typ and 1.35 to 1.40 at fast_cold, band 0 to band 15.

## Fix

The fixed share now flows through a long n-channel device (rvt, l=100n) in series with 2.8 kΩ. Its current falls in the slow corner and rises in the fast one, so the tuning ratio stays between 1.31 and 1.39 at the three corners. Because the compensation sets transistors against resistors, it works only while the two move together. With fast passives on slow transistors at 125 °C the ratio reaches 1.41, with slow passives on fast transistors at -40 °C it drops to 1.26, and slow and cold reaches 1.54.

## Runs

The resistor-only offset is in `build/runs/vco/explore2/{t,sh,fc}_a.txt`, the transistor offset in `build/runs/vco/explore2/{t,sh,fc}_[e-g].txt`, the final figures in `build/runs/vco/final2/*.out` and the crossings in `build/runs/vco/crossings2/*.out`.
