import os
import re
import shutil
import subprocess

import pytest

from kelsize import netlist
from kelsize.spec import load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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
echo "error_mv = $&error_mv"
echo "classb_n_na = $&classb_n_na"
.endc
.end
"""


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("op")
    spec = load(os.path.join(ROOT, "specs", "column_buffer.toml"))
    netlist.write(folder, netlist.build(spec))
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    (folder / "op.sp").write_text(DECK.format(lib=lib))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if done.returncode != 0 or set(values) != {"error_mv", "classb_n_na"}:
        pytest.fail(f"ngspice operating point failed (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {name: float(value) for name, value in values.items()}


def test_output_follows_input(operating_point):
    assert abs(operating_point["error_mv"]) < 10


def test_class_b_nfet_is_off(operating_point):
    assert abs(operating_point["classb_n_na"]) < 50
