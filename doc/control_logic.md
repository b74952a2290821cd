# Control logic

The control logic, `pll_ctrl`, is SystemVerilog clocked by the reference. Only its lock detector is built so far (`rtl/lock_detect.sv`); it is co-simulated in the transistor loop run. This page describes the whole block as it is to be built, with the rules that the design review added.

## Lock detector

The lock detector samples `ref_ok` and `fb_ok` from the lock window on each falling edge of the reference, half a period after the edges that the window compares. Lock is declared after 16 consecutive cycles with both high. Once locked, lock is lost when 4 of the last 16 cycles missed. Reset is asynchronous and active low.

| port | direction | meaning |
|---|---|---|
| ref_clk | in | reference clock |
| rst_n | in | asynchronous reset, active low |
| ref_ok, fb_ok | in | lock window outputs |
| locked | out | lock flag |

For co-simulation, `rtl/lock_detect_cosim.sv` maps the four inputs to one vector and the flag to another, in the order the d_cosim instance lists them.

## Sequence

| step | action |
|---|---|
| reset | preset vctrl to the middle tap, phase detector held off, band 8, nominal trims, monitor cleared (8 cycles) |
| resistor trim | successive approximation of rtrim on the rc_cal count, in parallel with band search |
| band search | successive approximation of band at the middle tap, then both neighbours compared, 32 cycles a count |
| pump trim | counts at the low and high taps, 64 cycles each, icp chosen from the difference |
| monitor trim | cal mode, search of the signed trim for the trip point at zero error, leave cal mode, clear |
| acquire | release preset, enable the phase detector, lock after 16 good cycles, then clear the monitor |
| track | loss of lock after 4 misses in 16 cycles or a count error, then relock from band search |
| self-test | bleed on with loss of lock masked and the lock flag held, monitor read, bleed off, monitor cleared |

## Rules

- The calibration failure is judged from the count error left at the final code, never from a search that ends on an end code (R1).
- The band-search failure limit lies above half the largest band step measured by the vco bench plus the count resolution, and inside the reach of one band across the control window. With a first step of 12.5% and a count resolution near 0.5%, a limit of 8% serves; 6% sets `cal_fail` on healthy parts (R8).
- Counts are taken in ring half-periods from the feedback count and the counter state. The state read must be coherent with the feedback count: a fourth state bit that makes two feedback periods one single-bit-change sequence lets the logic correct a synchronised count read on the wrap. The counter built now has three state bits, so this is open (R9).
- While the bleed is on, loss of lock is masked and the lock flag held (R4). After the bleed is switched off, loss of lock stays masked for 32 cycles and the miss history is cleared before it is unmasked (R11).
- `clear` is released on a falling reference edge and reapplied after every lock, relock, ratio change and exit from cal mode; `cal` changes only while `clear` is held (R5).
