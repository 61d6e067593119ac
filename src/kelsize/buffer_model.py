"""The column buffer topology as code: bias currents, loop and class-B figures from the tables.

Every figure comes from the device tables of kelsize lut and the resistor table, with no
simulator. Node voltages that the tables need as VDS are estimated from the gate voltages of
the stages around them, as a designer would on paper.
"""

import math
import os
from dataclasses import dataclass, field
from functools import lru_cache

import numpy
from scipy.optimize import brentq

from kelsize import budgets, lut, res_table
from kelsize.equations import Device, class_ab_current_literal, required_margin
from kelsize.mismatch import a_vt
from kelsize.spec import PREFIX

UT_FLOOR = 0.05
# Lowest VDS used for a table look-up of a device in triode
VDS_FLOOR = 0.05


def thermal_voltage(temp):
    return BOLTZMANN_Q * (temp + 273.15)


# matched pairs whose mismatch reaches node 1, with the VDS their gm is read at
OFFSET_PAIRS = (("M1", "M2", 0.5), ("M3", "M4", 0.5), ("MF1", "MF2", 0.2), ("MG1", "MG2", 0.2),
                ("M9", "M11", 0.45), ("M12", "M13", 0.5), ("M10", "M14", 0.45))
# matched pairs by device group, for the offset budget and its decomposition (kelsize mc)
OFFSET_GROUPS = {
    "input pairs": ("M1/M2", "M3/M4"),
    "folding sources": ("MF1/MF2", "MG1/MG2"),
    "folding mirrors": ("M9/M11", "M10/M14"),
    "summing branch": ("M12/M13",),
}


# proportional class-B drive: each side is a chain of diode-loaded mirrors from the comparator
# node to the class-B gate, (net, copy that drives the net, its diode, holder, holder gate)
PROPORTIONAL = {
    "fall": {"device": "MN1", "pull": ("MC1", "M12"), "hold": ("MC2", "M10"),
             "stages": (("gn", None, "MD1", None, None), ("kn", "MA1", "MU1", "MH1", "pb"),
                        ("dn", "MI1P", "MI1N", "MH3", "nb"))},
    "rise": {"device": "MP2", "pull": ("MC4", "M10"), "hold": ("MC3", "M12"),
             "stages": (("gp", None, "MD2", None, None), ("kp", "MA2", "MU2", "MH2", "nb"),
                        ("dp", "MI2N", "MI2P", "MH4", "pb"))},
}
# on/off class-B drive (v2): the comparator node gn or gp, a current comparison of the gain
# copy against a bias source (kn, kp), and an inverter onto the class-B gate (dn, dp); each
# stage is (net, kind, the device that turns the side on, the one that holds it off, its gate)
ON_OFF = {
    "fall": {"device": "MN1", "pull": ("MC1", "M12"), "hold": ("MC2", "M10"),
             "stages": (("gn", "comparator", None, "MD1", None), ("kn", "compare", "MA1", "MU1", "pb"),
                        ("dn", "inverter", "MI1P", "MI1N", None))},
    "rise": {"device": "MP2", "pull": ("MC4", "M10"), "hold": ("MC3", "M12"),
             "stages": (("gp", "comparator", None, "MD2", None), ("kp", "compare", "MA2", "MU2", "nb"),
                        ("dp", "inverter", "MI2N", "MI2P", None))},
}
# class-B current that counts as a turn-on
TURN_ON_CURRENT = 1e-6
# simulated span of each edge, and the samples read back
EDGE_SPAN = 30e-6
EDGE_SAMPLES = 3000
BOLTZMANN_Q = 8.617333e-5


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vdd: float
    resistor_corner: str = "nom"

    def __str__(self):
        return f"{self.corner}, {self.temp:g} C, {self.vdd:g} V"


@dataclass
class Part:
    """One device of the specification, all its parallel copies together."""

    name: str
    model: str
    w: float
    l: float
    count: int
    pins: dict

    @property
    def width(self):
        return self.w * self.count

    @property
    def area(self):
        return self.w * self.l * self.count


def parts_from_sizes(sizes):
    parts = {}
    for entry in sizes["devices"]:
        name = entry["device"]
        model = entry["model"]
        if model.startswith(PREFIX):
            model = model[len(PREFIX):]
        if name in parts:
            parts[name].count += 1
        else:
            parts[name] = Part(name, model, float(entry["w"]), float(entry["l"]), 1, dict(entry["pins"]))
    return parts


@lru_cache(maxsize=8)
def _table(model, corner, temp, root, stamp):
    return lut.load(model, corner, temp, root)


def load_table(model, corner, temp, root):
    """A device table, kept in memory for the next block at the same point (a search sizes many)."""
    path = lut.table_path(root, model, corner, temp)
    stat = os.stat(path)
    return _table(model, corner, temp, str(root), (stat.st_mtime_ns, stat.st_size))


class Devices:
    """Table look-ups for the devices of one block at one point (pfet values are magnitudes)."""

    def __init__(self, parts, point, root):
        self.parts = parts
        self.point = point
        self.root = root
        self.tables = {}

    def part(self, name):
        try:
            return self.parts[name]
        except KeyError:
            raise ModelError(f"the block has no device {name}, which the column buffer model needs")

    def table(self, name):
        model = self.part(name).model
        if model not in self.tables:
            try:
                self.tables[model] = load_table(model, self.point.corner, self.point.temp, self.root)
            except FileNotFoundError:
                raise ModelError(
                    f"no table for {model} at {self.point.corner}, {self.point.temp:g} C under {self.root}; "
                    "run kelsize lut")
            except (OSError, KeyError, ValueError) as exc:
                raise ModelError(f"the table of {model} at {self.point} cannot be read ({exc})")
        return self.tables[model]

    def _bias(self, name, vds, vsb, floor=VDS_FLOOR):
        part = self.part(name)
        return self.table(name), part, dict(vds=max(vds, floor), vsb=vsb, l=part.l, w=part.w)

    def vgs(self, name, current, vds, vsb=0.0):
        table, part, bias = self._bias(name, vds, vsb)
        if not current > 0:
            raise ModelError(f"{name} carries {current:.3g} A at {self.point}; the branch has no current")
        try:
            return table.vgs(id_w=current / part.width, **bias)
        except LookupError as exc:
            raise ModelError(f"{name} at {self.point}: {exc}")

    def current(self, name, vgs, vds, vsb=0.0, floor=VDS_FLOOR):
        table, part, bias = self._bias(name, vds, vsb, floor)
        try:
            return part.width * table.id_w(vgs=min(max(vgs, 0.0), 1.8), **bias)
        except LookupError as exc:
            raise ModelError(f"{name} at {self.point}: {exc}")

    def current_triode(self, name, vgs, vds, vsb=0.0):
        """Current at a drain voltage under the first step of the table, where the table's own
        interpolation in log current from VDS = 0 fails; the weak-inversion drain factor scales it."""
        if vds >= VDS_FLOOR:
            return self.current(name, vgs, vds, vsb)
        thermal = thermal_voltage(self.point.temp)
        scale = (1 - math.exp(-vds / thermal)) / (1 - math.exp(-VDS_FLOOR / thermal))
        return self.current(name, vgs, VDS_FLOOR, vsb) * scale

    def quantity(self, name, quantity, vgs, vds, vsb=0.0):
        table, part, bias = self._bias(name, vds, vsb)
        try:
            return part.width * table.lookup(quantity, vgs=min(max(vgs, 0.0), 1.8), **bias)
        except LookupError as exc:
            raise ModelError(f"{name} at {self.point}: {exc}")


