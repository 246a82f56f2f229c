"""Sampling switch with a half-size dummy on the held node."""

from .common import CellError, CellOutput, check_size, check_type, device_model, number
from . import tcl

LENGTH = 0.15
PORTS = "IN HOLD CLK CLK_B B"


def build(w: float = 0.42, half_dummy: bool = False, kind: str = "n") -> CellOutput:
    check_type(kind)
    check_size(w, LENGTH)
    name = f"switch_{kind}_w{number(w)}" + ("_hd" if half_dummy else "")
    model = device_model(kind)

    lines = [
        f"* {name}: written by vitos.cells.switch",
        f".subckt {name} {PORTS}",
        f"XS1 IN CLK HOLD B {model} w={w} l={LENGTH}",
        f"XS2 IN CLK HOLD B {model} w={w} l={LENGTH}",
    ]
    if half_dummy:
        lines.append(f"XD1 HOLD CLK_B HOLD B {model} w={w} l={LENGTH}")
    lines += [".ends", ""]

    script = [tcl.HEADER]
    pitch = tcl.finger_pitch(LENGTH)
    fingers = ["S1", "S2"] + (["D1"] if half_dummy else [])
    for index, finger in enumerate(fingers):
        script.append(tcl.device(name, model, w, LENGTH, index * pitch, extra="topc 0"))
    script.append(tcl.FOOTER.format(top=name, wiring=wiring(w, pitch, half_dummy)))
    return CellOutput(name, "".join(script), "\n".join(lines))


def wiring(w: float, pitch: float, half_dummy: bool) -> str:
    """Straps for S1 (IN to HOLD), S2 (HOLD to IN) and the dummy (HOLD on both sides)."""
    width = tcl.unit_width(LENGTH)
    pad_bottom, pad_top = 0.44, 0.44 + w
    middle = (pad_bottom + pad_top) / 2

    left = tcl.left_pad

    def right(x):
        return tcl.right_pad(x, LENGTH)

    def gate(x):
        return x + width / 2 - 0.145, x + width / 2 + 0.145

    xs = [0.0, pitch] + ([2 * pitch] if half_dummy else [])
    hold_pads = [right(xs[0]), left(xs[1])] + ([left(xs[2]), right(xs[2])] if half_dummy else [])
    in_pads = [left(xs[0]), right(xs[1])]
    out = []

    # HOLD rail on metal1 above the devices
    rail = pad_top + 0.6
    for x1, x2 in hold_pads:
        out.append(tcl.rect("metal1", x1, pad_bottom, x2, rail + 0.26))
    out.append(tcl.rect("metal1", hold_pads[0][0], rail, hold_pads[-1][1], rail + 0.26))
    out.append(tcl.label("HOLD", "metal1", hold_pads[0][0] + 0.1, rail + 0.13))

    # IN on metal2 across the row
    for x1, x2 in in_pads:
        centre = (x1 + x2) / 2
        out.append(tcl.rect("via1", centre - 0.13, middle - 0.16, centre + 0.13, middle + 0.16))
    out.append(tcl.rect("metal2", in_pads[0][0] - 0.015, middle - 0.16, in_pads[1][1] + 0.015, middle + 0.16))
    out.append(tcl.label("IN", "metal2", in_pads[0][0] + 0.1, middle))

    # gate rails on metal1 below the devices
    low = -0.65
    for x in xs:
        g1, g2 = gate(x)
        out.append(tcl.rect("metal1", g1, low, g2, 0.28))
    out.append(tcl.rect("metal1", gate(xs[0])[0], low, gate(xs[1])[1], low + 0.26))
    out.append(tcl.label("CLK", "metal1", gate(xs[0])[0] + 0.1, low + 0.13))
    if half_dummy:
        out.append(tcl.label("CLK_B", "metal1", sum(gate(xs[2])) / 2, low + 0.13))

    # substrate tap beside the row
    tap = xs[-1] + width + 0.4
    out.append(tcl.rect("psd", tap, pad_bottom, tap + 0.41, pad_top))
    out.append(tcl.rect("psc", tap + 0.12, middle - 0.085, tap + 0.29, middle + 0.085))
    out.append(tcl.rect("li", tap + 0.12, middle - 0.165, tap + 0.29, middle + 0.165))
    out.append(tcl.label("B", "li", tap + 0.205, middle))
    return "".join(out)
