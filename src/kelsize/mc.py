"""Mismatch characterisation: the track, supply and step benches under mismatch samples through
signoff sim, their statistics against the rows, and the offset of the block's model split by
device group."""

import csv
import io
import math
from pathlib import Path

from kelsize import mc_plots
from kelsize.bench import (BenchError, collect, default_config, expected_labels, open_config, publish, read_json,
                           row_points, runs_folder, spice_number, staging_folder, sweep_overrides, worst)

BENCHES = ("track", "supply", "step")
LEVELS = (0.15, 0.75, 1.35)
# figures of the summary: the row each is held to, and how its worst sample is picked; a signed
# offset is held to the tracking row by its magnitude
FIGURES = (
    ("track.offset_lo_mv", "tracking_mc", "magnitude"),
    ("track.offset_mid_mv", "tracking_mc", "magnitude"),
    ("track.offset_hi_mv", "tracking_mc", "magnitude"),
    ("track.err_mv", "tracking_mc", "max"),
    ("track.classb_n_na", "classb_n_quiescent_mc", "max"),
    ("track.classb_p_na", "classb_p_quiescent_mc", "max"),
    ("supply.iq_ua", "quiescent_current", "max"),
    ("step.ts_rise_us", "settling_rise", "max"),
    ("step.ts_fall_us", "settling_fall", "max"),
)
OFFSET_FIGURES = {0.15: "track.offset_lo_mv", 0.75: "track.offset_mid_mv", 1.35: "track.offset_hi_mv"}


def mean_sigma(values):
    """Mean and sample standard deviation; two values at least."""
    if len(values) < 2:
        raise BenchError(f"a sigma needs two samples or more, not {len(values)}")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def worst_sample(entries, pick):
    """(value, sample) with the greatest value, the least, or the greatest magnitude; the first
    of equal ones wins."""
    if pick != "magnitude":
        value, sample, _ = worst([(value, sample, 0) for value, sample in entries], pick)
        return value, sample
    if not entries:
        raise BenchError("no values to pick from")
    best = entries[0]
    for entry in entries[1:]:
        if abs(entry[0]) > abs(best[0]):
            best = entry
    return best


def misses(values, row, pick):
    count = 0
    for value in values:
        value = abs(value) if pick == "magnitude" else value
        if (row.high is not None and value > row.high) or (row.low is not None and value < row.low):
            count += 1
    return count


def join_samples(results):
    """One record per (corner, vdd, temp, sample) with every figure of every bench as bench.figure.
    A figure printed more than once in a run keeps its values as name_1, name_2 and so on."""
    records = {}
    for bench, result in results.items():
        for point, figures in result.runs.items():
            sample = point.get("sample")
            if sample is None:
                continue
            key = (point.corner, spice_number(point.get("vdd")), spice_number(point.get("temp")), int(sample))
            record = records.setdefault(key, {})
            for name, values in figures.items():
                names = [f"{bench}.{name}"] if len(values) == 1 else [f"{bench}.{name}_{index}" for index in range(len(values))]
                for column, value in zip(names, values):
                    if column in record:
                        raise BenchError(f"{bench} {point.label}: two runs of one sample print {column}")
                    record[column] = value
    return records


def nominal(results):
    """For the systematic part, the run without mismatch at the point of each bench's samples,
    by (corner, vdd, temp); a supply run at another ramp is not one of them."""
    found = {}
    for bench, result in results.items():
        sampled = {point.without("sample") for point in result.runs if point.get("sample") is not None}
        for point, figures in result.runs.items():
            if point not in sampled:
                continue
            key = (point.corner, spice_number(point.get("vdd")), spice_number(point.get("temp")))
            for name, values in figures.items():
                found.setdefault(key, {}).setdefault(f"{bench}.{name}", []).extend(values)
    return found


