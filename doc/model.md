# Behavioural model

The model in `pll/model.py` steps the loop once per reference period. Its parameters come from block benches run at the same corner, and the control logic closes around it through cocotb, so cold start and calibration run the real RTL.

## Interface

```python
from pll.model import Loop, load_params

params = load_params("tests/cases/typ.json")
loop = Loop(params)
cycle = loop.step(controls)
```

`step` is called at every rising reference edge, once the logic's outputs have settled after that edge, with the levels that the logic drives for the coming period. `controls` is a mapping with the keys `en`, `preset`, `psel`, `band`, `icp`, `rtrim`, `bleed`, `ratio`, `start`, `cal`, `clear` and `trim`, each an integer as on the ports of `pll_ctrl`. A missing key raises `KeyError` and a value outside its port's range raises `ValueError`, so an illegal ratio code must be held back by the caller. The returned mapping describes the period that starts at this edge, with times in seconds from the edge:

| key | meaning |
|---|---|
| fb_rise, fb_fall | times of the feedback edges in the period, ascending |
| state | (time, code) pairs of the counter state changes in the period |
| ref_ok, fb_ok | lock window outputs for the edge pair around this reference edge |
| flag | monitor comparator output during the period |
| done | rc_cal output at the end of the period |
| done_rise | time at which done rose in the period, or None |
| error | feedback edge minus reference edge for this edge pair (positive when feedback is late), NaN when no pair is compared |
| vctrl | control voltage at the edge |
| f_out | oscillator frequency at the edge |
| cycles | oscillator cycles in the period |

The counter state follows the cycle given in the control logic's description, so the logic sees the same codes from the model as from the transistors.

`Loop.start_at(control, band, ratio_code, fb_delay)` sets every filter node to one voltage and places the counter so that a feedback rise comes `fb_delay` after the next reference edge, which is the initial condition of the transistor loop run. `Loop.period` holds the reference period and can be changed between steps.
