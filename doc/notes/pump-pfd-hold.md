# Detector flip-flops released by their own clock

The first flip-flop of the phase detector drove nq with a nand of its clock and the precharged node. Its output therefore ended when its own clock fell as well as on reset, so an up or down pulse could not outlast the high time of its input. With the feedback 1.8 ns early at 40.6% duty (N = 10), the down pulse ended after 1.62 ns when fb fell, the reference then set up with nothing left to reset it, and up ran for 2.0 ns until the reference fell. The net pump charge of that cycle was +7.7 fC against the −48 fC that the error asks for. At 50% duty every offset beyond 2 ns gave up and down pulses of 2.0 ns each and a net charge near zero, and with the feedback 10% fast the mean charge per reference cycle was only −0.4 fC, so the detector had lost most of its frequency detection.

The clock's pull-up on nq was removed, so nq is set by the clock edge while the node is high and released only when reset empties the node. A weak keeper (one fin, 80 nm, regular threshold) holds nq while the clock is low. The keeper slowed the reset edge, so `rdelay` went from 24 to 14 kOhm to keep the reset pulse between 40 and 70 ps. The enable switch of the precharge stack was moved next to the node so that every node of the stack is driven while the detector is off, and the benches now start with en low (see the note on the cold operating point).

The failing figures came from `benches/pfd.cir` with the long-offset and frequency cycles on the earlier detector at typ (`build/runs/pfd_old/typ`). After the change the same deck gives a down pulse of 1.86 ns and −48 fC in that cycle, and −49 fC per reference cycle with the feedback 10% fast, at typ (`build/runs/pfd/typ`).
