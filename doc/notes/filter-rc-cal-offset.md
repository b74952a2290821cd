# rc_cal comparator offset above 2% of τ with mismatch

The first comparator had its input pair at 16 fins and 100 nm and a one-fin, 60 nm current sink in its second stage. Over 20 mismatch seeds at typ the start-to-done time moved by 1.27% of τ (sigma) and the worst seed was 2.6% early, against a limit of 2%. A second pass with a larger pair barely changed the spread.

A threshold shift of 10 mV on one device at a time showed where the spread came from. The second-stage sink moved the trip by 0.76% of τ per 10 mV, and at its size its sigma was 8.7 mV, so it alone gave 0.66%. The input pair gave 0.35% and the mirror about 0.2%.

The bias diode, tail and sink are now 400 nm long, the sink is a quarter of the tail and the second-stage PMOS is half of a mirror device, so the second stage trips at the first stage's balance point. The input pair is 64 fins at 200 nm and the mirror 16 fins at 400 nm. Over the same 20 seeds the sigma is 0.38%, the worst seed 1.15% and the offset without mismatch 0.53%.

Runs: `build/runs/filter/typ/rc_cal_seed*` from `benches/filter_rc_cal.py`, and the scratch one-device sweep in `build/runs/filter/sens`.
