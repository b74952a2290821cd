"""Static lead of the phase detector and pump with the edges it sees in the loop.

The detector deck of pll/pump_runs.py drives both inputs through equal inverters, so its static
lead holds the detector and pump alone. In the loop the reference arrives through the 200 ohm
source of the loop bench, with the lock window and the monitor on it, and the feedback edge is
made by the counter behind the output buffer. The two differ in slew, so the detector switches
a few picoseconds away from the half-supply crossings at which the loop's phase error is read.
This deck runs the output buffer and dividers at N = 16 from a 4 GHz ring stand-in, places
reference edges against the feedback edges it measures, and gives the lead for zero net pump
charge, read between the half-supply crossings. Its difference from the equal-edge deck at the
same control voltage and codes is the input skew that the model adds to the detector offset.
"""

from pathlib import Path

import numpy as np

from pll import deck, measure, spice
from pll.divider_run import core_blocks
from pll.measure import MeasurementError
from pll.pump_measure import cycle_charges, zero_crossing
from pll.pump_runs import (DETECTOR_NETS, FILTER_COPY, LEADS, OPTIONS, PERIOD, block_wires, code_sources,
                           control_block, run_static_case)

OUTPUT = 4.0e9            # output frequency at N = 16, the ratio of the loop bench
RATIO_CODE = 4            # N = 16
REF_EDGE = 25e-12         # reference source edge, as the loop bench's
REF_SOURCE = 200.0        # reference source resistance, as the loop bench's
SETTLED = 5e-9            # the first feedback edge compared comes after the counter settles
ENABLE_BEFORE = 1e-9      # detector enabled this long before the first compared edge
# The ring stand-in is an ideal source at N = 16, so the feedback period is exactly the
# reference's. The probe reads two feedback edges and places the later ones a period apart.
PROBE_RISES = 2
PROBE_SPARE = 0.25e-9
# a 50 ps cap ends the start from zero in "timestep too small" in the output buffer
STEP_CAP = 5e-12
DIV2_STATE = "v(xdivider.xdiv2.vd2)={vdd} v(xdivider.xdiv2.pre)={vdd} v(xdivider.xdiv2.sense)=0"

# the ring's two opposite phases, swinging 0 to 0.64 vdd as the ring does at its top
RING = """* ring stand-in: two opposite phases at the output frequency, into the real output buffer
vp0 source0 0 sin({{0.32*vdd}} {{0.32*vdd}} {frequency:.6g} 0 0 0)
vp4 source4 0 sin({{0.32*vdd}} {{0.32*vdd}} {frequency:.6g} 0 0 180)
* about the ring's swing over the current of one of its eight nodes (1.1 mA in all at typ)
rp0 source0 p0 3k
rp4 source4 p4 3k
xbuf p0 p4 vco_out vdd 0 outbuf
cout vco_out 0 {{20f*cap_scale}}
xdivider vco_out ratio0 ratio1 ratio2 fb state0 state1 state2 state3 vdd 0 pll_divider
vratio0 ratio0 0 {{{r0}*vdd}}
vratio1 ratio1 0 {{{r1}*vdd}}
vratio2 ratio2 0 {{{r2}*vdd}}
cstate0 state0 0 {{(0.3f+wire_block)*cap_scale}}
cstate1 state1 0 {{(0.3f+wire_block)*cap_scale}}
cstate2 state2 0 {{(0.3f+wire_block)*cap_scale}}
cstate3 state3 0 {{(0.3f+wire_block)*cap_scale}}
"""

# the blocks on ref and fb in the loop, as analog/pll_core.sp joins them
DETECTOR = """* reference from the loop bench's source; detector, pump, lock window and monitor as in the core
vrefsrc refsrc 0 pwl({ref_points})
rrefsrc refsrc ref {source:.6g}
ven en 0 pwl(0 0 {enable:.6g} 0 {enable_end:.6g} {{vdd}})
vbleed bleed 0 0
vcal cal 0 0
vclear clear 0 {{vdd}}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {{vdd}}
{codes}
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 bleed out vdd 0 cp
xwin ref fb ref_ok fb_ok vdd 0 lockwin
xmon ref fb cal clear trim0 trim1 trim2 trim3 trim4 trim5 flag vdd 0 monitor
{wires}
{filter_copy}"""

# the feedback's loads when the detector is left out: the detector, lock window and monitor inputs
FEEDBACK_LOAD = "cfb fb 0 {(1.5f+wire_block)*cap_scale}\n"

DECK = """{title}
vdd vdd 0 {{vdd}}
{core}{ring}{blocks}
.ic {div2_state}
{control}"""


def ratio_bits(code=RATIO_CODE):
    return {f"r{bit}": (code >> bit) & 1 for bit in range(3)}


