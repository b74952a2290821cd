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

With the ring and band bank wires doubled (`ring_wire_factor = 2`, run S1, and C1 for the gain, control and codes), the same rows read as follows, with the change from the single loads in parentheses. The heavier nodes lower the top of band 0 by up to 2.4% and the gain by up to 2.7%, so the same band serves at a control voltage up to 19 mV higher. The pump code is unchanged except at slow_hot, where the pfd_pump bench's own counts now give code 8 as the model's do.

| row | limit | typ | slow_hot | fast_cold |
|---|---|---|---|---|
| lowest frequency (GHz) | ≤ 2.0 | 1.617 (−0.011) | 1.559 (−0.016) | 1.699 (−0.007) |
| highest frequency (GHz) | ≥ 4.0 | 5.955 (−0.105) | 5.124 (−0.127) | 6.752 (−0.076) |
| worst overlap (%) | ≥ 20 | 60.4 (+0.6) | 63.0 (+0.9) | 51.8 (+0.5) |
| bandwidth (MHz) | 8 to 16 | 9.13 to 9.55 | 9.28 to 9.54 | 9.25 to 9.72 |
| phase margin (°) | ≥ 55 | 56.45 to 57.19 | 56.68 to 57.12 | 56.73 to 57.51 |
| reference spur (dBc) | ≤ −33 | −80.0 (+10.6) | −72.6 (+0.1) | −81.2 (+0.6) |
| K_VCO at 4.0 GHz, model (GHz/V) | | 4.80 (−0.07) | 4.78 (−0.13) | 4.63 (−0.03) |
| control for 4.0 GHz at N = 16 (V) | | 0.348 (+0.011) | 0.295 (+0.019) | 0.348 (+0.006) |
| band and icp code at N = 16, model / pfd_pump | | 3, 6 / 6 | 1, 8 / 8 | 4, 6 / 6 |

The rows of the project's own, from the design review, are met at all three corners in S1:

| row | limit | typ | slow_hot | fast_cold | run |
|---|---|---|---|---|---|
| R1, rc_cal at code 0 with R·C at 1.5, margin to the count target (%) | ≥ 0 | 14.96 | 15.35 | 13.71 | review |
| R1, rc_cal at code 31 with R·C at 0.6, margin (%) | ≥ 0 | 6.23 | 1.34 | 6.79 | review |
| R5, monitor cleared on a falling reference edge reads in phase | 1 | 1 | 1 | 1 | review |
| R7, signed trim crosses zero at nominal and two seeds | 1 | 1 | 1 | 1 | review |
| R10, ring starts from the equal-complement state that fail | 0 of 4 | 0 | 0 | 0 | vco |

The transistor loop runs from the codes that `pll_ctrl` picks around the model at its corner, and the pfd_pump bench from the codes that the logic's rules give on its own transistor counts.

| corner | band | icp (loop) | icp (pfd_pump) | rtrim | control for 4.0 GHz (V) | K_VCO there (GHz/V) | input skew (ps) |
|---|---|---|---|---|---|---|---|
| typ | 3 | 6 | 6 | 20 | 0.337 | 4.88 | +0.53 |
| slow_hot | 1 | 8 | 7 | 9 | 0.277 | 4.92 | −2.82 |
| fast_cold | 4 | 6 | 6 | 29 | 0.341 | 4.66 | +2.03 |

The pump code differs at slow_hot because the pfd_pump bench counts the transistor oscillator, whose unrounded size of 18.43 trim units rounds to code 7, while the model's counts give a size above 18.5 and so code 8. The input skew is the shift of the detector's balance point from the loop's own edges, which the model takes from a block deck (`doc/model.md`).

## Crossings

Every bench's shortest case was run once at the four crossings of the supply, temperature and passive ranges, outside signoff (run X1, schematic). The crossings are slow devices at −40 °C with slow passives (slow_cold), fast devices at 125 °C and 0.665 V with fast passives (fast_hot), slow devices at 125 °C and 0.665 V with fast passives, and fast devices at −40 °C and 0.735 V with slow passives. The loop at fast devices with slow passives and the selftest at the last three crossings ran on the tree of b24f40d, with the shorter characterisation of fa59209, and the rest on earlier trees with the same analog circuits. The monitor ran its nominal case alone, the divider bench its start from state 0000, and the selftest N = 10 alone (`benches/selftest.py --ratio 10`).

