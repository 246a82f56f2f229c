"""Command line: vitos cell NAME ..."""

import argparse
import shutil
import sys
from pathlib import Path

from .blocks import latch, oos_comparator, preamp, two_stage, two_stage_layout
from .cells import cappair, diffpair, guardring, mirror, switch
from .cells.common import LENGTH, WIDTH, CellError, write_cell


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="vitos")
    top.add_argument("--build", default=None,
                     help="output folder (default build/cells for cells, build/blocks for blocks)")
    commands = top.add_subparsers(dest="command", required=True)
    block = commands.add_parser("block", help="write a block's schematic and layout")
    blocks = block.add_subparsers(dest="block", required=True)
    comparator = blocks.add_parser(oos_comparator.NAME, help="the offset-cancelled pixel comparator")
    comparator.add_argument("--ibias", default=f"{oos_comparator.DEFAULT['ibias']:g}u",
                            help=f"tail current, {oos_comparator.IBIAS[0]:g}u to {oos_comparator.IBIAS[1]:g}u "
                                 f"in steps of {oos_comparator.UNIT_CURRENT:g}u")
    comparator.add_argument("--cos", default=f"{oos_comparator.DEFAULT['cos']}f",
                            help=f"each storage capacitor, {oos_comparator.COS[0]}f to {oos_comparator.COS[1]}f "
                                 "in whole fF")

    floorplan = blocks.add_parser(two_stage_layout.TOP,
                                  help=f"floorplan attempt {two_stage_layout.ATTEMPT} of the two-stage comparator, by "
                                       f"default at the design study's chosen values ({two_stage.DEFAULT[0]:g} uA in "
                                       f"A1, {two_stage.DEFAULT[1]} fF in C1 to C4), with A1 also written as the cell "
                                       f"{preamp.FIRST.name} under the cells folder")
    floorplan.add_argument("--ibias", default=f"{two_stage.DEFAULT[0]:g}u",
                           help=f"A1's tail current while BIAS_EN is high, {two_stage.IBIAS[0]:g}u to "
                                f"{two_stage.IBIAS[1]:g}u in steps of {two_stage.UNIT_CURRENT:g}u; A2's tail is "
                                f"{two_stage_layout.SIZES.ratio2:g} of it in whole units, at least one")
    floorplan.add_argument("--cos", default=f"{two_stage.DEFAULT[1]}f",
                           help=f"each of C1 to C4, {two_stage.COS[0]}f to {two_stage.COS[1]}f in whole fF")
    floorplan.add_argument("--attempt", type=int, default=two_stage_layout.ATTEMPT,
                           help=f"an earlier floorplan attempt, 1 to {two_stage_layout.ATTEMPT}, drawn again at "
                                f"the default values only and without the cell {preamp.FIRST.name}")

    judge = commands.add_parser("signoff", help="name the installed command that signs a block off")
    judge.add_argument("block", help="a block with a configuration under signoff/, such as oos_comparator")

    cell = commands.add_parser("cell", help="generate a primitive cell")
    kinds = cell.add_subparsers(dest="cell", required=True)
    width = f"device width in um, {WIDTH[0]:g} to {WIDTH[1]:g} in steps of 0.01"
    length = f"device length in um, {LENGTH[0]:g} to {LENGTH[1]:g} in steps of 0.01"

    sw = kinds.add_parser("switch", help="two switch fingers and an optional half dummy on HOLD")
    sw.add_argument("--w", type=float, default=0.42, help=width)
    sw.add_argument("--half-dummy", action="store_true", help="add the dummy, gate CLK_B")
    sw.add_argument("--type", dest="kind", default="n", help="n or p")

    dp = kinds.add_parser("diffpair", help="pair with one device instance per finger")
    dp.add_argument("--w", type=float, default=1.0, help=width)
    dp.add_argument("--l", type=float, default=0.5, help=length)
    dp.add_argument("--fingers", type=int, default=4,
                    help=f"{diffpair.FINGERS[0]} to {diffpair.FINGERS[1]}, a multiple of the pattern's length")
    dp.add_argument("--pattern", default="ABBA", help=" or ".join(diffpair.PATTERNS))
    dp.add_argument("--dummies", type=int, default=1,
                    help=f"dummies at each end, {diffpair.DUMMIES[0]} to {diffpair.DUMMIES[1]}")
    dp.add_argument("--type", dest="kind", default="n", help="n or p")

    mr = kinds.add_parser("mirror", help="mirror of whole units in one row, dummies and a p guard ring")
    mr.add_argument("--ratio", default="1:4",
                    help=f"reference to output units, such as 1:4; at most {mirror.UNITS} units in all, "
                         "both counts doubled in a centroid row when both are odd")
    mr.add_argument("--w", type=float, default=1.0, help=f"unit {width}")
    mr.add_argument("--l", type=float, default=1.0, help=f"unit {length}")
    mr.add_argument("--centroid", action="store_true",
                    help="common-centroid row (the reference units spread about the middle)")
    mr.add_argument("--type", dest="kind", default="n", help="n or p")

    cp = kinds.add_parser("cappair", help="two MIM capacitors in units, optionally shielded on metal5")
    cp.add_argument("--c", default="50f",
                    help=f"capacitance of each side in whole fF, {cappair.VALUE[0]}f to {cappair.VALUE[1]}f")
    cp.add_argument("--centroid", action="store_true", help="columns ABBA instead of AABB")
    cp.add_argument("--shield", action="store_true", help="metal5 plane over both, port VSS")

    pa = kinds.add_parser("preamp", help="a stage of the two-stage comparator at the sizes of its floorplan: "
                                         "tail, bias gate, pair and loads")
    pa.add_argument("--ibias", default=f"{two_stage.DEFAULT[0]:g}u",
                    help=f"A1's tail current, {two_stage.IBIAS[0]:g}u to {two_stage.IBIAS[1]:g}u "
                         f"in steps of {two_stage.UNIT_CURRENT:g}u; A2's tail is {two_stage_layout.SIZES.ratio2:g} "
                         "of it in whole units, at least one")
    pa.add_argument("--stage", default="1",
                    help=f"1 (A1, the cell {preamp.STAGES[1].name}) or 2 (A2, the cell {preamp.STAGES[2].name})")

    kinds.add_parser("latch", help="latch of the two-stage comparator: StrongARM latch, output inverters, S5 and S6")

    gr = kinds.add_parser("guardring", help="closed tap ring around a generated switch, pair, preamp or latch")
    gr.add_argument("--around", required=True, help="name of a cell under the build folder")
    gr.add_argument("--type", dest="kind", default="p",
                    help="p (p+ taps) or n (n+ taps in n-well)")
    return top


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    if args.command == "block":
        return write_block(args)
    if args.command == "signoff":
        return name_signoff(args.block)
    build = Path(args.build or "build/cells")
    try:
        if args.cell == "switch":
            out = switch.build(args.w, args.half_dummy, args.kind)
        elif args.cell == "diffpair":
            out = diffpair.build(args.w, args.l, args.fingers, args.pattern, args.dummies, args.kind)
        elif args.cell == "cappair":
            out = cappair.build(args.c, args.centroid, args.shield)
        elif args.cell == "mirror":
            out = mirror.build(args.ratio, args.w, args.l, args.centroid, args.kind)
        elif args.cell == "preamp":
            out = preamp.build(args.ibias, two_stage_layout.SIZES, args.stage)
        elif args.cell == "latch":
            out = latch.build()
        else:
            out = guardring.build(args.around, args.kind, build)
        folder = write_cell(out, build)
    except CellError as error:
        print(f"vitos: {error}", file=sys.stderr)
        return 2
    print(folder)
    return 0


