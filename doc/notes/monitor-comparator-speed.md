# Monitor comparator needed more than four cycles a code

## Cause

At slow_hot the code just below the null took 25 to 30 ns to turn the flag off, so the downward scan stopped one code late and the logic kept a code one step low (nominal and seed 1 of ten). The first stage had a gain near 5, because the input pair and the loads were both close to the edge of saturation: with both inputs at 0 V the tail sits one p-channel gate voltage above ground and the output node one n-channel gate voltage above it. At fast_cold the second stage's 768-fin current source coupled every swing of its drain into the bias line, which moved the tail and the trim units for tens of nanoseconds.

## Fix

The loads are 192 fins at 400 nm, so their gate voltage is about 60 mV lower and both the pair and the loads are saturated. The second stage's input device was widened to 20 fins to match, and its current source is 192 fins at 100 nm, which carries about the same current with a quarter of the drain and gate-drain capacitance. The second stage's current no longer follows the trim units exactly, which only moves its own offset and that is trimmed with the rest.

## Runs

With the cell as it is, scans of nominal and seeds 1 to 9 at slow_hot and of nominal and seeds 1 to 3, 5, 6, 8 and 12 at fast_cold kept the same code with four cycles a code as with 64, in `build/probe/hold5_CORNER.out`. The slow settling is in `build/probe/settle_slow_hot` and `build/probe/hold2_slow_hot.out`.
