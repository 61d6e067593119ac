"""Predicted figures of the column buffer at one point, and the worst point of a locked row."""

import math

from kelsize import budgets
from kelsize.buffer_model import ColumnBuffer, ModelError
from kelsize.mismatch import MismatchError


def as_list(value):
    return value if isinstance(value, list) else [value]


# figures at one point
def evaluate(model, targets, loads, rows_only=False):
    """Every predicted figure of the block at the model's point, or only those the rows read."""
    figures = {}

    # quiescent current, the largest over the supply bench's input levels
    supply = {}
    for level in targets.supply_levels:
        branches = model.supply_branches(model.bias(level))
        supply[level] = sum(branches.values())
    figures["iq_ua"] = max(supply.values()) * 1e6

    # loop at each level and load
    loops = {}
    for level in targets.loop_levels:
        bias = model.bias(level)
        for load in loads:
            loops[level, load] = model.loop(bias, load)
    figures["pm_deg"] = min(loop["pm"] for loop in loops.values())
    figures["gain_db"] = min(loop["gain_db"] for loop in loops.values())
    # the loop with the class-AB pair carrying current each way, at the lightest load
    if targets.loaded_current and not rows_only:
        margins, weak = [], 0
        for level in targets.loop_levels:
            for sign in (1, -1):
                try:
                    margins.append(model.loop_loaded(model.bias(level), min(loads),
                                                     sign * targets.loaded_current)["pm"])
                except budgets.BudgetError:
                    # near its rail the output pair may not carry the load, or not with gain
                    weak += 1
        figures["pm_loaded_deg"] = min(margins) if margins else float("nan")
        figures["loaded_without_gain"] = weak
    settling_loops = [loops[level, load] for level, load in loops if load == targets.settling_load]
    figures["ugb_khz"] = min(loop["ugb"] for loop in settling_loops) / 1e3
    figures["p1_khz"] = min(loop["p1"] for loop in loops.values()) / 1e3
    figures["a1_db"] = min(20 * math.log10(loop["a1"]) for loop in loops.values())

    # class-B path
    rest = model.bias(sum(targets.step) / 2)

    def edges_at(load):
        rates = {level: loops[level, load]["settle"] for level in targets.loop_levels}
        return model.class_b_edges(targets.step, load, targets.band, rates)

    edges = edges_at(targets.settling_load)
    for edge, result in edges.items():
        figures[f"ts_{edge}_us"] = result["ts"] * 1e6
        figures[f"turn_off_{edge}_us"] = result["turn_off"] * 1e6
        figures[f"overshoot_{edge}_mv"] = result["overshoot"] * 1e3
        figures[f"sr_{edge}_vus"] = result["slew_rate"] / 1e6
        figures[f"ipeak_{edge}_ua"] = result["current"] * 1e6
    figures["dead_zone_mv"] = max(result["dead_zone"] for result in edges.values()) * 1e3
    # the turn-off residue at the lightest load too, since it slews fastest
    lightest = min(loads)
    if lightest != targets.settling_load and not rows_only:
        for edge, result in edges_at(lightest).items():
            figures[f"overshoot_{edge}_{lightest * 1e12:.0f}pf_mv"] = result["overshoot"] * 1e3
            if "turn_ons" in result:
                figures[f"turn_ons_{edge}_{lightest * 1e12:.0f}pf"] = result["turn_ons"]

    # offset at the ends and the middle of the tracking range
    sigmas = model.offset_sigmas((0.15, 0.75, 1.35))
    figures["offset_sigma_mv"] = max(sigmas.values()) * 1e3
    figures["tracking_mv"] = (targets.systematic_offset + targets.offset_sigmas * max(sigmas.values())) * 1e3

    # class-B rest current
    leak = model.classb_rest(0.15, 1.35)
    figures["classb_n_na"] = leak["n"] * 1e9
    figures["classb_p_na"] = leak["p"] * 1e9
    for side in ("n", "p"):
        figures[f"classb_margin_{side}"] = leak[f"margin_{side}"]
        figures[f"classb_required_{side}"] = leak[f"required_{side}"]

    if rows_only:
        return figures

    # quiescent current by branch at the supply level that draws most
    worst_level = max(supply, key=supply.get)
    figures["branches_na"] = {name: value * 1e9 for name, value in
                              model.supply_branches(model.bias(worst_level)).items()}

    # eq. 1 study: the class-AB current of both stack forms at mid supply
    figures["iab_rail_na"] = rest.currents["MP1"] * 1e9
    try:
        figures["iab_literal_na"] = model.class_ab_literal(rest) * 1e9
    except (LookupError, ModelError):
        figures["iab_literal_na"] = float("nan")
    return figures


def evaluate_group(sizes, group, targets, loads, rows_only=False):
    """Figures of the block at each point of group, and the first error text, if any, that stopped it."""
    found = {}
    for point in group:
        try:
            model = ColumnBuffer(sizes, point, root=targets.tables, routing=targets.routing)
            found[point] = evaluate(model, targets, loads, rows_only)
        except (ModelError, budgets.BudgetError, LookupError, MismatchError) as exc:
            return found, f"budgets at {point}: {exc}"
    return found, None


# worst point of a row
def covers(limit, point):
    """True when the row's own supply and temperature sweep holds the point."""
    for key, value in (("vdd", point.vdd), ("temp", point.temp)):
        if key in limit.at and not any(abs(float(item) - value) < 1e-9 for item in as_list(limit.at[key])):
            return False
    return True


def worst_covered(results, figure, limit):
    """(point, value, values) of the row's worst figure over the points it covers, or None when it covers none.

    values maps each covered point to its figure, in the order of results, and ties go to the first.
    """
    values = {point: figures[figure] for point, figures in results.items() if covers(limit, point)}
    if not values:
        return None
    point, value = budgets.worst(values, limit.sense)
    return point, value, values
