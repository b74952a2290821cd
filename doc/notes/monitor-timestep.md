# Monitor and lock-window transients stop with "timestep too small"

## Cause

Transients of both cells stopped at scattered points with "timestep too small" and a step near 1e-21 s. The lock window stopped at fast_cold and at typ just after a clock edge, and the monitor's trim scan stopped a few nanoseconds after a trim code change while the comparator output crossed mid-rail. The node that ngspice names in the message is not the one at fault, because it names the input `ref` even when that node holds only a resistor and a capacitor. Newton iterations fail even at the smallest steps: a tighter or looser `reltol`, `abstol`, `trtol`, `gmin` or `rshunt`, `method=gear` and 200 transient iterations all still stopped, mostly at the same instant. Turning off the gate-current model in a copy of the model card let one failing deck finish but not another, so the cause is not the gate current alone. It was not found. A separate problem is that the operating point of a plain chain of six inverters did not converge at fast_cold without `rshunt`.

## Fix

Every monitor and lock-window deck sets `.option method=trap chgtol=1e-17` and an `rshunt` option (1e12 in the lock-window decks, 1e10 in the monitor decks since the note on the monitor's operating point). The lower charge tolerance alone let the lock-window decks finish at every corner and crossing. The monitor bench scripts run a deck that still stops with "timestep too small" again under `method=gear`, and then with its step cap halved as well, and they print every retry and the count. Under `method=gear` the failing fast_cold trim scan of seed 3 ran to the end, where halving the step cap under `method=trap` had not helped. One stop at fast_cold came from the comparator disturbing its own bias line, and the cell was changed for that (see the note on the comparator bias). The other stops did not point at the circuit.

## Runs

The stops were seen in `build/runs/monitor/lockwin_typ` and `build/runs/monitor/lockwin_fast_cold` (with the default charge tolerance) and in `build/runs/monitor/trim_typ/nominal`, where `r.sp` and `scan.sp` reproduce them, and in `build/runs/monitor/trim_fast_cold/seed3/scan_30k`, where the `v_*.sp` variants compare the methods. The inverter chain is in `build/runs/monitor/probe/inv`.
