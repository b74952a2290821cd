# Runs and CPU

| bench | what it runs | CPU a corner in C5 (min) |
|---|---|---|
| vco | 16 bands at both window ends, the equal-complement starts, duty at 4.0 GHz, band 0 at the top of its control through the dividers | 1.5 to 2.3, the same again with doubled wires |
| pfd_pump | the logic's codes from transistor counts, K_VCO, static error at three control voltages over nominal and 20 seeds, ripple and spur in lock | 2.0 to 2.4, 1.8 to 2.5 with doubled wires |
| monitor | offset trim in cal mode, then offsets of 0 to 100 ps at duty 40, 50 and 60%, fb early and late, nominal and 5 seeds | 13.0 to 17.3 |
| model | characterisation of every block, cold starts of `pll_ctrl` around the model at every ratio, loop figures and the frequency step, and the noise budget at typ | 7.3 to 9.9 (the noise budget included at typ), 7.4 to 9.2 with doubled wires |
| loop | the model bench's characterisation, three open-loop probes, 40 reference cycles of the 730-transistor deck, the model's phase step | 21.2 to 25.2, of which 11.2 to 13.3 in the closed-loop transient |
| review | R1 end codes, R5 parity, R7 trim scans at nominal and two seeds | 1.0 to 1.3 |
| selftest | the model bench's characterisation, settling runs at N = 10 and 14 side by side, ten transistor cycles at each; at typ only, and it ends at once at the other corners | 32.4 at typ (7.9 characterisation, 7.5 and 7.6 settling, 4.7 and 4.7 transistor) |
| logic | 17 cocotb cases of `pll_ctrl` around the model (no corner) | 0.3 |
| flow | `pll_ctrl` through the stock OpenROAD flow (one core in C5, two threads since run FL9), then its reports (no corner) | 9.7 |

Signoff runs the bench runs side by side on the machine's cores, and each ngspice run uses one thread. In S1 the rows took 2498 s of wall time and the three faults 887 s more, 220.6 CPU-minutes in all (56 minutes of wall time with the unit tests left out). C1 took 4390 s and 280.4 CPU-minutes for the same benches, because three other jobs' simulations shared the machine with it, which also inflates the CPU time that each process is charged. C2, with the selftest bench and the noise budget, took 3880 s of signoff wall time (rows 3122 s, faults 753 s), and its rows 315 CPU-minutes (the selftest bench's 46.6 included), which is over the 300 CPU-minute ceiling and is listed. C3, the same design, took 3568 s of signoff wall time (faults 929 s) and 261.4 CPU-minutes of rows (selftest 41.3), with about 38 more in the faults (an estimate from the CPU of the same bench runs among the rows, because the faults print none). R1, the release run with the flow bench and its fault, took 3821 s of signoff wall time (rows 2892 s, faults 929 s) while the crossing runs shared the machine, and its rows 253.4 CPU-minutes (flow 11.5, selftest 34.3). The faults print no CPU, and the same benches among the rows put them near 50 CPU-minutes, so all of CI stands near the 300 CPU-minute ceiling. C4, `.ci/run` in a fresh clone of 2ff4b78 with an empty HOME on an otherwise idle machine, took 2944 s of CI wall time and 2911 s of signoff (rows 2208 s, faults 702 s), and its rows 237.1 CPU-minutes, with spec 42 of 42 and faults 4 of 4. The faults again printed no CPU. The loop's transistor run uses a 2.5 ps step cap and reruns once at half that if the step control gives up. C5, `.ci/run` in a fresh clone of b254637 with an empty HOME on an otherwise idle machine, on the revised V-to-I, band bank, trim switches and monitor, took 2929 s of CI wall time and 2893 s of signoff (rows 2246 s, faults 647 s), and its rows 233.9 CPU-minutes, with spec 42 of 42 and faults 4 of 4. The faults again printed no CPU. The loop's closed-loop transient, one simulator run, took 11.2 to 13.3 CPU-minutes in C5. C7, `.ci/run` in a fresh clone of 148bea7 on the low-jitter revision, took 361.0 CPU-minutes in its rows: loop 27.9 to 30.6 a corner, selftest 39.8, monitor 20.1 to 25.3, model 15.4 to 20.6 (the V-to-I's lag runs and the jitter estimate at every corner are new), pfd_pump 3.9 to 5.3 (the lock on the filter cell at nominal and the worst seed is new), vco 2.2 to 3.5, review 1.1 to 1.4, flow 10.7 and logic 0.3. It took 4783 s of CI wall time, of which 3201 s for the rows on an otherwise idle machine and 1522 s for the faults, which for their first ten minutes shared the machine with a second `.ci/run` that was then stopped. Spec 43 of 43 and faults 4 of 4 passed.

