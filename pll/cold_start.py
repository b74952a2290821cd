"""Cold starts of pll_ctrl around the loop model at every ratio, run by cocotb inside Icarus.

`PLL_MODEL_PARAMS` names the parameter set and `PLL_MODEL_RESULTS` the JSON file that collects
one record per ratio code: lock time, the codes the logic picked and the settled loop.
"""

import json
import math
import os
from pathlib import Path

import cocotb

from pll.model import Loop, load_params
from pll.plant import Plant

RATIO_CODES = range(5)
LOCK_LIMIT = 2000
SETTLED_CYCLES = 64


def save(code, record):
    path = Path(os.environ["PLL_MODEL_RESULTS"])
    table = json.loads(path.read_text()) if path.exists() else {}
    table[str(code)] = record
    path.write_text(json.dumps(table, indent=1, sort_keys=True))


@cocotb.test()
@cocotb.parametrize(code=list(RATIO_CODES))
async def cold_start(dut, code):
    """Reset, calibration and lock at one ratio, then the loop held for a while in lock."""
    plant = Plant(dut, Loop(load_params(os.environ["PLL_MODEL_PARAMS"])))
    await plant.start()
    record = await plant.cold_start(code, LOCK_LIMIT)
    if record["locked"]:
        await plant.cycles(SETTLED_CYCLES)
        settled = plant.trace[-SETTLED_CYCLES // 2:]
        errors = [entry["error"] for entry in settled if not math.isnan(entry["error"])]
        record["still_locked"] = all(entry["locked"] for entry in settled)
        record["vctrl"] = sum(entry["vctrl"] for entry in settled) / len(settled)
        record["f_out"] = sum(entry["f_out"] for entry in settled) / len(settled)
        record["error_worst"] = max(errors, key=abs) if errors else None
    save(code, record)
    assert record["locked"] and not record["cal_fail"], f"ratio code {code}: {record}"
