"""Plots of kelsize bench, drawn from the raw files that the step, loop and track benches write
and from the supply bench's table."""

import logging
from pathlib import Path

import numpy as np

from kelsize.bench import BenchError, spice_number, worst

# the deck's settling windows (benches/step.sp)
EDGES = {"rise": ("ts_rise_us", 1.5e-6, 12e-6), "fall": ("ts_fall_us", 11.5e-6, 22e-6)}


def read_raw(path, names):
    """Vectors of an ngspice raw file as real arrays; a missing file or vector stops the plot."""
    from spicelib import RawRead

    logging.getLogger("spicelib").setLevel(logging.ERROR)
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no raw file {path}")
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as exc:  # spicelib raises plain exceptions on a damaged file
        raise BenchError(f"{path} cannot be read: {exc}")
    have = {name.lower(): name for name in raw.get_trace_names()}
    vectors = {}
    for name in names:
        if name.lower() not in have:
            raise BenchError(f"{path} has no vector {name} (it has {', '.join(have.values())})")
        vectors[name] = np.real(np.asarray(raw.get_trace(have[name.lower()]).get_wave(0)))
    return vectors


def crossover(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin of a loop gain, at the first fall through 0 dB,
    interpolated on a log frequency axis."""
    for index in range(1, len(frequency)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            log_f = np.log10(frequency[index - 1]) + fraction * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
            phase = phase_deg[index - 1] + fraction * (phase_deg[index] - phase_deg[index - 1])
            return 10 ** log_f, 180 + phase
    raise BenchError("the loop gain never falls through 0 dB")


def tracking_error(path):
    """INP and OUT - INP in mV over the track bench's sweep."""
    vectors = read_raw(path, ["v(inp)", "v(out)"])
    return vectors["v(inp)"], (vectors["v(out)"] - vectors["v(inp)"]) * 1e3


def _figure(rows=1, columns=1, height=3.2):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, columns, figsize=(6.4 * columns if columns > 1 else 7.5, height * rows), squeeze=False)
    return plt, figure, axes


def step_plots(result, out_dir):
    lines = []
    for edge, (figure_name, start, stop) in EDGES.items():
        value, point, _ = worst(result.values(figure_name), "max")
        vectors = read_raw(result.folders[point] / "step.raw", ["time", "v(inp)", "v(out)", "i(vsssb)", "i(vmeasp)"])
        time = np.abs(vectors["time"])
        window = (time >= start) & (time <= stop)
        plt, figure, axes = _figure(2, 1)
        top, bottom = axes[0][0], axes[1][0]
        top.plot(time[window] * 1e6, vectors["v(inp)"][window], label="INP", color="0.6")
        top.plot(time[window] * 1e6, vectors["v(out)"][window], label="OUT")
        top.set_ylabel("V")
        top.legend(loc="best")
        top.set_title(f"{edge} at {point.label}: settles in {value:.3g} us")
        bottom.plot(time[window] * 1e6, np.abs(vectors["i(vsssb)"][window]) * 1e6, label="class-B nfet")
        bottom.plot(time[window] * 1e6, np.abs(vectors["i(vmeasp)"][window]) * 1e6, label="class-B pfet")
        bottom.set_ylabel("uA")
        bottom.set_xlabel("time (us)")
        bottom.legend(loc="best")
        figure.tight_layout()
        name = f"step_{edge}.png"
        figure.savefig(out_dir / name, dpi=110)
        plt.close(figure)
        lines.append(f"- {name}: OUT and both class-B currents at the slowest {edge} ({point.label}, {value:.4g} us)")
    return lines


def loop_level(result, point, index):
    """Raw file of the level that printed value index of pm_deg at a point, found by working the
    phase margin out again from each raw file of the run."""
    printed = result.runs[point]["pm_deg"][index]
    found = []
    for path in sorted(result.folders[point].glob("loop_*.raw")):
        vectors = read_raw(path, ["frequency", "loop_db", "loop_ph"])
        _, margin = crossover(vectors["frequency"], vectors["loop_db"], vectors["loop_ph"])
        found.append((abs(margin - printed), path.name, margin))
    if not found:
        raise BenchError(f"loop {point.label}: no loop_*.raw files in {result.folders[point]}")
    distance, name, margin = min(found)
    if distance > 0.5:
        raise BenchError(f"loop {point.label}: no raw file gives the printed phase margin of {printed:.4g} deg "
                         f"(nearest {margin:.4g} deg in {name})")
    return name


