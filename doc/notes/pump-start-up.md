# Slow start of the pump bias from zero

A transistor loop run started with every node at 0 V saw no pump current on its first compared edges. Runs of the pump alone from an all-zero start (`uic`, the cell's `.nodeset` lines removed, control voltage held at 0.325 V) showed that the bias did start at typ, slow_hot and fast_cold, but slowly: the reference amplifier charged 200 fF on `vbref` and took about 20 ns, and the replica amplifier, whose tail current follows the pump current and so only flows once `vbp` is set, charged 1 pF on `vbn` and took about 200 ns. No operating point with zero current was found in those runs.

The compensation capacitors were reduced to 50 fF on `vbref` and 300 fF on `vbn`. The pump bench readings settle as before, and from an all-zero start `vbn` is now within 2 mV of its final value after 29 ns at typ, 35 ns at slow_hot and 20 ns at fast_cold, with the dump node following by 45 ns at the latest.

The runs were `build/runs/pump/scratch/startup_nonodeset/<corner>`, from the deck `build/runs/pump/scratch/startup.cir`.
