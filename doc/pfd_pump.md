# Phase detector and charge pump

## Detector

The phase detector (`analog/pfd.sp`) is a tristate PFD built from two precharged flip-flops and one reset gate. In each flip-flop a node is precharged while the clock is low, and the rising clock edge then pulls nq low through a stacked pair gated by the clock and by that node. Nothing but the node can pull nq up again, and a weak keeper holds it while the clock is low, so a flip-flop stays set until reset whatever its clock does afterwards. The detector's range is therefore ±2π at any feedback duty.

Reset is the AND of both outputs. It empties each node through `rdelay` (14 kΩ times `res_scale`) into the gate capacitance of the stacked device, so the reset pulse moves with the resistor spread more than with the transistor corner. While `en` is low both nodes are held low and both outputs stay low.

## Detector bench

`benches/pfd.cir` drives the detector from buffered clocks with 25 ps edges through 1 kΩ and 10 fF, loads it with the pump and a copy of the loop filter, and reads the pump output current through `Vsense`. It starts with `en` low for 0.5 ns. The pump runs at icp code 12 and rtrim code 20 unless the deck is given other codes:

```
python -m pll.deck benches/pfd.cir --corner typ --param icp_code=8 --param rtrim_code=20
```

The clock sources and the measures of the long offsets and the frequency runs are written by `tools/pfd_cases.py`, which must be run again after a change of those cases. A unit test checks that the deck matches it.

Every long-offset case starts from a cleared detector. The earlier clock rises, the later one follows by the offset, and the reference is high for 2 ns while the feedback is high for 50% or 40.6% of 4 ns (N = 10). In the frequency runs the feedback runs 10% slow (225 MHz) and then 10% fast (275 MHz) against the 250 MHz reference, at 40.6% duty, for one whole beat of ten reference cycles each.

| figure | meaning |
|---|---|
| `reset_up_ps`, `reset_dn_ps` | up and down pulse widths with both edges together, the reset pulse |
| `reset_up_after_enable_ps`, `reset_dn_after_enable_ps` | the same after `en` was low from 20 to 24 ns |
| `ref_ahead_30_ps`, `ref_ahead_2_ps` | up width minus down width with the reference 30 or 2 ps ahead |
| `fb_ahead_30_ps`, `fb_ahead_2_ps` | the same with the feedback 30 or 2 ps ahead (negative) |
| `held_up_v`, `held_dn_v` | highest level of up and dn while `en` is low |
| `skew_up_rise_ps` and the three like it | crossing time of an output minus that of its complement |
| `pfd_power_uw` | detector supply power over the first five cycles |
| `fb_early_<O>_duty<D>_up_ps`, `..._dn_ps` | up and down widths with the feedback early by O ps at a duty of D per mille (500 or 406) |
| `fb_late_<O>_duty<D>_up_ps`, `..._dn_ps` | the same with the feedback late |
| `fb_early_<O>_duty<D>_charge_fc`, `fb_late_..._charge_fc` | net pump charge of that case |
| `fb_slow_charge_fc`, `fb_fast_charge_fc` | mean net pump charge per reference cycle over the beat |

For the offsets O of 1800, 2500 and 3500 ps, the width of the leading output is O plus the reset pulse and the other output is the reset pulse alone. The net charge must take the sign of the reference lead, and the two frequency figures must be positive (feedback slow) and negative (feedback fast).

Results from `benches/pfd.cir` at icp code 12 and rtrim code 20 (schematic, runs in `build/runs/pfd/CORNER`):

| figure | typ | slow_hot | fast_cold |
|---|---|---|---|
| reset pulse, up and down (ps) | 52.0, 53.0 | 66.8, 68.2 | 42.3, 43.3 |
| up minus down, reference 2 ps ahead (ps) | 1.06 | 0.66 | 1.13 |
| up minus down, feedback 2 ps ahead (ps) | −3.10 | −3.56 | −3.14 |
| feedback 3.5 ns early at 40.6% duty, down width (ps) | 3552 | 3566 | 3543 |
| feedback 3.5 ns late at 40.6% duty, up width (ps) | 3546 | 3557 | 3538 |
| mean charge per cycle, feedback 10% slow (fC) | +45.4 | +35.8 | +58.4 |
| mean charge per cycle, feedback 10% fast (fC) | −48.9 | −39.0 | −64.6 |
| largest output skew (ps) | 2.4 | 3.2 | 2.3 |

At the four crossings of `benches/pump_crossings.py` (`build/runs/pump_crossings`) the reset pulse lies between 46.8 and 62.0 ps, the two frequency figures keep their signs (+36.0 to +48.9 fC and −37.5 to −60.1 fC), and the static error without mismatch stays within 2.3 ps, each at the codes that the logic picks there.

