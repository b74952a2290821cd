"""logic bench: pll_ctrl closed around the loop model in cocotb on Icarus, and the reset test."""

import json
import os
import resource
import sys
import time
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent

# this tree's package ahead of the installed one, so that a patched copy of the tree runs its own RTL
sys.path.insert(0, str(ROOT))
from pll import plant  # noqa: E402

CORNERS = ("typ", "slow_hot", "fast_cold")
REQUIRED = ("reset_unknown_outputs", "calibration_failure_flagged")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("PLL_RUN_DIR") or ROOT / "build/runs/logic")
    cases = Path(os.environ.get("PLL_LOGIC_CASES", ROOT / "tests/cases")).resolve()
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures_file = folder / "figures.json"
    figures_file.unlink(missing_ok=True)
    errors = [f"no parameter set {cases / f'{corner}.json'}" for corner in CORNERS
              if not (cases / f"{corner}.json").is_file()]

    begin = time.process_time()
    tests, failures = plant.run_tests(folder / "sim", "logic_cases", python_path=[BENCHES],
                                      environment={"PLL_LOGIC_CASES": str(cases),
                                                   "PLL_LOGIC_RUN": str(folder)})
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - begin + children.ru_utime + children.ru_stime

    figures = json.loads(figures_file.read_text()) if figures_file.is_file() else {}
    for name, problems in sorted(figures.pop("failed", {}).items()):
        for problem in problems:
            print(f"failed {name}: {problem}")
    print(f"tests = {tests}")
    print(f"failures = {failures}")
    for name in REQUIRED:
        if name in figures:
            print(f"{name} = {figures.pop(name)}")
        else:
            errors.append(f"the cases gave no {name}")
    for name, value in sorted(figures.items()):
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu:.1f}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
