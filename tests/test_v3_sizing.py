import json
import math
from pathlib import Path

import pytest

from kelsize import cli, sizing, v3_sizing
from kelsize.budgets import BudgetError
from kelsize.buffer_model import ModelError, Point
from kelsize.spec import SpecError
from kelsize.v3_model import turn_ons
from kelsize.v3_sizing import GAIN, Budget, better, covers, load, load_pending, shortfall, unmet, worst

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "column_buffer.toml"

COLD = Point("ss", -10.0, 1.35)
HOT = Point("ff", 85.0, 1.65)
CURRENT = Budget("quiescent_current", "iq_ua", "max", 6.0, "uA", "supply current", row="quiescent_current",
                 at={"tramp": ["1u", "1m"], "vdd": [1.35, 1.5, 1.65], "temp": [-10, 27, 85]})
SPEED = Budget("ugb_min", "ugb_settle_khz", "min", 200.0, "kHz", "least unity-gain frequency")


# shortfall
@pytest.mark.parametrize("budget, value, short", [
    (CURRENT, 5.99, False),
    (CURRENT, 6.0, False),
    (CURRENT, 6.01, True),
    (SPEED, 200.1, False),
    (SPEED, 200.0, False),
    (SPEED, 199.9, True),
], ids=["max_inside", "max_at", "max_past", "min_inside", "min_at", "min_past"])
def test_shortfall_starts_just_past_the_limit(budget, value, short):
    assert (shortfall(value, budget) > 0) == short


def test_shortfall_grows_with_the_miss():
    assert shortfall(6.6, CURRENT) == pytest.approx(math.log(1.1))
    assert shortfall(150.0, SPEED) == pytest.approx(0.25)


@pytest.mark.parametrize("budget", [CURRENT, SPEED], ids=["max", "min"])
def test_shortfall_refuses_nan(budget):
    with pytest.raises((SpecError, BudgetError, ValueError)):
        shortfall(math.nan, budget)


# worst and covers
def figures(*pairs, name="iq_ua"):
    return {point: {name: value} for point, value in pairs}


@pytest.mark.parametrize("pairs, budget, expected", [
    (((COLD, 5.0), (HOT, 5.5)), CURRENT, (HOT, 5.5)),
    (((HOT, 5.5), (COLD, 5.0)), CURRENT, (HOT, 5.5)),
    (((COLD, 5.0), (HOT, 5.5)), Budget("floor", "iq_ua", "min", 1.0, "uA", ""), (COLD, 5.0)),
    (((HOT, 5.5), (COLD, 5.0)), Budget("floor", "iq_ua", "min", 1.0, "uA", ""), (COLD, 5.0)),
    (((COLD, 5.0), (HOT, 5.0)), CURRENT, (COLD, 5.0)),
    (((HOT, 5.0), (COLD, 5.0)), CURRENT, (HOT, 5.0)),
], ids=["max", "max_reversed", "min", "min_reversed", "tie", "tie_reversed"])
def test_worst_picks_by_sense(pairs, budget, expected):
    assert worst(figures(*pairs), budget)[:2] == expected


def test_worst_counts_the_misses():
    assert worst(figures((COLD, 6.5), (HOT, 5.0)), CURRENT) == (COLD, 6.5, 1, 2)


def test_worst_of_a_figure_no_point_has_is_none():
    assert worst(figures((COLD, 5.0), name="pm_deg"), CURRENT) is None


def test_worst_refuses_a_garbled_value():
    with pytest.raises(BudgetError):
        worst(figures((COLD, math.nan), (HOT, 5.0)), CURRENT)


@pytest.mark.parametrize("point, kept", [
    (COLD, True),
    (Point("ss", -10.0, 1.2), False),
    (Point("ss", 0.0, 1.35), False),
], ids=["inside", "other_supply", "other_temperature"])
def test_covers_only_the_points_of_at(point, kept):
    assert covers(CURRENT, point) == kept


def test_worst_ignores_an_uncovered_point():
    assert worst(figures((COLD, 5.0), (Point("ff", 125.0, 1.65), 9.0)), CURRENT)[:2] == (COLD, 5.0)


