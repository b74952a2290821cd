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

Every figure is from the schematic (pre-layout, no extraction) unless marked otherwise. The model is not built yet, so no figure comes from it. Runs named `signoff` are `signoff run signoff/pll.toml` in the `.ci/run` of 2026-12-21; the others are the block benches named, run the same day.

| row of the specification | limit | typ | slow_hot | fast_cold | source | run |
|---|---|---|---|---|---|---|
| lowest frequency, band 15 at 0.20 V | ≤ 2.0 GHz | 1.628 | 1.575 | 1.706 | schematic | signoff, vco |
| highest frequency, band 0 at 0.45 V | ≥ 4.0 GHz | 6.060 | 5.251 | 6.828 | schematic | signoff, vco |
| worst adjacent-band overlap | ≥ 20% | 59.8 | 62.1 | 51.3 | schematic | signoff, vco |
| the three above, ring wires doubled | as above | 1.617, 5.955, 60.4 | 1.559, 5.124, 63.0 | 1.699, 6.752, 51.8 | schematic | signoff, vco |
| output duty at 4.0 GHz (stretch) | 48 to 52% | 50.86 | 50.92 | 50.64 | schematic | signoff, vco |
| lock flag after 40 cycles at N = 16 | 1 | 1 (cycle 17.5) | 1 (cycle 17.5) | 1 (cycle 18.5) | schematic | signoff, loop |
| static phase error, settled | ≤ 30 ps | 0.95 | 1.07 | 2.11 | schematic | signoff, loop |
| analog power in lock at 4.0 GHz | ≤ 16 mW | 0.95 | 0.69 | 1.34 | schematic | signoff, loop |
| static phase error, nominal and 20 seeds | ≤ 30 ps | 11.4 | 11.9 | 11.7 | schematic | `benches/pump_static.py`, outside signoff |
| monitor missed flags, 70 and 100 ps, duty 40 and 60% | 0 | 0 | 0 | 0 | schematic, nominal only | `benches/monitor_sweep.py`, outside signoff |
| monitor false flags, 0 and 30 ps, duty 40 and 60% | 0 | 0 | 0 | 0 | schematic, nominal only | `benches/monitor_sweep.py`, outside signoff |
| divider ratios missed at the top frequency | 0 | 0 | 0 | 0 | schematic | `benches/divider_bench.py`, outside signoff |

Power is judged at typ only; the other corners are shown for reference. The bandwidth, phase margin, damping, jitter, lock time, spur, model agreement, self-test, logic and flow rows are not built yet. The project's own rows from the design review (R1, R5, R7 and the ring's latch-state start) are met at all three corners in the `review` and `vco` benches.

Figures that are not met, and every row of the specification that is not built yet, are listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff` (see `signoff help`), which judges the benches against the locked limits of the specification in `signoff/pll.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. While rows are still open the run ends in `SIGNOFF OPEN`, which lists each open row with its reason from `signoff/pending`.

## Getting started

