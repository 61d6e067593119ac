"""Device sizes of the v3 column buffer from its design variables.

Most devices are whole numbers of two strong-inversion units, a pfet of UNIT_W by unit_l_p
and an nfet of UNIT_W by unit_l_n, so that each copy runs at the current density of its diode.
The free variables are those that the budgets trade against each other; the rest of the block
(reference, start-up, cascodes, gain stages, boosters) takes the sizes below.
"""

import math

from kelsize.spec import Device, SpecError

UNIT_W = 0.42
P = "pfet_01v8_lvt"
N = "nfet_01v8_lvt"

# design variables, each with its kind
VARIABLES = {
    "unit_l_p": float, "unit_l_n": float,
    "tail_units": int, "rest_units": int, "comparator_units": int, "fold_units": int,
    "pair_n_w": float, "pair_n_l": float, "pair_n_count": int,
    "pair_p_w": float, "pair_p_l": float, "pair_p_count": int,
    "mp1_w": float, "mp1_l": float, "mp1_count": int,
    "mn2_w": float, "mn2_l": float, "mn2_count": int,
    "load_p_l": float, "load_n_l": float,
    "integrator_w": float,
    "mn1_count": int, "mp2_count": int,
}


def _check(design):
    missing = sorted(set(VARIABLES) - set(design))
    if missing:
        raise SpecError(f"design variable {missing[0]} is not given")
    unknown = sorted(set(design) - set(VARIABLES))
    if unknown:
        raise SpecError(f"{unknown[0]} is not a design variable of the v3 column buffer")
    for name, kind in VARIABLES.items():
        value = design[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"design variable {name} = {value!r} is not a number")
        if kind is int and (value != int(value) or value < 1):
            raise SpecError(f"design variable {name} = {value!r} must be a whole number of at least 1")
        if value <= 0:
            raise SpecError(f"design variable {name} = {value!r} must be positive")
    if design["comparator_units"] >= design["rest_units"]:
        raise SpecError("comparator_units must be fewer than rest_units, or the class-B devices turn on at rest")
    if 2 * design["fold_units"] <= design["tail_units"]:
        raise SpecError("fold_units must exceed half the tail, or the folding cascodes carry no current at rest")


