"""Clock sources and measures of benches/pfd.cir: python tools/pfd_cases.py [--check]

The deck holds the output of this script between its marker lines, so edit the cases here and run
it again. With --check it only reports whether the deck is up to date.
"""

import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "benches" / "pfd.cir"
PERIOD = 4e-9
EDGE = 25e-12
REF_HIGH = 2e-9

# reset pulse, polarity and enable cycles every 4 ns (ref edge, fb edge)
SHORT = [(1.0e-9, 1.0e-9), (5.0e-9, 5.03e-9), (9.03e-9, 9.0e-9), (13.0e-9, 13.002e-9),
         (17.002e-9, 17.0e-9), (21.0e-9, 21.03e-9), (25.0e-9, 25.0e-9)]

LONG_START = 30e-9
OFFSETS = (1.8e-9, 2.5e-9, 3.5e-9)
DUTIES = (0.5, 0.406)
# each long case ends this long after its later edge, so every pulse is over before the next
LONG_TAIL = 3.5e-9

# 10% offsets each way, one whole beat of ten reference cycles each
SLOW_FB_PERIOD = PERIOD * 10 / 9
FAST_FB_PERIOD = PERIOD * 10 / 11
BEAT_CYCLES = 10
FREQUENCY_DUTY = 0.406

SOURCE_BEGIN = "* clocks, written by tools/pfd_cases.py"
SOURCE_END = "* end of the written clocks"
MEASURE_BEGIN = "* long offsets and frequency offsets, written by tools/pfd_cases.py"
MEASURE_END = "* end of the written measures"


def long_cases():
    """(name, ref edge, fb edge, fb high time, window start, window stop) of each long offset."""
    cases = []
    start = LONG_START
    for duty in DUTIES:
        for offset in OFFSETS:
            for side in ("early", "late"):
                if side == "early":
                    fb, ref = start, start + offset
                else:
                    ref, fb = start, start + offset
                stop = start + offset + LONG_TAIL
                name = f"fb_{side}_{round(offset * 1e12)}_duty{round(duty * 1000)}"
                cases.append((name, ref, fb, duty * PERIOD, start - 0.5e-9, stop - 0.5e-9))
                start = stop
    return cases


def frequency_runs(start):
    """Reference and feedback edges of the two runs, and their (name, window start, stop)."""
    refs = [start + index * PERIOD for index in range(2 * BEAT_CYCLES + 1)]
    middle = start + BEAT_CYCLES * PERIOD
    fbs = [start + index * SLOW_FB_PERIOD for index in range(9)]
    fbs += [middle + index * FAST_FB_PERIOD for index in range(11)]
    fbs.append(start + 2 * BEAT_CYCLES * PERIOD)
    windows = [("fb_slow", start - PERIOD / 4, middle - PERIOD / 4),
               ("fb_fast", middle - PERIOD / 4, refs[-1] - PERIOD / 4)]
    return refs, fbs, windows


def timeline():
    """Every (ref edge, ref high), (fb edge, fb high) in time order, with the windows to measure."""
    refs = [(ref, REF_HIGH) for ref, _ in SHORT]
    fbs = [(fb, REF_HIGH) for _, fb in SHORT]
    cases = long_cases()
    for _, ref, fb, fb_high, _, _ in cases:
        refs.append((ref, REF_HIGH))
        fbs.append((fb, fb_high))
    ref_edges, fb_edges, windows = frequency_runs(cases[-1][5] + 1.5e-9)
    refs += [(edge, REF_HIGH) for edge in ref_edges]
    fbs += [(edge, FREQUENCY_DUTY * PERIOD) for edge in fb_edges[:-1]] + [(fb_edges[-1], REF_HIGH)]
    stop = ref_edges[-1] + REF_HIGH + 0.5e-9
    return sorted(refs), sorted(fbs), cases, windows, stop


def source(name, node, pulses):
    """Inverted clock for the buffering inverter: it falls where the clock must rise."""
    points = [(0.0, "{vdd}")]
    for edge, high in pulses:
        points += [(edge, "{vdd}"), (edge + EDGE, "0"), (edge + high, "0"),
                   (edge + high + EDGE, "{vdd}")]
    for (first, _), (second, _) in zip(points, points[1:]):
        if second < first:
            raise ValueError(f"{name}: pulses overlap near {second:.4g} s")
    words = [f"{time * 1e9:.4f}n {value}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[index:index + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def source_block():
    refs, fbs, _, _, _ = timeline()
    return "\n".join([source("Vrefsrc", "refsrc", refs), source("Vfbsrc", "fbsrc", fbs)])


def measure_block():
    _, _, cases, windows, stop = timeline()
    lines = []
    for name, _, _, _, start, end in cases:
        for pulse in ("up", "dn"):
            lines.append(f"meas tran {name}_{pulse} trig v({pulse}) val=$&half rise=1 td={start * 1e9:.4f}n"
                         f" targ v({pulse}) val=$&half fall=1 td={start * 1e9:.4f}n")
        lines.append(f"meas tran {name}_q integ i(Vsense) from={start * 1e9:.4f}n to={end * 1e9:.4f}n")
    for name, start, end in windows:
        lines.append(f"meas tran {name}_q integ i(Vsense) from={start * 1e9:.4f}n to={end * 1e9:.4f}n")
    for name, *_ in cases:
        lines += [f"let {name}_up_ps = {name}_up*1e12",
                  f"let {name}_dn_ps = {name}_dn*1e12",
                  f"let {name}_charge_fc = {name}_q*1e15",
                  f'echo "{name}_up_ps = $&{name}_up_ps"',
                  f'echo "{name}_dn_ps = $&{name}_dn_ps"',
                  f'echo "{name}_charge_fc = $&{name}_charge_fc"']
    for name, *_ in windows:
        lines += [f"let {name}_charge_fc = {name}_q*1e15/{BEAT_CYCLES}",
                  f'echo "{name}_charge_fc = $&{name}_charge_fc"']
    return "\n".join(lines), stop


def replace(text, begin, end, block):
    head, found, rest = text.partition(begin + "\n")
    if not found or end not in rest:
        raise SystemExit(f"{DECK} lacks the marker lines {begin!r} and {end!r}")
    _, _, tail = rest.partition(end + "\n")
    return f"{head}{begin}\n{block}\n{end}\n{tail}"


def written(text):
    measures, stop = measure_block()
    text = replace(text, SOURCE_BEGIN, SOURCE_END, source_block())
    text = replace(text, MEASURE_BEGIN, MEASURE_END, measures)
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.startswith("tran "):
            lines[index] = f"tran 1p {stop * 1e9:.1f}n 0 5p\n"
    return "".join(lines)


def main(argv):
    text = DECK.read_text()
    new = written(text)
    if "--check" in argv:
        print("up to date" if new == text else f"{DECK} differs from tools/pfd_cases.py")
        return 0 if new == text else 1
    DECK.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
