# Small pump switches compressed the current trim

With four-fin steering switches, each switch ran as a cascode whose source-gate drop rose with the pump current (the up source node sat 67 mV above vctrl at code 0 and 173 mV at code 31). The up source lost drain voltage as the code rose, and code 31 gave only 1.71 times the nominal current instead of about 1.8. At the top of the window this also left the up source under 0.1 V at 0.7 V supply.

The steering switches and their replica copies are now twelve fins, which brings that drop to 26 mV at code 0 and 76 mV at code 31. The trim base was also changed from twelve to eleven units, so that code 12 is nominal and the remaining compression is split between both ends. Code 0 now gives 0.49 and code 31 gives 1.78 times nominal at typ.

The runs were `benches/pump_currents.py` at typ and operating points in `build/runs/pump/scratch/typ/cpop2`.
