"""Datasheet plot script"""
import importlib.util
import json
import os
import shutil

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def five_corners(tmp_path, change=None):
    """A model folder with the good case copied to every corner."""
    with open(os.path.join(CASES, "model_good", "ss_cold", "model.json")) as stream:
        good = json.load(stream)
    for corner in plots.CORNERS:
        model = dict(good, corner=corner)
        if change:
            change(corner, model)
        os.makedirs(tmp_path / corner)
        (tmp_path / corner / "model.json").write_text(json.dumps(model))
    return str(tmp_path)


# ---- model.json

def test_good_model_reads():
    models = plots.read_model(os.path.join(CASES, "model_good"), corners=["ss_cold"])
    model = models["ss_cold"]
    assert model["supplies"] == [1.4, 1.5, 1.65, 1.8, 1.95]
    assert model["read_access_model_ns"][1] == 2.3
    assert model["write_fail"][0] == 1e-4


def test_missing_model_fails():
    with pytest.raises(plots.InputError, match=r"tt/model.json is missing"):
        plots.read_model(os.path.join(CASES, "model_good"), corners=["ss_cold", "tt"])


def test_missing_model_folder_fails(tmp_path):
    with pytest.raises(plots.InputError, match="model folder .* is missing"):
        plots.read_model(str(tmp_path / "absent"))


def test_garbled_model_fails():
    with pytest.raises(plots.InputError, match="garbled"):
        plots.read_model(os.path.join(CASES, "model_garbled"), corners=["ss_cold"])


@pytest.mark.parametrize("key, value, message", [
    ("read_fail", [0.1, 0.2], "one value a supply"),
    ("write_fail", [0.1, 0.2, 1.5, 0.0, 0.0], "probabilities"),
    ("read_access_model_ns", [2.9, 2.3, "1.8", 1.5, 1.3], "not a number"),
    ("read_access_model_ns", [2.9, 2.3, -1.8, 1.5, 1.3], "positive"),
    ("supplies", [1.4, 1.65, 1.5, 1.8, 1.95], "rise"),
    ("corner", "tt", "names corner"),
])
def test_bad_model_fails(tmp_path, key, value, message):
    def change(corner, model):
        if corner == "ss_hot":
            model[key] = value
    with pytest.raises(plots.InputError, match=message):
        plots.read_model(five_corners(tmp_path, change))


def test_model_without_a_key_fails(tmp_path):
    folder = five_corners(tmp_path, lambda corner, model: model.pop("write_fail") if corner == "ff_hot" else None)
    with pytest.raises(plots.InputError, match="lacks write_fail"):
        plots.read_model(folder)


def test_failure_plot_is_small(tmp_path):
    folder = five_corners(tmp_path / "model")
    out = str(tmp_path / "failure.png")
    plots.plot_failure(folder, out)
    assert 0 < os.path.getsize(out) < 100 * 1024


# ---- access points

