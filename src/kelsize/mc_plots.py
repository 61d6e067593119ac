"""Plots of kelsize mc: histograms of the offset and the class-B rest currents, and the tracking
error of the worst samples over the input range."""

import math

import numpy as np

from kelsize.bench import BenchError, spice_number
from kelsize.bench_plots import _figure, tracking_error


def histograms(records, out_dir):
    temps = sorted({key[2] for key in records})
    plt, figure, axes = _figure(1, 3, height=3.2)
    for column, (name, label) in enumerate((("track.offset_lo_mv", "0.15 V"), ("track.offset_mid_mv", "0.75 V"),
                                            ("track.offset_hi_mv", "1.35 V"))):
        axis = axes[0][column]
        for temp in temps:
            values = [record[name] for key, record in records.items() if key[2] == temp and name in record]
            if values:
                axis.hist(values, bins=15, alpha=0.5, label=f"{temp:g} C")
        axis.set_xlabel(f"OUT - INP at {label} (mV)")
        axis.set_ylabel("samples")
        axis.legend(loc="best", fontsize=7)
    figure.tight_layout()
    figure.savefig(out_dir / "offset.png", dpi=110)
    plt.close(figure)

    plt, figure, axes = _figure(1, 2, height=3.2)
    for column, (name, label) in enumerate((("track.classb_n_na", "class-B nfet"), ("track.classb_p_na", "class-B pfet"))):
        axis = axes[0][column]
        for temp in temps:
            values = [record[name] for key, record in records.items() if key[2] == temp and name in record]
            positive = [value for value in values if value > 0]
            if positive:
                axis.hist(np.log10(positive), bins=15, alpha=0.5, label=f"{temp:g} C")
        axis.axvline(math.log10(50), color="0.5", linewidth=0.8)
        axis.set_xlabel(f"log10 of the {label} rest current (nA)")
        axis.set_ylabel("samples")
        axis.legend(loc="best", fontsize=7)
    figure.tight_layout()
    figure.savefig(out_dir / "classb.png", dpi=110)
    plt.close(figure)
    return ["- offset.png: histograms of OUT - INP at 0.15 V, 0.75 V and 1.35 V, one colour per temperature",
            "- classb.png: histograms of the class-B rest currents on a log scale, with the 50 nA limit"]


def worst_five(track, out_dir):
    samples = [(figures["err_mv"][0], point) for point, figures in track.runs.items() if point.get("sample") is not None]
    if not samples:
        raise BenchError("no track samples to plot")
    samples.sort(key=lambda item: -item[0])
    plt, figure, axes = _figure(1, 1, height=3.6)
    axis = axes[0][0]
    for value, point in samples[:5]:
        level, error = tracking_error(track.folders[point] / "track.raw")
        if abs(np.max(np.abs(error)) - value) > 0.01 * value + 0.01:
            raise BenchError(f"track {point.label}: the raw file gives {np.max(np.abs(error)):.4g} mV against the printed {value:.4g} mV")
        axis.plot(level, error, label=f"sample {point.get('sample')}, {spice_number(point.get('temp')):g} C")
    axis.axhline(10, color="0.6", linewidth=0.8)
    axis.axhline(-10, color="0.6", linewidth=0.8)
    axis.set_xlabel("INP (V)")
    axis.set_ylabel("OUT - INP (mV)")
    axis.legend(loc="best", fontsize=7)
    figure.tight_layout()
    figure.savefig(out_dir / "worst_tracking.png", dpi=110)
    plt.close(figure)
    return ["- worst_tracking.png: OUT - INP over the input range for the five samples with the largest error"]


def draw(records, track, out_dir):
    lines = []
    if any("track.offset_mid_mv" in record for record in records.values()):
        lines += histograms(records, out_dir)
    if track is not None:
        lines += worst_five(track, out_dir)
    if not lines:
        return ""
    return "\n## Plots\n\n" + "\n".join(lines) + "\n"
