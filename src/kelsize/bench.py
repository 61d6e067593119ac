"""Characterisation of a block over its corners: runs its benches through signoff sim and turns
what the runs leave into per-bench tables, a summary against the configuration's rows and plots."""

import csv
import io
import itertools
import json
import math
import re
import shutil
import subprocess
import tempfile
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
            "t": 1e12}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|.*timestep too small|.*simulation\(s\) aborted", re.I)
ASSIGNMENT = re.compile(r"^\s*[A-Za-z_]\w*\s*=")
DONE_NOTE = "Simulation executed from .control section"
ECHO_FIGURE = re.compile(r'^\s*echo\s+"([A-Za-z_]\w*)\s*=', re.M)
POINT_LINE = re.compile(r"^(\S+) (\S+)((?: [A-Za-z_]\w*=\S+)*)( mismatch)?: (.*)$")
FIGURE_LIST = re.compile(r"^[A-Za-z_]\w*=\S+(, [A-Za-z_]\w*=\S+)*$")

# Build folders take the name of the spec file and sign-off configurations the name of the block,
# and for column_buffer the two differ. v2 is built into build/column_buffer_v2 and judged by
# signoff/column_buffer.toml, and v3 is built into build/column_buffer and judged by
# signoff/column_buffer_v3.toml. Any other folder takes the configuration of its own name.
CONFIGURATIONS = {"column_buffer_v2": "column_buffer", "column_buffer": "column_buffer_v3"}

# predicted figures (predictions.json) against the benches' figures: bench, figure, the sense
# in which it is worst, and the points it stands for
PREDICTED = {
    "iq_ua": ("supply", "iq_ua", "max", {}),
    "pm_deg": ("loop", "pm_deg", "min", {}),
    "gain_db": ("loop", "gain_db", "min", {}),
    "ugb_khz": ("loop", "ugbw_khz", "min", {"cload": "100p"}),
    "pm_loaded_deg": ("loop_loaded", "pm_loaded_deg", "min", {}),
    "ts_rise_us": ("step", "ts_rise_us", "max", {}),
    "ts_fall_us": ("step", "ts_fall_us", "max", {}),
    "sr_rise_vus": ("step", "sr_rise_vus", "min", {}),
    "sr_fall_vus": ("step", "sr_fall_vus", "min", {}),
    "ipeak_rise_ua": ("step", "ipeak_p_ua", "min", {}),
    "ipeak_fall_ua": ("step", "ipeak_n_ua", "min", {}),
    "classb_n_na": ("track", "classb_n_na", "max", {}),
    "classb_p_na": ("track", "classb_p_na", "max", {}),
    # v3 class-B edges
    "fall.peak_ua": ("step", "ipeak_n_ua", "min", {}),
    "rise.peak_ua": ("step", "ipeak_p_ua", "min", {}),
    "fall.slew_vus": ("step", "sr_fall_vus", "min", {}),
    "rise.slew_vus": ("step", "sr_rise_vus", "min", {}),
}


class BenchError(Exception):
    pass


def spice_number(text):
    """A SPICE value such as 50p, 1meg, -10.0 or 1.35, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?(?!e)[a-z]*", str(text).strip().lower())
    if match is None:
        raise BenchError(f"'{text}' is not a number")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2)] if match.group(2) else value


def same_value(first, second):
    a, b = spice_number(first), spice_number(second)
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-18)


@dataclass(frozen=True)
class Point:
    corner: str
    params: tuple  # ((name, text), ...) sorted by name

    @property
    def label(self):
        return " ".join([self.corner] + [f"{name}={value}" for name, value in self.params])

    def without(self, name):
        return Point(self.corner, tuple(pair for pair in self.params if pair[0] != name))

    def get(self, name):
        for key, value in self.params:
            if key == name:
                return value
        return None


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    samples: int | None = None
    at: dict = field(default_factory=dict)

    def covers(self, point, overrides=None):
        """True when the point lies in the row's sweep, with the --vdd and --temps values in
        place of the row's own, as signoff sim judges it."""
        sweep = dict(self.at)
        sweep.update(overrides or {})
        for name, allowed in sweep.items():
            value = point.get(name)
            if value is None:
                continue
            choices = allowed if isinstance(allowed, list) else [allowed]
            if not any(same_value(value, choice) for choice in choices):
                return False
        return True

    @property
    def limit_text(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts)


