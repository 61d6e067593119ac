import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kelsize import bench
from kelsize.bench import BenchError, Point, Row

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNS = CASES / "bench_runs"
# the configuration that the recorded runs were made with
RECORDED = CASES / "recorded_runs.toml"
SUPPLY_DECK = ROOT / "benches" / "supply.sp"
CORNERS = ["tt", "ss", "ff", "sf", "fs", "ss_lowrc"]


def kelsize(*args, env=None):
    environment = dict(os.environ if env is None else env)
    environment["PYTHONPATH"] = str(ROOT / "src")
    return subprocess.run([sys.executable, "-m", "kelsize", *map(str, args)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def point(corner="tt", **params):
    return Point(corner, tuple(sorted((name, str(value)) for name, value in params.items())))


def entries(*values):
    return [(value, point(temp=index), index) for index, value in enumerate(values)]


def runs_copy(tmp_path):
    out = tmp_path / "out"
    shutil.copytree(RUNS, out)
    return out


def supply_text(out):
    return (out / "runs" / "supply.log").read_text()


def read_supply(out):
    return bench.read_bench(out / "runs" / "supply", "supply", SUPPLY_DECK, CORNERS, supply_text(out))


# worst-point picks

@pytest.mark.parametrize("values, sense, expected", [
    ((1.0, 3.0), "max", 3.0), ((3.0, 1.0), "max", 3.0),
    ((1.0, 3.0), "min", 1.0), ((3.0, 1.0), "min", 1.0),
    ((-2.0, -5.0, 4.0), "min", -5.0), ((4.0, -5.0, -2.0), "max", 4.0),
])
def test_worst_picks_in_either_order(values, sense, expected):
    assert bench.worst(entries(*values), sense)[0] == expected


def test_worst_keeps_the_first_of_equal_values():
    picked = bench.worst(entries(2.0, 2.0), "max")
    assert picked[2] == 0


@pytest.mark.parametrize("items, sense", [([], "max"), (entries(1.0), "largest")])
def test_worst_refuses_nothing_and_an_unknown_sense(items, sense):
    with pytest.raises(BenchError):
        bench.worst(items, sense)


# margins against rows

def test_margin_of_a_maximum_row_by_hand():
    row = Row("quiescent_current", "supply", "iq_ua", "uA", high=6.0)
    verdict = bench.judge(row, entries(4.881, 3.2))
    assert verdict["value"] == 4.881
    assert verdict["margin"] == pytest.approx(6.0 - 4.881)
    assert verdict["met"]


@pytest.mark.parametrize("values", [(6.001, 5.0), (5.0, 6.001)])
def test_just_past_a_maximum_misses(values):
    verdict = bench.judge(Row("q", "supply", "iq_ua", high=6.0), entries(*values))
    assert not verdict["met"]
    assert verdict["value"] == 6.001
    assert verdict["margin"] == pytest.approx(-0.001)


@pytest.mark.parametrize("values", [(39.999, 60.0), (60.0, 39.999)])
def test_just_under_a_minimum_misses(values):
    verdict = bench.judge(Row("pm", "loop", "pm_deg", low=40.0), entries(*values))
    assert not verdict["met"]
    assert verdict["value"] == 39.999
    assert verdict["margin"] == pytest.approx(-0.001)


def test_a_value_on_the_limit_is_met():
    assert bench.judge(Row("pm", "loop", "pm_deg", low=40.0), entries(40.0, 41.0))["met"]


def test_a_row_with_both_bounds_takes_the_smaller_margin():
    verdict = bench.judge(Row("window", "x", "y", low=1.0, high=10.0), entries(1.5, 9.9))
    assert verdict["value"] == 9.9
    assert verdict["margin"] == pytest.approx(0.1)


def test_a_row_without_limit_is_refused():
    with pytest.raises(BenchError):
        bench.judge(Row("x", "b", "f"), entries(1.0))


def test_a_row_covers_only_its_own_points():
    row = Row("tracking", "track", "err_mv", at={"vdd": 1.35, "temp": [-10, 27, 85]})
    assert row.covers(point(vdd="1.35", temp="27.0"))
    assert not row.covers(point(vdd="1.5", temp="27"))
    assert Row("pm", "loop", "pm_deg", at={"cload": ["50p", "200p"]}).covers(point(cload="50p"))


# logs and folders

def test_a_log_with_meas_lines_reads():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nerr_max             =  3.4e-03 at=  1.35e+00\nerr_mv = 3.4\nerr_mv = 2.0\n"
    assert bench.parse_log(text, "track tt") == {"err_max": [3.4e-3], "err_mv": [3.4, 2.0]}


@pytest.mark.parametrize("line, words", [
    ("iq_ua = garbage", "is not a figure"),
    ("iq_ua = nan", "iq_ua is nan"),
    ("Error: measure  ugbw  :  failed!", "the run failed"),
    ("error: the turn-on count of n did not finish", "the run failed"),
])
def test_a_garbled_or_failed_log_names_the_point(line, words):
    with pytest.raises(BenchError) as caught:
        bench.parse_log(f"iq_ua = 3.2\n{line}\n", "supply tt temp=27")
    assert "supply tt temp=27" in str(caught.value)
    assert words in str(caught.value)


def test_run_folders_split_into_corner_and_parameters():
    found = bench.parse_point("ss_lowrc_cload_50p_temp_-10.0_vdd_1.35", CORNERS)
    assert found.corner == "ss_lowrc"
    assert found.label == "ss_lowrc cload=50p temp=-10.0 vdd=1.35"
    assert bench.parse_point("ss_temp_27_vdd_1.5", CORNERS).corner == "ss"


@pytest.mark.parametrize("name", ["nokit_temp_27_vdd_1.5", "tt_temp_27_vdd", "tt_temp_hot_vdd_1.5"])
def test_a_run_folder_that_does_not_parse_is_refused(name):
    with pytest.raises(BenchError):
        bench.parse_point(name, CORNERS)


def test_the_recorded_supply_runs_read(tmp_path):
    result = read_supply(runs_copy(tmp_path))
    assert len(result.runs) == 8
    assert result.figures[:4] == ["iq_ua", "rest_err_mv", "classb_n_na", "classb_p_na"]
    value, where, _ = bench.worst(result.values("iq_ua"), "max")
    assert value == pytest.approx(3.3469, rel=1e-4)
    assert where.corner == "tt" and where.get("vdd") == "1.5"


def spoil(out, folder, old, new):
    log = out / "runs" / "supply" / "spec" / "supply" / folder / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new, 1))


