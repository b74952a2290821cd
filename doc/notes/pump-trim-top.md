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

## Fix

The proposed cell is that of the bleed's second attempt, which keeps the trim changes above. It was measured on a private copy of the tree and is not applied. Its changes from the present cell are these:

| device | present | proposed |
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

Schematic figures of the proposed cell:

| figure | typ | slow_hot | fast_cold |
|---|---|---|---|
| code 31 over code 12, `pump_currents` | 1.810 | 1.805 | 1.808 |
| code 0 over code 12 | 0.484 | 0.486 | 0.484 |
| up current at code 12 (µA), present cell's operating points in parentheses | 27.06 (26.99) | 31.00 (30.64) | 23.00 (23.02) |
| worst up and down mismatch over the window (%) | 0.11 | 0.21 | 0.13 |
| worst dump offset (mV) | 0.53 | 1.73 | 0.14 |
| pump power (µW) | 69.6 | 78.4 | 63.3 |
| static phase error, nominal and 20 seeds, `pfd_pump` (ps) | 12.11 (9.77) | 10.99 (6.89) | 15.84 (10.47) |
| static phase error without mismatch at 0.20, 0.325 and 0.45 V (ps) | −0.38, −3.15, −5.69 | −0.53, −4.01, −6.37 | 0.62, −1.82, −4.49 |
| reference spur (dBc) | −66.7 (−90.6) | −67.0 (−72.7) | −68.9 (−81.8) |

The model bench at slow_hot gave a bandwidth of 9.14 to 9.79 MHz, a phase margin of 56.42 to 57.52°, a damping of 0.653 to 0.684, lock in 1.83 to 1.88 µs and no ratio missed, against 9.16 to 9.76 MHz, 56.46 to 57.48° and 0.654 to 0.683 for the present cell (README, run S1).

The replica amplifier's tail and the dump buffer's tail carry 0.084 and 0.166 of the up current at code 12 at every corner, against 0.095 and 0.187 in the present cell (operating points in `taps`).

The static phase error and the ripple grow, and both stay well inside their limits. Runs without mismatch at fast_cold trace the shift of the nominal error at 0.45 V (−0.29 ps in the present cell, −4.49 ps proposed) mostly to the wide sink and source mirrors (−1.85 ps with the sinks at 104 fins and no Nnbleed2, −3.30 ps with the sources at 160 fins of 80 nm). The 24-fin switches and the smaller Cvbn each move it by about 0.3 ps. Part of the larger worst case over the seeds is a change of draws. Two inert devices added to the present cell, which shift every later draw as the new devices do, took its figure at fast_cold from 10.47 to 14.22 ps. A trial with the down, dump and replica down switches at 24 fins as well gave 22.7 ps at fast_cold and was dropped.

The wider devices slow the pump's bias. With the planted fault of the trim's base leg, the model bench at typ stopped in its detector edge reading, because the first compared cycle carried −2.46 fC where its neighbours carried −0.41 and +0.14 fC. The bandwidth row then fails as a check that can't run and not through a low figure. The planted bleed fault still gives a static phase error of 143.5 ps at typ. The loop, selftest and crossing runs and the model at typ and fast_cold were not run on the proposed cell.

## Runs

All in `build/runs/pump`:

- `currents_base_slow_hot`: the present cell at slow_hot.
- `trim_trials/<cell>`: the operating points of the table (cells in `cells/`, script `scripts/ratio.py`), and `gds`: the single-device sweeps.
- `currents_a1_<corner>`: the first bench attempt. `currents_trim_<corner>`: the trim changes alone.
- `currents_a2_<corner>`, `pfd_pump_a2_<corner>` and `model_a2_slow_hot`: the proposed cell, whose netlist change is `cells/a2.patch`. `taps`: its tail currents.
- `nominal_<cell>`: static error without mismatch at fast_cold. `pfd_pump_draws_fast_cold`: the present cell with two inert devices. `pfd_pump_a3_fast_cold`: the 24-fin down switches.
- `fault_trim_base_a2_typ` and `fault_bleed_a2_typ`: the planted faults on the proposed cell.
