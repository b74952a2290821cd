"""Lock transient plot from a loop bench run folder: python tools/plot_lock.py RUN_DIR OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pll import spice  # noqa: E402


def main(folder, target):
    folder = Path(folder)
    data = spice.read_table(folder / "loop.txt")
    edges = np.loadtxt(folder / "phase_errors.txt", ndmin=2)
    start = edges[0, 0]
    cycles = (edges[:, 0] - start) / 4e-9
    time_ns = (data["time"] - start) * 1e9

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    top.plot(cycles, edges[:, 1] * 1e12, "o-", markersize=3)
    top.axhspan(-30, 30, color="0.9")
    top.set_ylabel("phase error (ps)")
    middle.plot(time_ns / 4, data["v(vctrl)"] * 1e3, linewidth=0.8)
    middle.set_ylabel("vctrl (mV)")
    bottom.plot(time_ns / 4, data["v(lock)"], linewidth=1.0)
    bottom.set_ylabel("lock")
    bottom.set_xlabel("reference cycles from the first compared edge")
    bottom.set_xlim(-0.5, cycles[-1] + 0.5)
    figure.suptitle(f"lock transient, {folder.name}, schematic", fontsize=10)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
