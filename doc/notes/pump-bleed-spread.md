# Spread of the self-test bleed

## Cause

The bleed was one slvt fin of 40 nm mirrored from the pump's down bias, 2.5% of the pump current. Over 20 mismatch seeds at typ its share of the up current had a mean of 3.04% and a sigma of 30% of that mean, so the self-test offset, 4 ns times the share, was 100 ps with a 1σ spread of about 30 ps. The share is skewed upward because the device runs near weak inversion.

The bleed device is now 10 fins of 480 nm, which keeps the share at 2.49 to 2.52% over the window and brings its own spread to about 2%. The spread of the share then stays at 5.8% over the same seeds. `benches/pump_currents.py` at the codes the logic picks gives a mean of 2.57, 2.62 and 2.56% and a spread of 5.8, 4.2 and 7.7% of that mean at typ, slow_hot and fast_cold (`build/runs/pump_currents/CORNER`). With the mismatch of the up source, its replica and the replica sink (40 fins of 40 nm each) turned off in a trial deck, it fell to 0.5%, so the remaining spread is that of the pump's mirrors, which also set the up and down mismatch. They were not enlarged, because their length sets the headroom at both ends of the control window.

The runs were `build/scratch/bleed` and `build/scratch/bleed2` (the device sizes and the trial with mirror mismatch off), at icp code 8 and rtrim code 20.

## Attempts

Operating points at typ (icp code 8), with one device at a time shifted by its own threshold sigma, gave the share's sensitivity to each device: 4.9% for the replica sink, 4.0% for the replica source, 3.7% for the up source and 2.9% for the bleed device, and under 0.4% for every other device. In sum of squares that is 7.9%. Seeds 21 to 120 in the same operating points gave 8.8%, so the bench's 20 seeds had drawn favourably for this cell, and the 20-seed figure moves by about a sixth of itself from chance alone. The devices run in weak inversion, where the current spread is the threshold spread times about 1/(n·kT/q). That factor grows in the cold, so fast_cold is worst, and at a given current only gate area lowers the spread. Wider devices at the same current also run at a lower density, which leaves the mirrors more headroom, not less.

In the first attempt the source mirror (Npsum, Npsrc, Nprsrc) went to 160 fins of 80 nm and the sink mirror (Nnsink, Nnrsink) to 104 fins of 120 nm, together with the trim changes described in the note on the top of the pump trim. At 120 fins of 120 nm the share fell to 2.16%, because the threshold depends on length, so 104 fins restore 2.50%. The bench's 20 seeds gave 6.2, 4.6 and 8.2% at typ, slow_hot and fast_cold, although seeds 21 to 120 gave 4.5% at typ. The bleed device, which was left at 10 fins of 480 nm, had become the largest term (3.0% at typ and 3.9% at fast_cold), so the attempt fell short.

In the second attempt a device of 30 fins of 480 nm (Nnbleed2) was placed beside the bleed device, the sink mirror went to 416 fins of 120 nm to keep the share, and the source mirror went to 320 fins of 160 nm. The sinks' gates almost doubled the capacitance on vbn, and the down current at icp code 0 at slow_hot then failed the bench's settling check, so Cvbn was lowered from 300 to 100 fF. `benches/pump_currents.py` gave a mean share of 2.48, 2.50 and 2.46% and a spread of 3.19, 2.40 and 4.14% of the mean at typ, slow_hot and fast_cold, which meets the budget. At slow_hot and code 31 the up current at 0.45 V was 4.5% below that at 0.325 V, against 9.4% in the present cell. Seeds 21 to 120 gave 2.49% at typ and 3.21% at fast_cold. The trim, detector and pump and model figures of this cell, and what it costs in static phase error and spur, are given in the note on the top of the pump trim.

The second attempt was measured on a private copy of the tree that was not kept. It was built again from the device table in the note on the top of the pump trim, with Nnbleed2 placed directly after Nnbleed. `benches/pump_currents.py` then gave a mean share of 2.47, 2.50 and 2.45% and a spread of 3.36, 2.54 and 4.37% at typ, slow_hot and fast_cold. Every other figure of that run matched the recorded one. The spread differs by a few tenths because the mismatch draw that each device takes follows its place in the netlist, and that order was not recorded.

In the third attempt the cell of the second was kept for the bleed. The input pairs and loads of the replica amplifier and the dump buffer went from 4 to 16 fins, and the dump buffer's output sink from 48 to 192 fins (see the note on the top of the pump trim). The share is untouched by these devices, and `benches/pump_currents.py` gives a mean of 2.47, 2.49 and 2.46% and a spread of 3.24, 2.40 and 4.22% of the mean at typ, slow_hot and fast_cold. This meets the budget, but the cell is not in the tree, because on it the transistor loop at typ misses the overshoot agreement with its model (24.8% against 20%; see the note on the top of the pump trim). The cell in the tree is the one of the cause, with 5.8, 4.2 and 7.7%.

The cell in the tree now carries every current path of the pump three times wider, with the loop filter scaled by three for the low-jitter revision (note on the jitter stretch row). The bleed went with it to 30 fins with a 3-fin switch, so its share of the pump current stays at 2.50, 2.56 and 2.46%, while its threshold offsets fall by √3. `benches/pump_currents.py` gives a spread of 3.32, 2.45 and 4.44% of the mean at typ, slow_hot and fast_cold (run F2, `build/runs/pump_currents_a4` of the filter branch), which meets the budget of about 5%. The item has left the pending list.

## Runs

All are schematic runs. Those of the first two attempts were in `build/runs/pump` of the private copy: the sensitivities and seeds in operating points in `bleed_ops` (script `scripts/sens.py` and `scripts/opseed.py`), the first attempt in `currents_a1_<corner>` and the second in `currents_a2_<corner>`. The rebuilt second attempt and the third were in `build/runs/pump` of a helper's worktree, lost since with its build folder, in `currents_a2_<corner>` and in `currents_final_typ`, `currents_v2_slow_hot` and `currents_final_fast_cold`. The slow_hot run was made on the final cell before a comment beside Nnbout was reworded.