def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + ["read_access,%s,%s,ns,schematic" % row for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_access_points_each_corner(tmp_path):
    values = [(corner, str(1.0 + n)) for n, corner in enumerate(plots.CORNERS)]
    points = plots.read_access_points(write_values(tmp_path / "values.csv", values))
    assert points["tt"][0] == 1.0 and points["fs_cold"][0] == 5.0


def test_access_missing_corner_fails(tmp_path):
    values = [(corner, "1.5") for corner in plots.CORNERS if corner != "ff_hot"]
    with pytest.raises(plots.InputError, match="no read_access at ff_hot"):
        plots.read_access_points(write_values(tmp_path / "values.csv", values))


def test_access_garbled_value_fails(tmp_path):
    values = [(corner, "1.5" if corner != "tt" else "n/a") for corner in plots.CORNERS]
    with pytest.raises(plots.InputError, match="garbled"):
        plots.read_access_points(write_values(tmp_path / "values.csv", values))


def test_access_missing_file_fails(tmp_path):
    with pytest.raises(plots.InputError, match="missing"):
        plots.read_access_points(str(tmp_path))


def test_access_plot_with_model(tmp_path):
    values = [(corner, str(1.0 + 0.3 * n)) for n, corner in enumerate(plots.CORNERS)]
    write_values(tmp_path / "values.csv", values)
    out = str(tmp_path / "access.png")
    plots.plot_access(str(tmp_path / "values.csv"), five_corners(tmp_path / "model"), out)
    assert 0 < os.path.getsize(out) < 100 * 1024


# ---- read-line samples

def write_samples(folder, margins):
    for n, margin in enumerate(margins, start=1):
        run = folder / ("ss_cold_sample_%d" % n)
        os.makedirs(run)
        (run / "run.log").write_text("trip_mv = 490.0\nmargin_mv = %s\nNote: done\n" % margin)


def test_margins_read_in_sample_order(tmp_path):
    margins = [300.0 + n for n in range(plots.READLINE_SAMPLES)]
    write_samples(tmp_path, margins)
    assert list(plots.read_margins(str(tmp_path))) == margins


def test_margin_statistics():
    mean, sigma, bound = plots.margin_statistics(np.array([5.0, 1.0, 4.0, 2.0, 3.0]))
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(1.5811388, rel=1e-6)
    assert bound == pytest.approx(3.0 - 5 * 1.5811388, rel=1e-6)


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [300.0] * plots.READLINE_SAMPLES)
    shutil.rmtree(tmp_path / "ss_cold_sample_17")
    with pytest.raises(plots.InputError, match=r"1 of 200 .*first: 17"):
        plots.read_margins(str(tmp_path))


def test_sample_without_margin_fails(tmp_path):
    write_samples(tmp_path, [300.0] * plots.READLINE_SAMPLES)
    (tmp_path / "ss_cold_sample_5" / "run.log").write_text("readline: a storage node within VDD/4 of mid-rail\n")
    with pytest.raises(plots.InputError, match="sample_5/run.log prints no margin_mv"):
        plots.read_margins(str(tmp_path))


# ---- butterfly

def ideal_curves(trip_a, high_b, low_b, vdd=1.5):
    """Step inverters: A switches at S = trip_a, B at SB = high_b (WBL high) or low_b (WBL low)."""
    a = np.array([(0, vdd), (trip_a, vdd), (trip_a, 0), (vdd, 0)], dtype=float)
    b_high = np.array([(0, vdd), (0, high_b), (vdd, high_b), (vdd, 0)], dtype=float)
    b_low = np.array([(0, vdd), (0, low_b), (vdd, low_b), (vdd, 0)], dtype=float)
    return a, b_high, b_low


def test_squares_of_step_inverters():
    lobe0, lobe1 = plots.lobe_squares(*ideal_curves(0.75, 0.75, 0.75))
    assert lobe0[0] == pytest.approx(0.75, abs=2e-3)
    assert lobe1[0] == pytest.approx(0.75, abs=2e-3)


def test_squares_take_each_lobe_its_own_curve():
    # lobe storing 0: S in [0, 0.6], SB in [0.75, 1.5]; lobe storing 1: S in [0.6, 1.5], SB in [0, 0.5]
    lobe0, lobe1 = plots.lobe_squares(*ideal_curves(0.6, 0.75, 0.5))
    assert lobe0[0] == pytest.approx(0.6, abs=2e-3)
    assert lobe1[0] == pytest.approx(0.5, abs=2e-3)
    side, low, high = lobe0
    assert low[0] >= -2e-3 and high[0] <= 0.6 + 2e-3 and low[1] >= 0.75 - 2e-3


def test_garbled_curve_fails(tmp_path):
    path = tmp_path / "butterfly_a.txt"
    rows = ["%g %g %g" % (x, x, 1.5 - x) for x in np.linspace(0, 1.5, 20)]
    rows[7] = "0.5 0.5"
    path.write_text(" v-sweep v(xc.s) v(xc.sb)\n" + "\n".join(rows) + "\n")
    with pytest.raises(plots.InputError, match="line 9 is garbled"):
        plots.read_curve(str(path))


def test_curve_without_columns_fails(tmp_path):
    path = tmp_path / "butterfly_a.txt"
    path.write_text(" v-sweep v(s)\n0 0\n")
    with pytest.raises(plots.InputError, match="no v\\(xc.s\\)"):
        plots.read_curve(str(path))


# ---- model sigma against the samples

