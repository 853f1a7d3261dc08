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


class Boundary:
    """A stand-in figure whose direction search lands at a given beta."""
    name, key = "write_1", "write_1"

    def __init__(self, monkeypatch, beta):
        self.refined = []
        found = {"beta": beta, "beyond_cap": False, "runs": 9, "shift": [beta, 0.0]}
        monkeypatch.setattr(run_model, "line_search", lambda *args: dict(found))
        monkeypatch.setattr(run_model, "refine", lambda *args: self.refined.append(beta) or dict(
            found, beta=beta - 0.1, history=[beta, beta - 0.1]))
        monkeypatch.setattr(run_model, "sample", lambda *args: {"estimate": 1e-9, "error": 1e-10,
                                                                "samples": 64, "failed": 30})

    def find(self, refined, characterise):
        return run_model.boundary(self, 1.5, -100.0, [10.0, 0.0], refined, characterise)


@pytest.mark.parametrize("beta, characterise, refined", [
    (6.2, True, True), (8.9, True, True), (9.1, True, False), (6.2, False, False)])
def test_characterisation_refines_a_boundary_near_the_floor(monkeypatch, beta, characterise, refined):
    stand_in = Boundary(monkeypatch, beta)
    result = stand_in.find(False, characterise)
    assert bool(stand_in.refined) == refined
    assert ("sampled" in result) == refined


@pytest.mark.parametrize("beta, sampled", [(9.0, True), (9.2, False), (7.4, True)])
def test_a_refined_boundary_over_2_sigma_past_the_floor_is_not_sampled(monkeypatch, beta, sampled):
    stand_in = Boundary(monkeypatch, beta)
    result = stand_in.find(True, True)
    assert stand_in.refined == [beta]
    assert ("sampled" in result) == sampled


@pytest.mark.parametrize("beta", [7.4, 12.0])
def test_a_row_corner_in_ci_refines_and_samples_nothing(monkeypatch, beta):
    stand_in = Boundary(monkeypatch, beta)
    result = stand_in.find(True, False)
    assert stand_in.refined == [beta]
    assert "sampled" not in result


def test_failure_figures_at_a_corner_without_their_rows_fail(tmp_path, monkeypatch):
    for key, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", str(tmp_path / "none.spice")),
                       ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(key, value)
    with pytest.raises(model.ModelError, match="no failure row"):
        run_model.main(["--failure"])


def test_two_failing_directions_add_to_at_most_one():
    assert run_model.failure([-1.65, -25.0]) == (1.0, False)
    assert run_model.failure([8.0, 9.0])[1]


def test_a_row_corner_refines_however_far(monkeypatch):
    stand_in = Boundary(monkeypatch, 14.0)
    assert stand_in.find(True, False)["beta"] == pytest.approx(13.9)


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


