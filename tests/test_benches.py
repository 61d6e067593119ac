import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_bench(tmp_path, bench, stub, params=(), netlist_text=None):
    """Run a bench deck on a stub column_buffer; return the printed figures, each as a list."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = open(os.path.join(ROOT, "benches", f"{bench}.sp")).read().split("\n", 1)[1]
    deck = deck.replace(".end\n", "").rstrip()
    if netlist_text is None:
        netlist_text = open(os.path.join(CASES, stub)).read()
    (tmp_path / "stub.spice").write_text(netlist_text)
    body = "\n".join([f"* {bench} on {stub}", ".include stub.spice", deck, *(f".param {p}" for p in params), ".end", ""])
    (tmp_path / "run.sp").write_text(body)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    values = {}
    for name, number in re.findall(r"^(\w+) = (\S+)\s*$", done.stdout, re.M):
        values.setdefault(name, []).append(float(number))
    errors = [line for line in done.stdout.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode != 0:
        errors.append(f"ngspice exit {done.returncode}")
    return values, errors, done.returncode


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def test_step_settling_slew_and_fom(tmp_path):
    values, errors, _ = run_bench(tmp_path, "step", "bench_stub_step.spice")
    assert not errors, errors

    # slew of 1 V/us up and 2 V/us down, then tau = 0.1 us from an error of I/gm
    rise = (1.1 - 0.1) / 1.0 + 0.1 * math.log(0.1 / 0.011)
    fall = (1.1 - 0.2) / 2.0 + 0.1 * math.log(0.2 / 0.011)
    assert close(values["ts_rise_us"][0], rise, 0.01), values["ts_rise_us"]
    assert close(values["ts_fall_us"][0], fall, 0.01), values["ts_fall_us"]
    assert close(values["sr_rise_vus"][0], 1.0, 0.01)
    assert close(values["sr_fall_vus"][0], 2.0, 0.01)

    # 1 uA through 1.5 MOhm at 1.5 V, eq. 4 with 100 pF
    assert close(values["fom"][0], 100 / ((rise + fall) / 2 * 1.0), 0.02)
    assert values["turnons_n"] == [0] and values["turnons_p"] == [0]
    assert values["vbs_fwd_mv"] == [0]


def test_step_never_settling_reads_the_whole_window(tmp_path):
    # A follower too slow to reach the band must read most of the 10 us window, never zero.
    # It reads a little under 9.9 us, because the last 0.5 us of a slow ramp lie within
    # 11 mV of the value taken as final.
    stub = open(os.path.join(CASES, "bench_stub_step.spice")).read().replace("Cx x VSS 1p", "Cx x VSS 50p")
    values, errors, _ = run_bench(tmp_path, "step", None, netlist_text=stub)
    assert not errors, errors
    assert values["ts_rise_us"][0] > 9 and values["ts_fall_us"][0] > 9


def test_loop_gain_margin_and_crossover(tmp_path):
    values, errors, _ = run_bench(tmp_path, "loop", "bench_stub_loop.spice", ["cload=50p"])
    assert not errors, errors

    # |T| = 1 where f^2 (1 + f^2 / 4e12) = 1e12, that is f = 910.2 kHz
    crossing = math.sqrt((-4e12 + math.sqrt(16e24 + 16e24)) / 2)
    margin = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 2e6))
    assert len(values["pm_deg"]) == 3
    for gain, phase, ugbw in zip(values["gain_db"], values["pm_deg"], values["ugbw_khz"]):
        assert abs(gain - 60) < 0.05
        assert abs(phase - margin) < 1.0, (phase, margin)
        assert close(ugbw, crossing / 1e3, 0.02)


@pytest.mark.parametrize("iout", ["2u", "-2u"])
def test_loaded_loop_matches_the_loop_bench_on_a_stub_with_an_ideal_output(tmp_path, iout):
    # the stub's ideal output takes the load current without a change of gain, so the loaded
    # loop must read the margin and crossing of the two-pole hand figure, at each level
    values, errors, _ = run_bench(tmp_path, "loop_loaded", "bench_stub_loop.spice", ["cload=50p", f"iout={iout}"])
    assert not errors, errors
    crossing = math.sqrt((-4e12 + math.sqrt(16e24 + 16e24)) / 2)
    margin = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 2e6))
    assert len(values["pm_loaded_deg"]) == 3
    for phase, ugbw in zip(values["pm_loaded_deg"], values["ugbw_loaded_khz"]):
        assert abs(phase - margin) < 1.0, (phase, margin)
        assert close(ugbw, crossing / 1e3, 0.02)


def test_track_picks_the_largest_of_each(tmp_path):
    values, errors, _ = run_bench(tmp_path, "track", "bench_stub_track.spice", ["vdd=1.35"])
    assert not errors, errors
    assert close(values["err_mv"][0], 2 + 5 * 1.2, 0.01)
    assert close(values["classb_n_na"][0], 20 + 10 * 1.35, 0.01)
    assert close(values["classb_p_na"][0], 40 - 10 * 0.15, 0.01)


@pytest.mark.parametrize("tramp", ["1u", "1m"])
def test_supply_picks_the_largest_rest(tmp_path, tramp):
    values, errors, _ = run_bench(tmp_path, "supply", "bench_stub_supply.spice", [f"tramp={tramp}"])
    assert not errors, errors
    # I(VDD) + I(VDDB): the VDDB draw of the stub counts too
    assert close(values["iq_ua"][0], 1 + 1.35 + (10 + 20 * 1.35) / 1000, 0.01)
    assert close(values["rest_err_mv"][0], 1 + 4 * 1.2, 0.01)
    assert close(values["classb_n_na"][0], 30, 0.01)
    assert close(values["classb_p_na"][0], 10 + 20 * 1.35, 0.01)


def test_missing_cell_gives_no_figures(tmp_path):
    values, errors, code = run_bench(tmp_path, "track", None, netlist_text="* no cell here\n")
    assert errors or code != 0
    assert not any(re.fullmatch(r"-?\d.*", str(value)) for value in values.get("err_mv", []) if value == value)


def test_step_output_that_never_moves_is_not_settled(tmp_path):
    stub = open(os.path.join(CASES, "bench_stub_step.spice")).read()
    stub = stub.replace("Bcharge VSS x I = min(max(10u * (v(INP) - v(x)), -2u), 1u)", "Rstuck x VSS 1meg")
    values, errors, _ = run_bench(tmp_path, "step", None, netlist_text=stub)
    assert not errors, errors
    assert values["ts_rise_us"] == [9.9] and values["ts_fall_us"] == [9.9]
