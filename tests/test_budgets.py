import math

import pytest

from kelsize import budgets


def test_pole_of_one_megohm_and_one_picofarad():
    assert budgets.pole_hz(1e-6, 1e-12) == pytest.approx(159_155, rel=1e-4)


def test_unity_gain_of_one_pole_loop():
    # A1 of 30 with 10 uS into 100 pF gives 30 * 10u / (2 pi 100p)
    assert budgets.unity_gain_hz(30, 10e-6, 100e-12) == pytest.approx(477_465, rel=1e-4)


def two_pole(margin_ratio):
    # unity gain at margin_ratio * tan(50 deg) times the second pole, so 40 deg at a ratio of 1
    second = 1e6
    unity = margin_ratio * math.tan(math.radians(50)) * second
    gain = unity * math.hypot(1, unity / second)
    return lambda f: gain / ((1 + 1j * f) * (1 + 1j * f / second))


def test_phase_margin_just_past_40_degrees():
    assert budgets.crossing(two_pole(0.99), 1e-3, 1e9)[1] > 40
    assert budgets.crossing(two_pole(1.01), 1e-3, 1e9)[1] < 40


def test_gain_of_two_stages():
    assert budgets.gain_db(10, 100) == pytest.approx(60)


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
    lambda: budgets.referred_sigma([(-1e-3, 1e-6, 1e-6)]),
    lambda: budgets.meets(1, 1, "most"),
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


# settling read off a trajectory
def test_settling_time_just_past_the_band_from_either_side():
    times = [0.0, 1.0, 2.0, 3.0]
    assert budgets.settling_time(times, [1.3, 0.2111, 0.2, 0.2], 0.2, 0.011) == pytest.approx(1.0 + 0.0001 / 0.0111)
    assert budgets.settling_time(times, [0.2, 1.3 - 0.0111, 1.3, 1.3], 1.3, 0.011) == pytest.approx(
        1.0 + 0.0001 / 0.0111)
    # an overshoot past the band counts as well, whatever its sense
    assert budgets.settling_time(times, [1.3, 0.2, 0.1889, 0.2], 0.2, 0.011) == pytest.approx(2.0 + 0.0001 / 0.0111)
    assert budgets.settling_time(times, [0.205, 0.2, 0.2, 0.2], 0.2, 0.011) == 0.0


def test_settling_time_of_a_trace_that_never_settles_is_none():
    assert budgets.settling_time([0.0, 1.0, 2.0], [1.3, 0.5, 0.25], 0.2, 0.011) is None


@pytest.mark.parametrize("times, values, band", [([0.0], [0.2], 0.011), ([0.0, 1.0], [0.2], 0.011),
                                                 ([0.0, 1.0], [0.2, 0.2], 0.0)])
def test_settling_time_refuses_garbled_input(times, values, band):
    with pytest.raises(budgets.BudgetError):
        budgets.settling_time(times, values, 0.2, band)


def test_turn_ons_count_each_rise_through_the_threshold():
    assert budgets.turn_ons([0, 1, 2, 3, 4], [0.0, 2e-6, 0.5e-6, 1.01e-6, 0.0], 1e-6) == 2
    assert budgets.turn_ons([0, 1, 2], [0.0, 1e-6, 0.0], 1e-6) == 0
    with pytest.raises(budgets.BudgetError):
        budgets.turn_ons([0, 1], [0.0, float("nan")], 1e-6)
