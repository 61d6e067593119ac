"""The sizing report of the v3 column buffer (sizing.md)."""

import math

from kelsize import v3_topology


def _f(value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "n/a"
    return f"{value:.3g}"


def _slowest(results):
    points = list(results)
    low = min(point.vdd for point in points)
    for point in points:
        if (point.corner, point.temp, point.vdd) == ("ss", -10.0, low):
            return point
    return points[0]


def report(spec, design, results, rows, history, missed, seconds, area):
    targets = spec.targets
    lines = [
        f"# Sizing report: {spec.cell}, v3",
        "",
        f"Written by `kelsize size {spec.path}` from the device and resistor tables, with no simulator in",
        f"the loop. {len(results)} points, search included, in {seconds:.1f} s. Every figure of every point is in",
        "predictions.json.",
        "",
        "## Budgets at their worst point",
        "",
        "| Budget | Predicted worst | Budget | Point | Points missing | Verdict |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for name, row in rows.items():
        budget = row["budget"]
        bound = "<=" if budget.sense == "max" else ">="
        lines.append(f"| {name} | {_f(row['value'])} {budget.unit} | {bound} {budget.limit:g} {budget.unit} | "
                     f"{row['point'] or 'whole block'} | {row['misses']} of {row['count']} | "
                     f"{'meets' if row['meets'] else 'misses'} |")
    lines += ["", "What each budget reads:", ""]
    lines += [f"- {name}: {row['budget'].about}." for name, row in rows.items()]

    point, figures = max(results.items(), key=lambda item: item[1]["iq_ua"])
    lines += [
        "",
        "## Current by branch",
        "",
        f"At the point of the largest current ({point}, INP = {figures['iq_level']:g} V), {figures['iq_ua']:.3g} uA.",
        "",
        "| Branch | Current (nA) | Share |",
        "| --- | --- | --- |",
    ]
    total = sum(figures["branches_na"].values())
    lines += [f"| {name} | {value:.0f} | {100 * value / total:.0f}% |" for name, value in figures["branches_na"].items()]

    slow = _slowest(results)
    spread = (max(item["stability_product"] for item in results.values())
              / min(item["stability_product"] for item in results.values()))
    figures = results[slow]
    need = (2 * math.pi * targets.ugb_min * targets.settling_load) ** 2 * targets.pole_ratio * spread \
        * figures["c1_ff"] * 1e-15 / 50e-12
    lines += [
        "",
        "## Loop",
        "",
        f"At the slowest point ({slow}) gm1 is {figures['gm1_us']:.3g} uS and gm_AB {figures['gm_ab_us']:.3g} uS, a",
        f"product of {figures['stability_product']:.3g} S2 against the {need:.3g} S2 that a lowest unity-gain",
        f"frequency of {targets.ugb_min / 1e3:g} kHz needs with k = {targets.pole_ratio:g}, C1 = {figures['c1_ff']:.3g} fF",
        f"and the spread s = {spread:.3g} of gm1 gm_AB over the points.",
        "",
        "| Corner | Temp (C) | VDD (V) | Iq (uA) | UGB settle (kHz) | UGB light (kHz) | PM (deg) | PM loaded (deg) | "
        "Gain (dB) | Fast gain (dB) | Node 1 (kHz) | Slow path (kHz) | R1 (MOhm) |",
        "| --- " * 13 + "|",
    ]
    for point, item in results.items():
        lines.append("| " + " | ".join([point.corner, f"{point.temp:g}", f"{point.vdd:g}"] + [
            _f(item[key]) for key in ("iq_ua", "ugb_settle_khz", "ugb_light_khz", "pm_deg", "pm_loaded_deg",
                                      "gain_db", "fast_gain_db", "p1_khz", "slow_khz", "r1_mohm")]) + " |")
    gain_point = min(results, key=lambda point: results[point]["gain_db"])
    lines += [
        "",
        "DC gain of the fast path (input pairs, node 1 and the output pair) and what the slow path",
        "adds, at each loop level, at the slowest point and where the loop gain is least. The slow path's",
        "tail is the error that the fast path alone leaves after a full step, removed with the slow",
        "path's time constant.",
        "",
        "| Point | Level (V) | Fast (dB) | Slow adds (dB) | Tail error (mV) | Time constant (us) |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for point in dict.fromkeys((slow, gain_point)):
        item = results[point]
        for level, fast in item["fast_gain_levels_db"].items():
            lines.append(f"| {point} | {level} | {_f(fast)} | {_f(item['slow_gain_levels_db'][level])} | "
                         f"{_f(item['slow_error_mv'])} | {_f(item['slow_tau_us'])} |")
    lines += [
        "",
        f"Poles at the slowest point, least over levels and loads (kHz): " + ", ".join(
            f"{name} {value:.3g}" for name, value in sorted(figures["poles_khz"].items())) + ".",
        "",
        "## Offset by pair",
        "",
        f"Input-referred sigma (mV) at {slow}. tracking_mc is predicted as {targets.systematic_offset * 1e3:g} mV",
        f"plus {targets.offset_sigmas:g} times the largest sigma over the levels.",
        "",
        "| Pair | " + " | ".join(f"{level} V" for level in figures["offset_terms_mv"]) + " |",
        "| --- " * (len(figures["offset_terms_mv"]) + 1) + "|",
    ]
    names = sorted({name for terms in figures["offset_terms_mv"].values() for name in terms})
    for name in names:
        lines.append(f"| {name} | " + " | ".join(_f(terms.get(name)) if name in terms else "off"
                                                 for terms in figures["offset_terms_mv"].values()) + " |")
    lines.append("| total | " + " | ".join(_f(value) for value in figures["offset_levels_mv"].values()) + " |")

    lines += [
        "",
        "## Class-B path",
        "",
        f"Delta of each comparator at rest against its systematic term plus {targets.delta_sigmas:g} sigma of its",
        "copies, least ratio over the points, and each edge of the step integrated in time at every point.",
        "",
        "| Side | Delta | Needed | Ratio | Point |",
        "| --- | --- | --- | --- | --- |",
    ]
    for side in ("n", "p"):
        point, item = min(results.items(), key=lambda entry: entry[1][f"delta_ratio_{side}"])
        lines.append(f"| {side} | {item[f'delta_{side}']:.3g} | {item[f'delta_needed_{side}']:.3g} | "
                     f"{item[f'delta_ratio_{side}']:.3g} | {point} |")
    lines += [
        "",
        "| Corner | Temp (C) | VDD (V) | ts rise (us) | ts fall (us) | SR rise (V/us) | SR fall (V/us) | "
        "Peak p (uA) | Peak n (uA) | Overshoot rise / fall (mV) | Turn-ons rise / fall | Headroom n / p (mV) |",
        "| --- " * 12 + "|",
    ]
    for point, item in results.items():
        lines.append("| " + " | ".join([point.corner, f"{point.temp:g}", f"{point.vdd:g}"] + [
            _f(item[key]) for key in ("ts_rise_us", "ts_fall_us", "sr_rise_vus", "sr_fall_vus", "ipeak_rise_ua",
                                      "ipeak_fall_ua")]
            + [f"{_f(item['overshoot_rise_mv'])} / {_f(item['overshoot_fall_mv'])}",
               f"{item['turn_ons_rise']} / {item['turn_ons_fall']}",
               f"{_f(item['headroom_n_mv'])} / {_f(item['headroom_p_mv'])}"]) + " |")

    lines += [
        "",
        "## Searched design",
        "",
        "Each free variable was tried at every value the specification allows, one at a time, at the",
        "probe points, keeping the value with the least total shortfall against the budgets (then the",
        f"least current), and the choice was checked at every point. {len(history) - 2} steps.",
        "",
        "| Variable | Start | Chosen | Values |",
        "| --- | --- | --- | --- |",
    ]
    start = history[0]["design"]
    for name, values in spec.free.items():
        lines.append(f"| {name} | {start[name]:g} | {design[name]:g} | {', '.join(f'{value:g}' for value in values)} |")
    first, last = history[0]["score"], history[-1]["score"]
    lines += ["", f"Total shortfall {first[0]:.3g} at the start and {last[0]:.3g} after the search.",
              f"Gate area {area:.0f} um2 ({v3_topology.UNIT_W:g} um units).", "", "## Budgets not met", ""]
    if missed:
        lines.append("Each stands on the pending list.")
        lines.append("")
        lines += [f"- {name}: {text}" for name, text in missed.items()]
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"
