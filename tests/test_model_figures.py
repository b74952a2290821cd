import importlib.util
import math

import numpy as np
import pytest

from pll import damping_fit, loop_gain, model_runs, spice

spec = importlib.util.spec_from_file_location("model_figures", spice.ROOT / "tools" / "model_figures.py")
model_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_figures)

NATURAL = 2 * math.pi * 6.5e6


def ideal(damping, natural=NATURAL):
    return loop_gain.Gain([], [], natural * 2 * damping, natural ** 2)


def test_linear_step_of_a_fast_sampled_loop_follows_the_continuous_step():
    period = 4e-11
    errors = model_figures.linear_step(ideal(0.65), period, count=600)
    expected = damping_fit.step_response(np.arange(600) * period, 0.65, NATURAL)
    assert errors[0] == pytest.approx(1.0)
    assert errors == pytest.approx(expected, abs=0.01)
    assert errors.min() == pytest.approx(expected.min(), rel=0.02)


def test_linear_step_at_the_reference_rate_fits_the_damping_it_was_built_with():
    for damping in (0.55, 0.75):
        errors = model_figures.linear_step(ideal(damping), 4e-9)
        assert errors[0] == pytest.approx(1.0)
        assert damping_fit.fit_step(errors, 4e-9).damping == pytest.approx(damping, abs=0.01)


def test_linear_step_settles_to_zero_for_a_type_two_loop():
    errors = model_figures.linear_step(ideal(0.7), 4e-9, count=200)
    assert errors[-1] == pytest.approx(0.0, abs=1e-4)


def test_formula_gives_the_specification_damping(params):
    point = {"current": 24e-6, "kvco": 4e9}
    natural, damping = model_figures.formula(params, point, 20, 16)
    resistance = params["filter"]["resistance"][20]
    c1 = params["filter"]["c1"]
    assert natural == pytest.approx(math.sqrt(24e-6 * 4e9 / (16 * c1)), rel=1e-12)
    assert damping == pytest.approx(resistance / 2 * math.sqrt(24e-6 * 4e9 * c1 / 16), rel=1e-12)
    assert damping == pytest.approx(natural * resistance * c1 / 2, rel=1e-12)


def test_generated_section_is_replaced_once_and_a_missing_one_fails():
    text = f"head\n{model_figures.BEGIN}\nold\n{model_figures.END}\ntail\n"
    assert model_figures.replaced(text, "new") == "head\nnew\ntail\n"
    for broken in ("head\ntail\n", text + model_figures.BEGIN,
                   f"{model_figures.END}\n{model_figures.BEGIN}\n"):
        with pytest.raises(model_runs.RunError):
            model_figures.replaced(broken, "new")


def test_separation_of_the_design_loop_reads_the_sampling_and_the_model_step(params):
    record = {"band": 3, "icp": 8, "rtrim": 20, "trim": 32}
    rows = {label: (damping, natural) for label, damping, natural in
            model_figures.separation(params, record, 4)}
    formula = rows["formula (C1 and R only)"][0]
    ideal_poles = rows["ideal loop of the formula's ζ and f_n, sampled poles"][0]
    ideal_fit = rows["ideal loop of the formula's ζ and f_n, fit to its sampled step"][0]
    linear = rows["fit to the linear sampled loop's step, divider delay"]
    model_step = rows["fit to the model's step of 100 ps"]
    assert ideal_poles > formula + 0.02
    assert ideal_fit == pytest.approx(formula, abs=0.01)
    assert model_step[0] == pytest.approx(linear[0], abs=0.01)
    assert model_step[1] == pytest.approx(linear[1], rel=0.03)
    assert rows["continuous poles, whole filter"][1] is None
