import math
import os
import re
import shutil
import subprocess
import sys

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
    lines = done.stdout.splitlines() + done.stderr.splitlines()
    errors = [line for line in lines if re.match(r"\s*(error|fatal)", line, re.I)]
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
    assert values["vbs_fwd_mv"] == [0] and values["vbs_n_mv"] == [0] and values["vbs_p_mv"] == [0]


@pytest.mark.parametrize("vbn, vbp", [(0.3, 0.2), (0.2, 0.3)])
def test_step_body_bias_each_side_and_the_greater(tmp_path, vbn, vbp):
    # bn held vbn above VSSB and bp held vbp below VDDB; the bench prints each side and the
    # greater of the two as the row's figure, whichever side it is
    stub = open(os.path.join(CASES, "bench_stub_step.spice")).read()
    stub = stub.replace("Rbn bn VSSB 1meg", f"Vbn bn VSSB {vbn}").replace("Rbp bp VDDB 1meg", f"Vbp VDDB bp {vbp}")
    values, errors, _ = run_bench(tmp_path, "step", None, netlist_text=stub)
    assert not errors, errors
    assert close(values["vbs_n_mv"][0], vbn * 1e3, 1e-3) and close(values["vbs_p_mv"][0], vbp * 1e3, 1e-3)
    assert close(values["vbs_fwd_mv"][0], max(vbn, vbp) * 1e3, 1e-3)


def test_step_never_settling_reads_the_whole_window(tmp_path):
    # A follower too slow to reach the band must read most of the 10 us window, never zero.
    # It reads a little under 9.9 us, because the last 0.5 us of a slow ramp lie within
    # 11 mV of the value taken as final.
    stub = open(os.path.join(CASES, "bench_stub_step.spice")).read().replace("Cx x VSS 1p", "Cx x VSS 50p")
    values, errors, _ = run_bench(tmp_path, "step", None, netlist_text=stub)
    # OUT never reaches 80% of the swing, so the slew lines fail and the run is void in signoff
    assert errors and all("sr_" in line or "t80" in line or "t20" in line or "divide" in line for line in errors), errors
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
    # signed OUT - INP at 0.15 V, 0.75 V and 1.35 V
    assert close(values["offset_lo_mv"][0], 2 + 5 * 1.2, 0.01)
    assert close(values["offset_mid_mv"][0], 2 + 5 * 0.6, 0.01)
    assert close(values["offset_hi_mv"][0], 2, 0.01)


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
    # OUT never reaches 80% of the swing, so the slew lines fail and the run is void in signoff
    assert errors and all("sr_" in line or "t80" in line or "t20" in line or "divide" in line for line in errors), errors
    assert values["ts_rise_us"] == [9.9] and values["ts_fall_us"] == [9.9]


# Variants of bench_stub_classb.spice with the pfet turn-ons they give in the rise window. Each
# moves one corner of the pfet current across a threshold.
CLASSB_VARIANTS = [
    ("", 3),
    ("4.2u 2.05u|4.2u 1.95u", 2),  # the turn-on at 4.2 us stays under 2 uA
    ("4.1u 0.45u|4.1u 0.55u", 2),  # the dip before it stays over 0.5 uA, so the pfet is still on
    ("6.1u 1.99u|6.1u 2.01u", 4),  # the last peak goes over 2 uA
]


def classb_stub(variant):
    stub = open(os.path.join(CASES, "bench_stub_classb.spice")).read()
    if variant:
        old, new = variant.split("|")
        assert old in stub
        stub = stub.replace(old, new)
    return stub


@pytest.mark.parametrize("variant, pfet", CLASSB_VARIANTS)
def test_step_counts_class_b_turn_ons_with_hysteresis(tmp_path, variant, pfet):
    values, errors, _ = run_bench(tmp_path, "step", None, netlist_text=classb_stub(variant))
    assert not errors, errors
    assert values["turnons_p"] == [pfet]
    assert values["turnons_n"] == [2]
    assert close(values["ipeak_p_ua"][0], 3, 0.001) and close(values["ipeak_n_ua"][0], 3, 0.001)