def reference_points(edges, vdd, period=PERIOD):
    """Piecewise-linear reference, low at the start, rising REF_EDGE after each given time and
    falling half a period later."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + REF_EDGE, vdd), (edge + period / 2, vdd),
                   (edge + period / 2 + REF_EDGE, 0.0)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def deck_text(vdd, name, stop, blocks, vectors, step_cap=STEP_CAP):
    ring = RING.format(frequency=OUTPUT, **{key: value for key, value in ratio_bits().items()})
    control = control_block(OPTIONS, f"tran 1p {stop:.6g} 0 {step_cap:.6g} uic", name, vectors)
    return DECK.format(title=f"detector with the loop's edges: {name}", core=core_blocks(), ring=ring,
                       blocks=blocks, div2_state=DIV2_STATE.format(vdd=vdd), control=control)


def run(context, text, name):
    folder = Path(context["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(deck.assemble(text, context["header"], context["netlist"]), folder, name)
    return spice.read_table(folder / f"{name}.txt")


def column(table, name):
    if name not in table:
        raise MeasurementError(f"the run wrote no {name}")
    return table[name]


def feedback_rises(table, vdd, start, count, measured=None):
    """The first `count` rising feedback crossings after `start`, one reference period apart. The
    first `measured` of them (all by default) are read from the table, and the rest follow them
    at whole periods."""
    measured = count if measured is None else measured
    if not 2 <= measured <= count:
        raise MeasurementError(f"{measured} measured feedback edges cannot place {count}")
    rises = measure.crossings(column(table, "time"), column(table, "v(fb)"), 0.5 * vdd, "rise")
    rises = rises[rises >= start][:measured]
    if rises.size < measured:
        raise MeasurementError(f"the counter gave {rises.size} feedback edges after {start:.3g} s, "
                               f"not {measured}")
    if np.any(np.abs(np.diff(rises) - PERIOD) > 0.01 * PERIOD):
        raise MeasurementError("the feedback edges are not one reference period apart")
    return np.concatenate((rises, rises[-1] + PERIOD * np.arange(1, count - measured + 1)))


def paired_leads(table, vdd, count):
    """Reference and feedback rising crossings of each compared cycle, and the lead fb minus ref."""
    level = 0.5 * float(vdd)
    ref_edges, leads = measure.phase_errors(column(table, "time"), column(table, "v(ref)"),
                                            column(table, "v(fb)"), level)
    if ref_edges.size != count:
        raise MeasurementError(f"{ref_edges.size} reference edges, the deck places {count}")
    return ref_edges, leads


def edge_lead(table, vdd, count):
    """Lead (fb minus ref, s) for zero net pump charge per cycle, read at the half-supply
    crossings of the reference and feedback as the loop reads its phase error."""
    ref_edges, leads = paired_leads(table, vdd, count)
    charges = cycle_charges(table["time"], column(table, "i(Vsense)"), list(ref_edges), PERIOD)
    order = np.argsort(leads)
    return zero_crossing(leads[order], np.asarray(charges)[order])


def loop_edge_lead(context, folder, vctrl, codes):
    """Static lead with the loop's edges at one control voltage and pump codes (s)."""
    context = dict(context, folder=Path(folder))
    vdd = float(context["vdd"])
    count = len(LEADS)
    stop = SETTLED + PROBE_RISES * PERIOD + PROBE_SPARE
    probe = run(context, deck_text(vdd, "edges_probe", stop, FEEDBACK_LOAD, "v(fb)"), "edges_probe")
    rises = feedback_rises(probe, vdd, SETTLED, count, PROBE_RISES)
    # the reference rises so that its half-supply crossing leads the feedback's by LEADS
    references = [rise - lead - REF_EDGE / 2 for rise, lead in zip(rises, LEADS)]
    blocks = DETECTOR.format(ref_points=reference_points(references, vdd), source=REF_SOURCE,
                             enable=rises[0] - ENABLE_BEFORE, enable_end=rises[0] - ENABLE_BEFORE + 20e-12,
                             codes=code_sources(*codes), wires=block_wires(DETECTOR_NETS),
                             filter_copy=FILTER_COPY.format(vctrl=vctrl))
    stop = rises[-1] + 0.75 * PERIOD + 20e-12
    table = run(context, deck_text(vdd, "edges", stop, blocks, "i(Vsense) v(ref) v(fb) v(vctrl)"), "edges")
    return edge_lead(table, vdd, count)


def input_skew(context, folder, vctrl, codes):
    """Static lead with the loop's edges minus that of the equal-edge detector deck, at the same
    control voltage and codes (s): the shift of the loop's settled phase error that the edges add."""
    folder = Path(folder)
    loop = loop_edge_lead(context, folder, vctrl, codes)
    equal, _, _ = run_static_case(dict(context, folder=folder), vctrl, codes, step_cap=STEP_CAP)
    return {"loop_lead": loop, "equal_lead": equal, "skew": loop - equal}
