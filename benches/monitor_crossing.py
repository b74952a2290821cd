#!/usr/bin/env python
"""Run a plain monitor or lock-window deck at a corner or a crossing, with mismatch for a seed."""

import argparse
import sys
from pathlib import Path

import monitor_stimulus as stimulus
from pll import deck, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("crossing", choices=sorted(stimulus.CROSSINGS) + sorted(spice.corners()))
    parser.add_argument("--seed", type=int, help="turn mismatch on with this seed")
    parser.add_argument("--dir", help="run folder (default build/runs/CROSSING/DECK)")
    args = parser.parse_args(argv)

    path = Path(args.deck)
    text = path.read_text()
    folder = Path(args.dir) if args.dir else spice.ROOT / "build" / "runs" / args.crossing / path.stem
    header = (stimulus.crossing_header(args.crossing) if args.crossing in stimulus.CROSSINGS
              else spice.corner_header(args.crossing))
    title, _, body = text.partition("\n")
    if args.seed is not None:
        text = f"{title}\n.option seed={args.seed}\n{body}"
    params = {"mismatch": 1} if args.seed is not None else None
    full = deck.assemble(text, header, spice.cell_netlist(text), params)
    try:
        log, cpu = spice.run(full, folder, path.stem)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    print(log)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
