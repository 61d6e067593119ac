"""Layout of the column_buffer: Python plans rows, channels and tracks, and Magic draws them.

Every device is drawn by the PDK's Magic generator in its own cell with its own guard ring.
Devices sit in rows, nfets at the bottom and pfets on top, and every terminal is brought down
on metal2 to a metal3 track in the channel below its row. Nets that reach more than one channel
are joined by a vertical metal4 spine.
"""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

GRID = 200  # Magic internal units (5 nm) per um
HELPERS = Path(__file__).parent / "magic" / "kelsize.tcl"

GROUND = "VSS"
SUPPLY = "VDD"

# model: (kind, gate centre to poly contact centre in um, as in the generator)
MODELS = {
    "sky130_fd_pr__nfet_01v8": ("nfet", 0.275),
    "sky130_fd_pr__nfet_01v8_lvt": ("nfet", 0.275),
    "sky130_fd_pr__pfet_01v8": ("pfet", 0.32),
    "sky130_fd_pr__pfet_01v8_lvt": ("pfet", 0.32),
    "sky130_fd_pr__pfet_01v8_hvt": ("pfet", 0.32),
    "sky130_fd_pr__res_xhigh_po_0p35": ("resistor", None),
}
MOS_PINS = ("d", "g", "s", "b")
RESISTOR_PINS = ("r0", "r1", "sub")

# Routing pitches in um
DEVICE_GAP = 0.3
WELL_GAP = 1.4
DNW_MARGIN = 1.4       # device edge to deep n-well edge
DNW_RING = 0.4         # n-well ring beyond the deep n-well
DNW_TO_NWELL = 4.6
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.34
TRACK_END = 0.25
TRACK_SPACE = 0.35
CHANNEL_MARGIN = 0.35
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.3
RISER_WIDTH = 0.28
RESISTOR_SEGMENT = 5.0


class LayoutError(Exception):
    pass


def units(um):
    return int(round(um * GRID))


def on_grid(value, step=0.01):
    return abs(value / step - round(value / step)) < 1e-6


@dataclass
class Pin:
    net: str
    x: int          # relative to the cell origin
    y: int


@dataclass
class Cell:
    name: str
    device: dict
    kind: str
    generator: str
    parameters: dict
    half_width: int
    half_height: int
    pins: list
    metal1: list = field(default_factory=list)   # rectangles relative to the origin
    mcons: list = field(default_factory=list)
    body: str = ""
    isolated: bool = False
    x: int = 0      # origin in the top cell
    y: int = 0

    @property
    def margin(self):
        return units(DNW_MARGIN + DNW_RING) if self.isolated and self.kind == "nfet" else 0

    @property
    def width(self):
        return 2 * (self.half_width + self.margin)

    @property
    def height(self):
        return 2 * (self.half_height + self.margin)


# Reading sizes.json

def load_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file (run `kelsize size` first)")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise LayoutError(f"{path}: not valid JSON ({exc})")
    if not isinstance(data, dict):
        raise LayoutError(f"{path}: expected an object at the top level")
    for key in ("cell", "ports", "devices"):
        if key not in data:
            raise LayoutError(f"{path}: missing key '{key}'")
    if not isinstance(data["ports"], list) or not data["ports"]:
        raise LayoutError(f"{path}: 'ports' must be a non-empty list")
    if not isinstance(data["devices"], list) or not data["devices"]:
        raise LayoutError(f"{path}: 'devices' must be a non-empty list")
    names = set()
    for device in data["devices"]:
        check_device(path, device)
        if device["name"] in names:
            raise LayoutError(f"{path}: device {device['name']} appears twice")
        names.add(device["name"])
    nets = {net for device in data["devices"] for net in device["pins"].values()}
    for port in data["ports"]:
        if port not in nets:
            raise LayoutError(f"{path}: port {port} is on no device pin")
    return data


