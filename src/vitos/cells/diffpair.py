"""Differential pair, one device instance per finger."""

from .common import CellError, CellOutput, check_range, check_size, check_type, number
from . import rules, tcl

# each pattern with the group of fingers that it repeats
PATTERNS = {"ABBA": "ABBA", "ABAB": "AB"}
PORTS = "DA DB GA GB S B"
FINGERS = (2, 16)
DUMMIES = (0, 2)

# rails, as the bottom edge of each metal2 rail
RAIL_PITCH = rules.VIA1_LONG_SIDE + 2 * rules.MET2_SPACING
FIRST_RAIL_GAP = 0.35
GATE_RAILS = {"GA": -0.6, "GB": -0.6 - RAIL_PITCH}
STRIP_TOP = GATE_RAILS["GB"] - 0.3


def finger_order(pattern: str, fingers: int) -> str:
    """Expand a pattern such as ABBA to the requested finger count."""
    if pattern not in PATTERNS:
        raise CellError(f"unknown pattern '{pattern}' (use one of {', '.join(PATTERNS)})")
    group = PATTERNS[pattern]
    if fingers < len(group) or fingers % len(group):
        raise CellError(f"{fingers} fingers can't follow pattern {pattern} (use a multiple of {len(group)})")
    return group * (fingers // len(group))


def build(w: float = 1.0, l: float = 0.5, fingers: int = 4, pattern: str = "ABBA",
          dummies: int = 1, kind: str = "n") -> CellOutput:
    check_type(kind)
    check_size(w, l)
    check_range("finger count", fingers, FINGERS)
    check_range("dummy count", dummies, DUMMIES)
    order = finger_order(pattern, fingers)
    name = f"diffpair_{kind}_w{number(w)}_l{number(l)}_f{fingers}_{pattern.lower()}_d{dummies}"
    model = tcl.model(kind)

    # dummies sit on the bulk, all four terminals
    row = ["D"] * dummies + list(order) + ["D"] * dummies
    lines = [f"* {name}: written by vitos.cells.diffpair", f".subckt {name} {PORTS}"]
    counts = {"A": 0, "B": 0, "D": 0}
    for finger in row:
        counts[finger] += 1
        instance = f"X{finger}{counts[finger]}"
        if finger == "D":
            lines.append(f"{instance} B B B B {model} w={w} l={l}")
        else:
            lines.append(f"{instance} D{finger} G{finger} S B {model} w={w} l={l}")
    lines += [".ends", ""]

    pitch = tcl.finger_pitch(l)
    xs = [index * pitch for index in range(len(row))]
    script = tcl.HEADER + tcl.devices(name, kind, w, l, xs)
    script += tcl.footer(name, wiring(row, xs, w, l, kind), kind)
    return CellOutput(name, script, "\n".join(lines))


def wiring(row: list[str], xs: list[float], w: float, l: float, kind: str) -> str:
    """Sources and drains go up on metal1 to three metal2 rails, gates down to two more."""
    width = tcl.unit_width(l)
    top = tcl.ROW_BOTTOM + w
    half = rules.VIA1_SIDE / 2
    out = []

    # sources and drains above the row
    heights = {net: top + FIRST_RAIL_GAP + index * RAIL_PITCH for index, net in enumerate(("S", "DA", "DB"))}
    columns = {"S": [], "DA": [], "DB": []}
    for x, finger in zip(xs, row):
        if finger != "D":
            columns["S"].append(sum(tcl.left_pad(x)) / 2)
            columns[f"D{finger}"].append(sum(tcl.right_pad(x, l)) / 2)
    for net, centres in columns.items():
        y = heights[net]
        for centre in centres:
            out.append(tcl.column(centre, tcl.ROW_BOTTOM, y + rules.VIA1_LONG_SIDE, y))
        out.append(tcl.rail(net, "metal2", min(centres), max(centres), y))

    # gates below the row
    gates = {"GA": [], "GB": []}
    for x, finger in zip(xs, row):
        if finger != "D":
            gates[f"G{finger}"].append(x + width / 2)
    for net, centres in gates.items():
        y = GATE_RAILS[net]
        for centre in centres:
            out.append(tcl.column(centre, y, tcl.gate_top(), y))
        out.append(tcl.rail(net, "metal2", min(centres), max(centres), y))

    # tap strip under the whole row, so that every diffusion is near a tap
    out.append(tcl.tap_strip(kind, xs[0], xs[-1] + width, STRIP_TOP))
    middle = STRIP_TOP - rules.TAP_WIDTH / 2
    first = xs[0] + width / 2
    out.append(tcl.mcon_pad(first, middle))
    out.append(tcl.label("B", "metal1", first, middle))

    # dummies: gate and both diffusions joined, and taken down to the strip
    for x, finger in zip(xs, row):
        if finger != "D":
            continue
        centre = x + width / 2
        left, right = tcl.left_pad(x), tcl.right_pad(x, l)
        out.append(tcl.rect("metal1", left[0], GATE_RAILS["GA"], right[1], tcl.gate_top()))
        out.append(tcl.rect("metal1", left[0], tcl.gate_top(), left[1], tcl.ROW_BOTTOM))
        out.append(tcl.rect("metal1", right[0], tcl.gate_top(), right[1], tcl.ROW_BOTTOM))
        out.append(tcl.rect("metal1", centre - half, middle, centre + half, GATE_RAILS["GA"]))
        if centre != first:
            out.append(tcl.mcon_pad(centre, middle))
    return "".join(out)