# acceptance rule of the search
def scored(current=5.0, values=None, **parts):
    return {**parts, "_current": current, "_values": values or {}}


def test_met_budget_may_not_become_missed():
    old = scored(headroom=0.0, overdrive=0.5)
    new = scored(headroom=0.01, overdrive=0.1)
    assert not better(new, old)


def test_no_budget_may_worsen():
    old = scored(phase_margin=0.1, overdrive=0.5)
    new = scored(phase_margin=0.2, overdrive=0.0)
    assert not better(new, old)


def test_worsening_within_tolerance_may_move():
    old = scored(phase_margin=0.1, overdrive=0.5)
    new = scored(phase_margin=0.104, overdrive=0.0)
    assert better(new, old)


@pytest.mark.parametrize("settled, accepted", [(4.0, False), (2.5, True)], ids=["within_band", "past_band"])
def test_a_gain_the_model_cannot_resolve_does_not_count(settled, accepted):
    # 5 us to 4 us is inside the factor of 1.8 of the settling predictions, 5 us to 2.5 us is not
    old = scored(values={"settling_rise": 5.0}, settling_rise=math.log(5.0 / 1.5))
    new = scored(values={"settling_rise": settled}, settling_rise=math.log(settled / 1.5))
    assert better(new, old) == accepted


@pytest.mark.parametrize("step, current, accepted", [
    (GAIN / 2, 5.0, False),
    (GAIN / 2, 4.4, True),
    (GAIN / 2, 4.99, False),
    (2 * GAIN, 5.0, True),
], ids=["small_gain", "small_gain_less_current", "small_gain_current_within_gain", "gain_past"])
def test_small_gain_needs_less_current(step, current, accepted):
    old = scored(overdrive=0.2)
    new = scored(current, overdrive=0.2 - step)
    assert better(new, old) == accepted


def test_better_holds_in_one_order_only():
    first = scored(4.0, overdrive=0.1, headroom=0.0)
    second = scored(5.0, overdrive=0.3, headroom=0.0)
    assert better(first, second)
    assert not better(second, first)


# specification
def edited(tmp_path, edit):
    path = tmp_path / "column_buffer.toml"
    path.write_text(edit(SPEC.read_text()))
    return path


def swap(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    return edit


def test_real_specification_loads(monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = load(SPEC)
    assert spec.targets.step == (0.2, 1.3)
    assert spec.free["tail_units"] == (5, 6, 7, 8)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text + '\n[devices]\nM1 = {model = "nfet_01v8_lvt", w = 1, l = 1}\n', r"gives no \[devices\]"),
    (lambda text: text[:text.index("[free]")], "missing key 'free'"),
    (swap("[targets]\n", "[targets]\nspeed = 3\n"), "unknown key 'speed'"),
    (swap("band_mv = 11\n", ""), "missing key 'band_mv'"),
    (swap("band_mv = 11", 'band_mv = "11 mV"'), "band_mv = '11 mV' is not a number"),
    (swap("step = [0.2, 1.3]", "step = [1.3, 0.2]"), "step must rise"),
    (swap("step = [0.2, 1.3]", "step = [0.2, 0.2]"), "step must rise"),
    (swap("turn_ons = 1", "turn_ons = 0"), "turn_ons = 0 must be a whole number"),
    (swap("phase_margin = 5}", "phase_margin = -5}"), "margins.phase_margin = -5 must not be negative"),
    (swap("unit_l_p = [2, 3, 4]", "unit_l_p = [4]"), "unit_l_p must list at least two values"),
    (swap("tail_units = [5, 6, 7, 8]", "tail_units = [5, 6, 6, 8]"), "tail_units repeats a value"),
    (swap("tail_units = [5, 6, 7, 8]", "tail_units = [5, 6.5]"), "6.5 is not a whole number"),
    (swap("unit_l_p = [2, 3, 4]", 'unit_l_p = [2, "3"]'), "is not a number"),
    (lambda text: text + "speed = [1, 2]\n", "'speed' is not a design variable"),
    (swap("band_mv = 11", "band_mv = = 11"), r"specification \S+column_buffer.toml: "),
], ids=["devices", "no_free", "unknown_target", "missing_target", "text_number", "falling_step", "flat_step",
        "no_turn_ons", "negative_margin", "one_value", "repeated_value", "fractional_count", "text_value",
        "unknown_free", "garbled"])
