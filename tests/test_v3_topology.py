import math
from pathlib import Path

import pytest

from kelsize import spec
from kelsize.spec import SpecError
from kelsize.v3_sizing import START
from kelsize.v3_topology import devices, gate_area

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "specs" / "column_buffer_v3_hand.toml"


def shape(device):
    return device.model, device.w, device.l, device.count, device.group


def changed(**values):
    return {**START, **values}


# rev F by hand
def test_start_reproduces_every_hand_device(monkeypatch):
    monkeypatch.chdir(ROOT)
    hand = spec.load(HAND).devices
    table = devices(START)
    assert {name: shape(device) for name, device in table.items()} == \
        {name: shape(device) for name, device in hand.items()}


def test_gate_area_of_rev_f():
    assert gate_area(devices(START)) == pytest.approx(940.56, abs=1e-9)


# bad design variables
def without(name):
    design = dict(START)
    del design[name]
    return design


@pytest.mark.parametrize("design, message", [
    (without("tail_units"), "tail_units is not given"),
    (changed(speed=1), "speed is not a design variable"),
    (changed(tail_units="6"), "tail_units = '6' is not a number"),
    (changed(unit_l_p="4"), "unit_l_p = '4' is not a number"),
    (changed(unit_l_n=math.nan), "unit_l_n = nan is not a number"),
    (changed(mn1_count=True), "mn1_count = True is not a number"),
    (changed(tail_units=6.5), "tail_units = 6.5 must be a whole number"),
    (changed(tail_units=0), "tail_units = 0 must be a whole number"),
    (changed(unit_l_p=0), "unit_l_p = 0 must be positive"),
    (changed(pair_n_w=-6), "pair_n_w = -6 must be positive"),
    (changed(comparator_units=3), "comparator_units must be fewer than rest_units"),
    (changed(comparator_units=4), "comparator_units must be fewer than rest_units"),
    (changed(fold_units=3), "fold_units must exceed half the tail"),
    (changed(fold_units=3, tail_units=7), "fold_units must exceed half the tail"),
], ids=["missing", "unknown", "text_count", "text_length", "nan", "bool", "fractional_count", "zero_count",
        "zero_length", "negative_width", "comparator_equal", "comparator_over", "fold_half", "fold_under"])
def test_bad_design_is_refused(design, message):
    with pytest.raises(SpecError, match=message):
        devices(design)


# just inside the two ratio rules
@pytest.mark.parametrize("design", [
    changed(comparator_units=2, rest_units=3),
    changed(fold_units=3, tail_units=5),
    changed(fold_units=4, tail_units=7),
], ids=["comparator_one_under", "fold_over_half", "fold_over_half_odd"])
def test_design_just_inside_the_rules_builds(design):
    assert len(devices(design)) == len(devices(START))


def test_whole_float_count_is_taken():
    assert devices(changed(tail_units=6.0))["MB5"].count == 6


def test_tail_units_changes_only_the_count_of_mb5():
    before, after = devices(START), devices(changed(tail_units=7))
    assert {name for name in before if before[name] != after[name]} == {"MB5"}
    assert after["MB5"].count == 7
    assert shape(after["MB5"])[:3] == shape(before["MB5"])[:3]
