# Clock PLL with phase-error monitor, datasheet

The IP is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 8, 10, 12, 14 or 16, which gives 2.0 to 4.0 GHz in 500 MHz steps, for the PHY of a wide stacked-memory interface. A phase-error monitor in the IP flags a static phase error of 70 ps or more and stays quiet at 30 ps or less, so the loop can be checked by built-in self-test. The IP is designed on the ASAP7 FinFET kit at 0.7 V. The analog core is a pre-layout design on predictive models, with no layout drawn or extracted, and the control logic is placed and routed by the stock flow. The control logic `pll_ctrl` runs at the reference rate and calibrates the loop from reset without outside help.

A tristate PFD drives a current-steering charge pump into a passive second-order filter with a third pole. A V-to-I converter feeds a four-stage pseudo-differential ring whose 4-bit MOS-capacitor bank selects one of 16 bands. The output buffer clocks a TSPC divide-by-2, which drives a divide-by-4-to-8 counter. The loop resistor, the pump's bias resistor and a replica RC share one trim code set against the reference period, so the filter zero and the product I_CP·R hold over the ±20% spread of passives. The monitor reads rising edges only, so the 40% feedback duty of odd counter ratios does not bias it.

Every figure in this datasheet comes from the schematic, either directly or through the behavioural model fitted to schematic block runs at the same corner, and each row says which (schematic, model or model estimate). The runs named are:

| run | what was run | commit |
|---|---|---|
| C7 | `.ci/run` in a fresh clone with an empty HOME, which runs `signoff run signoff/pll.toml` whole, on the low-jitter revision (the V-to-I at a mirror ratio of 3.93, the filter and pump scaled by three) | 148bea7 |
| C15 | the same on the present documents, whose detector and pump bench gives the same worst static phase errors as C7 and is read here only for their spread over the seeds | fe04e3b |
| F2, V2 | bench runs of the scaled filter and pump, and of the V-to-I, before the merge (listed in Runs and CPU) | 5e46a26, c9d6226 |
| C5 | the same as C7 before the low-jitter revision | b254637 |
| R1 | `signoff run signoff/pll.toml --release` on the first V-to-I, with the flow of the logic | d7b2992 |
| X1, X2, X3 | `make crossings`, every bench's shortest case at the four crossings (X2 and X3 on the revised blocks) | aa9e029 to b24f40d; the revisions' commits; b254637 |
| params | `python -m pll.params`, the schematic characterisation of each corner for the model's parameter sets | a430285 |
| M2 | operating points of the monitor's first stage held at balance over the 64 trim codes, on the monitor's revision (note on the monitor trim range) | 6f7a8d2 |
| MT6 | the same operating points on the third attempt on the monitor's trim line (note on the monitor trim range) | branch `i14b-montrim` |

## Block diagram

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

| block | function |
|---|---|
| pfd | tristate phase-frequency detector whose flip-flops hold until reset, with a resistor-set reset delay |
| cp | current-steering charge pump with a replica-bias amplifier, 5-bit current trim, trimmed bias resistor and self-test bleed, about 71 µA at the code picked at typ |
| lpf | second-order filter with a third pole (trimmed R, C1 of 12 pF, C2, R3, C3) and a preset buffer to three divider taps |
| v2i | converts the control voltage to the ring current through a degenerated input and a mirror of ratio 3.93, plus a fixed share from a weakly inverted device |
| ring, bandbank | four pseudo-differential stages with one fixed and four binary switched MOS capacitors on each of the eight nodes |
| outbuf | output buffer that drives 20 fF and clocks the divider |
| div2, counter | TSPC divide-by-2, then a synchronous divide-by-4-to-8 counter with Gray-coded state bits |
| lockwin | lock window in which each clock, delayed through a resistor, samples the other in a static flip-flop |
| monitor | toggle flip-flops, XOR, two-pole RC average and a comparator with a signed offset trim, its tail and trim line from a beta multiplier |
| rc_cal | replica of the loop resistor with the same trim, charging 9.75 pF against a comparator at 1 − 1/e of vdd |
| pll_ctrl | sequencer, band search, resistor, pump and monitor trims, lock detection, self-test and register block |

