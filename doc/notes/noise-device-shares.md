# Flicker noise of each ring device missing from .noise

## Cause

The ring's flicker noise must be taken device by device, because each device's flicker noise is one slow process that follows its own bias through the cycle, so devices add in power only after each has been weighted by the ISF. The first frozen-ring deck asked `wrdata` for vectors such as `onoise_n.xring.xmain0.np_1overf`, and ngspice stopped with "no such vector". ngspice keeps the share of each device and noise mechanism in the noise plot only when the analysis is given a summary interval.

## Fix

The frozen-ring deck runs `noise v(sense) Vhold_p0 dec 1 1meg 100meg 1`, whose last argument asks for a summary at every point, and the vectors of all 32 ring transistors are written. Only the four transistors that drive p0 (`xmain7` and `xcross4`, each p and n) carry flicker noise into it, and the reader keeps those.
