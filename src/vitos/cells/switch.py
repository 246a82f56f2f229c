"""Sampling switch with a half-size dummy on the held node."""

from .common import CellOutput, check_size, check_type, number
from . import rules, tcl

LENGTH = 0.15
PORTS = "IN HOLD CLK B"
PORTS_WITH_DUMMY = "IN HOLD CLK CLK_B B"

# metal2 rails below the row, as their bottom edges
CLOCK_RAIL = -0.6
CLOCK_B_PAD = CLOCK_RAIL - rules.VIA1_LONG_SIDE - 2 * rules.MET2_SPACING
STRIP_TOP = CLOCK_B_PAD - 0.3
HOLD_RAIL_GAP = 0.35


def build(w: float = 0.42, half_dummy: bool = False, kind: str = "n") -> CellOutput:
    check_type(kind)
    check_size(w)
    name = f"switch_{kind}_w{number(w)}" + ("_hd" if half_dummy else "")
    model = tcl.model(kind)

    lines = [
        f"* {name}: written by vitos.cells.switch",
        f".subckt {name} {PORTS_WITH_DUMMY if half_dummy else PORTS}",
        f"XS1 IN CLK HOLD B {model} w={w} l={LENGTH}",
        f"XS2 IN CLK HOLD B {model} w={w} l={LENGTH}",
    ]
    if half_dummy:
        lines.append(f"XD1 HOLD CLK_B HOLD B {model} w={w} l={LENGTH}")
    lines += [".ends", ""]

    # The dummy sits between the two switch fingers, so the cell is mirror
    # symmetric and CLK and CLK_B see the same wiring around HOLD.
    pitch = tcl.finger_pitch(LENGTH)
    xs = [index * pitch for index in range(3 if half_dummy else 2)]
    script = tcl.HEADER + tcl.devices(name, kind, w, LENGTH, xs)
    script += tcl.footer(name, wiring(xs, w, half_dummy, kind), kind)
    return CellOutput(name, script, "\n".join(lines))


def wiring(xs: list[float], w: float, half_dummy: bool, kind: str) -> str:
    """HOLD on metal1 above the row, IN on metal2 across it, the clocks on metal2 below."""
    width = tcl.unit_width(LENGTH)
    top = tcl.ROW_BOTTOM + w
    middle = tcl.ROW_BOTTOM + w / 2
    half = rules.VIA1_SIDE / 2
    first, last = xs[0], xs[-1]
    out = []

    def centre(pad):
        return (pad[0] + pad[1]) / 2

    # HOLD: the inner diffusions, up to one metal1 rail
    hold = [tcl.right_pad(first, LENGTH), tcl.left_pad(last)]
    if half_dummy:
        hold[1:1] = [tcl.left_pad(xs[1]), tcl.right_pad(xs[1], LENGTH)]
    rail = top + HOLD_RAIL_GAP
    for x1, x2 in hold:
        out.append(tcl.rect("metal1", x1, tcl.ROW_BOTTOM, x2, rail + rules.VIA1_SIDE))
    out.append(tcl.rect("metal1", hold[0][0], rail, hold[-1][1], rail + rules.VIA1_SIDE))
    out.append(tcl.label("HOLD", "metal1", centre(hold[0]), rail + rules.VIA1_SIDE / 2))

    # IN: the outer diffusions, joined on metal2 across the row
    inputs = [centre(tcl.left_pad(first)), centre(tcl.right_pad(last, LENGTH))]
    low = middle - rules.VIA1_LONG_SIDE / 2
    for x in inputs:
        out.append(tcl.via1(x, low))
    out.append(tcl.rect("metal2", inputs[0] - half, low, inputs[1] + half, low + rules.VIA1_LONG_SIDE))
    out.append(tcl.label("IN", "metal2", inputs[0], middle))

    # CLK on the outer gates, CLK_B on the dummy's between them
    clocks = [first + width / 2, last + width / 2]
    for x in clocks:
        out.append(tcl.column(x, CLOCK_RAIL, tcl.gate_top(), CLOCK_RAIL))
    out.append(tcl.rail("CLK", "metal2", clocks[0], clocks[1], CLOCK_RAIL))
    if half_dummy:
        x = xs[1] + width / 2
        out.append(tcl.column(x, CLOCK_B_PAD, tcl.gate_top(), CLOCK_B_PAD))
        out.append(tcl.rail("CLK_B", "metal2", x, x, CLOCK_B_PAD))

    # tap strip under the row, tied out at its left end
    out.append(tcl.tap_strip(kind, first, last + width, STRIP_TOP))
    strip = STRIP_TOP - rules.TAP_WIDTH / 2
    out.append(tcl.mcon_pad(clocks[0], strip))
    out.append(tcl.label("B", "metal1", clocks[0], strip))
    return "".join(out)