## Runs of the low-jitter revision

The blocks of the low-jitter revision were designed in separate trees, each run on its own branch before the merge, and the merged tree was then run at typ. The folders are under `build/` of the tree named.

| run | what was run | tree and commit | logs |
|---|---|---|---|
| V2 | the V-to-I at a mirror ratio of 3.93 (attempt 5 of the note on the jitter stretch row): .noise and DC of the V-to-I alone, the vco bench at typ, slow_hot, fast_cold and slow devices with fast passives, the model, loop and pfd_pump benches at typ | branch `i13-v2i`, c9d6226 | `build/runs/a5`, `build/runs/v2i/a5` |
| F2 | the filter and pump scaled by three: filter, rc_cal and pump current benches at three corners, the preset deck at every corner and crossing, the pfd_pump bench at typ and the model bench at three corners | branch `i13-filter`, 5e46a26 | `build/runs/filter_lpf_a4`, `build/runs/pump_currents_a4`, `build/runs/model_a4` |
| L1 | the V-to-I and ring's lag read by step runs for the model, and the model's phase step with it replayed against the C5 loop runs | branch `i13-modelpole`, 0ddd7d8 | `build/params/CORNER/v2i_lag`, `build/runs/model/slow_hot` |
| P2 | the pfd_pump bench locked on the lpf cell with the V-to-I load and the divider's edges, at three corners, against the C5 loop runs | branch `i13-spur`, 3198032 | `build/runs/pfd_pump/CORNER` |
| D1 | the fitted damping on the C5 loop runs, and the loop bench at typ with its prints | branch `i13-damp`, 34d0653 | `build/runs/loop-damp` |
| K1 | `make noise-check`, the ring's known case at p0 and at iring | branch `i13-known`, 6505ac0 | `build/runs/noise_check/typ` |
| I1 | the merged tree at typ: model, loop, pfd_pump and selftest benches, and the model bench at slow_hot and fast_cold | 148bea7 (model at slow_hot and fast_cold), a430285 (the rest) | `build/runs/i1` |

The V-to-I branch ran on the unscaled filter and the filter branch on the V-to-I of C5, so their jitter figures are of one change each. I1 holds both.

## Runs of the pump and vco benches' CPU cuts

The pfd_pump and vco benches were run directly, outside signoff and without the doubled ring wires, on branch `i14-pump`. Each run named `..._old` is the tree before the change (6607602), run right before its partner so that both saw the same load. The folders are under `build/runs/pump` of that branch.

| run | what was run | corner |
|---|---|---|
| P0, V0 | pfd_pump and vco as they were | typ |
| P0p | pfd_pump as it was, every ngspice process timed | typ |
| P1, P2, P3 | pfd_pump with the cuts added in turn | typ |
| V1 | vco with the cuts | typ |
| P4, V2 | old and new back to back | typ |
| P5, P6 | pfd_pump, old and new back to back | slow_hot, fast_cold |
| V3, V4 | vco, old and new back to back | slow_hot, fast_cold |
| PF | pfd_pump with the planted fault `cp_bleed_always_on`, old and new | typ |
| P7, P8, P9 | pfd_pump with the lock's clock edges to twelve digits, old and new back to back | typ, slow_hot, fast_cold |
| P10, P11 | pfd_pump with the trial on its old settings | typ, fast_cold |
| P13, P14 | the final pfd_pump bench | typ, fast_cold |
| P15 | the final pfd_pump bench, old and new back to back | typ |

## Runs of the monitor bench's CPU

The monitor bench was run on branch `i14-monitor` before and after its change (note monitor-bench-cpu), with the folders under `build/` of the work tree `/work/wt/monitor`. The figures are from the schematic.

