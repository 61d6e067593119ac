import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kelsize import equations as eq
from kelsize import lut

ROOT = Path(__file__).resolve().parents[1]


# Exponential tables (weak inversion everywhere). Log ID is linear in VGS, so the table's
# interpolation is exact and every table result below has a closed form.
NFET = dict(i0=1e-7, vt=0.4, slope=0.04)
PFET = dict(i0=5e-8, vt=0.5, slope=0.05)


def exponential_table(path, i0, vt, slope):
    axes = {
        "l": np.array([0.5, 1.0]),
        "vsb": np.array([0.0, 0.3]),
        "vds": np.array([0.0, 1.8]),
        "vgs": np.linspace(0.0, 1.8, 37),
    }
    shape = tuple(len(axes[name]) for name in lut.AXES)
    current = np.broadcast_to(i0 * np.exp((axes["vgs"] - vt) / slope), shape).copy()
    arrays = {name: np.zeros(shape) for name in lut.QUANTITIES}
    arrays.update(id=current, gm=current / slope, gds=current * 1e-2)
    np.savez(path, **arrays, **axes, width=np.array(1.0), device=np.array(path.stem),
             corner=np.array("tt"), temp=np.array(27.0))
    return lut.Table(path)


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("exponential")
    return exponential_table(folder / "n.npz", **NFET), exponential_table(folder / "p.npz", **PFET)


# eq. 1, square law
def test_class_ab_current_square_law():
    # K W/L of 400 uA/V^2 and 100 uA/V^2 at 4 uA give overdrives of 0.1 V and 0.2 V
    assert eq.class_ab_current(100e-6, 40e-6, 4, 2.5, 0.3) == pytest.approx(4e-6, rel=1e-9)
    assert eq.class_ab_current(40e-6, 100e-6, 2.5, 4, 0.3) == pytest.approx(4e-6, rel=1e-9)


def test_class_ab_current_is_zero_without_drive():
    assert eq.class_ab_current(100e-6, 40e-6, 4, 2.5, 0.0) == 0.0
    assert eq.class_ab_current(100e-6, 40e-6, 4, 2.5, 1e-3) == pytest.approx(4e-6 / 9e4, rel=1e-9)


def test_literal_drive():
    assert eq.literal_drive(3.3, 0.6, -0.7, 0.8, -0.9) == pytest.approx(0.3)
    assert eq.literal_drive(3.3, 0.6, 0.7, 0.8, 0.9) == pytest.approx(0.3)


# eq. 1, tables
def test_gate_voltage_and_drain_current(synthetic):
    nfet, _ = synthetic
    device = eq.Device(nfet, w=2.0, l=0.5, vds=0.75)
    assert eq.gate_voltage(device, 1e-7) == pytest.approx(0.4 + 0.04 * math.log(0.5), abs=1e-9)
    assert eq.drain_current(device, 0.44) == pytest.approx(2e-7 * math.e, rel=1e-9)
    with pytest.raises(ValueError, match="current = 0"):
        eq.gate_voltage(device, 0)


def test_class_ab_current_stack(synthetic):
    nfet, pfet = synthetic
    output = eq.Device(nfet, w=0.5, l=0.5, vds=0.75)
    floating = eq.Device(pfet, w=2.0, l=0.5, vds=0.5, vsb=0.3)
    # VGS(floating) = 0.5 V at 50 nA/um, so the output sits at 0.45 V
    assert eq.class_ab_current_stack(0.95, output, floating, 1e-7) == pytest.approx(
        0.5e-7 * math.exp(0.05 / 0.04), rel=1e-6)
    # Swapped: VGS(floating) = 0.4 + 0.04 ln 2, and 2 um of the shallow table give 100 nA at 0.5 V
    assert eq.class_ab_current_stack(0.95, floating, output, 1e-7) == pytest.approx(
        1e-7 * math.exp((0.05 - 0.04 * math.log(2)) / 0.05), rel=1e-6)


