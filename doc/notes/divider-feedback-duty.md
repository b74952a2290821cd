# Feedback duty of 55 to 60% at even ratios

## Cause

In the first version of the four-bit counter the feedback was a pass-gate mux on state3 between two levels decoded from the low state bits through ratio-selected pass gates. The rising edge came through the mux select, the falling edge through the decoded level, which was four stages longer (state inverter, complement, two ratio pass gates and a buffer). The fall was late by about 60 ps at typ and 100 ps at slow_hot, so the duty at N = 8 was 54.7 to 55.8% at typ and 6.5 GHz and 58.6 to 60.5% at slow_hot and 7.5 GHz, against 50% at 1 GHz.

## Fix

An extra flop (`lag`) holds on the steps into positions 1 to floor(r/2) − 1 of each half of the cycle and loads state3 on every other step, so it follows state3 floor(r/2) steps late. fb is state3 xor lag, taken through one pass-gate mux whose selects come from state3's two slaves and whose data are the two outputs of lag. Both edges now leave a flop through the same mux and inverter. The duty is 49.3 to 49.7% at even ratios, 39.4 to 39.5% at N = 10 and 42.4 to 42.5% at N = 14 at the bench's target frequencies (typ 8.0, slow_hot 6.5, fast_cold 9.0 GHz).

## Runs

The late fall is in `build/explore/b1` (typ, 6.5 GHz) and `build/explore/sh75` (slow_hot, 7.5 GHz). The lag version is in `build/explore/sh75b`, and the final counter in `build/runs/divider/typ`, `slow_hot` and `fast_cold`.