| run | what was run | tree and commit | logs |
|---|---|---|---|
| M0, M0F | the bench before the change at typ and fast_cold, two workers | 6607602 | `build/runs/m0`, `build/runs/m0_fast_cold` |
| M0S, M2S | the bench before and after the change at slow_hot, side by side with one worker each | 6607602 (copy in `build/base_tree`), the change | `build/runs/m0_slow_hot`, `build/runs/m2_slow_hot` |
| M1 | the change with a 200 ps step cap at typ | the change, cap 200 ps | `build/runs/m1` |
| M2, M2F | the change at typ (two workers) and fast_cold (one worker) | the change | `build/runs/m2`, `build/runs/m2_fast_cold` |
| MP1 | single cal scan and sweep decks of M0, M0F and M1 under other solver options | 6607602 and the change | `build/runs/prof` |

## Runs of the monitor trim's third attempt

Schematic runs of attempt 3 on the monitor's trim line (note on the monitor trim range), on branch `i14b-montrim` from 19157c0, one simulator thread at a time, in `build/runs/monitor-trim-range` of the work tree `/work/wt/montrim`. The operating points hold the first stage at balance over all 64 codes unless named otherwise.

| run | what was run | cell | logs |
|---|---|---|---|
| MT1 | operating points at the three corners and four crossings, and seeds 1, 2, 3, 5 and 8 at typ | attempt 2, as in 19157c0 | `MT1` |
| MT2 | operating points at codes 0, 32 and 63 at the corners and crossings, for the forms of the new term and the search of its sizes | trials | `MT2` |
| MT3 | as MT1, with the new devices beside the trim line | attempt 3, devices in place | `MT3` |
| MT4 | seeds 1, 2, 3, 5 and 8 at typ with the new devices last in the cell | attempt 3, no hold capacitor | `MT4` |
| MT5 | start under `uic` with the clocks idle, cal low, clear held and code 32, at typ, slow_hot, fast_cold and slow_cold | attempt 2, attempt 3 with no hold capacitor and with 10, 20 and 50 fF | `MT5` |
| MT6 | as MT1 and MT5 | attempt 3 as applied | `MT6` |
| MT7 | `benches/review.py` at typ (R1, R5, R7) | attempt 3 as applied | `MT7` |
| MT8 | `benches/monitor_trim.py` at typ, nominal and seeds 1 to 5 | attempt 3 as applied | `MT8` |
| MT9 | `benches/monitor.py` with the nominal case alone at typ and slow_cold | attempt 3 as applied | `MT9_typ`, `MT9_slow_cold` |
| MT10 | seeds 1, 2, 3, 5 and 8 by operating points at slow_hot, fast_cold and slow_cold | attempt 3 as applied | `MT10` |
| MT11 | as MT10 | attempt 2 | `MT11` |
| MT12 | `benches/monitor.py` with the nominal case alone at typ, from a copy of the tree at 19157c0 in `build/attempt2_tree` | attempt 2 | `MT12_typ` |
| MT13 | the monitor's supply current from the operating point with the clocks idle, cal low, clear held and code 32, at typ and slow_cold | attempts 2 and 3 | `MT13` |

## Runs on the CPU of the loop transient

The runs of the note on the CPU of the loop bench's closed-loop transient are schematic runs on branch `i14-loop` (from 6607602), in `build/runs/loopcpu`. The machine ran about ten other simulator processes beside them, so their CPU is higher than in CI.

The runs L6 to L14, on the caps against a 1 ps cap, are schematic runs on branch `i14b-loopcap` (from 2e074a9) in `build/runs/loopcap`, four at a time with one simulator thread and one worker each, beside other simulator processes at a load of 6 to 13 on 8 cores.