@dataclass
class Config:
    path: Path
    benches: dict  # name -> deck path
    rows: list
    corners: list
    schematic: Path | None
    layout: Path | None


def _read_toml(path, ancestors, read):
    path = Path(path)
    if path in ancestors:
        raise BenchError(f"{path} includes itself")
    if path in read:
        return []
    read.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path} does not exist")
    except tomllib.TOMLDecodeError as exc:
        raise BenchError(f"{path} is not valid TOML: {exc}")
    tables = [data]
    include = data.get("include", [])
    include = [include] if isinstance(include, str) else include
    if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
        raise BenchError(f"{path}: include must name files")
    for name in include:
        tables.extend(_read_toml(name, ancestors | {path}, read))
    return tables


def default_config(build_dir, suffix=""):
    """The sign-off configuration of a build folder, such as signoff/column_buffer.toml for
    build/column_buffer_v2, or with a suffix signoff/column_buffer_mc.toml."""
    name = Path(build_dir).name
    return Path("signoff") / f"{CONFIGURATIONS.get(name, name)}{suffix}.toml"


def load_config(path):
    """The benches, rows, corners and cell of a signoff configuration with its includes."""
    try:
        return _config(path)
    except (KeyError, TypeError, AttributeError, ValueError) as exc:
        raise BenchError(f"{path} does not read as a signoff configuration ({type(exc).__name__}: {exc})")


def _limit(value, where):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where} is not a number")
    return float(value)


def _config(path):
    benches, rows, corners, schematic, layout = {}, [], [], None, None
    for table in _read_toml(path, frozenset(), set()):
        for bench in table.get("bench", []):
            if "deck" in bench:
                benches[bench["name"]] = Path(bench["deck"])
        for corner in table.get("corner", []):
            corners.append(corner["name"])
        for cell in table.get("cell", []):
            schematic = Path(cell["schematic"]) if "schematic" in cell else schematic
            layout = Path(cell["layout"]) if "layout" in cell else layout
        for spec in table.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows.append(Row(
                name=spec["name"], bench=bench, figure=figure, unit=spec.get("unit", ""),
                low=_limit(spec.get("min"), f"min of row {spec['name']}"),
                high=_limit(spec.get("max"), f"max of row {spec['name']}"),
                stretch=spec.get("stretch", False), samples=spec.get("samples"), at=dict(spec.get("at", {})),
            ))
    if not benches:
        raise BenchError(f"{path} names no bench")
    return Config(Path(path), benches, rows, corners, schematic, layout)


def deck_figures(deck):
    """Names that a deck echoes as 'name = value', in the order of the deck."""
    try:
        text = Path(deck).read_text()
    except FileNotFoundError:
        raise BenchError(f"deck {deck} does not exist")
    names = []
    for name in ECHO_FIGURE.findall(text):
        if name not in names:
            names.append(name)
    if not names:
        raise BenchError(f"deck {deck} prints no figure")
    return names


