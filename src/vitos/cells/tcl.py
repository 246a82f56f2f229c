"""Magic Tcl pieces shared by the generators."""

from . import rules

HEADER = """\
tech unlock *
snap internal
"""

# The kit generator centres a device on its own origin, and a pfet's n-well
# widens its box, so every unit is placed by the lower-left of its diffusion.
UNIT = """\
load {unit} -silent
sky130::{model}_draw [dict merge [sky130::{model}_defaults] {{w {w} l {l} nf 1 guard 0 topc 0}}]
select top cell
select area {diffusion}
set diffusion [select bbox]
save {unit}
"""

PLACE = """\
load {top}_tree -silent
box values 0 0 0 0
getcell {unit} child [lindex $diffusion 0] [lindex $diffusion 1] parent {x}um {y}um
"""

FLATTEN = """\
load {top}_tree -silent
select top cell
flatten -dotoplabels {top}
load {top} -silent
"""

# One n-well over the whole cell, grown so that it encloses every p-diffusion and n-tap.
WELL = """\
select top cell
box grow c {margin}um
paint nwell
"""

SAVE = """\
select top cell
save {top}
gds write {top}.gds
quit -noprompt
"""

# the kit generator's unit, read from its output for nf 1, guard 0, topc 0 (nfet and pfet)
DIFF_BEYOND_GATE = 0.29       # diffusion on each side of the gate
PAD_INSET = 0.03              # source and drain metal1 column, from the diffusion edge
PAD_WIDTH = 0.23
GATE_PAD_GAP = 0.16           # from the diffusion to the top of the gate contact's metal1

ROW_BOTTOM = 0.44             # every unit's diffusion starts here
ROW_GAP = 0.92                # between the diffusions of neighbouring units


def model(kind: str) -> str:
    return f"sky130_fd_pr__{kind}fet_01v8"


def devices(top: str, kind: str, w: float, l: float, xs: list[float]) -> str:
    """One unit drawn once and placed with its diffusion's lower-left at each x."""
    unit = f"{top}_unit"
    script = UNIT.format(unit=unit, model=model(kind), w=f"{w:.3f}", l=f"{l:.3f}",
                         diffusion=f"{kind}diff")
    for x in xs:
        script += PLACE.format(top=top, unit=unit, x=f"{x:.3f}", y=f"{ROW_BOTTOM:.3f}")
    return script


def footer(top: str, wiring: str, kind: str, outside: str = "") -> str:
    """Flatten, wire, paint a p cell's well, then draw what goes outside the well, and save."""
    well = WELL.format(margin=f"{rules.NWELL_MARGIN:.3f}") if kind == "p" else ""
    return FLATTEN.format(top=top) + wiring + well + outside + SAVE.format(top=top)


def rect(layer: str, x1: float, y1: float, x2: float, y2: float) -> str:
    return f"box {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um\npaint {layer}\n"


def label(name: str, layer: str, x: float, y: float) -> str:
    return (f"box {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um\n"
            f"label {name} FreeSans 0.1um 0 0 0 c {layer}\n"
            f"port make\n")


def unit_width(l: float) -> float:
    return l + 2 * DIFF_BEYOND_GATE


def finger_pitch(l: float) -> float:
    """Centre-to-centre spacing of one-finger devices drawn side by side."""
    return round(unit_width(l) + ROW_GAP, 3)


def left_pad(x: float) -> tuple[float, float]:
    """Metal1 column on the left diffusion of a unit placed at x."""
    return x + PAD_INSET, x + PAD_INSET + PAD_WIDTH


def right_pad(x: float, l: float) -> tuple[float, float]:
    right = x + unit_width(l)
    return right - PAD_INSET - PAD_WIDTH, right - PAD_INSET


def gate_top() -> float:
    return ROW_BOTTOM - GATE_PAD_GAP


def via1(centre: float, y: float) -> str:
    """Via1 with its long side upright, from y."""
    half = rules.VIA1_SIDE / 2
    return rect("via1", centre - half, y, centre + half, y + rules.VIA1_LONG_SIDE)


def column(centre: float, low: float, high: float, via: float) -> str:
    """Metal1 column from low to high with an upright via1 to metal2 starting at via."""
    half = rules.VIA1_SIDE / 2
    return rect("metal1", centre - half, low, centre + half, high) + via1(centre, via)


def rail(net: str, layer: str, x1: float, x2: float, y: float) -> str:
    """Horizontal rail as tall as an upright via1, labelled at its left end."""
    half = rules.VIA1_SIDE / 2
    return (rect(layer, x1 - half, y, x2 + half, y + rules.VIA1_LONG_SIDE)
            + label(net, layer, x1, y + rules.VIA1_LONG_SIDE / 2))


def tap_strip(kind: str, x1: float, x2: float, top: float) -> str:
    """Tap diffusion from x1 to x2 whose top edge is at top, with its licon and li along it.

    An n pair sits in the substrate, so its strip is a p tap; a p pair's is an n tap in its well.
    """
    diffusion, contact = ("psd", "psc") if kind == "n" else ("nsd", "nsc")
    bottom = top - rules.TAP_WIDTH
    middle = top - rules.TAP_WIDTH / 2
    half = rules.LICON / 2
    inset = rules.TAP_ENCLOSURE
    li_inset = inset - rules.LI_END_ENCLOSURE
    return (rect(diffusion, x1, bottom, x2, top)
            + rect(contact, x1 + inset, middle - half, x2 - inset, middle + half)
            + rect("li", x1 + li_inset, middle - half, x2 - li_inset, middle + half))


def mcon_pad(centre: float, middle: float) -> str:
    """Mcon on li at (centre, middle) with a square metal1 pad that meets met1.6."""
    cut = rules.MCON / 2
    side = rules.MCON_PAD_LONG / 2
    return (rect("mcon", centre - cut, middle - cut, centre + cut, middle + cut)
            + rect("metal1", centre - side, middle - side, centre + side, middle + side))