def test_class_ab_current_stack_below_the_table_raises(synthetic):
    nfet, _ = synthetic
    device = eq.Device(nfet, w=1.0, l=0.5, vds=0.75)
    with pytest.raises(LookupError, match="VGS = -0.01 V is outside"):
        eq.class_ab_current_stack(0.39, device, device, 1e-7)


def test_class_ab_current_literal(synthetic):
    nfet, pfet = synthetic
    mn2 = eq.Device(nfet, w=1.0, l=0.5, vds=0.75)
    mp1 = eq.Device(pfet, w=3.0, l=0.5, vds=0.75)
    mb8 = eq.Device(nfet, w=2.0, l=0.5, vds=0.4, vsb=0.3)
    mb7 = eq.Device(pfet, w=1.0, l=0.5, vds=0.5, vsb=0.3)
    # Drive 1.8 - 0.37227 - 0.53466 = 0.89307 V; 0.04 ln(I/100n) + 0.05 ln(I/150n) = drive - 0.9
    assert eq.class_ab_current_literal(1.8, mn2, mp1, mb8, mb7, 1e-7) == pytest.approx(1.15979e-7, rel=1e-5)
    assert eq.class_ab_current_literal(1.8, mp1, mn2, mb7, mb8, 1e-7) == pytest.approx(1.15979e-7, rel=1e-5)


def test_class_ab_current_literal_without_a_solution_raises(synthetic):
    nfet, pfet = synthetic
    mn2 = eq.Device(nfet, w=1.0, l=0.5, vds=0.75)
    mp1 = eq.Device(pfet, w=1.0, l=0.5, vds=0.75)
    # The stack drops 0.9 V at 100 nA, so 0.9 V of supply leaves the output pair nothing
    with pytest.raises(LookupError, match="no current in"):
        eq.class_ab_current_literal(0.9, mn2, mp1, mn2, mp1, 1e-7)


