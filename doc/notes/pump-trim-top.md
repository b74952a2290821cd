# Top of the pump current trim at slow_hot

## Cause

At slow_hot, icp code 31 gave 1.72 times the up current of code 12 (`benches/pump_currents.py` at rtrim 9), where the unit count gives 42/23 = 1.83 and the architecture asks for 1.8. Typ and fast_cold gave 1.78 and 1.79 in operating points of the cell. Operating points at slow_hot with a probe on the summing diode split the loss into the trim's own current (1.797 over the same codes) and the ratio of the up source to the diode (0.959).

Both parts follow vbp, which falls from 0.461 V at code 0 to 0.377 V at code 31. The slvt bit switches run in triode, so the drains of the trim devices follow vbp down and lose current against the reference device, whose drain is held at half of vdd. In the mirror, the diode's drain voltage rises with its gate drive while the up source's falls, because the drop across the 12-fin up switch grows with the current (sp goes from 0.390 to 0.429 V between codes 12 and 31). The two devices end up 81 mV apart, and their output conductance is about 0.3 of the current per volt. Sweeps of a single device at 40, 80 and 160 nm gave nearly the same conductance, so a longer mirror does not help on its own. Slow_hot is worst because its high thresholds and low mobility need the largest gate drive for a given current.

## Attempts

Operating points at slow_hot (rtrim 9, vctrl 0.325 V) were tried first. Each ratio is code 31 over code 12.

| change from the cell | up current | trim current | mirror |
|---|---|---|---|
| none | 1.723 | 1.797 | 0.959 |
| rvt bit switches | 1.745 | 1.819 | 0.959 |
| source and sink mirrors of 120 fins of 120 nm | 1.742 | 1.798 | 0.969 |
| both | 1.763 | 1.820 | 0.969 |
| both, with 24-fin up, dump and replica switches | 1.783 | 1.820 | 0.980 |
| rvt bit switches, 24-fin switches, source mirror of 160 fins of 80 nm | 1.792 | 1.824 | 0.983 |
| the same with the diode's drain through a copy of the closed up switch | 1.808 | 1.823 | 0.992 |

With rvt devices, the bit switches saturate and hold the trim drains at one voltage whatever vbp does. The switch copy under the diode makes the diode's drain voltage move with the up source's. In the mirror of 160 fins of 80 nm, the replica amplifier's tail, the dump buffer's tail and its output source (Npatail, Npbtail, Npbout) were doubled, so that each keeps its share of the pump current.

The first bench attempt was the last line, together with a sink mirror (Nnsink, Nnrsink) of 104 fins of 120 nm for the bleed. It gave 1.808, 1.809 and 1.812 at slow_hot, fast_cold and typ, and code 0 gave 0.486, 0.485 and 0.484, so the trim row was met. The spread of the bleed over the bench's 20 seeds rose to 4.6, 8.2 and 6.2%, so these trim changes went on into the bleed's second attempt (see the note on the bleed spread). The same trim changes with the sink mirror left at 40 fins of 40 nm also gave 1.808, 1.809 and 1.812, with a bleed spread over the 20 seeds of 6.5, 11.7 and 8.9%. They were not taken further.

In the second attempt the trim changes above were kept, together with the bleed's second attempt (see the note on the bleed spread). It met both budgets on a private copy of the tree, which was not kept. Its changes from the cell that these attempts started from, called the 40-fin cell below, are these:

| device | before | attempt 2 |
|---|---|---|
| Nnsbase, Nns0 to Nns4 | nmos_slvt | nmos_rvt |
| Npsum | diode, 40 fins of 40 nm | 320 fins of 160 nm, drain through Npsumsw |
| Npsumsw | none | 24 fins of 20 nm, gate at vss |
| Npsrc, Nprsrc | 40 fins of 40 nm | 320 fins of 160 nm |
| Npup, Npdump, Nprsw | 12 fins | 24 fins |
| Npatail, Npbtail, Npbout | 4, 8 and 48 fins | 8, 16 and 96 fins |
| Nnsink, Nnrsink | 40 fins of 40 nm | 416 fins of 120 nm |
| Nnbleed2 | none | 30 fins of 480 nm beside Nnbleed |
| Cvbn | 300 fF | 100 fF |

The replica amplifier's tail and the dump buffer's tail carry 0.084 and 0.166 of the up current at code 12 at every corner, against 0.095 and 0.187 before. The static phase error and the ripple grew. Runs without mismatch at fast_cold traced the shift of the nominal error at 0.45 V (−0.29 ps before, −4.49 ps in attempt 2) mostly to the wide sink and source mirrors (−1.85 ps with the sinks at 104 fins and no Nnbleed2, −3.30 ps with the sources at 160 fins of 80 nm). The 24-fin switches and the smaller Cvbn each moved it by about 0.3 ps. Part of the larger worst case over the seeds was a change of draws, since two inert devices added to the earlier cell took its figure at fast_cold from 10.47 to 14.22 ps. A trial with the down, dump and replica down switches at 24 fins as well gave 22.7 ps at fast_cold and was dropped.

