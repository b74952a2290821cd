"""Phase detector and pump benches at the crossings that the corner table leaves out, run once
outside CI, each at the codes that the control logic picks there."""

import sys
from pathlib import Path

from pll import codes, deck, spice
from pll.measure import MeasurementError, read_figures
from pll.pump_measure import SOLVER_SETTINGS, run_with_fallback
from pll.pump_runs import WINDOW, current_figures, current_sequence, run_stepped, run_static_case

RATIO = 16
PFD_FIGURES = ["reset_up_ps", "reset_dn_ps", "ref_ahead_30_ps", "fb_ahead_30_ps", "ref_ahead_2_ps",
               "fb_ahead_2_ps", "held_up_v", "held_dn_v", "skew_up_rise_ps", "skew_up_fall_ps",
               "skew_dn_rise_ps", "skew_dn_fall_ps", "fb_slow_charge_fc", "fb_fast_charge_fc"]


def context(name, folder):
    return {"corner": name, "vdd": spice.CROSSINGS[name]["vdd"], "header": spice.corner_header(name),
            "netlist": spice.cell_netlist(), "folder": folder / name}


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else spice.ROOT / "build" / "runs" / "pump_crossings"
    total = 0.0
    try:
        for name in spice.CROSSINGS:
            here = context(name, root)

            text = (spice.ROOT / "benches" / "pfd.cir").read_text()

            def make_deck(solver):
                options = text.replace(f" {SOLVER_SETTINGS[0]}\n", f" {solver}\n", 1)
                return deck.assemble(options, here["header"], here["netlist"])

            log, cpu, attempts = run_with_fallback(make_deck, here["folder"], "pfd")
            total += cpu
            print(f"{name}.pfd_operating_point_attempts = {attempts}")
            for figure, value in read_figures(log, PFD_FIGURES).items():
                print(f"{name}.{figure} = {value:.6g}")

            chosen, rc_cal, oscillator = codes.from_transistors(here, here["folder"] / "codes", RATIO)
            total += rc_cal.cpu + oscillator.cpu
            icp, rtrim = chosen.icp.code, chosen.rtrim.code
            print(f"{name}.rtrim = {rtrim}")
            print(f"{name}.band = {chosen.band.code}")
            print(f"{name}.icp = {icp}")

            steps = current_sequence(icp, rtrim)
            table, cpu, _ = run_stepped(here, steps, "pump_currents")
            total += cpu
            for figure, value in current_figures(table, steps, here["vdd"], icp, rtrim).items():
                print(f"{name}.{figure} = {value:.6g}")

            for vctrl in WINDOW:
                error, cpu, attempts = run_static_case(here, vctrl, (icp, rtrim))
                total += cpu
                print(f"{name}.static_phase_error_nominal_ps_vc{round(vctrl * 1000)} = {error * 1e12:.4g}")
                print(f"{name}.operating_point_attempts_vc{round(vctrl * 1000)} = {attempts}")
    except (spice.SimulationError, MeasurementError) as failure:
        print(failure, file=sys.stderr)
        return 1
    print(f"cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