| bench | slow_cold | fast_hot | slow devices, fast passives | fast devices, slow passives |
|---|---|---|---|---|
| vco: coverage, overlap, duty, R10, top ratios | met, 1.47 to 5.71 GHz, overlap 70.6% | met, 1.60 to 5.95 GHz, 52.7% | met, 1.70 to 5.82 GHz, 66.3% | met, 1.55 to 5.98 GHz, 42.5% |
| pfd_pump: spur, static error over 20 seeds | met, −77.5 dBc, 12.7 ps | met, −61.0 dBc, 7.1 ps | met, −68.4 dBc, 7.7 ps | met, −79.4 dBc, 12.9 ps |
| review: R1, R5, R7 | met | **R1 at code 31 −1.14%** (≥ 0) | met, R1 +1.34% | met |
| pfd and pump blocks | reset 62 ps, dump offset ≤ 2.1 mV, bleed 2.50% | reset 47 to 49 ps | reset 53 to 54 ps | reset 56 to 57 ps |
| lockwin | window 76 to 79 ps | 54 ps | 46 to 49 ps | 84 to 86 ps |
| div2, counter, divider bench | no ratio missed, div2 to 18.9 GHz | none, 29.2 GHz | none, 20.3 GHz | none, 32.9 GHz |
| filter_lpf | **bench stops** in its trim sweep | met, steps 2.27 to 7.14% | met | **bench stops** in its trim sweep |
| filter_rc_cal: range margins at code 0 and 31 | +15.0, +6.9% | **+15.5, −1.17%** | +15.4, +1.31% | +13.7, +6.8% |
| monitor_trim, nominal | step 0.62 mV | 0.91 mV | 1.25 mV | 0.54 mV |
| model: bandwidth, margin, lock, ratios | met, 9.14 to 9.51 MHz, ≥ 55.78°, lock ≤ 1.92 µs | met, 9.78 to 10.10 MHz, ≥ 59.0° (damping 0.730) | met, 9.36 to 10.10 MHz, ≥ 58.5° (damping 0.734) | met, 9.18 to 9.48 MHz, ≥ 55.74° |
| monitor, nominal | met, trip 50.4 to 51.2 ps | met, 47.3 to 47.4 ps | met, 49.5 to 50.1 ps | met, 48.6 to 50.5 ps |
| loop, N = 16 on transistors | met, 0.74 ps, 0.65 mW, agreement 4.7 and 1.3% | locks, 3.54 ps, 1.13 mW, **overshoot agreement 29.0%** | locks, 1.38 ps, 0.81 mW, **overshoot agreement 28.8%** | met, 2.38 ps, 1.24 mW, agreement 7.7 and 2.8% |
| selftest, N = 10 | **false flag 1** from the bias start-up, flag read at 98.8 ps, 93.2 ps on transistors | met, flag read at 107.2 ps, 127.6 ps on transistors | met, 103.3 ps, 111.9 ps on transistors | met, 101.7 ps, 97.7 ps on transistors |