def parse_log(text, where):
    """Figures printed in one run's log, each as a list in print order. A figure line whose
    value is not a number, and an error line, stop the read with the point named."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.match(line):
            raise BenchError(f"{where}: the run failed: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if match is None:
            if ASSIGNMENT.match(line):
                raise BenchError(f"{where}: line {number} is not a figure: {line.strip()}")
            continue
        name, value = match.group(1), match.group(2)
        try:
            number_value = float(value)
        except ValueError:
            raise BenchError(f"{where}: line {number} is not a figure: {line.strip()}")
        if not math.isfinite(number_value):
            raise BenchError(f"{where}: {name} is {value} (line {number})")
        figures.setdefault(name, []).append(number_value)
    return figures


def parse_point(folder_name, corners):
    """Corner and parameters of a run folder named like ss_cload_50p_temp_27.0_vdd_1.5."""
    for corner in sorted(corners, key=len, reverse=True):
        if folder_name == corner or folder_name.startswith(corner + "_"):
            rest = folder_name[len(corner) + 1:]
            break
    else:
        raise BenchError(f"run folder {folder_name} names no known corner")
    tokens = rest.split("_") if rest else []
    if len(tokens) % 2:
        raise BenchError(f"run folder {folder_name} does not split into name and value pairs")
    params = []
    for name, value in zip(tokens[0::2], tokens[1::2]):
        if not re.fullmatch(r"[A-Za-z]\w*", name):
            raise BenchError(f"run folder {folder_name}: '{name}' is not a parameter name")
        try:
            spice_number(value)
        except BenchError:
            raise BenchError(f"run folder {folder_name}: the value of {name}, '{value}', is not a number")
        params.append((name, value))
    return Point(corner, tuple(sorted(params)))


def parse_stdout(text, bench):
    """Per-point verdicts that signoff sim printed for one bench: label -> None for a run that
    printed figures, or the failure that it printed. The mismatch samples of a point share one
    line, under the label with ' mismatch' added."""
    verdicts = {}
    for line in text.splitlines():
        match = POINT_LINE.match(line)
        if match is None or match.group(1) != bench:
            continue
        label = f"{match.group(2)}{match.group(3)}{match.group(4) or ''}"
        verdict = match.group(5).strip()
        if label in verdicts:
            raise BenchError(f"{bench} {label}: signoff sim printed the point twice")
        if not FIGURE_LIST.match(re.sub(r"\(sigma [^)]*\)", "", verdict)):
            verdicts[label] = verdict
        elif re.search(r"=none\b", verdict):
            verdicts[label] = f"a figure read none: {verdict}"
        else:
            verdicts[label] = None
    return verdicts


@dataclass
class BenchResult:
    name: str
    figures: list  # figure names in column order
    runs: dict  # Point -> {figure: [values]}
    folders: dict  # Point -> run folder

    def values(self, figure, row=None, overrides=None):
        """(value, point, index) of every printed value of a figure, at the points a row covers."""
        found = []
        for point, figures in self.runs.items():
            if row is not None and not row.covers(point, overrides):
                continue
            for index, value in enumerate(figures.get(figure, [])):
                found.append((value, point, index))
        return found


def read_bench(runs_dir, bench, deck, corners, stdout_text):
    """Every run of one bench under runs_dir/spec/BENCH, checked against the deck and against what
    signoff sim printed. Every problem is collected, so one error lists all the failed points."""
    folder = Path(runs_dir) / "spec" / bench
    if not folder.is_dir():
        raise BenchError(f"{bench}: no runs in {folder}")
    required = deck_figures(deck)
    verdicts = parse_stdout(stdout_text, bench)
    problems, runs, folders, names, seen = [], {}, {}, list(required), {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        try:
            point = parse_point(run.name, corners)
        except BenchError as exc:
            problems.append(f"{bench}: {exc}")
            continue
        where = f"{bench} {point.label}"
        key = point_key(point)
        if key in seen:
            problems.append(f"{where}: two run folders for one point ({seen[key]} and {run.name})")
            continue
        seen[key] = run.name
        log = run / "run.log"
        if not log.is_file():
            problems.append(f"{where}: no run.log in {run}")
            continue
        verdict = verdicts.get(verdict_label(point), "signoff sim printed nothing for it")
        if verdict is not None:
            problems.append(f"{where}: the run failed: {verdict}")
            continue
        try:
            figures = parse_log(log.read_text(errors="replace"), where)
        except BenchError as exc:
            problems.append(str(exc))
            continue
        missing = [name for name in required if name not in figures]
        if missing:
            problems.append(f"{where}: {', '.join(missing)} not printed")
            continue
        counts = {len(values) for values in figures.values()}
        if len(counts) != 1:
            problems.append(f"{where}: figures printed unequal numbers of times ({', '.join(f'{k} {len(v)}' for k, v in figures.items())})")
            continue
        for name in figures:
            if name not in names:
                names.append(name)
        runs[point] = figures
        folders[point] = run
    tried = {verdict_label(parse_point(name, corners)) for name in seen.values()}
    for label, verdict in verdicts.items():
        if label not in tried:
            said = f" ({verdict})" if verdict else ""
            problems.append(f"{bench} {label}: printed by signoff sim but has no run folder{said}")
    for name in names:
        having = [point for point in runs if name in runs[point]]
        if len(having) != len(runs):
            lacking = [point for point in runs if name not in runs[point]]
            problems.append(f"{bench}: {name} is printed at {len(having)} of {len(runs)} points, such as "
                            f"{having[0].label}, and not at {lacking[0].label}")
    if problems:
        raise BenchError(joined(problems))
    if not runs:
        raise BenchError(f"{bench}: no runs in {folder}")
    return BenchResult(bench, names, runs, folders)


def verdict_label(point):
    """The label under which signoff sim prints a run: its own, or the shared line of its samples."""
    return point.label if point.get("sample") is None else f"{point.without('sample').label} mismatch"


def point_key(point):
    """A point with its values as numbers, so that temp=27 and temp=27.0 are one point."""
    return (point.corner, tuple((name, spice_number(value)) for name, value in point.params))


def joined(problems, most=6):
    """One error line; past a handful of points the rest are counted, not listed."""
    if len(problems) <= most:
        return "; ".join(problems)
    return "; ".join(problems[:most]) + f"; and {len(problems) - most} more"


def worst(entries, sense):
    """The entry with the greatest value for sense 'max' and the least for 'min'; the first of
    equal values wins."""
    if not entries:
        raise BenchError("no values to pick from")
    if sense not in ("max", "min"):
        raise BenchError(f"unknown sense {sense}")
    best = entries[0]
    for entry in entries[1:]:
        if (entry[0] > best[0]) if sense == "max" else (entry[0] < best[0]):
            best = entry
    return best


def judge(row, entries):
    """Worst value of a row over its entries, its margin against the row's limit (positive when
    met, in the row's unit) and whether it is met. A row with both bounds is judged on the
    smaller margin."""
    verdicts = []
    if row.high is not None:
        value, point, index = worst(entries, "max")
        verdicts.append((row.high - value, value, point, index))
    if row.low is not None:
        value, point, index = worst(entries, "min")
        verdicts.append((value - row.low, value, point, index))
    if not verdicts:
        raise BenchError(f"row {row.name} has no limit")
    margin, value, point, index = min(verdicts, key=lambda verdict: verdict[0])
    return {"value": value, "point": point, "index": index, "margin": margin, "met": margin >= 0}


def row_points(rows, at):
    """Parameter combinations of the rows' sweeps, with --at values in place of the rows'."""
    combos = set()
    for row in rows:
        sweep = {name: (values if isinstance(values, list) else [values]) for name, values in row.at.items()}
        sweep.update(at)
        names = sorted(sweep)
        for values in itertools.product(*(sweep[name] for name in names)):
            combos.add(tuple(zip(names, (str(value) for value in values))))
    return combos


def bench_points(config, bench, corners, at):
    """Parameter combinations that signoff sim runs for a bench: each non-sample row's sweep,
    with --at values in place of the row's."""
    combos = row_points([row for row in config.rows if row.bench == bench and not row.samples], at)
    if not combos:
        # a bench without rows runs once per corner, at the --at values if any
        combos = row_points([Row("", bench, "")], at)
    return combos


