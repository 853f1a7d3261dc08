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
def test_sigma_vt_of_a_minimum_nfet():
    assert model.sigma_vt("sky130_fd_pr__nfet_01v8", 0.42, 0.15) == pytest.approx(
        3.356e-3 / math.sqrt(0.063))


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
    assert model.read_failure(300, 15) == pytest.approx(model.tail(20))
    assert model.write_failure(1500, 250, 2000) == pytest.approx(model.tail(2))
    assert model.write_failure(2500, 250, 2000) == pytest.approx(1 - model.tail(2))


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


def test_a_write_that_did_not_flip_has_no_settle_time():
    assert run_model.settled({"flipped": 0}, "write") is None
    assert run_model.settled({"flipped": 1, "settle_ps": 919.0}, "write") == 919.0


def test_a_flipped_write_without_its_settle_time_fails():
    with pytest.raises(model.ModelError):
        run_model.settled({"flipped": 1}, "write")
