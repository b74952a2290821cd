# Oscillator runs ended with "timestep too small"

## Cause

The kit's transistor model, run through OSDI, has no limiting of Newton steps, and each device carries internal nodes. A large voltage step in one time step could send Newton's method to a false solution, with an internal drain node near -7 kV and megaamperes through the device, after which every smaller time step failed too. An inverter driven slightly below 0 V shows the false operating point (`build/runs/vco/bench_typ/dbg/dc3.sp`). Three things in the first bench made it likely. Starting with `uic` put the internal nodes at 0 V against ring nodes at 0.4 V. An unloaded copy of the predriver in the output buffer switched in under a picosecond. Steps above about 3.5 ps crossed the buffer edges in one step.

## Fix

Each run now starts from an operating point with the ring nodes held by `.ic`, not from `uic`, and `.option rshunt=1e9` keeps the internal nodes from drifting while that operating point is found. The unloaded predriver copy was removed. The runs use trap with `trtol=1` and a 5 ps step cap. A run that still ends with "timestep too small" is repeated with the step halved, at most twice, and the bench says so on its error output. With the divider in the 4 GHz run only, this happened to two of the 40 runs at fast_cold. With the divider in every run, no run of the three corners, their doubled wiring or the four crossings needed a repeat. The 5 ps results agree with a 1 ps run within 0.2% in frequency and 0.1 points in duty cycle.

## Runs

The failing decks and their logs are in `build/runs/vco/bench_typ/dbg`, `dbg2`, `dbg3` and `dbg4`. The repeated runs are `vco_bands_again` and `vco_curves_again` in `build/runs/vco/final/fast_cold_w1.0`, and the final runs are in `build/runs/vco/final2` and `build/runs/vco/crossings2`. The 1 ps comparison is `build/runs/vco/step1_typ.out` against `build/runs/vco/final/typ_w1.0.out`.