def expected_labels(config, bench, corners, at):
    labels = set()
    for combo in bench_points(config, bench, corners, at):
        for corner in corners:
            labels.add(" ".join([corner] + [f"{name}={value}" for name, value in combo]))
    return labels


def label_key(label):
    corner, *pairs = label.split(" ")
    return (corner, tuple(sorted((name, spice_number(value)) for name, value in (pair.split("=", 1) for pair in pairs))))


def matches_expected(found, expected):
    """Expected labels without a run, with values compared as numbers (27 against 27.0)."""
    have = {label_key(label) for label in found}
    return {label for label in expected if label_key(label) not in have}


def unexpected(found, expected):
    """Runs at points that were not asked for, such as a corner or a sample of an earlier call."""
    wanted = {label_key(label) for label in expected}
    return {label for label in found if label_key(label) not in wanted}


# tables

def write_csv(result, path):
    keys = sorted({name for point in result.runs for name, _ in point.params})
    ordered = [name for name in ("vdd", "temp") if name in keys] + [name for name in keys if name not in ("vdd", "temp")]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", *ordered, "n", *result.figures])
        for point in sorted(result.runs, key=lambda item: (item.corner, [spice_number(item.get(name) or 0) for name in ordered])):
            figures = result.runs[point]
            count = len(next(iter(figures.values())))
            for index in range(count):
                writer.writerow([point.corner, *(point.get(name) or "" for name in ordered), index,
                                 *(f"{figures[name][index]:.6g}" for name in result.figures)])


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{path} does not exist; build the block with make first")
    except json.JSONDecodeError as exc:
        raise BenchError(f"{path} is not valid JSON: {exc}")