def test_a_missing_figure_names_the_point(tmp_path):
    out = runs_copy(tmp_path)
    spoil(out, "ss_temp_27.0_tramp_1u_vdd_1.5", "rest_err_mv =", "rest_err_mv_gone =")
    with pytest.raises(BenchError) as caught:
        read_supply(out)
    assert "supply ss temp=27.0 tramp=1u vdd=1.5: rest_err_mv not printed" in str(caught.value)


def test_a_garbled_value_names_the_point(tmp_path):
    out = runs_copy(tmp_path)
    spoil(out, "tt_temp_27.0_tramp_1m_vdd_1.35", "iq_ua = ", "iq_ua = x")
    with pytest.raises(BenchError) as caught:
        read_supply(out)
    assert "supply tt temp=27.0 tramp=1m vdd=1.35" in str(caught.value)


def test_a_run_that_signoff_reports_failed_is_an_error(tmp_path):
    out = runs_copy(tmp_path)
    log = out / "runs" / "supply.log"
    text = log.read_text().replace(
        "supply ss temp=27.0 tramp=1m vdd=1.5: iq_ua=2.7602, rest_err_mv=3.7728, classb_n_na=0.00091431, classb_p_na=0.0012055",
        "supply ss temp=27.0 tramp=1m vdd=1.5: ngspice: Error: no convergence; see run.log")
    log.write_text(text)
    with pytest.raises(BenchError) as caught:
        read_supply(out)
    assert "supply ss temp=27.0 tramp=1m vdd=1.5: the run failed: ngspice: Error" in str(caught.value)


def test_a_figure_that_signoff_read_as_none_is_an_error(tmp_path):
    out = runs_copy(tmp_path)
    log = out / "runs" / "supply.log"
    log.write_text(log.read_text().replace("iq_ua=2.7602", "iq_ua=none"))
    with pytest.raises(BenchError) as caught:
        read_supply(out)
    assert "read none" in str(caught.value)


