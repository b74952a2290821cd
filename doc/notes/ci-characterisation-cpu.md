# CPU of the block characterisation

The block characterisation gives the behavioural model its parameters at one corner. It runs twelve transistor jobs and is repeated by every model, loop and selftest bench run and by the model fault, 13 times in a CI with the faults. In run C3 (CI on 88bfc01) it took about 9.6 to 11 CPU-minutes each time, so about 135 of the 299 CPU-minutes that CI spent against its ceiling of 300.

## Cause

One characterisation at typ was profiled with a single worker, each simulator process timed on its own. Four jobs simulate more than their figures need.

| job | CPU (s) | what the model reads |
|---|---|---|
| edges | 179.7 | skew from three cycles (probe 68.3 s, loop edges 108.2 s, equal edges 3.2 s) |
| table | 115.5 | 112 oscillator cases |
| rc_cal | 70.0 | start-to-done time of 32 codes |
| lockwin | 63.9 | window edges from a 100-cycle sweep each way |
| pfd | 52.7 | reset, offset and gain from the first seven cycles |
| divider | 46.0 | edge delay and fall steps of five ratios |
| lpf_preset | 30.1 | settled tap voltages and preset resistance |
| monitor | 17.0 | two idle trim scans |
| pump | 12.7 | currents per code and over the window |
| lpf_trim, pump_cap, v2i | 1.2 | |
| all | 588.8 | |

The pfd deck also holds the long offsets and the frequency offsets that the pfd_pump bench reads, and they fill 157 of its 186.7 ns. The lpf_preset deck steps the select code through 4 values, but code 3 selects tap 2 again and is not read. Every rc_cal code runs to a stop sized for the slowest expected R·C, at typ up to 1.7 times the time its done edge needs. The edges probe runs three periods past the counter's settling to find three feedback edges, although the ring stand-in is an ideal source, so the feedback period is exactly the reference period.

## Attempts

The tolerance on the fitted parameters is 0.5% on every frequency, current, ratio, resistance, capacitance and rc_cal delay, and 1 ps on the detector reset, offset and skew, the divider delay and the lock window edges. Each set was compared with the stored parameter sets of typ, slow_hot and fast_cold. A rerun of the unchanged code at typ gave the stored set exactly.

CPU time on this machine changes by up to 25% with the load of other runs. The savings below were therefore measured at typ with the old and the new job run back to back.

| attempt | CPU at typ, before and after (s) | saving | largest parameter change | kept |
|---|---|---|---|---|
| 1. pfd run ends at 29.5 ns, before the long offsets | 73.8, 10.5 | 86% | none | yes |
| 1. lpf_preset runs select codes 0 to 2 | 34.1, 27.5 | 19% | none | yes |
| 1. each rc_cal code stops 20 ns past 1.3 times the delay of the code below | 93.3, 70.4 | 25% | none | yes |
| 2. edges probe reads two feedback edges and places the third a period later | 250.8, 194.5 | 22% | skew 0.0066 ps (slow_hot) | yes |
| 3. lock window step cap of 25 or 50 ps instead of 10 ps | 64.8, 41.0 (50 ps) | 37% | none at typ and slow_hot | no |

Attempt 1 only shortens runs after the last figure that the model reads, so the waveforms up to that point are those of the full runs, and every parameter came out bit for bit the same at the three corners. An rc_cal code whose done edge came after its stop would leave its row unmeasured, and the characterisation would fail. The rc_cal delay rises by under 7% a code at every corner.

Attempt 2 moved the third reference edge by 0.2 ps at typ, the solver's scatter of the feedback period. The edges run reads the leads that it actually gets and fits the balance through them, so the skew barely moves. The skew changed by 0.0041 ps at typ, 0.0066 ps at slow_hot and 0.0009 ps at fast_cold.

Attempt 3 gave the same window edges at typ and slow_hot and the output settling time within 0.5 ps, but at fast_cold both the 25 ps and the 50 ps cap ended the sweep with "timestep too small" on a reference input, so the deck keeps its 10 ps cap.

## Fix

Attempts 1 and 2 are kept. Against the profile they save about 100 s of the 589 s at typ, about a sixth of each characterisation, or about 20 of the 135 CPU-minutes in a CI with the faults. The table, lock window and divider jobs are unchanged, and they now take about half of the CPU. No row's judgement changes, because only the detector skew moves, by under 0.01 ps. The change is not yet in the tree, and CI has not been run with it.

## Runs

All runs are schematic runs of the block decks, in `build/runs/cpu`:

| folder | what |
|---|---|
| `base_typ` | profile of the unchanged characterisation at typ |
| `a1_typ`, `a2_typ` | jobs of attempts 1 and 2 at typ |
| `a3_typ`, `a3_slow_hot`, `a3_fast_cold` | lock window at 10, 25 and 50 ps caps, and 80 ps at typ |
| `fix_typ`, `fix_slow_hot`, `fix_fast_cold` | whole characterisation with attempts 1 and 2 |
| `ab_base_typ`, `ab_new_typ` | old and new changed jobs back to back at typ |
