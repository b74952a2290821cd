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

Every figure is from the schematic (pre-layout, no extraction), either directly or through the model fitted to schematic block runs at the same corner, as the source column says. Ranges run over N = 8 to 16 where a row is judged at every ratio. The runs named are:

| run | what was run | commit | logs |
|---|---|---|---|
| S1 | `make signoff` (`signoff run signoff/pll.toml`) | 3cfcd0e | `build/signoff/pll` |
| C1 | `.ci/run` in a fresh clone, same design as S1 | a6123aa | `build/signoff/pll` of the clone |
| C2 | `.ci/run` in a fresh clone, with the noise budget and the selftest bench | 17e4f08 | `build/signoff/pll` of the clone |
| C3 | `.ci/run` in a fresh clone, with the selftest bench's CPU in the report (same design as C2) | 88bfc01 | `build/signoff/pll` of the clone |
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
| flow routing and slack of `pll_ctrl` | | not built | | | | pending |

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

The model bench was also run once at the four crossings of the supply, temperature and passive ranges (`make model-crossings` after the pump trim change of commit 7a21c56, before the input skew was added, which moves the settled phase error and not these figures; logs in `build/runs/model`). Every ratio locks and no ratio is missed.

| crossing | bandwidth (MHz) | phase margin (°) | damping |
|---|---|---|---|
| slow_cold | 9.14 to 9.51 | 55.78 to 56.45 | 0.641 to 0.659 |
| fast_hot | 9.78 to 10.10 | 59.00 to 59.46 | 0.715 to 0.730 |
| slow devices, fast passives | 9.36 to 10.10 | 58.50 to 59.60 | 0.698 to 0.734 |
| fast devices, slow passives | 9.18 to 9.48 | 55.74 to 56.29 | 0.641 to 0.655 |

Damping is judged at typ only, where the specification sets it, and the crossings are outside signoff. Figures that are not met, and every row of the specification that is not built yet, are listed in `signoff/pending`, which CI prints.

## Faults

Three planted faults, each a patch in `tests/faults/` that signoff applies to a copy, must each make a named row fail.

| fault | what the patch does | row that must fail |
|---|---|---|
| `pump_trim_base_leg` | a pump trim leg of the wrong weight | bandwidth (model bench) |
| `cp_bleed_always_on` | the self-test bleed left on in the pump | static phase error with mismatch (pfd_pump bench) |
| `band_search_farther_neighbour` | band search keeps the farther of the two neighbours | logic bench |

In S1 each of the three made its row fail (887 s of wall time for the three reruns).

## Sign-off

The project needs `signoff` (see `signoff help`), which judges the benches against the locked limits of the specification in `signoff/pll.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. While rows are still open the run ends in `SIGNOFF OPEN`, which lists each open row with its reason from `signoff/pending`.

## Getting started

The set-up needs ngspice 45, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and `signoff`. `make` creates the Python environment on first use.

| command | what it does |
|---|---|
| `make test` | unit tests, then `signoff run signoff/pll.toml` whole, printing the open items, the CPU time of each bench run and the wall time |
| `make loop` | the transistor loop at typ, with the lock transient drawn to `doc/plots/lock_typ.png` (`CORNER=slow_hot` or `fast_cold` for the others) |
| `make logic` | the logic bench alone |
| `make vco` | the oscillator bench alone |
| `make params` | the model's parameter sets in `tests/cases/`, one characterisation a corner, and the tuning plot |
| `make model-crossings` | the model bench at the four crossings of the supply, temperature and passive ranges, outside signoff |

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

The jitter at 4.0 GHz is an estimate, made by the model bench at typ (`pll/noise.py`, described in `doc/noise.md`). The ring's impulse sensitivity function comes from 32 charge kicks in one transient at 200 steps a cycle, and its device noise from .noise with the ring held at 16 points of its cycle. The V-to-I, the filter resistors, the pump and the detector's input stages are read by .noise at their operating points in lock, and every source is shaped by the sampled loop of the fitted model at the codes that `pll_ctrl` picks at N = 16. In run N1 the total is 4.15 ps rms, which meets the 5 ps row and misses the 4 ps stretch row.

| source | jitter (ps rms) | share of the variance (%) |
|---|---|---|
| V-to-I | 3.58 | 74.4 |
| R3 | 1.52 | 13.5 |
| ring | 0.98 | 5.6 |
| R | 0.97 | 5.4 |
| pump | 0.45 | 1.2 |
| detector input stages | 0.06 | 0.02 |

The V-to-I's share comes from the channel noise of its mirror's diode device, which the 27.5 to 1 mirror ratio multiplies. The dividers and the output buffer are not in the estimate.

![phase noise by source at typ](doc/plots/phase_noise_typ.png)

The plot is drawn by `make noise-plot` from run N1.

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

Signoff runs the bench runs side by side on the machine's cores, and each ngspice run uses one thread. In S1 the rows took 2498 s of wall time and the three faults 887 s more, 220.6 CPU-minutes in all (56 minutes of wall time with the unit tests left out). C1 took 4390 s and 280.4 CPU-minutes for the same benches, because three other jobs' simulations shared the machine with it, which also inflates the CPU time that each process is charged. C2, with the selftest bench and the noise budget, took 3880 s of signoff wall time (rows 3122 s, faults 753 s), and its rows 315 CPU-minutes (the selftest bench's 46.6 included), which is over the 300 CPU-minute ceiling and is listed. C3, the same design, took 3568 s of signoff wall time (faults 929 s) and 261.4 CPU-minutes of rows (selftest 41.3), with about 38 more in the faults (an estimate from the CPU of the same bench runs among the rows, because the faults print none). The loop's transistor run uses a 2.5 ps step cap and reruns once at half that if the step control gives up.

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
