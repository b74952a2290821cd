"""Decks of the RC calibration replica: its code loop, corner contexts and the trim range cases."""

import os
from pathlib import Path

from pll import deck, filter_measure, spice
from pll.measure import MeasurementError
from pll.pump_measure import run_with_fallback

BENCHES = spice.ROOT / "benches"
NOMINAL_CODE = 20
LOOP = "let code = 0\nwhile code < 32\n"
# the deck's own options come first, so a deck that finds its operating point runs as it stands
# (code 18 found none with p-channel lvt legs at the fast-devices, slow-passives crossing)
SOLVER_SETTINGS = ("", "pivrel=1e-2", "noopiter", "noopiter pivrel=1e-2")

# R·C spread that the trim must absorb, each split both ways between R and C
RANGE_CASES = (
    ("high", 0, {"res_scale": 1.5, "cap_scale": 1.0}),
    ("high", 0, {"res_scale": 1.0, "cap_scale": 1.5}),
    ("low", 31, {"res_scale": 0.6, "cap_scale": 1.0}),
    ("low", 31, {"res_scale": 1.0, "cap_scale": 0.6}),
)


def with_params(context, overrides):
    """Copy of a context whose header ends with the overrides, which win over the corner's own."""
    extra = "".join(f".param {key}={value}\n" for key, value in overrides.items())
    return dict(context, header=context["header"] + extra)


def corner_context(name, overrides=None):
    overrides = overrides or {}
    if os.environ.get("SIGNOFF_HEADER"):
        return with_params(spice.bench_context(), overrides)
    return {
        "corner": name,
        "vdd": spice.corner_entry(name)["vdd"],
        "header": spice.corner_header(name, overrides),
        "netlist": spice.cell_netlist(),
        "folder": Path(os.environ.get("PLL_RUN_DIR", spice.ROOT / "build" / "runs" / "filter")) / name,
    }


def bench_text(code=None, seed=None, setting=""):
    text = (BENCHES / "rc_cal.cir").read_text()
    if LOOP not in text or ".control\n" not in text:
        raise MeasurementError("rc_cal.cir no longer holds the code loop this script edits")
    if code is not None:
        text = text.replace(LOOP, f"let code = {code}\nwhile code < {code + 1}\n")
    if seed is not None:
        text = text.replace(".control\n", f".option seed={seed}\n.control\n", 1)
    if setting:
        text = text.replace(".control\n", f".option {setting}\n.control\n", 1)
    return text


def simulate(context, label, code=None, seed=None):
    params = {"mismatch": 1} if seed is not None else None

    def make_deck(setting):
        return deck.assemble(bench_text(code, seed, setting), context["header"], context["netlist"], params)

    log, cpu, _ = run_with_fallback(make_deck, Path(context["folder"]) / label, "rc_cal", SOLVER_SETTINGS)
    codes = range(32) if code is None else [code]
    return filter_measure.rc_cal_rows(log, codes), cpu


def range_figures(name, target, base=None):
    """Margins of the end codes against the target; positive means the code reaches past it.

    The cases are run at the named corner, or on the header of the context `base` when one is given.
    """
    delays = []
    cpu = 0.0
    for index, (side, code, overrides) in enumerate(RANGE_CASES):
        context = with_params(base, overrides) if base else corner_context(name, overrides)
        rows, seconds = simulate(context, f"rc_cal_range{index}", code=code)
        cpu += seconds
        delays.append((side, rows[code][0]))
    margins = filter_measure.range_margins(delays, target)
    return {
        "range_rc15_code0_margin_pct": 100 * margins["high"],
        "range_rc06_code31_margin_pct": 100 * margins["low"],
    }, cpu
