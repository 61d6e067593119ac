"""Predictions of the v3 sizing against ngspice on the sized schematic.

The simulated figures are the tables that kelsize bench and kelsize mc wrote for the sized
design (tests/cases/v3_sized, whose README gives the commands); the predictions are worked out
here from the tables for the same design. Each figure is held at tt, 27 C, 1.5 V and at the
point where the simulation finds it worst, within a band that a prediction off by a factor of
two falls outside.
"""

import csv
import json
import math
from pathlib import Path

import pytest

from kelsize import sizing, v3_sizing
from kelsize.buffer_model import Point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "v3_sized"
LUT = ROOT / "build" / "lut"
SPEC = ROOT / "specs" / "column_buffer.toml"
NOMINAL = ("tt", 27.0, 1.5)

# bands: ratio for currents, speeds and times, degrees for phase, dB for gain
RATIO = {"iq_ua": 1.25, "ugb": 1.6, "slew": 1.8, "settling": 1.8, "offset": 1.6, "headroom": 1.5}
PHASE_DEG = 12.0
GAIN_DB = 5.0
LOADS = {"50p": 50e-12, "100p": 100e-12, "200p": 200e-12}
# the loop benches step INP through 0.75 V, 0.2 V and 1.3 V in that order (foreach level)
LEVELS = {0: 0.75, 1: 0.2, 2: 1.3}
# misses of the model that stay in as cases (doc/sizing_v3.rst, Predictions against ngspice)
FALL_MISS = ("the integrated fall at fs, -10 C, 1.35 V (2.86 us) leaves out the second turn-on of "
             "MN1 that the schematic shows there (6.08 us, two turn-ons)")


def read(name):
    with open(CASES / name, newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="module")
def design():
    return json.loads((CASES / "design.json").read_text())


@pytest.fixture(scope="module")
def spec():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return v3_sizing.load(SPEC)


@pytest.fixture(scope="module")
def predict(spec, design):
    if not (LUT / "nfet_01v8_lvt" / "tt_27.npz").is_file():
        pytest.fail("the tables are not built; run make first")
    targets = spec.targets
    sizes = v3_sizing.sizes_of(spec, design)
    # each process corner of the locked limits comes with its resistor corner
    corners, _ = sizing.load_limits(ROOT / targets.limits)
    resistors = dict(corners)
    known = {}

    def at(corner, temp, vdd):
        key = (corner, float(temp), float(vdd))
        if key not in known:
            with pytest.MonkeyPatch.context() as patch:
                patch.chdir(ROOT)
                point = Point(*key, resistors[corner])
                known[key] = v3_sizing.evaluate(sizes, point, targets, list(LOADS.values()), True)
        return known[key]

    return at


def within(predicted, simulated, ratio):
    return 1 / ratio <= predicted / simulated <= ratio


def worst(rows, figure, sense):
    pick = max if sense == "max" else min
    return pick(rows, key=lambda row: float(row[figure]))


def where(row):
    return row["corner"], float(row["temp"]), float(row["vdd"])


def test_fixture_is_the_sized_design(spec, design):
    # the recorded runs belong to the design that the sizing chooses now
    table = json.loads((ROOT / "build" / "column_buffer" / "predictions.json").read_text())
    assert table["design"] == design


# quiescent current
def quiescent(rows):
    found = {}
    for row in rows:
        key = where(row)
        found[key] = max(found.get(key, 0.0), float(row["iq_ua"]))
    return found


@pytest.mark.parametrize("case", ["nominal", "worst"])
def test_quiescent_current(predict, case):
    simulated = quiescent(read("supply.csv"))
    point = NOMINAL if case == "nominal" else max(simulated, key=simulated.get)
    assert within(predict(*point)["iq_ua"], simulated[point], RATIO["iq_ua"]), (point, simulated[point])


# loop
def loop_rows():
    return [row for row in read("loop.csv")]


