"""Building the device look-up tables with ngspice sweeps (`kelsize lut`)."""

import hashlib
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from kelsize import lut
from kelsize.spec import PREFIX, SpecError, kit_path, kit_subckts

TEMPLATES = Path(__file__).resolve().parents[2] / "templates" / "lut"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-10, 27, 85)
LENGTHS = (0.35, 0.5, 1, 2, 4, 8)
VSB = (-0.45, -0.3, -0.15, 0, 0.3, 0.6, 0.9, 1.35)
VMAX = 1.8
STEP = 0.05
# Widths span the kit's narrow bins, where a device does not scale from a wide one
WIDTHS = (0.42, 0.7, 1, 2, 5, 10, 20)
SUMMARY_W = 5.0
# Changes with the layout of the stored arrays, so that older tables are rebuilt
TABLE_FORMAT = "float32, width axis first"
SWEEP_TIMEOUT = 900

# Operating-point parameters of the BSIM4 instance saved by the deck
SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")
UNITS = "A/um, S/um and F/um per um of width; V and um on the axes"
ERROR_LINE = re.compile(
    r"error|aborted|iteration limit|timestep too small|singular matrix|no convergence|failed",
    re.IGNORECASE,
)
DONE_LINE = "kelsize sweep complete"

# Summary bias
SUMMARY_L = 0.5
SUMMARY_VSB = 0.0
SUMMARY_CURRENT = 100e-9
SUMMARY_GM_ID = 15.0


class LutError(Exception):
    pass


class SweepsFailed(Exception):
    pass


class SweepFailure(Exception):
    pass


@dataclass
class Grid:
    lengths: tuple = LENGTHS
    vsb: tuple = VSB
    widths: tuple = WIDTHS
    step: float = STEP

    @property
    def volts(self):
        count = int(round(VMAX / self.step))
        if count < 1 or abs(count * self.step - VMAX) > 1e-9:
            raise LutError(f"step {self.step:g} V does not divide 0..{VMAX:g} V")
        return np.round(np.linspace(0.0, VMAX, count + 1), 9)


@dataclass
class Sweep:
    device: str
    corner: str
    temp: float
    folder: Path
    table: Path
    deck: str

    @property
    def name(self):
        return f"{self.device} {self.corner}_{self.temp:g}"

    @property
    def digest(self):
        return hashlib.sha256((self.deck + TABLE_FORMAT).encode()).hexdigest()


# inputs
def library(kit):
    try:
        folder = kit_path(kit)
    except SpecError as exc:
        raise LutError(str(exc))
    path = folder / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise LutError(f"model library {path} not found")
    return folder, path


def check_devices(devices, kit_folder, kit):
    if not devices:
        raise LutError("--devices names no device")
    try:
        known = kit_subckts(kit_folder)
    except SpecError as exc:
        raise LutError(str(exc))
    for device in devices:
        if (PREFIX + device).lower() not in known:
            raise LutError(f"device '{device}' is not a {PREFIX}* subcircuit of kit {kit}")
        if not re.match(r"[np]fet_", device):
            raise LutError(f"device '{device}' is not a MOSFET (nfet_* or pfet_*)")
    if len(set(devices)) != len(devices):
        raise LutError("--devices names a device twice")


def render(device, corner, temp, lib, grid):
    volts = grid.volts
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template("sweep.sp.j2").render(
        device=device,
        polarity=device[0],
        corner=corner,
        temp=f"{temp:g}",
        lib=lib,
        sizes=[(f"{width:g}", f"{length:g}") for width in grid.widths for length in grid.lengths],
        vsb=[f"{value:g}" for value in grid.vsb],
        vds=(0, f"{VMAX:g}", f"{grid.step:g}"),
        vgs=(0, f"{VMAX:g}", f"{grid.step:g}"),
        quantities=SAVED,
    )


