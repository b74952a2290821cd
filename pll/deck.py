"""Run a plain bench deck at a corner: python -m pll.deck benches/NAME.cir --corner typ."""

import argparse
import sys
from pathlib import Path

from pll import spice


def assemble(deck_text, header, netlist, params=None):
    """Put the corner header, shared parameters and cells after the deck's title line."""
    title, _, body = deck_text.partition("\n")
    extra = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    return (f"{title}\n{header}.include {spice.ANALOG / 'params.inc'}\n{extra}"
            f"{netlist}\n{body}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir", help="run folder (default build/runs/CORNER/DECK)")
    parser.add_argument("--param", action="append", default=[], help="KEY=VALUE after the header")
    parser.add_argument("--at", action="append", default=[], help="corner parameter KEY=VALUE")
    args = parser.parse_args(argv)

    deck = Path(args.deck)
    overrides = dict(item.split("=", 1) for item in args.at)
    params = dict(item.split("=", 1) for item in args.param)
    header = spice.corner_header(args.corner, overrides)
    cells = spice.cell_netlist(deck.read_text())
    folder = Path(args.dir) if args.dir else spice.ROOT / "build" / "runs" / args.corner / deck.stem
    text = assemble(deck.read_text(), header, cells, params)
    try:
        log, cpu = spice.run(text, folder, deck.stem)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    print(log)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
