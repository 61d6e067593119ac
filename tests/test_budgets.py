import math

import pytest

from kelsize import budgets


def test_pole_of_one_megohm_and_one_picofarad():
    assert budgets.pole_hz(1e-6, 1e-12) == pytest.approx(159_155, rel=1e-4)


def test_unity_gain_of_one_pole_loop():
    # A1 of 30 with 10 uS into 100 pF gives 30 * 10u / (2 pi 100p)
    assert budgets.unity_gain_hz(30, 10e-6, 100e-12) == pytest.approx(477_465, rel=1e-4)


def test_loop_response_far_from_its_poles_is_the_gain_bandwidth():
    ugb, pm = budgets.loop_response(100e3, [1e9], doublets=[1e9])
    assert ugb == pytest.approx(100e3, rel=1e-3)
    assert pm == pytest.approx(90, abs=0.1)


def test_second_pole_at_unity_gain_leaves_45_degrees():
    # |T| = gbw / f / sqrt(1 + (f/p)^2) = 1 at f = p when gbw = sqrt(2) p
    ugb, pm = budgets.loop_response(math.sqrt(2) * 1e6, [1e6])
    assert ugb == pytest.approx(1e6, rel=1e-4)
    assert pm == pytest.approx(45, abs=1e-3)


def test_phase_margin_just_past_40_degrees():
    # 90 - atan(ratio): a ratio of tan(50 deg) is 40 deg, a hair more misses
    assert budgets.phase_margin(math.tan(math.radians(50)) * 0.999, [1.0]) > 40
    assert budgets.phase_margin(math.tan(math.radians(50)) * 1.001, [1.0]) < 40


def test_doublet_costs_less_than_a_pole():
    pole = budgets.phase_margin(1e6, [1e6])
    doublet = budgets.phase_margin(1e6, [], doublets=[1e6])
    assert pole == pytest.approx(45)
    assert doublet == pytest.approx(90 - 45 + math.degrees(math.atan(0.5)))


def test_gain_of_two_stages():
    assert budgets.gain_db(10, 100) == pytest.approx(60)


def test_slew_of_one_volt_into_100_pf_at_100_ua():
    assert budgets.slew_time(1.0, 100e-6, 100e-12) == pytest.approx(1e-6)


def test_linear_settling_by_hand():
    # e-folds from 110 mV to 11 mV: ln(10) / (2 pi 1 MHz) = 366 ns
    assert budgets.linear_settling(0.11, 0.011, 1e6) == pytest.approx(366.5e-9, rel=1e-3)
    assert budgets.linear_settling(0.010, 0.011, 1e6) == 0.0


def test_edge_adds_its_parts():
    edge = budgets.edge_settling(step=1.1, band=0.011, dead_zone=0.03, slew_current=110e-6, load=100e-12,
                                 gate_capacitance=20e-15, gate_swing=0.5, gate_current=100e-9, unity_gain=1e6)
    assert edge.turn_on == pytest.approx(100e-9)
    assert edge.slew == pytest.approx(1.07 * 100e-12 / 110e-6)
    assert edge.linear == pytest.approx(math.log(0.03 / 0.011) / (2 * math.pi * 1e6))
    assert edge.total == pytest.approx(edge.turn_on + edge.slew + edge.linear)


