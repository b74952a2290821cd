# Counter missed the turn at N = 8 at slow_hot

## Cause

The first counter on the four-bit cycle computed the parity of the four bits and the turn at position r − 1 from the state bits in the same clock cycle, and each state bit came from a one-fin inverter that drove the port and about eight gates. At slow_hot the state bits switched about 80 ps after the counter clock, and the turn path (low bits at 10, position 3 or later, two ratio pass gates, the turn gate, the hold gates and the next-state pass gate) reached the master of state2 about 250 ps after the clock. With a 267 ps clock at 7.5 GHz input, state 0010 at N = 8 was held for a step instead of going to 1010.

## Fix

The state bits are driven by two-fin inverters. The parity is registered: every step changes exactly one bit, so the parity after a step is the inverse of the parity before it, and a flop loaded with the inverted combinational parity holds the parity of the present state from the first clock on. The turn is registered too: a flop is set on the up step into position r − 1 or later, and the turn is that flop with state3 low. The last master input now settles 167 ps after the clock at slow_hot and 6.5 GHz, and every ratio counts at 8.5 GHz at slow_hot and slow_cold and at 10 GHz at fast_cold.

Because the registered parity can start wrong, the first step after power-up may go backwards, and the turn flop adds a step to the start-up from some states. The start-up limit of the bench (`SETTLE_CYCLES`) was raised from 4 to 6 counter clocks for this. A Python model of the gate equations (`build/explore/logic3.py`) takes every one of the 16 states, with either value of the parity, turn and lag flops, into the cycle within 6 steps at every ratio, and the divider bench starts every ratio from each state outside its cycle.

## Runs

The missed step is in `build/explore/sh75b` (`n8_from_0000`). The path timings before and after the fix are from `build/explore/probe` (`build/explore/probe.py slow_hot 6.5 0 ...`). The fixed counter passes in `build/explore/sh85c`, `build/explore/sc85` and `build/explore/fc10`.
