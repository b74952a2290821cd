# Overshoot of the model against the transistors at fast_cold

**Seen.** After the pump trim constant fell from 159.7 to 144, the loop bench at fast_cold
(schematic, `signoff sim signoff/pll.toml loop --corner fast_cold`, icp code 6) gave an overshoot of
19.6% on the transistors and 23.7% on the model, a difference of 20.7% against the 20% of the
agreement row. Settling agreed within 5.2%. Before the change (icp code 8) the two were 20.8 and
22.4%.

**Cause.** The errors at each reference edge show the transistor loop shifted toward fb early by
2 to 5 ps through the whole negative swing, and it settles at +4.3 ps against about +1 ps for the
model. The overshoot is read as the largest error of the opposite sign, so that offset takes about
3 points off the transistors' figure. The detector and pump alone, driven by equal inverters at
the same control voltage and codes, balance at +1.28 ps (the detector deck of `pll/pump_runs.py`),
which the model reproduces (+1.0 ps). With the edges of the loop, the reference through the loop
bench's 200 Ω source with the lock window and monitor on it and the feedback from the counter behind
the output buffer, the same detector and pump balance at +3.44 ps (`pll/detector_edges.py`, run
by hand at 0.3415 V, icp 6, rtrim 29). The loop reads its error at the half-supply crossings, and
the two edges reach the detector's switching points with different slews.

**Fix.** The characterisation runs the detector with the loop's edges at the pump's design point
and stores the difference from the equal-edge deck as `detector.skew`, which the model subtracts
from the detector offset. It reads +0.53 ps at typ, −2.83 ps at slow_hot and +2.03 ps at fast_cold.
The loop bench on the schematic then gives (`signoff sim signoff/pll.toml loop --corner C`, each
corner once):

| corner | overshoot, transistors / model | overshoot agreement | settling agreement |
|---|---|---|---|
| typ | 26.09 / 23.22% | 11.0% | 6.1% |
| slow_hot | 24.74 / 26.03% | 5.2% | 3.5% |
| fast_cold | 19.59 / 21.11% | 7.7% | 0.67% |

The edge deck adds about 200 CPU-seconds to each characterisation; a 50 ps step cap, which the
equal-edge deck uses for its seeds, ends the start from zero in "timestep too small".
