"""The v3 model at one point against hand calculations and an ngspice operating point."""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kelsize import netlist, v3_sizing
from kelsize.buffer_model import VDS_FLOOR, Point
from kelsize.mismatch import a_vt
from kelsize.v3_model import V3Buffer, thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
LUT = ROOT / "build" / "lut"

DECK = """* operating point of the v3 column buffer at tt, 27 C, 1.5 V, INP = 0.75 V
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
let iq_ua = -(i(Vdd) + i(Vddb)) * 1e6
let unit_na = abs(@m.xdut.xmbp.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let mp1_na = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmp1_2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let gm_unit_us = @m.xdut.xmbp.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
echo "iq_ua = $&iq_ua"
echo "gm_unit_us = $&gm_unit_us"
echo "unit_na = $&unit_na"
echo "mp1_na = $&mp1_na"
.endc
.end
"""


@pytest.fixture(scope="module")
def spec():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return v3_sizing.load(ROOT / "specs" / "column_buffer.toml")


@pytest.fixture(scope="module")
def sizes(spec):
    if not (LUT / "nfet_01v8_lvt" / "tt_27.npz").is_file():
        pytest.fail("the tables are not built; run make first")
    return v3_sizing.sizes_of(spec, v3_sizing.START)


def model(sizes, spec, corner="tt", temp=27.0, vdd=1.5):
    return V3Buffer(sizes, Point(corner, temp, vdd), root=LUT, routing=spec.targets.routing)


def test_thermal_voltage_at_room_temperature():
    assert thermal_voltage(27.0) == pytest.approx(0.02587, rel=1e-3)


def test_folding_source_offset_by_hand(sizes, spec):
    # MF1 and MF2 are four pfet units of 0.42/4 um each, 6.72 um2; sigma(delta VT) is A_VT
    # times the root of 2 / 6.72, referred to the input by gm of the copy over gm1
    block = model(sizes, spec, vdd=1.35)
    op = block.operating(0.15)
    _, gm1 = block.input_gm(op)
    current = op.currents["MF1"]
    gm_copy, _ = block.gm_at("MF1", current, 0.4)
    delta = a_vt("pfet_01v8_lvt") * math.sqrt(2 / (0.42 * 4 * 4))
    assert delta == pytest.approx(5.94e-3, rel=0.01)
    terms = block.offset_terms(0.15)
    assert terms["folding sources MF1/MF2"] == pytest.approx(delta * gm_copy / gm1, rel=1e-9)
    # the n pair is off at 0.15 V, so neither it nor the hand-over copies take part
    assert "hand-over MSI1/MSI2" not in terms
    assert op.currents["M1"] == 0.0


def test_unity_gain_frequency_by_hand(sizes, spec):
    # at 200 pF the loop crosses well below the poles, so G / (2 pi CL) with G = gm1 R1 gm_AB
    # holds within the spread that joining g1p and g1n into one node leaves
    block = model(sizes, spec)
    stage = block.stage(1.3)
    hand = stage["gm1"] * stage["r1"] * stage["gm_ab"] / (2 * math.pi * 200e-12)
    assert block.loop(1.3, 200e-12)["ugb"] == pytest.approx(hand, rel=0.3)


def test_loop_gain_falls_with_load(sizes, spec):
    light, heavy = model(sizes, spec).loop(1.3, 50e-12), model(sizes, spec).loop(1.3, 200e-12)
    assert light["ugb"] > 2.5 * heavy["ugb"]
    assert light["gain_db"] == pytest.approx(heavy["gain_db"], abs=0.01)


def test_triode_current_below_the_first_drain_step(sizes, spec):
    block = model(sizes, spec)
    at_floor = block.dev.current("MB10", block.vnb, VDS_FLOOR)
    assert block.current_triode("MB10", block.vnb, VDS_FLOOR) == pytest.approx(at_floor, rel=1e-12)
    ut = thermal_voltage(27.0)
    scale = (1 - math.exp(-0.01 / ut)) / (1 - math.exp(-VDS_FLOOR / ut))
    assert block.current_triode("MB10", block.vnb, 0.01) == pytest.approx(at_floor * scale, rel=1e-12)


@pytest.fixture(scope="module")
def operating_point(spec, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("v3_op")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        netlist.write(folder, netlist.build(v3_sizing.spec_of(spec, v3_sizing.START)))
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined",
                       "sky130.lib.spice")
    (folder / "run.sp").write_text(DECK.format(lib=lib))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if done.returncode != 0 or set(values) != {"iq_ua", "unit_na", "mp1_na", "gm_unit_us"}:
        pytest.fail(f"ngspice run failed (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {name: float(value) for name, value in values.items()}


def test_currents_against_an_operating_point(sizes, spec, operating_point):
    # the unit current sets every branch, so it must agree closely; the class-AB pair rests on
    # the floating control's share, which the model solves with estimated drain voltages
    block = model(sizes, spec)
    assert block.unit_p * 1e9 == pytest.approx(operating_point["unit_na"], rel=0.05)
    assert block.quiescent(0.75) * 1e6 == pytest.approx(operating_point["iq_ua"], rel=0.1)
    assert block.operating(0.75).currents["MP1"] * 1e9 == pytest.approx(operating_point["mp1_na"], rel=0.25)


def test_overdrive_against_the_operating_point(sizes, spec, operating_point):
    block = model(sizes, spec)
    overdrive = 2 * operating_point["unit_na"] * 1e-9 / (operating_point["gm_unit_us"] * 1e-6)
    assert block.overdrive()[0] == pytest.approx(overdrive, rel=0.15)


def test_delta_by_hand(sizes, spec):
    # the pull copies are two units against three, so Delta is a third of the hold copy
    block = model(sizes, spec)
    for side in ("n", "p"):
        assert block.class_b_margin(side, 0.75)["delta"] == pytest.approx(1 / 3, rel=0.05)


def test_rail_excess_by_hand(sizes, spec):
    # while OUT sits at 0.2 V the p pair carries the tail, and in a full step it steers all six
    # units to one side: one of ny and nz then carries the four units of its folding source and
    # the other nothing, so either comparator gets 2/3 of 4 units over a tail of 6, 0.44
    assert model(sizes, spec).rail_excess((0.2, 1.3)) == pytest.approx(4 * 2 / 3 / 6, rel=0.2)
