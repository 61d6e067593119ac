import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kelsize import netlist
from kelsize.spec import load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROOT_PATH = Path(ROOT)

DECK = """* operating point of column_buffer at tt, 27 C, 1.5 V, INP = 0.75 V
.lib {lib} tt
.include column_buffer.spice
.temp 27
Vdd vdd 0 1.5
Vddb vddb 0 1.5
Vssb vssb 0 0
Vin inp 0 0.75
xdut vdd 0 vddb vssb inp out out column_buffer
.control
op
let error_mv = (v(out) - v(inp)) * 1e3
let classb_n_na = i(Vssb) * 1e9
let iq_ua = -(i(Vdd) + i(Vddb)) * 1e6
let iab_na = (@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmp1_2.msky130_fd_pr__pfet_01v8_lvt[id]) * -1e9
let load_p_na = @m.xdut.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] * 1e9
let load_n_na = @m.xdut.xmnd.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9
echo "load_p_na = $&load_p_na"
echo "load_n_na = $&load_n_na"
echo "error_mv = $&error_mv"
echo "classb_n_na = $&classb_n_na"
echo "iq_ua = $&iq_ua"
echo "iab_na = $&iab_na"
.endc
.end
"""


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return run_deck(tmp_path_factory.mktemp("op"), DECK,
                    {"error_mv", "classb_n_na", "iq_ua", "iab_na", "load_p_na", "load_n_na"})


def run_deck(folder, deck, names):
    """Run a deck on the rendered schematic and return the figures it echoes."""
    spec = load(os.path.join(ROOT, "specs", "column_buffer_v2.toml"))
    netlist.write(folder, netlist.build(spec))
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    (folder / "run.sp").write_text(deck.format(lib=lib))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if done.returncode != 0 or set(values) != names:
        pytest.fail(f"ngspice run failed (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {name: float(value) for name, value in values.items()}


def test_output_follows_input(operating_point):
    assert abs(operating_point["error_mv"]) < 10


def test_class_b_nfet_is_off(operating_point):
    assert abs(operating_point["classb_n_na"]) < 50


@pytest.fixture(scope="module")
def model():
    import json

    from kelsize.buffer_model import ColumnBuffer, Point

    if not (ROOT_PATH / "build" / "lut" / "res_xhigh_po_0p35" / "nom.npz").is_file():
        pytest.fail("the tables are not built; run make first")
    spec = load(os.path.join(ROOT, "specs", "column_buffer_v2.toml"))
    sizes = json.loads(netlist.build(spec)["sizes.json"])
    buffer = ColumnBuffer(sizes, Point("tt", 27.0, 1.5), root=ROOT_PATH / "build" / "lut")
    return buffer, buffer.bias(0.75)


# The budgets predict these from the tables alone, so they are held against the operating point.
# A factor of 2 either way fails.
def test_predicted_quiescent_current(operating_point, model):
    buffer, bias = model
    predicted = sum(buffer.supply_branches(bias).values()) * 1e6
    assert predicted == pytest.approx(operating_point["iq_ua"], rel=0.2)


def test_predicted_class_ab_current(operating_point, model):
    # The model reads the floating control from 5 um tables, 0.5 um and 1 um devices sit in
    # other width bins, so it is 30% low here
    _, bias = model
    assert bias.currents["MP1"] * 1e9 == pytest.approx(abs(operating_point["iab_na"]), rel=0.4)


def test_predicted_node1_loads(operating_point, model):
    # each load is read as one diode of twice the length; a factor of 2 either way would fail
    _, bias = model
    # (the sign of a pfet's id depends on the compatibility mode, so magnitudes are compared)
    assert bias.currents["node-1 load p"] * 1e9 == pytest.approx(abs(operating_point["load_p_na"]), rel=0.4)
    assert bias.currents["node-1 load n"] * 1e9 == pytest.approx(abs(operating_point["load_n_na"]), rel=0.4)


LOOP_DECK = """* loop gain of column_buffer at tt, 27 C, 1.5 V, INP = 0.75 V, 50 pF
.lib {lib} tt
.include column_buffer.spice
.temp 27
Vdd vdd 0 1.5
Vddb vddb 0 1.5
Vssb vssb 0 0
Vin inp 0 0.75
Vprobe inn out dc 0 ac 1
xdut vdd 0 vddb vssb inp inn out column_buffer
Cload out 0 50p
.control
ac dec 50 1 100meg
let loop_db = db(-v(out)/v(inn))
let loop_ph = 180/pi*cph(-v(out)/v(inn))
meas ac ugbw when loop_db=0 fall=1
meas ac phase_u find loop_ph at=ugbw
let pm_deg = 180 + phase_u
echo "ugbw_hz = $&ugbw"
echo "pm_deg = $&pm_deg"
.endc
.end
"""


# The loop budget is held against an AC run of the schematic, so the model has no routing
def test_predicted_loop_at_50_pf(tmp_path, model):
    buffer, bias = model
    values = run_deck(tmp_path, LOOP_DECK, {"ugbw_hz", "pm_deg"})
    predicted = buffer.loop(bias, 50e-12)
    assert predicted["ugb"] == pytest.approx(values["ugbw_hz"], rel=0.25)
    assert predicted["pm"] == pytest.approx(values["pm_deg"], abs=10)
