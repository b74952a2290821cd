# Control logic

The control logic, `pll_ctrl`, is synthesisable SystemVerilog in `rtl/`, clocked by the rising edge of the reference. It resets the loop, trims the resistors, searches the band, trims the pump current and the monitor offset, acquires and watches lock, runs the self-test and holds a small register block. A counter in the feedback domain and the divider's state bits give the frequency counts.

| module | file | function |
|---|---|---|
| pll_ctrl | `rtl/pll_ctrl.sv` | sequencer, band search, pump trim, tracking, self-test, registers |
| freq_count | `rtl/freq_count.sv` | feedback counter, synchronisers and window counts |
| rtrim_cal | `rtl/rtrim_cal.sv` | resistor trim on the rc_cal count |
| monitor_cal | `rtl/monitor_cal.sv` | monitor offset trim in cal mode |
| lock_detect | `rtl/lock_detect.sv` | lock and loss of lock from the lock window |

`rst_n` is asserted asynchronously and released through a two-flop synchroniser on the reference. The outputs after reset are: `en` low, `preset` high on tap 1, band 8, icp 12, rtrim 20, monitor trim 32, ratio code 4 (N = 16), `start` low, `cal` low, `clear` high, `bleed`, `locked` and `cal_fail` low, and `reg_rdata` zero.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | reference clock, 250 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | feedback clock from the counter |
| state | in | 4 | counter state, asynchronous to ref_clk |
| ref_ok, fb_ok | in | 1 each | lock window outputs |
| flag | in | 1 | monitor comparator |
| done | in | 1 | rc_cal comparator |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 8 | register write data |
| reg_write | in | 1 | write strobe, sampled on ref_clk |
| reg_rdata | out | 8 | register read data |
| en | out | 1 | phase detector enable |
| preset, psel | out | 1, 2 | filter preset and tap (0.30, 0.464 and 0.61 of vdd) |
| band | out | 4 | oscillator band, 0 fastest |
| icp | out | 5 | pump current code |
| rtrim | out | 5 | resistor trim code |
| bleed | out | 1 | self-test bleed |
| ratio | out | 3 | counter ratio code, N = 8 + 2·code |
| start | out | 1 | rc_cal start, low resets the replica |
| cal, clear, trim | out | 1, 1, 6 | monitor mode, flip-flop clear and offset trim |
| locked | out | 1 | lock flag |
| cal_fail | out | 1 | a calibration step missed its target |

## Counter state

The counter steps once per output cycle of the divide-by-2. At ratio r (4 to 8) its four state bits run through a cycle of 2r codes that spans two feedback periods, and every step changes exactly one bit, the wrap included. For position k of the cycle (0 to 2r − 1), with the Gray code G(i) = i xor (i >> 1):

| bits | k < r | k ≥ r |
|---|---|---|
| state[3] | 0 | 1 |
| state[2:0] | G(k) | G(2r − 1 − k) |

The feedback clock rises on the steps into k = 0 and k = r, where only state[3] changes. A read of the four bits at any moment is therefore one of two neighbouring positions, and state[3] tells which of the two feedback periods the read falls in, so a feedback count synchronised through the routed clock tree can be corrected to agree with it (R9).

## Frequency counts

Counts are taken in counter steps (output cycles of the divide-by-2): the feedback count times r plus the change of position read from the state bits at each end of the window. Over 32 reference cycles the target at ratio N is 16·N counts, and over 64 cycles 32·N.

The feedback count is a 10-bit counter clocked by `fb` and kept in Gray code, so a reference-domain read through two flip-flops returns one of two consecutive values. The state bits pass through their own two flip-flops, taken on the same reference edge. On each falling edge of `fb` the feedback domain also stores the parity of its count against state[3]. This bit is constant, because state[3] toggles on every feedback rise, and it crosses as a static level.

A read whose count parity disagrees with state[3] has caught a feedback edge in flight (R9). When the position within the feedback period is in its first half, the count is raised by one, because the state has already wrapped and the routed feedback clock has not yet reached the counter. In the second half it is lowered by one, which covers a clock tree that arrives early. The correction holds while the skew between `fb` and the state bits stays under half a feedback period. A window count above 4095 reads as 4095.

