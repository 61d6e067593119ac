"""The v3 column buffer (templates/column_buffer_v3.spice.j2) as code: its budgets at one point.

Every figure comes from the device tables of kelsize lut, the resistor table and the kit's
mismatch coefficients, with no simulator. Currents are built from the strong-inversion units
(the diodes MBP and MBN), node voltages are estimated from the gates around them, and g1p and
g1n are solved as two nodes joined by the floating pair.
"""

import math
import os

import numpy
from scipy.optimize import brentq

from kelsize import budgets, lut
from kelsize.buffer_model import (VDS_FLOOR, ColumnBuffer, Devices, ModelError, Point, parts_from_sizes,
                                  thermal_voltage)
from kelsize.mismatch import a_vt

# gate capacitance per area of a long device in strong inversion, read at this length
COX_LENGTH = 8.0
# devices in series on one gate are taken as one device of the summed length
SERIES = {"MPD": ("MPD", "MPD2"), "MD1": ("MD1", "MD1B", "MD1C"), "MT": ("MT", "MT2", "MT3", "MT4"),
          "MSB1": ("MSB1", "MSB2", "MSB3", "MSB4"), "MSBN1": ("MSBN1", "MSBN2", "MSBN3", "MSBN4")}
# matched pairs that set the DC balance once the slow path forces I(ny) = I(nz), with the
# branch whose current the pair copies
OFFSET_PAIRS = {
    "input pair": None,
    "folding sources MF1/MF2": ("MF1", "MF2"),
    "folding sinks MG1/MG2": ("MG1", "MG2"),
    "cross mirror M9/M11": ("M9", "M11"),
    "sense M12/MSP": ("M12", "MSP"),
    "sense M10/MSN": ("M10", "MSN"),
    "hand-over MSI1/MSI2": ("MSI1", "MSI2"),
}
# comparator chains of each class-B side: (copy, reference) pairs from the summing diodes
CHAINS = {"n": (("M9", "M11"), ("M12", "MC1"), ("M10", "MC2")),
          "p": (("M10", "MZ"), ("MZD", "MC3"), ("M9", "MC4"))}
# span and samples of each integrated edge; hysteresis of a class-B turn-on, as the step bench counts it
EDGE_SPAN = 16e-6
EDGE_SAMPLES = 1601
TURN_ON = (2e-6, 0.5e-6)


def turn_ons(times, currents):
    """Number of class-B turn-ons: rises above the upper threshold after a fall below the lower."""
    if len(currents) == 0 or len(times) != len(currents):
        raise ModelError(f"a turn-on count needs as many times as currents, and at least one ({len(times)} "
                         f"times, {len(currents)} currents)")
    count, on = 0, False
    for value in currents:
        if not math.isfinite(value):
            raise ModelError(f"class-B current {value!r} is not a number")
        if not on and value > TURN_ON[0]:
            count, on = count + 1, True
        elif on and value < TURN_ON[1]:
            on = False
    return count


# devices of the reference, the unit diodes, the cascode bias and the class-AB stacks, and the
# values they set
BIAS_LINES = ("R0", "MB1", "MB2", "MB3", "MB4", "MBPN", "MBP", "MBNP", "MBN", "MQ", "MQS", "MR", "MRS",
              "MB9", "MN2R", "MB8R", "MB10", "MP1R", "MB7R")
BIAS_VALUES = ("r0", "i_ref", "vpb", "vnb", "i_mb4", "i_stack_n", "v_stack_n", "i_stack_p", "v_stack_p",
               "i_bp", "vgp", "unit_p", "i_bn", "vgn", "unit_n", "vbk", "vbj")
_BIAS_CACHE = {}
# every table of a run stays loaded: a search revisits each point many times
_TABLES = {}


def load_table(model, corner, temp, root):
    path = lut.table_path(root, model, corner, temp)
    stat = os.stat(path)
    key = (str(path), stat.st_mtime_ns, stat.st_size)
    if key not in _TABLES:
        _TABLES[key] = lut.load(model, corner, temp, root)
    return _TABLES[key]


class TableDevices(Devices):
    def table(self, name):
        model = self.part(name).model
        if model not in self.tables:
            try:
                self.tables[model] = load_table(model, self.point.corner, self.point.temp, self.root)
            except FileNotFoundError:
                raise ModelError(f"no table for {model} at {self.point.corner}, {self.point.temp:g} C under "
                                 f"{self.root}; run kelsize lut")
            except (OSError, KeyError, ValueError) as exc:
                raise ModelError(f"the table of {model} at {self.point} cannot be read ({exc})")
        return self.tables[model]


class Operating:
    """Currents and node voltages of the block at rest with OUT = INP = level."""

    def __init__(self, level):
        self.level = level
        self.currents = {}
        self.nodes = {}