def check_device(path, device):
    if not isinstance(device, dict) or "name" not in device:
        raise LayoutError(f"{path}: every device needs a name")
    name = device["name"]
    model = device.get("model")
    if model not in MODELS:
        raise LayoutError(f"{path}: device {name} has unknown model {model!r}")
    kind = MODELS[model][0]
    wanted = RESISTOR_PINS if kind == "resistor" else MOS_PINS
    pins = device.get("pins")
    if not isinstance(pins, dict) or set(pins) != set(wanted):
        raise LayoutError(f"{path}: device {name} needs pins {', '.join(wanted)}")
    for key in ("w", "l"):
        value = device.get(key)
        if not isinstance(value, (int, float)) or value <= 0:
            raise LayoutError(f"{path}: device {name} has no positive {key}")
    fingers = device.get("fingers", 1)
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"{path}: device {name} has a bad finger count {fingers!r}")
    if kind == "resistor":
        return
    finger_width = device["w"] / fingers
    if not on_grid(finger_width) or not on_grid(device["l"]):
        raise LayoutError(f"{path}: device {name}: w/fingers and l must be multiples of 10 nm")
    if finger_width < 0.42 or device["l"] < 0.35:
        raise LayoutError(f"{path}: device {name}: finger under 0.42 um wide or 0.35 um long")


# Device cells, with pin places worked out from the generator's own geometry

def mos_cell(cell_name, device):
    kind, gate_to_contact = MODELS[device["model"]]
    fingers = device.get("fingers", 1)
    width = round(device["w"] / fingers, 3)
    length = device["l"]
    pitch = length + 0.29
    core = (fingers - 1) * pitch + length + 0.58
    ring_x = core + 0.85
    ring_y = width + 2 * (gate_to_contact + 0.165) + 0.69
    strips = [-core / 2 + 0.145 + k * pitch for k in range(fingers + 1)]
    gate_y = -(width / 2 + gate_to_contact)
    gate_x = strips[0] - 0.45

    pins = dict(device["pins"])
    cell_pins = []
    for k, x in enumerate(strips):
        cell_pins.append(Pin(pins["d"] if k % 2 == 0 else pins["s"], units(x), 0))
    cell_pins.append(Pin(pins["g"], units(gate_x), units(gate_y)))
    cell_pins.append(Pin(pins["b"], units(ring_x / 2), units(-ring_y / 2 + 0.3)))

    # The gate is taken off to the left of the first finger, where no drain riser runs,
    # so a bottom poly-contact bar is stretched there and across every finger.
    last_gate = strips[fingers - 1] + pitch / 2
    bar = (units(gate_x - 0.13), units(gate_y - 0.115), units(last_gate), units(gate_y + 0.115))

    # The unused top contacts are joined and widened too, because a short finger's own
    # contact metal is under the metal1 minimum area.
    top_half = max(length - 0.04, 0.37) / 2
    top = (units(strips[0] + pitch / 2 - top_half), units(-gate_y - 0.115),
           units(last_gate + top_half), units(-gate_y + 0.115))
    metal1 = [bar, top]

    parameters = {"w": width, "l": length, "nf": fingers, "m": 1, "guard": 1,
                  "viagr": 100, "viagl": 0, "viagt": 0, "viagb": 0}
    body = pins["b"]
    isolated = body != (GROUND if kind == "nfet" else SUPPLY)
    cell = Cell(cell_name, device, kind, device["model"], parameters,
                units(ring_x / 2 + 0.265), units(ring_y / 2 + 0.265), cell_pins, metal1,
                body=body, isolated=isolated)
    if isolated and kind == "nfet":
        # Tap of the n-well ring, on the bottom line of contacts that deep_nwell_draw paints
        tap = Pin(SUPPLY, -cell.half_width - units(DNW_MARGIN - 0.6),
                  -cell.half_height - units(DNW_MARGIN + 0.03))
        cell.pins.append(tap)
        cell.mcons.append((tap.x, tap.y))
    return cell


def resistor_segments(length, fingers):
    if fingers >= 2 and fingers % 2 == 0 and on_grid(length / fingers, 0.005):
        return fingers
    count = 2 * max(1, math.ceil(length / (2 * RESISTOR_SEGMENT)))
    while not on_grid(length / count, 0.005):
        count += 2
        if count > 400:
            raise LayoutError(f"resistor length {length} um cannot be split on the 5 nm grid")
    return count


