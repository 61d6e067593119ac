"""Budgets of the column buffer at every corner, supply and temperature, from the tables."""

import json
import math
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kelsize import budgets, netlist, search
from kelsize.buffer_model import ColumnBuffer, Point, parts_from_sizes
from kelsize.evaluation import as_list, worst_covered
from kelsize.spec import SpecError

STACK_FORMS = ("rail", "literal")
TARGET_KEYS = {"limits", "tables", "stack", "settling_load_pf", "step", "band_mv", "loop_levels",
               "supply_levels", "offset_sigmas", "systematic_offset_mv", "routing"}
OPTIONAL_KEYS = {"pending", "margins", "loaded_current_ua"}
ROUTING_NETS = ("g1p", "g1n", "ny", "nz", "nw", "gn", "gp", "kn", "kp", "dn", "dp")

# Locked rows that the budgets predict, with the figure of predictions.json that each reads
ROWS = {
    "quiescent_current": "iq_ua",
    "settling_rise": "ts_rise_us",
    "settling_fall": "ts_fall_us",
    "phase_margin": "pm_deg",
    "dc_loop_gain": "gain_db",
    "tracking_mc": "tracking_mv",
    "classb_n_quiescent": "classb_n_na",
    "classb_p_quiescent": "classb_p_na",
}


@dataclass
class Targets:
    limits: Path
    tables: Path
    stack: str
    settling_load: float
    step: tuple
    band: float
    loop_levels: tuple
    supply_levels: tuple
    offset_sigmas: float
    systematic_offset: float
    routing: dict
    pending: Path = None
    margins: dict = None
    loaded_current: float = None


@dataclass
class Limit:
    name: str
    sense: str
    value: float
    unit: str
    at: dict


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} = {value!r} is not a number")
    if positive and value <= 0:
        raise SpecError(f"{where} = {value!r} must be positive")
    return float(value)


def _numbers(value, where, count=None):
    if not isinstance(value, list) or not value or (count and len(value) != count):
        size = f"{count} numbers" if count else "a non-empty list of numbers"
        raise SpecError(f"{where} must be {size}")
    return tuple(_number(item, where) for item in value)


