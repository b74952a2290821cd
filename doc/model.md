# Behavioural model

The model in `pll/model.py` steps the loop once per reference period. Its parameters come from block runs at the same corner (`pll/characterise.py`), never from a loop transient, so its agreement with the transistor loop is a real check. The control logic closes around it through cocotb (`pll/plant.py`), so cold start and calibration run the real RTL.

## The loop in one period

Inside a period the model is event driven. The pump current is constant between events, and the filter is integrated exactly across each interval from its modes. The oscillator phase is the integral of the band's frequency at the control voltage, taken by three-point Gauss quadrature on steps of at most 25 ps, and an oscillator edge time is solved from it by Newton iteration. The divide-by-2 turns every second oscillator cycle into a counter step, which reaches the counter state and the feedback clock after the divider delay.

| block | behaviour |
|---|---|
| pfd | tristate. A reference edge sets up and a feedback rise sets down, when the detector is enabled both at the edge and after it. Once both are set, both reset after the reset pulse. A negative offset delays the up set, a positive one the down set. The offset used is the measured one less the input skew, so the settled error moves by the skew. While disabled both are held reset. |
| cp | up and down current of the icp code, measured at one rtrim code and scaled by the share of current that each rtrim code gives. Each current is multiplied by its factor at the vin of the moment the pump state changes. The bleed sinks its share of the down current for as long as it is on. |
| lpf | nodes vin (C2 with the pump output and its wire), c1top (C1) and vctrl (C3 with the V-to-I input and its wire), R between vin and c1top at the rtrim code, R3 between vin and vctrl. The preset drives c1top to the tap level through the preset resistance. |
| v2i, ring, bandbank | frequency of the band at the control voltage, a shape-preserving cubic through the measured points, continued at the end slopes beyond them. The control voltage that the ring sees follows vctrl through a first-order lag, the V-to-I lag below. |
| div2, counter | at ratio r the state runs through the 2r codes of the control logic's counter cycle. Feedback rises on the steps into positions 0 and r and falls `fall_step` steps later. A new ratio enters its cycle at the code that the counter holds, or at position 0 when the code is not in it. |
| lockwin | each clock, delayed by the window, samples the other. ref_ok is the feedback level `late` after the reference edge, and fb_ok the reference level `early` after the last feedback rise that the lock detector sees on the falling edge. |
| rc_cal | done rises the rtrim code's delay after start rises and falls with start. |
| monitor | the reference and feedback toggle flip-flops (both held cleared in cal mode), their XOR averaged over the period and filtered by the two RC poles, and the comparator against the threshold (0 V in cal mode) shifted by (trim − 32) trim steps less the offset, plus `cal_shift` trim steps in cal mode. A release of clear or cal is taken to happen on the falling edge before the step that first sees it low, so a feedback edge in that half period is counted. |

## Interface

```python
from pll.model import Loop, load_params

params = load_params("tests/cases/typ.json")
loop = Loop(params)
cycle = loop.step(controls)
```

`step` is called at every rising reference edge, once the logic's outputs have settled after that edge, with the levels that the logic drives for the coming period. `controls` is a mapping with the keys `en`, `preset`, `psel`, `band`, `icp`, `rtrim`, `bleed`, `ratio`, `start`, `cal`, `clear` and `trim`, each an integer as on the ports of `pll_ctrl`. A missing key raises `KeyError` and a value outside its port's range raises `ValueError`, so an illegal ratio code must be held back by the caller. The returned mapping describes the period that starts at this edge, with times in seconds from the edge:

| key | meaning |
|---|---|
| fb_rise, fb_fall | times of the feedback edges in the period, ascending |
| state | (time, code) pairs of the counter state changes in the period |
| ref_ok, fb_ok | lock window outputs for the edge pair around this reference edge |
| flag | monitor comparator output during the period |
| done | rc_cal output at the end of the period |
| done_rise | time at which done rose in the period, or None |
| error | feedback edge minus reference edge for this edge pair (positive when feedback is late), NaN when no pair is compared |
| vctrl | control voltage at the edge |
| f_out | oscillator frequency at the edge |
| cycles | oscillator cycles in the period |

The counter state follows the cycle given in the control logic's description, so the logic sees the same codes from the model as from the transistors.

`Loop.start_at(control, band, ratio_code, fb_delay)` sets every filter node to one voltage and places the counter so that a feedback rise comes `fb_delay` after the next reference edge, which is the initial condition of the transistor loop run. `Loop.period` holds the reference period and can be changed between steps.

## Parameter set

