# Feedback duty of 55 to 60% at even ratios

## Cause

In the first version of the four-bit counter the feedback was a pass-gate mux on state3 between two levels decoded from the low state bits through ratio-selected pass gates. The rising edge came through the mux select, the falling edge through the decoded level, which was four stages longer (state inverter, complement, two ratio pass gates and a buffer). The fall was late by about 60 ps at typ and 100 ps at slow_hot, so the duty at N = 8 was 54.7 to 55.8% at typ and 6.5 GHz and 58.6 to 60.5% at slow_hot and 7.5 GHz, against 50% at 1 GHz.

## Fix

A fifth flop (`lag`) loads state3 on every step except the first floor(r/2) − 1 steps after a state3 step, so it follows state3 floor(r/2) steps late. fb is state3 xor lag, taken through one pass-gate mux whose selects come from state3's two slaves and whose data are the two outputs of lag. Both edges now leave a flop through the same mux and inverter, and the duty is 49.2 to 49.8% at even ratios and 39.5 to 43.9% at odd ratios from 6.5 to 10 GHz at every corner.

## Runs

The late fall is in `build/explore/b1` (typ, 6.5 GHz) and `build/explore/sh75` (slow_hot, 7.5 GHz). The lag version is in `build/explore/sh75b`, `build/explore/sh85c` and `build/explore/fc10`.
