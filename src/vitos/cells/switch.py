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
        script.append(tcl.device(name, model, w, LENGTH, index * pitch))
    script.append(tcl.FOOTER.format(top=name))
    return CellOutput(name, "".join(script), "\n".join(lines))
