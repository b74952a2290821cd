# Control logic

The control logic, `pll_ctrl`, is synthesisable SystemVerilog in `rtl/`, clocked by the rising edge of the reference. It resets the loop, trims the resistors, searches the band, trims the pump current and the monitor offset, acquires and watches lock, runs the self-test and holds a small register block. A counter in the feedback domain and the divider's state bits give the frequency counts.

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

## Sequence

| step | action | time |
|---|---|---|
| reset | preset vctrl to the middle tap, phase detector held off, band 8, nominal trims, monitor cleared | 8 cycles |
| resistor trim | successive approximation of rtrim on the rc_cal count, in parallel with band search | about 1.2 µs |
| band search | successive approximation of band at the middle tap, then both neighbours compared, 32 cycles a count | about 0.8 µs |
| pump trim | counts at the low and high taps, 64 cycles each, icp from the difference | about 0.6 µs |
| monitor trim | cal mode, scan of the signed trim for the trip point at zero error, leave cal mode, clear | in parallel |
| acquire | release preset, enable the phase detector, lock after 16 good cycles, then clear the monitor | about 0.3 µs |
| track | loss of lock after 4 misses in 16 cycles or a count error, then relock from band search | |
| self-test | bleed on with loss of lock masked and the lock flag held, monitor read, bleed off, monitor cleared | |

### Resistor trim

The logic holds `start` low to discharge the replica, raises it, and counts reference half-periods until `done` is seen high. The target is 83 half-periods (166 ns, the replica's time at code 20 at the typical corner). Successive approximation runs from the most significant bit of rtrim: a trial bit is kept when its count does not exceed the target, because a higher code means a larger resistor and a longer time. The code found and the code above it are then compared, and the one whose count lies nearer the target is kept (the lower on a tie). A final count more than 4 half-periods from the target sets `cal_fail` (R1).

### Band search

With the preset on the middle tap, successive approximation runs from the most significant bit of band: a trial bit is kept while the count still reaches the target 16·N, because a higher band is slower. The band found and both its neighbours are counted again and the nearest to the target is kept. A best count more than 8% from the target sets `cal_fail` (R8).

### Pump trim

In the chosen band the logic counts 64 cycles at the low tap and 64 at the high tap, each after the preset has settled for 8 cycles. With Δ the difference of the two counts, the pump's size in units of its trim is u = 159.7·N/Δ, rounded to the nearest integer, and icp = u − 11. The constant keeps I_CP·K_VCO at 27 µA × 4 GHz/V at 4.0 GHz, scaled with N. The reference current and the taps are both fractions of vdd, so the supply cancels. An unrounded u below 10.5 or above 42.5 sets `cal_fail`.

### Monitor trim

In cal mode, with `clear` held while `cal` changes (R5), the logic scans the signed trim upward from code 0 until the flag rises (code F), then downward from code 63 until it falls (code Q). Each code is held for 4 cycles before the flag is read. The kept code is (F + Q + 1) / 2, rounded down, so the trim sits at the centre of the comparator's transition. A scan that ends without a change sets `cal_fail`.

## Rules

- The calibration failure is judged from the count error left at the final code, never from a search that ends on an end code (R1).
- The band-search failure limit of 8% lies above half the largest band step (14% at most) plus the count resolution, and inside the reach of one band across the control window (R8).
- A feedback count read on the wrap of the counter is corrected with state[3] (R9).
- While the bleed is on, loss of lock is masked and the lock flag held (R4). After the bleed is switched off, loss of lock stays masked for 32 cycles and the miss history is cleared before it is unmasked (R11).
- `clear` is released on a falling reference edge and reapplied after every lock, relock, ratio change and exit from cal mode, and `cal` changes only while `clear` is held (R5).
- An illegal ratio code, or a write to a trim or band register while calibration runs, is refused and flagged in the status register. No input leaves the sequencer without a way out.

## Lock detector

The lock detector (`rtl/lock_detect.sv`) samples `ref_ok` and `fb_ok` on each falling edge of the reference, half a period after the edges that the window compares. Lock is declared after 16 consecutive cycles with both high. Once locked, lock is lost when 4 of the last 16 cycles missed. For co-simulation, `rtl/lock_detect_cosim.sv` maps its four inputs to one vector and the flag to another, in the order that the d_cosim instance lists them.
