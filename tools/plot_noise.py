"""Phase noise by source from a model bench run: python tools/plot_noise.py RUN_DIR OUT.png"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "ring": "ring",
    "v2i": "V-to-I",
    "loop_resistor": "R",
    "third_pole_resistor": "R3",
    "pump": "pump",
    "reference_input": "reference input",
    "pfd": "detector feedback input",
}


def results(folder):
    """The estimate in the run folder, or in its noise folder."""
    folder = Path(folder)
    for path in (folder / "phase_noise.json", folder / "noise" / "phase_noise.json"):
        if path.exists():
            return json.loads(path.read_text()), path.parent
    raise SystemExit(f"no phase_noise.json in {folder} or {folder / 'noise'}")


def main(folder, target):
    estimate, where = results(folder)
    frequency = np.asarray(estimate["frequency"])
    figure, axis = plt.subplots(figsize=(7.0, 4.5))
    total = np.zeros_like(frequency)
    for name, source in estimate["sources"].items():
        values = np.asarray(source["phase_noise"])
        total += values
        axis.semilogx(frequency, 10 * np.log10(values), linewidth=1.0,
                      label=f"{LABELS.get(name, name)}, {source['jitter_ps']:.2f} ps")
    axis.semilogx(frequency, 10 * np.log10(total), color="k", linewidth=1.6,
                  label=f"total, {estimate['jitter_ps']:.2f} ps rms")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", color="0.9", linewidth=0.5)
    axis.legend(fontsize=7, loc="lower left")
    codes = estimate["codes"]
    axis.set_title(f"phase noise at {estimate['carrier'] / 1e9:.1f} GHz by source, {estimate['corner']}, "
                   f"band {codes['band']}, icp {codes['icp']}, rtrim {codes['rtrim']}, estimate\n"
                   f"({where})", fontsize=8)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:3])
