"""Current mirror of whole units in one row, with a dummy at each end and a p guard ring."""

import re

from .common import CellError, CellOutput, check_size, check_type, number
from . import guardring, row, rules, tcl

REFERENCE, OUTPUT = "R", "O"
NETS = {REFERENCE: ("S", "REF", "G"), OUTPUT: ("S", "OUT", "G")}
ABOVE = ("S", "REF", "OUT")
BELOW = ("G",)
UNITS = 16
DUMMIES = 1


def parse_ratio(ratio: str) -> tuple[int, int]:
    match = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", ratio)
    if not match or min(int(part) for part in match.groups()) < 1:
        raise CellError(f"ratio '{ratio}' is not two whole unit counts such as 1:4")
    return int(match.group(1)), int(match.group(2))


def half_row(references: int, outputs: int) -> str:
    """One half from the row's end towards its middle, the reference units spread evenly."""
    slots = references + outputs
    spots = {int((index + 0.5) * slots / references) for index in range(references)}
    return "".join(REFERENCE if slot in spots else OUTPUT for slot in range(slots))


def unit_order(references: int, outputs: int, centroid: bool) -> str:
    if not centroid:
        return REFERENCE * references + OUTPUT * outputs

    # Two odd counts have no common centre in one row, so both are doubled.
    if references % 2 and outputs % 2:
        references, outputs = 2 * references, 2 * outputs
    middle = ""
    if (references + outputs) % 2:
        middle = REFERENCE if references % 2 else OUTPUT
    half = half_row(references // 2, outputs // 2)
    return half + middle + half[::-1]


def build(ratio: str = "1:4", w: float = 1.0, l: float = 1.0, centroid: bool = True,
          kind: str = "n") -> CellOutput:
    check_type(kind)
    check_size(w, l)
    references, outputs = parse_ratio(ratio)
    order = unit_order(references, outputs, centroid)
    if len(order) > UNITS:
        raise CellError(f"ratio {references}:{outputs} needs {len(order)} units in its row, "
                        f"and at most {UNITS} are drawn")
    name = (f"mirror_{kind}_r{references}to{outputs}_w{number(w)}_l{number(l)}"
            + ("_cc" if centroid else ""))
    model = tcl.model(kind)

    # The p ring sits on the substrate, which is an NMOS mirror's bulk but not a PMOS one's.
    on_bulk = kind == "n"
    ports = "REF OUT S B" + ("" if on_bulk else " VSS")
    units = row.DUMMY * DUMMIES + order + row.DUMMY * DUMMIES
    lines = [f"* {name}: written by vitos.cells.mirror", f".subckt {name} {ports}"]
    lines += row.instances(units, model, w, l, {REFERENCE: "REF REF S B", OUTPUT: "OUT REF S B"})
    lines += [".ends", ""]

    xs = row.positions(len(units), l)
    wiring = row.wiring(units, NETS, ABOVE, BELOW, xs, w, l, kind) + diodes(units, xs, l)
    ring = "select top cell\nset bounds [box values]\n" + guardring.ring("p", on_bulk)
    script = tcl.HEADER + tcl.devices(name, kind, w, l, xs) + tcl.footer(name, wiring, kind, ring)
    return CellOutput(name, script, "\n".join(lines))


def diodes(units: str, xs: list[float], l: float) -> str:
    """Each reference unit's drain joined to its own gate contact on metal1, below the row."""
    half = rules.VIA1_SIDE / 2
    out = []
    for x, unit in zip(xs, units):
        if unit != REFERENCE:
            continue
        centre = x + tcl.unit_width(l) / 2
        right = tcl.right_pad(x, l)
        out.append(tcl.rect("metal1", centre - half, tcl.gate_top() - rules.VIA1_SIDE,
                            right[1], tcl.gate_top()))
        out.append(tcl.rect("metal1", right[0], tcl.gate_top(), right[1], tcl.ROW_BOTTOM))
    return "".join(out)
