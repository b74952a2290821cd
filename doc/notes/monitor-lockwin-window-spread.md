# Lock window from an inverter chain spread too far over corners

## Cause

The first lock window was planned as a chain of inverters. A six-stage chain with 0.15 fF on each net was measured at every corner and crossing, with 1-fin devices at 20, 40 and 80 nm length. The stage delay at slow_hot was 2.4 to 2.5 times that at fast_cold for every length (9.0 against 3.7 ps at 20 nm). The window may only spread by a factor of two (45 to 90 ps), and wire capacitance scaled by cap_scale widens the spread further, so no chain length could meet it.

## Fix

Each clock is delayed by an ideal resistor (scaled by res_scale) driving the gate of a long-channel inverter (60 nm, 2 fins). The ramp time then follows the resistor, which the corners move by ±20%, and the gate capacitance, which they move much less, and the inverter on the data input takes out part of the transistor delay that remains. With 100 kΩ the window read 48.75 to 71.25 ps over the three corners, but slow transistors with fast passives (ss, 125 °C, 0.665 V, resistors and capacitors at 0.8) gave 43.75 ps. The resistor was raised to 106 kΩ, and the window now reads 46.25 ps at that crossing, 53.75 ps at fast_cold and at most 86.25 ps with fast transistors and slow passives.

## Runs

The chain was measured in `build/runs/monitor/probe/inv`. The resistor-ramp window was measured with `benches/lockwin.cir` in `build/runs/monitor/lockwin_CORNER` for typ, slow_hot, fast_cold, slow_cold, fast_hot, slow_devices_fast_passives and fast_devices_slow_passives (the 100 kΩ results have since been overwritten by the 106 kΩ runs).
