import argparse
import shutil
import sys

from . import kit
from .blocks import sizes
from .blocks.squaring import SquaringLoop

TOOLS = ("signoff", "ngspice", "magic", "netgen", "klayout")


def blocks(k):
    table = sizes.SQLOOP[k.name]
    return [SquaringLoop(k, **{name: table[name] for name in ("ib", "wn", "ln", "wp", "lp", "nfingers", "pfingers")})]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.build", description="Write the views of every block of a kit.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", default=None, help="folder for the views (default build/KIT)")
    args = parser.parse_args(argv)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        sys.exit(f"build: {', '.join(missing)} not found on PATH; the views are signed off, checked and simulated with them")
    try:
        chosen = kit.load(args.kit)
        chosen.models
    except (ValueError, RuntimeError) as error:
        sys.exit(f"build: {error}")
    out = args.out if args.out is not None else f"build/{chosen.name}"
    for block in blocks(chosen):
        try:
            written = block.write(out)
        except ValueError as error:
            sys.exit(f"build: {error}")
        except OSError as error:
            sys.exit(f"build: cannot write {error.filename or out}: {error.strerror or error}")
        for kind, path in written.items():
            print(f"{block.name}: {kind} {path}")


if __name__ == "__main__":
    main()