def load_predictions(build_dir):
    path = Path(build_dir) / "predictions.json"
    if not path.is_file():
        return None
    data = read_json(path)
    kinds = {"points": list, "worst": dict, "class_b_edges": dict}
    if not isinstance(data, dict) or any(not isinstance(data.get(key, kind()), kind) for key, kind in kinds.items()):
        raise BenchError(f"{path} does not hold the tables of kelsize size")
    return data


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"predictions.json: {where} is {value!r}, not a number")
    return float(value)


def row_prediction(predictions, row):
    if not predictions or "worst" not in predictions:
        return None
    entry = predictions["worst"].get(row.name)
    if entry is None:
        return None
    if not isinstance(entry, dict) or "value" not in entry:
        raise BenchError(f"predictions.json: the entry of {row.name} has no value")
    return finite(entry["value"], f"the worst {row.name}"), entry.get("point") or "-"


def predicted_points(predictions):
    """predictions.json as (conditions, figures) pairs: the v2 budgets' points and the v3 class-B
    edges, each figure under its key in PREDICTED."""
    pairs = []
    for entry in predictions.get("points", []):
        if not isinstance(entry, dict):
            raise BenchError("predictions.json: a point is not a table")
        try:
            conditions = {"corner": entry["corner"], "temp": str(entry["temp"]), "vdd": str(entry["vdd"])}
        except (KeyError, TypeError):
            raise BenchError("predictions.json: a point has no corner, temp or vdd")
        pairs.append((conditions, {key: entry[key] for key in PREDICTED if key in entry}))
    for label, entry in predictions.get("class_b_edges", {}).items():
        if not isinstance(entry, dict):
            raise BenchError(f"predictions.json: the class-B edges at {label} are not a table")
        corner, *rest = label.split(" ")
        conditions = {"corner": corner}
        for pair in rest:
            name, _, value = pair.partition("=")
            conditions[name] = value
        figures = {}
        for edge in ("fall", "rise"):
            for key in ("peak_ua", "slew_vus"):
                try:
                    figures[f"{edge}.{key}"] = entry[edge][key]
                except (KeyError, TypeError):
                    raise BenchError(f"predictions.json: {label} has no {edge} {key}")
        pairs.append((conditions, figures))
    for conditions, figures in pairs:
        for key, value in figures.items():
            figures[key] = finite(value, f"{key} at {conditions_label(conditions)}")
    return pairs


def covers(conditions, point):
    for name, value in conditions.items():
        if name == "corner":
            if value != point.corner:
                return False
        else:
            mine = point.get(name)
            if mine is None or not same_value(mine, value):
                return False
    return True


def conditions_label(conditions):
    return " ".join([conditions["corner"]] + [f"{name}={value}" for name, value in conditions.items() if name != "corner"])


def predicted_figures(predictions, results):
    """For each predicted figure with a bench run: the worst predicted and the worst simulated
    value with their points, and the prediction at the simulated worst point."""
    if not predictions:
        return []
    pairs = predicted_points(predictions)
    table = []
    for key, (bench, figure, sense, where) in PREDICTED.items():
        result = results.get(bench)
        predicted = [(figures[key], conditions_label(conditions), 0) for conditions, figures in pairs if key in figures]
        if result is None or figure not in result.figures or not predicted:
            continue
        simulated = [entry for entry in result.values(figure) if covers(where, entry[1])]
        if not simulated:
            continue
        low = worst(predicted, sense)
        value, point, _ = worst(simulated, sense)
        there = [figures[key] for conditions, figures in pairs if key in figures and covers(conditions, point)]
        table.append({"key": key, "figure": f"{bench}.{figure}", "sense": sense, "predicted": low[0],
                      "predicted_at": low[1], "simulated": value, "simulated_at": point.label,
                      "at_point": there[0] if there else None})
    return table


