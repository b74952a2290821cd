# Operating point of the detector and pump at −40 °C

Once the detector's flip-flops held their state through a keeper, the operating point of `benches/pfd.cir` ended in nan at fast_cold. An operating-point sweep of that deck over three corners and four crossings, at nominal and four seeds and with the four solver settings of the pump benches (140 decks), failed in 20 of 20 decks at fast_cold, 19 of 20 at slow and cold, 18 of 20 with fast devices and slow passives and 4 of 20 at typ. With `itl1=1` the first Newton iterate was already nan on every node. A deck of the detector alone failed or passed depending on single options (`reltol`, `abstol`, `rshunt`), and removing any one of four unrelated devices made it pass, so no single device was at fault.

Every decision between passing and failing came down to the shunt conductance. With `rshunt=1e10` (instead of `1e12`) the sweep of the full deck passed in all 98 decks of three corners, four crossings, nominal and six seeds, with and without `noopiter`, and `rshunt=1e9` passed as well. The shunt adds 0.1 nA per volt at each node, under 0.04 ps of static phase error on the pump output and under 0.5 mV on a 1 fF dynamic node held for 4 ns. The detector and pump benches now use it, and they keep the fallback through four solver settings on a failed operating point.

The benches also hold en low for the first 0.5 ns. The detector is then in its cleared state with every node driven, which leaves the keeper no choice of state at the operating point.

The sweeps were in `build/scratch/opsweep` (rshunt 1e12) and `build/scratch/op` (`t14.py` for the option comparison, `t15.py` for the full sweep at 1e10).
