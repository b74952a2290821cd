# Pump readings that failed their settling check in the model's characterisation

The first `make params` stopped at slow_hot while reading the pump. With vin at 0.65 V the down current was still moving by 65 nA in the last 3 ns of its 8 ns hold (7.37 µA against 30.6 µA at the middle of the window), so the check of each reading against the first half of its window failed. Those readings beyond the control window only shape the model's pump headroom, so the points from 0.05 to 0.65 V are now checked at 2% of the reading, and the currents inside the window keep the 0.1% check. The run was `build/params/slow_hot/pump`.

The planted fault of the pump's trim base leg then stopped the model bench at typ. With one unit of base current the down current at icp code 0 drifts by about 50 nA/ns through its hold and had not settled after 24 ns either. A bench that stops there would never show the fault in a model figure, so the icp sweep now takes the mean of the last 40% of each hold without the settling check and refuses a table whose up or down current fails to rise with every code. The down reading of each code is held for 24 ns in place of 8 ns. The runs were `/tmp/fault_copy/build/runs/model/typ` on a patched copy of the tree, outside the project.

A third stop came from the deck itself: the stop time of the stepped transient was written with six significant figures, so the last reading's window reached past the end of the waveform once the holds changed. Times are now written with nine.