## Sequence

| step | action | time |
|---|---|---|
| reset | preset vctrl to the middle tap, phase detector held off, band 8, nominal trims, monitor cleared | 8 cycles |
| resistor trim | successive approximation of rtrim on the rc_cal count, in parallel with band search | about 1.3 µs |
| band search | successive approximation of band at the middle tap, then both neighbours compared, 32 cycles a count | about 1.0 µs |
| pump trim | counts at the low and high taps, 64 cycles each, icp from the difference | about 0.6 µs |
| monitor trim | cal mode, scan of the signed trim for the trip point at zero error, leave cal mode, clear | about 1.1 µs, in parallel |
| acquire | release preset, enable the phase detector, lock after 16 good cycles, then clear the monitor | about 0.2 µs |
| track | loss of lock after 4 misses in 16 cycles or a count error, then relock from band search | |
| self-test | bleed on with loss of lock masked and the lock flag held, monitor read, bleed off, monitor cleared | |

The resistor and monitor trims start with the reset step. After pump trim the preset returns to the middle tap, and acquisition waits until both trims have finished and the tap has settled for 8 cycles. In the logic bench on the model's parameter sets (RTL and model, not transistors), a cold start at N = 16 with the typ set locks 1.84 µs after the release of `rst_n`, and the longest over the five ratios and three corner sets is 1.93 µs. The times in the table come from the typ run at N = 16.

### Resistor trim

The logic holds `start` low for 4 cycles to discharge the replica, raises it, and counts reference half-periods until `done` is seen high. `done` is sampled on both edges of the reference and synchronised, and the count is corrected for the synchroniser delay. A replica that has not finished after 127 cycles reads as 255 half-periods. The target is 83 half-periods (166 ns, the replica's time at code 20 at the typical corner). Successive approximation runs from the most significant bit of rtrim: a trial bit is kept when its count does not exceed the target, because a higher code means a larger resistor and a longer time. The code found and the code above it are then compared, and the one whose count lies nearer the target is kept (the lower on a tie). A final count more than 4 half-periods from the target sets `cal_fail` (R1).

### Band search

With the preset on the middle tap, successive approximation runs from the most significant bit of band: a trial bit is kept while the count still reaches the target 16·N, because a higher band is slower. The band found and both its neighbours are counted again and the nearest to the target is kept, the lower band on a tie. A best count more than 8% from the target sets `cal_fail` (R8).

### Pump trim

In the chosen band the logic counts 64 cycles at the low tap and 64 at the high tap, each after the preset has settled for 8 cycles. With Δ the difference of the two counts, the pump's size in units of its trim is u = 144·N/Δ, rounded to the nearest integer, and icp = u − 11. The constant keeps I_CP·K_VCO at 24.3 µA × 4 GHz/V at 4.0 GHz, scaled with N, which puts the damping of the sampled loop near 0.67 (see the note on the model's damping). The reference current and the taps are both fractions of vdd, so the supply cancels. An unrounded u below 10.5 or above 42.5 sets `cal_fail`.

### Monitor trim

In cal mode, with `clear` held while `cal` changes (R5), code 0 is applied together with `cal` and held for 16 cycles so that the averaging filter can discharge, and the logic then scans the signed trim upward from code 0 until the flag rises (code F), then downward from code 63 until it falls (code Q). Each code is held for 4 cycles before the flag is read. The kept code is (F + Q + 1) / 2, rounded down, so the trim sits at the centre of the comparator's transition. A scan that ends without a change sets `cal_fail`, and so does a flag already high at code 0 on the upward scan or already low at code 63 on the downward scan. After a failure the trim returns to code 32.

## Acquire and track

The lock detector is held in reset while the loop is calibrated, and released when the preset is released and the phase detector enabled. Lock is declared when the detector reports 16 good cycles. An acquisition that has not locked after 512 cycles starts a relock.

