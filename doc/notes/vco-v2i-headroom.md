# V-to-I input device left saturation at slow_hot

## Cause

With an 8-fin mirror diode, the diode's gate sat at 0.32 V at the top of the window at slow_hot, while the source of the input device sat near 0.25 V. The input device went into triode, so its current, and the ring frequency with it, stopped rising. K_VCO fell by 15% from the bottom to the top of the window.

## Fix

The diode was widened to 64 fins and the output device to 1760 fins, keeping the mirror gain of 27.5. The lower current density lowers the diode's gate drive, and its gate now sits at 0.50 V at the top of the window at slow_hot. K_VCO stays flat within 5.5% at slow_hot.

## Runs

The 8-fin diode is in `build/runs/vco/explore2/slow_hot/s_narrow_diode.log` (summary in `sh_narrow_diode.txt`), against the 64-fin diode in `build/runs/vco/explore2/slow_hot/s_q.log`.
