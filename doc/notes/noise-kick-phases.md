# Charge kicks landing on the same phase of the cycle

## Cause

The first kicked ring run placed its 32 kicks at the phases k/32 of the cycle in the order k·13 mod 32. Each 1 fC kick advances the ring by about 7 mrad on average (Γ_dc is positive), so by the 27th kick the ring had moved 0.031 of a cycle ahead and kicks 27 to 31 landed on the phases of kicks 0 to 4 (`build/runs/noise/scratch/est1`). Only 27 distinct phases were left for a fit with 17 coefficients.

## Fix

Consecutive kicks are now placed a golden section of a cycle (0.618) apart. That sequence fills the cycle evenly for any number of kicks, and a small drift of the phase only moves it without making points coincide.