Two commands do all the set-up on a fresh machine with ngspice 45, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT` and `signoff` installed.

| command | what it does |
|---|---|
| `make loop` | creates the Python environment, runs the transistor loop at the typical corner and writes the lock transient to `doc/plots/lock_typ.png` (`CORNER=slow_hot` or `fast_cold` for the others) |
| `make test` | creates the Python environment, runs the unit tests, then `signoff run signoff/pll.toml` whole, and prints the open items, the CPU time of each bench and the wall time |

`.ci/run` calls `make test` from a clean tree. `make vco` runs the oscillator bench alone.

![lock transient at typ](doc/plots/lock_typ.png)

The plot above is generated by `tools/plot_lock.py` from the typ loop run of the signoff run, and `tools/plot_tuning.py` draws the tuning plot below from the vco bench's logs.

## Blocks

Each block is one hand-written subcircuit in `analog/`, and `analog/pll_core.sp` joins them. Devices carry the kit's BSIM-CMG cards with a threshold offset for mismatch, and every net carries its stated wire load. The conventions are in `doc/conventions.md`.

| cell | function | transistors | measured at typ (slow_hot, fast_cold) | block bench |
|---|---|---|---|---|
| pfd | tristate PFD, precharged flip-flops, resistor-set reset delay | 39 | reset pulse 52 ps (65, 44) | `benches/pfd.cir` |
| cp | current-steering pump, replica-bias amplifier, dump buffer, 5-bit current trim, trimmed bias resistor, bleed | 64 | 27.0 µA at icp code 12; trim 0.49 to 1.78 times; up/down mismatch ≤ 0.27% and dump node within 1.4 mV over 0.20 to 0.45 V; bleed 2.5% | `benches/pump_currents.py` |
| lpf | trimmed R, C1, C2, R3, C3, preset buffer to three divider taps | 45 | R 8.20 kΩ at rtrim code 20, 0.556 to 1.786 times over the codes; preset settles in 18 ns (22, 15); leakage 0.2 nA (2.1, 0.2) | `benches/filter_lpf.py` |
| rc_cal | replica R with the same trim, 9.75 pF, reset switch, comparator at 1 − 1/e of vdd | 36 | 165.5 ns at code 20; code chosen at slow_hot 9, at fast_cold 29; offset 1.15% of τ worst over 20 seeds | `benches/filter_rc_cal.py` |
| v2i | control voltage to ring current, degenerated input plus fixed share | 4 | input capacitance 0.59 fF | `benches/vco.py` |
| ring | four pseudo-differential stages, l = 40 nm, cross-coupled inverters at half the main size | 32 | K_VCO at 4.0 GHz 4.73 GHz/V (4.90, 4.59); tuning ratio 1.34 to 1.39 | `benches/vco.py` |
| bandbank | one fixed and four binary switched MOS capacitors on each of the eight nodes | 40 | capacitance ratio 2.73 (2.50, 3.00), largest step 11.6% (10.3, 13.4) | `benches/vco.py` |
| outbuf | two cross-coupled inverter chains from p0 and p4, driver for 20 fF | 20 | duty 50.9% at 4.0 GHz; 0.06 mW | `benches/vco.py` |
| div2 | TSPC divide-by-2 | 13 | divides up to 27 GHz (17, 42) | `benches/divider_bench.py` |
| counter | synchronous divide-by-4-to-8, dynamic flip-flops, Gray-like states | 88 | every ratio at 6.5 GHz input (5.0, 8.0); input to fb delay 54 ps (80, 38); fb duty 40.6% at N = 10, 43.3% at N = 14 | `benches/divider_bench.py` |
| lockwin | resistor-delayed clocks sampling the other input in static flip-flops | 48 | τ_w 61 to 64 ps (71 to 76, 54) | `benches/lockwin.cir` |
| monitor | toggle flip-flops, XOR, two-pole RC, PMOS-input comparator with signed trim | 98 | reading error +1.1 ps at 0 to 100 ps (+3.1, +1.2); trim step 0.72 mV (1.02, 0.59); zero offset at trim code 32 | `benches/monitor_sweep.py`, `benches/monitor_trim.py` |

Ring and V-to-I draw 0.78 mW at 4.0 GHz at typ, the buffer 0.06 mW and the dividers 5 µW. The plan's oscillator budgets that the design misses are listed in `signoff/pending` (tuning ratio up to 1.39 against 1.35, and three figures at the corner crossings).

![tuning at the window ends](doc/plots/tuning.png)

## Loop

The loop is type 2, with ω_n = √(I_CP·K_VCO/(2π·N·C1)) and ζ = (R/2)·√(I_CP·K_VCO·C1/(2π·N)). The oscillator bench measures K_VCO at 4.0 GHz as 4.73 GHz/V at typ, 4.90 at slow_hot and 4.59 at fast_cold, above the 4 GHz/V of the plan. The loop run therefore uses the pump code that the pump trim is to pick, the one that keeps I_CP·K_VCO at 27 µA × 4 GHz/V: icp code 8 (22.3 µA) at typ and slow_hot and code 9 at fast_cold, which gives ζ = 0.67 and f_n = 6.5 MHz at N = 16 by the formulas above (computed, not simulated; the model that reads the sampled margin is not built yet).

| quantity | value at typ, N = 16 |
|---|---|
| control window | 0.20 to 0.45 V |
| K_VCO at 4.0 GHz | 4.73 GHz/V (vco bench) |
| I_CP | 27 µA at icp code 12, 22.3 µA at code 8 in the loop run |
| C1, R | 4 pF, 8.2 kΩ at rtrim code 20 |
| C2 | 30 fF |
| R3, C3 | 20 kΩ, 12 fF plus the V-to-I input (0.59 fF) |

The transistor loop run starts from the band and trim codes that the control logic would set, with the filter preset to the control voltage that gives 4.0 GHz and the reference 100 ps ahead of the feedback at the first compared edge. It then runs 40 reference cycles.

| corner | band | icp code | rtrim code | preset vctrl |
|---|---|---|---|---|
| typ | 3 | 8 | 20 | 0.336 V |
| slow_hot | 1 | 8 | 9 | 0.276 V |
| fast_cold | 4 | 9 | 29 | 0.340 V |

The loop was first closed with every block a behavioural stand-in (`benches/stand_ins.sp`, used only for bring-up with `benches/loop.py --stand-in`), and the blocks were then swapped for transistors one group at a time: the filter, the detector and pump, the lock window with the monitor and rc_cal, the dividers, and last the oscillator. Each step locked at typ before the next; the one that did not at first is described in `doc/notes/loop-preset-nodes.md`.

The preset control voltage is found by two short open-loop runs at 0.30 and 0.35 V, and the feedback phase by a third, so the first compared edge carries exactly the intended error. Every node but the filter, the ring and the divide-by-2's dynamic nodes starts at 0 V, because the dividers have no DC operating point.

## Control logic

Only the lock detector is built (`rtl/lock_detect.sv`). It is co-simulated through ngspice's d_cosim with Icarus Verilog in the transistor loop run, and compiled from source by that run. The rest of `pll_ctrl`, with the rules that the design review added, is described in `doc/control_logic.md`.

## Benches and CPU

| bench | what it runs | CPU a corner (min) |
|---|---|---|
| vco | 16 bands at both window ends, the latch-state starts, duty at 4.0 GHz | 1.6 to 2.3, the same again with doubled wires |
| loop | three short open-loop passes, then 40 reference cycles of the whole transistor deck | 18.9 to 19.6 |
| review | R1 end codes, R5 parity, R7 trim scans at nominal and two seeds | 1.3 |

These are the times of the `.ci/run` of 2026-12-21 in a fresh clone, which ran the twelve bench runs side by side on 8 cores in 73 CPU-minutes and 22 minutes of wall time (signoff alone 21.7 minutes). The loop's closed-loop part took 16.5 to 17.6 minutes a corner and its probes 2.1 to 2.5, well inside the 30-minute limit, so the two-run form is not needed.

The loop run holds 527 transistors. With the dividers it must start from zero, and at fast_cold a 5 ps step cap ended it with "timestep too small" in the detector's reset, so every loop run uses a 2.5 ps cap and reruns once at half that if the step control still gives up. The cap was checked once at typ against a 1 ps cap (`benches/loop.py --step 1e-12`, outside CI, 36 CPU-minutes): lock at cycle 17.5 in both, static phase error 1.14 ps against 0.95 ps, power equal within 0.1%.

## Design review

`doc/design_review.rst` holds the review of the plan: each finding, its failing case, the fix and the run that covers it. Design failures met while sizing the blocks are kept in `doc/notes/`, one note each with its cause and fix.

## Packages

The benches and measurement code use Python 3.11 with NumPy, and matplotlib for the plots, in a virtual environment that `make` creates. The behavioural model (NumPy and numba) and the cocotb logic bench are not built yet.