def fmt(value):
    return f"{value:.4g}"


def corner_table(results, config, at=None):
    """Worst of each row at each corner, with the supply, temperature and load where it falls."""
    corners = []
    for result in results.values():
        for point in result.runs:
            if point.corner not in corners:
                corners.append(point.corner)
    corners.sort(key=lambda name: config.corners.index(name) if name in config.corners else len(config.corners))
    out = io.StringIO()
    out.write("\n## Worst of each row at each corner\n\n")
    out.write("| Row | Limit | " + " | ".join(corners) + " |\n|---|---|" + "---|" * len(corners) + "\n")
    for row in config.rows:
        result = results.get(row.bench)
        if result is None or row.samples:
            continue
        cells = []
        for corner in corners:
            entries = [entry for entry in result.values(row.figure, row, at) if entry[1].corner == corner]
            if not entries:
                cells.append("-")
                continue
            verdict = judge(row, entries)
            where = ", ".join(value for _, value in verdict["point"].params)
            cells.append(f"{fmt(verdict['value'])}{'' if verdict['met'] else ' missed'} ({where})")
        out.write(f"| {row.name} | {row.limit_text} | " + " | ".join(cells) + " |\n")
    return out.getvalue()


def summary(results, config, predictions, netlist, at=None):
    out = io.StringIO()
    out.write(f"# Characterisation of {netlist}\n\n")
    out.write(f"Configuration {config.path}; worst value of each figure over every point run, and margin against the row (positive when met).\n\n")
    out.write("| Row | Limit | Unit | Worst | Where | Margin | Status | Predicted worst | Where predicted |\n")
    out.write("|---|---|---|---|---|---|---|---|---|\n")
    for row in config.rows:
        result = results.get(row.bench)
        if result is None or row.samples:
            continue
        entries = result.values(row.figure, row, at)
        if not entries:
            raise BenchError(f"row {row.name}: {row.bench}.{row.figure} has no value at the row's points")
        verdict = judge(row, entries)
        status = ("met" if verdict["met"] else "missed") + (" (stretch)" if row.stretch else "")
        prediction = row_prediction(predictions, row)
        predicted = (fmt(prediction[0]), prediction[1]) if prediction else ("-", "-")
        out.write(f"| {row.name} | {row.limit_text} | {row.unit} | {fmt(verdict['value'])} | {verdict['point'].label} | "
                  f"{fmt(verdict['margin'])} | {status} | {predicted[0]} | {predicted[1]} |\n")
    out.write(corner_table(results, config, at))
    table = predicted_figures(predictions, results)
    if table:
        out.write("\n## Predictions beside the benches\n\n")
        out.write("| Prediction | Figure | Worst is | Predicted | Where | Simulated | Where | Predicted there |\n")
        out.write("|---|---|---|---|---|---|---|---|\n")
        for entry in table:
            there = fmt(entry["at_point"]) if entry["at_point"] is not None else "-"
            out.write(f"| {entry['key']} | {entry['figure']} | {'greatest' if entry['sense'] == 'max' else 'least'} | "
                      f"{fmt(entry['predicted'])} | {entry['predicted_at']} | {fmt(entry['simulated'])} | "
                      f"{entry['simulated_at']} | {there} |\n")
    out.write("\n## Every printed figure\n\n| Figure | Least | Where | Greatest | Where | Values |\n|---|---|---|---|---|---|\n")
    for name in sorted(results):
        result = results[name]
        for figure in result.figures:
            entries = result.values(figure)
            low, high = worst(entries, "min"), worst(entries, "max")
            out.write(f"| {name}.{figure} | {fmt(low[0])} | {low[1].label} | {fmt(high[0])} | {high[1].label} | {len(entries)} |\n")
    return out.getvalue()


# running

def finished(text, bench):
    """signoff sim ends on the line that says where the runs are; text without it was cut off."""
    if not any(line.startswith("Not a sign-off") for line in text.splitlines()):
        tail = " ".join(text.strip().splitlines()[-3:])
        raise BenchError(f"signoff sim {bench} did not finish: {tail}")