def write_block(args) -> int:
    """The block's schematic and layout, written whole or not at all. The current two-stage floorplan also
    writes its A1 as a cell of its own, without the switches that the floorplan puts into its rows."""
    cells = Path(args.build or "build/cells")
    try:
        stage = None
        if args.block == two_stage_layout.TOP:
            out = two_stage_layout.build(args.ibias, args.cos, args.attempt)
            if args.attempt == two_stage_layout.ATTEMPT:
                stage = preamp.build(args.ibias, two_stage_layout.SIZES, preamp.FIRST.number)
        else:
            out = oos_comparator.build(args.ibias, args.cos)

        fresh = stage is not None and not unchanged(stage, cells)
        if fresh:
            write_cell(stage, cells)
        try:
            folder = write_cell(out, Path(args.build or "build/blocks"))
        except CellError:
            if fresh:
                shutil.rmtree(cells / stage.name, ignore_errors=True)
            raise
    except CellError as error:
        print(f"vitos: {error}", file=sys.stderr)
        return 2
    print(folder)
    if stage is not None:
        print(cells / stage.name)
    return 0


def unchanged(out, cells: Path) -> bool:
    """Whether the cells folder already holds this very cell. We leave such a cell alone, because make
    draws the stage cell first and rings it while the blocks at that current are drawn."""
    folder = cells / out.name
    written = [folder / f"{out.name}{suffix}" for suffix in (".tcl", ".spice", ".mag", ".gds")]
    if not all(path.is_file() for path in written):
        return False
    return written[0].read_text() == out.tcl and written[1].read_text() == out.spice


def name_signoff(block: str) -> int:
    """vitos never runs the sign-off itself: it points at the installed command, and fails."""
    config = f"signoff/{block}.toml"
    if not Path(config).is_file():
        print(f"vitos: no sign-off configuration {config} in this folder", file=sys.stderr)
        return 2
    target = " (or make signoff-comparator)" if block == oos_comparator.NAME else ""
    # the floorplan's configuration holds the drawn checks only
    only = " --only drc,lvs,pex" if block == two_stage_layout.TOP else ""
    print(f"vitos: sign-off is the installed signoff command, which vitos does not wrap; "
          f"run `signoff run {config}{only}`{target} from the project's root", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
