#!/usr/bin/env python
"""noise check: the ring's jitter under seeded white current at p0 and at iring against the estimate."""

import argparse
import json
import time
from pathlib import Path

from pll import jitter_check, noise, spice
from pll.model import Loop, load_params


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # band 2 is the one pll_ctrl picks at N = 16 around the typ model
    parser.add_argument("--band", type=int, default=2)
    parser.add_argument("--periods", type=int, default=jitter_check.PERIODS)
    parser.add_argument("--seed", type=int, default=jitter_check.SEED)
    args = parser.parse_args()
    start = time.process_time()

    context = spice.bench_context()
    folder = Path(context["folder"]).resolve()
    params = load_params(spice.ROOT / "tests" / "cases" / f"{context['corner']}.json")
    control = Loop(params).control_for(noise.CARRIER, args.band)
    result = jitter_check.check(context, folder, args.band, control, args.periods, args.seed)
    result["corner"] = context["corner"]
    result["run"] = str(folder)
    result["cpu_s"] = result["cpu"] + time.process_time() - start
    (folder / "noise_check.json").write_text(json.dumps(result, indent=1))

    isf = result["isf"]
    print(f"band = {args.band}")
    print(f"control_v = {control:.6g}")
    print(f"ring_frequency_ghz = {1e-9 / isf['period']:.6g}")
    print(f"current_gain_ghz_per_ma = {isf['current_gain'] * 1e-12:.6g}")
    print(f"isf_rms_rad_per_fc = {isf['isf_rms'] * 1e-15:.6g}")
    print(f"isf_mean_rad_per_fc = {isf['isf_mean'] * 1e-15:.6g}")
    for case in result["cases"]:
        node = case["node"]
        print(f"{node}_density_a2_per_hz = {case['realized_density']:.6g}")
        print(f"{node}_predicted_slope_fs2 = {case['predicted_slope'] * 1e30:.6g}")
        print(f"{node}_measured_slope_fs2 = {case['slope'] * 1e30:.6g}")
        print(f"{node}_ratio = {case['ratio']:.4g}")
        print(f"{node}_realized_slope_fs2 = {case['realized_slope'] * 1e30:.6g}")
        print(f"{node}_other_seeds_mean_fs2 = {case['other_mean'] * 1e30:.6g}")
        print(f"{node}_other_seeds_spread_fs2 = {case['other_spread'] * 1e30:.6g}")
        print(f"{node}_intercept_fs2 = {case['intercept'] * 1e30:.6g}")
        print(f"{node}_period_correlation = {case['period_correlation']:.4g}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    failed = [case["node"] for case in result["cases"] if abs(case["ratio"] - 1) > 0.25]
    if failed:
        raise SystemExit(f"measured slope more than 25% from the prediction at {', '.join(failed)}")


if __name__ == "__main__":
    main()
