import argparse
import importlib
import shutil
import subprocess
import sys
from pathlib import Path

from kelsize import netlist
from kelsize.spec import SpecError, load

PENDING = ("lut", "bench", "mc", "views")
DEFAULT_SIGNOFF = "signoff/column_buffer.toml"


class Failure(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"kelsize: error: {message}\n")


def size(args):
    spec = load(args.spec)
    files = netlist.build(spec)
    out_dir = Path(args.out) if args.out else Path("build") / spec.cell
    try:
        netlist.write(out_dir, files)
    except OSError as exc:
        raise Failure(f"cannot write {out_dir}: {exc.strerror or exc}")
    for name in files:
        print(out_dir / name)
    return 0


def layout(args):
    try:
        module = importlib.import_module("kelsize.layout")
    except ModuleNotFoundError as exc:
        if exc.name == "kelsize.layout":
            raise Failure("layout is not built yet (no module kelsize.layout)")
        raise Failure(f"kelsize.layout cannot import {exc.name}")
    result = module.main(["--sizes", args.sizes, "--out", args.out])
    return result or 0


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


def parser():
    top = Parser(prog="kelsize", description="Size, netlist and lay out the column_buffer.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    command = commands.add_parser("size", help="render the netlist and sizes.json from a spec")
    command.add_argument("spec", help="specification TOML, such as specs/column_buffer.toml")
    command.add_argument("--out", help="output directory (default build/<cell>)")
    command.set_defaults(run=size)

    command = commands.add_parser("layout", help="draw the layout from sizes.json")
    command.add_argument("--sizes", default="build/column_buffer/sizes.json")
    command.add_argument("--out", default="build/layout")
    command.set_defaults(run=layout)

    command = commands.add_parser("signoff", help="run signoff on the configuration")
    command.add_argument("config", nargs="?", default=DEFAULT_SIGNOFF)
    command.set_defaults(run=signoff)

    for name in PENDING:
        command = commands.add_parser(name, help="not built yet")
        command.add_argument("rest", nargs=argparse.REMAINDER, help=argparse.SUPPRESS)
        command.set_defaults(run=pending)

    return top


def main(argv=None):
    args = parser().parse_args(argv)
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
