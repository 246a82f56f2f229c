"""Differential pair, one device instance per finger."""

from .common import CellError, CellOutput, check_size, check_type, device_model, number
from . import tcl

PATTERNS = {"ABBA": "AB", "ABAB": "AB"}
PORTS = "DA DB GA GB S B"


def finger_order(pattern: str, fingers: int) -> str:
    """Expand a pattern such as ABBA to the requested finger count."""
    if pattern not in PATTERNS:
        raise CellError(f"unknown pattern '{pattern}' (use one of {', '.join(PATTERNS)})")
    if fingers < len(pattern) or fingers % len(pattern):
        raise CellError(f"{fingers} fingers can't follow pattern {pattern} (use a multiple of {len(pattern)})")
    return pattern * (fingers // len(pattern))


def build(w: float = 1.0, l: float = 0.5, fingers: int = 4, pattern: str = "ABBA",
          dummies: int = 1, kind: str = "n") -> CellOutput:
    check_type(kind)
    check_size(w, l)
    if dummies < 0:
        raise CellError(f"dummy count {dummies} is negative")
    order = finger_order(pattern, fingers)
    name = f"diffpair_{kind}_w{number(w)}_l{number(l)}_f{fingers}_{pattern.lower()}_d{dummies}"
    model = device_model(kind)

    # dummies sit on the rail of the bulk, all four terminals
    row = ["D"] * dummies + list(order) + ["D"] * dummies
    lines = [f"* {name}: written by vitos.cells.diffpair", f".subckt {name} {PORTS}"]
    counts = {"A": 0, "B": 0, "D": 0}
    names = []
    for finger in row:
        counts[finger] += 1
        instance = f"X{finger}{counts[finger]}"
        names.append(instance[1:])
        if finger == "D":
            lines.append(f"{instance} B B B B {model} w={w} l={l}")
        else:
            lines.append(f"{instance} D{finger} G{finger} S B {model} w={w} l={l}")
    lines += [".ends", ""]

    script = [tcl.HEADER]
    pitch = tcl.finger_pitch(l)
    for index, instance in enumerate(names):
        script.append(tcl.device(name, model, w, l, index * pitch, extra="topc 0"))
    script.append(tcl.FOOTER.format(top=name, wiring=wiring(row, w, l, pitch, kind)))
    return CellOutput(name, "".join(script), "\n".join(lines))


def wiring(row: list[str], w: float, l: float, pitch: float, kind: str) -> str:
    """Sources and drains go up on metal1 to three metal2 rails, gates down to two more."""
    width = tcl.unit_width(l)
    pad_top = 0.44 + w
    half_gate = max(0.145, l / 2 - 0.02)
    xs = [index * pitch for index in range(len(row))]
    out = []

    def via_stack(centre, bottom, y):
        out.append(tcl.rect("metal1", centre - 0.13, bottom, centre + 0.13, y + 0.32))
        out.append(tcl.rect("via1", centre - 0.13, y, centre + 0.13, y + 0.32))

    def rail(net, centres, y):
        out.append(tcl.rect("metal2", min(centres) - 0.13, y, max(centres) + 0.13, y + 0.32))
        out.append(tcl.label(net, "metal2", min(centres), y + 0.16))

    # sources and drains above the row
    heights = {"S": pad_top + 0.35, "DA": pad_top + 0.95, "DB": pad_top + 1.55}
    taps = {"S": [], "DA": [], "DB": []}
    for x, finger in zip(xs, row):
        if finger == "D":
            continue
        taps["S"].append(sum(tcl.left_pad(x)) / 2)
        taps[f"D{finger}"].append(sum(tcl.right_pad(x, l)) / 2)
    for net, centres in taps.items():
        for centre in centres:
            via_stack(centre, 0.44, heights[net])
        rail(net, centres, heights[net])

    # gates below the row
    depths = {"GA": -0.6, "GB": -1.2}
    gates = {"GA": [], "GB": []}
    for x, finger in zip(xs, row):
        if finger != "D":
            gates[f"G{finger}"].append(x + width / 2)
    for net, centres in gates.items():
        for centre in centres:
            half = max(half_gate, 0.13)
            out.append(tcl.rect("metal1", centre - half, depths[net], centre + half, 0.28))
            out.append(tcl.rect("via1", centre - 0.13, depths[net], centre + 0.13, depths[net] + 0.32))
        rail(net, centres, depths[net])

    # dummies: every terminal on the bulk, joined by a metal2 rail
    bulk_rail = -1.8
    dummies = [x for x, finger in zip(xs, row) if finger == "D"]
    for x in dummies:
        out.append(tcl.rect("metal1", x + 0.015, -0.35, x + width - 0.015, 0.28))
        out.append(tcl.rect("metal1", x + 0.015, 0.28, x + 0.275, 0.44))
        out.append(tcl.rect("metal1", x + width - 0.275, 0.28, x + width - 0.015, 0.44))
        centre = x + width / 2
        out.append(tcl.rect("metal1", centre - 0.13, bulk_rail, centre + 0.13, -0.35))
        out.append(tcl.rect("via1", centre - 0.13, bulk_rail, centre + 0.13, bulk_rail + 0.32))
    if len(dummies) > 1:
        out.append(tcl.rect("metal2", dummies[0] + width / 2 - 0.13, bulk_rail,
                            dummies[-1] + width / 2 + 0.13, bulk_rail + 0.32))

    # substrate or well tap left of the row, joined to the first dummy
    diff, contact = ("psd", "psc") if kind == "n" else ("nsd", "nsc")
    tap = -0.81
    middle = 0.44 + w / 2
    out.append(tcl.rect(diff, tap, 0.44, tap + 0.41, pad_top))
    out.append(tcl.rect(contact, tap + 0.12, middle - 0.085, tap + 0.29, middle + 0.085))
    out.append(tcl.rect("li", tap + 0.12, middle - 0.165, tap + 0.29, middle + 0.165))
    out.append(tcl.rect("mcon", tap + 0.09, middle - 0.115, tap + 0.32, middle + 0.115))
    out.append(tcl.rect("metal1", tap + 0.075, -0.35, tap + 0.335, middle + 0.145))
    if dummies:
        out.append(tcl.rect("metal1", tap + 0.075, -0.35, dummies[0] + 0.275, -0.09))
    out.append(tcl.label("B", "metal1", tap + 0.205, 0.0))
    if kind == "p":
        out.append(tcl.rect("nwell", tap - 0.2, -0.2, xs[-1] + width + 0.2, pad_top + 0.2))
    return "".join(out)
