"""Band frequencies at the window ends from vco bench logs: python tools/plot_tuning.py OUT.png LOG..."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BAND = re.compile(r"^band_(\d\d)_(low|high)_ghz\s*=\s*(\S+)", re.MULTILINE)
WINDOW = {"low": 0.20, "high": 0.45}


def bands(text):
    table = {}
    for band, end, value in BAND.findall(text):
        table.setdefault(int(band), {})[end] = float(value)
    if len(table) != 16 or any(len(ends) != 2 for ends in table.values()):
        raise ValueError("the log does not hold both window ends of all 16 bands")
    return table


def main(target, logs):
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    styles = {"typ": "C0", "slow_hot": "C3", "fast_cold": "C2"}
    for log in logs:
        corner = Path(log).parent.name
        table = bands(Path(log).read_text())
        for band, ends in sorted(table.items()):
            axis.plot([WINDOW["low"], WINDOW["high"]], [ends["low"], ends["high"]], "o-",
                      color=styles.get(corner, "k"), markersize=2.5, linewidth=0.8,
                      label=corner if band == 0 else None)
    axis.axhspan(2.0, 4.0, color="0.92")
    axis.set_xlabel("vctrl (V), window ends")
    axis.set_ylabel("oscillator frequency (GHz)")
    axis.set_title("16 bands at the window ends, schematic, vco bench", fontsize=10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
