"""Command line: vitos cell NAME ..."""

import argparse
import sys
from pathlib import Path

from .cells import diffpair, guardring, switch
from .cells.common import CellError, write_cell


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="vitos")
    top.add_argument("--build", default="build/cells", help="output folder for cells")
    commands = top.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="generate a primitive cell")
    kinds = cell.add_subparsers(dest="cell", required=True)

    sw = kinds.add_parser("switch")
    sw.add_argument("--w", type=float, default=0.42)
    sw.add_argument("--half-dummy", action="store_true")
    sw.add_argument("--type", dest="kind", default="n")

    dp = kinds.add_parser("diffpair")
    dp.add_argument("--w", type=float, default=1.0)
    dp.add_argument("--l", type=float, default=0.5)
    dp.add_argument("--fingers", type=int, default=4)
    dp.add_argument("--pattern", default="ABBA")
    dp.add_argument("--dummies", type=int, default=1)
    dp.add_argument("--type", dest="kind", default="n")

    gr = kinds.add_parser("guardring")
    gr.add_argument("--around", required=True)
    gr.add_argument("--type", dest="kind", default="p")
    return top


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    build = Path(args.build)
    try:
        if args.cell == "switch":
            out = switch.build(args.w, args.half_dummy, args.kind)
        elif args.cell == "diffpair":
            out = diffpair.build(args.w, args.l, args.fingers, args.pattern, args.dummies, args.kind)
        else:
            out = guardring.build(args.around, args.kind, build)
        folder = write_cell(out, build)
    except CellError as error:
        print(f"vitos: {error}", file=sys.stderr)
        return 2
    print(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