def devices(design):
    """Every device of the v3 template, as {name: Device}."""
    _check(design)
    d = {name: (int(design[name]) if kind is int else float(design[name])) for name, kind in VARIABLES.items()}
    lp, ln = d["unit_l_p"], d["unit_l_n"]
    table = {}

    def add(name, model, w, l, count=1, group="core"):
        table[name] = Device(name=name, model=model, w=float(w), l=float(l), count=int(count), group=group)

    def pu(name, count=1, group="core", lengths=1):
        add(name, P, UNIT_W, lp * lengths, count, group)

    def nu(name, count=1, group="core", lengths=1):
        add(name, N, UNIT_W, ln * lengths, count, group)

    # reference and start-up
    table["R0"] = Device(name="R0", model="res_xhigh_po_0p35", w=0.35, l=50.0, group="bias")
    add("MB1", N, 2, 2, group="bias")
    add("MB2", N, 2, 2, 4, group="bias")
    add("MB3", P, 2, 2, group="bias")
    add("MB4", P, 2, 2, group="bias")
    add("MS1", P, 0.42, 1, group="bias")
    add("MS2", P, 1, 2, group="bias")
    add("MS3", N, 0.42, 0.5, group="bias")
    add("MS4", N, 4, 4, group="bias")

    # strong-inversion diodes
    add("MBPN", N, 1, 4, group="bias")
    pu("MBP", group="bias")
    pu("MBNP", group="bias")
    nu("MBN", group="bias")

    # tail and hand-over
    pu("MB5", d["tail_units"], group="bias")
    add("MSW", P, 10, 2, 2)
    add("MSD", N, 2, 4, group="bias")
    add("MB6", N, 2, 4, group="bias")
    add("MSC", N, 2, 4, group="bias")
    pu("MSE", 2)
    pu("MSI1", 2)
    pu("MSI2", 2)

    # folding sources and cascode bias
    pu("MF1", d["fold_units"], group="bias")
    pu("MF2", d["fold_units"], group="bias")
    nu("MG1", d["fold_units"], group="bias")
    nu("MG2", d["fold_units"], group="bias")
    pu("MQ", group="bias")
    add("MQS", N, 0.42, 2, group="bias")
    nu("MR", group="bias")
    add("MRS", P, 1, 2, group="bias")

    # class-AB stacks: each diode is one device of the output pair it mirrors
    add("MB9", P, 2, 2, group="bias")
    add("MB8R", N, 1, 1, group="bias")
    add("MN2R", N, d["mn2_w"], d["mn2_l"], group="bias")
    add("MB10", N, 2, 2, group="bias")
    add("MB7R", P, 2, 1, group="bias")
    add("MP1R", P, d["mp1_w"], d["mp1_l"], group="bias")

    # input pairs
    add("M1", N, d["pair_n_w"], d["pair_n_l"], d["pair_n_count"])
    add("M2", N, d["pair_n_w"], d["pair_n_l"], d["pair_n_count"])
    add("M3", P, d["pair_p_w"], d["pair_p_l"], d["pair_p_count"])
    add("M4", P, d["pair_p_w"], d["pair_p_l"], d["pair_p_count"])

    # cascodes and summing mirrors
    add("MK1", P, 4, 0.5)
    add("MK2", P, 4, 0.5)
    add("MJ1", N, 2, 0.5)
    add("MJ2", N, 2, 0.5)
    for name in ("M9", "M10", "M11", "M14"):
        nu(name, d["rest_units"])
    add("M11C", N, 2, 0.5)
    pu("M12", d["rest_units"])
    pu("M13", d["rest_units"])
    add("MB7", P, 2, 1)
    add("MB8", N, 1, 1)

    # node-1 loads
    add("MPC", P, 2, 2, group="bias")
    add("MPD", P, UNIT_W, d["load_p_l"])
    add("MPD2", P, UNIT_W, d["load_p_l"])
    add("MNC", N, 2, 2, group="bias")
    add("MND", N, UNIT_W, d["load_n_l"])

    # slow path
    pu("MSP")
    add("MHP", P, 0.42, 0.5)
    add("MHP2", P, 0.42, 0.5)
    nu("MSN")
    add("MHN", N, 0.42, 0.5)
    add("MHN2", N, 0.42, 0.5)
    add("MCI", N, d["integrator_w"], 10, 2)
    for index in ("", "2", "3", "4"):
        nu(f"MT{index}")
    for index in range(1, 5):
        pu(f"MSB{index}")
        nu(f"MSBN{index}")
    pu("MTD")
    pu("MTC")
    nu("MTB", 2, group="bias")

    # class-AB output pair
    add("MP1", P, d["mp1_w"], d["mp1_l"], d["mp1_count"])
    add("MN2", N, d["mn2_w"], d["mn2_l"], d["mn2_count"])
    add("MNCAP", N, 4, 0.35, 2)

    # class-B pull-down
    pu("MC1", d["comparator_units"])
    add("MC1C", P, 2, 0.5)
    nu("MC2", d["rest_units"])
    add("MC2C", N, 1, 0.5)
    nu("MD1")
    nu("MD1B")
    nu("MD1C")
    add("MN1", N, 1.5, 0.5, d["mn1_count"])

    # class-B pull-up
    nu("MZ", d["comparator_units"])
    pu("MZD", d["comparator_units"])
    pu("MC3", d["comparator_units"])
    add("MC3C", P, 2, 0.5)
    nu("MC4", d["rest_units"])
    add("MC4C", N, 1, 0.5)
    add("MD2", N, 0.42, 1)
    add("MA2", N, 0.42, 1, 10)
    add("MDP2", P, 0.42, 2)
    add("MP2", P, 4, 2, d["mp2_count"])
    pu("MBL2", lengths=4)

    # body boosters
    nu("MBA1")
    pu("MU1")
    pu("MN1A", 4)
    nu("MR1")
    add("MP2A", N, 0.42, 1, 4)
    pu("MR2")

    # hold detectors
    pu("MHD1")
    add("MHS1", N, 2, 2)
    pu("MHD3", lengths=2)
    add("MHS3", N, 2, 2)
    nu("MHD4")
    add("MHS4", P, 2, 2)
    add("MHD2", N, 0.42, 1, 4)
    add("MHS2", P, 2, 2)
    return table


def gate_area(table):
    """Sum of W L over every transistor (um2)."""
    return sum(device.w * device.l * device.count for device in table.values() if not device.is_resistor)
