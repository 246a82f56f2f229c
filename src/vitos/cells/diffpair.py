"""Differential pair, one device instance per finger."""

from .common import CellError, CellOutput, check_range, check_size, check_type, number
from . import row, tcl

# each pattern with the group of fingers that it repeats
PATTERNS = {"ABBA": "ABBA", "ABAB": "AB"}
PORTS = "DA DB GA GB S B"
FINGERS = (2, 16)
DUMMIES = (0, 2)

NETS = {"A": ("S", "DA", "GA"), "B": ("S", "DB", "GB")}
ABOVE = ("S", "DA", "DB")
BELOW = ("GA", "GB")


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

    units = row.DUMMY * dummies + order + row.DUMMY * dummies
    lines = [f"* {name}: written by vitos.cells.diffpair", f".subckt {name} {PORTS}"]
    lines += row.instances(units, model, w, l, {"A": "DA GA S B", "B": "DB GB S B"})
    lines += [".ends", ""]

    xs = row.positions(len(units), l)
    script = tcl.HEADER + tcl.devices(name, kind, w, l, xs)
    script += tcl.footer(name, row.wiring(units, NETS, ABOVE, BELOW, xs, w, l, kind), kind)
    return CellOutput(name, script, "\n".join(lines))