def resistor_cell(cell_name, device):
    segments = resistor_segments(device["l"], device.get("fingers", 1))
    length = round(device["l"] / segments, 4)
    half_body = (length - 0.16) / 2
    pitch = 0.83
    core = (segments - 1) * pitch + 0.35
    ring_x = core + 1.13
    ring_y = (length - 0.16 + 4.32) + 1.13
    xs = [-core / 2 + 0.175 + i * pitch for i in range(segments)]
    pins = device["pins"]
    terminal_y = -(half_body + 1.9)
    cell_pins = [Pin(pins["r0"], units(xs[0]), units(terminal_y)),
                 Pin(pins["r1"], units(xs[-1]), units(terminal_y)),
                 Pin(pins["sub"], units(ring_x / 2), units(-ring_y / 2 + 0.3))]

    # Series straps between end contacts, alternating top and bottom
    straps = []
    for i in range(segments - 1):
        sign = 1 if i % 2 == 0 else -1
        y1, y2 = sorted((sign * (half_body + 0.9), sign * (half_body + 1.2)))
        straps.append((units(xs[i]), units(y1), units(xs[i + 1]), units(y2)))

    parameters = {"w": 0.35, "l": length, "nx": segments, "m": 1, "guard": 1,
                  "viagr": 100, "viagl": 0, "viagt": 0, "viagb": 0}
    return Cell(cell_name, device, "resistor", device["model"], parameters,
                units(ring_x / 2 + 0.265), units(ring_y / 2 + 0.265), cell_pins, straps,
                body=pins["sub"])


def make_cells(data):
    cells = []
    for device in data["devices"]:
        name = f"{data['cell']}_{device['name']}"
        if MODELS[device["model"]][0] == "resistor":
            cells.append(resistor_cell(name, device))
        else:
            cells.append(mos_cell(name, device))
    return cells


# Placement

@dataclass
class Row:
    kind: str
    cells: list = field(default_factory=list)
    bottom: int = 0
    base: int = 0

    @property
    def height(self):
        return max(cell.height for cell in self.cells)


def gap_between(left, right):
    if left.kind == "pfet" and right.kind == "pfet" and left.body == right.body:
        return units(DEVICE_GAP)
    if left.isolated or right.isolated or "pfet" in (left.kind, right.kind):
        return units(WELL_GAP)
    return units(DEVICE_GAP)


def fill_rows(cells, kind, target):
    rows = []
    current = None
    for cell in cells:
        if current is None:
            current = Row(kind, [cell])
            continue
        right = sum(c.width for c in current.cells) + sum(
            gap_between(a, b) for a, b in zip(current.cells, current.cells[1:]))
        if right + gap_between(current.cells[-1], cell) + cell.width > target:
            rows.append(current)
            current = Row(kind, [cell])
        else:
            current.cells.append(cell)
    if current is not None:
        rows.append(current)
    return rows


# Row widths that the floorplan tries, as squares of the total cell area times these factors.
# How well the cells and the routing channels pack changes by several percent from one width
# to the next, so plan() keeps the width that gives the least block area.
ROW_WIDTH_FACTORS = tuple(round(0.8 + 0.05 * step, 2) for step in range(25))


def place_rows(cells, factor=1.3):
    lower = [c for c in cells if c.kind != "pfet"]
    upper = [c for c in cells if c.kind == "pfet"]
    # Tallest first packs rows with less waste; isolated nfets go to the bottom row, far from
    # the pfet wells, and isolated pfets to the end of the top row.
    lower.sort(key=lambda c: (not c.isolated, -c.height))
    upper.sort(key=lambda c: (c.isolated, -c.height))
    area = sum(c.width * c.height for c in cells)
    widest = max(c.width for c in cells)
    target = max(widest, int(math.sqrt(area * factor)))
    rows = fill_rows(lower, "nfet", target) + fill_rows(upper, "pfet", target)
    for row in rows:
        x = 0
        for i, cell in enumerate(row.cells):
            if i:
                x += gap_between(row.cells[i - 1], cell)
            cell.x = x + cell.width // 2
            x += cell.width
    return rows


