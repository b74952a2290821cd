# Clock PLL with phase-error monitor, ASAP7

This IP is an integer-N charge-pump PLL that multiplies a 250 MHz reference to 2.0 to 4.0 GHz (N = 8, 10, 12, 14 or 16) for the PHY of a wide stacked-memory interface. It is designed on the ASAP7 FinFET kit at 0.7 V ±5%, −40 to 125 °C, as a pre-layout design on predictive models. A phase-error monitor in the IP flags a static phase error of 70 ps or more for built-in self-test.

A tristate PFD drives a current-steering charge pump into a passive second-order filter with a third pole. A V-to-I converter feeds a four-stage pseudo-differential ring whose 4-bit MOS-capacitor bank selects one of 16 bands. The ring is divided by a TSPC divide-by-2 and a divide-by-4-to-8 counter. The monitor reads rising edges only, through toggle flip-flops, so the 40% feedback duty of odd counter ratios does not bias it. The loop resistor, the pump's bias resistor and a replica RC share one trim code set against the reference period, so the filter zero and the product I_CP·R hold over the ±20% spread of passives. The band and pump codes picked at calibration are held in track and do not follow temperature, so a change across the whole range at slow or fast devices moves the control voltage out of its window and the logic relocks on the loss of lock.

```
              ┌─────────────────────── pll_ctrl (reference rate) ◄── ref_ok, fb_ok, flag, done ──┐
              │ en        icp, bleed    rtrim, preset       band                ratio           │
              ▼           ▼             ▼                   ▼                   ▼               │
 ref ──┬───► pfd ─up,dn─► cp ─────────► lpf ─vctrl─► v2i ─► ring + bandbank ─► outbuf ─► out    │
       │      ▲                                                                  │              │
       │      └────────────────── fb ◄─ counter ◄─ div2 ◄────────────────────────┘              │
       ├───► lockwin (ref, fb) ──► ref_ok, fb_ok ───────────────────────────────────────────────┤
       ├───► monitor (ref, fb) ──► flag ────────────────────────────────────────────────────────┤
       └───► rc_cal (rtrim) ─────► done ────────────────────────────────────────────────────────┘
```

The divide-by-2 is clocked by the output buffer, so the feedback path sees the full-swing clock that leaves the IP.

## Results

Every analog figure is from the schematic (pre-layout, no extraction), either directly or through the model fitted to schematic block runs at the same corner, as the source column says. The flow rows come from the routed layout of the control logic. Ranges run over N = 8 to 16 where a row is judged at every ratio. The runs named are:

| run | what was run | commit | logs |
|---|---|---|---|
| C7 | `.ci/run` in a fresh clone with an empty HOME, on the low-jitter revision: the V-to-I at a mirror ratio of 3.93, the filter and pump scaled by three, the V-to-I lag in the model, the pump bench's lock on the filter cell | 148bea7 | `build/signoff/pll` of the clone |
| C10 | `.ci/run` in a fresh clone with an empty HOME, on the shared calibration and the cheaper benches; 43 of 43 rows passed; its faults had not ended when C10's documents were written | 548c555 | `build/signoff/pll` of the clone |
| C12 | `.ci/run` in a fresh clone with an empty HOME, on the simulator run cache, the loop bench at a 3.33 ps cap, the monitor's third trim line and the flow on two threads | 15df49a | `build/signoff/pll` of the clone |
| C15 | `.ci/run` in a fresh clone with an empty HOME, on the documents of the static phase error and of temperature after calibration; 40 of 43 rows, the monitor bench at fast_cold stopped by the bench time-out of signoff (note Monitor bench time-out on a slower machine) | fe04e3b | `build/signoff/pll` of the clone |
| C16 | the same with the monitor bench's time-out at 45 minutes, on the machine of C15; 43 of 43 rows and 4 of 4 faults, SIGNOFF PASS, 4080 s and 397.1 CPU-minutes | 8145269 | `build/signoff/pll` of the clone |
| C5 | the same before the low-jitter revision, on the revised V-to-I, band bank, filter trim switches and monitor | b254637 | `build/signoff/pll` of the clone |
| R1 | `signoff run signoff/pll.toml --release` on the first V-to-I, with the flow bench and the layout fault | d7b2992 | `build/signoff/pll` |
| X1 to X7 | `make crossings` (`tools/crossings.py`) or its cases started alike, every bench's shortest case at the four crossings, outside signoff (Crossings) | as named there | `build/runs/crossings` |

