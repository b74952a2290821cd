# Phase-error monitor

The monitor flags a static phase error between the reference and the feedback clock of 70 ps or more, and stays quiet at 30 ps or less. Each clock toggles its own flip-flop on rising edges, and the XOR of the two flip-flops is high from a reference edge to the matching feedback edge, whatever the feedback duty. A two-pole RC (200 kΩ with 50 fF, then 400 kΩ with 25 fF) averages the XOR to vdd·2|Δt|/8 ns, 0.175 mV per ps at 0.7 V. A comparator with a PMOS input pair compares the average with a threshold of 1.25% of vdd, which is the average at 50 ps, so the trip lies midway between the two rows once the comparator's offset is trimmed. Both inputs scale with vdd.

## Ports

| port | direction | meaning |
|---|---|---|
| ref, fb | in | reference and feedback clocks |
| cal | in | high for the offset trim |
| clear | in | high holds both flip-flops cleared |
| trim0..trim5 | in | signed offset trim, trim5 the most significant bit |
| flag | out | high when the averaged error exceeds the threshold |
| vdd, vss | | supply |

## Operation

In normal operation `cal` is low and `clear` is released on a falling reference edge, 2 ns from both rising edges, so that neither flip-flop can take an edge that the other misses. `clear` is applied again after every lock, relock, ratio change and exit from cal mode, and `cal` changes only while `clear` is held. The average settles to within 1 ps of its final value in about 70 ns at typ, and the flag is read after that.

In cal mode both flip-flops are held cleared, the XOR stays low and the threshold input is pulled to 0 V, so both comparator inputs are at 0 V. The logic then finds the trim code that nulls the comparator's offset by the rule in the control logic description (Monitor trim). Each code is held for four reference cycles. That is enough for the comparator: at slow_hot and fast_cold, scans with 64 cycles a code kept the same code as scans with four for every seed tried.

## Offset trim

The trim is a set of binary-weighted current sources steered into the first stage's output node or into a diode at the same voltage. Code 32 balances a fixed half-scale source on the other side, so zero offset lies near code 32 and each code moves the input-referred threshold by one step. Every matched source is drawn at 400 nm with sixteen fins a unit. In cal mode only, a further half unit is steered into the output node, so that the code the logic keeps lies within half a step of the null on either side, and the trip is not biased low.

| corner | step (mV) | range (mV) | step in ps of error |
|---|---|---|---|
| typ | 0.75 | ±24 | 4.3 |
| slow_hot | 1.04 | ±33 | 6.3 |
| fast_cold | 0.59 | ±19 | 3.2 |

The step follows the input pair's transconductance, which weak inversion ties to the temperature, so the range falls short of ±20 mV at fast_cold. The comparator's offset has a sigma of about 5 mV over the bench's seeds, and the range covers about four sigma there. The step at the major carry (code 31 to 32) spreads by about 0.28 of a step over the seeds, so the trim is monotonic through its middle code.

## Results

Figures are from the schematic, in the `monitor` bench: nominal and five seeds, each trimmed by the logic's rule in cal mode and then swept through 0, 20, 30, 70 and 100 ps at fb duty 40, 50 and 60%, fb early and late.

| corner | trip at nominal, fb late / early (ps) | trip over nominal and seeds (ps) | missed flags | false flags | largest step within four codes of the trip (mV) | smallest (mV) |
|---|---|---|---|---|---|---|
| typ | 49.6 / 50.1 | 47.7 to 54.5 | 0 | 0 | 1.26 | 0.66 |
| slow_hot | 48.8 / 49.4 | 45.1 to 56.3 | 0 | 0 | 1.56 | 0.82 |
| fast_cold | 49.7 / 49.9 | 47.6 to 52.4 | 0 | 0 | 1.11 | 0.50 |
| slow_cold | 50.4 / 51.2 | 47.4 to 56.0 | 0 | 0 | 1.11 | 0.50 |
| fast_hot | 47.3 / 47.4 | 45.1 to 55.0 | 0 | 0 | 1.47 | 0.77 |
| slow transistors, fast passives | 50.1 / 49.5 | 46.8 to 57.1 | 0 | 0 | 1.74 | 0.89 |
| fast transistors, slow passives | 48.6 / 50.5 | 45.6 to 51.3 | 0 | 0 | 1.01 | 0.44 |

The last four rows are the crossings of the specification's ranges, run once outside signoff. The seeds are 1, 2, 3, 5 and 8, whose offsets lie on both sides of zero (seeds 3 and 8 above it). The spread of the trip comes from the trim's half-step rounding and from the mismatch between the reference and feedback paths, which moves fb early and fb late in opposite directions. The trip is read from ramps of the offset through it in both directions, with the average at each change of the flag mapped onto the settled averages at 30 and 70 ps; at slow_hot those averages are within about 1 ps of their final values, so the trip is known to about 1 ps there.
