import json
import subprocess
import sys
from pathlib import Path

from kelsize import layout

ROOT = Path(__file__).resolve().parent.parent


def mos(name, model, w, l, d, g, s, b, fingers=1):
    return {"name": name, "model": model, "w": w, "l": l, "fingers": fingers,
            "group": "core", "pins": {"d": d, "g": g, "s": s, "b": b}}


# Small block with one device of every placement kind
SMALL = {
    "cell": "column_buffer",
    "ports": ["VDD", "VSS", "VDDB", "VSSB", "INP", "INN", "OUT"],
    "devices": [
        mos("M1", "sky130_fd_pr__nfet_01v8_lvt", 2.0, 1.0, "x", "INP", "VSS", "VSS", 2),
        mos("M2", "sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.5, "x", "INN", "VDD", "VDD"),
        mos("MN1", "sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.5, "OUT", "x", "VSSB", "bn"),
        mos("MP2", "sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.5, "OUT", "x", "VDDB", "bp"),
        mos("MB", "sky130_fd_pr__nfet_01v8_lvt", 0.42, 1.0, "bn", "bp", "VSS", "VSS"),
        {"name": "R0", "model": "sky130_fd_pr__res_xhigh_po_0p35", "w": 0.35, "l": 10.0,
         "fingers": 1, "group": "bias", "pins": {"r0": "bp", "r1": "VSS", "sub": "VSS"}},
    ],
}


def run_layout(sizes, out):
    return subprocess.run([sys.executable, "-m", "kelsize.layout", "--sizes", str(sizes),
                           "--out", str(out)], capture_output=True, text=True, cwd=ROOT)


def test_same_sizes_give_the_same_gds(tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(SMALL))
    first = layout.build(sizes, tmp_path / "one")
    second = layout.build(sizes, tmp_path / "two")
    assert first.read_bytes() == second.read_bytes()
    assert (tmp_path / "one" / "column_buffer.tcl").read_text().count("kelsize::device") == 6


def check_refused(tmp_path, sizes, words):
    out = tmp_path / "out"
    result = run_layout(sizes, out)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0]
    assert not out.exists()


def test_missing_sizes(tmp_path):
    check_refused(tmp_path, tmp_path / "none.json", "no such file")


def test_garbled_sizes(tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text('{"cell": "column_buffer", "devices": [')
    check_refused(tmp_path, sizes, "not valid JSON")


def test_unknown_model(tmp_path):
    data = json.loads(json.dumps(SMALL))
    data["devices"][0]["model"] = "sky130_fd_pr__nfet_g5v0d10v5"
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(data))
    check_refused(tmp_path, sizes, "unknown model")


def test_fault_patch_applies():
    patch = ROOT / "tests" / "faults" / "short_out_to_gate.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr


def test_plan_keeps_the_floorplan_of_least_area(monkeypatch):
    # plan_at stands in with block sizes per row-width factor; the least area wins in either order
    for areas in ([(10, 12), (10, 9), (11, 10)], [(11, 10), (10, 9), (10, 12)]):
        sizes = dict(zip(layout.ROW_WIDTH_FACTORS, areas + [(100, 100)] * len(layout.ROW_WIDTH_FACTORS)))
        monkeypatch.setattr(layout, "plan_at", lambda data, factor: (factor, sizes[factor]))
        factor, size = layout.plan(SMALL)
        assert size == (10, 9)
        assert factor == layout.ROW_WIDTH_FACTORS[1]


def test_plan_takes_the_narrower_of_equal_areas(monkeypatch):
    sizes = {factor: (100, 100) for factor in layout.ROW_WIDTH_FACTORS}
    sizes[layout.ROW_WIDTH_FACTORS[2]] = (10, 12)
    sizes[layout.ROW_WIDTH_FACTORS[5]] = (12, 10)
    monkeypatch.setattr(layout, "plan_at", lambda data, factor: (factor, sizes[factor]))
    assert layout.plan(SMALL)[0] == layout.ROW_WIDTH_FACTORS[2]


def test_plan_of_the_v2_block_fits_the_area_row():
    # the floorplan alone, without Magic: the v2 sizes as kelsize size writes them
    from kelsize import netlist
    from kelsize.spec import load

    sizes = json.loads(netlist.build(load(ROOT / "specs" / "column_buffer_v2.toml"))["sizes.json"])
    _, _, _, _, (width, height) = layout.plan(sizes)
    assert width * height / layout.GRID ** 2 < 4000