The runs of the low-jitter revision outside CI (V2, F2, L1, P2, D1, K1, I1) and those named in the manuals and notes before C5 (S1, C1 to C4, N1, T1) are listed in Runs and CPU (`doc/runs.md`).

| row of the specification | limit | typ | slow_hot | fast_cold | source | run |
|---|---|---|---|---|---|---|
| lowest frequency, band 15 at 0.20 V (GHz) | ≤ 2.0 | 1.617 | 1.487 | 1.634 | schematic | C12, vco |
| highest frequency, band 0 at 0.45 V (GHz) | ≥ 4.0 | 5.476 | 4.677 | 6.016 | schematic | C12, vco |
| worst adjacent-band overlap (%) | ≥ 20 | 55.5 | 62.1 | 48.2 | schematic | C12, vco |
| output duty at 4.0 GHz (%, stretch) | 48 to 52 | 50.80 | 50.85 | 50.62 | schematic | C12, vco |
| bandwidth (MHz) | 8 to 16 | 9.14 to 9.46 | 9.19 to 9.31 | 9.23 to 9.60 | model | C12, model |
| phase margin (°) | ≥ 55 | 56.46 to 57.02 | 56.50 to 56.70 | 56.68 to 57.32 | model | C12, model |
| damping | 0.6 to 0.7 at typ | 0.654 to 0.669 | 0.656 to 0.661 | 0.659 to 0.677 | model | C12, model |
| lock time from reset (µs) | ≤ 3 | 1.85 to 1.88 | 1.74 to 1.88 | 1.87 to 1.95 | model with `pll_ctrl` | C12, model |
| ratios missed at the top frequency | 0 | 0 | 0 | 0 | schematic | C12, model and vco |
| frequency step settling (ns, stretch, no limit) |  | 119.9 | 115.9 | 115.9 | model | C12, model |
| jitter at 4.0 GHz, 100 kHz to 125 MHz (ps rms) | ≤ 5 at typ (4 stretch) | 2.24 | 2.88 | 1.80 | model estimate from schematic noise | C12, model |
| reference spur at 4.0 GHz, worse of nominal and the worst seed (dBc) | ≤ −33 | −75.8 | −74.9 | −81.1 | schematic | C12, pfd_pump |
| static phase error, worst of nominal and the 20 seeds run, not a bound (ps) | ≤ 30 | 5.70 | 6.82 | 5.59 | schematic | C12, pfd_pump |
| monitor missed flags at 70 and 100 ps, nominal and 5 seeds | 0 | 0 | 0 | 0 | schematic | C12, monitor |
| monitor false flags at 0, 20 and 30 ps, nominal and 5 seeds | 0 | 0 | 0 | 0 | schematic | C12, monitor |
| lock flag of the transistor loop at N = 16 | 1 | 1 (cycle 17.5) | 1 (cycle 17.5) | 1 (cycle 18.5) | schematic | C12, loop |
| static phase error of the transistor loop (ps) | ≤ 30 | 2.28 | 1.41 | 4.32 | schematic | C12, loop |
| analog power in lock at 4.0 GHz (mW) | ≤ 16 at typ | 1.18 | 0.91 | 1.59 | schematic | C12, loop |
| settling agreement, model against transistors (%) | ≤ 20 | 1.3 | 11.5 | 4.3 | model and schematic | C12, loop |
| overshoot agreement, model against transistors (%) | ≤ 20 | 5.5 | 2.2 | 12.0 | model and schematic | C12, loop |
| self-test false flags at N = 10 and 14 | 0 at typ | 0 of 2 | | | settling run (schematic cells, fitted oscillator) | C12, selftest |
| self-test missed flags at N = 10 and 14 | 0 at typ | 0 of 2 | | | settling run and ten transistor cycles | C12, selftest |
| logic bench failures | 0 | 0 of 17 cases | | | RTL and model | C12, logic |
| calibration failure flagged | 1 | 1 | | | RTL and model | C12, logic |
| unknown outputs after reset | 0 | 0 | | | RTL | C12, logic |
| violations left after routing `pll_ctrl` | 0 | 0 | | | layout of the logic, stock flow | C12, flow |
| setup slack, worse of the slow and fast library corners (ns) | ≥ 0 | 0.278 | | | layout of the logic, flow's own extraction | C12, flow |
| hold slack, worse of the slow and fast library corners (ns) | ≥ 0 | 0.022 | | | layout of the logic, flow's own extraction | C12, flow |
| derate that the flow timed with (%) | ≥ 5 | 5 | | | constraints written by the flow | C12, flow |

