import argparse
import importlib
import re
import shutil
import subprocess
import sys
from pathlib import Path

from kelsize import netlist
from kelsize.spec import SpecError, load

PENDING = ("views",)
DEFAULT_SIGNOFF = "signoff/column_buffer.toml"
# the corners and settling points at which the v3 class-B edges are predicted
V3_LIMITS = "signoff/column_buffer.limits.toml"


class Failure(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"kelsize: error: {message}\n")


def size(args):
    from kelsize import sizing, v3_sizing

    if v3_sizing.is_v3(args.spec):
        files = v3_sizing.size(args.spec, jobs=args.jobs)
    else:
        spec = load(args.spec)
        targets = sizing.load_targets(spec.path)
        files = netlist.build(spec) if targets is None else sizing.size(spec, targets)
        if targets is None:
            files.update(class_b_predictions(files))
    out_dir = Path(args.out) if args.out else Path("build") / Path(args.spec).stem
    try:
        netlist.write(out_dir, files)
    except OSError as exc:
        raise Failure(f"cannot write {out_dir}: {exc.strerror or exc}")
    for name in files:
        print(out_dir / name)
    return 0


def class_b_predictions(files):
    """predictions.json for a block with the v3 class-B path: peak current and slew of each edge
    at the points of the settling rows of the locked limits (doc/v3.rst, Class-B path)."""
    import json

    from kelsize import sizing, v3_edges
    from kelsize.buffer_model import ModelError

    sizes = json.loads(files["sizes.json"])
    if not v3_edges.applies(sizes):
        return {}
    corners, limits = sizing.load_limits(V3_LIMITS)
    points = sizing.points(corners, limits)
    try:
        table = v3_edges.predictions(sizes, points)
    except ModelError as exc:
        raise Failure(f"class-B edges: {exc}")
    table["limits"] = V3_LIMITS
    return {"predictions.json": json.dumps(table, indent=1) + "\n"}


def layout(args):
    try:
        module = importlib.import_module("kelsize.layout")
    except ModuleNotFoundError as exc:
        if exc.name == "kelsize.layout":
            raise Failure("layout is not built yet (no module kelsize.layout)")
        raise Failure(f"kelsize.layout cannot import {exc.name}")
    result = module.main(["--sizes", args.sizes, "--out", args.out])
    return result or 0


def numbers(text):
    try:
        return tuple(float(item) for item in text.split(",") if item.strip())
    except ValueError:
        raise Failure(f"'{text}' is not a comma-separated list of numbers")


def lut(args):
    from kelsize import lut_run, res_table

    grid = lut_run.Grid(
        lengths=numbers(args.lengths) if args.lengths else lut_run.LENGTHS,
        widths=numbers(args.widths) if args.widths else lut_run.WIDTHS,
        vsb=numbers(args.vsb) if args.vsb else lut_run.VSB,
        step=args.step,
    )
    resistors = [name.strip() for name in (args.resistors or "").split(",") if name.strip()]
    try:
        code = lut_run.build(
            devices=[name.strip() for name in args.devices.split(",") if name.strip()],
            vdd=args.vdd,
            jobs=args.jobs,
            out=args.out,
            kit=args.kit,
            corners=tuple(args.corners.split(",")) if args.corners else lut_run.CORNERS,
            temps=numbers(args.temps) if args.temps else lut_run.TEMPS,
            grid=grid,
            ngspice=args.ngspice,
        )
        if resistors:
            _, lib = lut_run.library(args.kit)
            temps = numbers(args.temps) if args.temps else lut_run.TEMPS
            for model in resistors:
                for path in res_table.build(model, lib, temps, args.out, args.ngspice):
                    print(path, flush=True)
        return code
    except res_table.ResistorError as exc:
        raise Failure(str(exc))
    except lut_run.LutError as exc:
        raise Failure(str(exc))
    except lut_run.SweepsFailed as exc:
        print(f"kelsize: error: {exc}", file=sys.stderr)
        return 3


