# Spread of the self-test bleed

The bleed was one slvt fin of 40 nm mirrored from the pump's down bias, 2.5% of the pump current. Over 20 mismatch seeds at typ its share of the up current had a mean of 3.04% and a sigma of 30% of that mean, so the self-test offset, 4 ns times the share, was 100 ps with a 1σ spread of about 30 ps. The share is skewed upward because the device runs near weak inversion.

The bleed device is now 10 fins of 480 nm, which keeps the share at 2.49 to 2.52% over the window and brings its own spread to about 2%. The spread of the share then stays at 5.8% over the same seeds. `benches/pump_currents.py` at the codes the logic picks gives a mean of 2.57, 2.62 and 2.56% and a spread of 5.8, 4.2 and 7.7% of that mean at typ, slow_hot and fast_cold (`build/runs/pump_currents/CORNER`). With the mismatch of the up source, its replica and the replica sink (40 fins of 40 nm each) turned off in a trial deck, it fell to 0.5%, so the remaining spread is that of the pump's mirrors, which also set the up and down mismatch. They were not enlarged, because their length sets the headroom at both ends of the control window.

The runs were `build/scratch/bleed` and `build/scratch/bleed2` (the device sizes and the trial with mirror mismatch off), at icp code 8 and rtrim code 20.