| run | what was run | folder |
|---|---|---|
| L0 | the loop bench at typ with its settings of C7 (2.5 ps cap, default solver), 1125 s in the closed loop | `l0_typ` |
| L1 | the closed-loop deck of L0 rerun with KLU by `tools/loop_transient.py` | `k1_typ` |
| L2 | probe and phase decks alone at typ and fast_cold, at 1, 2.5, 4 and 5 ps caps, with KLU, trtol, charge tolerance, start steps and gear | `kluprobe`, `fc_diag`, `fc2`, `fc3`, `ty`, `ab_phase` |
| L3 | the bench at typ and fast_cold with a 5 ps cap, trtol 7, 2.5 ps steps over the first 200 ps and KLU (fast_cold stopped in its phase pass) | `v4_typ`, `v4_fast_cold` |
| L4 | as L3 at typ with `chgtol=1e-15` | `v5_typ` |
| L5 | the bench at fast_cold with KLU and the 2.5 ps cap | `k1_fast_cold` |
| L6 | the bench at typ with the 2.5 ps cap of the tree, which made the characterisation at typ for L7 to L10 | `typ_2p5ps` |
| L7 | the bench at typ with a 1 ps cap, 1920 s in the closed loop | `typ_1ps` |
| L8 | the bench at typ with a 5 ps cap (one probe rerun at 2.5 ps) | `typ_5ps` |
| L9 | the bench at typ with a 4 ps cap | `typ_4ps` |
| L10 | the bench at typ with a 3.33 ps cap | `typ_3p33ps` |
| L11 | the characterisations at slow_hot and fast_cold, then the bench at each with a 3.33 ps cap | `char_slow_hot`, `char_fast_cold`, `slow_hot_3p33ps`, `fast_cold_3p33ps` |
| L12 | the closed-loop deck of L7 rerun at 2.5 and 3.33 ps by `tools/loop_transient.py` (3.33 ps stopped at 7.9 ps) | `loop_of_1ps_at_2p5ps`, `loop_of_1ps_at_3p33ps` |
| L13 | the bench at typ with a 3 ps cap | `typ_3ps` |
| L14 | the bench at typ with a 2 ps cap, its first phase pass rerun at 1 ps, ended by hand before the closed loop | `typ_2ps` |

## Earlier runs

Runs that the manuals and notes name beside those of the README's results. All of them ran the first V-to-I, with its mirror ratio of 27.5, the earlier band bank, trim switches and monitor.

| run | what was run | commit | logs |
|---|---|---|---|
| S1 | `make signoff` (`signoff run signoff/pll.toml`) | 3cfcd0e | `build/signoff/pll` |
| C1 | `.ci/run` in a fresh clone, same design as S1 | a6123aa | `build/signoff/pll` of the clone |
| C2 | `.ci/run` in a fresh clone, with the noise budget and the selftest bench | 17e4f08 | `build/signoff/pll` of the clone |
| C3 | `.ci/run` in a fresh clone, with the selftest bench's CPU in the report (same design as C2) | 88bfc01 | `build/signoff/pll` of the clone |
| C4 | `.ci/run` in a fresh clone with an empty HOME, same design as R1 | 2ff4b78 | `build/signoff/pll` of the clone |
| N1 | `PLL_CORNER=typ benches/model.py` with the noise budget | work tree of f559a3d | `build/runs/noise/model` |
| T1 | `PLL_CORNER=typ benches/selftest.py` | work tree of 0c5277b | `build/runs/selftest/typ` |

## Runs of the characterisation's CPU

The jobs of the characterisation were run alone and whole on branch `i14-char`, on a machine shared with other runs (note CPU of the block characterisation).

| run | what was run | tree and commit | logs |
|---|---|---|---|
| J1 | each changed job alone at typ, the old and the new side by side, the kept lock window and preset jobs at slow_hot and fast_cold, and the attempts left out | 6607602 and its working tree | `build/runs/cpu2` |
| J2 | `python -m pll.params` at typ, slow_hot and fast_cold with each simulator process timed, compared with the stored parameter sets | 7bd3908 | `build/runs/cpu2/full/CORNER` |

## Runs of the skew deck and the fast_hot crossing

| run | what was run | tree and commit | logs |
|---|---|---|---|
| E1 | `PLL_CORNER=fast_hot benches/loop.py` before the change (note model-crossing-overshoot) | branch `i14-edges`, 6607602 | `build/runs/e1` |
| E2 | the characterisation's edges job alone, old and new decks at typ, slow_hot, fast_cold and slow_cold, and the new deck with the 5 ps cap (note ci-skew-deck-cpu) | branch `i14-edges`, work tree after 6607602 | `build/runs/ab` |
| E3 | the skew deck at fast_hot at 0.325 V and icp 12 and at the loop's 0.3125 V and icp 9, with one, three and six cycles ahead, from the operating point and on the transistor oscillator, and the logic's cold starts around E1's parameter set with the new skew | branch `i14-edges`, work tree after ba7fa3b | `build/runs/ab/*fast_hot`, `build/runs/e3` |
| E4 | `PLL_CORNER=fast_hot benches/loop.py` with the change | branch `i14-edges`, 79503e3 | `build/runs/e4` |
| E5 | `PLL_CORNER=slow_hot benches/loop.py` with the change | branch `i14-edges`, 79503e3 | `build/runs/e5` |


