# Overshoot of the model against the transistors at fast_cold

**Seen.** After the pump trim constant fell from 159.7 to 144, the loop bench at fast_cold
(schematic, `signoff sim signoff/pll.toml loop --corner fast_cold`, icp code 6) gave an overshoot of
19.6% on the transistors and 23.7% on the model, a difference of 20.7% against the 20% of the
agreement row. Settling agreed within 5.2%. Before the change (icp code 8) the two were 20.8 and
22.4%.

**Cause.** The errors at each reference edge show the transistor loop shifted toward fb early by
2 to 5 ps through the whole negative swing, and it settles at +4.3 ps against +2.5 ps for the
model. The overshoot is read as the largest error of the opposite sign, so that offset takes about
4 points off the transistors' figure. The model's detector offset comes from the detector bench,
whose clocks have equal edges, while in the loop the feedback edge comes from the counter. The
transistor loop also decays slightly more slowly over the first edges (80.9 against 77.9 ps at the
second edge), so its loop gain at large errors is a little lower than the model's.

**Status.** Open, first attempt. The next step is to give the model the detector offset with the
counter's own feedback edge, read from a block bench of the detector driven by the counter, and
to rerun the loop bench at the three corners.