def test_a_run_without_a_log_or_a_verdict_is_an_error(tmp_path):
    out = runs_copy(tmp_path)
    (out / "runs" / "supply" / "spec" / "supply" / "tt_temp_27.0_tramp_1u_vdd_1.5" / "run.log").unlink()
    log = out / "runs" / "supply.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("supply ss temp=27.0 tramp=1u vdd=1.35")))
    with pytest.raises(BenchError) as caught:
        read_supply(out)
    assert "tt temp=27.0 tramp=1u vdd=1.5: no run.log" in str(caught.value)
    assert "ss temp=27.0 tramp=1u vdd=1.35: the run failed: signoff sim printed nothing" in str(caught.value)


def test_points_that_did_not_run_are_named():
    found = {"tt temp=27.0 vdd=1.35"}
    assert bench.matches_expected(found, {"tt temp=27 vdd=1.35", "tt temp=85 vdd=1.35"}) == {"tt temp=85 vdd=1.35"}


def test_the_sweep_of_a_bench_follows_its_rows_and_the_overrides():
    config = bench.load_config(ROOT / "signoff" / "column_buffer.toml")
    assert len(bench.expected_labels(config, "step", list(bench.CORNERS), {})) == 45
    assert len(bench.expected_labels(config, "track", list(bench.CORNERS), {})) == 15
    assert len(bench.expected_labels(config, "track", ["tt"], {"vdd": [1.35, 1.5, 1.65]})) == 9
    assert len(bench.expected_labels(config, "loop", list(bench.CORNERS), {})) == 135


