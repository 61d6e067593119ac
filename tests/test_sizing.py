import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kelsize import res_table, sizing
from kelsize.buffer_model import ColumnBuffer, ModelError, Point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "column_buffer_v2.toml"
TABLES = ROOT / "build" / "lut"


def kelsize(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "kelsize", *map(str, args)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def spliced(tmp_path, case):
    text = SPEC.read_text()
    start, end = text.index("[targets]"), text.index("# w and l in um per instance")
    path = tmp_path / f"{case}.toml"
    path.write_text(text[:start] + (CASES / f"{case}.toml").read_text() + "\n" + text[end:])
    return path


@pytest.fixture(scope="module")
def sizes():
    if not (TABLES / "res_xhigh_po_0p35" / "nom.npz").is_file():
        pytest.fail("the tables are not built; run make first")
    from kelsize import netlist
    from kelsize.spec import load

    return json.loads(netlist.build(load(SPEC))["sizes.json"])


BAD = {
    "targets_unknown_key": "unknown key 'speed'",
    "targets_missing_key": "missing key 'band_mv'",
    "targets_bad_stack": "must be one of rail, literal",
    "targets_literal_stack": "rail-referenced stacks only",
    "targets_step_falls": "step must rise",
    "targets_text_number": "is not a number",
    "targets_no_tables": "run kelsize lut",
    "targets_no_limits": "signoff/absent.limits.toml not found",
    "targets_no_routing": "routing file specs/absent.routing.toml not found",
    "targets_routing_short": "gives no capacitance for nz, nw",
    "targets_routing_garbled": "routing_ff.ny = '33.5 fF' is not a number",
    "targets_margin_unknown_row": "margins.settling_time is not a row that the budgets predict",
    "targets_margin_negative": "margins.phase_margin = -5 must not be negative",
    "targets_pending_missing": "pending list signoff/absent_pending",
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_targets_fail_on_one_line(case, tmp_path):
    out = tmp_path / "out"
    result = kelsize("size", spliced(tmp_path, case), "--out", out)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("kelsize: error:"), result.stderr
    assert BAD[case] in lines[0]
    assert not out.exists()


def test_size_writes_budgets_at_45_points(tmp_path, sizes):
    out = tmp_path / "out"
    result = kelsize("size", SPEC, "--out", out)
    assert result.returncode == 0, result.stderr
    predictions = json.loads((out / "predictions.json").read_text())
    assert len(predictions["points"]) == 45
    assert {(point["corner"], point["temp"], point["vdd"]) for point in predictions["points"]} == {
        (corner, temp, vdd) for corner in ("tt", "ss", "ff", "sf", "fs")
        for temp in (-10.0, 27.0, 85.0) for vdd in (1.35, 1.5, 1.65)}
    worst = predictions["worst"]["quiescent_current"]
    assert worst["value"] == max(point["iq_ua"] for point in predictions["points"])
    assert "| quiescent_current |" in (out / "sizing.md").read_text()


def test_worst_point_follows_the_limit_sense():
    limits = {name: sizing.Limit(name, "min" if name in ("phase_margin", "dc_loop_gain") else "max", 1.0, "", {})
              for name in sizing.ROWS}
    first, second = Point("tt", 27.0, 1.5), Point("ss", -10.0, 1.65)
    for order in ((first, second), (second, first)):
        results = {point: {figure: (2.0 if point is second else 0.5) for figure in sizing.ROWS.values()}
                   for point in order}
        rows = sizing.worst_points(results, limits, 100.0)
        assert rows["quiescent_current"]["point"] == second
        assert rows["quiescent_current"]["misses"] == 1
        assert rows["phase_margin"]["point"] == first
        assert rows["phase_margin"]["misses"] == 1


def test_missing_device_table_fails(tmp_path, sizes):
    shutil.copytree(TABLES / "res_xhigh_po_0p35", tmp_path / "res_xhigh_po_0p35")
    with pytest.raises(ModelError, match="run kelsize lut"):
        ColumnBuffer(sizes, Point("tt", 27.0, 1.5), root=tmp_path)


def test_garbled_device_table_fails(tmp_path, sizes):
    shutil.copytree(TABLES / "res_xhigh_po_0p35", tmp_path / "res_xhigh_po_0p35")
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        (tmp_path / device).mkdir()
        (tmp_path / device / "tt_27.npz").write_bytes(b"not a table")
    with pytest.raises(ModelError, match="cannot be read"):
        ColumnBuffer(sizes, Point("tt", 27.0, 1.5), root=tmp_path)


def test_missing_and_garbled_resistor_tables_fail(tmp_path):
    with pytest.raises(res_table.ResistorError, match="run kelsize lut"):
        res_table.resistance("res_xhigh_po_0p35", "nom", 27, 50, tmp_path)
    path = res_table.table_path(tmp_path, "res_xhigh_po_0p35", "nom")
    path.parent.mkdir(parents=True)
    np.savez(path, resistance=np.ones((2, 2)), temps=np.array([-10.0, 27.0, 85.0]), lengths=np.array([10.0, 50.0]))
    with pytest.raises(res_table.ResistorError, match="garbled"):
        res_table.resistance("res_xhigh_po_0p35", "nom", 27, 50, tmp_path)


def test_resistor_outside_its_table_fails():
    with pytest.raises(res_table.ResistorError, match="outside"):
        res_table.resistance("res_xhigh_po_0p35", "nom", 27, 500, TABLES)


def test_resistor_against_its_sheet_resistance():
    # 2000 Ohm per square over 50 / 0.35 squares, plus the heads and the narrow-line correction
    value = res_table.resistance("res_xhigh_po_0p35", "nom", 27, 50, TABLES)
    assert value == pytest.approx(2000 * 50 / 0.35, rel=0.35)
    assert res_table.resistance("res_xhigh_po_0p35", "high", 27, 50, TABLES) > value
    assert res_table.resistance("res_xhigh_po_0p35", "low", 27, 50, TABLES) < value


def without_node1_loads(sizes):
    cut = {name for names in ColumnBuffer.NODE1_LOADS.values() for name in names}
    return dict(sizes, devices=[entry for entry in sizes["devices"] if entry["device"] not in cut])


def test_loaded_loop_against_the_loop_at_rest(sizes):
    routing = sizing.load_routing(ROOT / "specs" / "column_buffer_v2.routing.toml")
    bare = ColumnBuffer(without_node1_loads(sizes), Point("tt", -10.0, 1.65), root=TABLES, routing=routing)
    loaded_block = ColumnBuffer(sizes, Point("tt", -10.0, 1.65), root=TABLES, routing=routing)
    for model in (bare, loaded_block):
        bias = model.bias(0.75)
        rest = model.loop(bias, 50e-12)
        unloaded = model.loop_loaded(bias, 50e-12, 0.0)
        assert unloaded["pm"] == pytest.approx(rest["pm"], abs=0.5)
        assert unloaded["ugb"] == pytest.approx(rest["ugb"], rel=0.02)
    for current in (2e-6, -2e-6):
        # without the node-1 loads, 2 uA either way raises the output gm far more than node 1
        # moves, so the margin falls
        bias = bare.bias(0.75)
        rest = bare.loop(bias, 50e-12)
        loaded = bare.loop_loaded(bias, 50e-12, current)
        assert loaded["ugb"] > 2 * rest["ugb"]
        assert loaded["pm"] < rest["pm"] - 10
        # with them, node 1's conductance follows the class-AB current, so the crossover stays
        # well under that of the bare block and the margin above the row's 40 degrees
        held = loaded_block.loop_loaded(loaded_block.bias(0.75), 50e-12, current)
        assert held["ugb"] < 0.7 * loaded["ugb"]
        assert held["pm"] > 40


def test_loaded_loop_refuses_a_load_the_output_cannot_carry(sizes):
    from kelsize import budgets

    model = ColumnBuffer(sizes, Point("ss", -10.0, 1.35, "high"), root=TABLES,
                         routing=sizing.load_routing(ROOT / "specs" / "column_buffer.routing.toml"))
    with pytest.raises(budgets.BudgetError, match="MP1 carries at most"):
        model.loop_loaded(model.bias(1.3), 50e-12, 1e-3)


def _edges(sizes, point):
    model = ColumnBuffer(sizes, point, root=TABLES,
                         routing=sizing.load_routing(ROOT / "specs" / "column_buffer.routing.toml"))
    rates = {level: model.loop(model.bias(level), 100e-12)["settle"] for level in (0.2, 0.75, 1.3)}
    return model.class_b_edges((0.2, 1.3), 100e-12, 0.011, rates)


def test_on_off_edges_against_the_schematic_step(sizes):
    # the step bench on the v2 schematic at ss, -10 C, 1.35 V (signoff sim ... step --schematic)
    # drew 113.1 uA from MN1 on the fall and 52.2 uA from MP2 on the rise, and settled the rise
    # in 4.67 us; the extracted block took 6.01 us (CI sign-off of 80f5ec0)
    edges = _edges(sizes, Point("ss", -10.0, 1.35, "high"))
    assert edges["fall"]["current"] == pytest.approx(113.1e-6, rel=0.5)
    assert edges["rise"]["current"] == pytest.approx(52.2e-6, rel=0.5)
    assert edges["fall"]["current"] > 1.5 * edges["rise"]["current"]
    assert 4.67e-6 / 2 < edges["rise"]["ts"] < 6.01e-6 * 2


def test_on_off_edges_slower_with_a_narrow_class_ab_pfet(sizes):
    # Near 1.3 V at 1.35 V only the n pair drives the pull-up comparator, MP2 turns off short of
    # the target and MP1 finishes the rise. With MP1 at 0.42/4 um (and MP1R at 0.42/2 um) the
    # schematic rise at ss, -10 C, 1.35 V went from 4.67 us to 8.58 us.
    narrow = json.loads(json.dumps(sizes))
    for device in narrow["devices"]:
        if device["device"] == "MP1":
            device.update(w=0.42, l=4.0)
        elif device["device"] == "MP1R":
            device.update(w=0.42)
    point = Point("ss", -10.0, 1.35, "high")
    assert _edges(narrow, point)["rise"]["ts"] > 1.3 * _edges(sizes, point)["rise"]["ts"]


def test_node1_load_passes_from_diode_to_capped_source(sizes):
    model = ColumnBuffer(sizes, Point("tt", 27.0, 1.5), root=TABLES)
    cap = model.dev.current("MPC", model.vpb, 0.5)
    # at the rest drive the diodes take a few nA through a cap in triode, with the conductance
    # of a weak-inversion diode, about its current over n UT
    rest, g_rest = model.node1_load("p", 0.39)
    assert 0.2e-9 < rest < 20e-9
    assert 0.5 * rest / (1.6 * 0.0259) < g_rest < 2 * rest / (1.2 * 0.0259)
    # driven hard the cap holds the current near its own and the conductance collapses
    hard, g_hard = model.node1_load("p", 1.2)
    assert 0.8 * cap < hard <= 1.05 * cap
    assert g_hard < 0.05 * cap / 0.0259


def test_node1_load_without_its_cap_is_refused(sizes):
    from kelsize.buffer_model import ModelError

    broken = dict(sizes, devices=[entry for entry in sizes["devices"] if entry["device"] != "MPC"])
    model = ColumnBuffer(without_node1_loads(sizes), Point("tt", 27.0, 1.5), root=TABLES)
    assert model.node1_load("p", 0.4) == (0.0, 0.0)
    with pytest.raises(ModelError, match="MPC"):
        ColumnBuffer(broken, Point("tt", 27.0, 1.5), root=TABLES).bias(0.75)
