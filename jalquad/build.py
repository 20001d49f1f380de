import argparse
import shutil
import sys

from . import kit
from .blocks import sizes
from .blocks.bias import BiasTree
from .blocks.multiplier import OUTPUTS, Multiplier4Q
from .blocks.squaring import SquaringLoop

TOOLS = ("signoff", "ngspice", "magic", "netgen", "klayout")


def multiplier(k):
    """mul4q at the sizes of the sizing study: its loop is one unit pair, of one finger a side."""
    table = sizes.MUL4Q[k.name]
    (_, wn, ln), (_, wp, lp) = table["loop_n"], table["loop_p"]
    loop = SquaringLoop(k, ib=table["ib"], wn=wn, ln=ln, wp=wp, lp=lp, **sizes.MUL4Q_FINGERS)
    return Multiplier4Q(k, loop=loop, bias=BiasTree(k, outputs=OUTPUTS))


def blocks(k):
    table = sizes.SQLOOP[k.name]
    found = [SquaringLoop(k, **{name: table[name] for name in ("ib", "wn", "ln", "wp", "lp", "nfingers", "pfingers")})]
    if k.name in sizes.MUL4Q:
        found.append(multiplier(k))
    return found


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
