# Charge pump held at zero current after a start from zero

The first transistor loop run that started every node at 0 V (`uic`, with only the filter and ring preset) never locked. The first compared edge carried a 100 ps up pulse, yet the filter node fell by 9 mV.

Cause: the pump's self-biased reference loop has a second stable point with no current. Started from zero, the mirror gates stayed there (vbn at 0.4 mV, vbp at 0.63 V), so neither pump leg carried current and only switch charge reached the filter. Runs that began from the operating point, where `.nodeset` steers the solver to the biased state, hid it.

Fix: the pump needs a start-up path that forces current into the reference loop until it is biased. Until it has one, a loop run must start from the operating point. Run: `benches/loop.py` with behavioural oscillator, schematic, typ, `build/runs/lead/swap_div` (not kept).
