# Overshoot of the model against the transistors with fast passives at 125 °C

The loop bench at the fast_hot crossing (ff, 0.665 V, 125 °C, passives at 0.8) locks at band 3, icp 10 and rtrim 30, with a static phase error of 3.54 ps and 1.13 mW. Its overshoot is 20.22% on the transistors and 14.36% on the model, a difference of 29.0% against the 20% of the overshoot agreement row. Settling agrees within 16.8% (84.4 against 70.2 ns). With slow devices and fast passives (ss, 0.665 V, 125 °C, passives at 0.8) it locks at band 3, icp 6 and rtrim 30 with 1.38 ps and 0.81 mW, and its overshoot is 32.7% on the transistors and 23.3% on the model, a difference of 28.8%, with settling within 3.2%. At slow_cold the same bench agrees within 1.3% on overshoot and 4.7% on settling. Every figure is from the schematic.

## Cause

At fast_hot the two phase-error sequences have the same shape and differ by a nearly constant 5 to 6 ps from the fourth reference edge on. The transistor loop settles at +2.9 ps and the model at +8.2 ps, so the model's negative swing is 5 to 6 ps shallower, and the overshoot, read as the largest error of the opposite sign, comes out low. The input skew that the characterisation measured at fast_hot is +5.54 ps, against +0.53 ps at typ, and the model adds it to the detector's offset. The equal-edge detector and pump deck balance at +1.65 ps at 0.325 V (pump_crossings run), so the transistor loop sees about 1.3 ps of skew, not 5.5. At slow_cold the model settles at −1.9 ps and the transistors at 0 ps, with a measured skew of −3.93 ps, so the model again follows the skew farther than the transistors do.

The skew deck drives the real output buffer and dividers from a ring stand-in that swings 0 to 0.64 of the supply at every corner. Its edges are therefore most likely unlike the ring's own at a crossing, where the ring's swing and slew differ most from typ. This was not checked with a run of the deck on the transistor ring.

With slow devices and fast passives the cause is another one. The measured skew is −1.12 ps, and the model and the transistors settle together at +1.4 and +1.0 ps. The transistor loop swings to −32.7 ps and the model to −23.3 ps, so the loop itself rings more than the model of its blocks predicts at that crossing. This was not analysed further. Candidates are the blocks' figures that the model takes at one operating point, such as the pump current and K_VCO at the locked control voltage of 0.33 V.

## Fix

None made. At fast_hot the skew deck could take the ring's swing from the oscillator characterisation of the same corner, or run the transistor ring at the band and control that the logic picks. Either would be checked against the loop bench at fast_hot and at the three corners of the limits. The case with slow devices and fast passives needs a comparison of the model's loop gain with the transistor loop's, for example an open-loop probe of the pump and oscillator at the locked point.

## Rerun on the revised V-to-I (run X3)

Run X3 reran the loop bench at the four crossings on the merged revisions (V-to-I of mirror ratio 6.875, band bank, filter trim switches and monitor, commit b254637). With slow devices and fast passives the loop now locks at band 3, icp 12 and rtrim 29, overshoots 27.13% on the transistors and 24.41% on the model, and agrees within 10.0% on overshoot and 0.2% on settling, so that case is met; no change aimed at it, and its cause in the first loop was not found. At fast_hot the loop locks at band 1, icp 9 and rtrim 29 with 3.85 ps and 0.98 mW, and overshoots 23.15% on the transistors and 17.77% on the model, a difference of 23.2% against 20%, with settling within 9.8%. The two sequences again differ by a nearly constant amount from the seventh reference edge on: the transistors settle at +3.1 to +3.9 ps and the model at +6.0 ps, and the measured input skew at fast_hot is +3.24 ps. The cause given above for fast_hot therefore still stands as the suspect, at a smaller size. At slow_cold the agreement is 12.0% on settling and 9.6% on overshoot, and with fast devices and slow passives 8.8 and 15.6%. The fix proposed above for fast_hot was not made, so the row has no recorded design attempt yet.

## Runs

`build/runs/crossings/loop/fast_hot` and `build/runs/crossings/loop/slow_devices_fast_passives` (phase errors in `phase_errors.txt` and `model_phase_errors.txt`, block parameters in `model/params.json`) and `build/runs/crossings/loop/slow_cold`, logs beside them, from `tools/crossings.py`.

Run X3's folders are `build/runs/crossings/loop/CROSSING` in the clone of run C5 (`/work/ci5/main`, not kept with the project).
