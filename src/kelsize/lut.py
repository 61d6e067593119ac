"""Reading the device look-up tables written by `kelsize lut`."""

from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd")
AXES = ("l", "vsb", "vds", "vgs")
AXIS_LABELS = {"l": ("L", "um"), "vsb": ("VSB", "V"), "vds": ("VDS", "V"), "vgs": ("VGS", "V")}

# Floor for ID before taking logs, far below any leakage the kit models
CURRENT_FLOOR = 1e-30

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
        self.width = float(self.data["width"])

        current = np.maximum(self.data["id"], CURRENT_FLOOR)
        gm = self.data["gm"]
        gds = np.maximum(self.data["gds"], CURRENT_FLOOR)
        # Interpolate in log L because the lengths span more than a decade
        points = (np.log(self.axes["l"]), self.axes["vsb"], self.axes["vds"], self.axes["vgs"])
        self._log_current = RegularGridInterpolator(points, np.log(current))
        self._gm_id = RegularGridInterpolator(points, gm / current)
        self._log_gain = RegularGridInterpolator(points, np.log(np.maximum(gm, CURRENT_FLOOR) / gds))
        self._linear = {
            name: RegularGridInterpolator(points, self.data[name]) for name in QUANTITIES
        }
        # The same values for the fast path along VGS, which interpolates the other three axes by hand
        self._grids = {
            id(self._log_current): np.log(current),
            id(self._gm_id): gm / current,
            id(self._log_gain): np.log(np.maximum(gm, CURRENT_FLOOR) / gds),
        }
        self._grids.update({id(self._linear[name]): self.data[name] for name in QUANTITIES})
        self._log_l = np.log(self.axes["l"])

    def __repr__(self):
        return f"Table({self.device}, {self.corner}, {self.temp:g} C)"

    # bounds
    def check(self, name, value):
        axis = self.axes[name]
        label, unit = AXIS_LABELS[name]
        if not np.isfinite(value) or value < axis[0] - EDGE or value > axis[-1] + EDGE:
            raise LookupError(
                f"{label} = {value:g} {unit} is outside {axis[0]:g}..{axis[-1]:g} {unit}"
                f" of {self.path}"
            )
        return min(max(float(value), float(axis[0])), float(axis[-1]))

    def _point(self, vgs, vds, vsb, l):
        values = [self.check(name, value) for name, value in zip(AXES, (l, vsb, vds, vgs))]
        values[0] = np.log(values[0])
        return np.array(values)

    def _bias(self, vgs, gm_id, vds, vsb, l):
        if (vgs is None) == (gm_id is None):
            raise TypeError("give exactly one of vgs and gm_id")
        if vgs is None:
            vgs = self.vgs(vds=vds, vsb=vsb, l=l, gm_id=gm_id)
        return self._point(vgs, vds, vsb, l)

    # ratios and per-width current
    def gm_id(self, vds, vsb, l, vgs):
        return self._at(self._gm_id, self._point(vgs, vds, vsb, l))

    def gm_gds(self, vds, vsb, l, vgs=None, gm_id=None):
        return float(np.exp(self._at(self._log_gain, self._bias(vgs, gm_id, vds, vsb, l))))

    def id_w(self, vds, vsb, l, vgs=None, gm_id=None):
        return float(np.exp(self._at(self._log_current, self._bias(vgs, gm_id, vds, vsb, l))))

    def lookup(self, name, vds, vsb, l, vgs=None, gm_id=None):
        if name not in QUANTITIES:
            raise KeyError(f"{name} is not one of {', '.join(QUANTITIES)}")
        return self._at(self._linear[name], self._bias(vgs, gm_id, vds, vsb, l))

    # inversion along VGS
    def _curve(self, interpolator, vds, vsb, l):
        # Multilinear in log L, VSB and VDS as RegularGridInterpolator does, but for a whole VGS row
        base = self._point(self.axes["vgs"][0], vds, vsb, l)
        slices, weights = [], []
        for grid, value in zip((self._log_l, self.axes["vsb"], self.axes["vds"]), base[:3]):
            if len(grid) == 1:
                slices.append(slice(0, 1))
                weights.append(np.ones(1))
                continue
            index = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
            weight = (value - grid[index]) / (grid[index + 1] - grid[index])
            slices.append(slice(index, index + 2))
            weights.append(np.array([1 - weight, weight]))
        block = self._grids[id(interpolator)][tuple(slices)]
        values = np.einsum("i,j,k,ijkv->v", *weights, block)
        return self.axes["vgs"], values

    def _at(self, interpolator, point):
        grid, curve = self._curve(interpolator, point[2], point[1], float(np.exp(point[0])))
        return float(np.interp(point[3], grid, curve))

    def gm_id_curve(self, vds, vsb, l):
        return self._curve(self._gm_id, vds, vsb, l)

    def vgs(self, vds, vsb, l, gm_id=None, id_w=None):
        if (gm_id is None) == (id_w is None):
            raise TypeError("give exactly one of gm_id and id_w")
        where = f"at VDS = {vds:g} V, VSB = {vsb:g} V, L = {l:g} um in {self.path}"

        if gm_id is not None:
            grid, curve = self._curve(self._gm_id, vds, vsb, l)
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

        grid, curve = self._curve(self._log_current, vds, vsb, l)
        target = np.log(id_w)
        rising = np.all(np.diff(curve) > 0)
        if not rising or not curve[0] <= target <= curve[-1]:
            raise LookupError(
                f"ID/W = {id_w:g} A/um is outside the attainable "
                f"{np.exp(curve[0]):.4g}..{np.exp(curve[-1]):.4g} A/um {where}"
            )
        return float(np.interp(target, curve, grid))
