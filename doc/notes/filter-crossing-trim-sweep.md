# Filter trim bench stops at the cold crossings on its DC sweep

The loop filter bench (`benches/filter_lpf.py`) stops with "resistance does not rise with every code step" at slow_cold and with fast devices and slow passives, and gives no figures there. It runs at fast_hot and with slow devices and fast passives, where the resistance at the nominal code is 6.58 and 6.64 kΩ, code 0 and code 31 stand at 0.556 and 1.786 of it, the steps lie between 2.27 and 7.14%, the preset settles in 13.2 and 17.7 ns and the leakage is under 4.7 nA. The figures are from the schematic.

The circuit is monotonic at both cold crossings. Operating points of the same deck, one code at a time, give 6.32, 6.49, 6.66 and 6.85 kΩ for codes 6 to 9 at 0.2 V at slow_cold, where the sweep gave 6.85, 7.05, 6.65 and 6.84 kΩ. With fast devices and slow passives they give 13.62, 14.43, 15.33 and 16.35 kΩ for codes 27 to 30 at 0.325 V, where the sweep gave 13.60, 14.40, 12.25 and 16.32 kΩ.

## Cause

Each code's `dc` sweep starts from the solution of the code before, and the control inverters of the trim network land on a wrong state. At slow_cold, codes 6 and 7 leave `on4` at 0.05 V where it must be at vdd, so the 16-unit leg conducts through its p-channel device alone, and the resistance at 0.2 V comes out 8% high. With fast devices and slow passives, code 29 leaves `on2` at vdd where it must be at 0 V, so an off leg conducts and the resistance comes out 20% low. The same state was seen before at codes 29 and 31 of that crossing, which is why the model's characterisation steps the codes in one transient.

## Fix

Not made, because it changes the deck at the corners of the limits as well. The bench can step the codes in one transient as the characterisation does, or start each code from an operating point of its own. The model's characterisation measures the filter's resistance in its own transient deck and is not affected.

## Runs

`build/runs/crossings/filter_lpf/<crossing>` with the logs beside them, from `tools/crossings.py`. The operating-point and sweep checks are `check.sp` and `sweep.sp` in `build/runs/crossings/filter_lpf/check_slow_cold` and `check_fdsp`, run by hand.
