# Leakage of the wider preset switch

The first loop's preset switch leaked 1.65 to 2.12 nA out of C1 at slow_hot over the 0.2 to 0.45 V window, and the pump puts that charge back once a reference cycle, which makes a reference spur. Made three times wider for the 12 pF C1, the switch raised the figure to 4.9 to 6.3 nA.

Single-device operating points at slow_hot traced the leakage to the n-channel switch, an rvt device of 40 nm. With its gate at vss and 0.45 V across it, one fin leaks 113 pA, and a stack of two rvt devices leaks nearly as much (107 pA), so the current is mostly drain leakage to the substrate and not channel current. A `nmos_sram` fin of 40 nm leaks 11.9 pA at the same bias, with an on-resistance 1.22 times that of the rvt fin.

The n-channel switch is now a `nmos_sram` device of 60 fins of 40 nm, which keeps its on-resistance near that of 48 rvt fins. The filter then leaks 0.60 to 1.66 nA at slow_hot and 0.46 nA at most at typ. Of the 1.66 nA at 0.45 V, about 0.4 nA remain with both preset switches taken out, and about 0.5 nA come from the p-channel switch, which was left as lvt because it carries the preset at the high tap.

Runs (schematic, `benches/lpf_leak.cir` and a scratch deck of single devices): `build/runs/leak_old_slow_hot`, `build/runs/leak_a2_slow_hot`, `build/runs/var_sram40_slow_hot`, `build/runs/var_sram20_slow_hot`, `build/runs/var_noswitch_slow_hot`, `build/runs/var_nopsw_slow_hot`, `build/scratch/sw_slow_hot`, and `benches/filter_lpf.py` in `build/runs/filter_lpf_a4/CORNER`.
