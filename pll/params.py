"""Model parameter set of one corner from its block runs: python -m pll.params --corner typ OUT.json"""

import argparse
import json
import os
import sys
from pathlib import Path

from pll import characterise, spice
from pll.measure import MeasurementError
from pll.model import check_params


def write(params, path, command, run, cpu):
    params = dict(params)
    params["made_by"] = {"command": command, "run": str(run), "cpu_s": round(cpu, 1)}
    check_params(params)
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--corner", default="typ", help="a corner of the limits or a crossing")
    parser.add_argument("--rtrim", type=int, help="resistor code of the pump run (default: nearest the target)")
    parser.add_argument("--run", help="run folder (default build/params/CORNER)")
    parser.add_argument("--workers", type=int, default=characterise.WORKERS, help="simulator processes at once")
    args = parser.parse_args(argv)

    os.environ["PLL_CORNER"] = args.corner
    folder = Path(args.run) if args.run else spice.ROOT / "build" / "params" / args.corner
    os.environ["PLL_RUN_DIR"] = str(folder)
    context = spice.bench_context()
    before = characterise.children_cpu()
    try:
        params = characterise.parameter_set(context, folder, args.rtrim, args.workers)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    command = "python -m pll.params " + " ".join(argv if argv is not None else sys.argv[1:])
    run = folder.relative_to(spice.ROOT) if folder.is_absolute() and spice.ROOT in folder.parents else folder
    write(params, args.output, command, run, characterise.children_cpu() - before)
    return 0


if __name__ == "__main__":
    sys.exit(main())
