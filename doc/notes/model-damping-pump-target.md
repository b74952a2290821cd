# Damping of the sampled loop above 0.7 at typ

**Seen.** The model bench (schematic, `signoff sim signoff/pll.toml model`, before this fix) printed the
damping of the sampled closed-loop poles as 0.697 to 0.712 at typ and 0.705 to 0.721 at fast_cold,
against 0.6 to 0.7 in the specification (Loop). The continuous formula of the specification gave 0.670
to 0.689 on the same codes.

**Cause.** The pump trim aimed I_CP·K_VCO at 27 µA × 4 GHz/V, the point that gives ζ = 0.67 by the
continuous formula. Sampling at the 250 MHz reference, with the feedback divider's delay, adds about
0.03 to the damping of the closed-loop poles, so the design point sat on the upper limit, and the
one-unit step of the pump trim (about 2.6% of the current) took half the ratios over it.

**Fix.** The pump trim constant is lowered from 159.7 to 144 (u = 144·N/Δ), which aims I_CP·K_VCO at
24.3 µA × 4 GHz/V. On the fast_cold parameter set with the codes of that run, the loop-gain code
(`pll.loop_gain`, model, no simulation) gives sampled damping 0.664 to 0.679, phase margin 56.9° to
57.4° and bandwidth 9.33 to 9.65 MHz at 0.90 of the old current. The model bench rerun after the
change is the figure of record; see the README's results.