Rows of the project's own, with the same run naming:

| row | limit | typ | slow_hot | fast_cold | source | run |
|---|---|---|---|---|---|---|
| reference spur at 125 MHz offset, worse of nominal and the worst seed (dBc) | ≤ −33 | −70.8 | −70.4 | −72.8 | schematic | C12, pfd_pump |
| fitted damping of the phase step, transistors and model (no limit) |  | 0.605, 0.621 | 0.606, 0.625 | 0.600, 0.631 | schematic and model | C12, loop |
| jitter at 4.0 GHz at every corner (ps rms, no limit beyond typ) |  | 2.24 | 2.88 | 1.80 | model estimate | C12, model |

The standard deviation of the static phase error with mismatch over its 60 seeded cases (20 seeds at each of the three control voltages) is 2.27, 2.52 and 2.33 ps at typ, slow_hot and fast_cold in run C15, whose worst cases equal those of C12. The fitted damping is the ζ of the type-2 second-order response that fits, in least squares, the 41 compared edges of the 100 ps phase step at N = 16, with its amplitude, ω_n and settled offset fitted alongside. The jitter's largest share is still the V-to-I (1.71 ps of the 2.24 at typ in C12, as in C7, and 2.84 ps in all in C5). With the loop bench's power at typ the figure of merit 10·log10(σ²·P/1 mW) is −232.3 dB. The budget lines and the sources are in Results in detail (`doc/results.md`).

## Sign-off

The project needs `signoff` (see `signoff help`), which judges the benches against the locked limits of the specification in `signoff/pll.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. While rows are still open the run ends in `SIGNOFF OPEN`, which lists each open row with its reason from `signoff/pending`. The release run R1 (`signoff run signoff/pll.toml --release`) passed every locked row of the specification and caught all four planted faults, and ended in this last line:

```
SIGNOFF PASS pll: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

R1 ran on the first V-to-I. On the revised V-to-I, band bank, filter trim switches and monitor, `.ci/run` (run C5, `signoff run signoff/pll.toml` without `--release`) passed 42 of 42 rows and caught 4 of 4 faults, and ended in this last line:

```
SIGNOFF PASS pll: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```