def test_an_unreadable_configuration_is_refused(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[[bench]\nname = 'x'\n")
    with pytest.raises(BenchError):
        bench.load_config(bad)
    with pytest.raises(BenchError):
        bench.load_config(tmp_path / "missing.toml")


def test_each_build_folder_takes_the_configuration_of_its_block():
    assert bench.default_config("build/column_buffer_v2") == Path("signoff/column_buffer.toml")
    assert bench.default_config("build/column_buffer") == Path("signoff/column_buffer_v3.toml")
    assert bench.default_config("build/column_buffer", "_mc") == Path("signoff/column_buffer_v3_mc.toml")
    assert bench.default_config("build/other") == Path("signoff/other.toml")


# the command on the recorded runs

def test_the_command_writes_the_table_and_the_summary(tmp_path):
    out = runs_copy(tmp_path)
    result = kelsize("bench", "build/column_buffer_v2", "--config", RECORDED, "--reuse", "--benches", "supply", "--corners", "tt,ss",
                     "--vdd", "1.35,1.5", "--temps", "27", "--out", out)
    assert result.returncode == 0, result.stderr
    rows = list(csv.DictReader(open(out / "supply.csv")))
    assert len(rows) == 8
    assert {row["corner"] for row in rows} == {"tt", "ss"}
    summary = (out / "summary.md").read_text()
    line = next(text for text in summary.splitlines() if text.startswith("| quiescent_current |"))
    # both ramps print 3.3469 uA at tt, 1.5 V
    assert "| at most 6 | uA | 3.347 | tt temp=27.0 tramp=1" in line
    assert "vdd=1.5 | 2.653 | met |" in line
    assert (out / "iq.png").is_file()


def test_the_command_fails_on_a_spoiled_run_and_writes_nothing(tmp_path):
    out = runs_copy(tmp_path)
    spoil(out, "tt_temp_27.0_tramp_1m_vdd_1.35", "iq_ua = ", "iq_ua = x")
    result = kelsize("bench", "build/column_buffer_v2", "--config", RECORDED, "--reuse", "--benches", "supply", "--corners", "tt,ss",
                     "--vdd", "1.35,1.5", "--temps", "27", "--out", out)
    assert result.returncode == 1
    assert "supply tt temp=27.0 tramp=1m vdd=1.35" in result.stderr
    assert not (out / "summary.md").exists()
    assert not (out / "supply.csv").exists()


def test_the_command_names_points_that_did_not_run(tmp_path):
    out = runs_copy(tmp_path)
    result = kelsize("bench", "build/column_buffer_v2", "--config", RECORDED, "--reuse", "--benches", "supply", "--corners", "tt,ss",
                     "--vdd", "1.35,1.5,1.65", "--temps", "27", "--out", out)
    assert result.returncode == 1
    assert "supply: no run at 4 of 12 points" in result.stderr and "vdd=1.65" in result.stderr


@pytest.mark.parametrize("args, words", [
    (["build/nothing_here"], "does not exist"),
    (["build/nothing_here", "--temps", "-10,27,85"], "does not exist"),
    (["build/column_buffer_v2", "--corners", "nokit"], "corner nokit is not in"),
    (["build/column_buffer_v2", "--benches", "noise"], "bench noise is not in"),
    (["build/column_buffer_v2", "--vdd", "1.5V"], "not a comma-separated list"),
    (["build/column_buffer_v2", "--config", "signoff/nothing.toml"], "does not exist"),
])
def test_bad_arguments_fail_with_one_line(args, words, tmp_path):
    result = kelsize("bench", *args, "--out", tmp_path / "out")
    assert result.returncode == 1, result.stderr
    assert result.stderr.startswith("kelsize: error:")
    assert words in result.stderr


def test_a_failing_signoff_sim_is_an_error(tmp_path):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'SIGNOFF ERROR: broken configuration'\nexit 2\n")
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    result = kelsize("bench", "build/column_buffer_v2", "--benches", "supply", "--corners", "tt", "--schematic",
                     "--out", tmp_path / "out", env=env)
    assert result.returncode == 1
    assert "signoff sim supply exited with 2" in result.stderr


def test_a_signoff_sim_that_stops_early_is_an_error(tmp_path):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'half a line'\nexit 0\n")
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    result = kelsize("bench", "build/column_buffer_v2", "--benches", "supply", "--corners", "tt", "--schematic",
                     "--out", tmp_path / "out", env=env)
    assert result.returncode == 1
    assert "did not finish" in result.stderr


# predictions beside the simulated worst

def test_a_row_prediction_stands_beside_the_simulated_worst(tmp_path):
    out = runs_copy(tmp_path)
    config = bench.load_config(ROOT / "signoff" / "column_buffer.toml")
    results = {"supply": read_supply(out)}
    predictions = {"worst": {"quiescent_current": {"value": 4.5, "point": "ff, 85 C, 1.65 V"}}}
    text = bench.summary(results, config, predictions, "stub")
    line = next(text for text in text.splitlines() if text.startswith("| quiescent_current |"))
    assert line.endswith("| 4.5 | ff, 85 C, 1.65 V |")


def test_a_garbled_prediction_is_an_error(tmp_path):
    out = runs_copy(tmp_path)
    config = bench.load_config(ROOT / "signoff" / "column_buffer.toml")
    with pytest.raises(BenchError):
        bench.summary({"supply": read_supply(out)}, config, {"worst": {"quiescent_current": {"point": "x"}}}, "stub")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "predictions.json").write_text("{not json")
    with pytest.raises(BenchError):
        bench.load_predictions(tmp_path / "build")


def test_edge_predictions_pick_the_least_of_each_in_either_order():
    step = bench.BenchResult("step", ["ipeak_n_ua"], {
        point("tt", temp="27", vdd="1.5"): {"ipeak_n_ua": [120.0]},
        point("ss", temp="-10", vdd="1.35"): {"ipeak_n_ua": [60.0]},
    }, {})
    edges = {
        "tt temp=27 vdd=1.5": {"fall": {"peak_ua": 122.4, "slew_vus": 1.2}, "rise": {"peak_ua": 65.2, "slew_vus": 0.6}},
        "ss temp=-10 vdd=1.35": {"fall": {"peak_ua": 81.1, "slew_vus": 0.8}, "rise": {"peak_ua": 51.7, "slew_vus": 0.5}},
    }
    for order in (1, -1):
        table = bench.predicted_figures({"class_b_edges": dict(list(edges.items())[::order])}, {"step": step})
        assert table == [{"key": "fall.peak_ua", "figure": "step.ipeak_n_ua", "sense": "min", "predicted": 81.1,
                          "predicted_at": "ss temp=-10 vdd=1.35", "simulated": 60.0,
                          "simulated_at": "ss temp=-10 vdd=1.35", "at_point": 81.1}]


@pytest.mark.parametrize("order", [1, -1])
def test_budget_predictions_pick_the_greatest_current_and_the_least_margin(order):
    supply = bench.BenchResult("supply", ["iq_ua"], {
        point("ff", temp="85", tramp="1m", vdd="1.65"): {"iq_ua": [5.0]},
        point("tt", temp="27", tramp="1m", vdd="1.5"): {"iq_ua": [3.0]},
    }, {})
    loop = bench.BenchResult("loop", ["pm_deg", "ugbw_khz"], {
        point("ff", cload="100p", temp="85", vdd="1.65"): {"pm_deg": [50.0, 45.0], "ugbw_khz": [90.0, 80.0]},
        point("tt", cload="200p", temp="27", vdd="1.5"): {"pm_deg": [60.0, 70.0], "ugbw_khz": [40.0, 45.0]},
    }, {})
    points = [{"corner": "ff", "temp": 85.0, "vdd": 1.65, "iq_ua": 4.9, "pm_deg": 44.0, "ugb_khz": 70.0},
              {"corner": "tt", "temp": 27.0, "vdd": 1.5, "iq_ua": 3.1, "pm_deg": 58.0, "ugb_khz": 95.0}][::order]
    table = {entry["key"]: entry for entry in bench.predicted_figures({"points": points}, {"supply": supply, "loop": loop})}
    assert (table["iq_ua"]["predicted"], table["iq_ua"]["simulated"], table["iq_ua"]["at_point"]) == (4.9, 5.0, 4.9)
    assert (table["pm_deg"]["predicted"], table["pm_deg"]["simulated"]) == (44.0, 45.0)
    # the unity-gain frequency is predicted at 100 pF only, so 200 pF is left out
    assert (table["ugb_khz"]["predicted"], table["ugb_khz"]["simulated"], table["ugb_khz"]["at_point"]) == (70.0, 80.0, 70.0)


def test_a_prediction_that_is_not_a_number_is_an_error():
    with pytest.raises(BenchError):
        bench.predicted_points({"points": [{"corner": "tt", "temp": 27, "vdd": 1.5, "iq_ua": "high"}]})
    with pytest.raises(BenchError):
        bench.predicted_points({"class_b_edges": {"tt temp=27 vdd=1.5": {"fall": {"peak_ua": 1.0}}}})


# plots and the figures they work out again from the raw files

def stub_run(tmp_path, name, bench_name, stub, params=()):
    from test_benches import run_bench

    folder = tmp_path / name
    folder.mkdir()
    values, errors, _ = run_bench(folder, bench_name, stub, params)
    assert not errors, errors
    return folder, values


def test_phase_margin_from_the_raw_file_matches_the_bench_and_the_hand_figure(tmp_path):
    from kelsize import bench_plots

    folder, values = stub_run(tmp_path, "loop", "loop", "bench_stub_loop.spice", ["cload=50p"])
    crossing = math.sqrt((-4e12 + math.sqrt(16e24 + 16e24)) / 2)
    margin = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 2e6))
    vectors = bench_plots.read_raw(folder / "loop_0.75.raw", ["frequency", "loop_db", "loop_ph"])
    ugbw, pm = bench_plots.crossover(vectors["frequency"], vectors["loop_db"], vectors["loop_ph"])
    assert abs(pm - margin) < 1.0
    assert abs(pm - values["pm_deg"][0]) < 0.5
    assert abs(ugbw / crossing - 1) < 0.02


