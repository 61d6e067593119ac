import ast
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kelsize import budgets, search, sizing
from kelsize.buffer_model import Point
from kelsize.spec import SpecError, load

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "column_buffer_v2.toml"
POINTS = [Point("tt", 27.0, 1.5), Point("ss", -10.0, 1.35), Point("ff", 85.0, 1.65)]


def with_search(tmp_path, table):
    text = SPEC.read_text()
    start = text.find("\n[search]")
    if start >= 0:
        end = text.find("\n[", start + 1)
        text = text[:start] + text[end:]
    path = tmp_path / "spec.toml"
    path.write_text(text + "\n[search]\n" + table + "\n")
    return load(path)


# the [search] table
BAD_SEARCH = {
    '"MX9.count" = [1, 2]': "names no device",
    '"MN1.fingers" = [1, 2]': "must end in .w, .l or .count",
    '"R0.w" = [1, 2]': "takes its width from the model name",
    '"MN1.count" = []': "must be a non-empty list",
    '"MN1.count" = [1, 2.5]': "is not a count",
    '"MN1.w" = [1, "2"]': "is not a positive size",
    '"MN1.l" = [0.5, 0.3]': "below 0.35 um",
    '"MN1.count" = [1, 2, 1]': "repeats a value",
}


@pytest.mark.parametrize("table", sorted(BAD_SEARCH))
def test_bad_search_table_fails(table, tmp_path):
    spec = with_search(tmp_path, table)
    with pytest.raises(SpecError, match=BAD_SEARCH[table]):
        search.load_search(spec)


def test_search_table_keeps_its_order(tmp_path):
    spec = with_search(tmp_path, '"R0.l" = [40, 50]\n"MN1.count" = [2, 1]')
    knobs = search.load_search(spec)
    assert [knob.name for knob in knobs] == ["R0.l", "MN1.count"]
    assert knobs[1].values == (2, 1)


# shortfall against a limit and its margin
def test_shortfall_just_past_each_limit():
    assert search.shortfall(6.0, 6.0, "max") == 0.0
    assert search.shortfall(6.006, 6.0, "max") == pytest.approx(math.log(1.001))
    assert search.shortfall(40.0, 40.0, "min") == 0.0
    assert search.shortfall(39.96, 40.0, "min") == pytest.approx(0.001)
    # a margin moves the bound inward
    assert search.shortfall(5.5, 6.0, "max", margin=0.6) > 0
    assert search.shortfall(44.0, 40.0, "min", margin=5) == pytest.approx(1 / 45)


@pytest.mark.parametrize("value, limit, sense, margin", [
    ("6", 6.0, "max", 0.0), (math.nan, 6.0, "max", 0.0), (5.0, 6.0, "above", 0.0), (5.0, 6.0, "max", 6.0)])
def test_shortfall_refuses_garbled_input(value, limit, sense, margin):
    with pytest.raises(budgets.BudgetError):
        search.shortfall(value, limit, sense, margin)


def test_score_takes_the_worst_point_in_both_orders():
    rows = {"quiescent_current": ("iq_ua", sizing.Limit("quiescent_current", "max", 6.0, "uA", {})),
            "phase_margin": ("pm_deg", sizing.Limit("phase_margin", "min", 40.0, "deg", {}))}
    good = {"iq_ua": 5.0, "pm_deg": 50.0}
    bad = {"iq_ua": 7.0, "pm_deg": 30.0}
    for order in ((good, bad), (bad, good)):
        results = dict(zip(POINTS, order))
        total, current = search.score(results, rows, {})
        assert total == pytest.approx(round(math.log(7 / 6) + 0.25, 6))
        assert current == 7.0


# the search itself, on a stand-in for the budgets
class Toy:
    """Budgets that fall as MN1 widens and MP2 repeats, with a quiescent current that rises."""

    def __init__(self, reject=()):
        self.reject = reject
        self.calls = 0

    def __call__(self, candidates, points, rows_only=True):
        self.calls += 1
        found = {}
        for index, sizes in enumerate(candidates):
            devices = [entry for entry in sizes["devices"]]
            mn1 = next(float(entry["w"]) for entry in devices if entry["device"] == "MN1")
            mp2 = sum(1 for entry in devices if entry["device"] == "MP2")
            if mn1 in self.reject:
                found[index] = f"budgets at tt: MN1 at {mn1:g} um has no bias"
                continue
            found[index] = {point: {"ts_fall_us": 3.8 / mn1 + 0.1 * point.temp / 85,
                                    "iq_ua": 3.0 + mn1 + mp2}
                            for point in points}
        return found


ROWS = {"settling_fall": ("ts_fall_us", sizing.Limit("settling_fall", "max", 2.0, "us", {})),
        "quiescent_current": ("iq_ua", sizing.Limit("quiescent_current", "max", 6.0, "uA", {}))}