The benches of a corner share one calibration through a store under `build/`, a simulator run whose input was run before is read back from a cache beside it, the benches were shortened with their figures held, and `make signoff` prints the CPU of every run with the planted faults after the verdict (`pll.cpu_report`, which fails when a run's CPU cannot be read). `.ci/run` on that tree (run C12 on 15df49a) passed 43 of 43 rows and caught 4 of 4 faults, and ended in the same last line as C7 below. Its rows took 239.6 CPU-minutes and its faults 21.0, 260.6 in all, and it took 2635 s of wall time (rows 2138 s, faults 424 s), against 361.0 CPU-minutes of rows and 4783 s in C7. The costliest simulator process took 15.5 CPU-minutes, under the 20 of the architecture, but CI stays over its ceiling of 180 CPU-minutes and its aim of 30 minutes, which stand on `signoff/pending`.

On the low-jitter revision, `.ci/run` (run C7 on 148bea7) passed 43 of 43 rows, one more than C5 for the project's own row of the spur at 125 MHz, and caught 4 of 4 faults, and ended in this last line:

```
SIGNOFF PASS pll: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```

The commit that brought C7's figures into the documents changed no circuit, bench or code, and `.ci/run` was not repeated on it.

The project's own open items (budget lines of the architecture, the crossings and the cost of CI) are not rows that signoff judges. They stand in `signoff/pending`, and Open items (`doc/open_items.md`) gives the best figure and the attempts of each.

## Faults

Four planted faults, each a patch in `tests/faults/` that signoff applies to a copy, must each make a named row fail.

| fault | what the patch does | row that must fail |
|---|---|---|
| `pump_trim_base_leg` | a pump trim leg of the wrong weight | damping (model bench, judged at typ; bandwidth before C10) |
| `cp_bleed_always_on` | the self-test bleed left on in the pump | static phase error with mismatch (pfd_pump bench) |
| `band_search_farther_neighbour` | band search keeps the farther of the two neighbours | logic bench |
| `late_derate_dropped` | the late derate line lost from the constraints of `pll_ctrl` | derate of the flow (flow bench) |

In R1, C5 and C7 all four made their rows fail (929, 647 and 1522 s of wall time for the four reruns, C7's with another run on the machine for its first ten minutes). The two pump patches were moved to the pump scaled by three with the same meaning. The fault of the trim's base leg now names the damping row, judged at typ alone, so it costs one model run in place of three, and its copy reads back every run that its patch cannot reach. On a patched copy the model bench at typ read a damping of 0.452 to 0.475 (run H2 outside signoff). In C12 all four made their rows fail in 424 s of wall time and 21.0 CPU-minutes, of which 11.1 for the flow and 1.8 for the model.

## Getting started

The set-up needs ngspice 45, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, Python 3.11 and `signoff`. `make` creates the Python environment on first use.

| command | what it does |
|---|---|
| `make test` | unit tests, then `signoff run signoff/pll.toml` whole, printing the open items, the CPU time of each bench run and the wall time |
| `make loop` | the transistor loop at typ, with the lock transient drawn to `doc/plots/lock_typ.png` (`CORNER=slow_hot` or `fast_cold` for the others) |
| `make logic` | the logic bench alone |
| `make vco` | the oscillator bench alone |
| `make params` | the model's parameter sets in `tests/cases/`, one characterisation a corner, and the tuning plot |
| `make model-crossings` | the model bench at the four crossings of the supply, temperature and passive ranges, outside signoff |
| `make crossings` | every bench's shortest case at the four crossings, three simulator processes at once, with a summary in `build/runs/crossings/summary.md` |
| `make flow` | `pll_ctrl` through the stock OpenROAD flow, then the routed block drawn to `doc/plots/pll_ctrl_routed.png` |

`.ci/run` calls `make test` from a clean tree.

## Documents

| document | what it holds |
|---|---|
| `doc/datasheet.md` | pins, registers, operating conditions, calibration sequence and electrical characteristics |
| `doc/results.md` | doubled wires, review rows, codes, block figures, loop values, jitter by source, self-test in the loop, definitions of the figures |
| `doc/runs.md` | CPU and wall time of each bench and run, and the earlier runs that the manuals name |
| `doc/crossings.md` | every bench's shortest case at the four crossings |
| `doc/open_items.md` | the items of `signoff/pending` with their best figures and attempts |
| `doc/control_logic.md`, `doc/model.md`, `doc/noise.md`, `doc/monitor.md`, `doc/pfd_pump.md`, `doc/flow.md` | manuals of the logic, the model, the noise budget, the monitor, the detector and pump, and the flow |
| `doc/design_review.rst` | findings of the design reviews, their fixes and the runs that cover them |
| `doc/notes/` | one note for each design failure, with its cause, attempts and fix |

## Packages

The benches, measurement code and model use Python 3.11 with NumPy and numba, the logic bench and the model's cold starts use cocotb on Icarus Verilog, and the plots use matplotlib. `make` installs them in a virtual environment from `pyproject.toml`.
