"""Magic Tcl pieces shared by the generators."""

HEADER = """\
tech unlock *
snap internal
"""

DEVICE = """\
load {unit} -silent
sky130::{model}_draw [dict merge [sky130::{model}_defaults] {{w {w} l {l} nf 1 guard 0}}]
save {unit}
load {top}_tree -silent
box values 0 0 0 0
box position {x}um {y}um
getcell {unit}
"""

FOOTER = """\
load {top}_tree -silent
select top cell
flatten {top}
load {top} -silent
select top cell
save {top}
gds write {top}.gds
quit -noprompt
"""


def device(top: str, model: str, w: float, l: float, x_um: float, y_um: float = 0.0) -> str:
    """One device placed in the tree cell; the footer flattens it into the top cell."""
    unit = f"{top}_unit_{round(x_um * 1000)}_{round(y_um * 1000)}"
    return DEVICE.format(top=top, unit=unit, model=model, w=f"{w:.3f}", l=f"{l:.3f}",
                         x=f"{x_um:.3f}", y=f"{y_um:.3f}")


def finger_pitch(l: float) -> float:
    """Centre-to-centre spacing of one-finger devices drawn side by side."""
    return round(l + 1.5, 3)
