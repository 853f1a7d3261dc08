"""Model tests"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import run_model  # noqa: E402
import tonlatch_model as model  # noqa: E402

SUPPLIES = (1.4, 1.5, 1.65, 1.8, 1.95)


# Delay fit
@pytest.mark.parametrize("k, vt, alpha", [(0.3, 0.55, 1.3), (0.06, 1.1, 1.16), (1.2, 0.2, 2.0)])
def test_fit_recovers_a_known_law(k, vt, alpha):
    delays = [model.alpha_power(v, k, vt, alpha) for v in SUPPLIES]
    fitted = model.fit_alpha_power(SUPPLIES, delays)
    assert fitted == pytest.approx((k, vt, alpha), rel=1e-3, abs=1e-3)


def test_fit_predicts_within_a_percent_between_its_supplies():
    delays = [model.alpha_power(v, 0.2, 0.6, 1.4) for v in SUPPLIES]
    stages = {s: model.fit_alpha_power(SUPPLIES, delays) for s in model.STAGES}
    assert model.read_access(1.57, stages) == pytest.approx(
        4 * model.alpha_power(1.57, 0.2, 0.6, 1.4), rel=0.01)


def test_read_access_takes_the_slower_direction():
    stages = {s: (0.1, 0.5, 1.0) for s in model.STAGES}
    base = model.read_access(1.5, stages)
    stages["fall"] = (0.3, 0.5, 1.0)
    assert model.read_access(1.5, stages) == pytest.approx(base + 0.2 * 1.5)


def test_fit_tells_a_doubled_delay_apart():
    delays = [model.alpha_power(v, 0.3, 0.55, 1.3) for v in SUPPLIES]
    k, vt, alpha = model.fit_alpha_power(SUPPLIES, [2 * t for t in delays])
    assert model.alpha_power(1.5, k, vt, alpha) == pytest.approx(
        2 * model.alpha_power(1.5, 0.3, 0.55, 1.3), rel=1e-3)


def test_fit_sees_the_sign_of_the_supply_dependence():
    # a delay that falls with supply gives alpha > 1 here; a rising one can't
    falling = [model.alpha_power(v, 0.3, 0.55, 1.3) for v in SUPPLIES]
    assert model.fit_alpha_power(SUPPLIES, falling)[2] > 1
    rising = list(reversed(falling))
    k, vt, alpha = model.fit_alpha_power(SUPPLIES, rising)
    assert model.alpha_power(1.95, k, vt, alpha) > model.alpha_power(1.4, k, vt, alpha)


@pytest.mark.parametrize("delays", [[1.0, 0.9], [1.0, -0.5, 0.4], [1.0, float("nan"), 0.5]])
def test_fit_refuses_bad_delays(delays):
    with pytest.raises(model.ModelError):
        model.fit_alpha_power(SUPPLIES[:len(delays)], delays)


def test_read_access_needs_every_stage():
    with pytest.raises(model.ModelError):
        model.read_access(1.5, {"line": (0.1, 0.5, 1.2)})


# Sigma and failure probability
def test_sigma_vt_of_a_minimum_nfet_takes_the_kit_factors():
    # 54.8 mV measured on 200 kit instances at tt
    assert model.sigma_vt("sky130_fd_pr__nfet_01v8", 0.42, 0.15) == pytest.approx(0.0554, rel=0.01)


def test_sigma_adds_in_quadrature():
    assert model.sigma_from_sensitivities([(3.0, 1.0), (-4.0, 1.0)]) == pytest.approx(5.0)


def test_a_zero_sigma_fails():
    with pytest.raises(model.ModelError):
        model.sigma_from_sensitivities([(0.0, 0.01), (0.0, 0.02)])


def test_unknown_device_fails():
    with pytest.raises(model.ModelError):
        model.sigma_vt("nokit_nfet", 1.0, 1.0)


def test_tails():
    assert model.tail(0) == pytest.approx(0.5)
    assert model.tail(3) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.tail(6) == pytest.approx(9.866e-10, rel=1e-3)


def test_beyond_seven_sigma_is_the_floor():
    assert model.failure_from_beta(6.0) == (pytest.approx(9.866e-10, rel=1e-3), False)
    assert model.failure_from_beta(7.5) == (1e-12, True)
    assert model.failure_from_beta(-1.0)[0] == pytest.approx(1 - model.tail(1.0))


# Boundary search
@pytest.mark.parametrize("guess", [2.0, 5.3, 9.0])
def test_search_finds_a_linear_boundary(guess):
    search = model.Search(lambda t: 80.0 * (t - 5.3), 0.05, 25)
    beta, excess, failed = search.find(guess, -80.0 * 5.3)
    assert beta <= 5.3 <= failed
    assert failed - beta <= 0.05
    assert len(search.runs) <= 8


def test_search_finds_a_cliff_where_the_cell_stops_flipping():
    # settle grows steeply, then no figure at all past 5.8 sigma
    def excess(t):
        return math.inf if t > 5.8 else 300 * (t - 5.07) + 200 * max(0.0, t - 4.0) ** 2 - 250
    beta, _, failed = model.Search(excess, 0.05, 25).find(3.0, excess(0))
    exact = 4.0 + (-300 + math.sqrt(300 ** 2 + 4 * 200 * (300 * 1.07 + 250))) / 400
    assert beta <= exact <= failed


def test_search_stops_at_its_cap():
    beta, _, failed = model.Search(lambda t: t - 40.0, 0.05, 25).find(30.0, -40.0)
    assert beta == 25 and failed is None


def test_a_failing_nominal_point_gives_a_negative_beta():
    beta, _, failed = model.Search(lambda t: 10.0 * (t + 1.2), 0.05, 25).find(1.0, 12.0)
    assert beta <= -1.2 <= failed and failed - beta <= 0.05


def test_a_run_without_a_figure_fails():
    with pytest.raises(model.ModelError):
        model.Search(lambda t: float("nan"), 0.05, 25).find(3.0, -1.0)


def test_design_point_of_a_plane_is_its_nearest_point():
    # e(u) = 3 u1 + 4 u2 - 25: nearest boundary point (3, 4), beta 5
    point = model.design_point([1.0, 1.0], [3.0, 4.0], 3.0 + 4.0 - 25.0)
    assert point == [pytest.approx(3.0), pytest.approx(4.0)]


def test_a_zero_direction_fails():
    with pytest.raises(model.ModelError):
        model.unit([0.0, 0.0])
    with pytest.raises(model.ModelError):
        model.design_point([1.0], [0.0], -1.0)


def test_shifted_weight_at_the_shift_and_at_the_origin():
    assert model.shifted_weight([3.0, 4.0], [3.0, 4.0]) == pytest.approx(math.exp(-12.5))
    assert model.shifted_weight([0.0, 0.0], [3.0, 4.0]) == pytest.approx(math.exp(12.5))


def test_importance_sampling_of_a_plane_finds_its_tail():
    import random
    rng = random.Random(7)
    shift = [3.0, 4.0]
    outcomes = []
    for _ in range(4000):
        x = [u + rng.gauss(0, 1) for u in shift]
        outcomes.append((3 * x[0] + 4 * x[1] >= 25, model.shifted_weight(x, shift)))
    estimate, error = model.importance_estimate(outcomes)
    assert estimate == pytest.approx(model.tail(5.0), rel=4 * error / estimate)
    assert error < 0.1 * estimate
    # a factor of 2 is far outside the error
    assert abs(estimate - 2 * model.tail(5.0)) > 5 * error


def test_importance_sampling_needs_samples():
    with pytest.raises(model.ModelError):
        model.importance_estimate([(True, 1.0)])


@pytest.mark.parametrize("errors, worst", [
    ({"tt": 1.0, "ss_cold": -9.0, "ff_hot": 4.0}, "ss_cold"),
    ({"ff_hot": 4.0, "ss_cold": -9.0, "tt": 1.0}, "ss_cold"),
    ({"tt": -2.0, "ss_hot": 2.5}, "ss_hot"),
    ({"ss_hot": 2.5, "tt": -2.0}, "ss_hot"),
])
def test_worst_corner_in_either_order(errors, worst):
    assert model.worst_corner(errors)[0] == worst


# Run outputs
def test_reads_a_clean_run_log(tmp_path):
    figures = run_model.read_figures(os.path.join(CASES, "model_slice.log"))
    assert figures["slice_rise_ns"] == pytest.approx(0.867718)
    assert run_model.need(figures, ["slice_line_ns"], "slice") == [pytest.approx(0.269034)]


@pytest.mark.parametrize("case", ["model_slice_missing.log", "model_slice_garbled.log"])
def test_a_missing_or_garbled_figure_fails(case):
    figures = run_model.read_figures(os.path.join(CASES, case))
    with pytest.raises(model.ModelError):
        run_model.need(figures, ["slice_line_ns", "slice_dec_ns", "slice_rise_ns",
                                 "slice_rx_rise_ns"], "slice")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        run_model.read_figures(str(tmp_path / "run.log"))


@pytest.mark.parametrize("text, value", [("650000u", 0.65), ("0.42", 0.42), ("2f", 2e-15)])
def test_spice_numbers(text, value):
    assert run_model.spice_number(text) == pytest.approx(value)


def test_a_header_without_its_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n")
    with pytest.raises(model.ModelError):
        run_model.header_at(str(header), 1.5)


def test_the_header_takes_the_new_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.5\n.temp 27\n")
    assert ".param vdd=1.8\n" in run_model.header_at(str(header), 1.8)


def test_write_excess_of_each_direction():
    figures = {"flipped": 1, "settle_1_ps": 938.3, "settle_0_ps": 450.3}
    assert run_model.write_excess(figures, "1") == pytest.approx(938.3 - 2000)
    assert run_model.write_excess(figures, "0") == pytest.approx(450.3 - 2000)


def test_a_write_that_did_not_flip_fails_at_once():
    figures = {"flipped": 0, "settle_1_ps": 2741.0}
    assert run_model.write_excess(figures, "1") == pytest.approx(741.0)
    assert run_model.write_excess(figures, "0") == math.inf


def test_a_write_run_without_its_figures_fails():
    with pytest.raises(model.ModelError):
        run_model.write_excess({"flipped": 1, "settle_1_ps": 900.0}, "0")
    with pytest.raises(model.ModelError):
        run_model.write_excess({}, "1")


@pytest.mark.parametrize("gradient, chosen", [
    ([10.0, 0.1, -3.0, 0.05], [0, 2]),
    ([0.05, -3.0, 0.1, 10.0], [1, 3]),
])
def test_active_devices_carry_the_gradient_in_either_order(gradient, chosen):
    assert run_model.active_devices(gradient, share=0.99) == chosen