def signoff_command():
    command = shutil.which("signoff")
    if command is None:
        raise BenchError("the signoff command is not on PATH")
    return command


def run_bench(config, bench, runs_dir, corners, at, schematic, jobs, total, report, samples=0, seed=None):
    """signoff sim for one bench, with a progress line as run folders finish. Returns the text
    that signoff sim printed."""
    command = [signoff_command(), "sim", str(config.path), bench, "--corner", ",".join(corners),
               "--samples", str(samples), "--out", str(runs_dir)]
    if seed is not None:
        command += ["--seed", str(seed)]
    for name, values in at.items():
        command += ["--at", f"{name}={','.join(f'{value:g}' if isinstance(value, float) else str(value) for value in values)}"]
    if schematic:
        command.append("--schematic")
    if jobs:
        command += ["-j", str(jobs)]
    done = threading.Event()
    start = time.monotonic()

    def watch():
        shown = -1
        while not done.wait(10):
            finished = 0
            for log in (Path(runs_dir) / "spec" / bench).glob("*/run.log"):
                try:
                    text = log.read_text(errors="replace")
                except OSError:
                    continue
                if DONE_NOTE in text or any(ERROR_LINE.match(line) for line in text.splitlines()):
                    finished += 1
            if finished != shown:
                shown = finished
                report(f"{bench}: {finished} of {total} runs done ({time.monotonic() - start:.0f} s)")

    watcher = threading.Thread(target=watch, daemon=True)
    watcher.start()
    try:
        completed = subprocess.run(command, capture_output=True, text=True)
    finally:
        done.set()
        watcher.join()
    text = completed.stdout + completed.stderr
    if completed.returncode not in (0, 1):
        tail = " ".join(text.strip().splitlines()[-3:])
        raise BenchError(f"signoff sim {bench} exited with {completed.returncode}: {tail}")
    finished(text, bench)
    report(f"{bench}: {total} runs in {time.monotonic() - start:.0f} s")
    return text


def open_config(build_dir, config_path, corners, benches, schematic, reuse):
    """The configuration of a block's build folder, checked against the options."""
    build_dir = Path(build_dir)
    if not build_dir.is_dir():
        raise BenchError(f"{build_dir} does not exist; build the block with make first")
    config = load_config(config_path)
    if config.schematic is None or config.schematic.resolve().parent != build_dir.resolve():
        raise BenchError(f"{config_path} judges {config.schematic}, not the netlist in {build_dir}")
    if not config.schematic.is_file():
        raise BenchError(f"{config.schematic} does not exist; build the block with make first")
    if not schematic and not reuse and (config.layout is None or not config.layout.is_file()):
        raise BenchError(f"no layout at {config.layout} to extract; lay the block out or pass --schematic")
    unknown = [corner for corner in corners if corner not in config.corners]
    if unknown:
        raise BenchError(f"corner {', '.join(unknown)} is not in {config_path} (it has {', '.join(config.corners)})")
    unknown = [name for name in benches if name not in config.benches]
    if unknown:
        raise BenchError(f"bench {', '.join(unknown)} is not in {config_path} (it has {', '.join(config.benches)})")
    return config


def sweep_overrides(vdd, temps):
    at = {}
    if vdd:
        at["vdd"] = list(vdd)
    if temps:
        at["temp"] = list(temps)
    return at


def runs_folder(out_dir):
    """The folder of signoff's runs; what else the output folder holds is left alone until the new
    tables replace their own names."""
    if out_dir.exists() and not out_dir.is_dir():
        raise BenchError(f"{out_dir} is a file, not a folder")
    (out_dir / "runs").mkdir(parents=True, exist_ok=True)
    return out_dir / "runs"


