"""Band curves as the model reads them: python tools/plot_tuning.py OUT.png SET.json..."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from pll.model import Loop, load_params  # noqa: E402

COLOURS = {"typ": "C0", "slow_hot": "C3", "fast_cold": "C2"}
WINDOW = (0.20, 0.45)


def main(target, sets):
    figure, axis = plt.subplots(figsize=(6.4, 4.6))
    for path in sets:
        params = load_params(path)
        loop = Loop(params)
        corner = params.get("corner", Path(path).stem)
        colour = COLOURS.get(corner, "k")
        controls = np.asarray(params["oscillator"]["controls"])
        dense = np.linspace(controls[0], controls[-1], 80)
        for band, row in enumerate(params["oscillator"]["frequencies"]):
            axis.plot(dense, [loop.frequency(v, band) / 1e9 for v in dense], color=colour, linewidth=0.7,
                      label=corner if band == 0 else None)
            axis.plot(controls, np.asarray(row) / 1e9, "o", color=colour, markersize=2)
    axis.axhspan(2.0, 4.0, color="0.92")
    for edge in WINDOW:
        axis.axvline(edge, color="0.6", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("oscillator frequency (GHz)")
    axis.set_title("16 bands, measured points and the model's curves, schematic", fontsize=10)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
