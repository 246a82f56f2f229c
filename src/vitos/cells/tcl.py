"""Magic Tcl pieces shared by the generators."""

HEADER = """\
tech unlock *
snap internal
"""

DEVICE = """\
load {unit} -silent
sky130::{model}_draw [dict merge [sky130::{model}_defaults] {{w {w} l {l} nf 1 guard 0 {extra}}}]
save {unit}
load {top}_tree -silent
box values 0 0 0 0
box position {x}um {y}um
getcell {unit}
"""

FLATTEN = """\
load {top}_tree -silent
select top cell
flatten -dotoplabels {top}
load {top} -silent
"""

SAVE = """\
{wiring}select top cell
save {top}
gds write {top}.gds
quit -noprompt
"""


def device(top: str, model: str, w: float, l: float, x_um: float, y_um: float = 0.0,
           extra: str = "") -> str:
    """One device placed in the tree cell; the footer flattens it into the top cell."""
    unit = f"{top}_unit_{round(x_um * 1000)}_{round(y_um * 1000)}"
    return DEVICE.format(top=top, unit=unit, model=model, w=f"{w:.3f}", l=f"{l:.3f}",
                         x=f"{x_um:.3f}", y=f"{y_um:.3f}", extra=extra)


def rect(layer: str, x1: float, y1: float, x2: float, y2: float) -> str:
    return f"box {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um\npaint {layer}\n"


def label(name: str, layer: str, x: float, y: float) -> str:
    return (f"box {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um\n"
            f"label {name} FreeSans 0.1um 0 0 0 c {layer}\n"
            f"port make\n")


FOOTER = FLATTEN + SAVE


def unit_width(l: float) -> float:
    """Width of one finger as the kit generator draws it (nf 1, guard 0)."""
    return l + 0.58


def left_pad(x: float) -> tuple[float, float]:
    """Metal1 contact pad on the left diffusion of a finger placed at x."""
    return x + 0.03, x + 0.26


def right_pad(x: float, l: float) -> tuple[float, float]:
    return x + unit_width(l) - 0.26, x + unit_width(l) - 0.03


def finger_pitch(l: float) -> float:
    """Centre-to-centre spacing of one-finger devices drawn side by side."""
    return round(l + 1.5, 3)