def load_targets(path):
    """The [targets] table of a specification, or None when the specification has none."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SpecError(f"{path}: {exc}")
    if "targets" not in data:
        return None
    table = data["targets"]
    where = f"{path}: targets"
    if not isinstance(table, dict):
        raise SpecError(f"{where} must be a table")
    unknown = sorted(set(table) - TARGET_KEYS - OPTIONAL_KEYS)
    if unknown:
        raise SpecError(f"{where}: unknown key '{unknown[0]}'")
    missing = sorted(TARGET_KEYS - set(table))
    if missing:
        raise SpecError(f"{where}: missing key '{missing[0]}'")

    stack = table["stack"]
    if stack not in STACK_FORMS:
        raise SpecError(f"{where}.stack = {stack!r} must be one of {', '.join(STACK_FORMS)}")
    # the literal stack is evaluated in the eq. 1 study, but no template builds it
    if stack != "rail":
        raise SpecError(f"{where}.stack = {stack!r}: the column buffer is built with rail-referenced stacks only")
    step = _numbers(table["step"], f"{where}.step", 2)
    if not step[0] < step[1]:
        raise SpecError(f"{where}.step must rise, low level first")
    for key in ("limits", "tables", "routing", "pending"):
        if key in table and (not isinstance(table[key], str) or not table[key]):
            raise SpecError(f"{where}.{key} must be a path")
    margins = table.get("margins", {})
    if not isinstance(margins, dict):
        raise SpecError(f"{where}.margins must be a table of row = margin")
    for name, value in margins.items():
        if name not in ROWS:
            raise SpecError(f"{where}.margins.{name} is not a row that the budgets predict")
        _number(value, f"{where}.margins.{name}", positive=False)
        if value < 0:
            raise SpecError(f"{where}.margins.{name} = {value!r} must not be negative")

    return Targets(
        limits=Path(table["limits"]),
        tables=Path(table["tables"]),
        stack=stack,
        settling_load=_number(table["settling_load_pf"], f"{where}.settling_load_pf") * 1e-12,
        step=step,
        band=_number(table["band_mv"], f"{where}.band_mv") * 1e-3,
        loop_levels=_numbers(table["loop_levels"], f"{where}.loop_levels"),
        supply_levels=_numbers(table["supply_levels"], f"{where}.supply_levels"),
        offset_sigmas=_number(table["offset_sigmas"], f"{where}.offset_sigmas"),
        systematic_offset=_number(table["systematic_offset_mv"], f"{where}.systematic_offset_mv",
                                  positive=False) * 1e-3,
        routing=load_routing(Path(table["routing"])),
        pending=Path(table["pending"]) if "pending" in table else None,
        loaded_current=(_number(table["loaded_current_ua"], f"{where}.loaded_current_ua") * 1e-6
                        if "loaded_current_ua" in table else None),
        margins={name: float(value) for name, value in margins.items()},
    )


def _read(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{what} {path} not found")
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SpecError(f"{what} {path}: {exc}")


def load_routing(path):
    """Wiring capacitance (F) of the nets the budgets place poles on, from a routing file."""
    data = _read(path, "routing file")
    table = data.get("routing_ff")
    if not isinstance(table, dict):
        raise SpecError(f"routing file {path} has no [routing_ff] table")
    missing = [net for net in ROUTING_NETS if net not in table]
    if missing:
        raise SpecError(f"routing file {path} gives no capacitance for {', '.join(missing)}")
    return {net: _number(table[net], f"{path}: routing_ff.{net}", positive=False) * 1e-15
            for net in ROUTING_NETS}


def _farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    value = str(text).strip().lower()
    try:
        if value and value[-1] in scale:
            return float(value[:-1]) * scale[value[-1]]
        return float(value)
    except ValueError:
        raise SpecError(f"load {text!r} is not a capacitance")


def load_limits(path):
    """Corners and the rows that the budgets predict, from the locked limits file."""
    data = _read(path, "limits file")
    corners = [(entry.get("process"), entry.get("res", "nom")) for entry in data.get("corner", [])]
    if not corners or not all(isinstance(name, str) and res in ("nom", "high", "low") for name, res in corners):
        raise SpecError(f"limits file {path} lists no corners, or a corner with a resistor corner other "
                        "than high or low")
    limits = {}
    for row in data.get("spec", []):
        name = row.get("name")
        if name not in ROWS and name != "area":
            continue
        senses = [sense for sense in ("max", "min") if sense in row]
        if len(senses) != 1:
            raise SpecError(f"limits file {path}: row {name} needs exactly one of max and min")
        limits[name] = Limit(name, senses[0], float(row[senses[0]]), row.get("unit", ""), row.get("at", {}))
    missing = sorted(set(ROWS) - set(limits))
    if missing:
        raise SpecError(f"limits file {path} has no row {missing[0]}")
    return corners, limits


def points(corners, limits):
    at = limits["settling_rise"].at
    try:
        vdds = [float(value) for value in as_list(at["vdd"])]
        temps = [float(value) for value in as_list(at["temp"])]
    except (KeyError, TypeError, ValueError):
        raise SpecError("row settling_rise must sweep vdd and temp in its 'at'")
    return [Point(corner, temp, vdd, res) for corner, res in corners for temp in temps for vdd in vdds]


# the whole run
def loads_of(targets, limits):
    loads = sorted({_farads(value) for value in as_list(limits["phase_margin"].at.get("cload", []))})
    if not loads:
        raise SpecError("row phase_margin gives no cload")
    if targets.settling_load not in loads:
        loads.append(targets.settling_load)
    return loads


def worst_points(results, limits, area):
    rows = {}
    for name, figure in ROWS.items():
        limit = limits[name]
        worst = worst_covered(results, figure, limit)
        if worst is None:
            raise SpecError(f"row {name} covers none of the points of the budgets")
        point, value, values = worst
        misses = sum(not budgets.meets(item, limit.value, limit.sense) for item in values.values())
        rows[name] = dict(figure=figure, limit=limit, point=point, value=value, misses=misses, count=len(values),
                          meets=budgets.meets(value, limit.value, limit.sense))
    if "area" in limits:
        limit = limits["area"]
        rows["gate_area"] = dict(figure="gate_area_um2", limit=limit, point=None, value=area, misses=0, count=1,
                                 meets=budgets.meets(area, limit.value, limit.sense))
    return rows


def predictions(results, rows, seconds):
    return {
        "points": [dict(corner=point.corner, temp=point.temp, vdd=point.vdd, **figures)
                   for point, figures in results.items()],
        "worst": {name: dict(figure=row["figure"], value=row["value"], limit=row["limit"].value,
                             sense=row["limit"].sense,
                             point=str(row["point"]) if row["point"] else None, misses=row["misses"])
                  for name, row in rows.items()},
        "seconds": round(seconds, 2),
    }


def _format(value):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "n/a"
    return f"{value:.3g}"


def report(results, rows, seconds, targets, gate_area):
    lines = [
        "# Sizing report: column_buffer",
        "",
        "Written by `kelsize size` from the device and resistor tables, with no simulator in the loop.",
        "The sizes are those of the specification after the search of its free sizes (below).",
        f"{len(results)} points evaluated, search included, in {seconds:.1f} s.",
        "",
        "## Budgets at their worst point",
        "",
        "| Row | Predicted worst | Limit | Point | Points missing | Verdict |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for name, row in rows.items():
        limit = row["limit"]
        bound = "<=" if limit.sense == "max" else ">="
        verdict = "meets" if row["meets"] else "misses"
        lines.append(f"| {name} | {_format(row['value'])} {limit.unit} | {bound} {limit.value:g} | "
                     f"{row['point'] or 'whole block'} | {row['misses']} of {row['count']} | {verdict} |")
    lines += [
        "",
        f"The gate area is the sum of W L over every device ({gate_area:.0f} um2); the layout",
        "row judges the drawn bounding box, which the routing and the guard rings make larger.",
    ]
    loaded = {point: figures["pm_loaded_deg"] for point, figures in results.items()
              if math.isfinite(figures.get("pm_loaded_deg", float("nan")))}
    if loaded:
        point, _ = budgets.worst(loaded, "min")
        weak = sum(figures.get("loaded_without_gain", 0) for figures in results.values())
        lines += [
            f"With {targets.loaded_current * 1e6:g} uA sourced or sunk by the class-AB pair the phase margin at",
            f"the lightest load falls to {loaded[point]:.3g} deg at {point} (the project's row",
            f"phase_margin_loaded, at least 40 deg). In {weak} of the level and sign cases over all",
            "points the output pair cannot carry the load near its rail, or not with a loop gain",
            "above 1, or needs a gate drive outside the tables; those cases give no margin.",
        ]
    lines += [
        "tracking_mc is predicted as the systematic offset of the targets plus",
        f"{targets.offset_sigmas:g} times the largest input-referred sigma. Body bias and the",
        "large-signal rows are not predicted.",
        "",
        "## Figures at every point",
        "",
        "| Corner | Temp (C) | VDD (V) | Iq (uA) | PM (deg) | Gain (dB) | UGB at 100 pF (kHz) | "
        "Node 1 (kHz) | ts rise (us) | ts fall (us) | SR rise (V/us) | SR fall (V/us) | "
        "Dead zone (mV) | Overshoot rise / fall, 100 pF (mV) | Overshoot rise / fall, 50 pF (mV) | "
        "Offset sigma (mV) |",
        "| --- " * 16 + "|",
    ]
    for point, figures in results.items():
        lines.append("| " + " | ".join([point.corner, f"{point.temp:g}", f"{point.vdd:g}"] + [
            _format(figures[key]) for key in ("iq_ua", "pm_deg", "gain_db", "ugb_khz", "p1_khz", "ts_rise_us",
                                              "ts_fall_us", "sr_rise_vus", "sr_fall_vus", "dead_zone_mv")]
            + [f"{_format(figures['overshoot_rise_mv'])} / {_format(figures['overshoot_fall_mv'])}",
               f"{_format(figures.get('overshoot_rise_50pf_mv'))} / {_format(figures.get('overshoot_fall_50pf_mv'))}",
               _format(figures["offset_sigma_mv"])]) + " |")
    point, figures = max(results.items(), key=lambda item: item[1]["iq_ua"])
    lines += [
        "",
        "## Quiescent current by branch",
        "",
        f"At the worst point ({point}), {figures['iq_ua']:.3g} uA in all.",
        "",
        "| Branch | Current (nA) |",
        "| --- | --- |",
    ]
    lines += [f"| {name} | {value:.0f} |" for name, value in figures["branches_na"].items()]
    lines += [
        "",
        "## Class-B margins",
        "",
        "Delta of each comparator at saturation against 4.5 sigma of its copies' mismatch, the",
        "smallest ratio over the points. A ratio under 1 means that a mismatch sample can flip the",
        "comparator at rest. In v2 the current-gain stage (MA against MU) then still holds the",
        "class-B gate, which is also why Delta = 0 on the MN1 side goes uncaught.",
        "",
        "| Side | Delta | Needed | Ratio | Point |",
        "| --- | --- | --- | --- | --- |",
    ]
    for side in ("n", "p"):
        point, figures = min(results.items(),
                             key=lambda item: item[1][f"classb_margin_{side}"] / item[1][f"classb_required_{side}"])
        margin, needed = figures[f"classb_margin_{side}"], figures[f"classb_required_{side}"]
        lines.append(f"| {side} | {margin:.3g} | {needed:.3g} | {margin / needed:.3g} | {point} |")
    lines += [
        "",
        "## Eq. 1 study",
        "",
        "Class-AB quiescent current of the output pair (nA) with OUT at mid-step, for the",
        "rail-referenced stacks of the block and for the literal stack of the reference paper with",
        "the same devices (MB7 and MB8 as diodes in series across the supply).",
        "",
        "| Corner | Temp (C) | VDD (V) | Rail-referenced (nA) | Literal (nA) |",
        "| --- | --- | --- | --- | --- |",
    ]
    for point, figures in results.items():
        lines.append(f"| {point.corner} | {point.temp:g} | {point.vdd:g} | {_format(figures['iab_rail_na'])} | "
                     f"{_format(figures['iab_literal_na'])} |")
    rail = [figures["iab_rail_na"] for figures in results.values()]
    literal = [value for value in (figures["iab_literal_na"] for figures in results.values()) if math.isfinite(value)]
    lines.append("")
    lines.append(f"The rail-referenced current spans {min(rail):.3g} nA to {max(rail):.3g} nA "
                 f"(a ratio of {max(rail) / min(rail):.3g}).")
    if literal:
        lines.append(f"The literal stack spans {min(literal):.3g} nA to {max(literal):.3g} nA "
                     f"(a ratio of {max(literal) / min(literal):.3g}) at the {len(literal)} points where it has a solution.")
    missing = len(results) - len(literal)
    if missing:
        lines.append(f"At {missing} points the literal stack leaves no drive for the output pair.")
    return "\n".join(lines) + "\n"


def offset_table(sizes, targets, corner="tt", temp=27.0, vdd=1.35, levels=(0.15, 0.75, 1.35)):
    """Markdown table of each pair's input-referred offset sigma at one point."""
    model = ColumnBuffer(sizes, Point(corner, temp, vdd), root=targets.tables, routing=targets.routing)
    terms = {level: model.offset_terms(level) for level in levels}
    # sorted by name first, so that pairs of equal share keep one order from run to run
    pairs = sorted(sorted({name for found in terms.values() for name in found}),
                   key=lambda name: -max(found.get(name, 0.0) for found in terms.values()))
    lines = [
        "## Offset by pair",
        "",
        f"Input-referred sigma (mV) of each matched pair at {corner}, {temp:g} C, {vdd:g} V, largest first.",
        "",
        "| Pair | " + " | ".join(f"{level:g} V" for level in levels) + " |",
        "| --- " * (len(levels) + 1) + "|",
    ]
    for name in pairs:
        lines.append(f"| {name} | " + " | ".join(
            _format(terms[level][name] * 1e3) if name in terms[level] else "off" for level in levels) + " |")
    totals = [math.sqrt(sum(value ** 2 for value in terms[level].values())) * 1e3 for level in levels]
    lines.append("| total | " + " | ".join(_format(total) for total in totals) + " |")
    return "\n".join(lines) + "\n"