@pytest.mark.parametrize("variant, pfet", CLASSB_VARIANTS)
def test_large_step_counts_class_b_turn_ons_with_hysteresis(tmp_path, variant, pfet):
    # windows of 2, 12, 22 and 32 us hold pfet + 1, 3, 1 and 5 turn-ons
    values, errors, _ = run_bench(tmp_path, "large_step", None, netlist_text=classb_stub(variant))
    assert not errors, errors
    assert values["turnons_max"] == [5]


@pytest.mark.parametrize("variant, pfet", CLASSB_VARIANTS)
def test_large_step_picks_the_busiest_window_when_it_comes_first(tmp_path, variant, pfet):
    stub = re.sub(r"^Inlate .*\n(\+.*\n)*", "", classb_stub(variant), flags=re.M)
    assert "Inlate VSS" not in stub and "37.1u" not in stub
    values, errors, _ = run_bench(tmp_path, "large_step", None, netlist_text=stub)
    assert not errors, errors
    assert values["turnons_max"] == [pfet + 1]


def pair_output(time, edges, wn=1e7, zeta=0.5):
    # step response of the stub's R-L-C low-pass, summed over the edges (1 ns ramps taken at
    # their middle)
    damped = wn * math.sqrt(1 - zeta**2)
    out = 0.2
    for at, swing in edges:
        since = time - at - 0.5e-9
        if since > 0:
            ring = math.cos(damped * since) + zeta / math.sqrt(1 - zeta**2) * math.sin(damped * since)
            out += swing * (1 - math.exp(-zeta * wn * since) * ring)
    return out


def test_step_pair_settling_overshoot_and_turn_ons(tmp_path):
    values, errors, _ = run_bench(tmp_path, "step_pair", "bench_stub_pair.spice")
    assert not errors, errors

    edges = [(2e-6, 1.1), (3.5e-6, -1.1), (13.5e-6, 1.1), (23.5e-6, -1.1), (25e-6, 1.1)]
    for name, edge, final_at, sign in [("fall2", 3.5e-6, 13.4e-6, -1), ("rise2", 25e-6, 34.9e-6, 1)]:
        final = pair_output(final_at, edges)
        grid = [edge + k * 1e-10 for k in range(1, round((final_at - edge) / 1e-10))]
        error = [pair_output(time, edges) - final for time in grid]
        settled = max(time for time, value in zip(grid, error) if abs(value) > 0.011)
        assert close(values[f"ts_{name}_us"][0], (settled - edge) * 1e6, 0.01), (name, values[f"ts_{name}_us"], settled)
        # 16.3% of 1.1 V for zeta = 0.5
        overshoot = max(sign * value for value in error) * 1e3
        assert 178 < overshoot < 181
        assert close(values[f"overshoot_{name}_mv"][0], overshoot, 0.01), (name, values[f"overshoot_{name}_mv"])

    expected = {"n_rise1": 0, "p_rise1": 1, "n_fall2": 3, "p_fall2": 0, "n_fall1": 1, "p_fall1": 0, "n_rise2": 0, "p_rise2": 2}
    assert {key: values[f"turnons_{key}"] for key in expected} == {key: [count] for key, count in expected.items()}


@pytest.mark.parametrize("source", ["Vstuck a VSS 0.2", "Vstuck a VSS 0"])
def test_step_pair_output_that_never_moves_is_not_settled(tmp_path, source):
    # at 0.2 V OUT never leaves the band of the fall's final value, at 0 V it ends off target
    stub = open(os.path.join(CASES, "bench_stub_pair.spice")).read().replace("Ein a VSS INP VSS 1", source)
    values, errors, _ = run_bench(tmp_path, "step_pair", None, netlist_text=stub)
    assert not errors, errors
    assert values["ts_fall2_us"] == [9.9] and values["ts_rise2_us"] == [9.9]