With the planted fault of the trim's base leg, attempt 2 stopped the model bench at typ in its detector edge reading. The first compared cycle carried −2.46 fC where its neighbours carried −0.41 and +0.14 fC, so the net charge did not rise with the lead and the bandwidth row failed as a check that can't run instead of by its figure. The planted bleed fault still gave a static phase error of 143.5 ps at typ.

Attempt 2 was built again from the table, with Npsumsw after Npsum and Nnbleed2 after Nnbleed. `benches/pump_currents.py` gave 1.810, 1.805 and 1.808 for code 31 over code 12 at typ, slow_hot and fast_cold, 0.484, 0.486 and 0.484 for code 0, and the recorded up currents, mismatch, dump offsets and power to the last digit given. `benches/pfd_pump.py` at typ gave 12.12 ps and −66.7 dBc, as recorded. The edge deck of the characterisation alone, with the trim fault at typ, gave −2.43, −0.40 and +0.14 fC in its three cycles and stopped as the model bench had.

The edge deck starts without an operating point and with the cells' `.nodeset` values as the initial state, and it compares its first cycle 5.6 ns later. Those values were the operating point of the 40-fin cell (vbn at 0.20 V), while attempt 2 settles with vbn at 0.158 V, and at 0.143 V with the trim fault. From that start the 832 fins of sink pull sn and dump down to 0.06 and 0.07 V within 5 ns, and the dump buffer and replica amplifier then recover only as fast as their tails can slew, at 13/23 of the nominal current under the fault. Runs of the pump alone from the same start at typ put dump within 0.2 mV of its final value after 31 ns with the fault, 11 ns without it and 8 ns in the 40-fin cell. A real pump is biased long before the loop compares any edge, so the early cycles of the deck read a state that the loop never sees.

In the third attempt the cell and the deck were both changed:

1. The `.nodeset` values follow the new operating point (vbp 0.46 V, vbn 0.16 V, sp and rsp 0.35 V, tbase 0.36 V and the tails). From them, and before the change of item 3, dump settled within 0.2 mV after 4.5 ns, and after 21 ns with the trim fault.
2. The edge deck first runs the pump alone from the same start, idle at the deck's codes and control voltage, for 200 ns. Every internal node of the pump must then have moved by less than 0.1 mV over the last 50 ns, or the reading fails. The final voltages become the initial state of the pump in the edge deck. With the trim fault at typ the three cycles then carry −0.07, −0.31 and +0.19 fC and the skew reads 0.70 ps. Without the fault the skew of attempt 2 reads 0.44 ps, where the unsettled start gave 0.04 ps (the 40-fin cell read 0.53 ps in S1).
3. The input pairs and loads of the replica amplifier and the dump buffer went from 4 to 16 fins of 40 nm. The spread of the static error over the seeds fell from 5.98 to 4.12 ps at typ with the same draws, so their offsets had made a large part of it. The dump buffer's output sink Nnbout had been sized to the loads' current density, and at 48 fins it left the dump node 1.86 mV (typ) and 6.08 mV (slow_hot) off vctrl, so it went to 192 fins.

## Attempt 3, not applied