def test_a_raw_file_that_disagrees_with_the_printed_margin_is_an_error(tmp_path):
    from kelsize import bench_plots

    folder, values = stub_run(tmp_path, "loop", "loop", "bench_stub_loop.spice", ["cload=50p"])
    where = point("tt", cload="50p", temp="27", vdd="1.5")
    result = bench.BenchResult("loop", ["pm_deg"], {where: {"pm_deg": [values["pm_deg"][0] + 2.0]}}, {where: folder})
    with pytest.raises(BenchError) as caught:
        bench_plots.loop_level(result, where, 0)
    assert "no raw file gives the printed phase margin" in str(caught.value)
    result.runs[where]["pm_deg"][0] -= 2.0
    assert bench_plots.loop_level(result, where, 0).startswith("loop_")


def test_tracking_error_from_the_raw_file_has_the_bench_figure_and_its_sign(tmp_path):
    from kelsize import bench_plots

    folder, values = stub_run(tmp_path, "track", "track", "bench_stub_track.spice", ["vdd=1.35"])
    level, error = bench_plots.tracking_error(folder / "track.raw")
    # the stub puts OUT 2 mV + 5 mV (1.35 V - INP) above INP, 8 mV at 0.15 V
    assert error[0] == pytest.approx(8.0, rel=0.01)
    assert level[0] == pytest.approx(0.15)
    assert error.max() == pytest.approx(values["err_mv"][0], rel=0.01)


