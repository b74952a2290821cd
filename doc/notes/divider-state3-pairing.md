# Feedback edges reported unpaired at slow_hot

## Cause

The divider bench first paired each state3 step with the next feedback rising edge. At slow_hot, on the steps where state3 falls, fb crossed mid-rail 0.3 ps before state3 did, because the mux selects have a lighter load than the state3 port. Every such edge was counted unpaired (four in each run at 6.5 GHz), although the counter was right.

## Fix

Each state3 step is paired with the nearest feedback rising edge on either side, within half a counter clock, and every feedback rising edge must have a state3 step that near. The bench prints the largest distance (`state3_to_fb_max_ps`).

## Runs

`build/explore/sh65/n8_from_0000` holds the waveform with the early edges.