The cell of attempt 3 was built and measured on a private copy of the tree (a helper's worktree on the first V-to-I) and is not in the tree, for the reason given below this section's tables. Its changes from the 40-fin cell are those of attempt 2, and in addition:

| device | attempt 2 | attempt 3 |
|---|---|---|
| Npa1, Npa2, Nna1, Nna2, Npb1, Npb2, Nnb1, Nnb2 | 4 fins of 40 nm | 16 fins of 40 nm |
| Nnbout | 48 fins | 192 fins |
| `.nodeset` | operating point of the 40-fin cell | operating point of the new cell at typ |

Schematic figures of the 40-fin cell (S1 and the pump_currents runs of this note's cause) and of attempts 2 and 3:

| figure | corner | 40-fin cell | attempt 2 | attempt 3 |
|---|---|---|---|---|
| code 31 over code 12, `pump_currents` | typ, slow_hot, fast_cold | 1.72 at slow_hot | 1.810, 1.805, 1.808 | 1.810, 1.805, 1.808 |
| code 0 over code 12 | typ, slow_hot, fast_cold | not read | 0.484, 0.486, 0.484 | 0.484, 0.486, 0.484 |
| worst up and down mismatch over the window (%) | typ, slow_hot, fast_cold | not read | 0.11, 0.21, 0.13 | 0.04, 0.19, 0.09 |
| worst dump offset (mV) | typ, slow_hot, fast_cold | not read | 0.53, 1.73, 0.14 | 0.10, −0.49, 0.03 |
| pump power (µW) | typ, slow_hot, fast_cold | not read | 69.6, 78.4, 63.3 | 69.6, 78.5, 63.3 |
| static phase error, worst of nominal and 20 seeds, `pfd_pump` (ps) | typ, slow_hot, fast_cold | 9.77, 6.89, 10.47 | 12.11, 10.99, 15.84 | 9.43, 10.95, 9.33 |
| sigma of the static error over the seeds (ps) | typ, slow_hot, fast_cold | 3.78, 3.31, 4.27 | 5.98 (typ) | 4.14, 4.34, 4.44 |
| static phase error without mismatch at 0.45 V (ps) | typ, slow_hot, fast_cold | −1.90, −0.13, −0.29 | −5.69, −6.37, −4.49 | −5.64, −6.36, −4.41 |
| reference spur (dBc) | typ, slow_hot, fast_cold | −90.6, −72.7, −81.8 | −66.7, −67.0, −68.9 | −66.7, −67.1, −69.4 |

On attempt 3 the model bench met its rows at typ, slow_hot and fast_cold. With the planted fault of the trim's base leg the model bench at typ now ran to its end and failed the bandwidth row by its figure (4.5 to 4.7 MHz), and the planted bleed fault gave a static phase error of 135 ps at typ. The selftest bench at typ gave no missed and no false flag.

The loop bench at typ (on the first V-to-I, the one the attempt was built on) locked, but the transistor loop overshot by 28.7% where the model gives 21.6%, so the settling agreement was 24.0% and the overshoot agreement 24.8% against the 20% limit of the specification, where the 40-fin cell gave 6.1 and 11.0% (S1). The cause was not analysed. The suspect is the pump's charge per edge in the first cycles after a step, which the wider mirrors and the slower bias may change, while the model's pump gain is read at a settled pump. The attempt therefore stays out of the tree: the trim top and the bleed spread would be met at the price of a row of the specification that is met today.

## Why the rows stay open

Three attempts are recorded above. The first met the trim top and missed the bleed spread, the second met both and cost static phase error and spur and turned the trim fault's catch into a bench stop, and the third met both with the static error and the fault's catch mended but broke the loop's agreement with its model. The best figure in the tree is 1.72 at slow_hot (the 40-fin cell). The next step, which belongs to the low-jitter revision where the pump current and the filter change together, is to give the model the pump's charge per edge during a step, or to keep the pump's bias node as fast as the 40-fin cell's with the wide mirrors, and to rerun the loop bench at three corners.

## Runs

Those of the cause, the trial table, the first attempt and attempt 2 as first measured were in `build/runs/pump` of the private copy: `currents_base_slow_hot`, `trim_trials/<cell>` with `gds`, `currents_a1_<corner>`, `currents_trim_<corner>`, `currents_a2_<corner>`, `pfd_pump_a2_<corner>`, `model_a2_slow_hot`, `taps`, `nominal_<cell>`, `pfd_pump_draws_fast_cold`, `pfd_pump_a3_fast_cold` (the 24-fin down switches), `fault_trim_base_a2_typ` and `fault_bleed_a2_typ`.

The rebuilt attempt 2 and attempt 3 were in `build/runs/pump` of the helper's worktree, all schematic, and were lost with that machine's build folders; the cells were in `cells/` (`a2.patch` and `a3.patch` against the 40-fin cell) and the scripts in `scripts/`. The figures above are copied from those runs' reports as the helper gave them.

- `currents_a2_<corner>` and `pfd_pump_a2_typ`: attempt 2 rebuilt. `edges/a2` and `edges/a2_fault`: its edge deck, without and with the trim fault.
- `startup/<cell>`: the pump alone from the deck's start (`scripts/startup.py`), for the 40-fin cell (`present`), attempt 2 (`a2`) and the new `.nodeset` values (`a3n`), the last two also with the trim fault.
- `edges_fix/a2` and `edges_fix/a2_fault`: the edge deck with the pump started from its settled state.
- `pfd_pump_v1_typ`, `currents_a3_<corner>` and `pfd_pump_a3_<corner>`: the 16-fin amplifiers with Nnbout at 48 fins. `currents_v2_slow_hot` and `pfd_pump_v2_slow_hot`: Nnbout at 192 fins, the final cell but for a reworded comment.
- `currents_final_typ`, `currents_final_fast_cold`, `pfd_pump_final_typ` and `pfd_pump_final_fast_cold`: the final cell. The model, loop, fault and selftest runs of attempt 3 were in the same folder; their folder names were not recorded here.
