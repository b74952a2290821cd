"""cocotb side of test_plant.py: a scripted loop in place of the model."""

import cocotb
from cocotb.triggers import ClockCycles

from pll.plant import PERIOD_PS, Plant

SKEW = 100e-12

# one period, repeated: feedback edges near both ends so that the skewed fall spills over
SCRIPT = {"fb_rise": [1.2345e-9], "fb_fall": [3.95e-9], "state": [(0.5e-9, 9), (2.25e-9, 3)],
          "ref_ok": 1, "fb_ok": 0, "flag": 1, "done": 0, "done_rise": None,
          "error": 0.0, "vctrl": 0.3, "f_out": 4e9}


class ScriptedLoop:
    def __init__(self):
        self.controls = []

    def step(self, controls):
        self.controls.append(dict(controls))
        return dict(SCRIPT)


async def edges(plant, signal, seen):
    while True:
        await signal.value_change
        seen.append((plant.now(), int(signal.value)))


@cocotb.test()
async def edges_arrive_at_their_times(dut):
    loop = ScriptedLoop()
    plant = Plant(dut, loop, skew=SKEW)
    seen = {name: [] for name in ("fb", "state", "ref_ok", "flag")}
    for name, record in seen.items():
        cocotb.start_soon(edges(plant, getattr(dut, name), record))
    await plant.start()
    await ClockCycles(dut.ref_clk, 6)

    rising = [entry["time"] for entry in plant.trace]
    assert [b - a for a, b in zip(rising, rising[1:])] == [PERIOD_PS] * (len(rising) - 1)
    first = rising[0]
    seen = {name: [edge for edge in record if edge[0] > first] for name, record in seen.items()}
    assert seen["fb"][:4] == [(first + 1234 + 100, 1), (first + 3950 + 100, 0),
                              (first + PERIOD_PS + 1234 + 100, 1), (first + PERIOD_PS + 4050, 0)]
    assert seen["state"][:2] == [(first + 500, 9), (first + 2250, 3)]
    assert seen["ref_ok"][0] == (first + 200, 1)
    assert seen["flag"][0] == (first + 1, 1)

    # the logic holds its reset codes, and the loop saw them
    assert loop.controls[0]["band"] == 8 and loop.controls[0]["clear"] == 1
    assert loop.controls[0]["preset"] == 1 and loop.controls[0]["psel"] == 1