def test_step_plots_come_from_the_slowest_run_of_each_edge(tmp_path):
    from kelsize import bench_plots

    fast, fast_values = stub_run(tmp_path, "fast", "step", "bench_stub_step.spice")
    slow = tmp_path / "slow"
    shutil.copytree(fast, slow)
    runs = {point("tt", temp="27", vdd="1.5"): {"ts_rise_us": [1.0], "ts_fall_us": [3.0]},
            point("ss", temp="-10", vdd="1.35"): {"ts_rise_us": [2.0], "ts_fall_us": [0.5]}}
    folders = dict(zip(runs, [fast, slow]))
    result = bench.BenchResult("step", ["ts_rise_us", "ts_fall_us"], runs, folders)
    lines = bench_plots.step_plots(result, tmp_path)
    assert "slowest rise (ss temp=-10 vdd=1.35" in lines[0]
    assert "slowest fall (tt temp=27 vdd=1.5" in lines[1]
    assert (tmp_path / "step_rise.png").stat().st_size > 1000
    (slow / "step.raw").unlink()
    with pytest.raises(BenchError):
        bench_plots.step_plots(result, tmp_path)


def test_a_raw_file_without_the_vector_is_an_error(tmp_path):
    from kelsize import bench_plots

    folder, _ = stub_run(tmp_path, "track", "track", "bench_stub_track.spice", ["vdd=1.35"])
    with pytest.raises(BenchError) as caught:
        bench_plots.read_raw(folder / "track.raw", ["v(nothing)"])
    assert "has no vector v(nothing)" in str(caught.value)
    (tmp_path / "garbled.raw").write_text("Title: not a raw file\n")
    with pytest.raises(BenchError):
        bench_plots.read_raw(tmp_path / "garbled.raw", ["v(out)"])