def _gate_area(sizes):
    return sum(part.area for part in parts_from_sizes(sizes).values() if not part.model.startswith("res_"))


def unmet_rows(rows, pending):
    """Rows whose predicted worst misses, as {row: reason}; a miss that is not pending is an error."""
    unmet = {}
    for name, row in rows.items():
        if row["meets"]:
            continue
        key = "area" if name == "gate_area" else name
        limit = row["limit"]
        bound = "<=" if limit.sense == "max" else ">="
        where = f" at {row['point']}" if row["point"] else ""
        text = f"{_format(row['value'])} {limit.unit}{where} against {bound} {limit.value:g} {limit.unit}"
        if key not in pending:
            raise SpecError(f"budget {name} is not met: best {text}, and row {key} is not on the pending list")
        unmet[name] = text
    return unmet


def size(spec, targets, jobs=None, progress=None):
    """Searched sizes, netlist, predictions.json and sizing.md of a specification with targets."""
    corners, limits = load_limits(targets.limits)
    loads = loads_of(targets, limits)
    every = points(corners, limits)
    knobs = search.load_search(spec)
    pending = search.load_pending(targets.pending, spec.cell) if targets.pending else {}
    rows_to_score = {name: (figure, limits[name]) for name, figure in ROWS.items()}

    start = time.monotonic()
    evaluate = search.Evaluator(targets, loads, jobs)
    try:
        choice, results, history = search.search(spec, knobs, targets, rows_to_score, targets.margins, every,
                                                 evaluate, progress)
    finally:
        evaluate.close()
    seconds = time.monotonic() - start

    files = netlist.build(search.apply(spec, choice))
    sizes = json.loads(files["sizes.json"])
    rows = worst_points(results, limits, _gate_area(sizes))
    unmet = unmet_rows(rows, pending)
    table = predictions(results, rows, seconds)
    table["search"] = [dict(knob=f"{device}.{field}", start=getattr(spec.devices[device], field), chosen=value)
                       for (device, field), value in choice.items()]
    table["unmet"] = unmet
    files["predictions.json"] = json.dumps(table, indent=1) + "\n"
    files["sizing.md"] = (report(results, rows, seconds, targets, rows["gate_area"]["value"])
                          + "\n" + search_report(spec, knobs, choice, history, unmet, targets)
                          + "\n" + offset_table(sizes, targets))
    return files


