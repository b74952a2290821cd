# pll_ctrl kept unknown registers in the co-simulation wrapper

## Cause

In the first test of `benches/pll_ctrl_cosim.sv` under Icarus, with `rst_n` held low from time 0 and released at 500 ps, the count, `clear`, `bleed` and the status bits of `pll_ctrl` stayed unknown through the whole run, although the back-door load into track went through. A signal that starts at 0 produces no falling edge, so the asynchronous reset of `pll_ctrl` never ran, and only the registers that the load sets came out known. In d_cosim the first value that ngspice hands over at time 0 would meet the same race.

## Fix

The wrapper drives `rst_n` itself: high at time 0, low at 1 ps, which is a falling edge that every process sees, and high again at `RELEASE` ps. The input vector no longer carries a reset. The same Icarus test then showed every output known from the first edge, the load on the second rising edge, a count of 160 at N = 10, a bleed of 128 cycles and no relock.

## Runs

A scratch Icarus testbench around the wrapper with an ideal divider at N = 10 (not kept in the tree), then the settling runs in `build/runs/selftest/dev/full_n10` and `full_n14`.
