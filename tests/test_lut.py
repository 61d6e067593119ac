import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kelsize import lut

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")

# Small grid for the tests: full VGS and VDS axes, two lengths, four VSB values
SMALL = ["--corners", "tt", "--temps", "27", "--lengths", "0.5,1", "--vsb=-0.45,0,0.3,1.35"]

# Direct operating points of every test bias in one ngspice run, pfet sources reversed as in the sweep deck
OP_HEAD = """* direct operating points at tt, 27 C
.lib {lib} tt
.temp 27
"""


def kelsize(*args, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run(
        [sys.executable, "-m", "kelsize", *map(str, args)],
        cwd=cwd, env=environment, capture_output=True, text=True, timeout=600,
    )


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    deck, control = [OP_HEAD.format(lib=LIB)], []
    cases = [(device, point) for device in DEVICES for point in sorted(POINTS)]
    for index, (device, point) in enumerate(cases):
        bias = POINTS[point][0]
        drain, gate, bulk = f"d{index}", f"g{index}", f"b{index}"
        if device.startswith("n"):
            deck.append(f"vds{index} {drain} 0 {bias['vds']}")
            deck.append(f"vgs{index} {gate} 0 {bias['vgs']}")
            deck.append(f"vsb{index} 0 {bulk} {bias['vsb']}")
        else:
            deck.append(f"vds{index} 0 {drain} {bias['vds']}")
            deck.append(f"vgs{index} 0 {gate} {bias['vgs']}")
            deck.append(f"vsb{index} {bulk} 0 {bias['vsb']}")
        deck.append(f"xdut{index} {drain} {gate} 0 {bulk} sky130_fd_pr__{device} w=5 l={bias['l']}")
        for name in ("id", "gm", "gds"):
            control.append(f"let q = @m.xdut{index}.msky130_fd_pr__{device}[{name}]")
            control.append(f'echo "{index} {name} = $&q"')
    deck += [".control", "op", *control, ".endc", ".end", ""]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n")
    (folder / "op.sp").write_text("\n".join(deck))

    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.findall(r"^(\d+) (id|gm|gds) = (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 3 * len(cases):
        pytest.fail(f"direct operating point failed (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    values = {}
    for index, name, value in found:
        values.setdefault(cases[int(index)], {})[name] = float(value)
    return {
        case: {"gm_id": op["gm"] / op["id"], "gm_gds": op["gm"] / op["gds"], "id_w": op["id"] / 5.0}
        for case, op in values.items()
    }


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    out = tmp_path_factory.mktemp("lut")
    result = kelsize("lut", "--devices", ",".join(DEVICES), "--vdd", "1.5", "-j", "2", "--out", out, *SMALL)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


# table against ngspice
POINTS = {
    "grid": (dict(vgs=0.5, vds=0.75, vsb=0.0, l=0.5), 0.01),
    "grid_strong": (dict(vgs=1.0, vds=1.2, vsb=0.3, l=1.0), 0.01),
    # Between grid points in VGS, VDS and VSB, where interpolation is off by up to about 2 %
    "between": (dict(vgs=0.525, vds=0.775, vsb=0.15, l=0.5), 0.03),
}


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("point", sorted(POINTS))
def test_table_matches_operating_point(tables, direct, device, point):
    bias, tolerance = POINTS[point]
    table = lut.load(device, "tt", 27, tables)
    expected = direct[device, point]
    looked_up = {
        "gm_id": table.gm_id(**bias),
        "gm_gds": table.gm_gds(**bias),
        "id_w": table.id_w(**bias),
    }
    for name, value in expected.items():
        assert looked_up[name] == pytest.approx(value, rel=tolerance), (name, looked_up, expected)


def test_lookup_by_gm_id_returns_the_same_point(tables):
    table = lut.load("nfet_01v8_lvt", "tt", 27, tables)
    bias = dict(vds=0.75, vsb=0.0, l=0.5)
    vgs = table.vgs(gm_id=15, **bias)
    assert table.gm_id(vgs=vgs, **bias) == pytest.approx(15, rel=1e-6)
    assert table.gm_gds(gm_id=15, **bias) == pytest.approx(table.gm_gds(vgs=vgs, **bias))


def test_gm_id_beyond_reach_raises(tables):
    table = lut.load("nfet_01v8_lvt", "tt", 27, tables)
    with pytest.raises(LookupError, match="gm/ID = 60 S/A is outside the attainable"):
        table.vgs(gm_id=60, vds=0.75, vsb=0.0, l=0.5)


# grid edges
EDGES = [
    ("vgs", -0.01, "VGS = -0.01 V is outside 0..1.8 V"),
    ("vgs", 1.81, "VGS = 1.81 V is outside 0..1.8 V"),
    ("vds", -0.01, "VDS = -0.01 V is outside 0..1.8 V"),
    ("vds", 1.81, "VDS = 1.81 V is outside 0..1.8 V"),
    ("vsb", -0.46, "VSB = -0.46 V is outside -0.45..1.35 V"),
    ("vsb", 1.36, "VSB = 1.36 V is outside -0.45..1.35 V"),
    ("l", 0.49, "L = 0.49 um is outside 0.5..1 um"),
    ("l", 1.01, "L = 1.01 um is outside 0.5..1 um"),
]


@pytest.mark.parametrize("axis, value, message", EDGES)
def test_lookup_past_the_edge_raises(tables, axis, value, message):
    table = lut.load("pfet_01v8_lvt", "tt", 27, tables)
    bias = dict(vgs=0.9, vds=0.9, vsb=0.0, l=0.5)
    bias[axis] = value
    for function in (table.gm_id, table.gm_gds, table.id_w):
        with pytest.raises(LookupError, match=re.escape(message)):
            function(**bias)


def test_second_call_builds_nothing(tables):
    result = kelsize("lut", "--devices", ",".join(DEVICES), "--vdd", "1.5", "-j", "2", "--out", tables, *SMALL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "2 of 2 tables are up to date" in result.stdout
    assert "done in" not in result.stdout


def test_summary_names_its_bias(tables):
    lines = (tables / "summary.csv").read_text().splitlines()
    assert lines[0].startswith("# bias: VDS = 0.75 V (vdd/2), VSB = 0 V, L = 0.5 um")
    assert len(lines) == 2 + len(DEVICES)


# failed sweeps
@pytest.mark.parametrize("wrapper, reason", [
    ("lut_garble_ngspice", "vsb0.raw cannot be read"),
    ("lut_drop_ngspice", "vsb0.raw is missing"),
    ("lut_error_ngspice", "ngspice reported: Error: unknown subckt"),
    ("lut_silent_ngspice", "ngspice stopped before the end of the deck"),
])
def test_failed_sweep_writes_no_table(tmp_path, wrapper, reason):
    out = tmp_path / "lut"
    result = kelsize(
        "lut", "--devices", "nfet_01v8_lvt", "--vdd", "1.5", "--out", out, "-j", "1",
        "--corners", "tt", "--temps", "27", "--lengths", "0.5", "--vsb", "0", "--step", "0.1",
        "--ngspice", CASES / wrapper,
    )
    assert result.returncode == 3, result.stdout + result.stderr
    assert f"nfet_01v8_lvt tt_27 FAILED: {reason}" in result.stdout
    assert str(out / "runs" / "nfet_01v8_lvt" / "tt_27" / "lut.sp") in result.stdout
    assert str(out / "runs" / "nfet_01v8_lvt" / "tt_27" / "ngspice.log") in result.stdout
    assert result.stderr.startswith("kelsize: error: 1 of 1 sweeps failed")
    assert not list(out.glob("*/*.npz"))
    assert not (out / "summary.csv").exists()


def test_unknown_device_fails_on_one_line(tmp_path):
    out = tmp_path / "lut"
    result = kelsize("lut", "--devices", "nfet_01v8_lvt,nfet_nokit", "--vdd", "1.5", "--out", out)
    assert result.returncode == 1, result.stderr
    assert result.stderr.splitlines() == [
        "kelsize: error: device 'nfet_nokit' is not a sky130_fd_pr__* subcircuit of kit sky130A"
    ]
    assert result.stdout == ""
    assert not out.exists()


def test_plot_is_drawn(tables):
    from kelsize import lut_run

    assert lut_run.plot(tables, list(DEVICES), ["tt"], [27], 1.5) == tables / "gmid.png"
    assert (tables / "gmid.png").is_file()


def test_finished_tables_are_kept_and_only_the_rest_rebuilt(tmp_path):
    out = tmp_path / "lut"
    small = ["--vdd", "1.5", "--out", out, "-j", "2", "--corners", "tt", "--temps", "27",
             "--lengths", "0.5", "--vsb", "0", "--step", "0.1"]
    first = kelsize("lut", "--devices", ",".join(DEVICES), *small, "--ngspice", CASES / "lut_nopfet_ngspice")
    assert first.returncode == 3, first.stdout + first.stderr
    assert "pfet_01v8_lvt tt_27 FAILED: ngspice exited with code 139" in first.stdout
    assert (out / "nfet_01v8_lvt" / "tt_27.npz").is_file()
    assert not (out / "pfet_01v8_lvt" / "tt_27.npz").exists()

    second = kelsize("lut", "--devices", ",".join(DEVICES), *small)
    assert second.returncode == 0, second.stdout + second.stderr
    assert "1 of 2 tables are up to date" in second.stdout
    assert "[1/1] pfet_01v8_lvt tt_27 done in" in second.stdout