def up_to_date(sweep, lib):
    if not sweep.table.is_file():
        return False
    try:
        with np.load(sweep.table, allow_pickle=False) as data:
            return (
                str(data["deck_sha256"]) == sweep.digest
                and str(data["kit"]) == str(lib)
                and float(data["kit_mtime"]) == lib.stat().st_mtime
            )
    except (OSError, KeyError, ValueError):
        return False


# one sweep
def simulate(sweep, ngspice):
    folder = sweep.folder
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = folder / "lut.sp"
    log = folder / "ngspice.log"
    deck.write_text(sweep.deck)

    with open(log, "w") as handle:
        try:
            result = subprocess.run(
                [ngspice, "-b", deck.name], cwd=folder, stdout=handle,
                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=SWEEP_TIMEOUT,
            )
        except subprocess.TimeoutExpired:
            raise SweepFailure(f"ngspice timed out after {SWEEP_TIMEOUT} s")

    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SweepFailure(f"ngspice exited with code {result.returncode}")
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SweepFailure(f"ngspice reported: {line.strip()}")
    if DONE_LINE not in text:
        raise SweepFailure("ngspice stopped before the end of the deck")


def read_raw(path, device, sizes, volts, vsb, polarity):
    from spicelib import RawRead

    if not path.is_file():
        raise SweepFailure(f"{path.name} is missing")
    try:
        # Read every trace in one pass; trace by trace, spicelib keeps a copy of the file for each
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        count = len(volts)
        sign = -1.0 if polarity == "p" else 1.0

        # sweep axes, VDS inner and VGS outer
        drain = raw.get_trace("v(d)").get_wave() * sign
        gate = raw.get_trace("v(g)").get_wave() * sign
        bulk = raw.get_trace("v(b)").get_wave() * sign
        if len(drain) != count * count:
            raise SweepFailure(f"{path.name} holds {len(drain)} points, not {count * count}")
        if not (
            np.allclose(drain.reshape(count, count), volts[None, :], atol=1e-6)
            and np.allclose(gate.reshape(count, count), volts[:, None], atol=1e-6)
            and np.allclose(bulk, -vsb, atol=1e-6)
        ):
            raise SweepFailure(f"{path.name} does not hold the expected sweep")

        values = {}
        for index in range(sizes):
            instance = f"@m.xdut{index}.m{PREFIX}{device}"
            for quantity in SAVED:
                name = f"{instance}[{quantity}]"
                trace = f"i({name})" if quantity == "id" else name
                wave = np.asarray(raw.get_trace(trace).get_wave(), dtype=float)
                if len(wave) != count * count or not np.all(np.isfinite(wave)):
                    raise SweepFailure(f"{path.name}: {trace} is short or holds NaN")
                values[index, quantity] = wave.reshape(count, count).T
        version = str(raw.get_raw_property("Command")).split(",")[0]
    except SweepFailure:
        raise
    except Exception as exc:
        raise SweepFailure(f"{path.name} cannot be read ({type(exc).__name__}: {exc})")
    return values, version


