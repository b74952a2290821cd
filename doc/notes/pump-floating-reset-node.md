# Floating node in the reset gate stopped the operating point at -40 °C

The reset of the phase detector was a nor of the two inverted flop outputs. While both flops are clear, both series pull-up devices of that nor are off and the node between them has no path except leakage, which is near 1e-18 A at -40 °C. With mismatch seed 1 at fast_cold and a control voltage of 0.2 V, every operating-point method (direct, gmin and source stepping) ended in nan and the transient could not start. A 1 GOhm resistor from that node to vdd, tried on the failing deck alone, let the same deck run.

The nor was replaced by a pass gate that passes the up flop output to the reset line while the down flop is set, and a pull-down that holds the reset line low while the down flop is clear. Every node of the gate is then driven in the cleared state, and the reset pulse and the static phase error were measured again at every corner.

The failing run was `benches/pump_static.py` at fast_cold, case `vc200_seed1`, in `build/runs/pump/static_fast_cold`.