## Calibration codes

`pll/codes.py` picks rtrim, band and icp by the rules of the resistor trim, band search and pump trim of the control logic, from counts that it forms out of single transistor runs at the bench's corner (`pll/block_runs.py`). The runs and the counts are these:

| code | run | count |
|---|---|---|
| rtrim | `benches/rc_cal.cir` at each trial code | reference half-periods from the rise of `start` to the first one that sees `done` high, the time divided by 2 ns and rounded up |
| band | the oscillator from V-to-I to the output buffer, loaded by the divide-by-2, at 0.464 of vdd through the filter's third-pole resistor | whole counter steps (output cycles of the divide-by-2) in 32 reference cycles |
| icp | the same in the chosen band at 0.30 and 0.61 of vdd | whole counter steps in 64 reference cycles |

The taps are applied as exact fractions of vdd, so the small offset of the preset amplifier is left out. A code is read once and its count kept, so the neighbours of the band search cost no second run. Where two neighbouring bands lie equally near the target the lower band is kept, as in the resistor trim. An unrounded pump size of exactly 42.5 units rounds to 43 and is held at code 31.

Codes chosen in `benches/pfd_pump.py` at N = 16 (schematic, run S1 (Runs and CPU, Earlier runs), with the pump trim constant of 144):

| corner | rtrim (count) | band (count) | icp (unrounded units) |
|---|---|---|---|
| typ | 20 (83) | 3 (252) | 6 (17.19) |
| slow_hot | 9 (83) | 1 (265) | 7 (18.43) |
| fast_cold | 29 (83) | 4 (255) | 6 (17.32) |

## Detector and pump bench

`benches/pfd_pump.py` is the `pfd_pump` command bench. At its corner it finds the three codes as above, then finds the control voltage that gives 4.0 GHz in the chosen band from the three tap readings and measures the oscillator gain from two runs 25 mV either side of it.

The static phase error is the reference lead at which the net pump charge of a cycle is zero. It is read at 0.20, 0.325 and 0.45 V, without mismatch and with 20 fixed seeds, from three cycles with leads of 0 and ±20 ps into a copy of the loop filter. The copy leaves out the preset switch of the filter, whose leakage is under 2.1 nA at every corner. `static_phase_error_ps` is the largest magnitude of the 63 cases.

For the spur the detector and pump run in lock for seven reference cycles into the filter cell itself, loaded by the V-to-I. The control voltage is the one that gives 4.0 GHz and the feedback trails by the nominal static error at that voltage, interpolated over the three points. The peak amplitude A of the 250 MHz component of vctrl over the last four cycles gives the spur by narrow-band FM:

spur (dBc) = 20·log10(K_VCO·A / (2·f_ref))

with K_VCO in Hz/V and f_ref = 250 MHz. A drift of vctrl is taken off as the line through the values at both ends of the window before A is read.

| figure | meaning |
|---|---|
| `rtrim`, `band`, `icp` | the codes, with `..._cal_fail` set to 1 where the logic would flag the step |
| `vctrl_4ghz_v`, `kvco_ghz_per_v` | the control voltage that gives 4.0 GHz and the gain there |
| `static_phase_error_nominal_ps_vc200` and the two like it | static error without mismatch at each control voltage |
| `static_phase_error_ps` | worst magnitude over the three voltages, nominal and every seed |
| `seeds` | mismatch seeds run (20, threshold sigma 15 mV on a one-fin device) |
| `ripple_uv`, `spur_dbc` | amplitude A and the spur |
| `operating_point_retries` | decks that needed a second solver setting for their operating point |
| `cpu_s` | CPU time of every ngspice run of the bench |

The bench runs two ngspice processes at most. Its results (schematic, run S1 (Runs and CPU, Earlier runs), logs in `build/signoff/pll/spec/pfd_pump`):

| figure | typ | slow_hot | fast_cold |
|---|---|---|---|
| control voltage for 4.0 GHz (V) | 0.337 | 0.277 | 0.341 |
| K_VCO there (GHz/V) | 4.88 | 4.92 | 4.66 |
| static phase error without mismatch, 0.20, 0.325, 0.45 V (ps) | −0.07, −0.63, −1.90 | 0.99, 0.17, −0.13 | 1.52, 1.33, −0.29 |
| static phase error, worst of nominal and 20 seeds (ps) | 9.77 | 6.89 | 10.47 |
| sigma over the seeds (ps) | 3.78 | 3.31 | 4.27 |
| ripple at 250 MHz (µV) | 3.0 | 23.5 | 8.7 |
| reference spur (dBc) | −90.6 | −72.7 | −81.8 |
| reference spur, ring wires doubled (dBc) | −80.0 | −72.6 | −81.2 |
| CPU time (s) | 143 | 127 | 168 |
