"""Equations of the dual push-pull buffer paper, with table quantities for the device terms."""

import math
from typing import NamedTuple

from scipy.optimize import brentq

# Class-B margin is set to this many sigma of current mismatch (class-B rest current budget)
MARGIN_SIGMAS = 4.5


class Device(NamedTuple):
    """One transistor at its bias, read from a kelsize.lut table (pfet values are magnitudes)."""

    table: object
    w: float
    l: float
    vds: float
    vsb: float = 0.0
    # width of one instance, which picks the kit's width bin in the table (None: the table's own)
    bin_width: float = None


def _positive(**values):
    for name, value in values.items():
        if not value > 0 or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} must be a positive number")


# device terms
def gate_voltage(device, current):
    """VGS (VSG for a pfet) of the device carrying current (A), from its table."""
    _positive(current=current)
    return device.table.vgs(vds=device.vds, vsb=device.vsb, l=device.l, id_w=current / device.w,
                            w=device.bin_width)


def drain_current(device, vgs):
    """Drain current (A) of the device at VGS (VSG for a pfet), from its table."""
    return device.w * device.table.id_w(vds=device.vds, vsb=device.vsb, l=device.l, vgs=vgs, w=device.bin_width)


def current_range(device):
    """Smallest and largest current (A) the device's table reaches along VGS at its bias."""
    grid = device.table.axes["vgs"]
    # Pull the ends in a little so that a current read back by gate_voltage stays inside
    return drain_current(device, grid[0]) * (1 + 1e-9), drain_current(device, grid[-1]) * (1 - 1e-9)


# eq. 1, class-AB quiescent current
def class_ab_current(k_n, k_p, wl_n, wl_p, drive):
    """Eq. 1 in square-law form: MN2/MP1 current (A) for K (A/V^2, I = K W/L Vov^2) and drive (V)."""
    _positive(k_n=k_n, k_p=k_p, wl_n=wl_n, wl_p=wl_p)
    if drive <= 0:
        return 0.0
    n, p = k_n * wl_n, k_p * wl_p
    return n * p / (math.sqrt(n) + math.sqrt(p)) ** 2 * drive**2


def literal_drive(vdd, vth_n, vth_p, vgs_mb8, vgs_mb7):
    """Drive voltage of eq. 1 for the literal stack: VDD - VTHn - |VTHp| - VGS(MB8) - |VGS(MB7)|."""
    return vdd - vth_n - abs(vth_p) - vgs_mb8 - abs(vgs_mb7)


def class_ab_current_stack(stack, output, floating, floating_current):
    """Eq. 1, rail-referenced form: output current (A) where VGS(output) + VGS(floating) = stack."""
    return drain_current(output, stack - gate_voltage(floating, floating_current))


def class_ab_current_literal(vdd, mn2, mp1, mb8, mb7, branch_current):
    """Eq. 1, literal form: MN2/MP1 current (A) where VGS(MN2) + VSG(MP1) = VDD - VGS(MB8) - VSG(MB7)."""
    drive = vdd - gate_voltage(mb8, branch_current) - gate_voltage(mb7, branch_current)

    def excess(log_current):
        current = math.exp(log_current)
        return gate_voltage(mn2, current) + gate_voltage(mp1, current) - drive

    low = max(current_range(mn2)[0], current_range(mp1)[0])
    high = min(current_range(mn2)[1], current_range(mp1)[1])
    if not low < high or excess(math.log(low)) > 0 or excess(math.log(high)) < 0:
        raise LookupError(
            f"no current in {low:.4g}..{high:.4g} A gives VGS(MN2) + VSG(MP1) = {drive:.4g} V"
        )
    return math.exp(brentq(excess, math.log(low), math.log(high), xtol=1e-12))


# eqs. 2a and 2b, comparator copies
def _copy_ratio(wl_own, wl_other, wl_opposite, margin):
    _positive(wl_own=wl_own, wl_other=wl_other, wl_opposite=wl_opposite)
    if not 0 <= margin < 1:
        raise ValueError(f"margin = {margin!r} must be at least 0 and below 1")
    delta = margin * wl_opposite
    return wl_own * (wl_opposite - delta) / wl_other


def mc1_ratio(wl_7, wl_11, wl_mc2, margin):
    """Eq. 2a: (W/L) of MC1 for a relative margin, Delta(W/L) = margin (W/L)_MC2."""
    return _copy_ratio(wl_7, wl_11, wl_mc2, margin)


def mc4_ratio(wl_7, wl_11, wl_mc3, margin):
    """Eq. 2b: (W/L) of MC4 for a relative margin, Delta(W/L) = margin (W/L)_MC3."""
    return _copy_ratio(wl_11, wl_7, wl_mc3, margin)


def mismatch_sigma(gm_id, a_vt, w, l):
    """Relative current sigma of a pair, gm/ID (1/V) times A_VT (mV um) over sqrt(W L) (um)."""
    _positive(gm_id=gm_id, a_vt=a_vt, w=w, l=l)
    return gm_id * a_vt * 1e-3 / math.sqrt(w * l)


def required_margin(systematic, sigma):
    """Relative class-B margin: the systematic drain-voltage term plus 4.5 sigma of mismatch."""
    if sigma < 0:
        raise ValueError(f"sigma = {sigma!r} must not be negative")
    return systematic + MARGIN_SIGMAS * sigma


# eq. 3, slew
class Slew(NamedTuple):
    fall: float
    rise: float


def slew_rates(current_n, current_p, load):
    """Eq. 3: SR- = I_SRn / CL and SR+ = I_SRp / CL in V/us, currents in uA and load in pF."""
    _positive(current_n=current_n, current_p=current_p, load=load)
    return Slew(fall=current_n / load, rise=current_p / load)


# eq. 4, figure of merit
def fom(load, settling, current):
    """Eq. 4: CL / (TS IDD) in pF/(us uA), with TS the mean when rise and fall are given."""
    if isinstance(settling, (tuple, list)):
        if len(settling) != 2:
            raise ValueError(f"settling takes one time or a rise and a fall, not {settling!r}")
        _positive(settling_rise=settling[0], settling_fall=settling[1])
        settling = (settling[0] + settling[1]) / 2
    _positive(load=load, settling=settling, current=current)
    return load / (settling * current)


# stability
def stability_ratio(a1, gm_ab, gm1, c1, load):
    """Unity-gain frequency over the node-1 pole, A1^2 (gm_AB / gm1)(C1 / CL)."""
    _positive(a1=a1, gm_ab=gm_ab, gm1=gm1, c1=c1, load=load)
    return a1**2 * (gm_ab / gm1) * (c1 / load)


def phase_margin(ratio):
    """Phase margin in degrees of the two-pole loop, 90 - atan(ratio)."""
    if not ratio >= 0:
        raise ValueError(f"ratio = {ratio!r} must not be negative")
    return 90.0 - math.degrees(math.atan(ratio))