def statistics(records, config, nominals=None):
    """Mean, sigma, worst sample and misses of each summary figure at each (corner, vdd, temp)."""
    rows = {row.name: row for row in config.rows}
    groups = sorted({key[:3] for key in records})
    table = []
    for group in groups:
        members = {key[3]: record for key, record in records.items() if key[:3] == group}
        for figure, row_name, pick in FIGURES:
            entries = [(record[figure], sample) for sample, record in sorted(members.items()) if figure in record]
            if not entries:
                continue
            if len(entries) != len(members):
                raise BenchError(f"{figure} is missing from {len(members) - len(entries)} samples at "
                                 f"{group[0]}, {group[1]:g} V, {group[2]:g} C")
            row = rows.get(row_name)
            if row is None:
                raise BenchError(f"{config.path} has no row {row_name} for {figure}")
            mean, sigma = mean_sigma([value for value, _ in entries])
            value, sample = worst_sample(entries, pick)
            reference = (nominals or {}).get(group, {}).get(figure)
            table.append({"group": group, "figure": figure, "row": row, "count": len(entries), "mean": mean,
                          "sigma": sigma, "worst": value, "sample": sample,
                          "misses": misses([value for value, _ in entries], row, pick),
                          "nominal": max(reference, key=abs) if reference else None})
    return table


# offset decomposition

def decomposition(build_dir, groups, tables="build/lut"):
    """Input-referred offset sigma (mV) of each device group at each level, from the block's
    model, at each (corner, vdd, temp) of the runs. None with the reason when the block has no
    model of its offset."""
    from kelsize import v3_edges
    from kelsize.buffer_model import ColumnBuffer, ModelError
    from kelsize.mismatch import MismatchError
    from kelsize.sizing import Point

    from kelsize.v3_model import V3Buffer

    sizes = read_json(Path(build_dir) / "sizes.json")
    v3 = v3_edges.applies(sizes)
    found = {}
    for corner, vdd, temp in groups:
        point = Point(corner, float(temp), float(vdd))
        try:
            if v3:
                # v3 has one term for each matched pair of its sizing budget
                model = V3Buffer(sizes, point, root=tables)
                found[corner, vdd, temp] = {level: {name: value * 1e3 for name, value in model.offset_terms(level).items()}
                                            for level in LEVELS}
            else:
                model = ColumnBuffer(sizes, point, root=tables)
                found[corner, vdd, temp] = {level: {name: value * 1e3 for name, value in model.offset_groups(level).items()}
                                            for level in LEVELS}
        except (ModelError, LookupError, MismatchError) as exc:
            raise BenchError(f"offset model at {corner}, {vdd:g} V, {temp:g} C: {exc}")
    return found, None


def total(groups):
    return math.sqrt(sum(value ** 2 for value in groups.values()))


def offset_table(found, records):
    """Rows of the decomposition beside the Monte Carlo sigma of the signed offset at each level."""
    table = []
    for group, levels in sorted(found.items()):
        for level, parts in levels.items():
            figure = OFFSET_FIGURES[level]
            values = [record[figure] for key, record in records.items() if key[:3] == group and figure in record]
            measured = mean_sigma(values)[1] if len(values) >= 2 else None
            table.append({"group": group, "level": level, "parts": parts, "total": total(parts), "measured": measured})
    return table


# output

def write_samples(records, path):
    columns = sorted({column for record in records.values() for column in record},
                     key=lambda name: (BENCHES.index(name.split(".")[0]) if name.split(".")[0] in BENCHES else 9, name))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd", "temp", "sample", *columns])
        for key in sorted(records):
            record = records[key]
            writer.writerow([key[0], f"{key[1]:g}", f"{key[2]:g}", key[3],
                             *(f"{record[column]:.6g}" if column in record else "" for column in columns)])


def where(group):
    return f"{group[0]}, {group[1]:g} V, {group[2]:g} C"


