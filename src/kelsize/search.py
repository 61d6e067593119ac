"""Coordinate search of the free sizes of a specification against the budgets.

The specification names its free sizes in a [search] table, each with the values it may take.
The search starts from the sizes of [devices], evaluates every candidate at the worst points of
the starting block, keeps the one with the least shortfall against the limits (and their
margins), and checks the result at every point before it is accepted.
"""

import json
import math
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from kelsize import budgets, netlist
from kelsize.evaluation import evaluate_group, worst_covered
from kelsize.spec import SpecError, _core_rules

FIELDS = ("w", "l", "count")
MAX_PASSES = 3
MAX_ROUNDS = 3


@dataclass(frozen=True)
class Knob:
    device: str
    field: str
    values: tuple

    @property
    def name(self):
        return f"{self.device}.{self.field}"


def load_search(spec):
    """The free sizes of a specification, in the order its [search] table gives them."""
    try:
        with open(spec.path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SpecError(f"{spec.path}: {exc}")
    table = data.get("search", {})
    where = f"{spec.path}: search"
    if not isinstance(table, dict):
        raise SpecError(f"{where} must be a table")
    knobs = []
    for key, values in table.items():
        device, _, field = key.partition(".")
        if device not in spec.devices:
            raise SpecError(f"{where}: '{key}' names no device of the specification")
        if field not in FIELDS:
            raise SpecError(f"{where}: '{key}' must end in .w, .l or .count")
        if spec.devices[device].is_resistor and field == "w":
            raise SpecError(f"{where}: '{key}': a resistor takes its width from the model name")
        if not isinstance(values, list) or not values:
            raise SpecError(f"{where}.'{key}' must be a non-empty list")
        checked = []
        for value in values:
            if field == "count":
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise SpecError(f"{where}.'{key}': {value!r} is not a count of at least 1")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise SpecError(f"{where}.'{key}': {value!r} is not a positive size")
            _core_rules(replace(spec.devices[device], **{field: value}), spec.path)
            checked.append(value if field == "count" else float(value))
        if len(set(checked)) != len(checked):
            raise SpecError(f"{where}.'{key}' repeats a value")
        knobs.append(Knob(device, field, tuple(checked)))
    return knobs


def load_pending(path, cell):
    """Rows of the specification that stand on the pending list, as {row: reason}."""
    rows = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise SpecError(f"pending list {path}: {exc.strerror or exc}")
    prefix = f"{cell}:spec:"
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        if not reason.strip():
            raise SpecError(f"pending list {path}, line {number}: row {key} gives no reason")
        if key.startswith(prefix):
            rows[key[len(prefix):]] = reason.strip()
    return rows


def apply(spec, choice):
    """A copy of spec with the sizes of choice, {(device, field): value}."""
    devices = dict(spec.devices)
    for (device, field), value in choice.items():
        devices[device] = replace(devices[device], **{field: value})
    return replace(spec, devices=devices)


def shortfall(value, limit, sense, margin=0.0):
    """How far value falls short of limit moved inward by margin, relative to the limit; 0 when kept.

    Shortfalls of a max row are taken in log ratio, because currents span decades.
    """
    if sense not in ("max", "min"):
        raise budgets.BudgetError(f"sense {sense!r} must be 'max' or 'min'")
    for name, number in (("value", value), ("limit", limit), ("margin", margin)):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise budgets.BudgetError(f"{name} = {number!r} is not a finite number")
    if sense == "max":
        bound = limit - margin
        if bound <= 0:
            raise budgets.BudgetError(f"margin {margin:g} leaves no room under the limit {limit:g}")
        return 0.0 if value <= bound else math.log(max(value, 1e-30) / bound)
    bound = limit + margin
    return 0.0 if value >= bound else (bound - value) / abs(bound)


def score(results, rows, margins):
    """Total shortfall of the rows over the evaluated points, and the largest quiescent current."""
    total = 0.0
    for name, (figure, limit) in rows.items():
        worst = worst_covered(results, figure, limit)
        if worst is None:
            continue
        total += shortfall(worst[1], limit.value, limit.sense, margins.get(name, 0.0))
    current = max(figures["iq_ua"] for figures in results.values())
    return round(total, 6), current


class Evaluator:
    """Budgets of many candidate blocks at chosen points, spread over worker processes."""

    def __init__(self, targets, loads, jobs=None):
        self.targets = targets
        self.loads = loads
        self.pool = ProcessPoolExecutor(max_workers=jobs or os.cpu_count() or 1)
        self.known = {}

    def close(self):
        self.pool.shutdown()

    def __call__(self, candidates, points, rows_only=True):
        """{index: results or error text} for each sizes dict of candidates, at points.

        A search sees the same candidate again with each knob, so results are kept by sizes.
        """
        groups = {}
        for point in points:
            groups.setdefault((point.corner, point.temp), []).append(point)
        keys = [(json.dumps(sizes, sort_keys=True), tuple(points), rows_only) for sizes in candidates]
        futures = {(index, group_key): self.pool.submit(evaluate_group, sizes, group, self.targets, self.loads,
                                                        rows_only)
                   for index, sizes in enumerate(candidates) if keys[index] not in self.known
                   for group_key, group in groups.items()}
        found = {index: {} for index in range(len(candidates)) if keys[index] not in self.known}
        for (index, _), future in futures.items():
            results, error = future.result()
            if isinstance(found[index], str):
                continue
            if error:
                found[index] = error
            else:
                found[index].update(results)
        for index, results in found.items():
            self.known[keys[index]] = results
        return {index: self.known[key] for index, key in enumerate(keys)}


def _sizes(spec):
    return json.loads(netlist.build(spec)["sizes.json"])


def search(spec, knobs, targets, rows, margins, every, evaluate, progress=None):
    """The best choice of the knobs, its results at every point and the steps taken.

    rows is {name: (figure, limit)}; every is the list of all points; evaluate is an Evaluator.
    """
    say = progress or (lambda text: print(text, file=sys.stderr))
    choice = {(knob.device, knob.field): getattr(spec.devices[knob.device], knob.field) for knob in knobs}
    base = evaluate([_sizes(spec)], every, rows_only=bool(knobs))[0]
    if isinstance(base, str):
        raise SpecError(base)
    history = [dict(step="start", choice=dict(choice), score=score(base, rows, margins))]
    if not knobs:
        return choice, base, history

    full = base
    probes = _probes(full, rows, every)
    for round_number in range(1, MAX_ROUNDS + 1):
        say(f"kelsize size: search round {round_number} at {len(probes)} points")
        for passes in range(1, MAX_PASSES + 1):
            changed = False
            for knob in knobs:
                key = (knob.device, knob.field)
                options = [{**choice, key: value} for value in knob.values]
                specs = [apply(spec, option) for option in options]
                found = evaluate([_sizes(item) for item in specs], probes)
                scored = []
                for index, option in enumerate(options):
                    results = found[index]
                    if isinstance(results, str):
                        say(f"kelsize size:   {knob.name} = {option[key]:g} rejected ({results})")
                        continue
                    scored.append((score(results, rows, margins), index))
                if not scored:
                    raise SpecError(f"search: no value of {knob.name} gives a block the budgets can evaluate")
                current = next((item for item in scored if options[item[1]][key] == choice[key]), None)
                best = min(scored)
                if current is None or best[0] < current[0]:
                    changed = changed or options[best[1]][key] != choice[key]
                    choice = options[best[1]]
                shown = choice[key]
                say(f"kelsize size:   {knob.name} = {shown:g} (shortfall {best[0][0]:.3g}, "
                    f"Iq {best[0][1]:.3g} uA at the probe points)")
                history.append(dict(step=f"round {round_number} pass {passes} {knob.name}", choice=dict(choice),
                                    score=best[0]))
            if not changed:
                break

        # the choice must hold at every point, not only where the start was worst
        full = evaluate([_sizes(apply(spec, choice))], every, rows_only=False)[0]
        if isinstance(full, str):
            raise SpecError(full)
        worst = _probes(full, rows, every)
        new = [point for point in worst if point not in probes]
        if not new or score(full, rows, margins)[0] <= score(
                {point: full[point] for point in probes}, rows, margins)[0]:
            break
        probes = probes + new
    history.append(dict(step="check at every point", choice=dict(choice), score=score(full, rows, margins)))
    return choice, full, history


def _probes(results, rows, every):
    # taken in the order of every, so that a tie goes to the same point however the results came back
    ordered = {point: results[point] for point in every}
    worsts = [worst_covered(ordered, figure, limit) for figure, limit in rows.values()]
    return list(dict.fromkeys(worst[0] for worst in worsts if worst is not None))
