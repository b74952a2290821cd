# Clock PLL with phase-error monitor, ASAP7

This IP is an integer-N charge-pump PLL that multiplies a 250 MHz reference to 2.0 to 4.0 GHz (N = 8, 10, 12, 14 or 16) for the PHY of a wide stacked-memory interface. It is designed on the ASAP7 FinFET kit at 0.7 V ±5%, −40 to 125 °C, as a pre-layout design on predictive models. A phase-error monitor in the IP flags a static phase error of 70 ps or more for built-in self-test.

A tristate PFD drives a current-steering charge pump into a passive second-order filter with a third pole. A V-to-I converter feeds a four-stage pseudo-differential ring whose 4-bit MOS-capacitor bank selects one of 16 bands. The ring is divided by a TSPC divide-by-2 and a divide-by-4-to-8 counter. The monitor reads rising edges only, through toggle flip-flops, so the 40% feedback duty of odd counter ratios does not bias it. The loop resistor, the pump's bias resistor and a replica RC share one trim code set against the reference period, so the filter zero and the product I_CP·R hold over the ±20% spread of passives.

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
| S1 | `make signoff` (`signoff run signoff/pll.toml`) | 3cfcd0e | `build/signoff/pll` |
| C1 | `.ci/run` in a fresh clone, same design as S1 | a6123aa | `build/signoff/pll` of the clone |
| C2 | `.ci/run` in a fresh clone, with the noise budget and the selftest bench | 17e4f08 | `build/signoff/pll` of the clone |
| C3 | `.ci/run` in a fresh clone, with the selftest bench's CPU in the report (same design as C2) | 88bfc01 | `build/signoff/pll` of the clone |
| R1 | `signoff run signoff/pll.toml --release`, with the flow bench, the layout fault, the shorter characterisation and the divider and buffer noise | d7b2992 | `build/signoff/pll` |
| X1 | `make crossings` (`tools/crossings.py`), every bench's shortest case at the four crossings, outside signoff | aa9e029 to b24f40d, `analog/` unchanged | `build/runs/crossings` |
| C4 | `.ci/run` in a fresh clone with an empty HOME, same design as R1 | 2ff4b78 | `build/signoff/pll` of the clone |
| N1 | `PLL_CORNER=typ benches/model.py` with the noise budget | work tree of f559a3d | `build/runs/noise/model` |
| T1 | `PLL_CORNER=typ benches/selftest.py` | work tree of 0c5277b | `build/runs/selftest/typ` |