def names(text, option):
    """A comma-separated option as a list, None when it was not given; given but empty is an error."""
    if text is None:
        return None
    found = [item.strip() for item in text.split(",") if item.strip()]
    if not found:
        raise Failure(f"{option} names nothing")
    return found


def values(text, option):
    if text is None:
        return None
    found = numbers(text)
    if not found:
        raise Failure(f"{option} gives no value")
    return found


def reporter(command):
    def report(line):
        print(f"kelsize {command}: {line}", file=sys.stderr, flush=True)
    return report


def characterisation(run, args, **options):
    """Run kelsize bench or mc with the options they share, and print what was written."""
    from kelsize.bench import BenchError

    try:
        written = run(
            args.build,
            config_path=args.config,
            temps=values(args.temps, "--temps"),
            schematic=args.schematic,
            jobs=args.jobs,
            out=args.out,
            reuse=args.reuse,
            plots=not args.no_plots,
            report=reporter(args.command),
            **options,
        )
    except BenchError as exc:
        raise Failure(str(exc))
    for path in written:
        print(path)
    return 0


def bench(args):
    from kelsize import bench as characterise_bench

    return characterisation(
        characterise_bench.characterise, args,
        corners=names(args.corners, "--corners") or characterise_bench.CORNERS,
        vdd=values(args.vdd, "--vdd"),
        benches=names(args.benches, "--benches"),
    )


def mc(args):
    from kelsize import mc as mismatch

    return characterisation(
        mismatch.characterise, args,
        runs=args.runs,
        seed=args.seed,
        vdd=values(args.vdd, "--vdd"),
        corners=names(args.corners, "--corners") or ("tt",),
        benches=names(args.benches, "--benches") or mismatch.BENCHES,
    )


def signoff(args):
    command = shutil.which("signoff")
    if command is None:
        raise Failure("the signoff command is not on PATH")
    result = subprocess.run([command, "run", args.config]).returncode
    # A negative code means the tool died on a signal; report it the way a shell does
    return 128 - result if result < 0 else result


def pending(args):
    print(
        f"kelsize: error: '{args.command}' is not built yet; it stands on signoff/pending",
        file=sys.stderr,
    )
    return 2


def positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number")
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} must be at least 1")
    return value


def runs_options(command):
    """Options that kelsize bench and mc share."""
    command.add_argument("--schematic", action="store_true", help="the schematic netlist (default extracted)")
    command.add_argument("-j", "--jobs", type=int, help="cores for signoff sim")
    command.add_argument("--reuse", action="store_true", help="read the runs that the last call left instead of running")
    command.add_argument("--no-plots", action="store_true", help="tables and summary only")


