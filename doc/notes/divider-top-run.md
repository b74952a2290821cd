# Run of the dividers at the top of band 0

## Cause

The first run of `pll.divider_run.top_ratio_errors` timed its ratio segments for a 5.0 GHz output with a 2 ps step and judged two feedback periods after six settling clocks at every ratio. It took 139 s of CPU at typ (20 500 time points of about 7 ms each with the counter's 266 transistors). A shorter version judged two feedback periods in a window of 2r clocks, which holds only one whole period when the window starts just after a state3 step, so N = 8 to 14 were reported as missed at typ. At fast_cold the main transient then ended in "timestep too small" on `vctrl`.

## Fix

A 2 ns probe at a 5 ps step measures the output frequency, and the segments and the step (40 a period) are set from it, with 5% margin. After each ratio change the counter gets 2 clocks (one step at logic level), and one whole cycle of 2r steps is judged: every state step, the pairing of fb with the state3 steps, and the output cycles in the feedback period inside the window. The deck carries `rshunt=1e9`, and a run that still ends in "timestep too small" runs once more with twice the steps. The run takes 50 to 53 s of CPU at the three corners.

## Runs

`build/explore/top/typ` and `build/explore/top/fast_cold` hold the last runs of `build/explore/top_run.py`. The failed fast_cold deck was rerun by hand with `rshunt=1e9` (`t3.sp`) and with `trtol=1` as well (`t2.sp`).