def collect(config, benches, runs_root, corners, at, schematic, jobs, reuse, report, expected_of, samples=0, seed=None):
    """Run (or with reuse, read again) each bench and read its runs; every expected point must have one."""
    netlist = "schematic" if schematic else "extracted"
    results = {}
    for index, bench in enumerate(benches, 1):
        expected = expected_of(bench)
        runs_dir = runs_root / bench
        log = runs_root / f"{bench}.log"
        if reuse:
            if not log.is_file():
                raise BenchError(f"{bench}: no earlier run in {runs_dir} to reuse")
            text = log.read_text()
        else:
            report(f"bench {index} of {len(benches)}: {bench}, {len(expected)} runs on the {netlist} netlist")
            text = run_bench(config, bench, runs_dir, corners, at, schematic, jobs, len(expected), report,
                             samples=samples, seed=seed)
            log.write_text(text)
        finished(text, bench)
        result = read_bench(runs_dir, bench, config.benches[bench], config.corners, text)
        check_values(runs_dir, bench, config, result)
        labels = {point.label for point in result.runs}
        missing = matches_expected(labels, expected)
        if missing:
            raise BenchError(f"{bench}: no run at {len(missing)} of {len(expected)} points, such as {sorted(missing)[0]}")
        extra = unexpected(labels, expected)
        if extra:
            raise BenchError(f"{bench}: {len(extra)} runs at points that were not asked for, such as {sorted(extra)[0]}")
        results[bench] = result
    return results


def check_values(runs_dir, bench, config, result):
    """Hold the figures read from the logs against the row values that signoff sim wrote to
    values.csv, so that the two readings of a run cannot differ unnoticed."""
    path = Path(runs_dir) / "spec" / "values.csv"
    if not path.is_file():
        raise BenchError(f"{bench}: signoff sim left no {path}")
    rows = {row.name: row for row in config.rows if row.bench == bench}
    points = {point_key(point): point for point in result.runs}
    recorded = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BenchError(f"{path} has no row, where and value columns")
        for number, record in enumerate(reader, 2):
            row = rows.get(record["row"])
            if row is None:
                raise BenchError(f"{path}:{number}: {record['row']} is not a row of bench {bench}")
            try:
                key = label_key((record["where"] or "").replace(" sample ", " sample="))
                value = float(record["value"])
            except (BenchError, ValueError, IndexError):
                raise BenchError(f"{path}:{number} does not read: {','.join(str(item) for item in record.values())}")
            recorded.setdefault((row.name, key), []).append(value)
    for (name, key), values in recorded.items():
        point = points.get(key)
        if point is None:
            raise BenchError(f"{path}: row {name} has values at a point without a run ({key[0]} {key[1]})")
        ours = result.runs[point].get(rows[name].figure, [])
        agree = len(ours) == len(values) and all(math.isclose(first, second, rel_tol=1e-4, abs_tol=1e-12)
                                                 for first, second in zip(sorted(ours), sorted(values)))
        if not agree:
            raise BenchError(f"{bench} {point.label}: values.csv gives {name} = {values}, the log {ours}")


def publish(staging, out_dir):
    """Move what the staging folder holds into the output folder, once all of it is written."""
    written = []
    for item in sorted(staging.iterdir()):
        target = out_dir / item.name
        item.replace(target)
        written.append(target)
    staging.rmdir()
    return written


def staging_folder(out_dir):
    return Path(tempfile.mkdtemp(prefix=".kelsize-", dir=out_dir))


def characterise(build_dir, config_path=None, corners=CORNERS, vdd=None, temps=None, benches=None, schematic=False,
                 jobs=None, out=None, reuse=False, plots=True, report=print):
    build_dir = Path(build_dir)
    config_path = Path(config_path) if config_path else default_config(build_dir)
    names = list(benches) if benches else list(load_config(config_path).benches)
    config = open_config(build_dir, config_path, corners, names, schematic, reuse)
    at = sweep_overrides(vdd, temps)
    out_dir = Path(out) if out else Path("build") / "bench" / build_dir.name
    runs_root = runs_folder(out_dir)
    results = collect(config, names, runs_root, corners, at, schematic, jobs, reuse, report,
                      lambda bench: expected_labels(config, bench, corners, at))

    predictions = load_predictions(build_dir)
    staging = staging_folder(out_dir)
    for bench, result in results.items():
        write_csv(result, staging / f"{bench}.csv")
    netlist = "schematic" if schematic else "extracted"
    text = summary(results, config, predictions, f"{config.schematic} ({netlist})", at)
    if plots:
        from kelsize import bench_plots

        text += bench_plots.draw(results, staging)
    (staging / "summary.md").write_text(text)
    return publish(staging, out_dir)
