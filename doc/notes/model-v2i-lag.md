# Lag of the V-to-I and ring in the model

**Seen.** When the V-to-I's input side was made four times wider (mirror ratio 27.5 to 6.875), the overshoot agreement of the loop bench at typ went from 11.0 to 18.7% of its 20% limit in the first trial. With the same V-to-I in the tree, run C5 gives an overshoot of 26.19% on the transistors and 22.77% on the model at typ, 27.83 and 26.32% at slow_hot and 23.03 and 21.10% at fast_cold, so the model rings less than the transistors at every corner. The model then took the V-to-I and ring as instantaneous, and a lower pole at the wider mirror node was the suspect.

**Cause.** The V-to-I's input capacitance was already in C3 (2.24 fF at typ, 100 MHz AC run). The lag from vctrl to the ring's frequency, read from step runs of the V-to-I into the running ring (Behavioural model, V-to-I lag), is 68 to 123 ps at typ, 91 to 166 ps at slow_hot and 54 to 103 ps at fast_cold over bands 0 and 15 and the control range. The longest is at band 15 and 0.15 V at slow_hot, where the ring current is lowest. At the loop's 9.5 MHz that is under 0.6° of phase. The mirror node is therefore not what separates the model from the transistors at this ratio. Replayed on the C5 transistor steps with the lag, the model's overshoot rises by 0.04 to 0.09 points, and the fast_hot crossing stays above its limit, where the input skew remains the suspect (note Overshoot of the model against the transistors with fast passives at 125 °C):

| corner | band, lag at N = 16 | overshoot agreement, before / with the lag | settling agreement, before / with the lag |
|---|---|---|---|
| typ | 2, 81.1 ps | 13.06 / 12.81% | 5.28 / 5.19% |
| slow_hot | 0, 110.9 ps | 5.42 / 5.09% | 3.78 / 3.86% |
| fast_cold | 3, 63.8 ps | 8.35 / 8.17% | 4.84 / 4.76% |
| fast_hot crossing (X3) | 1, 88.5 ps | 23.23 / 22.93% | 9.76 / 9.61% |

The "before" figures are those of the C5 runs. The replay takes the model's parameter set of each run, adds the lag table of the same corner and reruns the model's phase step at the codes of that run (`python -m pll.model_runs RUN --v2i SET`). With a lag of 0.1 ps it gives the C5 figures back exactly. The transistor runs were not repeated.

The remaining difference at typ builds up from the fourth reference edge on, where the transistor error falls 2 to 3 ps faster than the model's. A pump current 5 to 15% higher in the model moves the overshoot the wrong way, and a C1 10% smaller closes the overshoot gap but opens the settling gap to 8.5%. Neither is supported by a block run, so the cause stays open.

**Fix.** The characterisation reads the lag table at every corner (`v2i.lag`), `check_params` refuses a set without it, the model puts the lag behind vctrl in its loop, and the loop gain carries it as a pole at −1/τ_v. The model bench prints it at every ratio with the phase margin (`nN_v2i_lag_ps`, `nN_phase_margin_deg`). The worst sampled phase margin with the lag is 56.72° at typ and 56.47° at slow_hot (N = 12 at both), against 56.81 and 56.59° without it, and 56.64° at fast_cold (N = 10) against 56.71°. These figures come from the new parameter sets with the logic's cold starts around the model. The model bench at slow_hot (`build/runs/model/slow_hot`, `PLL_WORKERS=1`, fresh characterisation) printed the same lags and margins, 56.47 to 57.13° over N = 8 to 16, and was not run at typ or fast_cold. The bandwidth falls by 0.012 to 0.023 MHz and the damping by 0.001 to 0.003. The table will matter more when the mirror ratio falls toward 4, since the slower mirror node then enters the model without a change to it.

## Runs

Lag tables in `build/params/typ`, `slow_hot` and `fast_cold` (`make params`, one simulator process, schematic), the fast_hot table in `build/runs/v2i_lag/fast_hot`. The C5 transistor runs are `build/signoff/pll/spec/loop/CORNER` and the X3 crossing run `build/runs/crossings/loop/fast_hot`, both in the clone of run C5. The lag tables and the transistor steps are schematic, and every other figure here is the model's.
