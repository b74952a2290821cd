# Reset pulse of the phase detector tracked the transistor corner

The first phase detector set its reset delay with gates alone: a nand of both flop outputs, two long-channel inverters and a reset nand. Gate delay follows the transistor corner, which spans a factor of about 2.1 from fast_cold to slow_hot at these supplies. The up pulse at zero phase error was 44 ps at fast_cold, 64 ps at typ and 97 ps at slow_hot, and 82 ps slow and cold, so no single delay could keep every corner inside 40 to 70 ps.

The reset loop was cut to the flops and one reset gate, with no delay line, and the rest of the delay is now a resistor (`rdelay`, 24 kOhm times `res_scale`) in the discharge path of the precharged node. That node is loaded mainly by the gate of a larger stacked nand device, which is not scaled by `cap_scale`, so this part of the delay moves with `res_scale` (±20%) instead of the transistor corner. The reset gate was later rebuilt (see the note on the floating reset node) and `rdelay` set again. The up and down pulses are now 44.4 and 45.3 ps at fast_cold, 52.4 and 53.2 ps at typ, 64.6 and 65.5 ps at slow_hot, and 47.1 to 62.1 ps at the four crossings.

The first figures came from scratch runs of the detector with capacitive loads (`build/runs/pump/scratch/pfd0.cir`, whose folders were later reused for newer versions). The present figures come from `benches/pfd.cir` in `build/runs/pump/pfd_<corner>` and from `benches/pump_crossings.py` in `build/runs/pump/crossings`.