A parameter set is a JSON file, checked by `load_params`, which fails on a missing or garbled entry. Times are in seconds, currents in amperes and voltages in volts.

| key | meaning | block run |
|---|---|---|
| corner, vdd, corner_params | corner, supply and the corner's scales | header |
| made_by | command, run folder and CPU seconds of the characterisation | |
| oscillator.controls, .frequencies | 16 bands at seven control voltages from 0.15 to 0.50 V | V-to-I, ring, band bank and buffer loaded by div2, one case each |
| pump.up, .down | currents of the 32 icp codes at the control's middle (0.325 V) | pump stepped through its codes |
| pump.rtrim, .rtrim_scale | rtrim code of the run above, and the up current of every rtrim code against it (icp 12) | same run |
| pump.controls, .up_factor, .down_factor | current against vin at icp 12, relative to the middle | same run, 0.05 to 0.65 V |
| pump.bleed, .leakage | bleed as a share of the down current, and a fixed filter current | same run |
| detector.reset, .offset, .gain | reset pulse, up minus down width with both edges together, width difference against lead | `benches/pfd.cir` |
| detector.skew | static lead of the detector and pump with the loop's edges (reference through the loop bench's 200 Ω source with the lock window and monitor on it, feedback from the counter behind the output buffer at N = 16), less that of the equal-edge detector deck at the same control voltage (0.325 V) and codes (icp 12, the pump's rtrim); the model subtracts it from the offset | `pll/detector_edges.py` and the detector deck of `pll/pump_runs.py` |
| filter.resistance | R of every rtrim code with 10 mV across it at 0.325 V | trim network stepped through its codes in one transient |
| filter.c1, .c2, .r3, .c3 | netlist values at the corner's scales, wires, pump output (100 MHz AC) and V-to-I input (100 MHz AC) | netlist and two AC runs |
| filter.taps, .preset_resistance | settled control voltage at each tap, and the resistance that charges C1 to 1 − 1/e of the tap in the preset's time | `benches/lpf_preset.cir` |
| v2i.bands, .controls, .lag | lag of the ring's frequency behind vctrl at bands 0 and 15 and the seven control voltages of the oscillator table, the mean of a 25 mV step up and back down | V-to-I, ring, band bank and buffer loaded by div2 with vctrl driven by an ideal source, one run per band and control (`v2i_lags` in `pll/characterise.py`) |
| divider.delay, .fall_step | output edge to feedback rise, and counter steps from feedback rise to fall per ratio | band 0 at the top of its control through outbuf, div2 and the counter, stepping every ratio (`pll/divider_run.py`) |
| divider.top_run | ratios that this run misses, its output frequency and a line per ratio | same run |
| lock_window.late, .early | window edges, each the mean of both sweep directions | `benches/lockwin.cir` |
| rc_cal.delay | start to done for every rtrim code | `benches/rc_cal.cir` |
| monitor.threshold, .trim_step, .offset | comparator threshold, and the trim step and input offset fitted to the trip codes against that threshold and one of about half its value | monitor with idle clocks and clear held, every trim code in cal mode and then against the threshold, twice (`pll/monitor_deck.py`) |
| monitor.cal_shift | trim steps that cal mode adds, set so that the model trips at the cal-mode trip code of the same scan | same runs |
| monitor.r1, .c1, .r2, .c2 | averaging filter | netlist |

`make params` writes `tests/cases/typ.json`, `slow_hot.json` and `fast_cold.json` with `python -m pll.params --corner CORNER OUT.json`, one corner after the other with two simulator processes each. The pump is measured at the rtrim code whose rc_cal time lies nearest the logic's target of 166 ns. The model bench measures it again when the logic picks another code.

## V-to-I lag

A step of vctrl reaches the ring's frequency through the mirror node of the V-to-I and the ring's supply node (iring), which carries the bodies of the ring's p-channel devices. The model takes the two as one first-order lag τ_v. The characterisation drives vctrl from an ideal source, so that R3 and the V-to-I's input capacitance stay in the filter where they belong, and steps it by 25 mV up and back down. The cycles counted before and after each step lie on two straight lines, and τ_v is the gap between the lines at the step divided by the change of frequency. This is the sum of the time constants of the path, which sets its phase at the loop's bandwidth. The lines after the step begin 2 ns later, and a frequency that still moves there by more than 5% of the change fails the run, as does a step up and a step down that disagree by more than a factor of 2.

The mirror's pole falls with the ring current, so τ_v is read at bands 0 and 15 at each of the seven control voltages of the oscillator table. The model reads it linearly between them, in the band and in the control voltage, at vctrl at each reference edge. The lag is a fourth node of the filter network that only reads vctrl, so its mode is exact like the filter's.

| corner | band 0, 0.15 to 0.50 V (ps) | band 15, 0.15 to 0.50 V (ps) |
|---|---|---|
| typ | 93.9 to 68.3 | 123.4 to 87.2 |
| slow_hot | 131.4 to 91.0 | 165.7 to 112.1 |
| fast_cold | 73.6 to 53.5 | 102.5 to 72.8 |

These come from `make params` (runs in `build/params/CORNER/v2i_lag`, schematic). At the loop's 9.5 MHz the largest of them costs 360°·f·τ_v = 0.57° of continuous phase margin, and the sampled margin at the logic's codes falls by 0.06 to 0.13° (note Lag of the V-to-I and ring in the model).

## Loop figures

The pump delivers a charge I·Δt once per reference period, so the loop gain from the time error of one edge pair to that of the next is the alias sum

L(z) = Σₖ L(s + j·k·2π/T), with z = exp(s·T) and L(s) = I·K_VCO·Z(s)·exp(−s·t_d) / (N·s),

where I is the mean of the up and down current, K_VCO the slope of the band's curve at the control voltage of N × 250 MHz, Z the filter's transimpedance from vin to vctrl followed by the V-to-I lag 1/(1 + s·τ_v) and t_d the divider delay. `pll/loop_gain.py` writes L(s) in partial fractions, which gives the sum in closed form.

| figure | definition |
|---|---|
| bandwidth | frequency at which \|L(e^{jωT})\| first falls through one |
| phase margin | 180° plus the phase of L(e^{jωT}) at that frequency |
| damping | ζ = −Re(s)/\|s\| of the slowest complex pair of closed-loop poles, s = ln(z)/T, the roots of 1 + L(z) = 0 |

With the typ parameter set at the codes that the logic picks for N = 16, the sampled loop reads 10.1 MHz and 58.1° against 9.8 MHz and 61.4° for the continuous loop. Its damping reads 0.70 against 0.67 for the continuous closed loop, which is also what the formula ζ = (R/2)·√(I_CP·K_VCO·C1/(2π·N)) gives. Note that sampling moves the closed-loop poles of a type-2 loop towards more damping as the bandwidth rises against the reference: an ideal second-order loop of ζ = 0.67 and f_n = 6.5 MHz reads 0.711 when sampled at 250 MHz.

## Step responses

The model runs the two step responses that the README defines. The frequency step is +0.1% of the reference in lock at N = 16 (`frequency_step_settling_ns`). The phase step starts the loop with every filter node at the control voltage of 4.0 GHz and the feedback edge 100 ps behind the reference at the first compared edge, as in the transistor loop run, and the loop bench compares its settling and overshoot with the transistors' (`settling_difference_pct`, `overshoot_difference_pct`).

## Model bench

`benches/model.py` characterises every block at its corner, closes `pll_ctrl` around the model for a cold start at each ratio, and reads the loop figures at the codes that the logic picked. Figures printed once per ratio are judged at every ratio.

| figure | meaning |
|---|---|
| lock_time_us | release of reset to the lock flag, per ratio |
| bandwidth_mhz, phase_margin_deg, damping | sampled loop at the logic's band, icp and rtrim codes, per ratio |
| nN_v2i_lag_ps, nN_bandwidth_mhz, nN_phase_margin_deg | V-to-I lag at the band and settled control voltage of ratio N, and the sampled loop's bandwidth and phase margin with it |
| worst_phase_margin_ratio, worst_bandwidth_ratio | the ratio N nearest its limits |
| frequency_step_settling_ns | see the README |
| ratio_errors, top_ratio_f_out_ghz | ratios N = 8 to 16 that the transistor dividers miss with band 0 at the top of its control, and the output frequency of that run |
| nN_band, nN_icp, nN_rtrim, nN_monitor_trim | codes that the logic picked at ratio N |
| nN_rc_residual_half_periods | rc_cal time at the chosen rtrim minus the target, in reference half periods |
| nN_vctrl_v, nN_vctrl_window_margin_v | settled control voltage and its distance from the nearer window edge |

## Results

Every figure below comes from the model fitted to schematic block runs at that corner, with `pll_ctrl` closed around it, except the transistor figures of the loop table. They are from run S1 (Runs and CPU, Earlier runs) (`make signoff` on commit 3cfcd0e, logs in `build/signoff/pll/spec/model` and `.../loop`). Ranges run over N = 8, 10, 12, 14 and 16.

| figure | limit | typ | slow_hot | fast_cold |
|---|---|---|---|---|
| lock_time_us | ≤ 3 | 1.84 to 1.95 | 1.83 to 1.93 | 1.74 to 1.93 |
| bandwidth_mhz | 8 to 16 | 9.18 to 9.64 | 9.16 to 9.76 | 9.32 to 9.76 |
| phase_margin_deg | ≥ 55 | 56.54 to 57.33 | 56.46 to 57.48 | 56.83 to 57.57 |
| damping | 0.6 to 0.7 (typ) | 0.656 to 0.678 | 0.654 to 0.683 | 0.663 to 0.684 |
| frequency_step_settling_ns | | 119.9 | 115.9 | 115.9 |
| ratio_errors | 0 | 0 | 0 | 0 |
| bandwidth_mhz, wires doubled | 8 to 16 | 9.13 to 9.55 | 9.28 to 9.54 | 9.25 to 9.72 |
| phase_margin_deg, wires doubled | ≥ 55 | 56.45 to 57.19 | 56.68 to 57.12 | 56.73 to 57.51 |
| band, icp, rtrim at N = 16 | | 3, 6, 20 | 1, 8, 9 | 4, 6, 29 |
| characterisation CPU (min) | | 10.9 | 10.0 | 12.0 |

The pump trim aims I_CP·K_VCO at 24.3 µA × 4 GHz/V (constant 144). With the first constant, which aimed at 27 µA × 4 GHz/V, the damping at typ reached 0.712, because sampling at the reference adds about 0.03 to the 0.67 of the continuous closed loop (doc/notes/model-damping-pump-target.md).

At the four crossings (`make model-crossings` after the constant change and before the input skew, which moves only the settled phase error; runs in `build/runs/model`) every ratio locks and no ratio is missed at the top of band 0:

| crossing | bandwidth_mhz | phase_margin_deg | damping |
|---|---|---|---|
| slow_cold | 9.14 to 9.51 | 55.78 to 56.45 | 0.641 to 0.659 |
| fast_hot | 9.78 to 10.10 | 59.00 to 59.46 | 0.715 to 0.730 |
| slow devices, fast passives | 9.36 to 10.10 | 58.50 to 59.60 | 0.698 to 0.734 |
| fast devices, slow passives | 9.18 to 9.48 | 55.74 to 56.29 | 0.641 to 0.655 |

The loop bench compares the 100 ps phase step of the transistor loop at N = 16 with the model's, both at the codes that the logic picked around the model (S1):

| figure | limit | typ | slow_hot | fast_cold |
|---|---|---|---|---|
| settling, transistors and model (ns) | | 94.98, 89.17 | 88.77, 91.87 | 84.84, 84.27 |
| overshoot, transistors and model (%) | | 26.09, 23.21 | 24.74, 26.02 | 19.59, 21.11 |
| settling_difference_pct | ≤ 20 | 6.1 | 3.5 | 0.67 |
| overshoot_difference_pct | ≤ 20 | 11.0 | 5.2 | 7.7 |
| lock_flag | 1 | 1 | 1 | 1 |
| static_phase_error_ps (signed mean) | ≤ 30 | 1.77 (1.21) | 1.34 (−0.77) | 4.92 (4.35) |
| power_mw | ≤ 16 (typ) | 0.94 | 0.69 | 1.33 |
| CPU with probes and characterisation (min) | | 27.1 | 25.2 | 28.7 |

Before the model carried the input skew, its overshoot at fast_cold read 23.7% against 19.6% on the transistors, a difference of 20.7% (doc/notes/model-overshoot-fast-cold.md).

## What the model leaves out

The model is noiseless, so it gives no jitter. The pump current is held through a pulse at its value at the pulse's start, and a pulse delivers its current times its width, so the switching edges of the pump are left out. The edges of the reference and feedback enter only as the input skew, read at one control voltage and the pump's design code. At typ the two agree within 1 ps over the first six edges, and from there the model runs 2 to 3 ps toward fb late of the transistor loop through the negative swing (S1), which makes most of the 11% difference in overshoot there. That shift is not yet explained, since the skew deck reads only +0.53 ps at typ. The V-to-I and ring follow the control voltage through one lag, read at 25 mV steps, so a slower second pole or a dependence on the step size is left out. The divider delay is the mean over the ratios at the top of band 0 (about 7 GHz at typ), and the model holds it at every frequency. The rc_cal comparator and the monitor's XOR are ideal apart from their measured offsets.
