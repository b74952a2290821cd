"""Charge pump currents, dump tracking, trim codes and the self-test bleed, at the resistor and pump
codes that the control logic picks at the corner."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pll import codes, spice
from pll.measure import MeasurementError
from pll.pump_runs import (Readings, bleed_sequence, bleed_shares, current_figures,
                           current_sequence, run_stepped)

RATIO = 16
SEEDS = range(1, 21)
WORKERS = 2


def bleed_spread(context, icp, rtrim):
    """Bleed share of the up current at the middle of the window, for each mismatch seed."""
    steps = bleed_sequence(icp, rtrim)

    def one(seed):
        table, _, attempts = run_stepped(context, steps, f"bleed_seed{seed}", seed)
        return bleed_shares(Readings(table, steps))["vc325"], attempts

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, SEEDS))
    shares = np.array([share for share, _ in results])
    if np.ptp(shares) == 0:
        raise MeasurementError("every seed gave the same bleed, so mismatch was not applied")
    return shares, sum(attempts - 1 for _, attempts in results)


def main():
    context = spice.bench_context()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        chosen, _, _ = codes.from_transistors(context, context["folder"] / "codes", RATIO)
        icp, rtrim = chosen.icp.code, chosen.rtrim.code
        steps = current_sequence(icp, rtrim)
        table, _, attempts = run_stepped(context, steps, "pump_currents")
        figures = current_figures(table, steps, context["vdd"], icp, rtrim)
        shares, retries = bleed_spread(context, icp, rtrim)
    except (spice.SimulationError, MeasurementError) as error:
        print(error, file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"rtrim = {rtrim}")
    print(f"icp = {icp}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"bleed_seed_mean_pct = {shares.mean():.4g}")
    print(f"bleed_seed_sigma_pct = {shares.std(ddof=1):.4g}")
    print(f"bleed_seed_sigma_relative_pct = {100 * shares.std(ddof=1) / shares.mean():.4g}")
    print(f"seeds = {len(SEEDS)}")
    print(f"operating_point_retries = {attempts - 1 + retries}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