def loop_prediction(predict, row):
    figures = predict(*where(row))
    key = f"{LEVELS[int(row['n'])]:g} {LOADS[row['cload']] * 1e12:g}p"
    return figures["ugb_levels_khz"][key], figures["pm_levels_deg"][key], figures["gain_levels_db"]


@pytest.mark.parametrize("case", ["nominal", "worst"])
def test_unity_gain_frequency_at_100_pf(predict, case):
    rows = [row for row in loop_rows() if row["cload"] == "100p"]
    if case == "nominal":
        rows = [row for row in rows if where(row) == NOMINAL]
    row = worst(rows, "ugbw_khz", "min")
    ugb, _, _ = loop_prediction(predict, row)
    assert within(ugb, float(row["ugbw_khz"]), RATIO["ugb"]), (where(row), row["n"], ugb, row["ugbw_khz"])


@pytest.mark.parametrize("case", ["nominal", "worst"])
def test_phase_margin(predict, case):
    rows = loop_rows()
    if case == "nominal":
        rows = [row for row in rows if where(row) == NOMINAL]
    row = worst(rows, "pm_deg", "min")
    _, phase, _ = loop_prediction(predict, row)
    assert abs(phase - float(row["pm_deg"])) <= PHASE_DEG, (where(row), row["n"], row["cload"], phase, row["pm_deg"])


LOADED_MISS = ("with 2 uA sourced at 1.3 V, ss, 85 C, 1.35 V the schematic's margin falls to 22.0 deg, "
               "which the model (53.7 deg) does not see")


@pytest.mark.parametrize("case", ["nominal", pytest.param("worst", marks=pytest.mark.xfail(strict=True,
                                                                                            reason=LOADED_MISS))])
def test_loaded_phase_margin(predict, case):
    rows = read("loop_loaded.csv")
    if case == "nominal":
        rows = [row for row in rows if where(row) == NOMINAL]
    row = worst(rows, "pm_loaded_deg", "min")
    key = f"{LEVELS[int(row['n'])]:g} {row['iout']}"
    predicted = predict(*where(row))["pm_loaded_levels_deg"][key]
    assert abs(predicted - float(row["pm_loaded_deg"])) <= PHASE_DEG, (where(row), key, predicted, row["pm_loaded_deg"])


@pytest.mark.parametrize("case", ["nominal", "worst"])
def test_dc_gain_at_1v3(predict, case):
    rows = [row for row in loop_rows() if int(row["n"]) == 2 and row["cload"] == "100p"]
    if case == "nominal":
        rows = [row for row in rows if where(row) == NOMINAL]
    row = worst(rows, "gain_db", "min")
    _, _, gains = loop_prediction(predict, row)
    assert abs(gains["1.3"] - float(row["gain_db"])) <= GAIN_DB, (where(row), gains, row["gain_db"])


# edges
EDGES = {"rise": ("sr_rise_vus", "ts_rise_us"), "fall": ("sr_fall_vus", "ts_fall_us")}


@pytest.mark.parametrize("case", ["nominal", "worst"])
@pytest.mark.parametrize("edge", sorted(EDGES))
def test_slew(predict, edge, case):
    figure = EDGES[edge][0]
    rows = read("step.csv")
    if case == "nominal":
        rows = [row for row in rows if where(row) == NOMINAL]
    row = worst(rows, figure, "min")
    predicted = predict(*where(row))[figure]
    assert within(predicted, float(row[figure]), RATIO["slew"]), (where(row), predicted, row[figure])


@pytest.mark.parametrize("edge, case", [
    ("rise", "nominal"), ("rise", "worst"), ("fall", "nominal"),
    pytest.param("fall", "worst", marks=pytest.mark.xfail(strict=True, reason=FALL_MISS))])
def test_settling(predict, edge, case):
    figure = EDGES[edge][1]
    rows = read("step.csv")
    if case == "nominal":
        rows = [row for row in rows if where(row) == NOMINAL]
    row = worst(rows, figure, "max")
    predicted = predict(*where(row))[figure]
    assert within(predicted, float(row[figure]), RATIO["settling"]), (where(row), predicted, row[figure])


