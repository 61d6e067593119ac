"""Peak current and slew of each class-B edge of the v3 column buffer, from the tables.

The v3 class-B path (doc/v3.rst, Class-B path) compares copies of ny and nz. In a full step
each input pair moves ny and nz by half its tail in opposite directions, so the excess that
reaches a chain is

    pull-down (falling edge): a (I0 + d) - b (I0 - d),  a = MC1/M12 x M11/M9,  b = MC2/M10
    pull-up (rising edge):    c (I0 + d) - e (I0 - d),  c = MC3/MZD x MZ/M10,  e = MC4/M9

with I0 the rest current of ny and nz (the units of M9) and d half the tail (the units of
MB5), all in units of the strong-inversion diodes. The unit is the copy MBPN of the
reference. The pull-down excess flows into the stack MD1 (devices in series on one gate,
taken as one device of the summed length, so a stack of n carries 1/n of one device's
current at the same gate) that MN1 mirrors; the pull-up excess flows into MD2, MA2 copies it
into MDP2, and MP2 mirrors that. The peak current of each edge is MN1's or MP2's at half the
supply across it, and the slew is that current over the load.

Settling is not predicted here: near a rail the folding sources cut the excess, and the
chains turn off late. The v3 sizing integrates both edges in time (kelsize.v3_model).
"""

from kelsize.buffer_model import ColumnBuffer, ModelError, Point, parts_from_sizes

# the devices that the model reads, so that a block without them is refused by name
DEVICES = ("MBPN", "MBP", "MB5", "M9", "M10", "M11", "M12", "MC1", "MC2", "MC3", "MC4", "MZ",
           "MZD", "MD1", "MN1", "MD2", "MA2", "MDP2", "MP2")
STACK = ("MD1", "MD1B", "MD1C")
STEP_LOAD = 100e-12


def applies(sizes):
    """Whether a block has the v3 class-B path (a pfet diode MDP2 that MP2 mirrors)."""
    parts = parts_from_sizes(sizes)
    mdp2 = parts.get("MDP2")
    return mdp2 is not None and mdp2.pins.get("g") == mdp2.pins.get("d") == parts.get("MP2", mdp2).pins.get("g")


def excess_units(parts):
    """Excess of the pull-down and the pull-up comparator in a full step, in units."""
    for name in DEVICES:
        if name not in parts:
            raise ModelError(f"the block has no device {name}, which the v3 class-B model needs")
    count = {name: parts[name].count for name in DEVICES}
    rest = count["M9"]
    half_tail = count["MB5"] / 2
    a = count["MC1"] / count["M12"] * count["M11"] / count["M9"]
    b = count["MC2"] / count["M10"]
    c = count["MC3"] / count["MZD"] * count["MZ"] / count["M10"]
    e = count["MC4"] / count["M9"]
    fall = a * (rest + half_tail) - b * (rest - half_tail)
    rise = c * (rest + half_tail) - e * (rest - half_tail)
    return fall, rise


def edges(sizes, point, load=STEP_LOAD, root="build/lut"):
    """Peak class-B current (A) and slew (V/us) of each edge at one point."""
    if not load > 0:
        raise ModelError(f"the load must be positive, not {load!r} F")
    parts = parts_from_sizes(sizes)
    # refuses a block without the chain devices before any look-up
    excess_units(parts)
    block = ColumnBuffer(sizes, point, root=root)
    dev, vdd = block.dev, point.vdd

    # unit of the strong-inversion diodes: MBPN copies the reference into the pfet diode MBP
    source = block.ncopy("MBPN", vdd - 0.6)
    source = block.ncopy("MBPN", vdd - dev.vgs("MBP", source, 0.6))
    unit = source / parts["MBP"].count

    result = {"unit_na": unit * 1e9}
    result.update(peaks(dev, parts, unit, vdd, load))
    return result


def peaks(dev, parts, unit, vdd, load):
    """Excess, peak current and slew of each edge from the unit current (A) on the devices dev."""
    fall_units, rise_units = excess_units(parts)
    result = {}
    # falling edge: the stack on gn, then MN1
    excess = fall_units * unit
    if not excess > 0:
        raise ModelError(f"the pull-down comparator gives no excess in a full step ({fall_units:.3g} units)")
    stack = sum(1 for name in STACK if name in parts)
    gate = dev.vgs("MD1", excess * stack, vds=0.25)
    peak = dev.current("MN1", gate, vds=vdd / 2)
    result["fall"] = {"excess_na": excess * 1e9, "peak_ua": peak * 1e6, "slew_vus": peak / load * 1e-6}

    # rising edge: MD2, the gain stage MA2, MDP2, then MP2
    excess = rise_units * unit
    if not excess > 0:
        raise ModelError(f"the pull-up comparator gives no excess in a full step ({rise_units:.3g} units)")
    gate = dev.vgs("MD2", excess, vds=0.5)
    gate = dev.vgs("MD2", excess, vds=gate)
    gain = dev.current("MA2", gate, vds=vdd / 2)
    drive = dev.vgs("MDP2", gain, vds=0.8)
    drive = dev.vgs("MDP2", gain, vds=drive)
    peak = dev.current("MP2", drive, vds=vdd / 2)
    result["rise"] = {"excess_na": excess * 1e9, "peak_ua": peak * 1e6, "slew_vus": peak / load * 1e-6}
    return result


def predictions(sizes, points, load=STEP_LOAD, root="build/lut"):
    """The edges at every point, keyed as the step bench's runs are named."""
    table = {}
    for point in points:
        key = f"{point.corner} temp={point.temp:g} vdd={point.vdd:g}"
        table[key] = edges(sizes, point, load, root)
    return {"class_b_edges": table, "load_pf": load * 1e12,
            "not_predicted": "settling of each edge (doc/v3.rst, Class-B path)"}


__all__ = ["applies", "edges", "excess_units", "predictions", "ModelError", "Point"]
