Design review
=============

The plan was read before design work by reviewers who had only the requirement and the plan, and again later by reading alone. Each finding below is a case worked through the plan that made it fail. The fix is carried by the design, and the last column names the run or test that would fail if the fault came back. Where that run does not exist yet, the column says so and the item is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - A resistor trim of 0.69 to 1.56 cannot reach the codes that slow_hot (R·C × 1.44) and fast_cold (R·C × 0.64) need, so the search ends on an end code and calibration fails at two corners.
     - fatal
     - Trim from about 0.55 to 1.8 in 32 codes. The calibration failure is judged from the count error left at the final code, never from reaching an end code.
     - ``benches/filter_rc_cal.py`` (and the ``review`` bench in signoff): the rc_cal time at the two end codes with R·C at 1.5 and 0.6 of nominal beats the count target by 15.0 and 6.2% at typ, 15.4 and 1.3% at slow_hot, 13.7 and 6.8% at fast_cold. The cocotb case with R·C at 0.6 and 1.5 does not exist yet (control logic not built).
   * - R2
     - The 58° margin was the continuous-time figure. Sampled at 250 MHz, with a 7.5% K_VCO count error and half a trim step of R, the margin falls to 53.4°, and ζ reaches 0.72 at +18% loop gain.
     - fatal
     - ζ 0.67 at 10 MHz, C2 = C1/133, third pole above 600 MHz, a 5-bit pump trim, K_VCO read within 1% from counts in ring half-periods and kept flat within ±8% over the window. The margin is always read from the sampled loop.
     - Not built yet: the model's margin routine against a known continuous loop and against the alias sum, and the model bench at every corner.
   * - R3
     - A 4-bit binary bank cannot give steps under 12% with a 3.6 range. After band search the lock point could sit 11 to 17% from the middle tap while one band spans ±9%, so at slow_hot 4.0 GHz asks vctrl to leave its window.
     - serious
     - Bank capacitance ratio near 3.0 (first step at most 14%), tuning ratio 1.25 to 1.35 over the window, band search ends by comparing both neighbours, counts in ring half-periods.
     - ``vco`` bench prints the bank's capacitance ratio, each band's tuning ratio and the worst half span against the largest step. The model's cold start against the window does not exist yet.
   * - R4
     - The self-test bleed offsets the loop by 100 ps, outside the lock window, so loss of lock fires after 4 cycles and the relock removes the offset before the monitor is read.
     - serious
     - Loss of lock is masked and the lock flag held while the bleed is on. The window is 45 to 90 ps.
     - Not built yet: the cocotb self-test case and the selftest bench.
   * - R5
     - The monitor's toggle flip-flops can end in antiphase after cal mode or pull-in, so the XOR average sits near vdd minus the true value and the monitor flags at zero error in about half of all starts.
     - serious
     - ``clear`` is released on a falling reference edge and reapplied after every lock, relock, ratio change and exit from cal mode; ``cal`` changes only while ``clear`` is held.
     - ``benches/monitor_r5.cir`` (and the ``review`` bench in signoff): cleared with fb 100 ps late, the averaged XOR settles at 17.7 mV at typ, the 100 ps value. The cocotb check of ``clear`` after each event does not exist yet.
   * - R6
     - The benches as first budgeted needed 422 CPU-minutes, about an hour of wall time, against a 30-minute aim.
     - serious
     - CPU cut per bench (monitor in one transient a seed, self-test as two runs side by side, 5 ps step cap) and a 300 CPU-minute ceiling for all of CI.
     - ``.ci/run`` prints the CPU time of each bench and corner and the wall time; the README records them.
   * - R7
     - In cal mode the averaged XOR is exactly 0 V, while the trim was a threshold that cannot go below 0 V, so for about half of all seeds no trip code exists.
     - serious
     - The trim is a signed offset inside a PMOS-input comparator, cal mode also switches the threshold input to 0 V, and the 50 ps threshold is a fixed 1.25% of vdd.
     - ``benches/monitor_trim.py`` (and the ``review`` bench in signoff): at nominal and at five fixed seeds with offsets of both signs, code 0 leaves the flag low and code 63 sets it, at three corners. The monitor bench over its seeds does not exist yet.
   * - R8
     - With a first band step of 14%, the best band can miss 4.0 GHz by 7.5% (half a step plus the count error), yet the 6% band-search limit sets ``cal_fail`` on a healthy part whose bands sit at +6.7% and -6.4%.
     - serious
     - The band-search failure limit must lie above half the largest measured band step plus the count error and inside one band's reach. The control logic description carries the rule.
     - Not built yet (control logic): a logic case with the target midway between bands 0 and 1.
   * - R9
     - In lock, feedback and reference edges coincide, so a reference-clocked read of the counter state can fall on the wrap and see the new state with the old feedback count, 8 half-periods low, which is a 3% count error in a 32-cycle window.
     - serious
     - A fourth state bit makes two feedback periods one single-bit-change sequence at every ratio, and the logic corrects the synchronised feedback count from it. The counter built now has three state bits.
     - Not built yet (control logic and the fourth state bit).
   * - R10
     - An even loop of eight inverters has a static state with complementary nodes equal. If the cross-coupling is weak, the ring can power up in it, stay silent and fail calibration on every retry.
     - serious
     - The cross-coupled inverters are sized so that the equal-complement state is unstable at every corner and band.
     - ``vco`` bench starts bands 0 and 15 at both window ends from that state, with no kick, and counts the runs that fail to oscillate (none at three corners, with wires at one and two times).
   * - R11
     - When the self-test bleed is switched off, the loop takes several cycles to remove the 100 ps offset; with a 45 ps window and 20 ps of static error at the fast corner, four of the next edges miss and loss of lock restarts band search on a healthy clock.
     - serious
     - Loss of lock stays masked for 32 cycles after the bleed is switched off, and the miss history is cleared before it is unmasked.
     - Not built yet (control logic): a logic case with a 45 ps window and 30 ps of static error.