def loop_plot(result, out_dir):
    value, point, index = worst(result.values("pm_deg"), "min")
    level_file = loop_level(result, point, index)
    others = [other for other in result.runs
              if other.corner == point.corner and all(other.get(name) == point.get(name) for name, _ in point.params if name != "cload")]
    others.sort(key=lambda other: spice_number(other.get("cload") or 0))
    plt, figure, axes = _figure(2, 1)
    gain, phase = axes[0][0], axes[1][0]
    for other in others:
        vectors = read_raw(result.folders[other] / level_file, ["frequency", "loop_db", "loop_ph"])
        frequency = vectors["frequency"]
        label = f"{other.get('cload') or '-'}F"
        gain.semilogx(frequency, vectors["loop_db"], label=label)
        phase.semilogx(frequency, vectors["loop_ph"], label=label)
    gain.axhline(0, color="0.7", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(loc="best")
    level = level_file[len("loop_"):-len(".raw")]
    gain.set_title(f"loop gain at {point.corner}, {point.get('vdd')} V, {point.get('temp')} C, INP = {level} V")
    phase.axhline(-180, color="0.7", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(out_dir / "loop.png", dpi=110)
    plt.close(figure)
    return [f"- loop.png: loop gain and phase at each load where the phase margin is least ({point.label}, INP = {level} V, {value:.4g} deg)"]


def track_plot(result, out_dir):
    temps = sorted({spice_number(point.get("temp")) for point in result.runs})
    supplies = sorted({spice_number(point.get("vdd")) for point in result.runs})
    plt, figure, axes = _figure(len(supplies), len(temps), height=3.0)
    for point, figures in sorted(result.runs.items(), key=lambda item: item[0].label):
        row = supplies.index(spice_number(point.get("vdd")))
        column = temps.index(spice_number(point.get("temp")))
        level, error = tracking_error(result.folders[point] / "track.raw")
        printed = figures["err_mv"][0]
        if abs(np.max(np.abs(error)) - printed) > 0.01 * printed + 0.01:
            raise BenchError(f"track {point.label}: the raw file gives {np.max(np.abs(error)):.4g} mV against the printed {printed:.4g} mV")
        axis = axes[row][column]
        axis.plot(level, error, label=point.corner)
        axis.set_title(f"{supplies[row]:g} V, {temps[column]:g} C", fontsize=9)
        axis.set_xlabel("INP (V)")
        axis.set_ylabel("OUT - INP (mV)")
    for row in axes:
        for axis in row:
            axis.legend(loc="best", fontsize=7)
    figure.tight_layout()
    figure.savefig(out_dir / "track.png", dpi=110)
    plt.close(figure)
    return ["- track.png: OUT - INP over the input range at each corner"]


def iq_plot(result, out_dir):
    supplies = sorted({spice_number(point.get("vdd")) for point in result.runs})
    plt, figure, axes = _figure(1, len(supplies), height=3.4)
    corners = sorted({point.corner for point in result.runs})
    for column, supply in enumerate(supplies):
        axis = axes[0][column]
        for corner in corners:
            largest = {}
            for point, figures in result.runs.items():
                if point.corner == corner and spice_number(point.get("vdd")) == supply:
                    temp = spice_number(point.get("temp"))
                    largest[temp] = max(largest.get(temp, -np.inf), max(figures["iq_ua"]))
            temps = sorted(largest)
            axis.plot(temps, [largest[temp] for temp in temps], marker="o", label=corner)
        axis.set_title(f"{supply:g} V", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("quiescent current (uA)")
        axis.legend(loc="best", fontsize=7)
    figure.tight_layout()
    figure.savefig(out_dir / "iq.png", dpi=110)
    plt.close(figure)
    return ["- iq.png: quiescent current against temperature at each corner, the largest over the supply ramps"]


def draw(results, out_dir):
    out_dir = Path(out_dir)
    lines = []
    if "step" in results:
        lines += step_plots(results["step"], out_dir)
    if "loop" in results:
        lines += loop_plot(results["loop"], out_dir)
    if "track" in results:
        lines += track_plot(results["track"], out_dir)
    if "supply" in results:
        lines += iq_plot(results["supply"], out_dir)
    if not lines:
        return ""
    return "\n## Plots\n\n" + "\n".join(lines) + "\n"