def test_step_pair_overshoot_reads_zero_without_overshoot(tmp_path):
    # a 1 k series resistor makes the low-pass overdamped (zeta = 5)
    stub = open(os.path.join(CASES, "bench_stub_pair.spice")).read().replace("Rseries a b 100", "Rseries a b 1k")
    values, errors, _ = run_bench(tmp_path, "step_pair", None, netlist_text=stub)
    assert not errors, errors
    assert values["overshoot_fall2_mv"] == [0] and values["overshoot_rise2_mv"] == [0]
    assert 0 < values["ts_fall2_us"][0] < 9 and 0 < values["ts_rise2_us"][0] < 9


def test_ramp_lag_and_turn_ons(tmp_path):
    values, errors, _ = run_bench(tmp_path, "ramp", "bench_stub_ramp.spice")
    assert not errors, errors

    # 1.2 V in 12 us through 1 pF charged at 5 uA/V going up and 10 uA/V going down; after
    # 1 us the lag is within exp(-5) of slope * tau, and the bumps in the first 1 us and in
    # the hold are not read
    slope = 1.2 / 12e-6
    assert close(values["lag_up_mv"][0], slope * 1e-12 / 5e-6 * 1e3, 0.005), values["lag_up_mv"]
    assert close(values["lag_down_mv"][0], slope * 1e-12 / 10e-6 * 1e3, 0.005), values["lag_down_mv"]
    assert values["turnons_n_up"] == [1] and values["turnons_p_up"] == [2]
    assert values["turnons_n_down"] == [3] and values["turnons_p_down"] == [0]


def ringing_pwl(amplitude, stop_us):
    # a triangle of 1 us period through zero at every whole microsecond, so any rest window
    # of whole microseconds averages to zero
    points = ["0 0"]
    for whole in range(stop_us + 1):
        points += [f"{whole + 0.25}u {-amplitude:g}", f"{whole + 0.75}u {amplitude:g}"]
    return "pwl(" + " ".join(points) + ")"


def test_supply_class_b_currents_are_signed_means(tmp_path):
    # 1 uA of ringing in each class-B current averages to 500 nA in absolute value
    ring = ringing_pwl(1e-6, 182)
    stub = open(os.path.join(CASES, "bench_stub_supply.spice")).read()
    stub = stub.replace(".ends column_buffer", f"Iring_n VSS VSSB {ring}\nIring_p VDDB VSS {ring}\n.ends column_buffer")
    values, errors, _ = run_bench(tmp_path, "supply", None, netlist_text=stub, params=["tramp=1u"])
    assert not errors, errors
    assert close(values["classb_n_na"][0], 30, 0.01), values["classb_n_na"]
    assert close(values["classb_p_na"][0], 10 + 20 * 1.35, 0.01), values["classb_p_na"]
    assert close(values["iq_ua"][0], 1 + 1.35 + (10 + 20 * 1.35) / 1000, 0.01)


def test_supply_class_b_current_out_of_vssb_reads_negative(tmp_path):
    # reversed, the nfet current is -30 nA at 0.75 V and -12 nA at 0.15 V and 1.35 V
    stub = open(os.path.join(CASES, "bench_stub_supply.spice")).read().replace("Bn VSS VSSB", "Bn VSSB VSS")
    values, errors, _ = run_bench(tmp_path, "supply", None, netlist_text=stub, params=["tramp=1u"])
    assert not errors, errors
    assert close(values["classb_n_na"][0], -12, 0.01), values["classb_n_na"]


@pytest.mark.parametrize("bench", ["step", "large_step", "step_pair", "ramp", "supply", "rest"])
def test_missing_cell_stops_the_bench(tmp_path, bench):
    values, errors, code = run_bench(tmp_path, bench, None, netlist_text="* no cell here\n")
    assert errors and code != 0
    assert not values, values


@pytest.mark.parametrize("bench", ["large_step", "ramp"])
def test_run_that_stops_short_gives_no_figures(tmp_path, bench):
    # a source that cannot be evaluated after 10 us stops the transient there
    stub = open(os.path.join(CASES, "bench_stub_classb.spice")).read()
    stub = stub.replace(".ends column_buffer", "Bstop blow VSS V = time > 10u ? sqrt(-1) : 0\nRstop blow VSS 1\n.ends column_buffer")
    values, errors, code = run_bench(tmp_path, bench, None, netlist_text=stub)
    assert code != 0 and any(line.startswith("error: the run stopped") for line in errors), errors
    assert not values, values