class V3Buffer(ColumnBuffer):
    """The v3 column buffer at one point."""

    def __init__(self, sizes, point, root="build/lut", routing=None):
        self.parts = parts_from_sizes(sizes)
        self.point = point
        self.root = root
        self.routing = routing or {}
        self.dev = TableDevices(self.parts, point, root)
        self.vdd = point.vdd
        self._operating = {}
        self._loops = {}
        self._loads = {}
        self._node_cache = {}
        # the bias lines depend on their own devices only, so a search reuses them at each point
        key = (point, str(root), tuple((name, self.parts[name].w, self.parts[name].l, self.parts[name].count)
                                       for name in BIAS_LINES if name in self.parts))
        if key not in _BIAS_CACHE:
            self._reference()
            self._stacks()
            self._units()
            if len(_BIAS_CACHE) > 2000:
                _BIAS_CACHE.clear()
            _BIAS_CACHE[key] = {name: getattr(self, name) for name in BIAS_VALUES}
        for name, value in _BIAS_CACHE[key].items():
            setattr(self, name, value)

    # reference: MB4 sits at the full supply less vnb, so its copy runs above MB3 by its
    # channel-length modulation, which the v2 model leaves out
    def _reference(self):
        dev, vdd = self.dev, self.vdd
        from kelsize import res_table
        from kelsize.buffer_model import _solve_log

        resistor = dev.part("R0")
        try:
            self.r0 = res_table.resistance(resistor.model, self.point.resistor_corner, self.point.temp,
                                           resistor.l, self.root)
        except res_table.ResistorError as exc:
            raise ModelError(str(exc))

        def state(current):
            vsg = dev.vgs("MB3", current, 0.4)
            vsg = dev.vgs("MB3", current, vsg)
            vgs = dev.vgs("MB1", current, 0.4)
            for _ in range(2):
                upper = dev.current("MB4", vsg, vdd - vgs)
                vgs = dev.vgs("MB1", upper, vgs)
            return vsg, vgs, upper

        def excess(current):
            vsg, vgs, _ = state(current)
            drop = current * self.r0
            upper = dev.vgs("MB2", current, vds=max(vdd - vsg - drop, VDS_FLOOR), vsb=min(drop, 1.35))
            return vgs - upper - drop

        self.i_ref = _solve_log(excess, 2e-8, 2e-6, f"the reference at {self.point}")
        self.vpb, self.vnb, self.i_mb4 = state(self.i_ref)

    # class-AB stacks: at the slow pfet corner and 1.35 V the p stack needs nearly the whole
    # supply, so its source MB10 leaves saturation, and the stack current is solved for
    def _stacks(self):
        from kelsize.buffer_model import _solve_log

        dev, vdd = self.dev, self.vdd

        def voltage(current, diode, floating):
            lower = self.vgs_floor(diode, current, 0.4)
            lower = self.vgs_floor(diode, current, lower)
            upper = self.vgs_floor(floating, current, 0.5, vsb=lower)
            upper = self.vgs_floor(floating, current, upper, vsb=lower)
            return lower + upper

        def solve(source, gate, diode, floating):
            full = dev.current(source, gate, vdd / 2)

            def excess(current):
                try:
                    across = voltage(current, diode, floating)
                except ModelError:
                    return -1.0 if current > full / 2 else 1.0
                drain = max(vdd - across, 1e-4)
                return math.log(self.current_triode(source, gate, drain)) - math.log(current)

            current = _solve_log(excess, full * 1e-3, full * 1.2, f"the stack of {floating} at {self.point}")
            return current, voltage(current, diode, floating)

        self.i_stack_n, self.v_stack_n = solve("MB9", self.vpb, "MN2R", "MB8R")
        self.i_stack_p, self.v_stack_p = solve("MB10", self.vnb, "MP1R", "MB7R")

    # strong-inversion units
    def _units(self):
        dev, vdd = self.dev, self.vdd
        vsg = 0.6
        for _ in range(3):
            self.i_bp = self.ncopy("MBPN", vdd - vsg)
            vsg = dev.vgs("MBP", self.i_bp, vsg)
        self.vgp = vsg
        self.unit_p = self.i_bp / self.parts["MBP"].count
        vgs = 0.5
        for _ in range(3):
            self.i_bn = dev.current("MBNP", self.vgp, vdd - vgs)
            vgs = dev.vgs("MBN", self.i_bn, vgs)
        self.vgn = vgs
        self.unit_n = self.i_bn / self.parts["MBN"].count
        self.vbk = dev.vgs("MQ", self.ncopy("MQS", vdd - 0.6), 0.6)
        self.vbk = dev.vgs("MQ", self.ncopy("MQS", vdd - self.vbk), self.vbk)
        self.vbj = dev.vgs("MR", self.pcopy("MRS", vdd - 0.6), 0.6)
        self.vbj = dev.vgs("MR", self.pcopy("MRS", vdd - self.vbj), self.vbj)

    def diode_vgs(self, name, current):
        """Gate voltage of a diode, read again at its own drain voltage."""
        vgs = self.dev.vgs(name, current, 0.5)
        return self.dev.vgs(name, current, vgs)

    def vgs_floor(self, name, current, vds, vsb=0.0):
        """VGS at current, or at the device's own leakage where the current is less."""
        least = 1.02 * self.dev.current(name, 0.0, vds, vsb)
        return self.dev.vgs(name, max(current, least), vds, vsb)

    def current_triode(self, name, vgs, vds, vsb=0.0):
        return self.dev.current_triode(name, vgs, vds, vsb)

    def pu(self, name, vsd):
        """Current of a pfet copy of the unit diode MBP."""
        return self.dev.current(name, self.vgp, vsd)

    def nu(self, name, vds):
        return self.dev.current(name, self.vgn, vds)

    def series(self, name):
        """Length of a stack of devices on one gate, and the names in it."""
        names = [item for item in SERIES.get(name, (name,)) if item in self.parts]
        return sum(self.parts[item].l for item in names), names

    def stack_current(self, name, vgs, vds):
        """Current of a stack on one gate: one device at the gate with a share of the drop."""
        _, names = self.series(name)
        return self.dev.current(name, vgs, vds / len(names)) / len(names)

    def node_load(self, diode, cap, gate, across):
        """A node-1 diode in series with its bias copy, across the gate drive of the output device
        it copies: the current, and the small-signal conductance of the pair in series.

        The bias copy takes the drop that leaves the diode its current, so near the cap it slides
        from triode into saturation rather than switching.
        """
        key = (diode, cap, round(gate, 7), round(across, 7))
        if key in self._loads:
            return self._loads[key]

        def diode_current(drop):
            gate_drive = across - drop
            if gate_drive <= 0:
                return 0.0
            return self.stack_current(diode, gate_drive, gate_drive)

        def excess(drop):
            return self.current_triode(cap, gate, max(drop, 1e-5)) - diode_current(drop)

        low, high = 1e-5, across
        if excess(low) >= 0:
            drop = low
        elif excess(high) <= 0:
            drop = high
        else:
            drop = brentq(excess, low, high, xtol=1e-3)
        current = self.current_triode(cap, gate, drop)
        if current <= 1e-15:
            found = {"current": 0.0, "conductance": 0.0}
        else:
            step = max(drop * 1e-3, 1e-6)
            g_cap = (self.current_triode(cap, gate, drop + step) - current) / step
            count = len(self.series(diode)[1])
            gm_d, _ = self.gm_at(diode, current * count, (across - drop) / count)
            gm_d /= count
            found = {"current": current, "conductance": 1 / (1 / gm_d + 1 / max(g_cap, 1e-15))}
        self._loads[key] = found
        return found

    def stack_gds(self, name, vgs, vds):
        """Output conductance of a stack on one gate: the top device, degenerated by the rest in
        triode, whose conductance is about their current over UT each."""
        _, names = self.series(name)
        current = self.stack_current(name, vgs, vds)
        top = self.vgs_floor(name, current, vds)
        gm_top, gain = self._ratios(name, top, vds, 0.0)
        gm_top *= current
        gds_top = gm_top / gain
        if len(names) == 1:
            return gds_top
        rest = current / (thermal_voltage(self.point.temp) * (len(names) - 1))
        return gds_top * rest / (gm_top + rest)

    def stack_vgs(self, name, current, vds):
        _, names = self.series(name)
        return self.dev.vgs(name, current * len(names), vds / len(names))

    # operating point
    def operating(self, level):
        if level not in self._operating:
            self._operating[level] = self._solve(level)
        return self._operating[level]

    def _solve(self, level):
        dev, vdd = self.dev, self.vdd
        op = Operating(level)
        cur, node = op.currents, op.nodes

        # tail and its hand-over: MSW takes what the p pair leaves once tp passes vgn
        def pair_p(tp):
            vsg = tp - level
            return 2 * dev.current("M3", vsg, max(tp - 0.2, VDS_FLOOR), vsb=min(vdd - tp, 1.35)) if vsg > 0 else 0.0

        def switch(tp):
            vsg = tp - self.vgn
            if vsg <= 0:
                return 0.0
            rough = dev.current("MSW", vsg, 0.3, vsb=vdd - tp)
            try:
                v_ns = dev.vgs("MSD", max(rough, 1e-12), 0.5)
            except ModelError:
                # far past the balance MSD cannot take what MSW would pass
                return rough
            return dev.current("MSW", vsg, max(tp - v_ns, VDS_FLOOR), vsb=vdd - tp)

        def balance(tp):
            return self.pu("MB5", vdd - tp) - pair_p(tp) - switch(tp)

        low, high = 0.02, vdd - 0.02
        if balance(low) <= 0:
            raise ModelError(f"the tail gives no current at {self.point}, level {level:g} V")
        tp = brentq(balance, low, high, xtol=1e-5) if balance(high) < 0 else high
        cur["MB5"] = self.pu("MB5", vdd - tp)
        cur["M3"] = cur["M4"] = pair_p(tp) / 2
        cur["MSW"] = cur["MSD"] = max(cur["MB5"] - 2 * cur["M3"], 0.0)
        node["tp"] = tp

        # n tail, starved when the pair's source runs into it
        # a switch that passes no more than the pair's own leakage leaves the n pair off
        leak = 2.02 * dev.current("M1", 0.0, 0.4, vsb=0.0)
        if cur["MSD"] > max(1e-3 * cur["MB5"], 2 * leak):
            v_ns = self.diode_vgs("MSD", cur["MSD"])
            tn = 0.3
            for _ in range(3):
                full = dev.current("MB6", v_ns, max(tn, VDS_FLOOR))
                tn = max(level - dev.vgs("M1", max(full / 2, leak), 0.4, vsb=max(tn, 0.0)), 0.0)
            cur["MB6"] = dev.current("MB6", v_ns, max(tn, VDS_FLOOR))
            cur["MSC"] = cur["MSE"] = dev.current("MSC", v_ns, 0.6)
            v_se = self.diode_vgs("MSE", cur["MSC"])
            cur["MSI1"] = cur["MSI2"] = dev.current("MSI1", v_se, vdd - 0.5)
            node["tn"], node["ns"] = tn, v_ns
        else:
            cur["MB6"] = cur["MSC"] = cur["MSE"] = cur["MSI1"] = cur["MSI2"] = 0.0
            node["tn"], node["ns"] = 0.0, 0.0
        cur["M1"] = cur["M2"] = cur["MB6"] / 2

        # folding: na sits VSG(MK1) above vbk, pa VGS(MJ1) below vbj
        # each source's drop from its rail: the gate of its cascode less that cascode's VGS
        folds = ((True, self.pu, self.vbk, "MF1", "MK1", "M1", "na"), (True, self.pu, self.vbk, "MF2", "MK2", "M2", "nbx"),
                 (False, self.nu, self.vbj, "MG1", "MJ1", "M3", "pa"),
                 (False, self.nu, self.vbj, "MG2", "MJ2", "M4", "pbx"))
        for top, copy, bias, source, cascode, pair, name in folds:
            drop = 0.2
            for _ in range(3):
                through = max(copy(source, drop) - cur[pair], 1e-12)
                drop = max(bias - self.vgs_floor(cascode, through, 0.4, vsb=drop), VDS_FLOOR)
            cur[source] = copy(source, drop)
            cur[cascode] = max(cur[source] - cur[pair], 0.0)
            node[name] = vdd - drop if top else drop

        # summing diodes and the cross mirror
        cur["M9"] = cur["MK1"] - cur["MJ1"] + cur["MSI1"]
        cur["M10"] = cur["MK2"] - cur["MJ2"] + cur["MSI2"]
        for name in ("M9", "M10"):
            if cur[name] <= 0:
                raise ModelError(f"{name} carries no current at {self.point}, level {level:g} V")
        node["ny"] = self.diode_vgs("M9", cur["M9"])
        node["nz"] = self.diode_vgs("M10", cur["M10"])
        xm = max(self.v_stack_n - dev.vgs("M11C", cur["M9"], 0.5, vsb=0.2), VDS_FLOOR)
        cur["M11"] = cur["M12"] = dev.current("M11", node["ny"], xm)
        node["nw"] = self.diode_vgs("M12", cur["M12"])

        self._class_ab(op)

        # comparators and their copies: the copy that loses sets the branch current
        vsg_p, vgs_n = node["g1p"], node["g1n"]
        cur["MZ"] = dev.current("MZ", node["nz"], 0.6)
        node["nzp"] = self.diode_vgs("MZD", cur["MZ"])
        cur["MC1"] = dev.current("MC1", node["nw"], 0.5)
        cur["MC2"] = dev.current("MC2", node["nz"], 0.5)
        cur["MC3"] = dev.current("MC3", node["nzp"], 0.5)
        cur["MC4"] = dev.current("MC4", node["ny"], 0.5)

        # slow path: sense copies into ni and the bleeds
        cur["MSP"] = dev.current("MSP", node["nw"], 0.5)
        cur["MSN"] = dev.current("MSN", node["nz"], 0.5)
        cur["MSB1"] = self.stack_current("MSB1", node["nw"], 0.6)
        cur["MSBN1"] = self.stack_current("MSBN1", node["nz"], 0.6)
        cur["MTD"] = cur["MTC"] * self.parts["MTD"].width / self.parts["MTC"].width
        node["td"] = dev.vgs("MTD", max(cur["MTD"], 1e-12), 0.5)
        node["ni"] = self.stack_vgs("MT", max(cur["MTD"], 1e-12), vdd - node["td"])
        return op

    def _class_ab(self, op):
        """Floating control: MB7 and MB8 share what M14, MTB and MND draw from g1n."""
        dev, vdd, level = self.dev, self.vdd, op.level
        cur, node = op.currents, op.nodes
        out_p, out_n = max(vdd - level, VDS_FLOOR), max(level, VDS_FLOOR)
        vsg_p, vgs_n = 0.45, 0.4
        for iteration in range(3):
            across = max(vdd - vsg_p - vgs_n, VDS_FLOOR)
            cur["M13"] = dev.current("M13", node["nw"], vsg_p)
            cur["M14"] = dev.current("M14", node["nz"], vgs_n)
            cur["MTB"] = self.nu("MTB", vgs_n)
            # the node-1 load takes a tenth of the branch, so the first passes take it capped
            if iteration < 2:
                cur["MND"] = min(dev.current("MND", vgs_n, vgs_n), self.ncopy("MNC", 0.3))
            else:
                cur["MND"] = self.node_load("MND", "MNC", self.vnb, vgs_n)["current"]
            branch = cur["M14"] + cur["MTB"] + cur["MND"]

            def mismatch(share):
                vn = self.v_stack_n - dev.vgs("MB8", branch * share, across, vsb=vgs_n)
                vp = self.v_stack_p - dev.vgs("MB7", branch * (1 - share), across, vsb=vsg_p)
                return math.log(dev.current("MN2", vn, out_n)) - math.log(dev.current("MP1", vp, out_p))

            least_8 = 1.01 * dev.current("MB8", 0.0, across, vsb=vgs_n) / branch
            least_7 = 1.01 * dev.current("MB7", 0.0, across, vsb=vsg_p) / branch
            try:
                share = brentq(mismatch, max(least_8, 1e-4), min(1 - least_7, 1 - 1e-4), xtol=1e-5)
            except ValueError:
                raise ModelError(f"the floating class-AB control has no balance at {self.point}, level {level:g} V")
            vgs_n = self.v_stack_n - dev.vgs("MB8", branch * share, across, vsb=vgs_n)
            vsg_p = self.v_stack_p - dev.vgs("MB7", branch * (1 - share), across, vsb=vsg_p)
        cur["MPD"] = self.node_load("MPD", "MPC", self.vpb, vsg_p)["current"]
        cur["MB8"], cur["MB7"] = branch * share, branch * (1 - share)
        cur["MP1"] = cur["MN2"] = dev.current("MN2", vgs_n, out_n)
        cur["MTC"] = max(branch - cur["M13"] - cur["MPD"], 0.0)
        node["g1p"], node["g1n"], node["across"] = vsg_p, vgs_n, max(vdd - vsg_p - vgs_n, VDS_FLOOR)

    # quiescent current
    def supply_branches(self, op):
        cur = op.currents
        return {
            "reference and start-up": self.i_ref + self.i_mb4,
            "strong-inversion diodes": self.i_bp + self.i_bn,
            "cascode bias": self.ncopy("MQS", self.vdd - self.vbk) + self.pcopy("MRS", self.vdd - self.vbj),
            "tail": cur["MB5"],
            "hand-over copy": cur["MSE"] + cur["MSI1"] + cur["MSI2"],
            "folding sources": cur["MF1"] + cur["MF2"],
            "cross mirror and summing source": cur["M12"] + cur["M13"],
            "comparator copies": cur["MC1"] + cur["MC3"] + cur["MZ"],
            "class-AB pair": cur["MP1"],
            "class-AB stacks and node-1 loads": self.i_stack_n + self.i_stack_p + cur["MPD"],
            "slow path": cur["MSP"] + cur["MSB1"] + cur["MTD"] + cur["MTC"],
        }

    def quiescent(self, level):
        return sum(self.supply_branches(self.operating(level)).values())

    # small signal
    def q(self, name, quantity, vgs, vds, vsb=0.0):
        return self.dev.quantity(name, quantity, vgs, vds, vsb)

    # gm and gds come from the tables' gm/ID and gm/gds, which interpolate smoothly between
    # body-bias steps where gm itself, read at a fixed VGS, does not
    def _ratios(self, name, vgs, vds, vsb):
        table, part, bias = self.dev._bias(name, vds, vsb)
        vgs = min(max(vgs, 0.0), 1.8)
        try:
            return table.gm_id(vgs=vgs, **bias), table.gm_gds(vgs=vgs, **bias)
        except LookupError as exc:
            raise ModelError(f"{name} at {self.point}: {exc}")

    def gm_at(self, name, current, vds, vsb=0.0):
        vgs = self.vgs_floor(name, current, vds, vsb)
        gm_id, _ = self._ratios(name, vgs, vds, vsb)
        return gm_id * current, vgs

    def body_factor(self, name, vgs, vds, vsb):
        """gmb / gm of a device, from the slope of its current against VSB in the table."""
        step = 0.05
        low = self.dev.current(name, vgs, vds, max(vsb - step, -0.45))
        high = self.dev.current(name, vgs, vds, min(vsb + step, 1.35))
        middle = self.dev.current(name, vgs, vds, vsb)
        gm_id, _ = self._ratios(name, vgs, vds, vsb)
        return max(math.log(low / high) / (2 * step), 0.0) / gm_id

    def gds_at(self, name, vgs, vds, vsb=0.0):
        current = self.dev.current(name, vgs, vds, vsb)
        gm_id, gain = self._ratios(name, vgs, vds, vsb)
        return current * gm_id / gain

    def cap(self, name, quantity, current, vds, vsb=0.0):
        vgs = self.vgs_floor(name, max(current, 1e-15), vds, vsb)
        return self.q(name, quantity, vgs, vds, vsb)

    def cox(self, model_device):
        """Gate capacitance per um2 of a device's model, from the table at a long length."""
        part = self.parts[model_device]
        table = self.dev.table(model_device)
        per_width = table.lookup("cgg", vds=0.0, vsb=0.0, l=COX_LENGTH, vgs=1.2, w=part.w)
        return per_width / COX_LENGTH

    def input_gm(self, op):
        cur, node = op.currents, op.nodes
        gm_p = gm_n = 0.0
        if cur["M3"] > 1e-11:
            gm_p, _ = self.gm_at("M3", cur["M3"], max(node["tp"] - node["pa"], VDS_FLOOR), vsb=self.vdd - node["tp"])
        if cur["M1"] > 1e-11:
            gm_n, _ = self.gm_at("M1", cur["M1"], max(node["na"] - node["tn"], VDS_FLOOR), vsb=node["tn"])
        return gm_n, gm_p

    def _nodes(self, level):
        """Poles of the mirror and folding nodes and the slow path at one level, at rest: they
        change little with the output current."""
        if level in self._node_cache:
            return self._node_cache[level]
        op = self.operating(level)
        dev, vdd = self.dev, self.vdd
        cur, node = op.currents, op.nodes
        route = self.routing
        vsg_p, vgs_n = node["g1p"], node["g1n"]
        gm_n, gm_p = self.input_gm(op)

        # mirror and folding nodes
        gm9, _ = self.gm_at("M9", cur["M9"], node["ny"])
        gm10, _ = self.gm_at("M10", cur["M10"], node["nz"])
        gm12, _ = self.gm_at("M12", cur["M12"], node["nw"])
        c_ny = (self.q("M9", "cgg", node["ny"], node["ny"]) + self.q("M11", "cgg", node["ny"], 0.2)
                + self.q("MC4", "cgg", node["ny"], 0.5) + self.cap("MK1", "cdd", cur["MK1"], 0.5, 0.2)
                + self.cap("MJ1", "cdd", cur["MJ1"], 0.5, 0.2) + route.get("ny", 0.0))
        c_nz = (self.q("M10", "cgg", node["nz"], node["nz"]) + self.q("M14", "cgg", node["nz"], vgs_n)
                + self.q("MC2", "cgg", node["nz"], 0.5) + self.q("MZ", "cgg", node["nz"], 0.5)
                + self.q("MSN", "cgg", node["nz"], 0.5) + 4 * self.q("MSBN1", "cgg", node["nz"], 0.1)
                + self.cap("MK2", "cdd", cur["MK2"], 0.5, 0.2) + self.cap("MJ2", "cdd", cur["MJ2"], 0.5, 0.2)
                + route.get("nz", 0.0))
        c_nw = (self.q("M12", "cgg", node["nw"], node["nw"]) + self.q("M13", "cgg", node["nw"], vsg_p)
                + self.q("MC1", "cgg", node["nw"], 0.5) + self.q("MSP", "cgg", node["nw"], 0.5)
                + 4 * self.q("MSB1", "cgg", node["nw"], 0.1) + self.q("M11C", "cdd", self.v_stack_n, 0.5, 0.2)
                + route.get("nw", 0.0))
        poles = {"ny": budgets.pole_hz(gm9, c_ny), "nz": budgets.pole_hz(gm10, c_nz),
                 "nw": budgets.pole_hz(gm12, c_nw)}
        fold = []
        if gm_n > 0:
            gmk, _ = self.gm_at("MK1", max(cur["MK1"], 1e-12), 0.4, vsb=vdd - node["na"])
            c_na = (self.cap("M1", "cdd", cur["M1"], 0.3, node["tn"]) + self.cap("MF1", "cdd", cur["MF1"], vdd - node["na"])
                    + self.cap("MK1", "cgg", cur["MK1"], 0.4, vdd - node["na"]) + route.get("na", 0.0))
            poles["na"] = budgets.pole_hz(gmk, c_na)
            fold.append(("na", gm_n))
        if gm_p > 0:
            gmj, _ = self.gm_at("MJ1", max(cur["MJ1"], 1e-12), 0.4, vsb=node["pa"])
            c_pa = (self.cap("M3", "cdd", cur["M3"], 0.3, vdd - node["tp"]) + self.cap("MG1", "cdd", cur["MG1"], node["pa"])
                    + self.cap("MJ1", "cgg", cur["MJ1"], 0.4, node["pa"]) + route.get("pa", 0.0))
            poles["pa"] = budgets.pole_hz(gmj, c_pa)
            fold.append(("pa", gm_p))

        # slow path: sense copies of nw and nz into ni on MCI, the MT stack into MTD and MTC
        ratio_sp = self.parts["MSP"].width / self.parts["MSP"].l / (self.parts["M12"].width / self.parts["M12"].l)
        ratio_sn = self.parts["MSN"].width / self.parts["MSN"].l / (self.parts["M10"].width / self.parts["M10"].l)
        mci = self.parts["MCI"]
        c_ni = self.cox("MCI") * mci.w * mci.l * mci.count
        i_mt = max(cur["MTD"], 1e-12)
        stack_count = len(self.series("MT")[1])
        gm_t, _ = self.gm_at("MT", i_mt * stack_count, 0.3)
        gm_t /= stack_count
        mirror_t = self.parts["MTC"].width / self.parts["MTD"].width
        g_ni = (self.gds_at("MSP", node["nw"], 0.5) + self.gds_at("MSN", node["nz"], 0.5)
                + self.stack_gds("MSB1", node["nw"], vdd - node["ni"]) + self.stack_gds("MSBN1", node["nz"], node["ni"]))
        found = dict(poles=poles, fold=fold, c_ni=c_ni, gm_t=gm_t, mirror_t=mirror_t, g_ni=g_ni,
                     sense=(ratio_sp, ratio_sn))
        self._node_cache[level] = found
        return found

    def stage(self, level, current=0.0):
        """Small-signal elements of the loop at one level, with current (A) sourced into OUT."""
        key = (level, current)
        if key in self._loops:
            return self._loops[key]
        op = self.operating(level)
        dev, vdd = self.dev, self.vdd
        cur, node = op.currents, op.nodes
        route = self.routing
        out_p, out_n = max(vdd - level, VDS_FLOOR), max(level, VDS_FLOOR)

        gm_n, gm_p = self.input_gm(op)
        gm1 = gm_n + gm_p
        if gm1 <= 0:
            raise ModelError(f"no input pair conducts at {self.point}, level {level:g} V")

        # output pair, rest or loaded; the floating control keeps the product of the two currents
        rest = cur["MP1"]
        if current:
            i_p1 = current / 2 + math.sqrt(current ** 2 / 4 + rest ** 2)
            i_n2 = i_p1 - current
            for name, drain, needed in (("MP1", out_p, i_p1), ("MN2", out_n, i_n2)):
                most = dev.current(name, vdd, drain)
                if needed >= most:
                    raise budgets.BudgetError(f"{name} carries at most {most:.3g} A at {self.point}, "
                                              f"level {level:g} V, short of {needed:.3g} A")
            i_p1 = max(i_p1, 1.01 * dev.current("MP1", 0.0, out_p))
            i_n2 = max(i_n2, 1.01 * dev.current("MN2", 0.0, out_n))
        else:
            i_p1 = i_n2 = rest
        gm_p1, vsg_p = self.gm_at("MP1", i_p1, out_p)
        gm_n2, vgs_n = self.gm_at("MN2", i_n2, out_n)
        g_out = self.gds_at("MP1", vsg_p, out_p) + self.gds_at("MN2", vgs_n, out_n)
        across = max(vdd - vsg_p - vgs_n, VDS_FLOOR)

        # node-1 loads: the diodes copy the output pair until their bias copies cap them
        g_pd = self.node_load("MPD", "MPC", self.vpb, vsg_p)["conductance"]
        g_nd = self.node_load("MND", "MNC", self.vnb, vgs_n)["conductance"]

        i_float = cur["MB7"] + cur["MB8"]
        # the floating pair is driven at its sources, so body effect adds to each gm
        gm7, vgs7 = self.gm_at("MB7", max(cur["MB7"], 1e-12), across, vsb=vsg_p)
        gm8, vgs8 = self.gm_at("MB8", max(cur["MB8"], 1e-12), across, vsb=vgs_n)
        gm7 *= 1 + self.body_factor("MB7", vgs7, across, vsg_p)
        gm8 *= 1 + self.body_factor("MB8", vgs8, across, vgs_n)
        gf = self.gds_at("MB7", vgs7, across, vsg_p) + self.gds_at("MB8", vgs8, across, vgs_n)
        g13 = self.gds_at("M13", node["nw"], vsg_p)
        g14 = self.gds_at("M14", node["nz"], vgs_n)
        gtc = self.gds_at("MTC", node["td"], vsg_p) if cur["MTC"] > 1e-12 else 0.0
        gtb = self.gds_at("MTB", self.vgn, vgs_n)
        c_p = (self.q("MP1", "cgg", vsg_p, out_p) + self.q("M13", "cdd", node["nw"], vsg_p)
               + self.q("MPD", "cgg", vsg_p, vsg_p / 2) * 2 + self.q("MTC", "cdd", node["td"], vsg_p)
               + self.cap("MB8", "cdd", cur["MB8"], across, vgs_n) + self.cap("MB7", "cgg", cur["MB7"], across, vsg_p) / 2
               + route.get("g1p", 0.0))
        c_n = (self.q("MN2", "cgg", vgs_n, out_n) + self.q("M14", "cdd", node["nz"], vgs_n)
               + self.q("MND", "cgg", vgs_n, vgs_n) + self.q("MTB", "cdd", self.vgn, vgs_n)
               + self.cap("MB7", "cdd", cur["MB7"], across, vsg_p) + self.cap("MB8", "cgg", cur["MB8"], across, vgs_n) / 2
               + route.get("g1n", 0.0))
        # MNCAP in series with MN2 degenerates it
        g_cap = self.gds_at("MNCAP", self.vgn, 0.02)
        gm_n2 = gm_n2 / (1 + gm_n2 / g_cap)

        nodes = self._nodes(level)
        poles, fold = nodes["poles"], nodes["fold"]
        c_ni, gm_t, mirror_t, g_ni = nodes["c_ni"], nodes["gm_t"], nodes["mirror_t"], nodes["g_ni"]
        ratio_sp, ratio_sn = nodes["sense"]
        stage = dict(level=level, current=current, gm1=gm1, gm_n=gm_n, gm_p=gm_p, gm_p1=gm_p1, gm_n2=gm_n2,
                     gm_ab=gm_p1 + gm_n2, g_out=g_out, poles=poles, fold=fold, c_ni=c_ni, gm_t=gm_t * mirror_t,
                     g_ni=g_ni, sense=(ratio_sp, ratio_sn), i_float=i_float,
                     node1=dict(gp=g13 + gtc + g_pd, gn=g14 + gtb + g_nd, gm7=gm7, gm8=gm8,
                                gf=gf, cp=c_p, cn=c_n))
        node1 = stage["node1"]
        stage["r1"] = 1 / (node1["gp"] + node1["gn"])
        stage["c1"] = c_p + c_n
        stage["p1"] = budgets.pole_hz(node1["gp"] + node1["gn"], c_p + c_n)
        stage["slow_hz"] = stage["gm_t"] * (ratio_sp + ratio_sn) / 2 / (2 * math.pi * c_ni)
        self._loops[key] = stage
        return stage

    @staticmethod
    def transfer(stage, load):
        """Loop gain T(f): each input half through its folding node and mirrors into node 1."""
        node, poles = stage["node1"], stage["poles"]

        def pole(name, s):
            return 1 + s / (2 * math.pi * poles[name])

        def function(f):
            s = 2j * math.pi * numpy.asarray(f, dtype=float)
            folding = sum(gm / pole(name, s) for name, gm in stage["fold"]) / 2
            to_p = folding / (pole("ny", s) * pole("nw", s))
            to_n = folding / pole("nz", s)
            ratio_sp, ratio_sn = stage["sense"]
            slow = (ratio_sp * to_p + ratio_sn * to_n) * stage["gm_t"] / (stage["g_ni"] + s * stage["c_ni"])
            inject_p, inject_n = to_p + slow, to_n
            # g1p and g1n joined by the floating pair (gm7 from g1p, gm8 from g1n)
            a = node["gp"] + node["gm7"] + node["gf"] + s * node["cp"]
            b = -(node["gm8"] + node["gf"])
            c = -(node["gm7"] + node["gf"])
            d = node["gn"] + node["gm8"] + node["gf"] + s * node["cn"]
            det = a * d - b * c
            v_p = (inject_p * d - b * inject_n) / det
            v_n = (a * inject_n - c * inject_p) / det
            return (stage["gm_p1"] * v_p + stage["gm_n2"] * v_n) / (stage["g_out"] + s * load)

        return function

    def loop(self, level, load, current=0.0):
        stage = self.stage(level, current)
        function = self.transfer(stage, load)
        ugb, pm = budgets.crossing(function, 1e-3, 1e9, per_decade=25)
        gain = abs(complex(function(1e-3)))
        fast_gain = abs(complex(self.transfer(dict(stage, gm_t=0.0), load)(1e-3)))
        return dict(ugb=ugb, pm=pm, gain_db=20 * math.log10(gain), fast_gain_db=20 * math.log10(fast_gain),
                    p1=stage["p1"], r1=stage["r1"], c1=stage["c1"], gm1=stage["gm1"], gm_ab=stage["gm_ab"],
                    slow_hz=stage["slow_hz"], poles=dict(stage["poles"], node1=stage["p1"]))

    # offset
    def offset_terms(self, level):
        """Input-referred offset sigma (V) of each matched pair at one level."""
        op = self.operating(level)
        cur, node = op.currents, op.nodes
        gm_n, gm_p = self.input_gm(op)
        gm1 = gm_n + gm_p
        if gm1 <= 0:
            raise ModelError(f"no input pair conducts at {self.point}, level {level:g} V")
        terms = {}

        def sigma(name):
            part = self.parts[name]
            return budgets.pelgrom_sigma(a_vt(part.model), part.w, part.l, part.count)

        # each input pair weighs by its share of gm1
        pair = 0.0
        for first, second, gm in (("M1", "M2", gm_n), ("M3", "M4", gm_p)):
            if gm > 0:
                pair += (math.hypot(sigma(first), sigma(second)) * gm / gm1) ** 2
        terms["input pair"] = math.sqrt(pair)
        for label, names in OFFSET_PAIRS.items():
            if names is None:
                continue
            first, second = names
            current = cur.get(first, 0.0)
            if current <= 1e-12:
                continue
            # gm/ID of the copy at its own current, times the branch current it sets
            gm_first, _ = self.gm_at(first, current, 0.4)
            terms[label] = math.hypot(sigma(first), sigma(second)) * gm_first / gm1
        return terms

    def offset_sigma(self, level):
        return math.sqrt(sum(value ** 2 for value in self.offset_terms(level).values()))

    # class-B path
    def class_b_margin(self, side, level):
        """Delta of one comparator at rest, its systematic term and the sigma of its copies."""
        op = self.operating(level)
        cur, node = op.currents, op.nodes
        if side == "n":
            pull, hold = cur["MC1"], cur["MC2"]
        else:
            pull, hold = cur["MC3"], cur["MC4"]
        delta = 1 - pull / hold

        # systematic: each copy at its real drain voltage against its reference at 1.65 V
        systematic = 0.0
        for reference, copy in CHAINS[side]:
            part = self.parts[copy]
            gate = node[{"M9": "ny", "M10": "nz", "M12": "nw", "MZD": "nzp"}[reference]]
            real = self.dev.current(copy, gate, 0.5 if part.model.startswith("nfet") else self.vdd - 0.3)
            nominal = self.dev.current(copy, gate, gate)
            systematic += abs(real / nominal - 1)
        spread = 0.0
        for reference, copy in CHAINS[side]:
            part, base = self.parts[copy], self.parts[reference]
            gate = node[{"M9": "ny", "M10": "nz", "M12": "nw", "MZD": "nzp"}[reference]]
            current = self.dev.current(copy, gate, 0.5)
            gm = self.q(copy, "gm", gate, 0.5)
            vt = math.hypot(budgets.pelgrom_sigma(a_vt(part.model), part.w, part.l, part.count),
                            budgets.pelgrom_sigma(a_vt(base.model), base.w, base.l, base.count))
            spread += (gm / current * vt) ** 2
        return dict(delta=delta, systematic=systematic, sigma=math.sqrt(spread))

    def class_b_rest(self, low, high):
        """Leakage of each class-B device at VGS = 0 over the tracking range (A)."""
        top = min(high, self.vdd)
        return {"n": max(self.dev.current("MN1", 0.0, out) for out in (low, top)),
                "p": max(self.dev.current("MP2", 0.0, self.vdd - out) for out in (low, top))}

    # class-B edges in time
    def curve(self, name, grid, vds=None, diode=False, stack=False):
        """Current of a device over gate voltages grid, at a drain voltage or as a diode."""
        values = []
        for gate in grid:
            if gate <= 0:
                values.append(0.0)
                continue
            drain = gate if diode else vds
            if stack:
                values.append(self.stack_current(name, gate, drain))
            else:
                values.append(self.current_triode(name, gate, drain))
        return numpy.array(values)

    def long_current(self, name, gate, vds):
        """Current of a device longer than the tables, scaled from their longest length."""
        part = self.parts[name]
        table = self.dev.table(name)
        longest = float(table.axes["l"][-1])
        if part.l <= longest:
            return self.current_triode(name, gate, vds)
        per_width = table.id_w(vgs=min(max(gate, 0.0), 1.8), vds=max(vds, VDS_FLOOR), vsb=0.0, l=longest, w=part.w)
        return per_width * part.width * longest / part.l

    def edges(self, step, load, band, tail_rates):
        """Both edges of the step into load, integrated in time (SI units).

        The state is OUT, the class-B gate nodes gn, gp and dp, and the node-1 drive of the
        class-AB pair. Each comparator node takes its pull copy less its hold copy, both following
        the folded currents of the conducting pair at the actual error, less what its diode takes;
        gp drives the gain copy MA2 into dp, which MP2 mirrors. The class-AB pair follows the error
        through node 1 with the small-signal slope that closes the loop at tail_rates[edge] (Hz),
        growing as sinh of its swing up to what its devices give fully on.
        """
        from scipy.integrate import solve_ivp

        low, high = step
        dev, vdd = self.dev, self.vdd
        route = self.routing
        thermal = thermal_voltage(self.point.temp)
        grid = numpy.linspace(0.0, vdd, 46)
        spacing = float(grid[1])
        drains = numpy.array([0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 0.9, 1.2, vdd - 0.02])

        def rows(name):
            return numpy.array([self.curve(name, grid, vds) for vds in drains])

        stack_n = self.curve("MD1", grid, diode=True, stack=True)
        diode_p = self.curve("MD2", grid, diode=True)
        mirror_p = self.curve("MDP2", grid, diode=True)
        bleed = numpy.array([self.long_current("MBL2", self.vgp, max(x, 1e-3)) if x > 0 else 0.0 for x in grid])
        mn1, mp2, ma2 = rows("MN1"), rows("MP2"), rows("MA2")
        middle = vdd / 2
        c_gn = (self.q("MN1", "cgg", 0.5, middle) + 3 * self.q("MD1", "cgg", 0.5, 0.2)
                + self.q("MBA1", "cgg", 0.5, 0.3) + self.q("MHD4", "cgg", 0.5, 0.3) + route.get("gn", 0.0))
        c_gp = (self.q("MD2", "cgg", 0.5, 0.5) + self.q("MA2", "cgg", 0.5, middle)
                + self.q("MP2A", "cgg", 0.5, 0.3) + self.q("MHD2", "cgg", 0.5, 0.3) + route.get("gp", 0.0))
        c_dp = (self.q("MP2", "cgg", 0.5, middle) + self.q("MDP2", "cgg", 0.5, 0.5)
                + self.q("MHD3", "cgg", 0.5, 0.3) + route.get("dp", 0.0))

        def at(values, x):
            position = min(max(x / spacing, 0.0), len(grid) - 1.001)
            index = int(position)
            share = position - index
            return values[index] + share * (values[index + 1] - values[index])

        def on_rows(table, x, vds):
            vds = min(max(vds, drains[0]), drains[-1])
            index = min(int(numpy.searchsorted(drains, vds, side="right")) - 1, len(drains) - 2)
            share = (vds - drains[index]) / (drains[index + 1] - drains[index])
            return (1 - share) * at(table[index], x) + share * at(table[index + 1], x)

        def rows_at(table, gates, vds):
            """on_rows over arrays of gate and drain voltages."""
            gates = numpy.clip(gates, 0.0, vdd)
            vds = numpy.clip(vds, drains[0], drains[-1])
            index = numpy.clip(numpy.searchsorted(drains, vds, side="right") - 1, 0, len(drains) - 2)
            share = (vds - drains[index]) / (drains[index + 1] - drains[index])
            values = numpy.array([numpy.interp(gates, grid, row) for row in table])
            columns = numpy.arange(len(gates))
            return values[index, columns] * (1 - share) + values[index + 1, columns] * share

        results = {}
        for edge, start, final in (("fall", high, low), ("rise", low, high)):
            op = self.operating(final)
            cur = op.currents
            gm_n, gm_p = self.input_gm(op)
            weak = 1.3 * thermal
            scale_n = cur["M1"] / gm_n if gm_n > 0 else weak
            scale_p = cur["M3"] / gm_p if gm_p > 0 else weak
            fold_p, fold_n = cur["MF1"], cur["MG1"]
            # the tail follows the lower input: the p pair takes it there, the switch the rest
            levels = numpy.linspace(low, high, 6)
            tails = numpy.array([[2 * self.operating(level).currents[name] for level in levels]
                                 for name in ("M1", "M3")])
            handovers = numpy.array([self.operating(level).currents["MSI1"] for level in levels])
            to_w = cur["M12"] / cur["M9"]
            pull_n, hold_n = cur["MC1"] / cur["M12"], cur["MC2"] / cur["M10"]
            pull_p, hold_p = cur["MC3"] / cur["M10"], cur["MC4"] / cur["M9"]
            quiescent = cur["MP1"]
            slope = 2 * math.pi * tail_rates[edge] * load
            lag = 1 / (2 * math.pi * self.stage(final)["p1"])
            # MNCAP, a bias copy under MN2, caps the class-AB pull-down
            most_down = min(dev.current("MN2", vdd - 0.2, max(final, VDS_FLOOR)), self.nu("MNCAP", 0.3))
            most_up = dev.current("MP1", vdd - 0.2, max(vdd - final, VDS_FLOOR))

            def share(difference, scale):
                return 1 / (1 + math.exp(max(min(-difference / scale, 60.0), -60.0)))

            def folded(out):
                lower = min(out, final)
                tail_n = float(numpy.interp(lower, levels, tails[0]))
                tail_p = float(numpy.interp(lower, levels, tails[1]))
                handover = float(numpy.interp(lower, levels, handovers))
                m1 = tail_n * share(final - out, scale_n)
                m3 = tail_p * share(out - final, scale_p)
                ny = max(fold_p - m1, 0.0) - max(fold_n - m3, 0.0) + handover
                nz = max(fold_p - (tail_n - m1), 0.0) - max(fold_n - (tail_p - m3), 0.0) + handover
                return max(ny, 0.0), max(nz, 0.0)

            def derivative(_, state):
                out, gn, gp, dp, drive = state
                gn, gp, dp = min(max(gn, 0.0), vdd), min(max(gp, 0.0), vdd), min(max(dp, 0.0), vdd)
                ny, nz = folded(out)
                into_gn = pull_n * to_w * ny - hold_n * nz * (1 - math.exp(-gn / thermal)) - at(stack_n, gn)
                into_gp = pull_p * nz - hold_p * ny * (1 - math.exp(-gp / thermal)) - at(diode_p, gp)
                into_dp = on_rows(ma2, gp, vdd - dp) - at(mirror_p, dp) - at(bleed, dp)
                push = on_rows(mp2, dp, vdd - out) - on_rows(mn1, gn, out)
                error = out - final
                argument = max(min(slope * drive / (2 * quiescent), 50.0), -50.0)
                push -= min(max(2 * quiescent * math.sinh(argument), -most_up), most_down)
                return [push / load, into_gn / c_gn, into_gp / c_gp, into_dp / c_dp, (error - drive) / lag]

            span = EDGE_SPAN
            times = numpy.linspace(0.0, span, EDGE_SAMPLES)
            solution = solve_ivp(derivative, (0.0, span), [start, 0.0, 0.0, 0.0, 0.0], method="LSODA",
                                 t_eval=times, rtol=1e-3, atol=1e-6, max_step=span / 100)
            if not solution.success:
                raise ModelError(f"the {edge} edge at {self.point} did not integrate ({solution.message})")
            out = solution.y[0]
            settled = budgets.settling_time(times, out, final, band)
            currents = {"n": rows_at(mn1, solution.y[1], out), "p": rows_at(mp2, solution.y[3], vdd - out)}
            own = currents["n" if edge == "fall" else "p"]
            peak_at = int(numpy.argmax(own))
            after = numpy.nonzero(own[peak_at:] < 0.5e-6)[0]
            overshoot = float(max(0.0, ((final - out) if edge == "fall" else (out - final)).max()))
            passed = numpy.nonzero((out <= (low + high) / 2) if edge == "fall" else (out >= (low + high) / 2))[0]
            rate = float(abs(numpy.gradient(out, times)[passed[0]])) if len(passed) else 0.0
            results[edge] = dict(
                ts=settled if settled is not None else float("inf"), peak=float(own[peak_at]), slew_rate=rate,
                turn_off=float(times[peak_at + after[0]] - times[peak_at]) if len(after) else float("inf"),
                overshoot=overshoot, turn_ons=sum(turn_ons(times, values) for values in currents.values()),
                times=times, out=out, current=own)
        return results

    def rail_excess(self, step):
        """Least comparator excess in a full step over the tail that the conducting pair carries,
        for the pull-down at the low level and the pull-up at the high level."""
        low, high = step
        shares = []
        for edge, final, start in (("fall", low, high), ("rise", high, low)):
            cur = self.operating(final).currents
            lower = min(final, start)
            tails = self.operating(lower).currents
            tail_n, tail_p = 2 * tails["M1"], 2 * tails["M3"]
            # fully steered: the input side takes the whole of its pair's tail
            m1, m3 = (tail_n, 0.0) if start < final else (0.0, tail_p)
            handover = tails["MSI1"]
            ny = max(cur["MF1"] - m1, 0.0) - max(cur["MG1"] - m3, 0.0) + handover
            nz = max(cur["MF2"] - (tail_n - m1), 0.0) - max(cur["MG2"] - (tail_p - m3), 0.0) + handover
            ny, nz = max(ny, 0.0), max(nz, 0.0)
            if edge == "fall":
                excess = cur["MC1"] / cur["M12"] * cur["M12"] / cur["M9"] * ny - cur["MC2"] / cur["M10"] * nz
                conducting = 2 * cur["M3"] + 2 * cur["M1"]
            else:
                excess = cur["MC3"] / cur["M10"] * nz - cur["MC4"] / cur["M9"] * ny
                conducting = 2 * cur["M1"] + 2 * cur["M3"]
            shares.append(excess / conducting)
        return min(shares)

    def headroom(self, low, high):
        """Drain-source voltage of the conducting pair at each end of the range (V)."""
        top = self.operating(high).nodes
        bottom = self.operating(low).nodes
        vds_n = top["na"] - top["tn"] if self.operating(high).currents["M1"] > 1e-11 else float("inf")
        vsd_p = bottom["tp"] - bottom["pa"] if self.operating(low).currents["M3"] > 1e-11 else float("inf")
        return vds_n, vsd_p

    def overdrive(self):
        """2 ID / gm of the pfet and the nfet unit diodes (V)."""
        gm_p = self.q("MBP", "gm", self.vgp, self.vgp)
        gm_n = self.q("MBN", "gm", self.vgn, self.vgn)
        return 2 * self.i_bp / gm_p, 2 * self.i_bn / gm_n


__all__ = ["V3Buffer", "Point", "ModelError", "thermal_voltage"]