def test_pelgrom_and_referred_sigma_by_hand():
    # 5.456 mV um over sqrt(4 um2) is 2.728 mV; a mirror at twice the input gm counts twice
    sigma = budgets.pelgrom_sigma(5.456e-3, 2, 2)
    assert sigma == pytest.approx(2.728e-3)
    assert budgets.pelgrom_sigma(5.456e-3, 1, 2, count=2) == pytest.approx(sigma)
    total = budgets.referred_sigma([(1e-3, 1e-6, 1e-6), (1e-3, 2e-6, 1e-6)])
    assert total == pytest.approx(math.sqrt(5) * 1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_in_both_orders(order):
    values = {"a": 1.0, "b": 2.0}
    ordered = {key: values[key] for key in order}
    assert budgets.worst(ordered, "max") == ("b", 2.0)
    assert budgets.worst(ordered, "min") == ("a", 1.0)


def test_meets_just_past_each_limit():
    assert budgets.meets(6.0, 6.0, "max")
    assert not budgets.meets(6.001, 6.0, "max")
    assert budgets.meets(40.0, 40.0, "min")
    assert not budgets.meets(39.999, 40.0, "min")


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": "1"}, {"a": True}])
def test_worst_refuses_what_is_no_figure(values):
    with pytest.raises(budgets.BudgetError):
        budgets.worst(values, "max")


@pytest.mark.parametrize("call", [
    lambda: budgets.pole_hz(0, 1e-12),
    lambda: budgets.pole_hz(1e-6, -1e-12),
    lambda: budgets.unity_gain_hz(float("inf"), 1e-6, 1e-12),
    lambda: budgets.slew_time(1.0, 0, 1e-12),
    lambda: budgets.linear_settling(0.1, 0.0, 1e6),
    lambda: budgets.referred_sigma([(-1e-3, 1e-6, 1e-6)]),
    lambda: budgets.meets(1, 1, "most"),
    lambda: budgets.loop_response(1e6, [0.0]),
])
def test_garbled_input_fails(call):
    with pytest.raises(budgets.BudgetError):
        call()


def test_crossing_of_one_pole_loop():
    # A0 = 1000 with a pole at 1 kHz crosses near 1 MHz with 90 degrees
    ugb, pm = budgets.crossing(lambda f: 1000 / (1 + 1j * f / 1e3), 1.0, 1e8)
    assert ugb == pytest.approx(1e6, rel=1e-3)
    assert pm == pytest.approx(90.06, abs=0.05)


def test_crossing_of_two_pole_loop_by_hand():
    # second pole at the unity-gain frequency of the first: |T| = 1 at f = p2 when A0 p1 = sqrt(2) p2
    p1, p2 = 10.0, 1e6
    ugb, pm = budgets.crossing(lambda f: math.sqrt(2) * 1e5 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)), 0.01, 1e9)
    assert ugb == pytest.approx(1e6, rel=2e-3)
    assert pm == pytest.approx(45, abs=0.1)


def test_crossing_three_poles_goes_past_180_degrees_of_phase():
    # three poles at 10 kHz under a gain of 100: the phase passes -180 deg before unity gain
    ugb, pm = budgets.crossing(lambda f: 100 / (1 + 1j * f / 1e4) ** 3, 1.0, 1e8)
    assert pm < 0


@pytest.mark.parametrize("transfer", [
    lambda f: -10 / (1 + 1j * f),
    lambda f: 0.5 / (1 + 1j * f),
    lambda f: 1e9 + 0j,
    lambda f: float("nan"),
])
def test_crossing_refuses_what_has_no_crossing(transfer):
    with pytest.raises(budgets.BudgetError):
        budgets.crossing(transfer, 1.0, 1e6)


def test_comparator_turn_off_by_hand():
    # 50 fF moved by 66 mV, with 2.5 uA/V of pull-back per volt of overshoot at 2 V/us:
    # sqrt(2 * 50f * 0.066 / (2.5u * 2e6)) = 36.3 ns, so about 73 mV of overshoot
    t_off = budgets.comparator_turn_off(50e-15, 0.066, 2.5e-6, 2e6)
    assert t_off == pytest.approx(36.33e-9, rel=1e-3)
    assert t_off * 2e6 == pytest.approx(0.0727, rel=1e-3)
    # four times the node capacitance doubles the time
    assert budgets.comparator_turn_off(200e-15, 0.066, 2.5e-6, 2e6) == pytest.approx(2 * t_off)


def test_comparator_turn_off_refuses_no_pull_back():
    with pytest.raises(budgets.BudgetError):
        budgets.comparator_turn_off(50e-15, 0.066, 0.0, 2e6)