## Runs of the selftest bench's CPU

Schematic runs of the selftest bench, one simulator thread each, described in the note on the CPU of the selftest bench's runs. T0 to T3 ran on branch `i14-selftest` and T4 to T6 on branch `i14b-stcap`, one simulator process at a time.

| run | what was run | commit | logs |
|---|---|---|---|
| T0 | `PLL_CORNER=typ benches/selftest.py`, unchanged | 6607602 | `build/runs/t0` |
| X1 | attempts on the settling deck and the transistor cycles at N = 10 and 14, from T0's parameter set and handover | work tree of 6607602 | `build/runs/x1` |
| T2 | the settling runs at trtol 2 and the transistor cycles at N = 10 and 14, from T0's parameter set | work tree of 6607602 | `build/runs/t2` |
| T3 | `PLL_CORNER=slow_cold benches/selftest.py --ratio 10` with the settling runs at trtol 2 | work tree of 6607602 | `build/runs/t3` |
| T4 | `PLL_CORNER=typ PLL_WORKERS=1 benches/selftest.py --ratio 10`, unchanged | 2e074a9 | `build/runs/t_base` |
| T5 | the transistor cycles at N = 10 from T4's handover at 1 ps (the locked run at 0.5 ps after a stop), 3.33 and 5 ps, with `tools/selftest_cycles.py` | work tree of 2e074a9 | `build/runs/t_cap` |
| T6 | `PLL_CORNER=typ PLL_WORKERS=1 benches/selftest.py --ratio 14`, unchanged, on T4's characterisation, and its transistor cycles at 1 and 0.5 ps | 2e074a9, work tree of 2e074a9 | `build/runs/t_base14`, `build/runs/t_cap/n14_1ps`, `build/runs/t_cap/n14_0.5ps` |

## Runs of the flow bench's CPU

The flow bench was run alone and whole on branch `i14b-flow`, one core each and at most two side by side, on a machine shared with other simulations (note Flow bench over its CPU budget). The folders are under `build/runs/flow` of the work tree `/work/wt/flow`. FL0 and FL8 ran `flow/run.py`, FL9 ran its make command on `flow/config.mk` with `NUM_CORES=2`, and the others ran that command on a configuration that includes `flow/config.mk` and sets the changed variables after it.

| run | what was run | CPU (s) | folder |
|---|---|---|---|
| FL0 | the bench unchanged | 693.4 | `f0` |
| FL1 | one tie cell for all set pins, stopped after the first pass of detailed routing | | `fl1` |
| FL2 | FL1 with every cell padded by a site, placement density 0.6, no routability-driven placement and no metrics reports | 653.7 | `fl2` |
| FL3 | FL2 at 20% utilisation, stopped after the first pass | | `fl3` |
| FL4 | FL2 with M5 as the top routing layer | 585.1 | `fl4` |
| FL4D | the detailed router alone on FL4's global route, up to its second pass | | `fl4_drc` |
| FL5 | FL2 without the adder map, stopped after the first pass | | `fl5` |
| FL6 | FL4 with the area script of ABC | 582.4 | `fl6` |
| FL7 | FL4 with one tie cell for each set pin | 569.4 | `fl7` |
| FL8 | the kept settings, `NUM_CORES=1`, 582 s of wall time | 574.7 | `fl8` |
| FL9 | the kept settings, `NUM_CORES=2`, 443 s of wall time | 633.9 | `fl9` |
| FL10 | FL8 with M4 as the top routing layer | 582.1 | `fl10` |

## Runs of the shared calibration and CI on the cheaper benches