def summary(stats, offsets, reason, runs, seed, netlist):
    out = io.StringIO()
    out.write(f"# Mismatch samples of {netlist}\n\n")
    out.write(f"{runs} samples at each point, seed {seed}. Sigma is the sample standard deviation. A signed offset "
              "is held to the tracking row by its magnitude; the nominal value is the run without mismatch.\n\n")
    out.write("| Point | Figure | Row | Limit | Nominal | Mean | Sigma | Worst | Sample | Misses |\n")
    out.write("|---|---|---|---|---|---|---|---|---|---|\n")
    for entry in stats:
        nominal_text = f"{entry['nominal']:.4g}" if entry["nominal"] is not None else "-"
        out.write(f"| {where(entry['group'])} | {entry['figure']} | {entry['row'].name} | {entry['row'].limit_text} "
                  f"{entry['row'].unit} | {nominal_text} | {entry['mean']:.4g} | {entry['sigma']:.4g} | {entry['worst']:.4g} | "
                  f"{entry['sample']} | {entry['misses']} of {entry['count']} |\n")
    out.write("\n## Offset by device group\n\n")
    if offsets is None:
        out.write(f"Not computed: {reason}.\n")
        return out.getvalue()
    names = list(offsets[0]["parts"]) if offsets else []
    out.write("Input-referred sigma in mV from the kit's threshold mismatch and the model's gm ratios, beside the "
              "sigma of the signed offset over the samples at the same level.\n\n")
    out.write("| Point | INP | " + " | ".join(names) + " | Total | Samples | Samples / total |\n")
    out.write("|---|---|" + "---|" * len(names) + "---|---|---|\n")
    for entry in offsets:
        measured = entry["measured"]
        ratio = f"{measured / entry['total']:.2f}" if measured is not None and entry["total"] > 0 else "-"
        measured_text = f"{measured:.3g}" if measured is not None else "-"
        out.write(f"| {where(entry['group'])} | {entry['level']:g} V | "
                  + " | ".join(f"{entry['parts'][name]:.3g}" for name in names)
                  + f" | {entry['total']:.3g} | {measured_text} | {ratio} |\n")
    return out.getvalue()


def characterise(build_dir, config_path=None, runs=40, seed=7, vdd=(1.35,), temps=None, corners=("tt",),
                 benches=BENCHES, schematic=False, jobs=None, out=None, reuse=False, plots=True, report=print):
    build_dir = Path(build_dir)
    if runs < 2:
        raise BenchError(f"--runs must be 2 or more for a sigma, not {runs}")
    if config_path is None:
        config_path = default_config(build_dir, "_mc")
        if not config_path.is_file():
            config_path = default_config(build_dir)
    config = open_config(build_dir, config_path, corners, benches, schematic, reuse)
    sampled = {row.bench for row in config.rows if row.samples}
    unsampled = [bench for bench in benches if bench not in sampled]
    if unsampled:
        raise BenchError(f"{config_path} has no mismatch row for {', '.join(unsampled)}")
    at = sweep_overrides(vdd, temps)
    out_dir = Path(out) if out else Path("build") / "mc" / build_dir.name
    runs_root = runs_folder(out_dir)
    results = collect(config, list(benches), runs_root, corners, at, schematic, jobs, reuse, report,
                      lambda bench: sample_labels(config, bench, corners, at, runs, seed)
                      | expected_labels(config, bench, corners, at), samples=runs, seed=seed)

    records = join_samples(results)
    stats = statistics(records, config, nominal(results))
    found, reason = decomposition(build_dir, sorted({key[:3] for key in records}))
    offsets = offset_table(found, records) if found is not None else None

    staging = staging_folder(out_dir)
    write_samples(records, staging / "samples.csv")
    netlist = "schematic" if schematic else "extracted"
    text = summary(stats, offsets, reason, runs, seed, f"{config.schematic} ({netlist})")
    if plots:
        text += mc_plots.draw(records, results.get("track"), staging)
    (staging / "summary.md").write_text(text)
    return publish(staging, out_dir)


def sample_number(seed, index):
    """The number that signoff sim gives sample index (1 onwards) of a draw."""
    return abs(seed) % 100000 * 10000 + index


def sample_labels(config, bench, corners, at, runs, seed):
    """Labels of the sample runs that signoff sim makes for a bench: its mismatch rows' points
    with the --at values, one for each sample of the draw."""
    combos = row_points([row for row in config.rows if row.bench == bench and row.samples], at)
    labels = set()
    for combo in combos:
        for corner in corners:
            for sample in range(1, runs + 1):
                pairs = sorted(list(combo) + [("sample", str(sample_number(seed, sample)))])
                labels.add(" ".join([corner] + [f"{name}={value}" for name, value in pairs]))
    return labels