def sampled_run(tmp_path, sigma_scale=1.0):
    """A run folder with 200 samples of hold, readline and write, each with a known spread."""
    run = tmp_path / "run"
    spread = np.array([-1.0, 1.0] * (plots.READLINE_SAMPLES // 2))
    for bench, figure, _, _, _, corners in plots.SIGMAS:
        for corner in corners:
            for n, offset in enumerate(spread, start=1):
                folder = run / "spec" / bench / ("%s_sample_%d" % (corner, n))
                os.makedirs(folder)
                (folder / "run.log").write_text("%s = %g\n" % (figure, 500.0 + 10.0 * sigma_scale * offset))
    return str(run)


def sigma_model(tmp_path):
    def change(corner, model):
        model.update(hold_margin_mv=510.0, hold_sigma_mv=10.0, read_sigma_mv=20.0,
                     read_margin_mv=[400.0] * 5, write_settle_ps=[900.0] * 5, write_sigma_ps=5.0)
    return five_corners(tmp_path / "model", change)


def test_sigmas_compared_at_the_corner_supply(tmp_path):
    rows = plots.compare_sigmas(sampled_run(tmp_path), sigma_model(tmp_path))
    assert [(r[0], r[1]) for r in rows] == [("hold", "ss_cold"), ("hold", "ss_hot"), ("readline", "ss_cold"),
                                            ("write", "ss_cold"), ("write", "ss_hot")]
    sampled = 10.0 * np.sqrt(200 / 199)
    for bench, corner, unit, mean, sigma, model_mean, model_sigma in rows:
        assert mean == pytest.approx(500.0)
        assert sigma == pytest.approx(sampled)
    assert rows[0][6] == 10.0 and rows[2][6] == 20.0 and rows[3][6] == 5.0


def test_sigmas_without_hold_in_the_model_fail(tmp_path):
    run = sampled_run(tmp_path)
    with pytest.raises(plots.InputError, match="lacks hold_margin_mv"):
        plots.compare_sigmas(run, five_corners(tmp_path / "model"))


def test_sigmas_with_a_missing_sample_fail(tmp_path):
    run = sampled_run(tmp_path)
    shutil.rmtree(os.path.join(run, "spec", "write", "ss_hot_sample_200"))
    with pytest.raises(plots.InputError, match="1 of 200 sample runs at ss_hot"):
        plots.compare_sigmas(run, sigma_model(tmp_path))


def test_sigmas_without_a_bench_fail(tmp_path):
    run = sampled_run(tmp_path)
    shutil.rmtree(os.path.join(run, "spec", "readline"))
    with pytest.raises(plots.InputError, match="holds spec/readline"):
        plots.compare_sigmas([run], sigma_model(tmp_path))


# ---- model tables

def table_model(tmp_path, drop=None):
    def change(corner, model):
        model.update(stages={s: {"k": 0.1, "vt": 0.9, "alpha": 1.5} for s in
                             ("line", "dec", "rise", "rx_rise", "fall", "rx_fall")},
                     read_access_transistor_ns=2.4, read_access_error_pct=4.2, read_margin_mv=[300.0, 335.0] + [400.0] * 3,
                     read_beta=[20.0, 23.5] + [25.0] * 3, write_settle_ps=[2400.0, 938.0] + [300.0] * 3,
                     write_beta_1=[-0.5, 5.15] + [12.0] * 3, write_beta_0=[9.0, 17.5] + [20.0] * 3,
                     hold_margin_mv=520.0, hold_sigma_mv=9.0)
        if drop and corner == "tt":
            model["stages"].pop(drop)
    return five_corners(tmp_path / "model", change)


def test_model_tables_take_the_corner_supply(tmp_path):
    lines = plots.model_tables(plots.read_model(table_model(tmp_path)))
    assert lines[2] == "| line | " + " | ".join(["0.1000 / 0.900 / 1.50"] * 5) + " |"
    ss_cold = [line for line in lines if line.startswith("| ss_cold |")][0]
    assert "| 1.50 | 2.400 | 2.300 | 4.2 | 335.0 | 23.50 | < 1e-12 | 938 | 5.15 | 1.0e-07 | 520.0 | 9.00 |" in ss_cold
    boundary = [line for line in lines if line.startswith("| ss_cold | write 1 |")][0]
    assert boundary.startswith("| ss_cold | write 1 | 9.03 | 5.15 | 5.16 | 1.3e-07 | 1.2e-07 +- 3.0e-08 (64 samples) |")


def test_a_beta_at_the_cap_prints_as_a_bound(tmp_path):
    models = plots.read_model(table_model(tmp_path))
    models["ff_hot"]["read_beta"] = [25.0] * 5
    lines = plots.model_tables(models)
    ff = [line for line in lines if line.startswith("| ff_hot |")][0]
    tt = [line for line in lines if line.startswith("| tt |")][0]
    assert "| > 25 |" in ff and "| 23.50 |" in tt


@pytest.mark.parametrize("betas, shown", [([8.0, 14.0], "< 2e-12"), ([14.0, 6.5], "4.0e-11"), ([6.5, 14.0], "4.0e-11")])
def test_a_failure_beyond_seven_sigma_prints_as_the_floor(betas, shown):
    assert plots.failure_figure(4.0e-11, betas) == shown


def test_model_tables_without_a_stage_fail(tmp_path):
    with pytest.raises(plots.InputError, match="tt has no fit of stage rx_fall"):
        plots.model_tables(plots.read_model(table_model(tmp_path, drop="rx_fall")))


# ---- margins in sigma

def test_tail_inverse():
    assert plots.tail_inverse(1e-9) == pytest.approx(5.998, abs=1e-3)
    assert plots.tail_inverse(0.5) == pytest.approx(0.0, abs=1e-6)


def test_betas_of_the_good_case():
    models = plots.read_model(os.path.join(CASES, "model_good"), corners=["ss_cold"])
    read, write = plots.betas(models["ss_cold"])
    assert read[1] == pytest.approx(22.0)
    assert write[0] == pytest.approx(-0.6)
    assert write[1] == pytest.approx(5.2)


def test_betas_take_the_nearer_write_direction_in_either_order():
    models = plots.read_model(os.path.join(CASES, "model_good"), corners=["ss_cold"])
    model = dict(models["ss_cold"])
    model["write_beta_1"], model["write_beta_0"] = model["write_beta_0"], model["write_beta_1"]
    assert plots.betas(model)[1][1] == pytest.approx(5.2)


@pytest.mark.parametrize("key, value, message", [
    ("read_beta", [19.0, None, 25.0, 25.0, 25.0], "not a number"),
    ("write_beta_0", [15.0, 17.5], "one value a supply"),
    ("write_beta_1", None, "one value a supply"),
])
def test_betas_bad_case_fails(key, value, message):
    models = plots.read_model(os.path.join(CASES, "model_good"), corners=["ss_cold"])
    model = dict(models["ss_cold"])
    model[key] = value
    with pytest.raises(plots.InputError, match=message):
        plots.betas(model)


# ---- hold deck with curves

HOLD_DECK = """tonlatch hold bench
.include cells.spice
.control
tran 1m 1
dc vfs 0 $&vd 2m
dc vfb $&vd 0 -2m
alter vwbl dc = 0
dc vfb $&vd 0 -2m
.endc
"""


def test_curve_deck_writes_each_sweep():
    lines = plots.curve_deck(HOLD_DECK).splitlines()
    assert lines[3:5] == ["set wr_singlescale", "set wr_vecnames"]
    after = [lines[i + 1] for i, line in enumerate(lines) if line.startswith("dc ")]
    assert after == ["wrdata butterfly_a.txt v(xc.s) v(xc.sb)", "wrdata butterfly_b_wbl_high.txt v(xc.s) v(xc.sb)",
                     "wrdata butterfly_b_wbl_low.txt v(xc.s) v(xc.sb)"]


def test_curve_deck_with_a_sweep_missing_fails():
    with pytest.raises(plots.InputError, match="2 dc sweeps"):
        plots.curve_deck(HOLD_DECK.replace("dc vfs 0 $&vd 2m\n", ""))


def test_missing_hold_run_fails(tmp_path):
    with pytest.raises(plots.InputError, match="no nominal hold run"):
        plots.hold_deck(str(tmp_path))