def test_bands_fail_a_factor_of_two():
    for ratio in RATIO.values():
        assert not within(2.0, 1.0, ratio) and not within(0.5, 1.0, ratio)
    # 6 dB is a factor of two in gain; a phase margin of 40 deg read as 20 deg is off by 20
    assert GAIN_DB < 20 * math.log10(2)
    assert PHASE_DEG < 20


def test_quarter_width_mn1_makes_the_fall_the_slower_edge_in_both(spec, design):
    # the sized design settles both edges in about the same time; with MN1 at a quarter of its
    # width (one device of the whole width over four, as tests/cases/v3_faults/quarter_mn1.patch
    # draws it) the fall is much the slower, in the model and in the recorded step run
    rows = read("step_quarter_mn1.csv")
    assert len(rows) == 1
    simulated = rows[0]
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        sizes = v3_sizing.sizes_of(spec, design)
        mn1 = [entry for entry in sizes["devices"] if entry["device"] == "MN1"]
        width = sum(entry["w"] for entry in mn1) / 4
        sizes["devices"] = [entry for entry in sizes["devices"] if entry["device"] != "MN1"]
        sizes["devices"].append(dict(mn1[0], w=width))
        corners, _ = sizing.load_limits(ROOT / spec.targets.limits)
        point = Point(*where(simulated), dict(corners)["tt"])
        figures = v3_sizing.evaluate(sizes, point, spec.targets, list(LOADS.values()), True)
    assert float(simulated["ts_fall_us"]) > float(simulated["ts_rise_us"])
    assert figures["ts_fall_us"] > figures["ts_rise_us"]
    assert within(figures["ts_fall_us"], float(simulated["ts_fall_us"]), RATIO["settling"])
    assert within(figures["sr_fall_vus"], float(simulated["sr_fall_vus"]), RATIO["slew"])


# offset against 40 mismatch samples
COLUMNS = {"0.15": "track.offset_lo_mv", "0.75": "track.offset_mid_mv", "1.35": "track.offset_hi_mv"}
TEMPS = (-10.0, 27.0, 85.0)


def sample_sigma(temp, column):
    with open(CASES / f"mc_offsets_{temp:g}.csv", newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    values = [float(row[column]) for row in rows]
    assert len(values) == 40
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


TOP_MISS = ("at INP = 1.35 V and VDD = 1.35 V OUT rests about 3 mV under the rail, where the output "
            "clips and the samples spread 2 mV to 3 mV against the 7.5 mV of input-referred sigma")


@pytest.mark.parametrize("level", ["0.15", "0.75", pytest.param("1.35", marks=pytest.mark.xfail(strict=True,
                                                                                                reason=TOP_MISS))])
@pytest.mark.parametrize("case", ["nominal", "worst"])
def test_offset_sigma_against_40_samples(predict, case, level):
    column = COLUMNS[level]
    temp = 27.0 if case == "nominal" else max(TEMPS, key=lambda at: sample_sigma(at, column))
    predicted = predict("tt", temp, 1.35)["offset_levels_mv"][level]
    simulated = sample_sigma(temp, column)
    assert within(predicted, simulated, RATIO["offset"]), (temp, level, predicted, simulated)


# headroom of the conducting pair at each end of the range
@pytest.mark.parametrize("case", ["nominal", "worst"])
@pytest.mark.parametrize("side, figure, predicted_figure", [
    ("n", "vds_n_top_mv", "headroom_n_mv"), ("p", "vsd_p_bottom_mv", "headroom_p_mv")])
def test_headroom(predict, case, side, figure, predicted_figure):
    rows = read("track_headroom.csv")
    if case == "nominal":
        rows = [row for row in rows if (row["corner"], float(row["temp"])) == NOMINAL[:2]]
    row = worst(rows, figure, "min")
    predicted = predict(*where(row))[predicted_figure]
    assert within(predicted, float(row[figure]), RATIO["headroom"]), (where(row), predicted, row[figure])