The misses have notes in `doc/notes/` (the rc_cal range at fast_hot, the filter trim sweep, the overshoot agreement at two crossings, the monitor's bias start at slow_cold, the oscillator at the crossings) and rows in `signoff/pending`. The damping row is judged at typ alone, so its figures at the crossings are given for information. The oscillator's budgets (tuning ratio 1.46 to 1.54 at slow_cold, K_VCO flatness 10.3% with slow devices and fast passives, half span over step 0.90 with fast devices and slow passives) and the monitor's trim step are missed as before.

Figures that are not met, and every row of the specification that is not built yet, are listed in `signoff/pending`, which CI prints. Each design attempt on them is recorded in `doc/notes/`, and the section Open items below gives the best figure of each.

## Faults

Four planted faults, each a patch in `tests/faults/` that signoff applies to a copy, must each make a named row fail.

| fault | what the patch does | row that must fail |
|---|---|---|
| `pump_trim_base_leg` | a pump trim leg of the wrong weight | bandwidth (model bench) |
| `cp_bleed_always_on` | the self-test bleed left on in the pump | static phase error with mismatch (pfd_pump bench) |
| `band_search_farther_neighbour` | band search keeps the farther of the two neighbours | logic bench |
| `late_derate_dropped` | the late derate line lost from the constraints of `pll_ctrl` | derate of the flow (flow bench) |

In S1 each of the first three made its row fail (887 s of wall time for the three reruns). In R1 all four did (929 s of wall time for the four reruns).

## Sign-off

The project needs `signoff` (see `signoff help`), which judges the benches against the locked limits of the specification in `signoff/pll.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. While rows are still open the run ends in `SIGNOFF OPEN`, which lists each open row with its reason from `signoff/pending`. The release run R1 (`signoff run signoff/pll.toml --release`) passed every locked row of the specification and caught all four planted faults, and ended in this last line:

```
SIGNOFF PASS pll: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The project's own open items (the stretch jitter row, budgets of the architecture, the crossings and the CI time) are not rows that signoff judges. They stand in `signoff/pending` and in Open items below.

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

## Blocks

Each block is one hand-written subcircuit in `analog/`, and `analog/pll_core.sp` joins them. Devices carry the kit's BSIM-CMG cards with a threshold offset for mismatch, and every net carries its stated wire load. The conventions are in `doc/conventions.md`. The block figures below come from the characterisation that `make params` ran for the parameter sets in `tests/cases/` (schematic, runs `build/params/CORNER`), except where the bench is named.

| cell | function | transistors | measured at typ (slow_hot, fast_cold) | block bench |
|---|---|---|---|---|
| pfd | tristate PFD whose flip-flops hold until reset, resistor-set reset delay | 41 | reset pulse 52.5 ps (67.5, 42.8); offset −1.02 ps (−1.45, −1.00) | `benches/pfd.cir` |
| cp | current-steering pump, replica-bias amplifier, dump buffer, 5-bit current trim, trimmed bias resistor, bleed | 64 | 27.0 µA at icp code 12 at the picked rtrim (30.6, 23.0); bleed 2.51% of the down current (2.57, 2.47) | `benches/pump_currents.py` |
| lpf | trimmed R, C1, C2, R3, C3, preset buffer to three divider taps | 45 | R 8.20 kΩ at rtrim code 20 (6.86 kΩ at code 9, 10.24 kΩ at code 29); taps 0.210, 0.325, 0.428 V | `benches/filter_lpf.py` |
| rc_cal | replica R with the same trim, 9.75 pF, reset switch, comparator at 1 − 1/e of vdd | 36 | 165.5 ns at the picked code 20 (165.3 at code 9, 165.5 at code 29) | `benches/filter_rc_cal.py` |
| v2i | control voltage to ring current, degenerated input plus fixed share | 4 | input capacitance, read by AC at 100 MHz, is part of C3 | `benches/vco.py` |
| ring | four pseudo-differential stages, l = 40 nm, cross-coupled inverters at half the main size | 32 | K_VCO at 4.0 GHz 4.92 GHz/V (4.76, 4.67), from the loop bench's open-loop probes | `benches/vco.py` |
| bandbank | one fixed and four binary switched MOS capacitors on each of the eight nodes | 40 | 16 bands, see the tuning plot | `benches/vco.py` |
| outbuf | two cross-coupled inverter chains from p0 and p4, driver for 20 fF | 20 | duty at 4.0 GHz in the results | `benches/vco.py` |
| div2 | TSPC divide-by-2 | 13 | every ratio with band 0 at the top of its control | `benches/divider_bench.py`, `vco` |
| counter | synchronous divide-by-4-to-8, dynamic flip-flops, four state bits, one bit changing per step | 266 | output to feedback delay 87 ps (136, 58) at the top of band 0 | `benches/divider_bench.py` |
| lockwin | resistor-delayed clocks sampling the other input in static flip-flops | 48 | window 62.5 ps (73.8, 53.8) | `benches/lockwin.cir` |
| monitor | toggle flip-flops, XOR, two-pole RC, PMOS-input comparator with signed trim | 108 | trim step 0.72 mV (0.96, 0.57); input offset −0.42 mV (−1.07, −0.36) | `benches/monitor.py` |

The whole core holds 717 transistors. The tuning plot draws each band's frequency at the seven control voltages that the model reads, from the same parameter sets.

![tuning of the 16 bands](doc/plots/tuning.png)

## Loop

The loop is type 2 with a third pole, ω_n = √(I_CP·K_VCO/(2π·N·C1)) and ζ = (R/2)·√(I_CP·K_VCO·C1/(2π·N)). Bandwidth, phase margin and damping are always read from the sampled loop, whose alias sum is given in `doc/model.md`. The pump trim sets I_CP·K_VCO to 24.3 µA × 4 GHz/V from two frequency counts, which puts the sampled damping inside 0.6 to 0.7.

| quantity | value at typ, N = 16 |
|---|---|
| control window | 0.20 to 0.45 V |
| C1, R | 4 pF, 8.2 kΩ at rtrim code 20 |
| C2 | 30.9 fF with the pump output and its wire |
| R3, C3 | 20 kΩ, 13.1 fF with the V-to-I input and its wire |
| reference spur ripple filter | R3·C3 pole at 610 MHz |

The transistor loop run (`loop` bench) starts from the codes that `pll_ctrl` picks around the model at the same corner, with the filter preset to the control voltage that gives 4.0 GHz and the reference 100 ps ahead of the feedback at the first compared edge. It runs 40 reference cycles with the lock detector co-simulated from `rtl/` through d_cosim.

![lock transient at typ](doc/plots/lock_typ.png)

The plot is drawn by `tools/plot_lock.py` from the typ loop run of S1 (schematic).

## Jitter

The jitter at 4.0 GHz is an estimate, made by the model bench at typ (`pll/noise.py`, described in `doc/noise.md`). The ring's impulse sensitivity function comes from 32 charge kicks in one transient at 200 steps a cycle, and its device noise from .noise with the ring held at 16 points of its cycle. The V-to-I, the filter resistors, the pump and the detector's input stages are read by .noise at their operating points in lock. The dividers and the output buffer are read by .noise at each stage's crossing, turned into edge jitter through the stage's slew. Every source is shaped by the sampled loop of the fitted model at the codes that `pll_ctrl` picks at N = 16, the dividers as a source at the reference side and the buffer at the oscillator side. In run R1 the total is 4.16 ps rms, which meets the 5 ps row and misses the 4 ps stretch row (N1, without the dividers and buffer, gave 4.15 ps).

| source | jitter (ps rms) | share of the variance (%) |
|---|---|---|
| V-to-I | 3.58 | 74.2 |
| R3 | 1.52 | 13.4 |
| ring | 0.98 | 5.6 |
| R | 0.97 | 5.4 |
| pump | 0.45 | 1.2 |
| dividers | 0.18 | 0.2 |
| detector input stages | 0.06 | 0.02 |
| output buffer | 0.06 | 0.02 |

Against the budget lines of the architecture, the ring with its V-to-I gives 3.71 ps (budget 2.5), the filter resistors 1.80 ps (budget 1), the pump and detector 0.45 ps (budget 2), and the dividers and buffer 0.19 ps (budget 1). The V-to-I's share comes from the channel noise of its mirror's diode device, which the 27.5 to 1 mirror ratio multiplies. A mirror ratio of 6.875 with the input side four times wider gives 2.82 ps in a trial (see Open items), and is not yet in the tree.

![phase noise by source at typ](doc/plots/phase_noise_typ.png)

The plot is drawn by `make noise-plot NOISE_RUN=build/signoff/pll/spec/model/typ` from the typ model run of R1.

## Self-test in the loop

The `selftest` bench runs the self-test of `pll_ctrl` in the closed loop at N = 10 and 14 at typ, in the two-run form of the architecture, because one transistor run of the whole sequence (about 250 reference cycles) would take hours. The settling run holds the schematic pfd, cp, lpf, lockwin and monitor (306 transistors) with the wire loads of the core, an oscillator and divider fitted to the same bench's characterisation (the picked band's curve, the divider delay and the counter's state bits), and `pll_ctrl` co-simulated through d_cosim. A bench wrapper (`benches/pll_ctrl_cosim.sv`) places the unchanged logic in track at the codes that it picked around the model, which stands for the end of its own cold start, and writes the self-test request to the control register. The run goes through the quiet window (reference edges 29.5 to 49, after the monitor is cleared and settled), 128 cycles of bleed, 32 of recovery, 4 of clear and 40 of tracking. The second run takes the filter and monitor nodes at the end of the bleed into ten cycles of the whole 717-transistor deck with the bleed on.

| figure (T1, typ) | N = 10 | N = 14 | run |
|---|---|---|---|
| codes: band, icp, rtrim, monitor trim | 10, 5, 20, 32 | 5, 6, 20, 32 | model bench characterisation |
| phase error before the bleed (ps) | −0.09 | −0.41 | settling |
| monitor flag in the quiet window | low | low | settling |
| phase offset under the bleed, last 16 cycles (ps) | 101.45 | 101.16 | settling |
| monitor reading there (ps) | 101.02 | 100.72 | settling |
| `selftest_flag`, `selftest_done` | 1, 1 | 1, 1 | settling |
| lock lost or relock after the bleed | no | no | settling |
| phase offset under the bleed (ps) | 99.58 | 99.34 | transistor |
| monitor reading and flag at the end | 97.07 ps, high | 94.63 ps, high | transistor |

After the bleed the error swings to about −24 ps and is back inside the 62 ps lock window well before the detector is unmasked. The transistor run's monitor reads a few ps low because its flip-flops are cleared at the start, which holds the XOR low until the first compared edge.

## Control logic

`pll_ctrl` (`rtl/pll_ctrl.sv` with its submodules) runs at the reference rate. It trims the resistors on the rc_cal count in parallel with band search, searches the band by successive approximation at the middle tap and then compares both neighbours, trims the pump from counts at the low and high taps, trims the monitor offset in cal mode, acquires, tracks with loss of lock, relocks from band search, runs the self-test and holds an 8-bit register block. Bad inputs end in a flagged state. Its ports, sequence and rules are in `doc/control_logic.md`.

The `flow` bench (`flow/run.py`) takes `pll_ctrl` through the kit's stock OpenROAD flow on the ASAP7 cells, synthesised at the slow library corner and repaired and timed at the slow and fast corners together, with the 250 MHz reference, a 1 GHz bound on the feedback clock, port budgets and a 5% derate early and late in `flow/constraint.sdc`. It prints the violations after routing, the worse setup and hold slack of the two corners and the derate, read from the flow's own reports (`pll/flow_reports.py`). The settings, constraints and results are in `doc/flow.md`. In run `build/runs/flow/main` (`make flow`) the block holds 4049 cells, 322 of them flip-flops, in a core of 1130 µm² at 39% utilisation, with setup slack of 279 and 291 ps and hold slack of 47 and 23 ps at the slow and fast corners.

![routed pll_ctrl](doc/plots/pll_ctrl_routed.png)

## Model

`pll/model.py` steps the loop once per reference edge and integrates the filter exactly between events. Its parameters come only from block runs at the same corner (`pll/characterise.py`), never from a loop transient. `pll_ctrl` closes around it through cocotb on Icarus for the cold starts, so calibration runs the real RTL. The parameter set, the loop figures and what the model leaves out are in `doc/model.md`.

## Benches and CPU

| bench | what it runs | CPU a corner in S1 (min) |
|---|---|---|
| vco | 16 bands at both window ends, the equal-complement starts, duty at 4.0 GHz, band 0 at the top of its control through the dividers | 1.6 to 2.0, the same again with doubled wires |
| pfd_pump | the logic's codes from transistor counts, K_VCO, static error at three control voltages over nominal and 20 seeds, ripple and spur in lock | 2.1 to 2.8, the same again with doubled wires |
| monitor | offset trim in cal mode, then offsets of 0 to 100 ps at duty 40, 50 and 60%, fb early and late, nominal and 5 seeds | 13.4 to 16.4 |
| model | characterisation of every block, cold starts of `pll_ctrl` around the model at every ratio, loop figures and the frequency step, and the noise budget at typ | 10.0 to 12.0, the same again with doubled wires; the noise budget adds 1.4 at typ (N1) |
| loop | the model bench's characterisation, three open-loop probes, 40 reference cycles of the 717-transistor deck, the model's phase step | 25.2 to 28.7 |
| review | R1 end codes, R5 parity, R7 trim scans at nominal and two seeds | 1.0 to 1.3 |
| selftest | the model bench's characterisation, settling runs at N = 10 and 14 side by side, ten transistor cycles at each; at typ only, and it ends at once at the other corners | 41.4 at typ in T1 (10.4 characterisation, 9.4 and 9.9 settling, 5.7 and 5.9 transistor), 46.6 in C2 |
| logic | 17 cocotb cases of `pll_ctrl` around the model (no corner) | 0.3 |
| flow | `pll_ctrl` through the stock OpenROAD flow on one core, then its reports (no corner) | 11.5 in R1, 14.7 in `build/runs/flow/main` |

Signoff runs the bench runs side by side on the machine's cores, and each ngspice run uses one thread. In S1 the rows took 2498 s of wall time and the three faults 887 s more, 220.6 CPU-minutes in all (56 minutes of wall time with the unit tests left out). C1 took 4390 s and 280.4 CPU-minutes for the same benches, because three other jobs' simulations shared the machine with it, which also inflates the CPU time that each process is charged. C2, with the selftest bench and the noise budget, took 3880 s of signoff wall time (rows 3122 s, faults 753 s), and its rows 315 CPU-minutes (the selftest bench's 46.6 included), which is over the 300 CPU-minute ceiling and is listed. C3, the same design, took 3568 s of signoff wall time (faults 929 s) and 261.4 CPU-minutes of rows (selftest 41.3), with about 38 more in the faults (an estimate from the CPU of the same bench runs among the rows, because the faults print none). R1, the release run with the flow bench and its fault, took 3821 s of signoff wall time (rows 2892 s, faults 929 s) while the crossing runs shared the machine, and its rows 253.4 CPU-minutes (flow 11.5, selftest 34.3). The faults print no CPU, and the same benches among the rows put them near 50 CPU-minutes, so all of CI stands near the 300 CPU-minute ceiling. The loop's transistor run uses a 2.5 ps step cap and reruns once at half that if the step control gives up.

## Open items

These items stand in `signoff/pending`. Each design attempt is recorded in the note named, with its runs. A trial is a run of the attempt's circuit on a private copy of the tree (schematic), and no trial circuit is in the tree yet.

| item | figure in the tree | budget or limit | best figure in a trial | why the trial is not in the tree | note |
|---|---|---|---|---|---|
| jitter, stretch row | 4.16 ps at typ (R1, model estimate) | 4 ps | 2.82 ps with the V-to-I mirror ratio at 6.875 (attempt 1), 3.05 ps with the tuning change below as well | on that circuit the transistor loop at typ overshoots 19.6% against the model's 23.2%, so the overshoot agreement goes from 11.0 to 18.7% of its 20% limit (`build/runs/lead/loop_noise_typ`); the model has to follow first | noise-jitter-stretch |
| noise budget, ring with V-to-I | 3.71 ps (R1) | 2.5 ps | 2.11 ps (attempt 1) | as above | noise-jitter-stretch |
| noise budget, filter resistors | 1.80 ps (R1) | 1 ps | 1.24 ps with R3 at 5 kΩ (attempt 2, 0.55° less phase margin), 1.31 ps with C2 traded for C3 (attempt 3) | R alone gives 0.97 ps, so the line is out of reach within R3 and C3; it needs a smaller R with C1 and the pump current larger | noise-jitter-stretch |
| tuning ratio | 1.389, 1.359, 1.360 at typ, slow_hot, fast_cold (C3, vco) | 1.25 to 1.35 | 1.258 to 1.349 at every corner and crossing (attempt 3: share from a weakly inverted device, 14 kΩ input, 15-fin band unit) | jitter rises to 4.73 ps, fast_hot sits 0.001 inside the budget, and the loop, pfd_pump and monitor benches and mismatch were not run on it | vco-tuning-ratio |
| oscillator at the crossings | half span over step 0.90, K_VCO flatness 10.3%, tuning ratio 1.54 (X1) | ≥ 1, ±8%, 1.25 to 1.35 | 1.07, 6.4%, 1.324 (attempt 3) | as above | vco-crossings |
| pump trim top | 1.72 at slow_hot (pump_currents) | 1.8 | 1.805 (attempt 2: rvt bit switches, wider switches and mirrors, a switch copy under the diode) | static phase error with mismatch rises to 15.84 ps at fast_cold (10.47 now), the spur to −66.7 dBc (−90.6 now), and the planted trim fault would stop the model bench instead of lowering its bandwidth | pump-trim-top |
| bleed spread | 5.8, 4.2, 7.7% (pump_currents) | about 5% | 3.19, 2.40, 4.14% (attempt 2) | the same cell as above | pump-bleed-spread |
| monitor trim range and step | ±19 mV at fast_cold, step 1.04 mV at slow_hot (trim scans) | ±20 mV, about 0.7 mV | ±21 mV, step 0.68 to 0.70 mV (attempt 1: beta-multiplier tail, trim units on a line of their own) | the four-cycle scan keeps a neighbouring code at one seed at slow_hot, the flag falls later after power-up (78 against 35 ns at typ), seven runs stop on the step size, and the bench costs more CPU | monitor-trim-range |
| CI time | 3821 s of signoff wall time in R1 on a machine shared with the crossing runs, 253.4 CPU-minutes of rows and about 50 more in the faults (estimated from the same benches among the rows, since the faults print none) | about 30 minutes, 300 CPU-minutes with the faults | about 100 CPU-seconds saved in each characterisation (in the tree since fa59209) | the loop, selftest and model benches and the flow set the rest | ci-characterisation-cpu, flow-route-time |
| crossings | the misses in the crossing table above | every row | | not mended yet | the crossing notes |

## Definitions

The model bench's own figures are defined in `doc/model.md`, and the detector and pump bench's in `doc/pfd_pump.md`.

| figure | definition |
|---|---|
| `static_phase_error_ps` (loop bench) | largest magnitude of the feedback-minus-reference error over the last 8 compared edges of the transistor loop, the signed mean printed beside it |
| `settling_difference_pct` | 100 × \|settling time of the model − that of the transistors\| / that of the transistors, for the 100 ps phase step at N = 16. The settling time runs from the first compared edge to where \|error\| last falls through 10% of the first error, interpolated between edges |
| `overshoot_difference_pct` | the same for the overshoot, which is the largest error of the opposite sign to the first error, as a percentage of the first error |
| `jitter_ps` (model bench, typ) | rms jitter at 4.0 GHz from the output phase noise integrated over 100 kHz to 125 MHz, σ = √(2∫L(f)df)/(2π·4 GHz), an estimate |
| `false_flags` (selftest bench) | runs at N = 10 and 14 in which the monitor flag is high at any time in the quiet window of the settling run |
| `missed_flags` (selftest bench) | runs in which `pll_ctrl`'s `selftest_flag` is 0 at the end of the bleed in the settling run, or in which the monitor flag is low at the end of the ten transistor cycles |
| `frequency_step_settling_ns` | time from a +0.1% step of the reference frequency in lock at N = 16 to the end of the last reference period whose output frequency, averaged over that period, lies more than 2% of the step from N times the new reference |

## Design review

`doc/design_review.rst` holds the review of the plan (R1 to R11) and of the first loop (R12 to R20): each finding, its failing case, the fix and the run that covers it. Design failures met while sizing and closing the blocks are kept in `doc/notes/`, one note each with its cause and fix.

## Packages

The benches, measurement code and model use Python 3.11 with NumPy and numba, the logic bench and the model's cold starts use cocotb on Icarus Verilog, and the plots use matplotlib. `make` installs them in a virtual environment from `pyproject.toml`.