def collect(sweep, lib, grid):
    volts = grid.volts
    shape = (len(grid.widths), len(grid.lengths), len(grid.vsb), len(volts), len(volts))
    arrays = {name: np.zeros(shape) for name in lut.QUANTITIES}
    versions = set()

    for column, vsb in enumerate(grid.vsb):
        path = sweep.folder / f"vsb{column}.raw"
        values, version = read_raw(path, sweep.device, len(grid.widths) * len(grid.lengths), volts, vsb,
                                   sweep.device[0])
        versions.add(version)
        for index in range(len(grid.widths) * len(grid.lengths)):
            row, length = divmod(index, len(grid.lengths))
            get = lambda quantity: values[index, quantity]
            # The BSIM4 op capacitances are intrinsic, so add overlap and drain junction
            total = {
                "id": get("id"),
                "gm": get("gm"),
                "gds": get("gds"),
                "gmb": get("gmbs"),
                "cgg": get("cgg") + get("cgso") + get("cgdo") + get("cgbo"),
                "cgd": get("cgdo") - get("cgd"),
                "cdd": get("cdd") + get("cgdo") + get("capbd"),
            }
            for name in lut.QUANTITIES:
                arrays[name][row, length, column] = total[name] / grid.widths[row]

    if len(versions) != 1:
        raise SweepFailure(f"raw files name different simulators: {sorted(versions)}")

    metadata = {
        "l": np.array(grid.lengths, dtype=float),
        "vsb": np.array(grid.vsb, dtype=float),
        "vds": volts,
        "vgs": volts,
        "widths": np.array(grid.widths, dtype=float),
        "device": np.array(sweep.device),
        "corner": np.array(sweep.corner),
        "temp": np.array(float(sweep.temp)),
        "kit": np.array(str(lib)),
        "kit_mtime": np.array(lib.stat().st_mtime),
        "ngspice": np.array(versions.pop()),
        "deck_sha256": np.array(sweep.digest),
        "units": np.array(UNITS),
        "binning": np.array("characterised at the widths given; the kit bins its models by width"),
    }
    sweep.table.parent.mkdir(parents=True, exist_ok=True)
    partial = sweep.table.with_suffix(".partial")
    with open(partial, "wb") as handle:
        # single precision halves the tables, far finer than the models themselves
        np.savez(handle, **{name: array.astype(np.float32) for name, array in arrays.items()}, **metadata)
    os.replace(partial, sweep.table)


def run_one(sweep, lib, grid, ngspice):
    start = time.monotonic()
    try:
        simulate(sweep, ngspice)
        collect(sweep, lib, grid)
        # Drop the raw files once the table holds them (6 MB a sweep); a failed sweep keeps its own
        for raw in sweep.folder.glob("*.raw"):
            raw.unlink()
    except OSError as exc:
        raise SweepFailure(f"{exc.filename or sweep.folder}: {exc.strerror or exc}")
    return time.monotonic() - start


# summary and plot
def summary(root, devices, corners, temps, vdd):
    vds = vdd / 2
    header = (
        f"# bias: VDS = {vds:g} V (vdd/2), VSB = {SUMMARY_VSB:g} V, L = {SUMMARY_L:g} um, "
        f"per um of width at w = {SUMMARY_W:g} um; gain taken at gm/ID = {SUMMARY_GM_ID:g} S/A\n"
        "device,corner,temp_C,vgs_at_100nA_per_um_V,gm_id_max_S_per_A,vgs_at_gm_id_max_V,"
        "gm_gds_at_gm_id_15\n"
    )
    rows = []
    for device in devices:
        for corner in corners:
            for temp in temps:
                table = lut.load(device, corner, temp, root)
                bias = dict(vds=vds, vsb=SUMMARY_VSB, l=SUMMARY_L)
                vgs = table.vgs(id_w=SUMMARY_CURRENT, **bias)
                grid_vgs, curve = table.gm_id_curve(**bias)
                peak = int(np.argmax(curve))
                # A peak at VGS = 0 means the device is past weak inversion there
                try:
                    gain = f"{table.gm_gds(gm_id=SUMMARY_GM_ID, **bias):.1f}"
                except LookupError:
                    gain = "n/a"
                rows.append(
                    f"{device},{corner},{temp:g},{vgs:.4f},{curve[peak]:.2f},"
                    f"{grid_vgs[peak]:g},{gain}\n"
                )
    path = Path(root) / "summary.csv"
    path.write_text(header + "".join(rows))
    return path