| row of the specification | limit | typ | slow_hot | fast_cold | source | run |
|---|---|---|---|---|---|---|
| lowest frequency, band 15 at 0.20 V (GHz) | ≤ 2.0 | 1.628 | 1.575 | 1.706 | schematic | S1, vco |
| highest frequency, band 0 at 0.45 V (GHz) | ≥ 4.0 | 6.060 | 5.251 | 6.828 | schematic | S1, vco |
| worst adjacent-band overlap (%) | ≥ 20 | 59.8 | 62.1 | 51.3 | schematic | S1, vco |
| output duty at 4.0 GHz (%, stretch) | 48 to 52 | 50.86 | 50.92 | 50.64 | schematic | S1, vco |
| bandwidth (MHz) | 8 to 16 | 9.18 to 9.64 | 9.16 to 9.76 | 9.32 to 9.76 | model | S1, model |
| phase margin (°) | ≥ 55 | 56.54 to 57.33 | 56.46 to 57.48 | 56.83 to 57.57 | model | S1, model |
| damping | 0.6 to 0.7 at typ | 0.656 to 0.678 | 0.654 to 0.683 | 0.663 to 0.684 | model | S1, model |
| lock time from reset (µs) | ≤ 3 | 1.84 to 1.95 | 1.83 to 1.93 | 1.74 to 1.93 | model with `pll_ctrl` | S1, model |
| ratios missed at the top frequency | 0 | 0 | 0 | 0 | schematic | S1, model and vco |
| frequency step settling (ns, stretch, no limit) | | 119.9 | 115.9 | 115.9 | model | S1, model |
| jitter at 4.0 GHz, 100 kHz to 125 MHz (ps rms) | ≤ 5 at typ (4 stretch) | 4.15 | | | model estimate from schematic noise | N1, model |
| reference spur at 4.0 GHz (dBc) | ≤ −33 | −90.6 | −72.7 | −81.8 | schematic | S1, pfd_pump |
| static phase error, nominal and 20 seeds (ps) | ≤ 30 | 9.77 | 6.89 | 10.47 | schematic | S1, pfd_pump |
| monitor missed flags at 70 and 100 ps, nominal and 5 seeds | 0 | 0 | 0 | 0 | schematic | S1, monitor |
| monitor false flags at 0, 20 and 30 ps, nominal and 5 seeds | 0 | 0 | 0 | 0 | schematic | S1, monitor |
| lock flag of the transistor loop at N = 16 | 1 | 1 (cycle 17.5) | 1 (cycle 17.5) | 1 (cycle 18.5) | schematic | S1, loop |
| static phase error of the transistor loop (ps) | ≤ 30 | 1.77 | 1.34 | 4.92 | schematic | S1, loop |
| analog power in lock at 4.0 GHz (mW) | ≤ 16 at typ | 0.94 | 0.69 | 1.33 | schematic | S1, loop |
| settling agreement, model against transistors (%) | ≤ 20 | 6.1 | 3.5 | 0.67 | model and schematic | S1, loop |
| overshoot agreement, model against transistors (%) | ≤ 20 | 11.0 | 5.2 | 7.7 | model and schematic | S1, loop |
| self-test false flags at N = 10 and 14 | 0 at typ | 0 of 2 | | | settling run (schematic cells, fitted oscillator) | T1, selftest |
| self-test missed flags at N = 10 and 14 | 0 at typ | 0 of 2 | | | settling run and ten transistor cycles | T1, selftest |
| logic bench failures | 0 | 0 of 17 cases | | | RTL and model | S1, logic |
| calibration failure flagged | 1 | 1 | | | RTL and model | S1, logic |
| unknown outputs after reset | 0 | 0 | | | RTL | S1, logic |
| violations left after routing `pll_ctrl` | 0 | 0 | | | layout of the logic, stock flow | R1, flow |
| setup slack, worse of the slow and fast library corners (ns) | ≥ 0 | 0.279 | | | layout of the logic, flow's own extraction | R1, flow |
| hold slack, worse of the slow and fast library corners (ns) | ≥ 0 | 0.023 | | | layout of the logic, flow's own extraction | R1, flow |
| derate that the flow timed with (%) | ≥ 5 | 5 | | | constraints written by the flow | R1, flow |

## Sign-off

The project needs `signoff` (see `signoff help`), which judges the benches against the locked limits of the specification in `signoff/pll.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. While rows are still open the run ends in `SIGNOFF OPEN`, which lists each open row with its reason from `signoff/pending`. The release run R1 (`signoff run signoff/pll.toml --release`) passed every locked row of the specification and caught all four planted faults, and ended in this last line:

```
SIGNOFF PASS pll: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The project's own open items (the stretch jitter row, budgets of the architecture, the crossings and the CI time) are not rows that signoff judges. They stand in `signoff/pending`, and Open items (`doc/open_items.md`) gives the best figure and the attempts of each.

## Faults

Four planted faults, each a patch in `tests/faults/` that signoff applies to a copy, must each make a named row fail.

| fault | what the patch does | row that must fail |
|---|---|---|
| `pump_trim_base_leg` | a pump trim leg of the wrong weight | bandwidth (model bench) |
| `cp_bleed_always_on` | the self-test bleed left on in the pump | static phase error with mismatch (pfd_pump bench) |
| `band_search_farther_neighbour` | band search keeps the farther of the two neighbours | logic bench |
| `late_derate_dropped` | the late derate line lost from the constraints of `pll_ctrl` | derate of the flow (flow bench) |

In S1 each of the first three made its row fail (887 s of wall time for the three reruns). In R1 all four did (929 s of wall time for the four reruns).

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
| `doc/runs.md` | CPU and wall time of each bench and run |
| `doc/crossings.md` | every bench's shortest case at the four crossings |
| `doc/open_items.md` | the items of `signoff/pending` with their best figures and attempts |
| `doc/control_logic.md`, `doc/model.md`, `doc/noise.md`, `doc/monitor.md`, `doc/pfd_pump.md`, `doc/flow.md` | manuals of the logic, the model, the noise budget, the monitor, the detector and pump, and the flow |
| `doc/design_review.rst` | findings of the design reviews, their fixes and the runs that cover them |
| `doc/notes/` | one note for each design failure, with its cause, attempts and fix |

## Packages

The benches, measurement code and model use Python 3.11 with NumPy and numba, the logic bench and the model's cold starts use cocotb on Icarus Verilog, and the plots use matplotlib. `make` installs them in a virtual environment from `pyproject.toml`.
