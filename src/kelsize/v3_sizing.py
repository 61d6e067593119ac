"""Sizing of the v3 column buffer from targets: its budgets at every point, and a search of its
free design variables.

The specification names targets and the values each free variable may take; every other size
follows from the topology (kelsize.v3_topology). The search starts from the topology's own
values, tries each free variable at each of its values at the probe points (the worst point of
every budget so far), keeps the value with the least shortfall, and checks the choice at every
point before it is accepted.
"""

import json
import math
import os
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from kelsize import budgets, netlist, sizing, v3_topology
from kelsize.buffer_model import ModelError, Point
from kelsize.spec import Device, Spec, SpecError, _core_rules, kit_path, kit_subckts
from kelsize.v3_model import V3Buffer, thermal_voltage

TOP_KEYS = ("cell", "kit", "template", "ports", "targets", "free")
TARGET_KEYS = {"limits", "tables", "routing", "pending", "step", "band_mv", "settling_load_pf", "loop_levels",
               "supply_levels", "offset_levels", "loaded_current_ua", "offset_sigmas", "systematic_offset_mv",
               "ugb_min_khz", "pole_ratio", "slow_ratio", "overdrive_v", "headroom_ut", "delta_sigmas",
               "settling_aim_us", "turn_ons", "gate_area_um2", "rail_excess"}
OPTIONAL_KEYS = {"margins"}
PENDING_PREFIX = "kelsize:v3_budget:"
# moves of one variable at a time, each the best of a batch of every single change
MAX_MOVES = 8
# least gain of the total shortfall, and relative change of the current, that counts
GAIN = 0.1
# shortfall changes that the model cannot resolve: the bands of tests/test_v3_predictions.py, in
# which the model holds each figure against the schematic (a factor of 1.8 on settling, 1.6 on
# the unity-gain frequency and the offset, 12 deg of phase margin, 5 dB of gain, 25% of current)
RESOLUTION = {"settling_rise": ("ratio", 1.8), "settling_fall": ("ratio", 1.8), "ugb_min": ("ratio", 1.6),
              "tracking_mc": ("ratio", 1.6), "phase_margin": ("difference", 12.0),
              "phase_margin_loaded": ("difference", 12.0), "dc_loop_gain": ("difference", 5.0),
              "quiescent_current": ("ratio", 1.25), "turn_ons": ("difference", 1.0)}


def resolved(name, old, new):
    """Whether a budget's worst figure moved by more than the model resolves."""
    if name not in RESOLUTION:
        return True
    if old is None or new is None:
        return False
    kind, amount = RESOLUTION[name]
    if kind == "difference":
        return abs(new - old) >= amount
    if old <= 0 or new <= 0:
        return old != new
    return max(new / old, old / new) >= amount

# the topology's own values, which are also the start of the search (rev F of doc/v3.rst)
START = dict(unit_l_p=4, unit_l_n=8, tail_units=6, rest_units=3, comparator_units=2, fold_units=4,
             pair_n_w=6, pair_n_l=2.5, pair_n_count=2, pair_p_w=10, pair_p_l=2, pair_p_count=5,
             mp1_w=1, mp1_l=2, mp1_count=2, mn2_w=2, mn2_l=0.5, mn2_count=2, load_p_l=8, load_n_l=2,
             integrator_w=10, mn1_count=5, mp2_count=4)


@dataclass
class Budget:
    name: str
    figure: str
    sense: str
    limit: float
    unit: str
    about: str
    row: str = None
    at: dict = field(default_factory=dict)


@dataclass
class Targets:
    limits: Path
    tables: Path
    routing: dict
    pending: Path
    step: tuple
    band: float
    settling_load: float
    loop_levels: tuple
    supply_levels: tuple
    offset_levels: tuple
    loaded_current: float
    offset_sigmas: float
    systematic_offset: float
    ugb_min: float
    pole_ratio: float
    slow_ratio: float
    overdrive: float
    headroom_ut: float
    delta_sigmas: float
    settling_aim: float
    turn_ons: int
    gate_area: float
    rail_excess: float
    margins: dict


@dataclass
class V3Spec:
    path: Path
    cell: str
    kit: str
    template: Path
    ports: list
    targets: Targets
    free: dict


def _number(value, where, positive=True):
    return sizing._number(value, where, positive)


def _numbers(value, where, count=None):
    return sizing._numbers(value, where, count)