# Batches of points in one ngspice process
def batch_log(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_a_whole_batch_splits_by_point():
    split = run_model.split_points(batch_log("model_batch.log"))
    assert split.ended and split.cut is None
    assert sorted(split.whole) == [1, 2, 3]
    figures = [run_model.figures_of(split.whole[n]) for n in (1, 2, 3)]
    assert figures[0]["settle_1_ps"] == pytest.approx(1113.1)
    assert figures[1]["settle_1_ps"] == pytest.approx(1346.77)
    assert "settle_1_ps" not in figures[2] and figures[2]["flipped"] == 0
    # each point reads only its own lines
    assert "wwlb_ps" in figures[0] and "wwlb_ps" not in figures[1]


def test_a_batch_cut_off_keeps_its_whole_points():
    split = run_model.split_points(batch_log("model_batch_cut.log"))
    assert not split.ended
    assert sorted(split.whole) == [1, 2] and split.cut == 3
    assert run_model.quit_reason(split.cut_lines) == "write: WWL made no two pulses in the trim run"
    assert run_model.figures_of(split.whole[2])["settle_1_ps"] == pytest.approx(917.282)


def test_a_batch_log_that_skips_a_point_fails():
    with pytest.raises(model.ModelError):
        run_model.split_points(batch_log("model_batch_garbled.log"))


def test_a_log_without_markers_has_no_points():
    split = run_model.split_points("Circuit: tonlatch write bench\nError: no such device\n")
    assert split.whole == {} and split.cut is None and not split.ended


class CannedRunner(run_model.Runner):
    """A Runner whose ngspice answers from canned logs, one a process."""

    def __init__(self, tmp_path, logs):
        super().__init__({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""}, {})
        self.logs = list(logs)
        self.decks = []

    def ngspice(self, bench, text):
        self.decks.append(text)
        self.processes += 1
        return self.logs.pop(0) + (str(self.processes),)


def canned(tmp_path, monkeypatch, logs):
    monkeypatch.setattr(run_model, "bench_parts", lambda *args: (["title"], ["tran 1n 10n"]))
    return CannedRunner(tmp_path, logs)


def test_points_after_one_that_quit_rerun_in_a_fresh_process(tmp_path, monkeypatch):
    rest = "model point 1\nsettle_1_ps = 1200\nflipped = 1\nmodel batch end\n"
    runner = canned(tmp_path, monkeypatch, [(1, batch_log("model_batch_cut.log")), (0, rest)])
    results = runner.batch("write", 1.5, None, [[], [], [], []], "test")
    assert [r["settle_1_ps"] for r in results[:2]] == [pytest.approx(1113.1), pytest.approx(917.282)]
    assert isinstance(results[2], model.ModelError) and "no two pulses" in str(results[2])
    assert results[3]["settle_1_ps"] == pytest.approx(1200)
    # the fresh process holds only the point after the one that quit
    assert runner.decks[1].count('echo "model point') == 1
    assert runner.count == 4 and runner.processes == 2


# A stand-in for ngspice in pipe mode: it runs the echoes and quits of its deck's
# control section, then those of its input.
FAKE_NGSPICE = """#!/usr/bin/env python3
import sys
def do(line):
    words = line.split()
    if words[:1] == ["echo"]:
        print(line.split(None, 1)[1].strip('"'), flush=True)
    elif words[:1] == ["quit"]:
        sys.exit(int(words[1]) if len(words) > 1 else 0)
deck = open(sys.argv[-1]).read().split(".control", 1)[1].split(".endc", 1)[0]
for line in deck.splitlines():
    do(line.strip())
for line in sys.stdin:
    do(line.strip())
"""


def session_runner(tmp_path, monkeypatch, control):
    monkeypatch.setattr(run_model, "bench_parts", lambda *args: (["title"], list(control)))
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(FAKE_NGSPICE)
    (fake / "ngspice").chmod(0o755)
    runner = run_model.Runner({"SIGNOFF_DIR": str(tmp_path / "runs"), "SIGNOFF_HEADER": "",
                               "SIGNOFF_NETLIST": ""}, {})
    runner.spice_env["PATH"] = str(fake) + os.pathsep + os.environ["PATH"]
    return runner


def test_a_session_runs_its_points_in_one_process(tmp_path, monkeypatch):
    runner = session_runner(tmp_path, monkeypatch, ['echo "settle_1_ps = 1000"'])
    with runner.session("write", 1.5, None) as session:
        assert session.run([], "a") == {"settle_1_ps": 1000.0}
        assert session.run([], "b") == {"settle_1_ps": 1000.0}
    assert runner.processes == 1 and runner.count == 2
    log = (tmp_path / "runs" / "write" / "0001" / "run.log").read_text()
    assert "model point 2" in log and log.count("model point end") == 2
    # its slot is free again
    assert runner.slots.acquire(blocking=False)


def test_a_session_point_that_quits_fails_and_the_next_starts_afresh(tmp_path, monkeypatch):
    runner = session_runner(tmp_path, monkeypatch, ['echo "write: WWL made no two pulses"', "quit 1"])
    with runner.session("write", 1.5, None) as session:
        for what in ("a", "b"):
            with pytest.raises(model.ModelError, match="quit: write: WWL made no two pulses"):
                session.run([], what)
    assert runner.processes == 2 and runner.count == 2


def test_a_session_point_that_ends_its_process_cleanly_keeps_its_figures(tmp_path, monkeypatch):
    runner = session_runner(tmp_path, monkeypatch, ['echo "flipped = 0"', "quit"])
    with runner.session("write", 1.5, None) as session:
        assert session.run([], "a") == {"flipped": 0.0}
        assert session.run([], "b") == {"flipped": 0.0}
    assert runner.processes == 2


def test_a_session_that_dies_before_its_first_point_fails(tmp_path, monkeypatch):
    runner = session_runner(tmp_path, monkeypatch, [])
    monkeypatch.setattr(run_model, "session_text", lambda *args: ".control\necho \"Error: no such device\"\nquit 1\n.endc\n")
    with pytest.raises(model.ModelError, match="before its first point: Error: no such device"):
        with runner.session("write", 1.5, None) as session:
            session.run([], "a")


def test_a_sessions_control_lines_join_their_continuations():
    assert run_model.joined(["save a", "+ b c", "tran 1n 2n", "+ 0 1p"]) == ["save a b c", "tran 1n 2n 0 1p"]


def test_many_fails_on_a_point_that_quit(tmp_path, monkeypatch):
    runner = canned(tmp_path, monkeypatch, [(1, batch_log("model_batch_cut.log"))])
    with pytest.raises(model.ModelError, match="point 3"):
        runner.many("write", 1.5, None, [[], [], []], "test")


def test_a_process_that_dies_before_its_first_point_fails(tmp_path, monkeypatch):
    runner = canned(tmp_path, monkeypatch, [(1, "Error: no such device\n")])
    with pytest.raises(model.ModelError, match="before its first point"):
        runner.batch("write", 1.5, None, [[]], "test")


def test_a_batch_that_ends_short_fails(tmp_path, monkeypatch):
    runner = canned(tmp_path, monkeypatch, [(0, batch_log("model_batch.log"))])
    with pytest.raises(model.ModelError, match="after 3 of 4 points"):
        runner.batch("write", 1.5, None, [[]] * 4, "test")


def test_a_batch_that_ended_with_an_error_code_fails(tmp_path, monkeypatch):
    runner = canned(tmp_path, monkeypatch, [(1, batch_log("model_batch.log"))])
    with pytest.raises(model.ModelError, match="exited 1 after 3 of 3 points"):
        runner.batch("write", 1.5, None, [[]] * 3, "test")


def test_a_batch_deck_alters_every_device_from_its_base():
    space = run_model.write_space(run_model.read_cells(os.path.join(CASES, "model_row_extracted.spice")))
    shifts = [[0.0] * len(space), space.volts([1.0] + [0.0] * (len(space) - 1))]
    text = run_model.batch_text(["title", "V1 a 0 1"], ["tran 1n 10n", 'echo "x = 1"'], space, shifts)
    lines = text.splitlines()
    vectors = space.vectors()
    assert vectors[0] == "@m.xrow.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]"
    # each base read once, before the first point
    first = lines.index('echo "model point 1"')
    for n, vector in enumerate(vectors):
        assert lines.index("let base%d = %s" % (n, vector)) < first
    # every device altered at every point, and a shifted one read back
    assert sum(1 for l in lines if l.startswith("alter @m.")) == 2 * len(space)
    assert "alter %s = base0 + %.10g" % (vectors[0], space.sigmas[0]) in lines
    assert "let moved = %s - base0" % vectors[0] in lines
    assert lines.count("tran 1n 10n") == 2
    # the second point starts from no plots; the deck's own saves stay
    assert lines.count("destroy all") == 1 and "delete all" not in lines
    assert lines.index("destroy all") > first
    assert lines.index('echo "model point 2"') > first
    assert lines[-3:] == ['echo "model batch end"', ".endc", ".end"]


def test_a_body_that_saves_its_own_nodes_clears_the_last_saves():
    text = run_model.batch_text(["title"], ["save v(s)", "tran 1n 10n"], None, [[], []])
    lines = text.splitlines()
    assert lines.count("delete all") == 1
    assert lines.index("delete all") > lines.index('echo "model point 1"')


def test_a_point_of_the_wrong_size_fails():
    space = run_model.write_space(run_model.read_cells(os.path.join(CASES, "model_row_extracted.spice")))
    with pytest.raises(model.ModelError):
        run_model.batch_text(["title"], [], space, [[0.0]])


# The write's space on the word row
def test_write_space_of_the_schematic_row():
    cells = run_model.read_cells(os.path.join(CASES, "model_row_schematic.spice"))
    space = run_model.write_space(cells)
    assert space.names() == [
        "xrow.Xxdw_mn1", "xrow.Xxdw_mpd", "xrow.Xxdw_mnd", "xrow.Xxwb_mp", "xrow.Xxwb_mn",
        "xrow.Xxb0_mn1a", "xrow.Xxb0_mn1b", "xrow.Xxb0_mn2", "xrow.Xxb0_mpf", "xrow.Xxb0_mnf",
        "xrow.Xxb0_mnw", "xwd.XMP6", "xwd.XMN6"]
    assert space.vectors()[10] == "@m.xrow.xxb0_mnw.msky130_fd_pr__nfet_01v8_lvt[delvto]"
    # each finger and each length draws its own sigma
    widths = dict(zip(space.names(), space.sigmas))
    assert widths["xrow.Xxb0_mn1a"] == pytest.approx(model.sigma_vt("sky130_fd_pr__nfet_01v8_lvt", 1.26, 0.15))
    assert widths["xrow.Xxb0_mnw"] == pytest.approx(model.sigma_vt("sky130_fd_pr__nfet_01v8_lvt", 1.26, 0.18))


def test_write_space_of_the_extracted_row():
    cells = run_model.read_cells(os.path.join(CASES, "model_row_extracted.spice"))
    space = run_model.write_space(cells)
    names = space.names()
    # bit 1 and the read decoder stay out; their gates alone sit on the wordlines
    assert [n.split()[0] for n in names] == [
        "xrow.X1", "xrow.X2", "xrow.X4", "xrow.X5", "xrow.X7", "xrow.X8", "xrow.X9", "xrow.X10",
        "xrow.X11", "xrow.X12", "xwd.XMP6", "xwd.XMN6"]
    assert names[2] == "xrow.X4 nfet_01v8_lvt W=1.26 d=xb0_s g=wwl s=WBL0"
    assert space.vectors()[2] == "@m.xrow.x4.msky130_fd_pr__nfet_01v8_lvt[delvto]"
    assert space.sigmas[2] == pytest.approx(model.sigma_vt("sky130_fd_pr__nfet_01v8_lvt", 1.26, 0.18))


def test_a_garbled_row_fails():
    with pytest.raises(model.ModelError, match="line 7"):
        run_model.read_cells(os.path.join(CASES, "model_row_garbled.spice"))


def test_a_row_without_its_write_path_fails(tmp_path):
    text = open(os.path.join(CASES, "model_row_extracted.spice")).read().replace("xb0_", "xb9_")
    (tmp_path / "row.spice").write_text(text)
    with pytest.raises(model.ModelError, match="xb0_s"):
        run_model.write_space(run_model.read_cells(str(tmp_path / "row.spice")))


def test_a_netlist_without_the_write_driver_fails(tmp_path):
    text = open(os.path.join(CASES, "model_row_extracted.spice")).read().split("* tl_wdrv")[0]
    (tmp_path / "row.spice").write_text(text)
    with pytest.raises(model.ModelError, match="tl_wdrv"):
        run_model.write_space(run_model.read_cells(str(tmp_path / "row.spice")))


def test_the_hold_space_takes_every_device_of_the_cell(tmp_path):
    text = open(os.path.join(CASES, "model_row_schematic.spice")).read().replace(
        ".subckt tl_row W0 W1 W2 W3 WBL0 WBL1 RBLA0 RBLB0 VDD VSS", ".subckt tl_bit WWL WWLB WBL VDD VSS")
    (tmp_path / "bit.spice").write_text(text)
    space = run_model.hold_space(run_model.read_cells(str(tmp_path / "bit.spice")))
    assert len(space) == 14 and space.vectors()[0].startswith("@m.xc.xxdw_mn1.")


def test_ci_computes_each_failure_row_at_its_own_corner():
    assert run_model.wanted("tt", False) == []
    assert run_model.wanted("ss_cold", False) == ["write_1", "write_0"]
    assert run_model.wanted("fs_cold", False) == ["read"]
    assert run_model.wanted("ff_hot", True) == ["write_1", "write_0", "read"]


@pytest.mark.parametrize("gradient, chosen", [
    ([10.0, 0.1, -3.0, 0.05], [0, 2]),
    ([0.05, -3.0, 0.1, 10.0], [1, 3]),
])
def test_active_devices_carry_the_gradient_in_either_order(gradient, chosen):
    assert run_model.active_devices(gradient, share=0.99) == chosen


# The flat macro
def test_flat_names_follow_the_extraction():
    lines = ["let s = v(xdut.xarr.xr5.xb0_s)[last]", ".save v(xdut.xc0.oa) v(xdut.at0)",
             "meas tran t when v(XDUT.XARR.XR10.RWLA)=0.9"]
    assert run_model.flat_names(lines, "xdut") == [
        "let s = v(xdut.xarr_xr5_xb0_s)[last]", ".save v(xdut.xc0_oa) v(xdut.at0)",
        "meas tran t when v(XDUT.XARR_XR10_RWLA)=0.9"]


def uniform_wire(line, pair, track, rbl, face, out=0.0):
    """Capacitors of a row or a macro: every line LINE to VSS and PAIR to its
    neighbour, every decoder input TRACK, every read line RBL, facing RBLB pairs FACE,
    every receiver output OUT (a macro's column)."""
    caps = [("xc%d_o%s" % (b, port), "vss", out) for port in "ab" for b in range(8) if out]
    for port in "ab":
        names = ["%s%s%d" % (port, kind, i) for i in range(4) for kind in "tc"]
        caps += [(n, "vss", line) for n in names]
        caps += [(a, b, pair) for a, b in zip(names, names[1:])]
        caps += [("%s%d" % (port, i), "vss", track) for i in range(4)]
        caps += [("rbl%s%d" % (port, b), "vss", rbl) for b in range(8)]
    caps += [("rblb%d" % b, "rblb%d" % (b + 1), face) for b in (0, 2, 4, 6)]
    return caps


def test_slice_wire_is_the_macro_less_its_two_rows():
    row = uniform_wire(line=0.4e-15, pair=0.44e-15, track=1.5e-15, rbl=1.0e-15, face=0.2e-15)
    macro = uniform_wire(line=30e-15, pair=8e-15, track=0, rbl=20e-15, face=4e-15, out=4e-15)
    wire = run_model.slice_wire(macro, row)
    assert wire["c_out"] == pytest.approx(4e-15)
    assert wire["c_pair"] == pytest.approx(8e-15 - 2 * 0.44e-15)
    assert wire["c_face"] == pytest.approx(4e-15 - 2 * 0.2e-15)
    # each line is tapped by one of the two rows, whose input track joins it
    assert wire["c_line"] == pytest.approx(30e-15 - 2 * 0.4e-15 - 1.5e-15)
    assert wire["c_rbl"] == pytest.approx(20e-15 - 2 * 1.0e-15)


def test_slice_wire_refuses_a_macro_smaller_than_its_rows():
    row = uniform_wire(line=5e-15, pair=1e-15, track=1e-15, rbl=5e-15, face=1e-15)
    with pytest.raises(model.ModelError):
        run_model.slice_wire(row, row)


def test_slice_wire_refuses_a_macro_without_receiver_outputs():
    row = uniform_wire(line=0.4e-15, pair=0.44e-15, track=1.5e-15, rbl=1.0e-15, face=0.2e-15)
    macro = uniform_wire(line=30e-15, pair=8e-15, track=0, rbl=20e-15, face=4e-15)
    with pytest.raises(model.ModelError, match="c_out"):
        run_model.slice_wire(macro, row)
