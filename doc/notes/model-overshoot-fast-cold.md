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

## Preset frequency of the transistor loop

**Seen.** With the V-to-I of mirror ratio 6.875 and the fixed share of a weakly inverted device
(the fourth attempt of the note on the tuning ratio at typ), the loop bench at typ gave an overshoot
of 19.41% on the transistors and 23.38% on the model, a difference of 20.5%, with the band bank's
unit capacitor at 15 fins (band 3, icp 10, `build/runs/f/loop_typ`). With the 16-fin unit of the
tree the figures were 20.49 and 22.82%, a difference of 11.35% (band 2, icp 10,
`build/runs/g/loop_typ`). An earlier trial of the lower mirror ratio alone gave 18.7% at the codes
of S1.

**Cause.** The transistor loop did not start at the reference frequency. At the preset control
voltage its open-loop feedback ran at 249.73 MHz (−1.08‰) in the first run and at 249.80 MHz
(−0.80‰) in the second. The bench takes that voltage from two 4 ns probes at 0.30 and 0.35 V, each
read from 1.5 ns after the ring's start under `uic`. The V-to-I's share branch starts from zero
there, and a start of the oscillator alone at typ runs 5.2‰ fast at 1 ns and 0.7‰ at 2 ns before
it settles by 3 ns (`build/scratch/kick/new_uic`; the former V-to-I runs 2.5‰ slow at 1 ns). Both
probes therefore read high and place the control voltage low. A frequency 1‰ low adds 4 ps to the
phase error in each reference cycle until the loop takes it up, which is the difference between the
first steps of the two sequences (17.0 against 21.1 ps, and 19.2 against 22.3 ps). The model starts
in lock. The V-to-I itself leaves nothing that the model misses: its small-signal response into a
held ring node is flat within 0.2% up to 300 MHz (its pole moved from 1.8 to 5.6 GHz with the
wider diode), a charge of 2.47 fC into the filter moves the oscillator by 24.7 ps against 25.1 ps
from the static K_VCO (95% of the static figure for the former V-to-I,
`build/scratch/kick/{base,new}_{ref,kick}`), and the characterisation reads its 2.24 fF into C3.

**Fix.** The first pass of the loop bench checks the feedback frequency of its phase pass, which it
reads from 6 ns on. When that misses the reference by more than 2·10⁻⁴, the control voltage is
corrected once with the probes' gain and the phase pass runs again. At typ the preset moved from
0.3186 to 0.3193 V and the open-loop feedback from 249.80 to 249.98 MHz, for 67 CPU-seconds more.
At slow_hot and fast_cold the first passes ran at 249.56 and 249.83 MHz and the corrected ones at
250.02 and 250.00 MHz. The first steps at typ then agree within 1 ps, and the loop bench gives
(`build/runs/h/loop_<corner>`, each corner once):

| corner | overshoot, transistors / model | overshoot agreement | settling agreement |
|---|---|---|---|
| typ | 26.04 / 22.82% | 12.4% | 5.2% |
| slow_hot | 28.65 / 26.37% | 8.0% | 3.7% |
| fast_cold | 23.47 / 21.16% | 9.9% | 5.2% |

The transistor loop settles at +0.9 ps and the model at +2.9 ps, and the overshoot is read from
zero, not from the settled error. Below each sequence's own settled error the swing is 26.9 ps on
the transistors and 25.7 ps on the model, 4.7% apart. Most of the difference is therefore the
model's static offset at icp 10, which comes from the detector and pump figures of the
characterisation.
