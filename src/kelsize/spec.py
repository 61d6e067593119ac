"""Reading and checking a sizing specification (specs/*.toml)."""

import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PREFIX = "sky130_fd_pr__"
CORE_MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
MIN_CORE_L = 0.35
GROUPS = ("core", "bias")
DEVICE_KEYS = {"model", "w", "l", "fingers", "count", "group"}
TOP_KEYS = ("cell", "kit", "template", "ports", "devices")


class SpecError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    fingers: int = 1
    group: str = "core"
    count: int = 1

    @property
    def is_resistor(self):
        return self.model.startswith("res_")

    @property
    def full_model(self):
        return PREFIX + self.model


@dataclass
class Spec:
    path: Path
    cell: str
    kit: str
    template: Path
    ports: list
    devices: dict = field(default_factory=dict)


def load(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file")
    except IsADirectoryError:
        raise SpecError(f"{path}: is a directory")
    except tomllib.TOMLDecodeError as exc:
        raise SpecError(f"{path}: not valid TOML: {exc}")
    except OSError as exc:
        raise SpecError(f"{path}: {exc.strerror}")

    for key in TOP_KEYS:
        if key not in data:
            raise SpecError(f"{path}: missing key '{key}'")

    cell = _name(data, "cell", path)
    kit = _name(data, "kit", path)
    template = Path(_name(data, "template", path))
    ports = _ports(data["ports"], path)

    if not isinstance(data["devices"], dict) or not data["devices"]:
        raise SpecError(f"{path}: 'devices' must hold at least one [devices.NAME] table")
    devices = {name: _device(name, table, path) for name, table in data["devices"].items()}

    kit_dir = kit_path(kit)
    known = kit_subckts(kit_dir)
    for device in devices.values():
        if device.full_model.lower() not in known:
            raise SpecError(
                f"{path}: devices.{device.name}: model '{device.model}' "
                f"is not a {PREFIX}* subcircuit of kit {kit}"
            )
        _core_rules(device, path)

    if not template.is_file():
        raise SpecError(f"{path}: template {template} not found")

    return Spec(path=path, cell=cell, kit=kit, template=template, ports=ports, devices=devices)


def _name(data, key, path):
    value = data[key]
    if not isinstance(value, str) or not value.strip():
        raise SpecError(f"{path}: '{key}' must be a non-empty string")
    return value


def _ports(value, path):
    if not isinstance(value, list) or not value:
        raise SpecError(f"{path}: 'ports' must be a non-empty list")
    for port in value:
        if not isinstance(port, str) or not re.fullmatch(r"\S+", port):
            raise SpecError(f"{path}: port {port!r} is not a net name")
    if len(set(value)) != len(value):
        raise SpecError(f"{path}: 'ports' lists a net twice")
    return list(value)


def _number(table, key, where):
    value = table[key]
    # bool is an int in Python, so reject it by name
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise SpecError(f"{where}: {key} = {value!r} must be a positive number")
    # The netlist prints sizes with %g, which keeps six significant digits
    if float(f"{value:g}") != value:
        raise SpecError(f"{where}: {key} = {value!r} has more than six significant digits")
    return float(value)


def resistor_width(model):
    match = re.search(r"_(\d+)p(\d+)$", model)
    if not match:
        return None
    return float(f"{match.group(1)}.{match.group(2)}")


def _device(name, table, path):
    where = f"{path}: devices.{name}"
    if not isinstance(table, dict):
        raise SpecError(f"{where}: must be a table")

    unknown = sorted(set(table) - DEVICE_KEYS)
    if unknown:
        raise SpecError(f"{where}: unknown key '{unknown[0]}'")

    if "model" not in table:
        raise SpecError(f"{where}: missing key 'model'")
    model = table["model"]
    if not isinstance(model, str) or not re.fullmatch(r"[A-Za-z0-9_]+", model):
        raise SpecError(f"{where}: model {model!r} is not a model name")
    if model.startswith(PREFIX):
        raise SpecError(f"{where}: give model without the {PREFIX} prefix")

    if "l" not in table:
        raise SpecError(f"{where}: missing key 'l'")
    length = _number(table, "l", where)

    if model.startswith("res_"):
        if "w" in table:
            raise SpecError(f"{where}: a resistor takes its width from the model name, so drop w")
        width = resistor_width(model)
        if width is None:
            raise SpecError(f"{where}: resistor model '{model}' has no width suffix (such as _0p35)")
    else:
        if "w" not in table:
            raise SpecError(f"{where}: missing key 'w'")
        width = _number(table, "w", where)

    fingers = table.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SpecError(f"{where}: fingers = {fingers!r} must be an integer >= 1")

    count = table.get("count", 1)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SpecError(f"{where}: count = {count!r} must be an integer >= 1")

    group = table.get("group", "core")
    if group not in GROUPS:
        raise SpecError(f"{where}: group {group!r} must be one of {', '.join(GROUPS)}")

    return Device(name=name, model=model, w=width, l=length, fingers=fingers, group=group, count=count)


def _core_rules(device, path):
    if device.group != "core":
        return
    where = f"{path}: devices.{device.name}"
    if device.model not in CORE_MODELS:
        raise SpecError(
            f"{where}: model '{device.model}' is not allowed outside group bias "
            f"(use {' or '.join(CORE_MODELS)})"
        )
    if device.l < MIN_CORE_L:
        raise SpecError(f"{where}: l = {device.l:g} is below {MIN_CORE_L:g} um")


def kit_path(kit):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SpecError("PDK_ROOT is not set")
    kit_dir = Path(root) / kit
    if not kit_dir.is_dir():
        raise SpecError(f"kit '{kit}' not found under PDK_ROOT ({root})")
    return kit_dir


def kit_subckts(kit_dir):
    combined = kit_dir / "libs.tech" / "combined"
    files = sorted((combined / "continuous").glob("models_*.spice"))
    files += sorted((combined / "rescap").glob("*.spice"))
    if not files:
        raise SpecError(f"no model files under {combined}")

    names = set()
    pattern = re.compile(rb"^[ \t]*\.subckt[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)
    for model_file in files:
        for match in pattern.finditer(model_file.read_bytes()):
            names.add(match.group(1).decode("ascii", "replace").lower())
    return names