The analog core holds 735 transistors, counted from the cells (730 in run C7, loop bench, before the monitor's trim line gained its gate voltage term).

## Pins

### Analog core

The analog core is the subcircuit `pll_core` in `analog/pll_core.sp`. Control inputs are 0.7 V CMOS levels.

| name | direction | width | function |
|---|---|---|---|
| ref | in | 1 | reference clock, 250 MHz |
| en | in | 1 | phase detector enable, low holds both detector flip-flops reset |
| icp0 to icp4 | in | 5 | pump current code, icp4 the most significant bit |
| rtrim0 to rtrim4 | in | 5 | resistor trim code shared by the pump, filter and rc_cal |
| bleed | in | 1 | high sinks about 2.5% of the pump current from the filter for the self-test |
| preset | in | 1 | high drives the filter to the tap that psel selects |
| psel0, psel1 | in | 2 | preset tap 0, 1 or 2 (0.30, 0.464 and 0.61 of vdd) |
| band0 to band3 | in | 4 | oscillator band, 0 the fastest and 15 the slowest |
| ratio0 to ratio2 | in | 3 | counter ratio code, N = 8 + 2·code |
| cal | in | 1 | monitor cal mode, holds both monitor flip-flops and zeroes the threshold |
| clear | in | 1 | high holds both monitor flip-flops cleared |
| trim0 to trim5 | in | 6 | monitor offset trim, signed about code 32, trim5 the most significant bit |
| start | in | 1 | rc_cal start, low resets the replica capacitor |
| out | out | 1 | output clock, 2.0 to 4.0 GHz into 20 fF |
| fb | out | 1 | feedback clock from the counter |
| state0 to state3 | out | 4 | counter state, one bit changing per divide-by-2 cycle |
| ref_ok, fb_ok | out | 1 each | lock window outputs |
| flag | out | 1 | monitor comparator output |
| done | out | 1 | rc_cal comparator output |
| vin | analog | 1 | pump output and filter input node, for observation |
| vctrl | analog | 1 | oscillator control voltage, for observation |
| vdd, vss | supply | 1 each | 0.7 V supply and ground |

### Control logic

The control logic is the module `pll_ctrl` in `rtl/pll_ctrl.sv`, clocked by the rising edge of the reference. `rst_n` is asserted asynchronously and released through a two-flop synchroniser.

| name | direction | width | function | after reset |
|---|---|---|---|---|
| ref_clk | in | 1 | reference clock, 250 MHz | |
| rst_n | in | 1 | asynchronous reset, active low | |
| fb | in | 1 | feedback clock from the counter | |
| state | in | 4 | counter state, asynchronous to ref_clk | |
| ref_ok, fb_ok | in | 1 each | lock window outputs | |
| flag | in | 1 | monitor comparator | |
| done | in | 1 | rc_cal comparator | |
| reg_addr | in | 4 | register address | |
| reg_wdata | in | 8 | register write data | |
| reg_write | in | 1 | write strobe, sampled on the rising edge of ref_clk | |
| reg_rdata | out | 8 | register read data, registered | 0 |
| en | out | 1 | phase detector enable | 0 |
| preset, psel | out | 1, 2 | filter preset and tap | 1, 1 |
| band | out | 4 | oscillator band | 8 |
| icp | out | 5 | pump current code | 12 |
| rtrim | out | 5 | resistor trim code | 20 |
| bleed | out | 1 | self-test bleed | 0 |
| ratio | out | 3 | counter ratio code | 4 (N = 16) |
| start | out | 1 | rc_cal start | 0 |
| cal, clear, trim | out | 1, 1, 6 | monitor cal mode, flip-flop clear and offset trim | 0, 1, 32 |
| locked | out | 1 | lock flag | 0 |
| cal_fail | out | 1 | a calibration step missed its target | 0 |

## Registers

The register block sits on the reference clock. A write is taken on the rising edge at which `reg_write` is high. Read data is registered, so `reg_rdata` shows the register addressed at the previous rising edge. Addresses 0xb to 0xf read 0.

| address | name | access | reset | fields | function |
|---|---|---|---|---|---|
| 0x0 | control | write | 0x00 | bit 0 restart, bit 1 self-test | bit 0 restarts the whole calibration from the reset step, bit 1 starts the self-test in track, reads 0 |
| 0x1 | status | read, write 1 to clear | 0x04 | bits 7:0, see below | lock, failure, calibration and self-test status |
| 0x2 | fail | read | 0x00 | bit 0 resistor, bit 1 band, bit 2 pump, bit 3 monitor | cause of `cal_fail` |
| 0x3 | band | read, write | 0x08 | bits 3:0 | band code |
| 0x4 | icp | read, write | 0x0c | bits 4:0 | pump current code |
| 0x5 | rtrim | read, write | 0x14 | bits 4:0 | resistor trim code |
| 0x6 | trim | read, write | 0x20 | bits 5:0 | monitor trim code |
| 0x7 | ratio | read, write | 0x04 | bits 2:0 | ratio code, legal values 0 to 4 |
| 0x8 | count_low | read | 0x00 | bits 7:0 | low byte of the last window count, and stores the high bits for count_high |
| 0x9 | count_high | read | 0x00 | bits 3:0 | bits 11:8 of the count taken with the last read of count_low |
| 0xa | sequence | read | 0x00 | bits 3:0 | sequencer step, see Start-up and calibration |

| status bit | name | access | meaning |
|---|---|---|---|
| 0 | locked | read | copy of the `locked` output |
| 1 | cal_fail | read | copy of the `cal_fail` output |
| 2 | calibrating | read | a calibration step is running, so the code registers refuse writes |
| 3 | selftest_done | read, write 1 to clear | a self-test has finished since the last clear |
| 4 | selftest_flag | read | monitor flag read at the end of the last self-test's bleed phase |
| 5 | ratio_refused | read, write 1 to clear | an illegal ratio code was written |
| 6 | write_refused | read, write 1 to clear | a code write or self-test request was refused |
| 7 | relocked | read, write 1 to clear | a relock has run since the last clear |

A write to band, icp, rtrim or trim takes effect at once in track or in the failed state and is kept until the next calibration. In track a band or icp write can lead to a relock that replaces it. A legal ratio code written after the reset step clears the band and pump failures, clears the monitor and starts a relock at the new ratio. A ratio code above 4 is refused and sets `ratio_refused`.

## Operating conditions

| parameter | condition |
|---|---|
| supply vdd | 0.7 V ±5% (0.665 to 0.735 V) |
| temperature | −40 to 125 °C |
| reference | 250 MHz |
| feedback ratio | N = 8, 10, 12, 14 or 16 |
| output load | 20 fF |
| resistors and capacitors | ideal elements with ±20% spread over corners |
| wire load | 0.15 fF on a local net, 0.5 fF on a net between blocks |
| mismatch | threshold offset of 15 mV sigma on a one-fin 20 nm device, scaled by √(20 nm/(nfin·L)) |
| control window | 0.20 to 0.45 V |

Signoff runs every bench at the three corners of `signoff/pll.limits.toml`. Every ideal resistor is multiplied by res_scale and every ideal capacitor, wire loads included, by cap_scale. ring_wire_factor multiplies the wire loads of the ring and band bank alone, and is set to 2.0 in a second run of the oscillator, detector and pump, and model benches.

| corner | process | vdd (V) | temperature (°C) | res_scale | cap_scale | ring_wire_factor | what it covers |
|---|---|---|---|---|---|---|---|
| typ | tt | 0.70 | 25 | 1.0 | 1.0 | 1.0 (2.0) | nominal design point |
| slow_hot | ss | 0.665 | 125 | 1.2 | 1.2 | 1.0 (2.0) | slow devices, low supply, hot, large passives |
| fast_cold | ff | 0.735 | −40 | 0.8 | 0.8 | 1.0 (2.0) | fast devices, high supply, cold, small passives |

The crossings of these ranges (slow and cold, fast and hot at 0.665 V, slow devices with fast passives, fast devices with slow passives) were run once outside signoff. Their misses are listed under Known limitations.

## Start-up and calibration

After the release of `rst_n` the logic calibrates the loop and locks without outside help. The resistor trim and the monitor trim start with the reset step and run beside band search and pump trim. The sequence register reads the step's code.

| code | step | action | budget | time at typ, N = 16 |
|---|---|---|---|---|
| 0 | reset | preset the filter to the middle tap, detector off, band 8, icp 12, rtrim 20, monitor trim 32, monitor cleared | 8 cycles | 8 cycles (32 ns) |
| 0 to 3 | resistor trim | successive approximation of rtrim on the rc_cal count against 83 half-periods (166 ns) | 1.0 µs | about 1.3 µs |
| 0 to 3 | monitor trim | cal mode, scans of the signed trim up and down for the trip at zero error, centre kept, cal left, monitor cleared | in parallel | about 1.1 µs |
| 1 | band search | successive approximation of band at the middle tap, then both neighbours counted, 32 cycles a count against 16·N | 0.96 µs | about 1.0 µs |
| 2 | pump trim | 64 cycles counted at the low and at the high tap, icp = round(144·N/Δ) − 11 | 0.58 µs | about 0.6 µs |
| 3 | wait for trims | both trims finished and the middle tap settled for 8 cycles | | |
| 4 | acquire | preset released, detector enabled, lock after 16 good cycles of the lock window, monitor cleared | 0.3 µs | about 0.2 µs |
| 5 | track | loss of lock after 4 misses in 16 cycles or a count more than 2 steps from 16·N, then relock | | |
| 6 | self-test | see Self-test | | |
| 7 | relock | detector off, monitor cleared, middle tap for 8 cycles, then band search, pump trim and acquire again | | |
| 8 | failed | filter at the middle tap, detector off, `cal_fail` high, cause in the fail register | | |

The budgets are those of the architecture, 1.9 µs in all against the specification's 3 µs. The step times come from the logic bench at the typ parameter set, N = 16 (RTL closed around the model). The resistor trim takes longer than its budget, but band search and pump trim take longer still, so it does not lengthen the lock time. The step times were read on the parameter sets of commit 88bfc01, on the first V-to-I, and have not been read again on the present sets. In run C7 the cold start of `pll_ctrl` around the model locks 1.738 to 1.946 µs after the release of `rst_n` over the five ratios and three corners, and 1.850 µs at typ, N = 16.

A calibration step that misses its target sets `cal_fail` and ends in the failed state: a resistor trim whose final count is more than 4 half-periods from the target, a band search whose best count is more than 8% from the target, an unrounded pump size below 10.5 or above 42.5 trim units or no rise between the taps, or a monitor scan without a change. A restart through the control register or a legal ratio write leads out of the failed state. An acquisition that has not locked after 512 cycles starts a relock.

The band and pump codes are held in track and do not follow temperature. A change of temperature after calibration moves the control voltage for the same output frequency, and a change across the whole range at slow or fast devices takes it out of the control window, after which the logic relocks on the loss of lock.

The codes that `pll_ctrl` picked in the cold starts of run C7 (model, with its counts taken on the fitted oscillator) are:

| corner | rtrim | monitor trim | band at N = 8, 10, 12, 14, 16 | icp at N = 8, 10, 12, 14, 16 |
|---|---|---|---|---|
| typ | 20 | 32 | 13, 9, 6, 4, 2 | 8, 9, 9, 10, 9 |
| slow_hot | 9 | 33 | 11, 7, 4, 2, 0 | 8, 9, 9, 10, 9 |
| fast_cold | 29 | 32 | 14, 10, 7, 5, 3 | 8, 8, 9, 10, 9 |

The detector and pump bench, which counts the transistor oscillator, picks the same bands and icp codes at N = 16 at every corner (20.39, 20.39 and 20.21 trim units, run C7). Before the low-jitter revision the model picked icp 10 at typ and slow_hot (C5).

## Self-test

A write of 0x02 to the control register in track starts the self-test. A request out of lock is refused and sets `write_refused`. The bleed sinks a share of the pump current from the filter, so the loop settles with a static offset of about 100 ps, which the monitor must flag.

| phase | length | action |
|---|---|---|
| bleed | 128 cycles (512 ns) | `bleed` high, loss of lock masked, lock flag held |
| read | end of the bleed phase | the synchronised monitor flag is stored in `selftest_flag` |
| recovery | 32 cycles (128 ns) | `bleed` low, loss of lock still masked, the lock detector's miss history emptied |
| clear | 4 cycles (16 ns) | tracking resumes with a new count window, `selftest_done` is set and the monitor is held cleared |

The self-test passes when `selftest_done` and `selftest_flag` both read 1. The `selftest` bench of run C7 runs it in the closed loop at N = 10 and 14 at typ in two runs. The settling run holds the schematic pfd, cp, lpf, lockwin and monitor with an oscillator and divider fitted to the same bench's characterisation and `pll_ctrl` co-simulated. A bench wrapper places the unchanged logic in track at the codes that it picked around the model, which stands for the end of its own cold start, and writes the request. The second run takes the filter and monitor nodes at the end of the bleed into ten cycles of the whole 730-transistor core with the bleed on.

| figure (run C7, typ) | N = 10 | N = 14 | run |
|---|---|---|---|
| codes: band, icp, rtrim, monitor trim | 9, 9, 20, 32 | 4, 10, 20, 32 | characterisation |
| phase error before the bleed (ps) | 0.51 | 0.42 | settling |
| monitor flag before the bleed | low | low | settling |
| phase offset under the bleed, last 16 cycles (ps) | 100.04 | 99.95 | settling |
| monitor reading there (ps) | 99.59 | 99.49 | settling |
| `selftest_flag`, `selftest_done` | 1, 1 | 1, 1 | settling |
| lock lost | no | no | settling |
| phase offset under the bleed (ps) | 102.2 | 94.2 | transistors |
| monitor reading and flag at the end (ps) | 98.35, high | 93.42, high | transistors |

The transistor run's offset at N = 14 spans 4.0 ps from its smallest to its largest compared edge. Its monitor reads below the offset because its flip-flops are cleared at the start, which holds the XOR low until the first compared edge.

## Electrical characteristics

Min and max are taken over the corners typ, slow_hot and fast_cold, and over N = 8 to 16 where a row is judged at every ratio. Typ is the typ corner, given as a range over N where the row has one. Every row of the specification is met in run C7. The misses of budgets are listed under Known limitations.

| parameter | condition | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| lowest output frequency | band 15, vctrl 0.20 V | 1.487 | 1.617 | 1.634 | GHz | schematic | C7 |
| highest output frequency | band 0, vctrl 0.45 V | 4.677 | 5.476 | 6.016 | GHz | schematic | C7 |
| bands | band bank codes 0 to 15 | | 16 | | | schematic | C7 |
| adjacent-band overlap | worst pair, as a share of the wider band's span | 48.2 | 55.5 | 62.1 | % | schematic | C7 |
| tuning ratio of a band | highest over lowest frequency of each band, budget 1.25 to 1.35 | 1.266 | 1.275 to 1.312 | 1.324 |  | schematic | C7 |
| ratios missed by the dividers | N = 8 to 16, oscillator at its highest frequency | 0 | 0 | 0 | ratios | schematic | C7 |
| control voltage for 4.0 GHz | N = 16, band picked by the logic | 0.286 | 0.320 | 0.346 | V | schematic | C7 |
| K_VCO at 4.0 GHz | runs 25 mV either side of the control voltage for 4.0 GHz | 3.97 | 4.12 | 4.36 | GHz/V | schematic | C7 |
| K_VCO at 4.0 GHz | open-loop probes of the whole core at 0.30 and 0.35 V | 3.99 | 4.12 | 4.26 | GHz/V | schematic | C7 |
| loop bandwidth | open-loop unity gain of the sampled loop after pump trim | 9.13 | 9.13 to 9.46 | 9.60 | MHz | model | C7 |
| phase margin | sampled loop after pump trim | 56.46 | 56.46 to 57.02 | 57.32 | ° | model | C7 |
| damping | sampled loop after pump trim | 0.654 | 0.654 to 0.669 | 0.677 |  | model | C7 |
| lock time from reset | release of `rst_n` to the lock flag, `pll_ctrl` RTL around the model | 1.738 | 1.846 to 1.878 | 1.946 | µs | model | C7 |
| frequency step settling | +0.1% reference step in lock, N = 16, to within 2% of the step | 115.9 | 119.9 | 119.9 | ns | model | C7 |
| lock on transistors | N = 16, from a 100 ps phase error, reference cycle of the lock flag | 17.5 | 17.5 | 18.5 | cycles | schematic | C7 |
| settling agreement | 100 ps phase step at N = 16, model against transistors | 1.54 | 1.54 | 11.50 | % | model and schematic | C7 |
| overshoot agreement | the same step | 2.18 | 4.68 | 11.96 | % | model and schematic | C7 |
| jitter | 4.0 GHz, integrated 100 kHz to 125 MHz | 1.80 | 2.24 | 2.88 | ps rms | model estimate | C7 |
| reference spur | 4.0 GHz, in lock | −81.2 | −76.3 | −74.2 | dBc | schematic | C7 |
| reference spur at 125 MHz offset | 4.0 GHz, in lock, the counter's alternation | −71.1 | −71.0 | −68.9 | dBc | schematic | C7 |
| fitted damping, transistors | 100 ps phase step at N = 16, see the README | 0.598 | 0.607 | 0.607 | | schematic | C7 |
| fitted damping, model | the same step | 0.621 | 0.621 | 0.631 | | model | C7 |
| jitter figure of merit | 10·log10(σ²·P/1 mW) at typ, 4.0 GHz | | −232.3 | | dB | model estimate and schematic | C7 |
| static phase error, loop | transistor loop at N = 16, before any trim, last 8 compared edges | 1.42 | 2.36 | 4.24 | ps | schematic | C7 |
| static phase error with mismatch, worst of the 20 seeds run | detector and pump at vctrl 0.20, 0.325 and 0.45 V, nominal and 20 seeds, not a bound; σ over the 60 seeded cases 2.27, 2.52 and 2.33 ps at typ, slow_hot and fast_cold (C15) | 5.59 | 5.70 | 6.82 | ps | schematic | C7 |
| output duty | 4.0 GHz at the buffer | 50.62 | 50.80 | 50.85 | % | schematic | C7 |
| analog power | in lock at 4.0 GHz | 0.91 | 1.18 | 1.59 | mW | schematic | C7 |
| monitor trip | after offset trim, nominal devices, fb late and early | 49.57 | 50.73 to 51.20 | 52.15 | ps | schematic | C7 |
| monitor trip | after offset trim, nominal and 5 seeds | 46.12 | 47.25 to 53.86 | 55.43 | ps | schematic | C7 |
| monitor false flags | 0, 20 and 30 ps, fb duty 40 to 60%, fb early and late, nominal and 5 seeds | 0 | 0 | 0 | cases | schematic | C7 |
| monitor missed flags | 70 and 100 ps, the same duties, directions and seeds | 0 | 0 | 0 | cases | schematic | C7 |
| bleed share | of the pump down current, nominal devices | 2.46 | 2.50 | 2.56 | % | schematic | F2 |
| self-test offset | N = 10 and 14 under the bleed, settling run | | 99.95 to 100.04 | | ps | schematic, fitted oscillator | C7 |
| self-test offset | N = 10 and 14 under the bleed, ten cycles of the whole core | | 94.2 to 102.2 | | ps | schematic | C7 |
| self-test false flags | N = 10 and 14, monitor flag before the bleed | | 0 of 2 | | runs | schematic, fitted oscillator | C7 |
| self-test missed flags | N = 10 and 14, `selftest_flag` and the transistor run's flag | | 0 of 2 | | runs | schematic | C7 |
| pump current | icp code 12 at the rtrim code picked | 69.1 | 81.0 | 91.9 | µA | schematic | F2 |
| pump trim top | icp code 31 against code 12, budget 1.8 | 1.723 | 1.781 | 1.790 | ratio | schematic | F2 |
| pump trim bottom | icp code 0 against code 12, budget 0.5 | 0.490 | 0.490 | 0.503 | ratio | schematic | F2 |
| loop resistor | at rtrim code 20 at every corner (the logic picks 9 at slow_hot, 20 at typ, 29 at fast_cold) | 2.19 | 2.74 | 3.30 | kΩ | schematic | F2 |
| filter trim range | rtrim codes 0 and 31 against code 20 at every corner, budget 0.55 to 1.8 | | 0.556 to 1.786 | | ratio | schematic | F2 |
| rc_cal reach, low end | code 0 with R·C at 1.5 of nominal, margin to the count target | 13.67 | 14.89 | 15.22 | % | schematic | C7 |
| rc_cal reach, high end | code 31 with R·C at 0.6 of nominal, margin to the count target | 5.12 | 6.61 | 6.95 | % | schematic | C7 |
| monitor trim step | mean over the 64 codes, nominal devices, budget about 0.7 mV | 0.669 | 0.669 | 0.697 | mV | schematic | MT6 |
| monitor trim step | largest step within 4 codes of the kept code, nominal and 5 seeds | | 0.62 to 0.81 | 0.88 | mV | schematic | C7 |
| monitor trim range | nominal devices, budget ±20 mV | −21.4 to +20.8 | −21.4 to +20.8 | −22.3 to +21.6 | mV | schematic | MT6 |

The two K_VCO rows measure different spans. The detector and pump bench reads the gain 25 mV either side of the 4.0 GHz point, while the loop bench's probes stay at 0.30 and 0.35 V. The jitter estimate is made at the codes picked at N = 16 (band 2, icp 9, rtrim 20 at typ). It is built from .noise of the V-to-I, filter resistors, pump and detector input stages at their operating points in lock, of each divider and buffer stage at its crossing, and from the ring's impulse sensitivity function, each shaped by the sampled loop.

| jitter source (run C7) | typ (ps rms) | slow_hot (ps rms) | fast_cold (ps rms) | budget line at typ (ps) |
|---|---|---|---|---|
| V-to-I | 1.71 | 2.17 | 1.38 | 1.2 |
| ring | 1.09 | 1.43 | 0.85 | 1.0 |
| R3 | 0.75 | 1.01 | 0.56 | 1.0 with R |
| R | 0.48 | 0.54 | 0.45 | |
| pump | 0.26 | 0.25 | 0.31 | 0.5 with the detector |
| dividers | 0.18 | 0.34 | 0.10 | 0.3 with the buffer |
| detector input stages | 0.06 | 0.08 | 0.05 | |
| output buffer | 0.06 | 0.10 | 0.04 | |
| total | 2.24 | 2.88 | 1.80 | |

### Doubled ring wires

With the wire loads of the ring and band bank doubled (ring_wire_factor = 2.0), the rows that the specification asks again read as follows in run C7. At N = 16 the model picks band and icp 2 and 10 at typ, 0 and 10 at slow_hot, 3 and 9 at fast_cold, and the detector and pump bench 2 and 10, 0 and 10, 3 and 9. The spur is the worse of nominal devices and the worst mismatch seed.

| parameter | typ | slow_hot | fast_cold | unit | source |
|---|---|---|---|---|---|
| lowest output frequency | 1.606 | 1.472 | 1.628 | GHz | schematic |
| highest output frequency | 5.383 | 4.566 | 5.950 | GHz | schematic |
| adjacent-band overlap, worst pair | 56.2 | 63.0 | 48.7 | % | schematic |
| loop bandwidth, N = 8 to 16 | 9.21 to 9.39 | 8.97 to 9.31 | 9.18 to 9.49 | MHz | model |
| phase margin, N = 8 to 16 | 56.59 to 56.91 | 56.09 to 56.72 | 56.59 to 57.12 | ° | model |
| reference spur at 4.0 GHz | −73.5 | −75.5 | −80.1 | dBc | schematic |
| K_VCO at 4.0 GHz, N = 16 | 4.04 | 4.23 | 3.94 | GHz/V | model |
| control voltage for 4.0 GHz, N = 16 | 0.335 | 0.308 | 0.355 | V | model |

## Plots

![tuning of the 16 bands](plots/tuning.png)

The tuning plot draws each band's frequency at the seven control voltages that the model reads, as measured on the schematic by run params at the three corners, whose analog circuits C7 uses unchanged.

![lock transient at typ](plots/lock_typ.png)

The lock transient is drawn by `tools/plot_lock.py` from the typ loop run of I1 (schematic), whose figures equal those of C7 at typ, with the phase error, the control voltage and the co-simulated lock flag over 40 reference cycles.

![phase noise by source at typ](plots/phase_noise_typ.png)

The phase noise by source is drawn by `make noise-plot` from the typ model run of I1 (model estimate), whose figures equal those of C7 at typ.

## Logic implementation

`pll_ctrl` is placed and routed by the kit's stock OpenROAD flow on the ASAP7 standard cells, synthesised at the slow library corner and repaired and timed at the slow and fast corners together with a 5% derate early and late. The reference is constrained at 4000 ps and the feedback at 1000 ps, and the two are asynchronous. `doc/flow.md` gives the constraints and the flow's settings.

| figure | value | run |
|---|---|---|
| violations after detailed routing | 0 | R1, C7 |
| setup slack, worse of slow and fast | 0.279 ns | R1, C7 |
| hold slack, worse of slow and fast | 0.023 ns | R1, C7 |
| derate that the flow timed with | 5 % | R1, C7 |
| setup slack at slow, fast | 279.2, 290.5 ps | `make flow` |
| hold slack at slow, fast | 47.5, 22.7 ps | `make flow` |
| cells without fill | 4049, of which 322 flip-flops | `make flow` |
| core area, utilisation | 1130 µm², 39.3% | `make flow` |

The runs time the routed block on the flow's own extraction. The `make flow` figures come from `build/runs/flow/main`.

![routed pll_ctrl](plots/pll_ctrl_routed.png)

The picture is drawn by `tools/plot_routed.py` from the routed GDS of `build/runs/flow/main`.

## Known limitations

The analog blocks have no layout, so every analog figure is pre-layout and no row is judged on an extracted netlist. The items below are open in `signoff/pending`. A trial is a run of a proposed circuit on a private copy of the tree, and no trial circuit is in the design that this datasheet describes.

| item | figure | budget or limit | best figure in a trial | source | run |
|---|---|---|---|---|---|
| jitter budget, V-to-I and ring lines | 1.71 and 1.09 ps at typ | 1.2 and 1.0 ps | V-to-I 1.43 ps at a mirror ratio of 2.75 | model estimate | C7, V2 |
| pump trim top | 1.723 times nominal at code 31 at slow_hot | 1.8 | 1.805 (attempt 3, on the first pump) | schematic | F2 |
| spur of the pump bench against the loop's transistor run | 8 to 17 dB apart | 3 dB | | schematic | P2 |
| fitted damping of the transistor loop at typ | 0.607 | 0.62 to 0.68 | | schematic | C7 |
| phase margin with doubled ring wires at slow_hot | 56.09° | the first loop's 56.45° (56.30° with doubled wires) | | model | C7 |
| monitor trim range at the slow_cold crossing | −20.7 to +20.2 mV from operating points, with the `monitor` bench's seeds not yet run on this trim line | ±20 mV | | schematic | MT6 |
| overshoot agreement at the fast_hot crossing | 23.2% | 20% | | model and schematic | X3 |
| monitor bench CPU | 1037 CPU-seconds at fast_cold | 892, the first cell's | | | C5 |
| CI time | 4783 s of CI wall time, 361.0 CPU-minutes of rows | about 30 minutes, 180 CPU-minutes with the faults | | | C7 |

Each trial trades against another figure, which Open items gives: the third pump attempt, for one, meets the trim top but breaks the transistor loop's agreement with its model at typ (24.8% against 20%). The V-to-I gives most of the jitter, through the channel noise of its mirror's diode device and its output device. The crossings have not been run again on the V-to-I, filter and pump of the low-jitter revision.