# eq. 1 on kit tables
@pytest.fixture(scope="module")
def kit_tables(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    out = tmp_path_factory.mktemp("lut")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run(
        [sys.executable, "-m", "kelsize", "lut", "--devices", "nfet_01v8_lvt,pfet_01v8_lvt",
         "--vdd", "1.5", "-j", "2", "--out", str(out), "--corners", "tt", "--temps", "27",
         "--lengths", "0.5,1", "--vsb", "0,0.3"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return lut.load("nfet_01v8_lvt", "tt", 27, out), lut.load("pfet_01v8_lvt", "tt", 27, out)


def test_both_stack_forms_close_their_loop_on_kit_tables(kit_tables):
    nfet, pfet = kit_tables
    mn2 = eq.Device(nfet, w=1.0, l=0.5, vds=0.75)
    mp1 = eq.Device(pfet, w=2.0, l=0.5, vds=0.75)
    mb8 = eq.Device(nfet, w=1.0, l=0.5, vds=0.3, vsb=0.3)
    mb7 = eq.Device(pfet, w=1.0, l=0.5, vds=0.3, vsb=0.3)

    current = eq.class_ab_current_literal(1.5, mn2, mp1, mb8, mb7, 1e-7)
    loop = sum(eq.gate_voltage(device, current) for device in (mn2, mp1))
    loop += sum(eq.gate_voltage(device, 1e-7) for device in (mb8, mb7))
    assert loop == pytest.approx(1.5, abs=1e-6)

    stack = eq.gate_voltage(mn2, 50e-9) + eq.gate_voltage(mb8, 1e-7)
    assert eq.class_ab_current_stack(stack, mn2, mb8, 1e-7) == pytest.approx(50e-9, rel=1e-6)


# eqs. 2a and 2b
def test_comparator_copies():
    # 2a: MC1 / 2 = (6 - 1.5) / 4; 2b: MC4 / 4 = (6 - 1.5) / 2
    assert eq.mc1_ratio(2, 4, 6, 0.25) == pytest.approx(2.25)
    assert eq.mc1_ratio(4, 2, 6, 0.25) == pytest.approx(9.0)
    assert eq.mc4_ratio(2, 4, 6, 0.25) == pytest.approx(9.0)
    assert eq.mc4_ratio(4, 2, 6, 0.25) == pytest.approx(2.25)


def test_v1_counts_give_a_third():
    # v1: MC1 two units against MC2 three, with equal mirror references
    assert eq.mc1_ratio(1, 1, 3, 1 / 3) == pytest.approx(2.0)


@pytest.mark.parametrize("margin", [-1e-9, 1.0, float("nan")])
def test_margin_past_its_limits_raises(margin):
    with pytest.raises(ValueError, match="margin"):
        eq.mc1_ratio(1, 1, 3, margin)


def test_margin_at_its_limits():
    assert eq.mc1_ratio(1, 1, 3, 0.0) == pytest.approx(3.0)
    assert eq.mc4_ratio(1, 1, 3, 0.999) == pytest.approx(0.003)


def test_zero_ratio_raises():
    with pytest.raises(ValueError, match="wl_other = 0"):
        eq.mc1_ratio(1, 0, 3, 0.1)


def test_mismatch_and_margin():
    # 5/2 um at gm/ID = 25 and 7.3 mV um
    sigma = eq.mismatch_sigma(25, 7.3, 5, 2)
    assert sigma == pytest.approx(25 * 7.3e-3 / math.sqrt(10), rel=1e-9)
    assert sigma == pytest.approx(0.05771, rel=1e-4)
    assert eq.required_margin(0.12, 0.02) == pytest.approx(0.21)
    with pytest.raises(ValueError, match="sigma"):
        eq.required_margin(0.12, -1e-9)
    with pytest.raises(ValueError, match="gm_id"):
        eq.mismatch_sigma(0, 7.3, 5, 2)


# eq. 3
def test_slew_rates_in_both_orders():
    assert eq.slew_rates(150, 90, 100) == pytest.approx((1.5, 0.9))
    assert eq.slew_rates(150, 90, 100).fall == pytest.approx(1.5)
    assert eq.slew_rates(90, 150, 100).rise == pytest.approx(1.5)
    with pytest.raises(ValueError, match="load"):
        eq.slew_rates(150, 90, 0)


# eq. 4
def test_fom_from_the_paper_measurements():
    # Section IV, Table III: 1 nF, settling 1.20 us and 1.02 us, 1.63 uA
    assert eq.fom(1000, (1.20, 1.02), 1.63) == pytest.approx(552.7, abs=0.05)
    assert eq.fom(1000, (1.02, 1.20), 1.63) == pytest.approx(552.7, abs=0.05)
    assert eq.fom(1000, 1.11, 1.63) == pytest.approx(552.7, abs=0.05)
    assert eq.fom(1.63, 1.11, 1000) == pytest.approx(1.469e-3, rel=1e-3)


@pytest.mark.parametrize("settling", [(1.2,), (1.2, 1.0, 1.1), (1.2, 0.0), "1.11", float("nan")])
def test_fom_garbled_settling_raises(settling):
    with pytest.raises((ValueError, TypeError)):
        eq.fom(1000, settling, 1.63)


# stability
def test_stability_ratio_in_both_orders():
    assert eq.stability_ratio(100, 1.1e-6, 2e-6, 20e-15, 50e-12) == pytest.approx(2.2)
    assert eq.stability_ratio(100, 2e-6, 1.1e-6, 20e-15, 50e-12) == pytest.approx(80 / 11)
    assert eq.stability_ratio(100, 1.1e-6, 2e-6, 50e-12, 20e-15) == pytest.approx(2.2 * 6.25e6)


def test_phase_margin():
    assert eq.phase_margin(0.0) == pytest.approx(90.0)
    assert eq.phase_margin(1.0) == pytest.approx(45.0)
    assert eq.phase_margin(math.tan(math.radians(50))) == pytest.approx(40.0)
    with pytest.raises(ValueError, match="ratio"):
        eq.phase_margin(-1e-9)
