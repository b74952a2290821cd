# Loop preset ignored on two filter nodes

With the transistor dividers swapped in, the loop run with a behavioural oscillator swung to 520 ps of phase error and never flagged lock, where the same run with behavioural dividers had settled within 30 ps by cycle 4.

Cause: the bench preset the filter with `.ic v(xcore.vin)` and `v(xcore.vctrl)`, but both nets are ports of the core and are named `vin` and `vctrl` at the top. ngspice printed "IC on non-existent node" and went on. The dividers have no operating point, so the run had just been changed to start from zero (`uic`), and the filter input and the control voltage then started at 0 V against a preset C1, a large frequency step at the start of the run. Before the change, the operating point had carried C1's preset to both nets, so the fault stayed hidden.

Fix: the preset names the top-level nets, and the deck runner now fails on an initial condition given to a node that does not exist. Runs: `benches/loop.py --stand-in pll_vco` at typ, schematic, before and after (`build/runs/lead/swap_div`, `swap_div2`).