def test_the_corner_table_gives_each_corner_its_own_worst(tmp_path):
    out = runs_copy(tmp_path)
    config = bench.load_config(ROOT / "signoff" / "column_buffer.toml")
    text = bench.corner_table({"supply": read_supply(out)}, config)
    line = next(text for text in text.splitlines() if text.startswith("| quiescent_current |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[:2] == ["quiescent_current", "at most 6"]
    assert cells[2].startswith("3.347 (") and cells[3].startswith("2.764 (")
    stretch = next(text for text in text.splitlines() if text.startswith("| quiescent_current_stretch |"))
    assert stretch.count("missed") == 2


def test_a_bench_without_rows_runs_once_per_corner_and_override():
    config = bench.load_config(ROOT / "signoff" / "column_buffer_v3.toml")
    assert bench.expected_labels(config, "step_pair", ["ss", "ff"], {}) == {"ss", "ff"}
    assert len(bench.expected_labels(config, "step_pair", ["ss"], {"vdd": [1.35, 1.5], "temp": [27]})) == 2


def test_a_call_leaves_files_it_does_not_write(tmp_path):
    out = runs_copy(tmp_path)
    (out / "notes.csv").write_text("kept\n")
    (out / "supply.csv").write_text("stale\n")
    result = kelsize("bench", "build/column_buffer_v2", "--config", RECORDED, "--reuse", "--benches", "supply", "--corners", "tt,ss",
                     "--vdd", "1.35,1.5,1.65", "--temps", "27", "--out", out)
    assert result.returncode == 1
    # a failed call writes nothing and removes nothing
    assert (out / "notes.csv").read_text() == "kept\n"
    assert (out / "supply.csv").read_text() == "stale\n"


# cases from a probe of the reader

def bench_call(out, *extra):
    return kelsize("bench", "build/column_buffer_v2", "--config", RECORDED, "--reuse", "--benches", "supply", "--corners", "tt,ss",
                   "--vdd", "1.35,1.5", "--temps", "27", "--no-plots", "--out", out, *extra)


def add_run(out, folder, line, iq="3.0"):
    source = out / "runs" / "supply" / "spec" / "supply" / "tt_temp_27.0_tramp_1m_vdd_1.35"
    target = source.parent / folder
    shutil.copytree(source, target)
    text = (target / "run.log").read_text()
    (target / "run.log").write_text(text.replace("iq_ua = 3.21036", f"iq_ua = {iq}"))
    if line:
        log = out / "runs" / "supply.log"
        lines = log.read_text().splitlines()
        log.write_text("\n".join(lines[:1] + [line] + lines[1:]) + "\n")


def test_rows_are_judged_at_the_overridden_temperatures():
    row = Row("quiescent_current", "supply", "iq_ua", high=6.0, at={"temp": [-10, 27, 85], "vdd": [1.35]})
    hot = point("tt", temp="50", vdd="1.35")
    assert not row.covers(hot)
    assert row.covers(hot, {"temp": [27, 50]})
    supply = bench.BenchResult("supply", ["iq_ua"], {point("tt", temp="27", vdd="1.35"): {"iq_ua": [3.0]},
                                                     hot: {"iq_ua": [9.5]}}, {})
    config = bench.Config(Path("x.toml"), {"supply": Path("benches/supply.sp")}, [row], ["tt"], None, None)
    text = bench.summary({"supply": supply}, config, None, "stub", {"temp": [27, 50]})
    assert "| quiescent_current | at most 6 |  | 9.5 | tt temp=50 vdd=1.35 | -3.5 | missed |" in text


def test_two_folders_for_one_point_are_an_error(tmp_path):
    out = runs_copy(tmp_path)
    add_run(out, "tt_temp_27_tramp_1m_vdd_1.35", None, iq="9.0")
    result = bench_call(out)
    assert result.returncode == 1
    assert "two run folders for one point" in result.stderr


def test_a_run_that_was_not_asked_for_is_an_error(tmp_path):
    out = runs_copy(tmp_path)
    add_run(out, "ff_temp_27.0_tramp_1m_vdd_1.35", "supply ff temp=27.0 tramp=1m vdd=1.35: iq_ua=7.5", iq="7.5")
    result = bench_call(out)
    assert result.returncode == 1
    assert "runs at points that were not asked for, such as ff temp=27.0" in result.stderr


def test_a_failed_mismatch_line_without_samples_is_an_error(tmp_path):
    out = runs_copy(tmp_path)
    log = out / "runs" / "supply.log"
    log.write_text("supply tt temp=27.0 tramp=1u vdd=1.35 mismatch: 3 of 3 runs failed: ngspice: error\n" + log.read_text())
    result = bench_call(out)
    assert result.returncode == 1
    assert "printed by signoff sim but has no run folder (3 of 3 runs failed" in result.stderr


def test_a_point_printed_twice_is_an_error(tmp_path):
    out = runs_copy(tmp_path)
    log = out / "runs" / "supply.log"
    log.write_text("supply tt temp=27.0 tramp=1u vdd=1.5: ngspice: Error: no convergence\n" + log.read_text())
    result = bench_call(out)
    assert result.returncode == 1
    assert "printed the point twice" in result.stderr


def test_a_cut_off_signoff_text_is_an_error_on_reuse(tmp_path):
    out = runs_copy(tmp_path)
    log = out / "runs" / "supply.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("Not a sign-off")) + "\n")
    result = bench_call(out)
    assert result.returncode == 1
    assert "signoff sim supply did not finish" in result.stderr


@pytest.mark.parametrize("line, words", [("iq_ua = 99 uA", "is not a figure: iq_ua = 99 uA"),
                                         ("Warning: timestep too small", "the run failed")])
def test_a_figure_with_words_after_it_or_a_stalled_run_is_an_error(tmp_path, line, words):
    out = runs_copy(tmp_path)
    spoil(out, "tt_temp_27.0_tramp_1m_vdd_1.35", "iq_ua = 3.21036", f"iq_ua = 3.21036\n{line}")
    result = bench_call(out)
    assert result.returncode == 1
    assert "supply tt temp=27.0 tramp=1m vdd=1.35" in result.stderr and words in result.stderr


def test_a_stray_figure_names_the_run_that_prints_it(tmp_path):
    out = runs_copy(tmp_path)
    spoil(out, "tt_temp_27.0_tramp_1u_vdd_1.5", "iq_ua = ", "gmin = 1e-12\niq_ua = ")
    result = bench_call(out)
    assert result.returncode == 1
    assert "gmin is printed at 1 of 8 points, such as tt temp=27.0 tramp=1u vdd=1.5" in result.stderr


@pytest.mark.parametrize("text", ['[1, 2, 3]', '{"worst": []}', '{"class_b_edges": [1]}',
                                  '{"worst": {"quiescent_current": {"value": NaN}}}',
                                  '{"worst": {"quiescent_current": {"value": true}}}',
                                  '{"points": [{"corner": "tt", "temp": 27, "vdd": 1.5, "iq_ua": Infinity}]}'])
def test_malformed_predictions_are_an_error(tmp_path, text):
    build = tmp_path / "build"
    build.mkdir()
    (build / "predictions.json").write_text(text)
    config = bench.load_config(ROOT / "signoff" / "column_buffer.toml")
    with pytest.raises(BenchError):
        predictions = bench.load_predictions(build)
        bench.summary({"supply": read_supply(runs_copy(tmp_path))}, config, predictions, "stub")


def test_an_output_folder_that_is_a_file_is_an_error(tmp_path):
    target = tmp_path / "file"
    target.write_text("x")
    result = kelsize("bench", "build/column_buffer_v2", "--out", target)
    assert result.returncode == 1
    assert "is a file, not a folder" in result.stderr


@pytest.mark.parametrize("body", ['[[bench]]\nname = "x"\ndeck = "d.sp"\n[[spec]]\nname = "r"\nmax = 1\n',
                                  '[[bench]]\nname = "x"\ndeck = "d.sp"\n[[spec]]\nname = "r"\nfigure = "x.y"\nmax = "6"\n',
                                  'include = [1]\n', 'bench = 3\n'])
def test_a_malformed_configuration_is_an_error(tmp_path, body):
    path = tmp_path / "bad.toml"
    path.write_text(body)
    with pytest.raises(BenchError):
        bench.load_config(path)


def test_a_file_included_twice_is_read_once(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    for name in ("left", "right"):
        (tmp_path / f"{name}.toml").write_text(f'include = "{limits}"\n[[bench]]\nname = "{name}"\ndeck = "d.sp"\n')
    top = tmp_path / "top.toml"
    top.write_text(f'include = ["{tmp_path / "left.toml"}", "{tmp_path / "right.toml"}"]\n')
    config = bench.load_config(top)
    assert config.corners == ["tt"]
    (tmp_path / "loop.toml").write_text(f'include = "{tmp_path / "loop.toml"}"\n')
    with pytest.raises(BenchError):
        bench.load_config(tmp_path / "loop.toml")


@pytest.mark.parametrize("args, words", [(["--corners", ","], "--corners names nothing"),
                                         (["--benches", ","], "--benches names nothing"),
                                         (["--vdd", ""], "--vdd gives no value")])
def test_an_empty_list_option_is_an_error(args, words):
    result = kelsize("bench", "build/column_buffer_v2", *args)
    assert result.returncode == 1
    assert words in result.stderr


@pytest.mark.parametrize("text, value", [("50p", 50e-12), ("50pF", 50e-12), ("1meg", 1e6), ("1t", 1e12),
                                         ("2a", 2e-18), ("-10.0", -10.0), ("1.5e3", 1500.0)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1e", "1.5.bak", "", "p"])
def test_a_value_that_is_not_a_spice_number_is_refused(text):
    with pytest.raises(BenchError):
        bench.spice_number(text)


def test_a_folder_with_a_bad_value_is_named():
    with pytest.raises(BenchError) as caught:
        bench.parse_point("tt_temp_27.0_vdd_1.5.bak", CORNERS)
    assert "tt_temp_27.0_vdd_1.5.bak" in str(caught.value)


# the figures against signoff's own values.csv

def values_csv(out):
    return out / "runs" / "supply" / "spec" / "values.csv"


def test_a_missing_values_table_is_an_error(tmp_path):
    out = runs_copy(tmp_path)
    values_csv(out).unlink()
    result = bench_call(out)
    assert result.returncode == 1
    assert "signoff sim left no" in result.stderr


@pytest.mark.parametrize("old, new, words", [
    ("quiescent_current,tt temp=27.0 tramp=1u vdd=1.5,3.34688", "quiescent_current,tt temp=27.0 tramp=1u vdd=1.5,3.5",
     "values.csv gives quiescent_current = [3.5], the log [3.34688]"),
    ("quiescent_current,tt temp=27.0 tramp=1u vdd=1.5,3.34688", "quiescent_current,tt temp=27.0 tramp=1u vdd=1.5,lots",
     "does not read"),
    ("row,where,value", "name,place,figure", "has no row, where and value columns"),
    ("quiescent_current,tt temp=27.0 tramp=1u vdd=1.5,3.34688", "quiescent_current,ff temp=27.0 tramp=1u vdd=1.5,3.34688",
     "has values at a point without a run"),
])
def test_a_values_table_that_disagrees_or_is_garbled_is_an_error(tmp_path, old, new, words):
    out = runs_copy(tmp_path)
    text = values_csv(out).read_text()
    assert old in text
    values_csv(out).write_text(text.replace(old, new, 1))
    result = bench_call(out)
    assert result.returncode == 1
    assert words in result.stderr