| run | what was run | tree and commit | logs |
|---|---|---|---|
| H0 | one characterisation at typ with each simulator process timed (note Calibration repeated by every bench of a corner) | 6607602 | outside the project |
| H1 | the model bench at typ with the ring's wires at one and two times side by side, as signoff hands them over | 7fabcad | outside the project |
| H2 | the model bench at typ on a copy with the planted fault of the pump trim's base leg | 6607602 with the patch | outside the project |
| C9 | `.ci/run` in a fresh clone with an empty HOME, stopped after 25 minutes because the loop and selftest benches did not take the model bench's calibration | 73d77d7 | not kept |
| C10 | `.ci/run` in a fresh clone with an empty HOME | 548c555 | `build/signoff/pll` of that clone |
| C11 | `.ci/run` in a fresh clone with an empty HOME, stopped in its first minutes to leave the machine to the helpers' runs of this round | 2e074a9 | not kept |
| C12 | `.ci/run` in a fresh clone with an empty HOME, on the simulator run cache, the loop bench at 3.33 ps, the monitor's third trim line and the flow on two threads: 43 of 43 rows, 4 of 4 faults, SIGNOFF PASS, 2635 s of CI wall time (rows 2138 s, faults 424 s), 239.6 CPU-minutes of rows and 21.0 of faults | 15df49a | `build/signoff/pll` of that clone |
| C13 | `.ci/run` in a fresh clone with an empty HOME of the commit that brought C12's figures into the documents: 43 of 43 rows, 4 of 4 faults, SIGNOFF PASS, 2618 s of CI wall time (rows 2172 s, faults 381 s), 242.1 CPU-minutes of rows and 18.8 of faults, 260.9 in all, the costliest simulator process 15.5 CPU-minutes | 5d24c0d | `build/signoff/pll` of that clone |
| C14 | `.ci/run` in a fresh clone with an empty HOME after the run cache stopped reading the OSDI library as text: 43 of 43 rows (1913 s), 4 of 4 faults (371 s), SIGNOFF PASS, 2342 s of CI wall time, 226.4 CPU-minutes in all, the costliest simulator process 14.6 CPU-minutes | d36f6f5 | not kept |
| C15 | `.ci/run` in a fresh clone with an empty HOME of a commit that changed only the datasheet and README: 40 of 43 rows, the monitor bench at fast_cold stopped by signoff's 30-minute bench time-out, 4 of 4 faults (596 s), SIGNOFF FAIL, 4700 s of signoff wall time, 451.1 CPU-minutes with the monitor at fast_cold unread, the costliest simulator process 28.0 CPU-minutes (loop at fast_cold), on a machine that charged every bench 1.7 to 1.9 times the CPU of C12 (note Monitor bench time-out on a slower machine) | fe04e3b | `build/signoff/pll` of that clone |
| C16 | `.ci/run` in a fresh clone with an empty HOME, with the monitor bench's time-out at 45 minutes, on the machine of C15: 43 of 43 rows (3322 s), 4 of 4 faults (663 s), SIGNOFF PASS, 4080 s of CI wall time, 366.9 CPU-minutes of rows and 30.2 of faults, 397.1 in all, the costliest simulator process 25.0 CPU-minutes (loop at fast_cold), the monitor bench at fast_cold 28.1 CPU-minutes and about 24 minutes of wall time | 8145269 | `build/signoff/pll` of that clone |
| X4 | `make crossings` on the low-jitter revision, started on 7fabcad, paused during C9 and resumed with `--resume` on 548c555: the vco, model, review, pump_crossings, deck and divider cases, the filter_lpf at slow_cold and fast_hot and the loop and selftest at slow_cold ran on 7fabcad, the pfd_pump, monitor, monitor_trim and the other filter cases on 548c555; the loop and selftest at the other three crossings had not ended | 7fabcad, 548c555 | `build/runs/crossings` of that clone |

## Runs of the simulator run cache

The runs are schematic runs at typ in `build/runs` of the main tree on 2e074a9 with `pll/run_cache.py`, on a machine shared with other runs (note Decks run twice alike in one CI).

| run | what was run | logs |
|---|---|---|
| Y1 | model bench at typ from an empty store and cache | `build/runs/cache_model` |
| Y2 | vco bench at typ after Y1 | `build/runs/cache_vco` |
| Y3 | model bench at typ on a copy of the tree with the patch of the fault pump_trim_base_leg and the files of up to 1 MB of Y1's store | outside the project |
| Y4 | pfd_pump bench at typ after Y1 and Y2 (165.1 CPU-seconds, no deck read back) | `build/runs/cache_pfd_pump` |