@dataclass
class Bias:
    """Operating point of the block at rest with OUT = INP = level."""

    level: float
    currents: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)
    drains: dict = field(default_factory=dict)


def _on_grid(values, spacing, x):
    """Linear interpolation of values (a list) sampled every spacing (V) from 0, at x."""
    position = x / spacing
    index = min(max(int(position), 0), len(values) - 2)
    share = min(max(position - index, 0.0), 1.0)
    return values[index] + share * (values[index + 1] - values[index])


def _solve_log(function, low, high, what):
    try:
        return math.exp(brentq(lambda x: function(math.exp(x)), math.log(low), math.log(high), xtol=1e-6))
    except ValueError:
        raise ModelError(f"{what} has no solution between {low:.3g} A and {high:.3g} A")


class ColumnBuffer:
    """The v2 column buffer (templates/column_buffer.spice.j2) at one point."""

    def __init__(self, sizes, point, root="build/lut", routing=None):
        self.parts = parts_from_sizes(sizes)
        self.point = point
        self.root = root
        self.routing = routing or {}
        self.dev = Devices(self.parts, point, root)
        self.vdd = point.vdd
        self._biases = {}
        self._stages = {}
        self._reference()
        self._stacks()
        diode = self.parts.get("MU1")
        self.drive = "proportional" if diode is not None and diode.pins.get("g") == diode.pins.get("d") else "on/off"

    # reference and bias lines
    def _reference(self):
        dev, vdd = self.dev, self.vdd
        resistor = self.dev.part("R0")
        try:
            self.r0 = res_table.resistance(resistor.model, self.point.resistor_corner, self.point.temp,
                                           resistor.l, self.root)
        except res_table.ResistorError as exc:
            raise ModelError(str(exc))
        ratio = self.dev.part("MB4").width / self.dev.part("MB3").width

        def excess(current):
            drop = current * self.r0
            diode = dev.vgs("MB1", current * ratio, vds=dev.vgs("MB1", current * ratio, 0.4))
            vsg = dev.vgs("MB3", current, 0.45)
            upper = dev.vgs("MB2", current, vds=max(vdd - vsg - drop, VDS_FLOOR), vsb=min(drop, 1.35))
            return diode - upper - drop

        current = _solve_log(excess, 2e-8, 2e-6, f"the reference at {self.point}")
        self.i_ref = current
        self.vpb = dev.vgs("MB3", current, 0.45)
        self.vpb = dev.vgs("MB3", current, self.vpb)
        self.vnb = dev.vgs("MB1", current * ratio, 0.45)
        self.vnb = dev.vgs("MB1", current * ratio, self.vnb)
        self.i_mb4 = current * ratio

    def ncopy(self, name, vds):
        return self.dev.current(name, self.vnb, vds)

    def pcopy(self, name, vds):
        return self.dev.current(name, self.vpb, vds)

    # node-1 loads: a diode at g1p (MPD over MPD2) and one at g1n (MND over MND2), each in
    # series with a bias copy (MPC, MNC) that caps its current
    NODE1_LOADS = {"p": ("MPD", "MPD2", "MPC"), "n": ("MND", "MND2", "MNC")}

    def node1_load_current(self, side, vgs):
        """Current (A) of one node-1 load with its diode gate vgs from the rail, or zero.

        The two diodes in series share their gate, so they are read as one device of twice the
        length: half the current of one of them, which holds for long channels in weak inversion.
        The cap sits between the rail and the diodes' source x; the drop across it is solved so
        that both carry the same current, so the load passes smoothly from a diode (cap in
        triode) to a current source (cap saturated).
        """
        diode, lower, cap = self.NODE1_LOADS[side]
        if diode not in self.parts:
            return 0.0
        if lower not in self.parts or cap not in self.parts:
            raise ModelError(f"the node-1 load {diode} needs {lower} in series and the cap {cap}")
        # the cap works in triode here, below the floor that the other copies are read at
        bias_gate = self.vpb if side == "p" else self.vnb

        def excess(drop):
            across = vgs - drop
            return (self.dev.current_triode(cap, bias_gate, drop)
                    - 0.5 * self.dev.current(diode, across, across, vsb=drop))

        if excess(1e-5) >= 0:
            # the cap passes all that the diodes take with no drop worth solving for
            return 0.5 * self.dev.current(diode, vgs, vgs)
        if excess(vgs - 1e-4) <= 0:
            return self.dev.current_triode(cap, bias_gate, vgs)
        drop = brentq(excess, 1e-5, vgs - 1e-4, xtol=1e-7)
        return self.dev.current_triode(cap, bias_gate, drop)

    def node1_load(self, side, vgs):
        """Current (A) and conductance (S) of one node-1 load; the conductance is the slope of
        the current against vgs, which falls to little once the cap holds the current."""
        step = 2e-3
        now = self.node1_load_current(side, vgs)
        if now == 0.0:
            return 0.0, 0.0
        slope = (self.node1_load_current(side, vgs + step) - self.node1_load_current(side, vgs - step)) / (2 * step)
        return now, max(slope, 0.0)

    def _stack(self, source, diode, floating, vds_source):
        current = source(vds_source)
        lower = self.dev.vgs(diode, current, vds=0.4)
        lower = self.dev.vgs(diode, current, vds=lower)
        upper = self.dev.vgs(floating, current, vds=0.5, vsb=lower)
        upper = self.dev.vgs(floating, current, vds=upper, vsb=lower)
        return current, lower + upper

    def _stacks(self):
        self.i_stack_n, self.v_stack_n = self._stack(lambda vds: self.pcopy("MB9", vds), "MN2R", "MB8R", self.vdd - 1.0)
        self.i_stack_p, self.v_stack_p = self._stack(lambda vds: self.ncopy("MB10", vds), "MP1R", "MB7R", self.vdd - 1.0)
        # the source of each stack sees what is left of the supply
        self.i_stack_n = self.pcopy("MB9", self.vdd - self.v_stack_n)
        self.i_stack_p = self.ncopy("MB10", self.vdd - self.v_stack_p)

    # operating point at a level
    def bias(self, level):
        if level not in self._biases:
            self._biases[level] = self._bias(level)
        return self._biases[level]

    def _bias(self, level):
        dev, vdd = self.dev, self.vdd
        bias = Bias(level)
        currents = bias.currents

        # each pair and its tail, which starves as the input nears its rail
        currents["MB6"], bias.drains["tn"] = self._tail("MB6", "M1", self.vnb, level)
        currents["MB5"], bias.drains["tp"] = self._tail("MB5", "M3", self.vpb, vdd - level)
        for name, tail in (("M1", "MB6"), ("M2", "MB6"), ("M3", "MB5"), ("M4", "MB5")):
            currents[name] = currents[tail] / 2

        # cascode gate lines
        currents["MQS"] = self.ncopy("MQS", vdd - 0.6)
        currents["MQ"] = currents["MQS"]
        vsg_q = dev.vgs("MQ", currents["MQ"], 0.6)
        currents["MRS"] = self.pcopy("MRS", vdd - 0.6)
        currents["MR"] = currents["MRS"]
        vgs_r = dev.vgs("MR", currents["MR"], 0.6)

        # folding sources: na sits VSG(MK1) above vbk, pa VGS(MJ1) below vbj
        for source, cascode, pair in (("MF1", "MK1", "M1"), ("MF2", "MK2", "M2")):
            guess = self.pcopy(source, 0.2)
            vsd = max(vsg_q - dev.vgs(cascode, max(guess - currents[pair], 1e-10), 0.5, vsb=0.1), VDS_FLOOR)
            currents[source] = self.pcopy(source, vsd)
            currents[cascode] = currents[source] - currents[pair]
            bias.drains[source] = vsd
        for sink, cascode, pair in (("MG1", "MJ1", "M3"), ("MG2", "MJ2", "M4")):
            guess = self.ncopy(sink, 0.2)
            vds = max(vgs_r - dev.vgs(cascode, max(guess - currents[pair], 1e-10), 0.5, vsb=0.1), VDS_FLOOR)
            currents[sink] = self.ncopy(sink, vds)
            currents[cascode] = currents[sink] - currents[pair]
            bias.drains[sink] = vds

        # summing diodes
        currents["M9"] = currents["MK1"] - currents["MJ1"]
        currents["M10"] = currents["MK2"] - currents["MJ2"]
        for name in ("M9", "M10"):
            if currents[name] <= 0:
                raise ModelError(f"{name} carries no current at {self.point}, level {level:g} V")
        v_ny = dev.vgs("M9", currents["M9"], 0.45)
        v_nz = dev.vgs("M10", currents["M10"], 0.45)
        bias.gates.update(ny=v_ny, nz=v_nz)

        # cross mirror into nw
        xm = max(self.v_stack_n - dev.vgs("M11C", self.parts["M11"].count * 1e-7, 0.5, vsb=0.3), VDS_FLOOR)
        currents["M11"] = dev.current("M11", v_ny, xm)
        currents["M11C"] = currents["M12"] = currents["M11"]
        v_nw = dev.vgs("M12", currents["M12"], 0.55)
        v_nw = dev.vgs("M12", currents["M12"], v_nw)
        bias.gates["nw"] = v_nw

        # summing branch and floating class-AB control
        self._class_ab(bias, v_nw, v_nz)

        # comparators
        for copy, reference in (("MC1", "nw"), ("MC3", "nw")):
            currents[copy] = dev.current(copy, bias.gates[reference], 0.5)
        for copy, reference in (("MC2", "nz"), ("MC4", "nz")):
            currents[copy] = dev.current(copy, bias.gates[reference], 0.5)
        return bias

    def _tail(self, tail, pair, gate, headroom):
        """Tail current (A) and tail drop (V) of a pair whose gates sit headroom (V) from the tail's rail."""
        dev = self.dev
        full = dev.current(tail, gate, 0.6)

        def drop(current):
            return max(headroom - dev.vgs(pair, current / 2, vds=0.5, vsb=min(max(headroom - 0.4, 0.0), 1.35)), 0.0)

        def excess(current):
            return math.log(max(dev.current(tail, gate, drop(current), floor=0.0), 1e-30)) - math.log(current)

        # the pair's own leakage at VGS = 0 is the least current the tables can invert
        low = 2.02 * dev.current(pair, 0.0, 0.5, vsb=min(max(headroom - 0.4, 0.0), 1.35))
        if excess(low) <= 0:
            return 0.0, 0.0
        current = _solve_log(excess, low, full * 1.5, f"the {tail} tail at {self.point}")
        return current, drop(current)

    def _class_ab(self, bias, v_nw, v_nz):
        dev, vdd = self.dev, self.vdd
        currents = bias.currents
        vsg_guess, vgs_guess = 0.4, 0.4
        for _ in range(3):
            branch_p = dev.current("M13", v_nw, vsg_guess)
            branch_n = dev.current("M14", v_nz, vgs_guess)
            # the floating pair carries what M13 and the g1p load bring, which M14 and the g1n
            # load take away
            load_p = self.node1_load_current("p", vsg_guess)
            load_n = self.node1_load_current("n", vgs_guess)
            branch = min(branch_p + load_p, branch_n + load_n)

            def mismatch(share):
                i_mb8 = branch * share
                i_mb7 = branch - i_mb8
                vgs_n = self.v_stack_n - dev.vgs("MB8", i_mb8, 0.6, vsb=vgs_guess)
                vsg_p = self.v_stack_p - dev.vgs("MB7", i_mb7, 0.6, vsb=vsg_guess)
                return (math.log(dev.current("MN2", vgs_n, max(bias.level, VDS_FLOOR)))
                        - math.log(dev.current("MP1", vsg_p, max(vdd - bias.level, VDS_FLOOR))))

            # neither floating device can carry less than its own leakage at VGS = 0
            least_8 = 1.01 * dev.current("MB8", 0.0, 0.6, vsb=vgs_guess) / branch
            least_7 = 1.01 * dev.current("MB7", 0.0, 0.6, vsb=vsg_guess) / branch
            try:
                share = brentq(mismatch, max(least_8, 1e-4), min(1 - least_7, 1 - 1e-4), xtol=1e-5)
            except ValueError:
                raise ModelError(f"the floating class-AB control has no balance at {self.point}, level {bias.level:g} V")
            i_mb8 = branch * share
            vgs_guess = self.v_stack_n - dev.vgs("MB8", i_mb8, 0.6, vsb=vgs_guess)
            vsg_guess = self.v_stack_p - dev.vgs("MB7", branch - i_mb8, 0.6, vsb=vsg_guess)
        currents["M13"] = branch_p
        currents["M14"] = branch_n
        currents["node-1 load p"] = self.node1_load_current("p", vsg_guess)
        currents["node-1 load n"] = self.node1_load_current("n", vgs_guess)
        currents["MB8"] = i_mb8
        currents["MB7"] = branch - i_mb8
        currents["MP1"] = currents["MN2"] = dev.current("MN2", vgs_guess, max(bias.level, VDS_FLOOR))
        bias.gates.update(g1p=vsg_guess, g1n=vgs_guess)

    # quiescent current
    def supply_branches(self, bias):
        currents = bias.currents
        return {
            "reference": self.i_ref + self.i_mb4,
            "p tail": currents["MB5"],
            "folding sources": currents["MF1"] + currents["MF2"],
            "cascode bias": currents["MQ"] + currents["MRS"],
            "class-AB stacks": self.i_stack_n + self.i_stack_p,
            "cross mirror": currents["M12"],
            "summing branch": currents["M13"] + currents.get("node-1 load p", 0.0),
            "comparators": currents["MC1"] + currents["MC3"],
            "class-AB pair": currents["MP1"],
        }

    # small signal
    def gm(self, name, bias, vds, vsb=0.0):
        return self.dev.quantity(name, "gm", self._vgs(name, bias, vds, vsb), vds, vsb)

    def _vgs(self, name, bias, vds, vsb=0.0):
        return self.dev.vgs(name, bias.currents[name], vds, vsb)

    def _q(self, name, quantity, bias, vds, vsb=0.0):
        return self.dev.quantity(name, quantity, self._vgs(name, bias, vds, vsb), vds, vsb)

    def loop(self, bias, load):
        """Small-signal loop figures at one level and load (F)."""
        if bias.level not in self._stages:
            self._stages[bias.level] = self._stage(bias)
        stage = dict(self._stages[bias.level])
        transfer = self._transfer(stage, load)
        ugb, pm = budgets.crossing(transfer, 1e-3, 1e9)
        # the closed loop settles at the output pole times one plus the DC loop gain, which is the
        # gain-bandwidth where the loop gain is high and more where the output stage is in triode
        output_pole = stage["g_out"] / (2 * math.pi * load)
        settle = output_pole * (1 + abs(complex(transfer(0.0))))
        stage.update(ugb=ugb, pm=pm, settle=settle, gbw=budgets.unity_gain_hz(stage["a1"], stage["gm_ab"], load))
        return stage

    def loop_loaded(self, bias, load, current):
        """Loop figures with the class-AB pair carrying current (A) into OUT, sourced when positive.

        The floating control holds the product of the two output currents (a translinear loop in
        weak inversion), so I(MP1) I(MN2) stays the square of the rest current while their
        difference feeds the load.
        """
        rest = bias.currents["MP1"]
        source = current / 2 + math.sqrt(current ** 2 / 4 + rest ** 2)
        loaded = Bias(bias.level, dict(bias.currents), dict(bias.gates), dict(bias.drains))
        out_p, out_n = max(self.vdd - bias.level, VDS_FLOOR), max(bias.level, VDS_FLOOR)
        # near its rail the output device may not carry the load even with its gate fully on
        for name, drain, needed in (("MP1", out_p, source), ("MN2", out_n, source - current)):
            most = self.dev.current(name, self.vdd, drain)
            if needed >= most:
                raise budgets.BudgetError(f"{name} carries at most {most:.3g} A at {self.point}, "
                                          f"level {bias.level:g} V, short of {needed:.3g} A")
        # the device that is turned down cannot carry less than its own leakage
        loaded.currents["MP1"] = max(source, 1.01 * self.dev.current("MP1", 0.0, out_p))
        loaded.currents["MN2"] = max(source - current, 1.01 * self.dev.current("MN2", 0.0, out_n))
        # node 1 moves with the output currents, which changes the headroom of M13 and M14
        loaded.gates["g1p"] = self.dev.vgs("MP1", loaded.currents["MP1"], out_p)
        loaded.gates["g1n"] = self.dev.vgs("MN2", loaded.currents["MN2"], out_n)
        try:
            stage = self._stage(loaded)
        except ModelError as exc:
            raise budgets.BudgetError(f"the loaded operating point leaves the tables ({exc})")
        ugb, pm = budgets.crossing(self._transfer(stage, load), 1e-3, 1e9)
        return {"ugb": ugb, "pm": pm}

    @staticmethod
    def _transfer(stage, load):
        """Loop gain T(f): both input halves into the two nodes of node 1, and on into the load."""
        node = stage["node1"]
        poles = stage["poles"]
        conductance = numpy.array([[node["g13"] + node["gm7"] + node["gf"], -(node["gm8"] + node["gf"])],
                                   [-(node["gm7"] + node["gf"]), node["g14"] + node["gm8"] + node["gf"]]])
        capacitance = numpy.diag([node["cp"], node["cn"]])
        output = numpy.array([stage["gm_p1"], stage["gm_n2"]])

        def transfer(f):
            s = 2j * math.pi * numpy.asarray(f, dtype=float)
            # the g1p half passes the cross mirror (ny, nw), the g1n half only nz
            half = stage["gm1"] / 2
            inject_p = half / ((1 + s / (2 * math.pi * poles["ny"])) * (1 + s / (2 * math.pi * poles["nw"])))
            inject_n = half / (1 + s / (2 * math.pi * poles["nz"]))
            # two-node solve by Cramer's rule, for every frequency at once
            a = conductance[0, 0] + s * capacitance[0, 0]
            b = conductance[0, 1]
            c = conductance[1, 0]
            d = conductance[1, 1] + s * capacitance[1, 1]
            determinant = a * d - b * c
            node_p = (inject_p * d - b * inject_n) / determinant
            node_n = (a * inject_n - c * inject_p) / determinant
            return (output[0] * node_p + output[1] * node_n) / (stage["g_out"] + s * load)

        return transfer

    def _load_capacitance(self, side, vgs):
        """Gate of both series diodes of a node-1 load, the upper one's drain on the node."""
        diode, lower, _ = self.NODE1_LOADS[side]
        if diode not in self.parts:
            return 0.0
        return (self.dev.quantity(diode, "cgg", vgs, vgs) + self.dev.quantity(lower, "cgg", vgs, 0.1)
                + self.dev.quantity(diode, "cdd", vgs, vgs))

    def _stage(self, bias):
        level, vdd = bias.level, self.vdd
        gm_n = self.gm("M1", bias, 0.5, vsb=min(bias.drains["tn"], 1.35)) if bias.currents["M1"] > 2e-9 else 0.0
        gm_p = self.gm("M3", bias, 0.5, vsb=min(bias.drains["tp"], 1.35)) if bias.currents["M3"] > 2e-9 else 0.0
        gm1 = gm_n + gm_p
        if gm1 <= 0:
            raise ModelError(f"no input pair conducts at {self.point}, level {level:g} V")

        vsg_p, vgs_n = bias.gates["g1p"], bias.gates["g1n"]
        out_p, out_n = max(vdd - level, VDS_FLOOR), max(level, VDS_FLOOR)
        across = max(vdd - vsg_p - vgs_n, VDS_FLOOR)
        load_p = self.node1_load("p", vsg_p)[1]
        load_n = self.node1_load("n", vgs_n)[1]
        node = {
            "g13": self._q("M13", "gds", bias, vsg_p) + load_p,
            "g14": self._q("M14", "gds", bias, vgs_n) + load_n,
            "gm7": self.gm("MB7", bias, across, vsb=vsg_p),
            "gm8": self.gm("MB8", bias, across, vsb=vgs_n),
            "gf": self._q("MB7", "gds", bias, across, vsg_p) + self._q("MB8", "gds", bias, across, vgs_n),
            "cp": (self._q("MP1", "cgg", bias, out_p) + self._q("M13", "cdd", bias, vsg_p)
                   + self._q("MB8", "cdd", bias, across, vgs_n) + self._q("MB7", "cgg", bias, across, vsg_p) / 2
                   + self._load_capacitance("p", vsg_p) + self.routing.get("g1p", 0.0)),
            "cn": (self._q("MN2", "cgg", bias, out_n) + self._q("M14", "cdd", bias, vgs_n)
                   + self._q("MB7", "cdd", bias, across, vsg_p) + self._q("MB8", "cgg", bias, across, vgs_n) / 2
                   + self._load_capacitance("n", vgs_n) + self.routing.get("g1n", 0.0)),
        }
        gm_p1 = self.gm("MP1", bias, out_p)
        gm_n2 = self.gm("MN2", bias, out_n)
        gm_ab = gm_p1 + gm_n2
        g_out = self._q("MP1", "gds", bias, out_p) + self._q("MN2", "gds", bias, out_n)
        a2 = gm_ab / g_out

        # DC gain of node 1 and its slow pole, from the two-node admittance
        conductance = numpy.array([[node["g13"] + node["gm7"] + node["gf"], -(node["gm8"] + node["gf"])],
                                   [-(node["gm7"] + node["gf"]), node["g14"] + node["gm8"] + node["gf"]]])
        dc = numpy.linalg.solve(conductance, numpy.array([gm1 / 2, gm1 / 2]))
        a1 = float(numpy.array([gm_p1, gm_n2]) @ dc) / gm_ab
        rates = numpy.linalg.eigvals(numpy.diag([1 / node["cp"], 1 / node["cn"]]) @ conductance)
        p1 = float(min(abs(rates))) / (2 * math.pi)
        r1 = a1 / gm1
        c1 = node["cp"] + node["cn"]

        route = self.routing
        mirrors = {
            "ny": (self.gm("M9", bias, bias.gates["ny"]),
                   self._q("M9", "cgg", bias, bias.gates["ny"]) + self._q("M11", "cgg", bias, 0.3)
                   + self._q("M9", "cdd", bias, bias.gates["ny"]) + self._q("MK1", "cdd", bias, 0.6, 0.1)
                   + self._q("MJ1", "cdd", bias, 0.6, 0.1) + route.get("ny", 0.0)),
            "nz": (self.gm("M10", bias, bias.gates["nz"]),
                   self._q("M10", "cgg", bias, bias.gates["nz"]) + self._q("M14", "cgg", bias, vgs_n)
                   + self._q("MC2", "cgg", bias, 0.5) + self._q("MC4", "cgg", bias, 0.5)
                   + self._q("M10", "cdd", bias, bias.gates["nz"]) + self._q("MK2", "cdd", bias, 0.6, 0.1)
                   + self._q("MJ2", "cdd", bias, 0.6, 0.1) + route.get("nz", 0.0)),
            "nw": (self.gm("M12", bias, bias.gates["nw"]),
                   self._q("M12", "cgg", bias, bias.gates["nw"]) + self._q("M13", "cgg", bias, vsg_p)
                   + self._q("MC1", "cgg", bias, 0.5) + self._q("MC3", "cgg", bias, 0.5)
                   + self._q("M12", "cdd", bias, bias.gates["nw"]) + self._q("M11C", "cdd", bias, 0.5, 0.3)
                   + route.get("nw", 0.0)),
        }
        poles = {name: budgets.pole_hz(g, c) for name, (g, c) in mirrors.items()}
        return {
            "gm1": gm1, "gm_n": gm_n, "gm_p": gm_p, "r1": r1, "c1": c1, "a1": a1, "a2": a2,
            "gm_ab": gm_ab, "gm_p1": gm_p1, "gm_n2": gm_n2, "g_out": g_out, "node1": node,
            "p1": p1, "poles": poles, "gain_db": budgets.gain_db(a1, a2),
        }

    # class-B path
    def _dead_zone(self, gm1, pull, hold, bias):
        """Input error (V) at which the comparator copy pull overtakes hold."""
        currents = bias.currents
        slope = {"MC1": currents["MC1"] / currents["M12"], "MC3": currents["MC3"] / currents["M12"],
                 "MC2": currents["MC2"] / currents["M10"], "MC4": currents["MC4"] / currents["M10"]}
        excess = currents[hold] - currents[pull]
        if excess <= 0:
            return 0.0
        return excess / (gm1 / 2 * (slope[pull] + slope[hold]))

    def net_capacitance(self, net, vds):
        """Gate and drain capacitance (F) of every device on net, plus its wiring."""
        total = self.routing.get(net, 0.0)
        for name, part in self.parts.items():
            if part.model.startswith("res_"):
                continue
            if part.pins.get("g") == net:
                total += self.dev.quantity(name, "cgg", 0.4, vds)
            if part.pins.get("d") == net:
                total += self.dev.quantity(name, "cdd", 0.4, vds)
        return total

    def _diode_curve(self, name, grid):
        return numpy.array([self.dev.current(name, x, x, floor=1e-3) if x > 0 else 0.0 for x in grid])

    def _copy_curve(self, name, grid, vds):
        return numpy.array([self.dev.current(name, x, vds) for x in grid])

    def _holder_curve(self, name, gate, grid):
        if name not in self.parts:
            return numpy.zeros(len(grid))
        return numpy.array([self.dev.current(name, gate, x, floor=1e-3) if x > 0 else 0.0 for x in grid])

    def summing_currents(self, inp, inn, tails, scales):
        """Currents (A) of the cross-mirror diode M12 and of M10 with the inputs at inp and inn (V).

        Each pair splits its tail as a differential pair in weak inversion, with scale (V) its
        half-tail current over its gm, and a folding cascode that its pair starves carries nothing.
        """
        currents = self.bias(self.vdd / 2).currents
        tail_n, tail_p = tails
        scale_n, scale_p = scales

        def share(difference, scale):
            return 1 / (1 + math.exp(max(min(-difference / scale, 60.0), -60.0)))

        m1 = tail_n * share(inp - inn, scale_n)
        m3 = tail_p * share(inn - inp, scale_p)
        m2, m4 = tail_n - m1, tail_p - m3
        ny = max(currents["MF1"] - m1, 0.0) - max(currents["MG1"] - m3, 0.0)
        nz = max(currents["MF2"] - m2, 0.0) - max(currents["MG2"] - m4, 0.0)
        return max(ny, 0.0) * currents["M11"] / currents["M9"], max(nz, 0.0)

    def _pair_scale(self, bias, name, tail):
        """Differential scale (V) of a pair: half its tail over the gm of one device."""
        half = bias.currents[tail] / 2
        if half <= 2e-9:
            return 1.3 * BOLTZMANN_Q * (self.point.temp + 273.15)
        vsb = min(bias.drains["tn" if name == "M1" else "tp"], 1.35)
        return half / self.gm(name, bias, 0.5, vsb)

    def _chain(self, name, grid):
        """The class-B chain of one side as a list of stages with their currents on grid (V)."""
        vdd = self.vdd
        gate_of = {"pb": self.vpb, "nb": self.vnb}
        stages = []
        if self.drive == "proportional":
            chain = PROPORTIONAL[name]
            for net, copy, diode, holder, holder_gate in chain["stages"]:
                stages.append(dict(
                    kind="mirror" if copy else "comparator", capacitance=self.net_capacitance(net, vdd / 2),
                    diode=list(map(float, self._diode_curve(diode, grid))),
                    holder=list(map(float, self._holder_curve(holder, gate_of.get(holder_gate), grid)))
                    if holder else [0.0] * len(grid),
                    copy=list(map(float, self._copy_curve(copy, grid, vdd / 2))) if copy else None))
            return chain, stages
        chain = ON_OFF[name]
        for net, kind, on, off, off_gate in chain["stages"]:
            stage = dict(kind=kind, capacitance=self.net_capacitance(net, vdd / 2))
            if kind == "comparator":
                stage.update(diode=list(map(float, self._diode_curve(off, grid))), holder=[0.0] * len(grid))
            else:
                # the device that turns the side on, by gate drive, one curve per drain voltage,
                # and the device that holds it off by drain voltage (fixed gate) or gate drive
                stage["on"] = self._drain_rows(on, grid, self._drains())
                if kind == "compare":
                    stage["off"] = list(map(float, self._holder_curve(off, gate_of[off_gate], grid)))
                else:
                    stage["off_rows"] = self._drain_rows(off, grid, self._drains())
            stages.append(stage)
        return chain, stages

    def _drain_rows(self, name, grid, drains):
        """Currents (A) of name over gate drives grid, one list per drain voltage in drains."""
        return [[self.dev.current(name, x, vds, floor=1e-3) for x in grid] for vds in drains]

    def _drains(self):
        """Drain voltages (V) at which the chain nodes read their devices."""
        return [0.005, 0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 1.0, self.vdd]

    def class_b_edges(self, step, load, band, settle_rate):
        """Both edges of the step into load, integrated in time with both class-B chains.

        The state is OUT, the swing of each chain node towards turning its side on, and the
        node-1 drive of the class-AB pair. The comparator node takes the excess of its pull copy
        over its hold copy, which follow the folded currents of both pairs at the actual inputs,
        less what its diode takes. In a proportional chain (v3 candidates) each later node is a
        copy into a diode with a holder; in the on/off chain of v2 the gain copy is compared with
        a bias source at kn or kp and an inverter drives the class-B gate. The lockout of v2 is
        left out. The class-AB pair follows the error through node 1 (its pole) and, being in
        weak inversion, gives a current that grows as sinh of its gate swing, with the
        small-signal slope that closes the loop at settle_rate (Hz), up to what its device
        gives fully on.
        """
        from scipy.integrate import solve_ivp

        vdd = self.vdd
        low, high = step
        ut = BOLTZMANN_Q * (self.point.temp + 273.15)
        grid = numpy.linspace(0.0, vdd, 67)
        out_grid = numpy.array([0.05, 0.1, 0.2, 0.35, 0.6, 0.9, 1.2, vdd - 0.05])
        sides = []
        for name in ("fall", "rise"):
            chain, stages = self._chain(name, grid)
            device = chain["device"]
            # the class-B device in triode near its rail, one curve per drain voltage
            rows = self._drain_rows(device, grid, out_grid)
            sides.append(dict(name=name, stages=stages, drive=numpy.array(rows), rows=rows,
                              pull=chain["pull"], hold=chain["hold"]))

        spacing = float(grid[1] - grid[0])
        drains = list(map(float, out_grid))
        node_drains = self._drains()

        def on_rows(rows, at, x_gate, vds):
            """Current from rows (one list per drain voltage in at) at gate drive x_gate and vds."""
            vds = min(max(vds, at[0]), at[-1])
            index = 0
            while index < len(at) - 2 and vds > at[index + 1]:
                index += 1
            share = (vds - at[index]) / (at[index + 1] - at[index])
            lower = _on_grid(rows[index], spacing, x_gate)
            upper = _on_grid(rows[index + 1], spacing, x_gate)
            return lower + share * (upper - lower)

        def class_b_now(side, x_gate, out):
            return on_rows(side["rows"], drains, x_gate, out if side["name"] == "fall" else vdd - out)

        def class_b(side, x_gate, out):
            """Class-B current (A) at arrays of gate drive x_gate and output out."""
            x_gate, out = numpy.asarray(x_gate, dtype=float), numpy.asarray(out, dtype=float)
            vds = out if side["name"] == "fall" else vdd - out
            vds = numpy.clip(vds, out_grid[0], out_grid[-1])
            index = numpy.clip(numpy.searchsorted(out_grid, vds, side="right") - 1, 0, len(out_grid) - 2)
            share = (vds - out_grid[index]) / (out_grid[index + 1] - out_grid[index])
            rows = numpy.array([numpy.interp(x_gate, grid, row) for row in side["drive"]])
            columns = numpy.arange(rows.shape[1])
            return rows[index, columns] * (1 - share) + rows[index + 1, columns] * share

        results = {}
        for edge, start, final in (("fall", high, low), ("rise", low, high)):
            end = self.bias(final)
            currents = end.currents
            loop = self.loop(end, load)
            scales = (self._pair_scale(end, "M1", "MB6"), self._pair_scale(end, "M3", "MB5"))
            # tails follow the common mode, the n tail the higher input and the p tail the lower
            levels = numpy.linspace(min(low, high), max(low, high), 12)
            tail_n = numpy.array([self._tail("MB6", "M1", self.vnb, max(level, final))[0] for level in levels])
            tail_p = numpy.array([self._tail("MB5", "M3", self.vpb, vdd - min(level, final))[0] for level in levels])
            level_step = float(levels[1] - levels[0])
            tail_n_list, tail_p_list = list(map(float, tail_n)), list(map(float, tail_p))
            ratios = {side["name"]: (currents[side["pull"][0]] / currents[side["pull"][1]],
                                     currents[side["hold"][0]] / currents[side["hold"][1]]) for side in sides}
            quiescent = currents["MP1"]
            transconductance = 2 * math.pi * settle_rate[final] * load
            node1 = 1 / (2 * math.pi * loop["p1"])
            ab_down = self.dev.current("MN2", vdd - 0.2, max(final, VDS_FLOOR))
            ab_up = self.dev.current("MP1", vdd - 0.2, max(vdd - final, VDS_FLOOR))

            def derivative(_, state):
                out = state[0]
                error = out - final
                position = (out - levels[0]) / level_step
                tails = (_on_grid(tail_n_list, 1.0, position), _on_grid(tail_p_list, 1.0, position))
                w, z = self.summing_currents(final, out, tails, scales)
                reference = {"M12": w, "M10": z}
                slope = [0.0] * len(state)
                push = 0.0
                for index, side in enumerate(sides):
                    base = 1 + 3 * index
                    pull, hold = ratios[side["name"]]
                    previous = None
                    for offset, stage in enumerate(side["stages"]):
                        x = min(max(state[base + offset], 0.0), vdd)
                        kind = stage["kind"]
                        if kind == "comparator":
                            inflow = (pull * reference[side["pull"][1]]
                                      - hold * reference[side["hold"][1]] * (1 - math.exp(-x / ut)))
                        elif kind == "mirror":
                            inflow = _on_grid(stage["copy"], spacing, previous)
                        elif kind == "compare":
                            inflow = (on_rows(stage["on"], node_drains, previous, vdd - x)
                                      - _on_grid(stage["off"], spacing, x))
                        else:
                            inflow = (on_rows(stage["on"], node_drains, previous, vdd - x)
                                      - on_rows(stage["off_rows"], node_drains, vdd - previous, x))
                        if kind in ("comparator", "mirror"):
                            inflow -= _on_grid(stage["holder"], spacing, x) + _on_grid(stage["diode"], spacing, x)
                        slope[base + offset] = inflow / stage["capacitance"]
                        previous = x
                    current = class_b_now(side, previous, out)
                    push += -current if side["name"] == "fall" else current
                # node 1 lags the error by its pole, and the pair answers as sinh of the swing
                drive = state[7]
                slope[7] = (error - drive) / node1
                argument = max(min(transconductance * drive / (2 * quiescent), 50.0), -50.0)
                push -= min(max(2 * quiescent * math.sinh(argument), -ab_up), ab_down)
                slope[0] = push / load
                return slope

            first = [start] + [0.0] * 7
            w, z = self.summing_currents(start, start, (float(numpy.interp(start, levels, tail_n)),
                                                        float(numpy.interp(start, levels, tail_p))), scales)
            reference = {"M12": w, "M10": z}
            # the comparator node of each side rests where its hold copy balances the pull copy
            for index, side in enumerate(sides):
                pull, hold = ratios[side["name"]]
                ratio = pull * reference[side["pull"][1]] / (hold * reference[side["hold"][1]])
                if ratio < 1:
                    first[1 + 3 * index] = -ut * math.log(1 - ratio)
            times = numpy.linspace(0.0, EDGE_SPAN, EDGE_SAMPLES)
            solution = solve_ivp(derivative, (0.0, EDGE_SPAN), first, method="LSODA", t_eval=times,
                                 rtol=1e-4, atol=1e-6, max_step=EDGE_SPAN / 100)
            if not solution.success:
                raise ModelError(f"the {edge} edge at {self.point} did not integrate ({solution.message})")
            out = solution.y[0]
            settled = budgets.settling_time(times, out, out[-1], band)
            if settled is None:
                settled = EDGE_SPAN
            own = 0 if edge == "fall" else 1
            drives = [class_b(side, numpy.clip(solution.y[3 + 3 * index], 0.0, vdd), out)
                      for index, side in enumerate(sides)]
            peak_at = int(numpy.argmax(drives[own]))
            after = numpy.nonzero(drives[own][peak_at:] < TURN_ON_CURRENT)[0]
            turn_off = float(times[peak_at + after[0]] - times[peak_at]) if len(after) else EDGE_SPAN
            overshoot = float(max(0.0, ((out - final) if edge == "rise" else (final - out)).max()))
            middle = (low + high) / 2
            passed = numpy.nonzero((out <= middle) if edge == "fall" else (out >= middle))[0]
            rate = float(abs(numpy.gradient(out, times)[passed[0]])) if len(passed) else 0.0
            results[edge] = {
                "ts": settled,
                "turn_off": turn_off,
                "dead_zone": self._dead_zone(loop["gm1"], *(("MC1", "MC2") if edge == "fall" else ("MC4", "MC3")),
                                            end),
                "overshoot": overshoot,
                "current": float(drives[own][peak_at]),
                "slew_rate": rate,
                "turn_ons": sum(budgets.turn_ons(times, drive, TURN_ON_CURRENT) for drive in drives),
            }
        return results

    def classb_rest(self, low, high):
        """Rest current of both class-B devices over the tracking range, and their comparator margins."""
        vdd = self.vdd
        top = min(high, vdd)
        leak_n = max(self.dev.current("MN1", 0.0, out) for out in (low, top))
        leak_p = max(self.dev.current("MP2", 0.0, vdd - out) for out in (low, top))
        rest = self.bias((low + high) / 2)
        currents = rest.currents
        # The holding copy must out-pull the other at saturation; the node then rests at the rail
        margin_n = 1 - currents["MC1"] / currents["MC2"]
        margin_p = 1 - currents["MC4"] / currents["MC3"]
        # At rest the loop holds I(M13) = I(M14), so each copy is matched against the summing
        # source that shares its gate, not against the diode
        sigma_n = math.hypot(self._copy_sigma("MC1", "M13", rest, 0.5), self._copy_sigma("MC2", "M14", rest, 0.5))
        sigma_p = math.hypot(self._copy_sigma("MC4", "M14", rest, 0.5), self._copy_sigma("MC3", "M13", rest, 0.5))
        return {"n": leak_n, "p": leak_p, "margin_n": margin_n, "margin_p": margin_p,
                "required_n": required_margin(0.0, sigma_n), "required_p": required_margin(0.0, sigma_p)}

    def _copy_sigma(self, copy, reference, bias, vds):
        """Relative current sigma of a mirror copy against its reference."""
        part, base = self.parts[copy], self.parts[reference]
        gm_id = self.gm(copy, bias, vds) / bias.currents[copy]
        return gm_id * math.hypot(budgets.pelgrom_sigma(a_vt(part.model), part.w, part.l, part.count),
                                  budgets.pelgrom_sigma(a_vt(base.model), base.w, base.l, base.count))

    # offset
    def offset_sigmas(self, levels):
        """Input-referred offset sigma (V) at each level, from the kit's Pelgrom coefficients."""
        return {level: math.sqrt(sum(value ** 2 for value in self.offset_groups(level).values()))
                for level in levels}

    def offset_groups(self, level):
        """Input-referred offset sigma (V) of each device group at one level."""
        terms = self.offset_terms(level)
        grouped = {pair for pairs in OFFSET_GROUPS.values() for pair in pairs}
        stray = sorted(set(terms) - grouped)
        if stray:
            raise ModelError(f"offset pairs {', '.join(stray)} belong to no device group")
        return {group: math.sqrt(sum(terms.get(pair, 0.0) ** 2 for pair in pairs))
                for group, pairs in OFFSET_GROUPS.items()}

    def offset_terms(self, level):
        """Input-referred offset sigma (V) of each matched pair at one level."""
        bias = self.bias(level)
        gm = {}
        for name, vds in (("M1", 0.5), ("M3", 0.5)):
            vsb = min(bias.drains["tn" if name == "M1" else "tp"], 1.35)
            gm[name] = self.gm(name, bias, vds, vsb) if bias.currents[name] > 2e-9 else 0.0
        gm_input = gm["M1"] + gm["M3"]
        if gm_input <= 0:
            raise ModelError(f"no input pair conducts at {self.point}, level {level:g} V")
        terms = {}
        for first, second, vds in OFFSET_PAIRS:
            if first in ("M1", "M3"):
                transconductance = gm[first]
                if transconductance <= 0:
                    continue
            else:
                transconductance = self.gm(first, bias, vds)
            sigma = math.hypot(*(budgets.pelgrom_sigma(a_vt(self.parts[name].model), self.parts[name].w,
                                                       self.parts[name].l, self.parts[name].count)
                                 for name in (first, second)))
            terms[f"{first}/{second}"] = budgets.referred_sigma([(sigma, transconductance, gm_input)])
        return terms

    # eq. 1 study
    def class_ab_literal(self, rest):
        """Class-AB current (A) that the literal stack of eq. 1 would give at this point and level."""
        parts, level = self.parts, rest.level

        def device(name, vds):
            part = parts[name]
            return Device(self.dev.table(name), part.width, part.l, vds, bin_width=part.w)

        branch = rest.currents["MB7"] + rest.currents["MB8"]
        return class_ab_current_literal(self.vdd, device("MN2", level), device("MP1", self.vdd - level),
                                        device("MB8", 0.5), device("MB7", 0.5), branch / 2)
