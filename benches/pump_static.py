"""Static phase error of the phase detector and pump: the reference lead for zero net charge per cycle."""

import sys

import numpy as np

from pll import deck, spice
from pll.measure import MeasurementError
from pll.pump_measure import cycle_charges, run_with_fallback, worst, zero_crossing

SEEDS = range(1, 21)
WINDOW = (0.200, 0.325, 0.450)
PERIOD = 4e-9
FIRST_EDGE = 1e-9
EDGE = 25e-12

# reference lead of each cycle
LEADS = (0.0, -20e-12, 20e-12)

BENCH = """phase detector and pump at a fixed control voltage
{seed_option}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vbleed bleed 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 {{vdd}}
Vicp3 icp3 0 {{vdd}}
Vicp4 icp4 0 0
Vrtrim0 rtrim0 0 0
Vrtrim1 rtrim1 0 0
Vrtrim2 rtrim2 0 {{vdd}}
Vrtrim3 rtrim3 0 0
Vrtrim4 rtrim4 0 {{vdd}}

* clocks with real edges, smoothed and buffered
Vrefsrc refsrc 0 pwl({ref_points})
Vfbsrc fbsrc 0 pwl({fb_points})
Rrefsrc refsrc refslow 1k
Crefslow refslow 0 10f
Rfbsrc fbsrc fbslow 1k
Cfbslow fbslow 0 10f
Nrefp ref refslow vdd vdd pmos_rvt l=20n nfin=3 delvtrand={{dvt(3,20n)}}
Nrefn ref refslow 0 0 nmos_rvt l=20n nfin=3 delvtrand={{dvt(3,20n)}}
Nfbp fb fbslow vdd vdd pmos_rvt l=20n nfin=3 delvtrand={{dvt(3,20n)}}
Nfbn fb fbslow 0 0 nmos_rvt l=20n nfin=3 delvtrand={{dvt(3,20n)}}

* logic levels at the start, so that the first newton steps stay near the solution
.nodeset v(refslow)={{vdd}} v(fbslow)={{vdd}} v(ref)=0 v(fb)=0 v(up)=0 v(dn)=0 v(upb)={{vdd}} v(dnb)={{vdd}}

xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 bleed out vdd 0 cp

* wires between blocks
Cwref ref 0 {{wire_block*cap_scale}}
Cwfb fb 0 {{wire_block*cap_scale}}
Cwup up 0 {{wire_block*cap_scale}}
Cwupb upb 0 {{wire_block*cap_scale}}
Cwdn dn 0 {{wire_block*cap_scale}}
Cwdnb dnb 0 {{wire_block*cap_scale}}
Cwout out 0 {{wire_block*cap_scale}}

* loop filter copy, started at the control voltage
Vsense out vctrl 0
Cpole vctrl 0 {{30f*cap_scale}}
Rzero vctrl c1top {{8.2k*res_scale}}
Cintegral c1top 0 {{4p*cap_scale}}
.ic v(vctrl)={vctrl} v(c1top)={vctrl} v(out)={vctrl}

.control
option method=trap rshunt=1e12 chgtol=1e-16 reltol=1e-4 {solver}
tran 1p {stop:.6g} 0 {step_cap}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {name}.txt i(Vsense) v(ref) v(fb) v(vctrl)
echo bench done
.endc
.end
"""


def clock(edges, vdd):
    """Inverted source for the buffering inverter: it falls where the clock must rise."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge, vdd), (edge + EDGE, 0.0), (edge + PERIOD / 2, 0.0),
                   (edge + PERIOD / 2 + EDGE, vdd)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


# Between edges a 50 ps step cap gave the static error of a 5 ps cap within 0.01 ps (typ, 0.325 V)
# at a third of the CPU, so the seed sweep uses it.
def build(vctrl, vdd, name, seed=None, step_cap=50e-12, solver=""):
    references = [FIRST_EDGE + index * PERIOD for index in range(len(LEADS))]
    feedbacks = [edge + lead for edge, lead in zip(references, LEADS)]
    stop = references[-1] + 0.75 * PERIOD + 20e-12
    return BENCH.format(
        seed_option=f".option seed={seed}" if seed is not None else "",
        ref_points=clock(references, vdd), fb_points=clock(feedbacks, vdd),
        vctrl=vctrl, stop=stop, step_cap=f"{step_cap:.6g}", name=name, solver=solver), references


def static_error(table, references):
    """Reference lead for zero net charge per cycle."""
    charges = cycle_charges(table["time"], table["i(Vsense)"], references, PERIOD)
    order = np.argsort(LEADS)
    return zero_crossing(np.asarray(LEADS)[order], np.asarray(charges)[order])


def run_case(context, vctrl, seed=None, step_cap=50e-12):
    """Static error, CPU seconds and the number of solver settings tried for one case."""
    tag = f"vc{round(vctrl * 1000)}_" + (f"seed{seed}" if seed is not None else "nominal")
    params = {"mismatch": 1} if seed is not None else None

    def make_deck(solver):
        text, _ = build(vctrl, context["vdd"], tag, seed, step_cap, solver)
        return deck.assemble(text, context["header"], context["netlist"], params)

    folder = context["folder"]
    _, cpu, attempts = run_with_fallback(make_deck, folder, tag)
    _, references = build(vctrl, context["vdd"], tag, seed, step_cap)
    table = spice.read_table(folder / f"{tag}.txt")
    return static_error(table, references), cpu, attempts


def main():
    context = spice.bench_context()
    errors = {}
    total = 0.0
    retries = 0
    try:
        for vctrl in WINDOW:
            for seed in (None, *SEEDS):
                error, cpu, attempts = run_case(context, vctrl, seed)
                total += cpu
                retries += attempts - 1
                errors[(vctrl, seed)] = error
    except (spice.SimulationError, MeasurementError) as failure:
        print(failure, file=sys.stderr)
        return 1

    for vctrl in WINDOW:
        print(f"static_phase_error_nominal_ps_vc{round(vctrl * 1000)} = "
              f"{errors[(vctrl, None)] * 1e12:.4g}")
    (vctrl, seed), error = worst(errors)
    print(f"static_phase_error_ps = {abs(error) * 1e12:.4g}")
    print(f"static_phase_error_worst_signed_ps = {error * 1e12:.4g}")
    print(f"static_phase_error_worst_vctrl = {vctrl:.4g}")
    print(f"static_phase_error_worst_seed = {seed if seed is not None else 0}")
    spread = np.std([value for (_, key), value in errors.items() if key is not None])
    print(f"static_phase_error_seed_sigma_ps = {spread * 1e12:.4g}")
    print(f"seeds = {len(SEEDS)}")
    print(f"operating_point_retries = {retries}")
    print(f"cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
