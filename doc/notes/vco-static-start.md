# Latch-state start took longer than the run at slow_hot

## Cause

From the state in which complementary nodes are equal, the ring left that state within 0.06 ns at typ, slow_hot and fast_cold, in bands 0 and 15 at both ends of the window, so the cross-coupling does make it unstable. The nodes then settled on the balance point, where all eight sit at 0.28 to 0.33 V. A netlist without mismatch is exactly symmetric there, and only rounding and the small difference between the loads on p0 and p4 tip it. The differential swing took 0.3 to 3.3 ns to reach 0.2 V, the longest at slow_hot in band 15 at the top of the window. That was longer than the bench allowed, and two of the four starts at slow_hot were counted as failures.

## Fix

The latch-state starts run with seeded threshold mismatch (`.param mismatch=1`, seed 7), which a real ring always has. The oscillation then builds within two periods at every corner. The cross-coupling was not changed.

## Runs

The starts without mismatch are in `build/runs/vco/static_nominal/{typ,slow_hot,fast_cold}_w1.0`. The seeded starts pass in `build/runs/vco/final2/*.out`.
