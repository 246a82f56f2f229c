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
        script.append(tcl.device(name, model, w, l, index * pitch))
    script.append(tcl.FOOTER.format(top=name, wiring=""))
    return CellOutput(name, "".join(script), "\n".join(lines))