## Runs of the selftest bench at the crossings

Schematic runs of `benches/selftest.py --ratio 10` in `build/runs/crossings/selftest` of branch `i14b-stcross`, each with its own characterisation, `PLL_WORKERS=1` and one simulator thread, on a machine shared with other runs (Crossings).

| run | what was run | commit | CPU (min) |
|---|---|---|---|
| X6 | fast_hot and slow_devices_fast_passives side by side, then fast_devices_slow_passives | 4ac66dc | 28.3, 24.4 and 31.9, of which 8.1, 8.0 and 10.1 in the characterisation |

## Runs of the loop bench at the crossings

Schematic runs of the loop bench on branch `i14b-cross`, each as `tools/crossings.py` starts it (`PLL_CORNER=CORNER PLL_WORKERS=1 benches/loop.py`), two at a time on a machine that other runs loaded to 10 to 12 on its 8 cores. Each made its own characterisation. The model replays and cold starts reuse the transistor runs and parameter sets of these runs (note model-crossing-overshoot).

| run | what was run | tree and commit | logs |
|---|---|---|---|
| X5 | the loop bench at slow_cold (stopped in its preset job, `slow_cold_a0`) and then again with the preset change, and at fast_hot and both device and passive crossings; the preset job alone at typ, slow_hot and fast_cold; the equal-edge deck at those corners; the cold starts and the model's step with the offset taken from the pump's charge | 2e074a9, then c8c4760 (fast_hot on 2e074a9) | `build/runs/crossings/loop/CROSSING`, `build/runs/x5` |
| X7 | the loop bench at slow_hot, typ and fast_cold, for the offset from the pump's charge at the corners of the limits | c8c4760 | `build/runs/x6/loop_CORNER` |

| run and corner | characterisation CPU (s) | probe CPU (s) | closed-loop CPU (s) | time points |
|---|---|---|---|---|
| X5 slow_cold | 568.0 | 188.2 | 884.0 | 67416 |
| X5 fast_hot | 504.0 | 192.2 | 882.1 | 67337 |
| X5 slow devices, fast passives | 478.8 | 185.8 | 812.5 | 67387 |
| X5 fast devices, slow passives | 608.7 | 259.9 | 964.5 | 67754 |
| X7 slow_hot | 537.4 | 190.3 | 845.5 | 67392 |
| X7 typ | 572.6 | 240.5 | 1087.8 | 67374 |
| X7 fast_cold | 647.8 | 241.0 | 1177.7 | 67866 |

## CPU of run C12

The CPU report of C12 (`pll.cpu_report`, simulator and flow CPU as each bench printed it), in CPU-minutes, beside C10 where it ran the same benches:

| bench | runs | C12 | C10 |
|---|---|---|---|
| vco | 6 | 13.7 | 15.3 |
| pfd_pump | 6 | 18.6 | 20.4 |
| model | 6 | 55.0 | 58.9 |
| monitor | 3 | 51.2 | 50.6 |
| loop | 3 | 51.0 | 60.1 |
| selftest | 1 | 34.9 | 33.4 |
| review | 3 | 4.0 | 4.0 |
| flow | 1 | 10.6 | 12.0 |
| logic | 1 | 0.4 | 0.4 |
| rows | 30 | 239.6 | 255.1 |
| fault cp_bleed_always_on (pfd_pump at three corners) | 3 | 7.7 | not printed |
| fault late_derate_dropped (flow) | 1 | 11.1 | not printed |
| fault pump_trim_base_leg (model at typ) | 1 | 1.8 | not printed |
| fault band_search_farther_neighbour (logic) | 1 | 0.4 | not printed |
| CI | | 260.6 | |

The costliest simulator process was the closed loop of the loop bench at fast_cold, 15.5 CPU-minutes. The monitor bench took 16.9, 15.7 and 18.6 CPU-minutes at typ, slow_hot and fast_cold, and the selftest bench's settling runs stopped at their first try (trtol 2) at 0.1 ns and ended at trtol 1, as in runs T4 and T6.