def test_bad_specification_is_refused(tmp_path, monkeypatch, edit, message):
    path = edited(tmp_path, edit)
    monkeypatch.chdir(ROOT)
    with pytest.raises(SpecError, match=message):
        load(path)


def test_zero_margin_is_taken(tmp_path, monkeypatch):
    path = edited(tmp_path, swap("phase_margin = 5}", "phase_margin = 0}"))
    monkeypatch.chdir(ROOT)
    assert load(path).targets.margins["phase_margin"] == 0.0


def test_missing_specification_is_refused(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SpecError, match="specs/absent.toml not found"):
        load("specs/absent.toml")


# pending list
PENDING = """\
# open items
kelsize:v3_budget:ugb_min      predicted 57.6 kHz against 200 kHz
kelsize:sizing                 the search is partly built
column_buffer:spec:tracking    45.4 mV at fs, 85 C, 1.35 V
"""


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    assert load_pending(path) == {"ugb_min": "predicted 57.6 kHz against 200 kHz"}


@pytest.mark.parametrize("row", ["kelsize:v3_budget:ugb_min", "kelsize:v3_budget:ugb_min    "],
                         ids=["bare", "trailing_blanks"])
def test_pending_row_without_reason_is_refused(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(PENDING + row + "\n")
    with pytest.raises(SpecError, match="line 5: kelsize:v3_budget:ugb_min gives no reason"):
        load_pending(path)


def test_missing_pending_list_is_refused(tmp_path):
    with pytest.raises(SpecError, match="pending list"):
        load_pending(tmp_path / "absent")


# unmet budgets
def row(budget, point, value):
    return dict(budget=budget, point=point, value=value, misses=1, count=45,
                meets=value >= budget.limit if budget.sense == "min" else value <= budget.limit)


def test_pending_miss_gives_its_text():
    rows = {"ugb_min": row(SPEED, COLD, 57.6), "quiescent_current": row(CURRENT, HOT, 5.5)}
    assert unmet(rows, {"ugb_min": "reason"}) == \
        {"ugb_min": "best 57.6 kHz at ss, -10 C, 1.35 V against >= 200 kHz"}


def test_miss_off_the_pending_list_stops_the_sizing():
    with pytest.raises(SpecError) as error:
        unmet({"ugb_min": row(SPEED, COLD, 57.6)}, {"phase_margin": "reason"})
    message = str(error.value)
    assert "\n" not in message
    for part in ("ugb_min", "ss, -10 C, 1.35 V", "57.6"):
        assert part in message


# whole sizing through the command line
KEYS = ("iq_ua", "ugb_settle_khz", "pm_deg", "gain_db", "ts_rise_us", "ts_fall_us", "sr_rise_vus", "sr_fall_vus",
        "offset_sigma_mv")


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    out = tmp_path_factory.mktemp("sized")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        status = cli.main(["size", "specs/column_buffer.toml", "--out", str(out), "-j", "2"])
    return status, out


def test_size_writes_every_file(sized):
    status, out = sized
    assert status == 0
    for name in ("column_buffer.spice", "sizes.json", "predictions.json", "sizing.md"):
        assert (out / name).is_file(), name


def test_predictions_cover_every_point(sized):
    points = json.loads((sized[1] / "predictions.json").read_text())["points"]
    assert len(points) == 45
    for point in points:
        for key in KEYS:
            assert isinstance(point[key], (int, float)), (point["corner"], point["temp"], point["vdd"], key)


def test_size_refuses_no_workers(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as exit_status:
        cli.main(["size", "specs/column_buffer.toml", "--out", str(tmp_path), "-j", "0"])
    assert exit_status.value.code == 2


# class-B turn-ons
def trace(*microamps):
    return list(range(len(microamps))), [value * 1e-6 for value in microamps]


@pytest.mark.parametrize("microamps, count", [
    ((0, 1, 1.5, 1, 0), 0),
    ((0, 2, 0), 0),
    ((0, 2.01, 0), 1),
    ((0, 3, 1, 3, 0), 1),
    ((0, 3, 0.5, 3, 0), 1),
    ((0, 3, 0.49, 3, 0), 2),
    ((0, 3, 0.4, 3, 0), 2),
], ids=["low_pulse", "at_upper", "past_upper", "shallow_dip", "dip_at_lower", "dip_past_lower", "deep_dip"])
def test_turn_ons_keep_hysteresis(microamps, count):
    assert turn_ons(*trace(*microamps)) == count


def test_turn_ons_refuse_nan():
    times, currents = trace(0, 3, 0.4, 3, 0)
    currents[2] = math.nan
    with pytest.raises((ValueError, ModelError)):
        turn_ons(times, currents)


def test_turn_ons_refuse_an_empty_trace():
    with pytest.raises((ValueError, ModelError)):
        turn_ons([], [])


def test_turn_ons_refuse_times_of_another_length():
    times, currents = trace(0, 3, 0)
    with pytest.raises(ModelError):
        turn_ons(times[:2], currents)


# the search with figures of our own in place of the model
class Figures:
    """Stands in for the evaluator: the figures of a candidate follow its tail units."""

    def __init__(self, figures, broken=()):
        self.figures, self.broken, self.calls = figures, broken, 0

    def __call__(self, candidates, points, full):
        return self.batch([(candidates, points, full)])[0]

    def batch(self, requests):
        answers = []
        for candidates, points, _ in requests:
            found = {}
            for index, sizes in enumerate(candidates):
                self.calls += 1
                tail = sum(1 for entry in sizes["devices"] if entry["device"] == "MB5")
                if tail in self.broken:
                    found[index] = f"{points[0]}: no balance with {tail} units"
                else:
                    found[index] = {point: self.figures(tail) for point in points}
            answers.append(found)
        return answers


@pytest.fixture()
def searched(monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = load(ROOT / "specs" / "column_buffer.toml")
    spec.free = {"tail_units": (5, 6, 7)}
    corners, limits = sizing.load_limits(spec.targets.limits)
    every = sizing.points(corners, limits)
    table = v3_sizing.budget_table(spec.targets, limits)

    def run(figures, broken=()):
        return v3_sizing.search(spec, table, every, Figures(figures, broken), lambda text: None)

    return run


def test_search_takes_a_value_that_helps_and_hurts_nothing(searched):
    design, results, history = searched(lambda tail: {"iq_ua": 4.0 + 0.1 * tail, "overdrive_v": 0.02 * tail})
    assert design["tail_units"] == 7
    assert history[0]["design"]["tail_units"] == 6
    assert len(results) == 45


def test_search_ignores_a_gain_inside_the_model_resolution(searched):
    # 180 kHz to 210 kHz is a factor of 1.17, inside the 1.6 that the model resolves
    design, _, _ = searched(lambda tail: {"iq_ua": 4.0, "ugb_settle_khz": 30.0 * tail})
    assert design["tail_units"] == 6


def test_search_keeps_the_start_when_a_met_budget_would_miss(searched):
    design, _, _ = searched(lambda tail: {"iq_ua": 5.3 + 0.2 * (tail - 6), "ugb_settle_khz": 30.0 * tail})
    assert design["tail_units"] == 6


def test_search_skips_a_value_it_cannot_evaluate(searched):
    design, _, _ = searched(lambda tail: {"iq_ua": 4.0, "ugb_settle_khz": 30.0 * tail}, broken=(7,))
    assert design["tail_units"] == 6


def test_search_fails_when_the_start_cannot_be_evaluated(searched):
    with pytest.raises(SpecError, match="start of the search"):
        searched(lambda tail: {"iq_ua": 4.0}, broken=(6,))
