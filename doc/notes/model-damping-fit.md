# Fitted damping of the transistor step under 0.62 at typ

**Seen.** The damping row reads 0.663 to 0.672 at typ in run C5 (model bench, poles of the sampled loop). A least-squares fit of the type-2 second-order step response to the 100 ps phase step of the transistor loop in the same run (loop bench, schematic, N = 16) gives 0.618, and 0.637 on the model's own step. The issue "Jitter toward 2 ps" (Repairs from the review of the release, item 3) asks for a fitted transistor damping of 0.62 to 0.68 at typ.

**Cause.** The pump trim target was set on the pole figure (see the note on the damping of the sampled loop above 0.7). The poles of the sampled loop read 0.037 more damping than the sampled step shows, the third pole of the filter lowers the fit by a further 0.017, and the transistor step fits 0.019 below the model's. The transistor loop therefore sits at the lower edge of the range while the row reads near its middle.

**Fix.** The loop bench prints the fitted damping of the transistor and model steps (`transistor_damping_fit`, `model_damping_fit`), and the model manual gives the separation and the figures. With the typ parameter set, a pump trim constant of 152 instead of 144 puts N = 16 on icp 11, which gives about 0.632 on the transistors by the √I_CP rule, and keeps the pole damping at 0.680 to 0.690 over the ratios (`make model-figures`, model). The constant is not changed yet. It must change in the logic and the model together, and the model and loop benches must be rerun after it.
