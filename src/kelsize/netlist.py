"""Rendering the netlist template and describing the result in sizes.json."""

import json
import os
from pathlib import Path

import jinja2

from kelsize.spec import PREFIX, SpecError, resistor_width

MOS_PINS = ("d", "g", "s", "b")
RES_PINS = ("r0", "r1", "sub")
MULTIPLIERS = ("m", "mult")


def device_card(device):
    if device.is_resistor:
        return f"{device.full_model} l={device.l:g}"
    return f"{device.full_model} w={device.w:g} l={device.l:g}"


def render(spec):
    used = []

    def dev(name):
        if name not in spec.devices:
            raise SpecError(f"{spec.template}: device {name} is not in {spec.path}")
        if name in used:
            raise SpecError(f"{spec.template}: device {name} is used twice")
        used.append(name)
        return device_card(spec.devices[name])

    # Parallel copies are separate instances, since ngspice can drop m= on a subcircuit
    def inst(name, nodes):
        card = dev(name)
        count = spec.devices[name].count
        return "\n".join(
            f"X{instance_name(name, index)} {nodes} {card}" for index in range(1, count + 1)
        )

    try:
        source = spec.template.read_text()
        environment = jinja2.Environment(
            undefined=jinja2.StrictUndefined, keep_trailing_newline=True
        )
        template = environment.from_string(source)
        text = template.render(
            dev=dev, inst=inst, spec_path=str(spec.path), template_path=str(spec.template)
        )
    except jinja2.TemplateSyntaxError as exc:
        raise SpecError(f"{spec.template}:{exc.lineno}: {exc.message}")
    except jinja2.TemplateError as exc:
        raise SpecError(f"{spec.template}: {exc}")
    except (OSError, UnicodeDecodeError) as exc:
        raise SpecError(f"{spec.template}: {exc}")
    except TypeError as exc:
        raise SpecError(f"{spec.template}: {exc}")

    unused = [name for name in spec.devices if name not in used]
    if unused:
        raise SpecError(f"{spec.path}: device {unused[0]} is not used by {spec.template}")
    return text


def instance_name(name, index):
    return name if index == 1 else f"{name}_{index}"


def device_of(instance, devices):
    if instance in devices:
        return instance
    base, _, index = instance.rpartition("_")
    if base in devices and index.isdigit() and 2 <= int(index) <= devices[base].count:
        return base
    return None


def logical_lines(text):
    # Join SPICE continuation lines, keeping the number of the first physical line
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.lstrip()
        if stripped.startswith("+"):
            if not lines:
                raise SpecError(f"line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + stripped[1:].strip()
        else:
            lines.append([number, stripped])
    return lines


def parse(text, cell):
    ports = None
    instances = []
    ended = False

    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()

        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
            continue
        if ended:
            continue

        if keyword == ".ends":
            ended = True
        elif keyword.startswith("x"):
            instances.append(_instance(words, number))
        else:
            raise SpecError(f"line {number}: unexpected line in .subckt {cell}: {line}")

    if ports is None:
        raise SpecError(f"no .subckt {cell} in the rendered netlist")
    if not ended:
        raise SpecError(f".subckt {cell} has no .ends")
    if not instances:
        raise SpecError(f".subckt {cell} has no instances")
    return ports, instances


def _instance(words, number):
    name = words[0]
    nodes = []
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        elif params:
            raise SpecError(f"line {number}: {name}: node {word} after parameters")
        else:
            nodes.append(word)

    for key in MULTIPLIERS:
        if key in params:
            raise SpecError(f"line {number}: {name} carries {key}={params[key]}, draw the device instead")
    if not nodes:
        raise SpecError(f"line {number}: {name} has no model")

    model = nodes.pop()
    base = model[len(PREFIX):] if model.startswith(PREFIX) else ""
    if base.startswith(("nfet_", "pfet_")):
        pins, wanted = MOS_PINS, {"w", "l"}
    elif base.startswith("res_"):
        pins, wanted = RES_PINS, {"l"}
    else:
        raise SpecError(f"line {number}: {name}: {model} is neither a {PREFIX} MOS nor resistor")

    if len(nodes) != len(pins):
        raise SpecError(f"line {number}: {name} has {len(nodes)} nodes, {model} takes {len(pins)}")
    if set(params) != wanted:
        raise SpecError(
            f"line {number}: {name} has parameters {sorted(params)}, expected {sorted(wanted)}"
        )

    try:
        values = {key: float(params[key]) for key in wanted}
    except ValueError:
        raise SpecError(f"line {number}: {name}: w and l must be plain numbers")
    if "w" not in values:
        values["w"] = resistor_width(base)

    return {
        "name": name[1:],
        "model": model,
        "w": values["w"],
        "l": values["l"],
        "pins": dict(zip(pins, nodes)),
    }


def sizes(spec, text):
    try:
        ports, instances = parse(text, spec.cell)
    except SpecError as exc:
        raise SpecError(f"{spec.template} as rendered: {exc}")
    if ports != spec.ports:
        raise SpecError(
            f".subckt {spec.cell} ports {' '.join(ports)} differ from spec ports {' '.join(spec.ports)}"
        )

    devices = []
    seen = set()
    for instance in instances:
        name = instance["name"]
        if name in seen:
            raise SpecError(f"instance X{name} appears twice")
        seen.add(name)

        base = device_of(name, spec.devices)
        if base is None:
            raise SpecError(f"instance X{name} has no device {name} in {spec.path}")
        device = spec.devices[base]
        if (instance["model"], instance["w"], instance["l"]) != (device.full_model, device.w, device.l):
            raise SpecError(f"instance X{name} does not carry the sizes of device {name}")

        devices.append(
            {
                "name": name,
                "device": base,
                "model": instance["model"],
                "w": instance["w"],
                "l": instance["l"],
                "fingers": device.fingers,
                "group": device.group,
                "pins": instance["pins"],
            }
        )

    return {"cell": spec.cell, "kit": spec.kit, "ports": ports, "devices": devices}


def build(spec):
    text = render(spec)
    table = sizes(spec, text)
    return {
        f"{spec.cell}.spice": text,
        "sizes.json": json.dumps(table, indent=2) + "\n",
    }


def write(out_dir, files):
    # Write each file beside its target and rename it, so a reader never sees half a file
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        target = out_dir / name
        temporary = out_dir / f".{name}.tmp"
        try:
            temporary.write_text(text)
            os.replace(temporary, target)
        finally:
            temporary.unlink(missing_ok=True)
