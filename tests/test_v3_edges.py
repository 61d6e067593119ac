"""Predicted peak current and slew of each v3 class-B edge, against hand figures and ngspice."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kelsize import netlist, v3_edges
from kelsize.buffer_model import ModelError, Point, parts_from_sizes
from kelsize.cli import main
from kelsize.spec import load

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "column_buffer_v3_hand.toml"
LUT = ROOT / "build" / "lut"
QUARTER = ROOT / "tests" / "cases" / "v3_faults" / "quarter_mn1.patch"

# The step bench is run at the two points that the statement of work names. A prediction
# must lie within this factor of the simulation either way, so that one off by two fails.
TOLERANCE = 1.8
POINTS = {"tt": Point("tt", 27.0, 1.5, "nom"), "ss": Point("ss", -10.0, 1.35, "high")}


def sizes_of(spec_path):
    return json.loads(netlist.build(load(str(spec_path)))["sizes.json"])


@pytest.fixture(scope="module")
def sizes():
    if not (LUT / "nfet_01v8_lvt" / "tt_27.npz").is_file():
        pytest.fail("the tables are not built; run make first")
    return sizes_of(SPEC)


@pytest.fixture(scope="module")
def quarter_spec(tmp_path_factory):
    folder = tmp_path_factory.mktemp("quarter")
    (folder / "specs").mkdir()
    shutil.copy(SPEC, folder / "specs" / SPEC.name)
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(QUARTER)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "specs" / SPEC.name


def test_excess_of_a_full_step_by_hand(sizes):
    # ny and nz rest at three units and move by half the six-unit tail: two thirds of six less
    # nothing, four units, on both sides
    assert v3_edges.excess_units(parts_from_sizes(sizes)) == pytest.approx((4.0, 4.0))


def test_unit_and_peak_at_the_slowest_point_by_hand(sizes):
    # the hand budget of doc/v3.rst: a unit of about 32 nA at ss, -10 C, 1.35 V, and the two
    # chains at four units of excess give 77 uA (MN1) and 52 uA (MP2) there
    edges = v3_edges.edges(sizes, POINTS["ss"], root=LUT)
    assert edges["unit_na"] == pytest.approx(32.0, rel=0.1)
    assert edges["fall"]["peak_ua"] == pytest.approx(76.8, rel=0.1)
    assert edges["rise"]["peak_ua"] == pytest.approx(52.0, rel=0.1)
    assert edges["fall"]["slew_vus"] == pytest.approx(edges["fall"]["peak_ua"] / 100, rel=1e-9)


def test_a_missing_chain_device_is_named(sizes):
    broken = dict(sizes, devices=[entry for entry in sizes["devices"] if entry["device"] != "MDP2"])
    with pytest.raises(ModelError, match="MDP2"):
        v3_edges.edges(broken, POINTS["tt"], root=LUT)


@pytest.mark.parametrize("load", [0.0, -1e-12, float("nan"), "100p"])
def test_a_bad_load_fails(sizes, load):
    with pytest.raises((ModelError, TypeError)):
        v3_edges.edges(sizes, POINTS["tt"], load=load, root=LUT)


def test_a_comparator_with_no_excess_fails(sizes):
    # a tail of two units moves ny and nz by one unit, and MC2 at eight units then takes more
    # than MC1 gives: (2/3)(3 + 1) - (8/3)(3 - 1) < 0
    devices = [entry for entry in sizes["devices"] if entry["device"] != "MB5"]
    devices += [entry for entry in sizes["devices"] if entry["device"] == "MB5"][:2]
    template = next(entry for entry in devices if entry["device"] == "MC2")
    devices += [dict(template) for _ in range(5)]
    with pytest.raises(ModelError, match="pull-down comparator gives no excess"):
        v3_edges.edges(dict(sizes, devices=devices), POINTS["tt"], root=LUT)


def test_missing_tables_fail(sizes, tmp_path):
    with pytest.raises(ModelError, match="no (resistor )?table"):
        v3_edges.edges(sizes, POINTS["tt"], root=tmp_path)


def test_size_writes_the_edges_at_the_settling_points(tmp_path):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert main(["size", str(SPEC.relative_to(ROOT)), "--out", str(tmp_path)]) == 0
    table = json.loads((tmp_path / "predictions.json").read_text())
    assert len(table["class_b_edges"]) == 45
    assert set(table["class_b_edges"]["ss temp=-10 vdd=1.35"]) == {"unit_na", "fall", "rise"}
    assert "settling" in table["not_predicted"]


def test_v2_gets_no_class_b_edges(tmp_path):
    sizes = sizes_of(ROOT / "specs" / "column_buffer_v2.toml")
    assert not v3_edges.applies(sizes)


# ngspice runs of the step bench on the rendered schematic, with the corner's models and the
# resistor corner of the locked limits, as sign-off writes them
HEADER = """* step bench at {corner}, {temp:g} C, {vdd:g} V
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {lib}/continuous/parameters_fet_{corner}.spice
.include {lib}/continuous/parameters_res_{res}.spice
.include {lib}/continuous/parameters_cap_{res}.spice
.include {lib}/continuous/models_global.spice
.include {lib}/continuous/models_fet.spice
.include {lib}/continuous/models_bjt.spice
.include {lib}/continuous/models_diodes.spice
.include {lib}/continuous/models_resistors.spice
.include {lib}/continuous/models_capacitors.spice
.include {lib}/corners/{corner}.spice
.include {lib}/corners/{corner}/specialized_cells.spice
.include {lib}/rescap/res_{rescap}__cap_{rescap}.spice
.include {lib}/rescap/res_{rescap}__cap_{rescap}__lin.spice
.temp {temp:g}
.include column_buffer.spice
"""


def run_step(folder, spec_path, point):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write(folder, netlist.build(load(str(spec_path))))
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    rescap = {"nom": "typical", "high": "high", "low": "low"}[point.resistor_corner]
    head = HEADER.format(corner=point.corner, temp=point.temp, vdd=point.vdd, lib=lib,
                         res=point.resistor_corner, rescap=rescap)
    bench = (ROOT / "benches" / "step.sp").read_text().split("\n", 1)[1].replace(".end\n", "").rstrip()
    (folder / "run.sp").write_text(f"{head}{bench}\n.param vdd={point.vdd:g}\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", done.stdout, re.M)}
    wanted = {"ipeak_n_ua", "ipeak_p_ua", "sr_fall_vus", "sr_rise_vus", "ts_fall_us", "ts_rise_us"}
    if done.returncode != 0 or not wanted <= set(values):
        pytest.fail(f"step bench failed (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return values


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steps")
    return {name: run_step(folder / name, SPEC, point) for name, point in POINTS.items()}


def within(predicted, simulated):
    return 1 / TOLERANCE <= predicted / simulated <= TOLERANCE


@pytest.mark.parametrize("name", sorted(POINTS))
def test_edges_against_the_step_bench(sizes, simulated, name):
    edges = v3_edges.edges(sizes, POINTS[name], root=LUT)
    sim = simulated[name]
    assert within(edges["fall"]["peak_ua"], sim["ipeak_n_ua"]), (edges, sim)
    assert within(edges["rise"]["peak_ua"], sim["ipeak_p_ua"]), (edges, sim)
    assert within(edges["fall"]["slew_vus"], sim["sr_fall_vus"]), (edges, sim)
    assert within(edges["rise"]["slew_vus"], sim["sr_rise_vus"]), (edges, sim)
    # the stronger edge is the same in both, so swapped edges fail
    assert (edges["fall"]["peak_ua"] > edges["rise"]["peak_ua"]) == (sim["ipeak_n_ua"] > sim["ipeak_p_ua"])
    # and a prediction off by two would fail the band
    assert not within(2 * edges["fall"]["peak_ua"], sim["ipeak_n_ua"])
    assert not within(edges["rise"]["slew_vus"] / 2, sim["sr_rise_vus"])


def test_quarter_width_mn1_falls_slower_in_both(sizes, quarter_spec, simulated, tmp_path):
    point = POINTS["tt"]
    normal = v3_edges.edges(sizes, point, root=LUT)
    quarter = v3_edges.edges(sizes_of(quarter_spec), point, root=LUT)
    assert quarter["fall"]["slew_vus"] < normal["fall"]["slew_vus"] / 2
    assert quarter["rise"]["slew_vus"] == pytest.approx(normal["rise"]["slew_vus"], rel=1e-9)
    sim = run_step(tmp_path / "quarter", quarter_spec, point)
    assert sim["sr_fall_vus"] < simulated["tt"]["sr_fall_vus"]
    assert sim["ts_fall_us"] > simulated["tt"]["ts_fall_us"]
    assert within(quarter["fall"]["peak_ua"], sim["ipeak_n_ua"]), (quarter, sim)
