"""Pelgrom coefficients of the kit's core devices, read from its model parameters."""

import functools
import os
import re
from pathlib import Path

from kelsize.spec import PREFIX


class MismatchError(Exception):
    pass


def parameter_file(kit="sky130A"):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise MismatchError("PDK_ROOT is not set")
    return Path(root) / kit / "libs.tech" / "combined" / "continuous" / "models_global.spice"


@functools.lru_cache(maxsize=None)
def coefficients(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as exc:
        raise MismatchError(f"cannot read {path} ({exc.strerror or exc})")
    found = {}
    for name, value in re.findall(r"sw_mm_vth0_" + re.escape(PREFIX) + r"(\w+)\s*=\s*([-+.\deE]+)", text):
        found[name] = float(value)
    if not found:
        raise MismatchError(f"{path} holds no sw_mm_vth0 parameter")
    return found


def a_vt(model, path=None):
    """Threshold mismatch of one device, sigma(VT) * sqrt(W L), in V um."""
    values = coefficients(str(path or parameter_file()))
    if model not in values:
        raise MismatchError(f"no threshold mismatch parameter for {model}")
    return values[model]
