"""Sources and deck assembly shared by the monitor benches."""

import os
import re
import sys
from pathlib import Path

from pll import deck, spice
from pll.monitor_measure import trim_bits

EDGE = 25e-12
SOURCE_OHMS = 300
PERIOD = 4e-9

# rshunt lets the operating point converge, and the low charge tolerance avoids most transient stops
OPTIONS = ".option rshunt=1e12\n.option method=trap chgtol=1e-17\n"


def context(corner):
    """Corner, header and cells from signoff, from the tree, or for a named crossing."""
    if corner in spice.CROSSINGS:
        return {"corner": corner, "vdd": spice.CROSSINGS[corner]["vdd"],
                "header": spice.corner_header(corner), "netlist": spice.cell_netlist("monitor")}
    if "SIGNOFF_NETLIST" in os.environ:
        return spice.bench_context(corner)
    return {"corner": corner, "vdd": spice.corners()[corner]["vdd"],
            "header": spice.corner_header(corner), "netlist": spice.cell_netlist("monitor")}


def folder(ctx, bench, given=None):
    return Path(given) if given else spice.ROOT / "build" / "runs" / ctx["corner"] / bench


def assemble(body, ctx, seed=None):
    """Deck text with the corner header, mismatch on for a seed, and the cells."""
    title, _, rest = body.partition("\n")
    params = {"mismatch": 1} if seed is not None else {}
    options = OPTIONS if seed is None else OPTIONS + f".option seed={seed}\n"
    return deck.assemble(f"{title}\n{options}{rest}", ctx["header"], ctx["netlist"], params)


def driven(name, wave):
    """A source with its 300 ohm output resistance and the wire of a net between blocks."""
    return (f"v{name}src {name}src 0 {wave}\n"
            f"r{name} {name}src {name} {SOURCE_OHMS}\n"
            f"c{name} {name} vss {{wire_block*cap_scale}}\n")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def steps(levels, dwell, vdd, start=0.0):
    """Points of a logic waveform holding each level for dwell, with real edges between."""
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge_at = start + index * dwell
            points += [(edge_at, levels[index - 1] * vdd), (edge_at + EDGE, levels[index] * vdd)]
    return points


def trim_sources(codes, dwell, vdd, start=0.0):
    """trim0..trim5 stepping through codes, each held for dwell."""
    bits = [trim_bits(code) for code in codes]
    if len(codes) == 1:
        return "".join(f"vtrim{bit} trim{bit} 0 {bits[0][bit] * vdd}\n" for bit in range(6))
    text = ""
    for bit in range(6):
        levels = [row[bit] for row in bits]
        text += f"vtrim{bit} trim{bit} 0 {pwl(steps(levels, dwell, vdd, start))}\n"
    return text


def clock_points(edges, highs, vdd):
    """Clock with a rising edge at each time in edges, high for the matching time in highs."""
    points = [(0.0, 0.0)]
    for rise, high in zip(edges, highs):
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    return points


RETRIES = []


def run(text, folder, name):
    """Run a deck and return (log, CPU seconds); a failed run stops the bench with an error."""
    try:
        return simulate(text, folder, name)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        raise SystemExit(1)


def simulate(text, folder, name):
    """Run a deck and return (log, CPU seconds); a run that still fails after the retries raises.

    A transient that stops on "timestep too small" is run again under method=gear, and then
    with its step cap halved as well. The solver stops at scattered points with the kit's
    models, and the damped method gets past most of them. Each retry is kept in RETRIES and
    printed by the bench. The CPU of failed attempts is counted, in the error's cpu as well.
    """
    cpu = 0.0
    for attempt in range(3):
        try:
            log, spent = spice.run(text, folder, name)
            return log, cpu + spent
        except spice.SimulationError as error:
            cpu += error.cpu
            found = re.search(r"^\.tran (\S+) (\S+) (\S+) (\S+)$", text, re.MULTILINE)
            log = Path(folder) / f"{name}.log"
            text_seen = str(error) + (log.read_text(errors="replace") if log.exists() else "")
            if "timestep too small" not in text_seen.lower() or not found or attempt == 2:
                error.cpu = cpu
                raise
            if attempt == 0:
                text = text.replace("method=trap", "method=gear")
                RETRIES.append(f"{folder}/{name} method=gear")
            else:
                cap = spice_value(found.group(4)) / 2
                text = text.replace(found.group(0), f".tran {found.group(1)} {found.group(2)} {found.group(3)} {cap:.3e}")
                RETRIES.append(f"{folder}/{name} method=gear, step cap {cap:.3e}")


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
