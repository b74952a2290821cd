# rc_cal trim range short of the R1 case at fast_hot

The design review's R1 row asks that rc_cal at rtrim code 31, with R·C at 0.6 of nominal, finishes no earlier than the logic's count target of 165.5 ns. At the fast_hot crossing (ff, 0.665 V, 125 °C) the review bench gives a margin of −1.14%, so code 31 finishes 1.9 ns ahead of the target and the row is missed. The other three crossings meet it: slow_cold 6.96%, slow devices with fast passives 1.34% and fast devices with slow passives 6.79%. The high side (code 0 with R·C at 1.5) has 13.7 to 15.5% at all four.

This is a schematic result. The corner's own R·C at fast_hot is 0.64, inside the range, and the logic there picks rtrim 30 of 31 (pump_crossings and loop runs), so the loop still trims. The row is missed only in the R·C spread that the review adds on top.

## Cause

R1 replaces the corner's passive scales, so the four crossings run the same ideal resistors and capacitor and differ only in devices, supply and temperature. The short case is the capacitor at 0.6 with the resistors at nominal. Its time to the ramp crossing is 175.9 ns at slow_cold, 167.7 ns with slow devices at 125 °C and 163.1 ns at fast_hot, and the comparator adds only −0.02 to +1.1 ns after it. Code 31 turns every binary leg off and leaves the base leg alone, so the five off legs (31 slvt fins in their pass gates) sit in parallel with it. The time falls with temperature and is shortest with fast devices, in the order that their subthreshold leakage rises. In the replica an off leg's pass gate has its leg node near vdd on one side and the ramp, below the comparator threshold, on the other, so it leaks with most of the supply across it. The filter bench holds only 10 mV across its network and shows no such loss: at 0.325 V its code 31 stands at 1.786 of code 20 at both hot crossings, while rc_cal's code 31 stands at 1.688 of its nominal code at fast_hot and 1.71 with slow devices at 125 °C, against 1.756 and 1.763 at the cold crossings (filter_lpf and filter_rc_cal benches). The leakage of the off legs therefore most likely lowers the replica's resistance at 125 °C, and the replica then also reads the filter's resistance about 5% low at the top codes. A run with the off legs removed from the netlist would confirm this share and was not made. Hot corners are the thin side, since slow_hot has 1.34% in signoff.

## Fix

No circuit change has been made. A top code about 3% longer would give the row a margin of about 2% at fast_hot. It can come from a larger base leg, or from off legs that leak less (rvt or longer pass gates), in rc_cal and in the loop filter together, because the filter's legs are the replica's at half the resistance. The filter's resistance at each code and the logic's target would then be checked again at the three corners. Until then the case is kept in the pending list.

## Runs

Review bench at the four crossings: `build/runs/crossings/review/<crossing>/r1/rc_cal_range{0..3}` and the logs `build/runs/crossings/review/<crossing>.log`. The rc_cal bench (`filter_rc_cal.py --no-seeds`) gives −1.167% for the same margin at fast_hot, in `build/runs/crossings/filter_rc_cal`. Both from `tools/crossings.py`.
