# Filter resistance read at a wrong operating point

The model bench stopped at the fast-devices, slow-passives crossing because the loop filter's resistance did not rise with the rtrim code. `benches/lpf_trim.cir`, which the characterisation then ran as it stands, gave 12.25 kΩ at code 29 and 13.61 kΩ at code 31 against 14.40 kΩ at code 28 and 16.32 kΩ at code 30. Its dc sweep at each code needed dynamic gmin stepping at 28 of the 32 codes and warned of a singular matrix at the bit inverters, and at those two codes it settled with one more leg conducting than the code asks for. A single operating point at code 29 gave 15.30 kΩ, the value that the trend of the other codes predicts.

The characterisation now steps the trim network through its 32 codes in one transient with 10 mV across it at 0.325 V and reads each code at the end of a 2 ns hold, so every solution follows on from the last. At typ it agrees with the dc sweep within 1 Ω at every code, and at the crossing it rises with every code. The filter bench's dc sweep carried the same error until it moved to this deck as well (see the note on the filter trim sweep at the cold crossings). The runs were `build/runs/model/fast_devices_slow_passives/blocks/lpf_trim`, `build/runs/debug/trim_full` and `build/runs/debug/t29`.
