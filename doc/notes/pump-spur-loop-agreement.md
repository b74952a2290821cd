# Spur of the pump bench against the transistor loop

The pfd_pump bench gave a reference spur of −85.9 dBc at typ (run C5), while the loop bench's transistor run at N = 16 held about 80 µV at 250 MHz on vctrl near its end, about −61 dBc. The review of the release put the gap down to the filter's leakage, which the bench's filter copy left out and which the pump must put back once a cycle in lock. It also found a ripple at 125 MHz in the loop run, from feedback edges that alternate as the counter's sequence spans two feedback periods, which no bench read.

The bench now locks on the filter cell with its preset switch, loaded by the V-to-I, at the lead that returns the leakage, with the divider's alternation on its feedback edges and at the worst mismatch seed as well as without mismatch (see Spur in lock in the manual of the detector and pump). Its figures still lie 8 to 17 dB below those read with the same measurement from the loop runs of C5, so the 3 dB agreement is not met.

## Figures

Spurs in dBc, bench against loop. The bench figures are the worse of the two locks (schematic, `build/runs/pfd_pump/CORNER` of the worktree of this change, lock step cap 20 ps). The loop figures are read by `pll/spur.py` from `loop.txt` of the C5 runs (schematic, `build/signoff/pll/spec/loop/CORNER` of the CI checkout), the larger of the last 8 and 16 cycles, with the gain of the loop bench's probes (4.14, 4.30 and 4.01 GHz/V).

| figure | typ | slow_hot | fast_cold |
|---|---|---|---|
| bench, 250 MHz, nominal and worst seed | −86.4, −77.9 | −70.9, −67.7 | −85.5, −75.2 |
| loop, 250 MHz | −60.9 | −59.6 | −61.3 |
| difference at 250 MHz (dB) | 17.0 | 8.1 | 13.9 |
| bench, 125 MHz, nominal and worst seed | −72.6, −73.9 | −70.9, −71.2 | −75.8, −78.0 |
| loop, 125 MHz | −64.8 | −61.1 | −64.9 |
| difference at 125 MHz (dB) | 7.8 | 9.7 | 10.9 |
| loop ripple at 250 MHz, last 8 and 16 cycles (µV) | 108, 54 | 121, 10 | 107, 80 |
| feedback alternation, bench divider and loop (ps) | 0.32, 0.65 | 0.31, 0.90 | 0.24, 0.65 |

## Cause

The loop run is not in lock where it is read. It starts with a 100 ps phase step and ends after 40 cycles, and over its last 16 cycles the feedback period still runs 0.41 to 0.66 ps long on average and at typ the mean of vctrl climbs by 14 µV a cycle over the last 8 cycles and 26 µV over the last 16. On the 4 pF integrating capacitor that is a net pump charge of 56 and 106 aC a cycle, while the filter leaks 0.3 aC a cycle at typ and 7 aC at slow_hot. The kick after each reference edge is therefore the tail of the step response and not the leakage. Its size changes within the window, so the reading depends on the window: at slow_hot the 250 MHz ripple is 121 µV over the last 8 cycles and 10 µV over the last 16, because the net charge of a cycle changes sign within the longer window.

The bench shows the same ripple when it is given the same charge. At typ, with the lead moved so that the pump delivers a net 31, 62 and 116 aC a cycle, it read 100, 197 and 367 µV at 250 MHz, about 3.2 µV per aC, against 5.8 µV at the lock. By that slope the loop's 108 µV over its last 8 cycles corresponds to about 31 aC a cycle, half of what its drift gives but a hundred times the leakage at typ. These runs are `excess_28ac`, `excess_56ac` and `excess_106ac` in `build/runs/pfd_pump/typ` (schematic, script `build/diag/excess.py`, not kept in the tree).

The 125 MHz ripple differs for a second reason. The divider alone, clocked by an ideal 4.0 GHz source, alternates by 0.24 to 0.32 ps, and the loop's feedback edges by 0.65 to 0.90 ps. In the bench the half-rate ripple stays between 14 and 19 µV for any net charge from 1 to 116 aC at typ, so it follows the alternation and not the tail. What doubles the alternation in the loop has not been found. Candidates are the ring and output buffer in place of the ideal clock, the load of the lock window and monitor on fb, and the 125 MHz ripple on vctrl itself, which moves the ring's period as well.

Reading the loop at a lock within a few aC a cycle would need the step's tail to decay by a factor of about 50. At ζω_n near 3.5·10⁷ s⁻¹ that is about 28 more cycles, which would raise the loop bench's main run of 750 s CPU by about 70%, so it was not done. The bench's figure is the one of a settled lock, and it meets the limit of −33 dBc by more than 34 dB at 250 MHz and 37 dB at 125 MHz.

## Bench artefact

The earlier lock deck carried the static decks' rshunt of 10 GΩ on every node, which drew 1.1 nA from the filter at typ, fifteen times its own leakage there. The lock decks now leave it out. At fast_cold the lock at seed 1 found no operating point without it and was run with it (`lock_shunted_seed = 1`), so its leakage there reads 1.28 nA instead of about 0.07 nA.

## Leakage path

Operating points of the filter cell and the V-to-I with vin held at the lock voltage, a zero-volt source at every terminal of every device on the filter's nodes and no rshunt (schematic, `build/runs/leak_paths/CORNER`, script `build/diag/leak_paths.py`, not kept in the tree):

| current drawn from vin (nA) | typ | slow_hot | fast_cold |
|---|---|---|---|
| whole filter and V-to-I input | 0.078 | 1.741 | 0.065 |
| Npresetswn, into its c1top terminal | 0.050 | 1.711 | 0.013 |

The bench's leakage runs agree (0.076, 1.742 and 0.065 nA without mismatch). The rest is spread over the junctions of the trim switches and stays under 0.05 nA. The gate of the V-to-I's input device does not appear among the larger terms.

Npresetswn (nmos_rvt, 40 nm, 16 fins) joins c1top to the preset amplifier's output node drive. While preset is low, Npark holds the output stage's input at vdd, so Npush holds drive at 0 V, and Npresetswn sits with its gate and source at 0 V and vctrl across it. Its subthreshold current at 125 °C is the leakage. The p-channel switch beside it is reverse biased and adds nothing. The current would be cut by keeping the switch's far side away from 0 V while idle, for instance with two n-channel devices in series whose middle node a small p-channel device pulls to vdd while preset is low, so that the device on the c1top side sees a negative gate-source voltage. The two devices would need twice the fins each to keep the preset's on-resistance. The cell is not changed here.