def test_search_takes_the_least_shortfall_then_the_least_current(tmp_path):
    spec = with_search(tmp_path, '"MN1.w" = [0.84, 1.5, 2]\n"MP2.count" = [2, 1]')
    knobs = search.load_search(spec)
    choice, results, history = search.search(spec, knobs, None, ROWS, {}, POINTS, Toy(), progress=lambda text: None)
    # MN1 at 2 um meets settling at every point; MP2 gains nothing from a second copy, so one is kept
    assert choice[("MN1", "w")] == 2.0
    assert choice[("MP2", "count")] == 1
    assert history[-1]["score"][0] == 0.0
    assert set(results) == set(POINTS)


def test_search_skips_a_candidate_the_budgets_refuse(tmp_path):
    spec = with_search(tmp_path, '"MN1.w" = [0.84, 1.5, 2]')
    lines = []
    choice, _, _ = search.search(spec, search.load_search(spec), None, ROWS, {}, POINTS, Toy(reject=(2.0,)),
                                 progress=lines.append)
    assert choice[("MN1", "w")] == 1.5
    assert any("MN1.w = 2 rejected" in line for line in lines)


def test_search_fails_when_no_candidate_can_be_evaluated(tmp_path):
    spec = with_search(tmp_path, '"MN1.w" = [1.5, 2]')
    with pytest.raises(SpecError, match="no value of MN1.w"):
        search.search(spec, search.load_search(spec), None, ROWS, {}, POINTS, Toy(reject=(1.5, 2.0)),
                      progress=lambda text: None)


def test_search_fails_when_the_start_cannot_be_evaluated(tmp_path):
    spec = with_search(tmp_path, '"MN1.w" = [1.5, 2]')
    with pytest.raises(SpecError, match="has no bias"):
        search.search(spec, search.load_search(spec), None, ROWS, {}, POINTS, Toy(reject=(0.84,)),
                      progress=lambda text: None)


# the pending list
def test_pending_list_reads_only_the_cells_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\ncolumn_buffer:spec:settling_rise   9.66 us\n"
                    "column_buffer:faults:delta_zero   miss\nkelsize:bench   not built\n\n")
    assert search.load_pending(path, "column_buffer") == {"settling_rise": "9.66 us"}


def test_pending_list_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SpecError, match="pending list"):
        search.load_pending(tmp_path / "absent", "column_buffer")
    path = tmp_path / "pending"
    path.write_text("column_buffer:spec:settling_rise\n")
    with pytest.raises(SpecError, match="gives no reason"):
        search.load_pending(path, "column_buffer")


def test_unmet_budget_is_an_error_unless_pending():
    limit = sizing.Limit("settling_rise", "max", 2.0, "us", {})
    rows = {"settling_rise": dict(limit=limit, value=2.002, point=POINTS[1], meets=False),
            "quiescent_current": dict(limit=sizing.Limit("quiescent_current", "max", 6.0, "uA", {}),
                                      value=5.0, point=POINTS[0], meets=True)}
    with pytest.raises(SpecError, match="budget settling_rise is not met: best 2 us at ss, -10 C, 1.35 V"):
        sizing.unmet_rows(rows, {})
    assert list(sizing.unmet_rows(rows, {"settling_rise": "9.66 us"})) == ["settling_rise"]


def test_bad_search_table_stops_kelsize_size_on_one_line(tmp_path):
    spec = with_search(tmp_path, '"MN1.count" = [1, 0]')
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "kelsize", "size", str(spec.path), "--out", str(out)], cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")), capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("kelsize: error:") and "is not a count" in lines[0]
    assert not out.exists()


# layering of the sizing modules, lowest first
FLOORS = ("budgets", "evaluation", "search", "sizing")


def higher_imports(name, source):
    """Modules above name on FLOORS that source imports anywhere, function bodies included."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            modules = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            package = "kelsize" if node.level else ""
            module = ".".join(part for part in (package, node.module) if part)
            modules = [module] + [f"{module}.{alias.name}" for alias in node.names]
        else:
            continue
        found.update(module.split(".")[1] for module in modules if module.startswith("kelsize."))
    return sorted(found & set(FLOORS[FLOORS.index(name) + 1:]))


@pytest.mark.parametrize("name", FLOORS)
def test_module_imports_no_higher_floor(name):
    assert higher_imports(name, (ROOT / "src" / "kelsize" / f"{name}.py").read_text()) == []


def test_layering_check_sees_an_import_inside_a_function():
    source = (ROOT / "src" / "kelsize" / "search.py").read_text()
    source += ("\n\ndef _covers(limit, point):\n    from kelsize.sizing import _covers\n\n"
               "    return _covers(limit, point)\n")
    assert higher_imports("search", source) == ["sizing"]
    assert higher_imports("evaluation", "def run():\n    from . import search\n") == ["search"]
    assert higher_imports("budgets", "def run():\n    import kelsize.evaluation\n") == ["evaluation"]


def test_search_loads_without_sizing():
    code = "import sys, kelsize.search; print(sorted(name for name in sys.modules if name.startswith('kelsize.')))"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "kelsize.search" in result.stdout and "kelsize.sizing" not in result.stdout