def ringing_stub():
    # A steep step driven across 10 fF makes the trapezoidal integration ring, so i(Vmeasp)
    # alternates by about 4 uA from one time point to the next after 8 us. The step's own
    # charge is one real pulse of about 50 uA.
    stub = classb_stub("")
    kick = "Bkick kick VSS V = 1 - 1/(1+exp(-(time-8u)/0.05n))\nCring VDDB kick 10f"
    return stub.replace("Rbp bp VDDB 1meg", "Rbp bp VDDB 1meg\n" + kick)


def test_step_does_not_count_numerical_ringing(tmp_path):
    values, errors, _ = run_bench(tmp_path, "step", None, netlist_text=ringing_stub())
    assert not errors, errors
    assert values["turnons_p"] == [3 + 1]
    assert values["turnons_n"] == [2]


def test_ringing_stub_rings_without_the_averaging(tmp_path, monkeypatch):
    # the same count on the raw current sees every sign change of the ringing
    deck = open(os.path.join(ROOT, "benches", "step.sp")).read()
    averaged = "let current = (raw[0,points-2] + raw[1,points-1]) / 2"
    assert averaged in deck
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "step.sp").write_text(deck.replace(averaged, "let current = raw[1,points-1]"))
    monkeypatch.setattr(sys.modules[__name__], "ROOT", str(tmp_path))
    values, errors, _ = run_bench(tmp_path, "step", None, netlist_text=ringing_stub())
    assert not errors, errors
    assert values["turnons_p"][0] > 50


def rest_stub(ring_hi=0, ring_lo=0, slope_hi="1u", slope_lo="0"):
    stub = open(os.path.join(CASES, "bench_stub_rest.spice")).read()
    return stub.replace(".param ring_hi=0 ring_lo=0 slope_hi=1u slope_lo=0",
                        f".param ring_hi={ring_hi} ring_lo={ring_lo} slope_hi={slope_hi} slope_lo={slope_lo}")


@pytest.mark.parametrize("ring_hi, ring_lo, slope_hi, slope_lo, swing, current", [
    # the rise rings more and draws more
    (6, 2, "1u", "0", 12, 2.5 + 1.3),
    # the fall rings more and draws more
    (2, 6, "0", "1u", 12, 2.5 + 1.3),
    # at rest: the swing is only the last of the lag (under 1 uV) and the current the stub's own
    (0, 0, "1u", "0", 0, 2.5 + 1.3),
])
def test_rest_picks_the_larger_edge(tmp_path, ring_hi, ring_lo, slope_hi, slope_lo, swing, current):
    values, errors, _ = run_bench(tmp_path, "rest", None,
                                  netlist_text=rest_stub(ring_hi, ring_lo, slope_hi, slope_lo))
    assert not errors, errors
    # the swing is read on the 10 ns grid of the bench, a little under the peaks of the tank
    assert abs(values["rest_swing_mv"][0] - swing) < 0.15, values["rest_swing_mv"]
    assert close(values["rest_iq_ua"][0], current, 0.01), values["rest_iq_ua"]


def test_rest_reads_a_swing_just_over_the_row(tmp_path):
    # 5.6 mV of amplitude is 11.2 mV peak to peak, past the 11 mV of rest_swing
    values, errors, _ = run_bench(tmp_path, "rest", None, netlist_text=rest_stub(ring_hi=5.6))
    assert not errors, errors
    assert 11.0 < values["rest_swing_mv"][0] < 11.3, values["rest_swing_mv"]


def test_rest_stops_when_the_run_stops_short(tmp_path):
    stub = rest_stub().replace(".ends column_buffer", "Bstop blow VSS V = time > 150u ? sqrt(-1) : 0\nRstop blow VSS 1\n.ends column_buffer")
    values, errors, code = run_bench(tmp_path, "rest", None, netlist_text=stub)
    assert code != 0 and any(line.startswith("error: the run stopped") for line in errors), errors
    assert not values, values
