# Monitor trim was not monotonic at its major carry

## Cause

Zero offset sits at trim code 31 to 32, where the 32-unit source replaces the five smaller ones. Each unit was one fin at 100 nm in weak inversion, about 20% current mismatch a fin, and the step at that carry had a sigma near 1.2 trim steps, so about one part in five stepped backwards there.

## Fix

Every matched current source on the bias line (diode, tail, fixed half scale, trim units, half unit) is now drawn at 400 nm with sixteen fins a unit, at the same current. The unit's threshold spread is a quarter of what it was and its current spread about 4%. Eight fins a unit was tried first and gave a carry step sigma of about 0.4 step over eight seeds at typ, and sixteen fins brings it to about 0.28.

## Runs

The carry step was measured with the comparator's output node held at balance, in `build/probe/dac_typ_seedN` for seeds 1 to 8 (8 fins) and 1 to 3 (16 fins). The `monitor` bench prints the largest step within four codes of each seed's kept code.