def search_report(spec, knobs, choice, history, unmet, targets):
    lines = ["## Searched sizes", ""]
    if not knobs:
        lines.append("The specification names no free sizes, so every size is its own.")
    else:
        lines += [
            f"Each free size was tried at every value the specification allows, one at a time, at the",
            "worst points of the block, keeping the value with the least shortfall against the limits",
            "and their margins (then the least quiescent current), and the result was checked at every",
            f"point. {len(history) - 2} steps.",
            "",
            "| Size | Specification | Chosen | Values tried |",
            "| --- | --- | --- | --- |",
        ]
        for knob in knobs:
            start = getattr(spec.devices[knob.device], knob.field)
            values = ", ".join(f"{value:g}" for value in knob.values)
            lines.append(f"| {knob.name} | {start:g} | {choice[(knob.device, knob.field)]:g} | {values} |")
        first, last = history[0]["score"], history[-1]["score"]
        lines += ["", f"Total shortfall {first[0]:.3g} at the start and {last[0]:.3g} after the search "
                      f"(quiescent current {first[1]:.3g} uA and {last[1]:.3g} uA at their worst point)."]
    if targets.margins:
        lines += ["", "Margins kept beyond the limits: " + ", ".join(
            f"{name} {value:g}" for name, value in targets.margins.items()) + "."]
    lines += ["", "## Budgets not met", ""]
    if unmet:
        lines.append("Each stands on the pending list with its measured figure.")
        lines.append("")
        lines += [f"- {name}: {text}" for name, text in unmet.items()]
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"