In track the logic counts back-to-back windows of 32 cycles. A count error is a count more than 2 steps from 16·N, which is well above the one step that a read on the wrap can move a count and below the r steps of a lost feedback period. Loss of lock from the detector or a count error starts a relock. A relock clears the monitor, holds the phase detector off, presets the filter to the middle tap for 8 cycles, and then runs band search, pump trim and acquisition again. The resistor and monitor trims are not repeated. The relock is flagged in the status register.

## Self-test

A write of 1 to bit 1 of the control register in lock starts the self-test. It is refused elsewhere.

| phase | length | action |
|---|---|---|
| bleed | 128 cycles | `bleed` high, loss of lock masked, lock flag held |
| read | at the end of the bleed phase | the synchronised monitor flag is stored in the status register |
| recovery | 32 cycles | `bleed` low, loss of lock still masked |
| clear | 4 cycles | the monitor is cleared, tracking resumes with a new count window |

Loss of lock is masked by feeding the lock detector good cycles and by ignoring it in the sequencer. The detector therefore ends the recovery phase with an empty miss history, as R11 requires. The self-test result is read from the status register (`selftest_done` and `selftest_flag`). At 100 ps of offset the monitor is expected to flag.

## Registers

The register block sits on the reference clock. A write is taken on the rising edge at which `reg_write` is high. Read data is registered, so `reg_rdata` shows the register addressed at the previous rising edge. Reading `count_low` also stores the upper four bits of the count, which `count_high` returns, so the two reads give one coherent count.

| address | name | access | content |
|---|---|---|---|
| 0x0 | control | write | bit 0 restart the whole calibration from the reset step, bit 1 start the self-test; reads 0 |
| 0x1 | status | read, write 1 to clear | see below |
| 0x2 | fail | read | cause of `cal_fail`: bit 0 resistor trim, bit 1 band search, bit 2 pump trim, bit 3 monitor trim |
| 0x3 | band | read, write | band code, bits 3:0 |
| 0x4 | icp | read, write | pump current code, bits 4:0 |
| 0x5 | rtrim | read, write | resistor trim code, bits 4:0 |
| 0x6 | trim | read, write | monitor trim code, bits 5:0 |
| 0x7 | ratio | read, write | ratio code, bits 2:0, legal values 0 to 4 |
| 0x8 | count_low | read | bits 7:0 of the last window count |
| 0x9 | count_high | read | bits 11:8 of the count taken with the last read of count_low |
| 0xa | sequence | read | sequencer step: 0 reset, 1 band search, 2 pump trim, 3 wait for trims, 4 acquire, 5 track, 6 self-test, 7 relock, 8 failed |

| status bit | name | meaning |
|---|---|---|
| 0 | locked | copy of the `locked` output |
| 1 | cal_fail | copy of the `cal_fail` output |
| 2 | calibrating | a calibration step is running, so the code registers refuse writes |
| 3 | selftest_done | a self-test has finished since the last clear (write 1 to clear) |
| 4 | selftest_flag | monitor flag read at the end of the last self-test's bleed phase |
| 5 | ratio_refused | an illegal ratio code was written (write 1 to clear) |
| 6 | write_refused | a code write or self-test request was refused (write 1 to clear) |
| 7 | relocked | a relock has run since the last clear (write 1 to clear) |

A write to the band, icp, rtrim or trim register takes effect at once in track or in the failed state. It is kept until the next calibration, and in track a band or icp write can lead to a relock that replaces it. A legal ratio code written during the reset step only sets the ratio. Written at any later time, it clears the band and pump failures, clears the monitor and starts a relock at the new ratio.

## Bad inputs

Every input that the sequencer cannot use is refused or ends in the failed state, from which a restart or a legal ratio write leads out.

| input | result |
|---|---|
| ratio code 5 to 7, or any write data above 4 | refused, ratio unchanged, `ratio_refused` set |
| write to band, icp, rtrim or trim while calibrating or in self-test | refused, `write_refused` set |
| self-test request out of lock | refused, `write_refused` set |
| band search best count more than 8% from the target | band failure, failed state |
| pump gain out of its range (u below 10.5 or above 42.5, or no rise between the taps) | pump failure, failed state |
| resistor trim final count more than 4 half-periods from the target | resistor failure, failed state before acquisition |
| monitor scan without a change | monitor failure, failed state before acquisition |
| rc_cal `done` never rising | resistor failure after the 127-cycle limit of each count |
| no lock 512 cycles into acquisition | relock |

