import csv
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kelsize import mc
from kelsize.bench import BenchError, Row, load_config

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "tests" / "cases" / "mc_runs"
# the configuration that the recorded runs were made with
RECORDED = ROOT / "tests" / "cases" / "recorded_runs_mc.toml"
OFFSETS = ROOT / "tests" / "cases" / "mc_offsets_tt_27.csv"


def kelsize(*args, env=None):
    environment = dict(os.environ if env is None else env)
    environment["PYTHONPATH"] = str(ROOT / "src")
    return subprocess.run([sys.executable, "-m", "kelsize", *map(str, args)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def runs_copy(tmp_path):
    out = tmp_path / "out"
    shutil.copytree(RUNS, out)
    return out


def reuse(out, *extra):
    # the raw files that the plots read are not kept with the recorded runs
    return kelsize("mc", "--config", RECORDED, "--runs", "3", "--seed", "7", "--temps", "27", "--reuse", "--no-plots", "--out", out, *extra)


# statistics

def test_mean_and_sigma_by_hand():
    mean, sigma = mc.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sigma == pytest.approx(math.sqrt(5 / 3))


def test_a_sigma_of_one_sample_is_refused():
    with pytest.raises(BenchError):
        mc.mean_sigma([1.0])


@pytest.mark.parametrize("entries, pick, expected", [
    ([(1.0, 1), (3.0, 2)], "max", (3.0, 2)), ([(3.0, 2), (1.0, 1)], "max", (3.0, 2)),
    ([(1.0, 1), (3.0, 2)], "min", (1.0, 1)), ([(3.0, 2), (1.0, 1)], "min", (1.0, 1)),
    ([(8.0, 1), (-14.0, 2)], "magnitude", (-14.0, 2)), ([(-14.0, 2), (8.0, 1)], "magnitude", (-14.0, 2)),
    ([(5.0, 1), (-5.0, 2)], "magnitude", (5.0, 1)),
])
def test_the_worst_sample_in_either_order(entries, pick, expected):
    assert mc.worst_sample(entries, pick) == expected


@pytest.mark.parametrize("values, pick, count", [
    ([10.001, 9.0], "max", 1), ([9.0, 10.0], "max", 0),
    ([-10.001, 9.999], "magnitude", 1), ([-9.999, 10.0], "magnitude", 0),
])
def test_a_sample_just_past_the_limit_is_counted(values, pick, count):
    assert mc.misses(values, Row("tracking_mc", "track", "err_mv", high=10.0), pick) == count


def test_a_sample_without_a_figure_is_an_error():
    config = load_config(ROOT / "signoff" / "column_buffer_mc.toml")
    records = {("tt", 1.35, 27.0, 70001): {"track.err_mv": 3.0}, ("tt", 1.35, 27.0, 70002): {"supply.iq_ua": 3.0}}
    with pytest.raises(BenchError) as caught:
        mc.statistics(records, config)
    assert "missing from 1 samples" in str(caught.value)


# the command on the recorded runs

def test_the_command_writes_samples_summary_and_decomposition(tmp_path):
    out = runs_copy(tmp_path)
    result = reuse(out)
    assert result.returncode == 0, result.stderr
    lines = (out / "samples.csv").read_text().splitlines()
    assert len(lines) == 4
    summary = (out / "summary.md").read_text()
    line = next(text for text in summary.splitlines() if "| track.err_mv |" in text)
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    # samples 70001 to 70003 print 53.1979, 14.3848 and 86.4143 mV
    assert cells[5] == f"{(53.1979 + 14.3848 + 86.4143) / 3:.4g}"
    assert cells[7:10] == ["86.41", "70003", "3 of 3"]
    assert "| tt, 1.35 V, 27 C | 0.75 V |" in summary


def test_a_garbled_sample_names_it(tmp_path):
    out = runs_copy(tmp_path)
    log = out / "runs" / "track" / "spec" / "track" / "tt_temp_27.0_vdd_1.35_sample_70002" / "run.log"
    log.write_text(log.read_text().replace("err_mv = ", "err_mv = x"))
    result = reuse(out)
    assert result.returncode == 1
    assert "track tt sample=70002 temp=27.0 vdd=1.35" in result.stderr
    assert not (out / "summary.md").exists()


def test_failed_samples_that_signoff_reports_are_an_error(tmp_path):
    out = runs_copy(tmp_path)
    log = out / "runs" / "supply.log"
    lines = log.read_text().splitlines()
    lines = [line if " mismatch: " not in line else line.split(" mismatch: ")[0] +
             " mismatch: 1 of 3 runs failed: ngspice: error: no convergence; see run.log" for line in lines]
    log.write_text("\n".join(lines) + "\n")
    result = reuse(out)
    assert result.returncode == 1
    assert "the run failed: 1 of 3 runs failed" in result.stderr


def test_a_missing_sample_is_an_error(tmp_path):
    out = runs_copy(tmp_path)
    result = kelsize("mc", "--config", RECORDED, "--runs", "4", "--seed", "7", "--temps", "27", "--reuse", "--no-plots", "--out", out)
    assert result.returncode == 1
    assert "track: no run at 1 of 5 points, such as tt sample=70004 temp=27" in result.stderr


@pytest.mark.parametrize("args, words", [
    (["build/nothing_here"], "does not exist"),
    (["--runs", "1"], "--runs must be 2 or more"),
    (["--corners", "nokit"], "corner nokit is not in"),
    (["--benches", "loop"], "has no mismatch row for loop"),
    (["--temps", "-10,warm"], "not a comma-separated list"),
])
def test_bad_arguments_fail_with_one_line(args, words, tmp_path):
    result = kelsize("mc", *args, "--out", tmp_path / "out")
    assert result.returncode == 1, result.stderr
    assert result.stderr.startswith("kelsize: error:")
    assert words in result.stderr


# offset decomposition

def test_the_groups_add_up_to_the_sizing_budget():
    from kelsize.buffer_model import ColumnBuffer
    from kelsize.sizing import Point

    sizes = json.loads((ROOT / "build" / "column_buffer_v2" / "sizes.json").read_text())
    model = ColumnBuffer(sizes, Point("tt", 27.0, 1.35), root=ROOT / "build" / "lut")
    for level in mc.LEVELS:
        assert mc.total(model.offset_groups(level)) == pytest.approx(model.offset_sigmas([level])[level], rel=1e-12)


def test_the_v3_decomposition_is_its_sizing_budget():
    from kelsize.buffer_model import Point
    from kelsize.v3_model import V3Buffer

    found, reason = mc.decomposition(ROOT / "build" / "column_buffer", [("tt", 1.35, 27.0)], ROOT / "build" / "lut")
    assert reason is None
    sizes = json.loads((ROOT / "build" / "column_buffer" / "sizes.json").read_text())
    model = V3Buffer(sizes, Point("tt", 27.0, 1.35), root=ROOT / "build" / "lut")
    for level in mc.LEVELS:
        assert mc.total(found["tt", 1.35, 27.0][level]) == pytest.approx(model.offset_sigma(level) * 1e3, rel=1e-12)
    assert "hand-over MSI1/MSI2" not in found["tt", 1.35, 27.0][0.15]


def test_the_total_against_the_samples_at_tt_27_c():
    """The model's sigma of the offset at 0.75 V against 40 samples of the extracted block."""
    found, _ = mc.decomposition(ROOT / "build" / "column_buffer_v2", [("tt", 1.35, 27.0)], ROOT / "build" / "lut")
    predicted = mc.total(found["tt", 1.35, 27.0][0.75])
    lines = OFFSETS.read_text().splitlines()
    assert lines[0].startswith("# generated by tools/mc_offsets.py")
    values = [float(record["track.offset_mid_mv"]) for record in csv.DictReader(lines[1:])]
    assert len(values) == 40
    measured = mc.mean_sigma(values)[1]
    # a factor of 2 either way must fail
    assert 0.7 < measured / predicted < 1.4, (measured, predicted)


# plots

def test_the_plots_of_the_samples(tmp_path):
    from kelsize import bench, mc_plots
    from test_benches import run_bench

    folder = tmp_path / "sample"
    folder.mkdir()
    values, errors, _ = run_bench(folder, "track", "bench_stub_track.spice", ["vdd=1.35"])
    assert not errors, errors
    where = bench.Point("tt", (("sample", "70001"), ("temp", "27"), ("vdd", "1.35")))
    track = bench.BenchResult("track", ["err_mv"], {where: {"err_mv": values["err_mv"]}}, {where: folder})
    records = {("tt", 1.35, 27.0, 70000 + index): {"track.offset_lo_mv": 8.0 + index, "track.offset_mid_mv": 5.0 - index,
                                                   "track.offset_hi_mv": 2.0, "track.classb_n_na": 0.1 * index + 0.01,
                                                   "track.classb_p_na": 3.0} for index in range(1, 6)}
    lines = mc_plots.draw(records, track, tmp_path)
    for name in ("offset.png", "classb.png", "worst_tracking.png"):
        assert (tmp_path / name).stat().st_size > 1000
    assert "worst_tracking.png" in lines

    # a printed error that the raw file does not bear out stops the plot
    track.runs[where]["err_mv"] = [values["err_mv"][0] * 2]
    with pytest.raises(BenchError):
        mc_plots.worst_five(track, tmp_path)


# the cut that writes the recorded offsets

def test_the_offset_cut_refuses_a_point_without_samples_and_a_missing_column(tmp_path):
    sys.path.insert(0, str(ROOT / "tools"))
    import mc_offsets

    samples = tmp_path / "samples.csv"
    samples.write_text("corner,vdd,temp,sample,track.offset_lo_mv,track.offset_mid_mv,track.offset_hi_mv\n"
                       "tt,1.35,27,70001,1,2,3\n")
    assert mc_offsets.cut(samples, "tt", 1.35, 27.0) == [["70001", "1", "2", "3"]]
    with pytest.raises(SystemExit):
        mc_offsets.cut(samples, "tt", 1.35, 85.0)
    samples.write_text("corner,vdd,temp,sample,track.err_mv\ntt,1.35,27,70001,1\n")
    with pytest.raises(SystemExit):
        mc_offsets.cut(samples, "tt", 1.35, 27.0)


def test_sample_numbers_follow_signoff():
    assert mc.sample_number(7, 1) == 70001
    assert mc.sample_number(-1, 3) == 10003
    assert mc.sample_number(123456, 2) == 234560002


def test_the_nominal_run_is_the_one_at_the_samples_own_point():
    from kelsize.bench import BenchResult, Point

    def at(**params):
        return Point("tt", tuple(sorted((name, str(value)) for name, value in params.items())))

    supply = BenchResult("supply", ["iq_ua"], {
        at(temp=27, tramp="1m", vdd=1.35): {"iq_ua": [3.2]},
        at(temp=27, tramp="1u", vdd=1.35): {"iq_ua": [9.9]},
        at(sample=70001, temp=27, tramp="1m", vdd=1.35): {"iq_ua": [3.5]},
    }, {})
    assert mc.nominal({"supply": supply}) == {("tt", 1.35, 27.0): {"supply.iq_ua": [3.2]}}
