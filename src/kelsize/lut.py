"""Reading the device look-up tables written by `kelsize lut`."""

import math
from bisect import bisect_right
from pathlib import Path

import numpy as np

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd")
AXES = ("l", "vsb", "vds", "vgs")
AXIS_LABELS = {"l": ("L", "um"), "vsb": ("VSB", "V"), "vds": ("VDS", "V"), "vgs": ("VGS", "V")}

# Floor for ID before taking logs, far below any leakage the kit models
CURRENT_FLOOR = 1e-30

# Width that a look-up without w reads, where the table has it
REFERENCE_WIDTH = 5.0

# Rows of one quantity along VGS kept per table
ROW_CACHE = 200000

# Tolerance on the grid edges, so that 1.8 read back from a float sweep stays inside
EDGE = 1e-9


def table_path(root, device, corner, temp):
    return Path(root) / device / f"{corner}_{temp:g}.npz"


def load(device, corner, temp, root="build/lut"):
    return Table(table_path(root, device, corner, temp))


class Table:
    def __init__(self, path):
        self.path = Path(path)
        with np.load(self.path, allow_pickle=False) as data:
            self.data = {name: data[name] for name in data.files}
        self.axes = {name: self.data[name] for name in AXES}
        self.device = str(self.data["device"])
        self.corner = str(self.data["corner"])
        self.temp = float(self.data["temp"])

        # A table of one width keeps 4-D arrays; a table over widths adds a leading width axis
        if "widths" in self.data:
            self.widths = np.array(self.data["widths"], dtype=float)
            arrays = {name: self.data[name].astype(float) for name in QUANTITIES}
        else:
            self.widths = np.array([float(self.data["width"])])
            arrays = {name: self.data[name][None].astype(float) for name in QUANTITIES}
        self.width = float(REFERENCE_WIDTH if REFERENCE_WIDTH in self.widths else self.widths[-1])

        current = np.maximum(arrays["id"], CURRENT_FLOOR)
        gm = arrays["gm"]
        gds = np.maximum(arrays["gds"], CURRENT_FLOOR)
        self._grids = {
            "log_current": np.log(current),
            "gm_id": gm / current,
            "log_gain": np.log(np.maximum(gm, CURRENT_FLOOR) / gds),
        }
        self._grids.update(arrays)
        # Interpolate in log L because the lengths span more than a decade, and in 1/W as the
        # kit's binning does
        self._log_l = np.log(self.axes["l"])
        self._inverse_w = 1.0 / self.widths
        # plain lists for the scalar searches of _curve, which numpy makes slow
        self._rows = {}
        self._lists = {}
        self._vgs_list = list(map(float, self.axes["vgs"]))
        self._bounds = {name: (float(axis[0]), float(axis[-1])) for name, axis in self.axes.items()}
        self._search_grids = [list(map(float, grid)) for grid in
                              (self._inverse_w[::-1], self._log_l, self.axes["vsb"], self.axes["vds"])]

    def __repr__(self):
        return f"Table({self.device}, {self.corner}, {self.temp:g} C)"

    # bounds
    def check(self, name, value):
        low, high = self._bounds[name]
        value = float(value)
        if not low - EDGE <= value <= high + EDGE:
            label, unit = AXIS_LABELS[name]
            raise LookupError(
                f"{label} = {value:g} {unit} is outside {low:g}..{high:g} {unit}"
                f" of {self.path}"
            )
        return min(max(value, low), high)

    def check_width(self, w):
        if w is None:
            return self.width
        low, high = self.widths[0], self.widths[-1]
        if not np.isfinite(w) or w < low * (1 - EDGE) or w > high * (1 + EDGE):
            raise LookupError(f"W = {w:g} um is outside the characterised {low:g}..{high:g} um of {self.path}")
        return min(max(float(w), float(low)), float(high))

    def _point(self, vgs, vds, vsb, l):
        check = self.check
        return (math.log(check("l", l)), check("vsb", vsb), check("vds", vds), check("vgs", vgs))

    def _bias(self, vgs, gm_id, vds, vsb, l, w):
        if (vgs is None) == (gm_id is None):
            raise TypeError("give exactly one of vgs and gm_id")
        if vgs is None:
            vgs = self.vgs(vds=vds, vsb=vsb, l=l, gm_id=gm_id, w=w)
        return self._point(vgs, vds, vsb, l)

    # ratios and per-width current
    def gm_id(self, vds, vsb, l, vgs, w=None):
        return self._at("gm_id", self._point(vgs, vds, vsb, l), w)

    def gm_gds(self, vds, vsb, l, vgs=None, gm_id=None, w=None):
        return float(np.exp(self._at("log_gain", self._bias(vgs, gm_id, vds, vsb, l, w), w)))

    def id_w(self, vds, vsb, l, vgs=None, gm_id=None, w=None):
        return float(np.exp(self._at("log_current", self._bias(vgs, gm_id, vds, vsb, l, w), w)))

    def lookup(self, name, vds, vsb, l, vgs=None, gm_id=None, w=None):
        if name not in QUANTITIES:
            raise KeyError(f"{name} is not one of {', '.join(QUANTITIES)}")
        return self._at(name, self._bias(vgs, gm_id, vds, vsb, l, w), w)

    # inversion along VGS
    def _curve(self, name, vds, vsb, l, w=None):
        # A sizing asks for the same row many times, so rows are kept, up to a bound
        key = (name, vds, vsb, l, w)
        row = self._rows.get(key)
        if row is None:
            if len(self._rows) > ROW_CACHE:
                self._rows.clear()
            row = self._rows[key] = self._row(name, vds, vsb, l, w)
        return row

    def _row(self, name, vds, vsb, l, w=None):
        # Multilinear in 1/W, log L, VSB and VDS, for a whole VGS row at once
        width = self.check_width(w)
        base = self._point(self.axes["vgs"][0], vds, vsb, l)
        slices, weights = [], []
        for grid, value in zip(self._search_grids, (1.0 / width, *map(float, base[:3]))):
            if len(grid) == 1:
                slices.append(slice(0, 1))
                weights.append(np.ones(1))
                continue
            index = min(max(bisect_right(grid, value) - 1, 0), len(grid) - 2)
            weight = (value - grid[index]) / (grid[index + 1] - grid[index])
            slices.append(slice(index, index + 2))
            weights.append(np.array([1 - weight, weight]))
        # the width axis is stored rising in W, so it was searched in rising 1/W from its far end
        count = len(self.widths)
        first = slices[0]
        slices[0] = slice(count - first.stop, count - first.start)
        weights[0] = weights[0][::-1]
        block = self._grids[name][tuple(slices)]
        values = np.einsum("h,i,j,k,hijkv->v", *weights, block)
        return self.axes["vgs"], values

    def _at(self, name, point, w):
        # the same linear interpolation as np.interp, on plain floats, since a sizing makes
        # millions of these single look-ups
        key = (name, point[2], point[1], math.exp(point[0]), w)
        values = self._lists.get(key)
        if values is None:
            if len(self._lists) > ROW_CACHE:
                self._lists.clear()
            values = self._lists[key] = self._curve(*key)[1].tolist()
        grid, x = self._vgs_list, point[3]
        if x <= grid[0]:
            return values[0]
        if x >= grid[-1]:
            return values[-1]
        index = bisect_right(grid, x) - 1
        share = (x - grid[index]) / (grid[index + 1] - grid[index])
        return values[index] + share * (values[index + 1] - values[index])

    def gm_id_curve(self, vds, vsb, l, w=None):
        return self._curve("gm_id", vds, vsb, l, w)

    def vgs(self, vds, vsb, l, gm_id=None, id_w=None, w=None):
        if (gm_id is None) == (id_w is None):
            raise TypeError("give exactly one of gm_id and id_w")
        where = f"at VDS = {vds:g} V, VSB = {vsb:g} V, L = {l:g} um in {self.path}"

        if gm_id is not None:
            grid, curve = self._curve("gm_id", vds, vsb, l, w)
            # Keep the falling branch from the weak-inversion peak up to the first rise
            start = int(np.argmax(curve))
            stop = start + 1
            while stop < len(curve) and curve[stop] < curve[stop - 1]:
                stop += 1
            grid, curve = grid[start:stop], curve[start:stop]
            if len(curve) < 2 or not curve[-1] <= gm_id <= curve[0]:
                raise LookupError(
                    f"gm/ID = {gm_id:g} S/A is outside the attainable "
                    f"{curve[-1]:.4g}..{curve[0]:.4g} S/A {where}"
                )
            return float(np.interp(gm_id, curve[::-1], grid[::-1]))

        grid, curve = self._curve("log_current", vds, vsb, l, w)
        target = np.log(id_w)
        rising = np.all(np.diff(curve) > 0)
        if not rising or not curve[0] <= target <= curve[-1]:
            raise LookupError(
                f"ID/W = {id_w:g} A/um is outside the attainable "
                f"{np.exp(curve[0]):.4g}..{np.exp(curve[-1]):.4g} A/um {where}"
            )
        return float(np.interp(target, curve, grid))
