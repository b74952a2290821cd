"""Run a plain bench deck at a corner: python -m pll.deck benches/NAME.cir --corner typ."""

import argparse
import sys
from pathlib import Path

from pll import spice


def assemble(deck_text, header, netlist, params=None, seed=None):
    """Put the corner header, shared parameters and cells after the deck's title line.

    A seed turns mismatch on; it goes ahead of the header because ngspice keeps the first seed.
    """
    title, _, body = deck_text.partition("\n")
    params = dict(params or {})
    seeding = ""
    if seed is not None:
        params["mismatch"] = 1
        seeding = f".option seed={seed}\n"
    extra = "".join(f".param {key}={value}\n" for key, value in params.items())
    return (f"{title}\n{seeding}{spice.without_seed(header)}.include {spice.ANALOG / 'params.inc'}\n"
            f"{extra}{netlist}\n{body}")


def override(text, params):
    """The deck with .param lines put ahead of its control block. ngspice keeps the last value of
    a parameter, so these win over the deck's own defaults."""
    if not params:
        return text
    lines = text.splitlines(keepends=True)
    words = [line.split()[0].lower() if line.split() else "" for line in lines]
    if ".control" in words:
        at = words.index(".control")
    elif ".end" in words:
        at = words.index(".end")
    else:
        raise ValueError("the deck has neither a control block nor an .end line")
    extra = [f".param {key}={value}\n" for key, value in params.items()]
    return "".join(lines[:at] + extra + lines[at:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ", help="a corner of the limits or a crossing")
    parser.add_argument("--seed", type=int, help="turn mismatch on with this fixed seed")
    parser.add_argument("--dir", help="run folder (default build/runs/CORNER/DECK)")
    parser.add_argument("--param", action="append", default=[],
                        help="KEY=VALUE, over the deck's own value of KEY")
    parser.add_argument("--at", action="append", default=[], help="corner parameter KEY=VALUE")
    args = parser.parse_args(argv)

    deck = Path(args.deck)
    overrides = dict(item.split("=", 1) for item in args.at)
    params = dict(item.split("=", 1) for item in args.param)
    header = spice.corner_header(args.corner, overrides)
    cells = spice.cell_netlist(deck.read_text())
    folder = Path(args.dir) if args.dir else spice.ROOT / "build" / "runs" / args.corner / deck.stem
    text = override(assemble(deck.read_text(), header, cells, seed=args.seed), params)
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