def parser():
    top = Parser(prog="kelsize", description="Size, netlist and lay out the column_buffer.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    command = commands.add_parser("size", help="render the netlist and sizes.json from a spec")
    command.add_argument("spec", help="specification TOML, such as specs/column_buffer.toml")
    command.add_argument("--out", help="output directory (default build/<spec file name without .toml>)")
    command.add_argument("-j", "--jobs", type=positive, default=2,
                         help="worker processes of a search from targets (default 2)")
    command.set_defaults(run=size)

    command = commands.add_parser("layout", help="draw the layout from sizes.json")
    command.add_argument("--sizes", default="build/column_buffer_v2/sizes.json")
    command.add_argument("--out", default="build/layout")
    command.set_defaults(run=layout)

    command = commands.add_parser("lut", help="characterise devices into look-up tables")
    command.add_argument("--devices", required=True, help="comma-separated, such as nfet_01v8_lvt,pfet_01v8_lvt")
    command.add_argument("--vdd", type=float, required=True, help="supply of the summary bias (VDS = vdd/2)")
    command.add_argument("--resistors", help="comma-separated kit resistors to tabulate, such as res_xhigh_po_0p35")
    command.add_argument("-j", "--jobs", type=int, help="parallel ngspice runs (default: all cores)")
    command.add_argument("--out", default="build/lut")
    command.add_argument("--kit", default="sky130A")
    command.add_argument("--corners", help="comma-separated subset of tt,ss,ff,sf,fs")
    command.add_argument("--temps", help="comma-separated, in C (default -10,27,85)")
    command.add_argument("--lengths", help="comma-separated, in um (default 0.35,0.5,1,2,4,8)")
    command.add_argument("--widths", help="comma-separated, in um (default 0.42,0.7,1,2,5,10,20)")
    command.add_argument("--vsb", help="comma-separated, in V (default -0.45,...,1.35)")
    command.add_argument("--step", type=float, default=0.05, help="VGS and VDS step in V")
    command.add_argument("--ngspice", default="ngspice", help=argparse.SUPPRESS)
    command.set_defaults(run=lut)

    command = commands.add_parser("bench", help="run the benches over corners into tables and plots")
    command.add_argument("build", help="build folder of the block, such as build/column_buffer_v2")
    command.add_argument("--config", help="signoff configuration (default the build folder's, "
                                          "signoff/column_buffer.toml for build/column_buffer_v2)")
    command.add_argument("--corners", help="comma-separated corners of the configuration (default tt,ss,ff,sf,fs)")
    command.add_argument("--vdd", help="comma-separated supplies in V, in place of each row's")
    command.add_argument("--temps", help="comma-separated temperatures in C, in place of each row's")
    command.add_argument("--benches", help="comma-separated benches (default all of the configuration)")
    command.add_argument("--out", help="output folder (default build/bench/<build folder name>)")
    runs_options(command)
    command.set_defaults(run=bench)

    command = commands.add_parser("mc", help="run the benches under mismatch samples into statistics and plots")
    command.add_argument("build", nargs="?", default="build/column_buffer_v2",
                         help="build folder (default build/column_buffer_v2)")
    command.add_argument("--runs", type=int, default=40, help="mismatch samples at each point (default 40)")
    command.add_argument("--seed", type=int, default=7, help="seed of the draw (default 7)")
    command.add_argument("--vdd", default="1.35", help="comma-separated supplies in V (default 1.35)")
    command.add_argument("--temps", help="comma-separated temperatures in C (default the rows', -10,27,85)")
    command.add_argument("--corners", help="comma-separated corners (default tt)")
    command.add_argument("--benches", help="comma-separated benches (default track,supply,step)")
    command.add_argument("--config", help="signoff configuration (default the build folder's with _mc, "
                                          "signoff/column_buffer_mc.toml for build/column_buffer_v2)")
    command.add_argument("--out", help="output folder (default build/mc/<build folder name>)")
    runs_options(command)
    command.set_defaults(run=mc)

    command = commands.add_parser("signoff", help="run signoff on the configuration")
    command.add_argument("config", nargs="?", default=DEFAULT_SIGNOFF)
    command.set_defaults(run=signoff)

    for name in PENDING:
        command = commands.add_parser(name, help="not built yet")
        command.add_argument("rest", nargs=argparse.REMAINDER, help=argparse.SUPPRESS)
        command.set_defaults(run=pending)

    return top


def negative_lists(argv):
    """'--temps -10,27,85' as '--temps=-10,27,85', since argparse takes a value that starts with
    a dash and is not a plain number for an option."""
    joined, index = [], 0
    while index < len(argv):
        item = argv[index]
        if item in ("--temps", "--vdd") and index + 1 < len(argv) and re.match(r"-[\d.]", argv[index + 1]):
            joined.append(f"{item}={argv[index + 1]}")
            index += 2
        else:
            joined.append(item)
            index += 1
    return joined


def main(argv=None):
    args = parser().parse_args(negative_lists(sys.argv[1:] if argv is None else list(argv)))
    try:
        return args.run(args)
    except (SpecError, Failure) as exc:
        message = " ".join(str(exc).split())
        print(f"kelsize: error: {message}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("kelsize: error: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    raise SystemExit(main())