In the failed state the filter is preset to the middle tap, the phase detector is held off and `cal_fail` is high. The fail register names the cause.

## Rules

- The calibration failure is judged from the count error left at the final code, never from a search that ends on an end code (R1).
- The band-search failure limit of 8% lies above half the largest band step (14% at most) plus the count resolution, and inside the reach of one band across the control window (R8).
- A feedback count read on the wrap of the counter is corrected with state[3] (R9).
- While the bleed is on, loss of lock is masked and the lock flag held (R4). After the bleed is switched off, loss of lock stays masked for 32 cycles and the miss history is cleared before it is unmasked (R11).
- `clear` is released on a falling reference edge and reapplied after every lock, relock, ratio change and exit from cal mode, and `cal` changes only while `clear` is held (R5).
- An illegal ratio code, or a write to a trim or band register while calibration runs, is refused and flagged in the status register. No input leaves the sequencer without a way out.

## Lock detector

The lock detector (`rtl/lock_detect.sv`) samples `ref_ok` and `fb_ok` on each falling edge of the reference, half a period after the edges that the window compares. Lock is declared after 16 consecutive cycles with both high. Once locked, lock is lost when 4 of the last 16 cycles missed. For co-simulation, `rtl/lock_detect_cosim.sv` maps its four inputs to one vector and the flag to another, in the order that the d_cosim instance lists them.

## Testbench

The `logic` bench (`benches/logic.py`) runs `pll_ctrl` in Icarus under cocotb, closed around the behavioural model by `pll/plant.py`. The plant steps the model at every rising reference edge with the logic's settled outputs and drives the returned feedback edges, counter state, lock window, monitor flag and rc_cal output at their times in the coming period. The lock window outputs are driven 200 ps after the edge. The parameter sets are `tests/cases/typ.json`, `slow_hot.json` and `fast_cold.json`, and a missing set fails the bench. A case that changes the plant writes its changed copy of the typ set into the run folder.

| case | plant | pass condition |
|---|---|---|
| reset | inputs held low, no feedback clock | no output unknown while `rst_n` is low, before the first clock, or in the 64 cycles after release |
| cold start | each corner's set, N = 8 to 16 | lock without `cal_fail`, then 160 cycles in lock and a count within one step of 16·N |
| R1 | R·C at 0.6, 1.0 and 1.5 of nominal (rc_cal, loop resistor and pump bias) | lock, rtrim within one code of the code nearest 166 ns, codes falling as R·C rises |
| R8 | bands 0 and 1 at +6.7% and −6.4% of 4.0 GHz at the middle tap | lock in band 0 or 1 without `cal_fail` (their errors differ by less than one count) |
| R9 | feedback clock 150 ps behind the state bits, static error moved between −25 and +25 ps | no relock, every count within one step of 256, about half the reads on the wrap |
| R4, R11 | lock window 45 ps, static error 30 ps, self-test | lock flag held throughout, no relock, monitor flag read high, at least 4 misses with the bleed and 4 in the 16 cycles after it |
| R5 | every case above | `clear` changes on falling edges only, `cal` only while `clear` is high, and a clear follows every lock, relock, ratio change and exit from cal mode |
| relock | control voltage stepped by 80 mV in lock | loss of lock, relock through band search, flagged in the status |
| count error | lock window held at good, every band made faster than the loop can follow | loss of lock from the count, relock |
| ratio change | N = 16 to 10 to 14 in lock | lock at each ratio with the right count |
| bad inputs | ratio codes 5, 6, 7 and 0x84; code writes and a self-test request during calibration | each refused and flagged, lock kept |
| failures | bands at half speed; R·C at 3 times; tuning slope at a tenth; comparator offset of −50 mV | `cal_fail` with the right cause and no lock, then lock after a restart on the typ set |

The bench prints `failures` (failed cases), `calibration_failure_flagged` (1 when the half-speed bands end in a band failure) and `reset_unknown_outputs`, with the CPU time of the run.