def is_v3(path):
    """Whether a specification sizes the v3 block from targets (it has a [free] table)."""
    try:
        with open(path, "rb") as handle:
            return "free" in tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError):
        return False


def load(path):
    path = Path(path)
    data = sizing._read(path, "specification")
    for key in TOP_KEYS:
        if key not in data:
            raise SpecError(f"{path}: missing key '{key}'")
    if "devices" in data:
        raise SpecError(f"{path}: a specification sized from targets gives no [devices]; the topology sizes them")
    for key in ("cell", "kit", "template"):
        if not isinstance(data[key], str) or not data[key]:
            raise SpecError(f"{path}: '{key}' must be a non-empty string")
    ports = data["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(item, str) for item in ports):
        raise SpecError(f"{path}: 'ports' must be a list of names")
    template = Path(data["template"])
    if not template.is_file():
        raise SpecError(f"{path}: template {template} not found")
    kit_path(data["kit"])
    return V3Spec(path=path, cell=data["cell"], kit=data["kit"], template=template, ports=list(ports),
                  targets=load_targets(data["targets"], f"{path}: targets"), free=load_free(data["free"], path))


def load_targets(table, where):
    if not isinstance(table, dict):
        raise SpecError(f"{where} must be a table")
    unknown = sorted(set(table) - TARGET_KEYS - OPTIONAL_KEYS)
    if unknown:
        raise SpecError(f"{where}: unknown key '{unknown[0]}'")
    missing = sorted(TARGET_KEYS - set(table))
    if missing:
        raise SpecError(f"{where}: missing key '{missing[0]}'")
    for key in ("limits", "tables", "routing", "pending"):
        if not isinstance(table[key], str) or not table[key]:
            raise SpecError(f"{where}.{key} must be a path")
    step = _numbers(table["step"], f"{where}.step", 2)
    if not step[0] < step[1]:
        raise SpecError(f"{where}.step must rise, low level first")
    turn_ons = table["turn_ons"]
    if isinstance(turn_ons, bool) or not isinstance(turn_ons, int) or turn_ons < 1:
        raise SpecError(f"{where}.turn_ons = {turn_ons!r} must be a whole number of at least 1")
    margins = table.get("margins", {})
    if not isinstance(margins, dict):
        raise SpecError(f"{where}.margins must be a table of budget = margin")
    for name, value in margins.items():
        _number(value, f"{where}.margins.{name}", positive=False)
        if value < 0:
            raise SpecError(f"{where}.margins.{name} = {value!r} must not be negative")
    return Targets(
        limits=Path(table["limits"]), tables=Path(table["tables"]),
        routing=sizing.load_routing(Path(table["routing"])), pending=Path(table["pending"]),
        step=step, band=_number(table["band_mv"], f"{where}.band_mv") * 1e-3,
        settling_load=_number(table["settling_load_pf"], f"{where}.settling_load_pf") * 1e-12,
        loop_levels=_numbers(table["loop_levels"], f"{where}.loop_levels"),
        supply_levels=_numbers(table["supply_levels"], f"{where}.supply_levels"),
        offset_levels=_numbers(table["offset_levels"], f"{where}.offset_levels"),
        loaded_current=_number(table["loaded_current_ua"], f"{where}.loaded_current_ua") * 1e-6,
        offset_sigmas=_number(table["offset_sigmas"], f"{where}.offset_sigmas"),
        systematic_offset=_number(table["systematic_offset_mv"], f"{where}.systematic_offset_mv", False) * 1e-3,
        ugb_min=_number(table["ugb_min_khz"], f"{where}.ugb_min_khz") * 1e3,
        pole_ratio=_number(table["pole_ratio"], f"{where}.pole_ratio"),
        slow_ratio=_number(table["slow_ratio"], f"{where}.slow_ratio"),
        overdrive=_number(table["overdrive_v"], f"{where}.overdrive_v"),
        headroom_ut=_number(table["headroom_ut"], f"{where}.headroom_ut"),
        delta_sigmas=_number(table["delta_sigmas"], f"{where}.delta_sigmas"),
        settling_aim=_number(table["settling_aim_us"], f"{where}.settling_aim_us") * 1e-6,
        turn_ons=turn_ons, gate_area=_number(table["gate_area_um2"], f"{where}.gate_area_um2"),
        rail_excess=_number(table["rail_excess"], f"{where}.rail_excess"),
        margins={name: float(value) for name, value in margins.items()})


def load_free(table, path):
    where = f"{path}: free"
    if not isinstance(table, dict) or not table:
        raise SpecError(f"{where} must name at least one free design variable")
    free = {}
    for name, values in table.items():
        if name not in v3_topology.VARIABLES:
            raise SpecError(f"{where}: '{name}' is not a design variable of the v3 column buffer")
        if not isinstance(values, list) or len(values) < 2:
            raise SpecError(f"{where}.{name} must list at least two values")
        kind = v3_topology.VARIABLES[name]
        checked = []
        for value in values:
            if kind is int:
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise SpecError(f"{where}.{name}: {value!r} is not a whole number of at least 1")
            else:
                _number(value, f"{where}.{name}")
            checked.append(kind(value))
        if len(set(checked)) != len(checked):
            raise SpecError(f"{where}.{name} repeats a value")
        free[name] = tuple(sorted(checked))
    return free


def load_pending(path):
    """Budgets that stand on the pending list, as {budget: reason}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise SpecError(f"pending list {path}: {exc.strerror or exc}")
    rows = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        if key.startswith(PENDING_PREFIX):
            if not reason.strip():
                raise SpecError(f"pending list {path}, line {number}: {key} gives no reason")
            rows[key[len(PENDING_PREFIX):]] = reason.strip()
    return rows


# budgets
def budget_table(targets, limits):
    """Every budget, with the locked row it stands for where there is one."""
    locked = {name: limits[name] for name in limits}

    def row(name, figure, about, margin_name=None):
        limit = locked[name]
        margin = targets.margins.get(margin_name or name, 0.0)
        value = limit.value - margin if limit.sense == "max" else limit.value + margin
        return Budget(name, figure, limit.sense, value, limit.unit, about, row=name, at=limit.at)

    rail_percent = targets.rail_excess * 100
    return [
        row("quiescent_current", "iq_ua", "largest I(VDD) + I(VDDB) over the supply levels"),
        Budget("ugb_min", "ugb_settle_khz", "min", targets.ugb_min / 1e3, "kHz",
               "least unity-gain frequency at the settling load over the loop levels"),
        Budget("node1_pole", "pole_ratio", "min", targets.pole_ratio, "x",
               "node-1 pole over the unity-gain frequency at the lightest load, least over the levels"),
        row("phase_margin", "pm_deg", "least phase margin over loads and levels"),
        Budget("phase_margin_loaded", "pm_loaded_deg", "min", 40.0, "deg",
               "least phase margin at the lightest load with the loaded current sourced or sunk"),
        row("dc_loop_gain", "gain_db", "least loop gain at 1 mHz over the loop levels"),
        Budget("slow_crossover", "slow_ratio", "min", targets.slow_ratio, "x",
               "least unity-gain frequency over the slow path's crossover"),
        row("tracking_mc", "tracking_mv", "systematic offset plus the targets' sigmas of the largest offset sigma"),
        Budget("classb_n_delta", "delta_ratio_n", "min", 1.0, "x",
               "Delta of the pull-down comparator over its systematic term plus the targets' sigmas"),
        Budget("classb_p_delta", "delta_ratio_p", "min", 1.0, "x",
               "Delta of the pull-up comparator over its systematic term plus the targets' sigmas"),
        row("classb_n_quiescent", "classb_n_na", "leakage of MN1 at VGS = 0 over the range"),
        row("classb_p_quiescent", "classb_p_na", "leakage of MP2 at VSG = 0 over the range"),
        Budget("settling_rise", "ts_rise_us", "max", targets.settling_aim * 1e6, "us",
               "rising edge of the step into the settling load, integrated in time", row="settling_rise"),
        Budget("settling_fall", "ts_fall_us", "max", targets.settling_aim * 1e6, "us",
               "falling edge of the step into the settling load, integrated in time", row="settling_fall"),
        Budget("turn_ons", "turn_ons", "max", float(targets.turn_ons), "turn-ons",
               "class-B turn-ons in the larger of the two edges"),
        Budget("rail_excess", "rail_excess", "min", targets.rail_excess, "x",
               f"comparator excess in a full step at either rail over the conducting tail (at least {rail_percent:g}%)"),
        Budget("headroom", "headroom_ratio", "min", 1.0, "x",
               f"drain-source voltage of the conducting pair at each end over {targets.headroom_ut:g} UT"),
        Budget("overdrive", "overdrive_v", "min", targets.overdrive, "V", "2 ID / gm of the unit diodes"),
        Budget("gate_area", "gate_area_um2", "max", targets.gate_area, "um2", "sum of W L over every transistor",
               row="area"),
    ]


def covers(budget, point):
    for key, value in (("vdd", point.vdd), ("temp", point.temp)):
        if key in budget.at and not any(abs(float(item) - value) < 1e-9 for item in sizing.as_list(budget.at[key])):
            return False
    return True


def worst(results, budget):
    """(point, value, misses, count) of a budget over the points it covers, or None."""
    values = {point: figures[budget.figure] for point, figures in results.items()
              if covers(budget, point) and budget.figure in figures}
    if not values:
        return None
    point, value = budgets.worst(values, budget.sense)
    misses = sum(not budgets.meets(item, budget.limit, budget.sense) for item in values.values())
    return point, value, misses, len(values)


def shortfall(value, budget):
    """How far a value falls short of its budget, relative to the limit; 0 when kept."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise budgets.BudgetError(f"budget {budget.name}: {value!r} is not a finite number")
    if budget.sense == "max":
        return 0.0 if value <= budget.limit else math.log(max(value, 1e-30) / budget.limit)
    if value >= budget.limit:
        return 0.0
    return (budget.limit - value) / abs(budget.limit)


def shortfalls(results, table, area=None):
    """Shortfall of each budget at its worst point over results."""
    found = {}
    for budget in table:
        if budget.figure == "gate_area_um2":
            if area is not None:
                found[budget.name] = shortfall(area, budget)
            continue
        item = worst(results, budget)
        if item is not None:
            found[budget.name] = shortfall(item[1], budget)
    return found


def score(results, table):
    total = sum(shortfalls(results, table).values())
    current = max(figures["iq_ua"] for figures in results.values())
    return round(total, 6), current


def better(new, old, tolerance=5e-3):
    """Whether a candidate improves on the current design: no budget falls further short, so that
    none that is met becomes missed, and the budgets gain at least GAIN in all, counting only
    changes larger than the model's resolution of each; at no gain, a current less by GAIN.

    A trade between budgets is refused, because the model's figures are within a factor of two
    of the schematic's, and a trade that it favours can be a loss on the schematic."""
    gain = 0.0
    for name, value in old.items():
        if name.startswith("_"):
            continue
        if value == 0.0 and new[name] > 0.0:
            return False
        if new[name] > value + tolerance:
            return False
        if value > new[name] and resolved(name, old["_values"].get(name), new["_values"].get(name)):
            gain += value - new[name]
    if gain >= GAIN:
        return True
    return new["_current"] < old["_current"] * (1 - GAIN)


# figures at one point
def evaluate(sizes, point, targets, loads, full=True):
    """Every budgeted figure of the block at one point."""
    model = V3Buffer(sizes, point, root=targets.tables, routing=targets.routing)
    figures = {}

    supply = {level: model.supply_branches(model.operating(level)) for level in targets.supply_levels}
    totals = {level: sum(branches.values()) for level, branches in supply.items()}
    top = max(totals, key=totals.get)
    figures["iq_ua"] = totals[top] * 1e6
    figures["iq_level"] = top
    figures["branches_na"] = {name: value * 1e9 for name, value in supply[top].items()}

    loops = {}
    for level in targets.loop_levels:
        for load in loads:
            loops[level, load] = model.loop(level, load)
    lightest, settle = min(loads), targets.settling_load
    figures["pm_deg"] = min(loop["pm"] for loop in loops.values())
    figures["gain_db"] = min(loops[level, settle]["gain_db"] for level in targets.loop_levels)
    figures["gain_levels_db"] = {f"{level:g}": loops[level, settle]["gain_db"] for level in targets.loop_levels}
    figures["fast_gain_db"] = min(loops[level, settle]["fast_gain_db"] for level in targets.loop_levels)
    figures["fast_gain_levels_db"] = {f"{level:g}": loops[level, settle]["fast_gain_db"] for level in targets.loop_levels}
    figures["slow_gain_levels_db"] = {f"{level:g}": loops[level, settle]["gain_db"] - loops[level, settle]["fast_gain_db"]
                                      for level in targets.loop_levels}
    figures["ugb_settle_khz"] = min(loops[level, settle]["ugb"] for level in targets.loop_levels) / 1e3
    figures["ugb_light_khz"] = max(loops[level, lightest]["ugb"] for level in targets.loop_levels) / 1e3
    figures["ugb_khz"] = figures["ugb_settle_khz"]
    figures["ugb_levels_khz"] = {f"{level:g} {load * 1e12:g}p": loop["ugb"] / 1e3 for (level, load), loop in loops.items()}
    figures["pm_levels_deg"] = {f"{level:g} {load * 1e12:g}p": loop["pm"] for (level, load), loop in loops.items()}
    figures["pole_ratio"] = min(loops[level, lightest]["p1"] / loops[level, lightest]["ugb"]
                                for level in targets.loop_levels)
    figures["p1_khz"] = min(loop["p1"] for loop in loops.values()) / 1e3
    figures["slow_khz"] = max(loop["slow_hz"] for loop in loops.values()) / 1e3
    figures["slow_ratio"] = figures["ugb_settle_khz"] / figures["slow_khz"]
    # the slow path's tail: the error that the fast path alone leaves after a full step, which
    # the slow path removes with its own time constant
    figures["slow_error_mv"] = (targets.step[1] - targets.step[0]) / 10 ** (figures["fast_gain_db"] / 20) * 1e3
    figures["slow_tau_us"] = 1e6 / (2 * math.pi * min(loop["slow_hz"] for loop in loops.values()))
    figures["gm1_us"] = min(loops[level, settle]["gm1"] for level in targets.loop_levels) * 1e6
    figures["gm_ab_us"] = min(loops[level, settle]["gm_ab"] for level in targets.loop_levels) * 1e6
    figures["stability_product"] = min(loops[level, settle]["gm1"] * loops[level, settle]["gm_ab"]
                                       for level in targets.loop_levels)
    figures["r1_mohm"] = max(loop["r1"] for loop in loops.values()) / 1e6
    figures["c1_ff"] = max(loop["c1"] for loop in loops.values()) * 1e15
    poles = {}
    for loop in loops.values():
        for name, value in loop["poles"].items():
            poles[name] = min(poles.get(name, math.inf), value)
    figures["poles_khz"] = {name: value / 1e3 for name, value in poles.items()}

    margins, weak = [], 0
    figures["pm_loaded_levels_deg"] = {}
    for level in targets.loop_levels:
        for sign in (1, -1):
            try:
                margin = model.loop(level, lightest, sign * targets.loaded_current)["pm"]
            except (budgets.BudgetError, ModelError):
                weak += 1
                continue
            margins.append(margin)
            figures["pm_loaded_levels_deg"][f"{level:g} {sign * targets.loaded_current * 1e6:g}u"] = margin
    figures["pm_loaded_deg"] = min(margins) if margins else -180.0
    figures["loaded_without_gain"] = weak

    terms = {level: model.offset_terms(level) for level in targets.offset_levels}
    sigmas = {level: math.sqrt(sum(value ** 2 for value in found.values())) for level, found in terms.items()}
    figures["offset_sigma_mv"] = max(sigmas.values()) * 1e3
    figures["offset_levels_mv"] = {f"{level:g}": value * 1e3 for level, value in sigmas.items()}
    figures["offset_terms_mv"] = {f"{level:g}": {name: value * 1e3 for name, value in found.items()}
                                  for level, found in terms.items()}
    figures["tracking_mv"] = (targets.systematic_offset + targets.offset_sigmas * max(sigmas.values())) * 1e3

    rest = sum(targets.step) / 2
    for side in ("n", "p"):
        margin = model.class_b_margin(side, rest)
        needed = margin["systematic"] + targets.delta_sigmas * margin["sigma"]
        figures[f"delta_{side}"] = margin["delta"]
        figures[f"delta_needed_{side}"] = needed
        figures[f"delta_sigma_{side}"] = margin["sigma"]
        figures[f"delta_ratio_{side}"] = margin["delta"] / needed
    leak = model.class_b_rest(min(targets.supply_levels), max(targets.supply_levels))
    figures["classb_n_na"] = leak["n"] * 1e9
    figures["classb_p_na"] = leak["p"] * 1e9

    vds_n, vsd_p = model.headroom(min(targets.supply_levels), max(targets.supply_levels))
    four = targets.headroom_ut * thermal_voltage(point.temp)
    figures["headroom_n_mv"] = vds_n * 1e3
    figures["headroom_p_mv"] = vsd_p * 1e3
    figures["headroom_ratio"] = min(vds_n, vsd_p) / four
    overdrive = model.overdrive()
    figures["overdrive_p_v"], figures["overdrive_n_v"] = overdrive
    figures["overdrive_v"] = min(overdrive)
    figures["rail_excess"] = model.rail_excess(targets.step)

    if full:
        low, high = targets.step
        rates = {"fall": loops[low, settle]["ugb"] if (low, settle) in loops else model.loop(low, settle)["ugb"],
                 "rise": loops[high, settle]["ugb"] if (high, settle) in loops else model.loop(high, settle)["ugb"]}
        edges = model.edges(targets.step, settle, targets.band, rates)
        for edge, result in edges.items():
            figures[f"ts_{edge}_us"] = min(result["ts"], 1e3) * 1e6
            figures[f"sr_{edge}_vus"] = result["slew_rate"] / 1e6
            figures[f"ipeak_{edge}_ua"] = result["peak"] * 1e6
            figures[f"overshoot_{edge}_mv"] = result["overshoot"] * 1e3
            figures[f"turn_off_{edge}_us"] = min(result["turn_off"], 1e3) * 1e6
            figures[f"turn_ons_{edge}"] = result["turn_ons"]
        figures["turn_ons"] = max(figures["turn_ons_fall"], figures["turn_ons_rise"])
    return figures


def _evaluate_one(arguments):
    sizes, point, targets, loads, full = arguments
    try:
        return evaluate(sizes, point, targets, loads, full), None
    except (ModelError, budgets.BudgetError, SpecError, LookupError, ValueError, ZeroDivisionError) as exc:
        return None, f"{point}: {exc}"


class Evaluator:
    """Figures of candidate blocks at chosen points, spread over worker processes."""

    def __init__(self, targets, loads, jobs=None):
        self.targets, self.loads = targets, loads
        self.jobs = jobs or min(os.cpu_count() or 1, 2)
        self.pool = ProcessPoolExecutor(max_workers=self.jobs) if self.jobs > 1 else None
        self.known = {}

    def close(self):
        if self.pool:
            self.pool.shutdown()

    def __call__(self, candidates, points, full):
        """{index: {point: figures} or an error text} for each candidate."""
        return self.batch([(candidates, points, full)])[0]

    def batch(self, requests):
        """The answers to several (candidates, points, full) requests, run as one batch."""
        work = {}
        keyed = []
        for candidates, points, full in requests:
            keys = [json.dumps(sizes, sort_keys=True) for sizes in candidates]
            keyed.append(keys)
            for sizes, key in zip(candidates, keys):
                for point in points:
                    if (key, point, full) not in self.known:
                        work[key, point, full] = (sizes, point, self.targets, self.loads, full)
        # the longest tasks first, so that the workers finish together
        order = sorted(work, key=lambda item: not item[2])
        mapper = self.pool.map if self.pool else map
        for item, answer in zip(order, mapper(_evaluate_one, [work[item] for item in order])):
            self.known[item] = answer
        answers = []
        for (candidates, points, full), keys in zip(requests, keyed):
            found = {}
            for index, key in enumerate(keys):
                results, error = {}, None
                for point in points:
                    figures, text = self.known[key, point, full]
                    if text:
                        error = error or text
                    else:
                        results[point] = figures
                found[index] = error or results
            answers.append(found)
        return answers


# the block as a netlist
_PINS = {}


def pins(spec):
    """Pins of every device of the template, read from one rendering."""
    key = str(spec.template)
    if key not in _PINS:
        table = netlist.sizes(spec_of(spec, START), netlist.render(spec_of(spec, START)))
        _PINS[key] = {entry["device"]: entry["pins"] for entry in table["devices"]}
    return _PINS[key]


def spec_of(spec, design):
    """A plain specification with the devices of a design, for the netlist writer."""
    devices = v3_topology.devices(design)
    known = kit_subckts(kit_path(spec.kit))
    for device in devices.values():
        if device.full_model.lower() not in known:
            raise SpecError(f"device {device.name}: model {device.model} is not in kit {spec.kit}")
        _core_rules(device, spec.path)
    return Spec(path=spec.path, cell=spec.cell, kit=spec.kit, template=spec.template, ports=spec.ports,
                devices=devices)


def sizes_of(spec, design):
    """The sizes table of a design, in the form of sizes.json, without rendering the netlist."""
    table = pins(spec)
    devices = []
    for name, device in v3_topology.devices(design).items():
        if name not in table:
            raise SpecError(f"device {name} is not in template {spec.template}")
        for index in range(device.count):
            devices.append(dict(name=netlist.instance_name(name, index), device=name,
                                model=device.full_model, w=device.w, l=device.l, pins=table[name]))
    return {"cell": spec.cell, "devices": devices}


# the search
# points where the budgets of this topology bind: the slowest point, the largest current, the
# fastest loop at the lightest load, the phase margin of the slow pfet, the gain and headroom of
# the hot fast-pfet and fast-nfet corners, and the p stack of the slow pfet at the top supply
PROBES = (("ss", -10.0, "low"), ("ff", 85.0, "high"), ("ff", -10.0, "high"), ("sf", -10.0, "low"),
          ("fs", 85.0, "low"), ("sf", 85.0, "low"), ("fs", -10.0, "low"))


def probe_points(every):
    low, high = min(point.vdd for point in every), max(point.vdd for point in every)
    wanted = [(corner, temp, low if vdd == "low" else high) for corner, temp, vdd in PROBES]
    return [point for point in every if (point.corner, point.temp, point.vdd) in wanted]


def search(spec, table, every, evaluate_many, progress):
    """The best design, its figures at every point, and the steps taken."""
    design = dict(START)
    for name, values in spec.free.items():
        if design[name] not in values:
            design[name] = min(values, key=lambda value: abs(value - design[name]))
    chosen = probe_points(every)
    # the edges are integrated at the slowest probe only, to keep the search short
    timed = chosen[:1]

    def judge(candidates, options):
        found, edges = evaluate_many.batch([(candidates, chosen, False), (candidates, timed, True)])
        scored = {}
        for index, option in enumerate(options):
            text = found[index] if isinstance(found[index], str) else edges[index]
            if isinstance(text, str):
                scored[index] = text
                continue
            results = {**found[index], **edges[index]}
            parts = shortfalls(results, table, v3_topology.gate_area(v3_topology.devices(option)))
            parts["_current"] = max(figures["iq_ua"] for figures in results.values())
            parts["_values"] = {budget.name: worst(results, budget)[1] for budget in table
                                if budget.name in RESOLUTION and worst(results, budget) is not None}
            scored[index] = parts
        return scored

    first = judge([sizes_of(spec, design)], [design])[0]
    if isinstance(first, str):
        raise SpecError(f"the start of the search cannot be evaluated: {first}")
    total = round(sum(value for key, value in first.items() if not key.startswith("_")), 6)
    history = [dict(step="start", design=dict(design), score=(total, first["_current"]))]
    progress(f"kelsize size: search at {len(chosen)} points, edges at {timed[0]}")
    current = first
    for passes in range(1, MAX_MOVES + 1):
        # every single-variable change of the design at once, so that the workers share one batch
        options, candidates = [], []
        for name, values in spec.free.items():
            for value in values:
                if value == design[name]:
                    continue
                option = {**design, name: value}
                try:
                    candidates.append(sizes_of(spec, option))
                except SpecError as exc:
                    progress(f"kelsize size:   {name} = {value:g} rejected ({exc})")
                    continue
                options.append((name, option))
        scored = judge(candidates, [option for _, option in options])
        best = None
        for index, parts in scored.items():
            name, option = options[index]
            if isinstance(parts, str):
                progress(f"kelsize size:   {name} = {option[name]:g} rejected ({parts})")
                continue
            if better(parts, current if best is None else scored[best]):
                best = index
        if best is None:
            progress(f"kelsize size:   pass {passes}: no change of one variable improves the design "
                     f"({len(options)} tried)")
            break
        name, design = options[best]
        current = scored[best]
        total = round(sum(value for key, value in current.items() if not key.startswith("_")), 6)
        progress(f"kelsize size:   pass {passes}: {name} = {design[name]:g} (shortfall {total:.3g}, "
                 f"Iq {current['_current']:.3g} uA at the probe points)")
        history.append(dict(step=f"pass {passes} {name}", design=dict(design), score=(total, current["_current"])))
    full = evaluate_many([sizes_of(spec, design)], every, True)[0]
    if isinstance(full, str):
        raise SpecError(f"the chosen design cannot be evaluated: {full}")
    area = v3_topology.gate_area(v3_topology.devices(design))
    history.append(dict(step="check at every point", design=dict(design),
                        score=(round(sum(shortfalls(full, table, area).values()), 6),
                               max(figures["iq_ua"] for figures in full.values()))))
    return design, full, history


def rows_of(results, table, area):
    rows = {}
    for budget in table:
        if budget.figure == "gate_area_um2":
            rows[budget.name] = dict(budget=budget, point=None, value=area, misses=int(area > budget.limit),
                                     count=1, meets=budgets.meets(area, budget.limit, budget.sense))
            continue
        found = worst(results, budget)
        if found is None:
            raise SpecError(f"budget {budget.name} covers none of the points")
        point, value, misses, count = found
        rows[budget.name] = dict(budget=budget, point=point, value=value, misses=misses, count=count,
                                 meets=budgets.meets(value, budget.limit, budget.sense))
    return rows


def unmet(rows, pending):
    """Budgets whose worst misses, as {budget: text}; a miss that is not pending stops the sizing."""
    found = {}
    for name, row in rows.items():
        if row["meets"]:
            continue
        budget = row["budget"]
        bound = "<=" if budget.sense == "max" else ">="
        where = f" at {row['point']}" if row["point"] else ""
        text = f"best {_format(row['value'])} {budget.unit}{where} against {bound} {budget.limit:g} {budget.unit}"
        if name not in pending:
            raise SpecError(f"budget {name} is not met: {text}, and {PENDING_PREFIX}{name} is not on the pending list")
        found[name] = text
    return found


def _format(value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "n/a"
    return f"{value:.3g}"


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, float):
        return round(value, 6) if math.isfinite(value) else None
    return value


def size(path, jobs=None, progress=None):
    """Netlist, sizes.json, predictions.json and sizing.md of a specification sized from targets."""
    say = progress or (lambda text: print(text, file=sys.stderr))
    spec = load(path)
    targets = spec.targets
    corners, limits = sizing.load_limits(targets.limits)
    every = sizing.points(corners, limits)
    loads = sorted({sizing._farads(value) for value in sizing.as_list(limits["phase_margin"].at.get("cload", []))})
    if targets.settling_load not in loads:
        loads.append(targets.settling_load)
    pending = load_pending(targets.pending)
    table = budget_table(targets, limits)

    start = time.monotonic()
    from kelsize import v3_model

    # the tables are read before the workers start, so that they share them; numpy lets two
    # threads read at once
    from concurrent.futures import ThreadPoolExecutor

    wanted = sorted({(model, point.corner, point.temp) for point in every
                     for model in ("nfet_01v8_lvt", "pfet_01v8_lvt")})

    def read_table(item):
        model, corner, temp = item
        try:
            v3_model.load_table(model, corner, temp, targets.tables)
        except (OSError, KeyError, ValueError) as exc:
            return f"the table of {model} at {corner}, {temp:g} C cannot be read ({exc}); run kelsize lut"
        return None

    with ThreadPoolExecutor(max_workers=jobs or 2) as threads:
        for text in threads.map(read_table, wanted):
            if text:
                raise SpecError(text)
    evaluate_many = Evaluator(targets, loads, jobs)
    try:
        design, results, history = search(spec, table, every, evaluate_many, say)
    finally:
        evaluate_many.close()
    seconds = time.monotonic() - start

    plain = spec_of(spec, design)
    files = netlist.build(plain)
    area = v3_topology.gate_area(plain.devices)
    rows = rows_of(results, table, area)
    missed = unmet(rows, pending)
    predictions = {
        "design": design,
        "free": {name: list(values) for name, values in spec.free.items()},
        "points": [dict(corner=point.corner, temp=point.temp, vdd=point.vdd, **_plain(figures))
                   for point, figures in results.items()],
        "worst": {name: dict(figure=row["budget"].figure, value=_plain(row["value"]), limit=row["budget"].limit,
                             sense=row["budget"].sense, unit=row["budget"].unit,
                             point=str(row["point"]) if row["point"] else None, misses=row["misses"],
                             count=row["count"], row=row["budget"].row)
                  for name, row in rows.items()},
        "gate_area_um2": round(area, 3),
        "unmet": missed,
        "seconds": round(seconds, 2),
    }
    files["predictions.json"] = json.dumps(predictions, indent=1) + "\n"
    from kelsize import v3_report

    files["sizing.md"] = v3_report.report(spec, design, results, rows, history, missed, seconds, area)
    return files