def plot(root, devices, corners, temps, vdd):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    styles = dict(zip(sorted(temps), ("-", "--", ":", "-.")))
    figure, panels = pyplot.subplots(1, len(devices), figsize=(6 * len(devices), 4.5), squeeze=False)
    for panel, device in zip(panels[0], devices):
        for corner in corners:
            for temp in temps:
                table = lut.load(device, corner, temp, root)
                bias = dict(vds=vdd / 2, vsb=SUMMARY_VSB, l=SUMMARY_L)
                grid, curve = table.gm_id_curve(**bias)
                current = [table.id_w(vgs=vgs, **bias) for vgs in grid]
                label = f"{corner} {temp:g} C"
                panel.semilogx(current, curve, styles.get(temp, "-"), label=label,
                               color=f"C{corners.index(corner)}")
        panel.set_title(f"{device}, L = {SUMMARY_L:g} um, VDS = {vdd / 2:g} V, VSB = 0")
        panel.set_xlabel("ID/W (A/um)")
        panel.set_ylabel("gm/ID (S/A)")
        panel.set_xlim(1e-12, 1e-3)
        panel.grid(True, which="both", alpha=0.3)
    panels[0][-1].legend(fontsize=6, ncol=3)
    figure.tight_layout()
    path = Path(root) / "gmid.png"
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


# command
def build(devices, vdd, jobs=None, out="build/lut", kit="sky130A", corners=CORNERS,
          temps=TEMPS, grid=None, ngspice="ngspice"):
    grid = grid or Grid()
    out = Path(out)
    kit_folder, lib = library(kit)
    check_devices(devices, kit_folder, kit)
    for corner in corners:
        if corner not in CORNERS:
            raise LutError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    if not 0 < vdd / 2 <= VMAX:
        raise LutError(f"--vdd {vdd:g} puts vdd/2 outside the 0..{VMAX:g} V sweep")
    for length in grid.lengths:
        if length <= 0:
            raise LutError(f"length {length:g} um must be positive")
    for width in grid.widths:
        if width <= 0:
            raise LutError(f"width {width:g} um must be positive")
    if (list(grid.lengths) != sorted(set(grid.lengths)) or list(grid.vsb) != sorted(set(grid.vsb))
            or list(grid.widths) != sorted(set(grid.widths))):
        raise LutError("widths, lengths and VSB values must be given in rising order without repeats")
    if len(grid.volts) < 2:
        raise LutError(f"step {grid.step:g} V leaves fewer than two points")
    command = shutil.which(ngspice)
    if command is None:
        raise LutError(f"{ngspice} is not on PATH")
    command = str(Path(command).resolve())
    jobs = jobs or os.cpu_count() or 1
    if jobs < 1:
        raise LutError(f"-j {jobs} must be at least 1")

    sweeps = []
    for device in devices:
        for corner in corners:
            for temp in temps:
                sweeps.append(Sweep(
                    device=device, corner=corner, temp=temp,
                    folder=out / "runs" / device / f"{corner}_{temp:g}",
                    table=lut.table_path(out, device, corner, temp),
                    deck=render(device, corner, temp, lib, grid),
                ))

    pending = [sweep for sweep in sweeps if not up_to_date(sweep, lib)]
    if len(pending) < len(sweeps):
        print(f"{len(sweeps) - len(pending)} of {len(sweeps)} tables are up to date", flush=True)

    failed = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, sweep, lib, grid, command): sweep for sweep in pending}
        for count, future in enumerate(as_completed(futures), 1):
            sweep = futures[future]
            try:
                seconds = future.result()
            except SweepFailure as exc:
                failed.append(sweep)
                print(
                    f"[{count}/{len(pending)}] {sweep.name} FAILED: {exc}\n"
                    f"    deck {sweep.folder / 'lut.sp'}\n    log  {sweep.folder / 'ngspice.log'}",
                    flush=True,
                )
                continue
            print(f"[{count}/{len(pending)}] {sweep.name} done in {seconds:.1f} s", flush=True)

    if failed:
        raise SweepsFailed(
            f"{len(failed)} of {len(sweeps)} sweeps failed and wrote no table; "
            "their decks and logs are listed above"
        )

    print(summary(out, devices, corners, temps, vdd), flush=True)
    print(plot(out, devices, corners, temps, vdd))
    return 0