# Channels and tracks

@dataclass
class Track:
    net: str
    left: int
    right: int
    y: int = 0
    index: int = 0


def assign_tracks(spans):
    """Left-edge packing of net spans onto the fewest tracks."""
    tracks = []
    ends = []
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        start = left - units(TRACK_END)
        for index, end in enumerate(ends):
            if start >= end + units(TRACK_SPACE):
                ends[index] = right + units(TRACK_END)
                tracks.append(Track(net, left, right, index=index))
                break
        else:
            ends.append(right + units(TRACK_END))
            tracks.append(Track(net, left, right, index=len(ends) - 1))
    return tracks, len(ends)


def route(rows, block_width):
    channel_pins = []
    for row in rows:
        pins = []
        for cell in row.cells:
            for pin in cell.pins:
                pins.append((pin.net, cell.x + pin.x))
        channel_pins.append(pins)

    channels_of = {}
    for index, pins in enumerate(channel_pins):
        for net, _ in pins:
            channels_of.setdefault(net, set()).add(index)

    # Spine columns, so that no two spines share a column over the same channels
    columns = list(range(units(0.5), block_width - units(0.3), units(SPINE_PITCH)))
    taken = {column: [] for column in columns}
    spines = {}
    spine_nets = sorted((net for net, chans in channels_of.items() if len(chans) > 1),
                        key=lambda net: (-(max(channels_of[net]) - min(channels_of[net])), net))
    for net in spine_nets:
        low, high = min(channels_of[net]), max(channels_of[net])
        xs = sorted(x for pins in channel_pins for n, x in pins if n == net)
        preferred = xs[len(xs) // 2]
        for column in sorted(columns, key=lambda c: (abs(c - preferred), c)):
            if all(high < a or low > b for a, b in taken[column]):
                taken[column].append((low, high))
                spines[net] = column
                break
        else:
            raise LayoutError(f"no free metal4 column for net {net}; the block is too narrow")

    channels = []
    for index, pins in enumerate(channel_pins):
        spans = {}
        for net, x in pins:
            left, right = spans.get(net, (x, x))
            spans[net] = (min(left, x), max(right, x))
        for net in spans:
            if net in spines:
                left, right = spans[net]
                spans[net] = (min(left, spines[net]), max(right, spines[net]))
            left, right = spans[net]
            if right - left < units(1.0):
                middle = (left + right) // 2
                spans[net] = (middle - units(0.5), middle + units(0.5))
        channels.append(assign_tracks(spans))
    return channels, spines


def row_gap(below, above):
    if below.kind == "pfet" and above.kind == "pfet" and any(
            cell.isolated for cell in below.cells + above.cells):
        return units(WELL_GAP)
    return 0


def stack(rows, channels, extra=None):
    """Vertical positions of rows and tracks, bottom up.

    The tracks of a row run in metal3 over its own devices, which use no metal3, and the
    row is raised above a channel only when they do not fit in its height."""
    y = 0
    for index, (row, (tracks, count)) in enumerate(zip(rows, channels)):
        if index:
            y += row_gap(rows[index - 1], row)
        if extra:
            y += extra[index]
        need = units(2 * CHANNEL_MARGIN) + max(count - 1, 0) * units(TRACK_PITCH)
        row.bottom = y
        row.base = y + max(0, need - row.height)
        for track in tracks:
            track.y = y + units(CHANNEL_MARGIN) + track.index * units(TRACK_PITCH)
        for cell in row.cells:
            cell.y = row.base + cell.height // 2
        y = row.base + row.height
    return y


def well_keepout(rows):
    """Extra channel height needed above each row so deep n-wells clear other n-wells."""
    extra = [0] * len(rows)
    for low in range(len(rows)):
        tops = [cell.y + cell.half_height + units(DNW_MARGIN)
                for cell in rows[low].cells if cell.isolated and cell.kind == "nfet"]
        if not tops:
            continue
        for high in range(low + 1, len(rows)):
            if rows[high].kind != "pfet":
                continue
            need = max(tops) + units(DNW_TO_NWELL) - rows[high].base
            if need > 0:
                extra[high] = max(extra[high], need)
    return extra


# Tcl script

def tcl_script(data, cells, rows, channels, spines):
    lines = [f"# {data['cell']}: written by kelsize.layout from sizes.json; do not edit",
             f"source {{{HELPERS}}}",
             "if {[catch {",
             f"kelsize::say \"drawing {len(cells)} device cells\""]
    for cell in cells:
        parameters = " ".join(f"{key} {value}" for key, value in cell.parameters.items())
        lines.append(f"kelsize::device {cell.name} {cell.generator} {{{parameters}}}")

    lines.append(f"kelsize::say \"placing {len(rows)} rows\"")
    lines.append(f"kelsize::top {data['cell']}")
    for cell in cells:
        lines.append(f"kelsize::place {cell.name} {cell.x} {cell.y}")

    # Wells
    for row in rows:
        if row.kind != "pfet":
            continue
        start = 0
        while start < len(row.cells):
            end = start
            while (end + 1 < len(row.cells) and not row.cells[end + 1].isolated
                   and not row.cells[start].isolated
                   and row.cells[end + 1].body == row.cells[start].body):
                end += 1
            if not row.cells[start].isolated:
                first, last = row.cells[start], row.cells[end]
                lines.append(f"kelsize::rect nwell {first.x - first.half_width} {row.bottom} "
                             f"{last.x + last.half_width} {row.base + row.height}")
            start = end + 1

    # Deep n-well islands
    for cell in cells:
        if cell.isolated and cell.kind == "nfet":
            margin = units(DNW_MARGIN)
            x1, y1 = cell.x - cell.half_width - margin, cell.y - cell.half_height - margin
            x2, y2 = cell.x + cell.half_width + margin, cell.y + cell.half_height + margin
            lines.append(f"kelsize::dnwell {x1} {y1} {x2} {y2}")
        for x, y in cell.mcons:
            lines.append(f"kelsize::mcon {cell.x + x} {cell.y + y}")

    # Device metal1 additions
    lines.append("kelsize::say \"routing\"")
    for cell in cells:
        for x1, y1, x2, y2 in cell.metal1:
            lines.append(f"kelsize::rect metal1 {cell.x + x1} {cell.y + y1} "
                         f"{cell.x + x2} {cell.y + y2}")

    # Risers down to the tracks
    track_of = []
    for tracks, _ in channels:
        track_of.append({t.net: t for t in tracks})
    half = units(RISER_WIDTH) // 2
    for index, row in enumerate(rows):
        pins = [(cell.x + p.x, cell.y + p.y, p.net) for cell in row.cells for p in cell.pins]
        for x, y, net in pins:
            track = track_of[index][net]
            lines.append(f"kelsize::via1 {x} {y}")
            # The riser covers both via pads whole, so that no notch is left between
            # them when the track passes close to the pin
            lines.append(f"kelsize::rect metal2 {x - half} {min(y, track.y) - units(0.19)} "
                         f"{x + half} {max(y, track.y) + units(0.19)}")
            lines.append(f"kelsize::via2 {x} {track.y}")

    # Tracks and spines
    half_track = units(TRACK_WIDTH) // 2
    for tracks, _ in channels:
        for track in tracks:
            lines.append(f"kelsize::rect metal3 {track.left - units(0.2)} {track.y - half_track} "
                         f"{track.right + units(0.2)} {track.y + half_track}")
    half_spine = units(SPINE_WIDTH) // 2
    for net, column in sorted(spines.items()):
        ys = [track.y for tracks, _ in channels for track in tracks if track.net == net]
        lines.append(f"kelsize::rect metal4 {column - half_spine} {min(ys)} "
                     f"{column + half_spine} {max(ys)}")
        for y in ys:
            lines.append(f"kelsize::via3 {column} {y}")

    # Ports, on the lowest track of each port net
    for port in data["ports"]:
        track = next(t for tracks, _ in channels for t in tracks if t.net == port)
        lines.append(f"kelsize::port {port} {track.left} {track.y - half_track} "
                     f"{track.left + units(TRACK_WIDTH)} {track.y + half_track} metal3")

    lines.append(f"kelsize::finish {data['cell']}")
    lines.append("kelsize::say done")
    lines.append("} message]} {")
    lines.append("    kelsize::say \"error: $message\"")
    lines.append("}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def plan_at(data, factor):
    cells = make_cells(data)
    rows = place_rows(cells, factor)
    block_width = max(cell.x + cell.width // 2 for cell in cells)
    channels, spines = route(rows, block_width)
    stack(rows, channels)
    height = stack(rows, channels, well_keepout(rows))
    return cells, rows, channels, spines, (block_width, height)


def plan(data):
    """The floorplan of least block area over ROW_WIDTH_FACTORS; the narrower wins a tie."""
    best = None
    for factor in ROW_WIDTH_FACTORS:
        candidate = plan_at(data, factor)
        width, height = candidate[-1]
        if best is None or width * height < best[-1][0] * best[-1][1]:
            best = candidate
    return best


# Running Magic

def run_magic(script, out_dir):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"{rcfile}: Magic start-up file of the PDK not found")
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    log_path = out_dir / "magic.log"
    done = False
    failure = None
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=out_dir, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("kelsize: "):
                message = line[len("kelsize: "):].rstrip()
                if message == "done":
                    done = True
                elif message.startswith("error: "):
                    failure = message[len("error: "):]
                else:
                    print(f"  magic: {message}", flush=True)
        code = process.wait()
    if failure:
        raise LayoutError(f"Magic failed: {failure} (see {log_path})")
    if code != 0 or not done:
        raise LayoutError(f"Magic stopped early with exit code {code} (see {log_path})")


def clear_timestamps(path):
    """Zero the dates of the library and of every structure in a GDS file."""
    data = bytearray(path.read_bytes())
    offset = 0
    while offset + 4 <= len(data):
        length = int.from_bytes(data[offset:offset + 2], "big")
        if length < 4:
            break
        if data[offset + 2] in (0x01, 0x05) and length == 28:   # BGNLIB, BGNSTR
            data[offset + 4:offset + 28] = bytes(24)
        offset += length
    path.write_bytes(bytes(data))


def build(sizes_path, out_dir):
    data = load_sizes(sizes_path)
    cells, rows, channels, spines, (width, height) = plan(data)
    out_dir = Path(out_dir)
    cell = data["cell"]
    print(f"layout: {len(cells)} devices in {len(rows)} rows, "
          f"{sum(count for _, count in channels)} tracks, {len(spines)} spines, "
          f"{width / GRID:.2f} x {height / GRID:.2f} um", flush=True)

    # Magic reads a cell from disk when a .mag of that name exists, so old cells must go first
    out_dir.mkdir(parents=True, exist_ok=True)
    for stale in list(out_dir.glob("*.mag")) + [out_dir / f"{cell}.gds"]:
        stale.unlink(missing_ok=True)
    script = out_dir / f"{cell}.tcl"
    script.write_text(tcl_script(data, cells, rows, channels, spines))
    print(f"layout: wrote {script}, running Magic", flush=True)

    start = time.monotonic()
    run_magic(script, out_dir)
    gds = out_dir / f"{cell}.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"Magic wrote no {gds}")
    # Magic stamps the modification date with the time of writing even with nodatestamp
    clear_timestamps(gds)
    print(f"layout: wrote {gds} in {time.monotonic() - start:.1f} s", flush=True)
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kelsize layout", description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", default="build/column_buffer_v2/sizes.json")
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args(argv)
    try:
        build(args.sizes, args.out)
    except LayoutError as exc:
        print(f"kelsize layout: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
