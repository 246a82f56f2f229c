"""Two equal MIM capacitors split into square units in columns, with an optional metal5 shield."""

import math
import re

from .common import CellError, CellOutput, check_range
from . import rules, tcl

MODEL = "sky130_fd_pr__cap_mim_m3_1"
VALUE = (20, 400)             # fF on each side
ROWS = (1, 4)                 # units in each column
PATTERNS = {True: "ABBA", False: "AABB"}

# capacitance model of cap_mim_m3_1 in the kit's combined library
# (continuous/models_capacitors.spice): C = sw_cap_mim_ca (w + sw_cap_mim_dw) (l + sw_cap_mim_dw),
# with both parameters from continuous/parameters_cap_nom.spice
AREA_CAP = 2.0                # fF/um2, sw_cap_mim_ca
GROWTH = 0.15                 # um, sw_cap_mim_dw
PERIMETER_CAP = AREA_CAP * GROWTH        # fF/um of w + l
CORNER_CAP = AREA_CAP * GROWTH ** 2      # fF

# the Magic generator's unit for nx 1 ny 1, in um, centred on its bounding box
MIN_SIDE = 2.0                # wmin and lmin
BEYOND_X = 1.86               # metal3 past the capm, 0.2 on the left and 1.66 for the contact on the right
BEYOND_Y = 0.4                # metal3 past the capm, 0.2 above and below
CAPM_INSET = 0.2              # metal3 around the capm on the left
SPACING = 1.2                 # between units, as cap_draw spaces an array
VIA3_COLUMN = 0.52            # the bottom plate's via3 column with its metal4, inside the right edge
TOP_CONTACT = 0.33            # metal4 over the narrowest mimcc, centred on the capm

# B's near bars couple onto B's own plates, and Magic counts such fringes out to 8 um. At 2.4 um
# the two sides of the 50 fF pair differ by 0.04 fF, against 0.08 fF at the units' own 1.2 um.
BAR_GAP = 2.4                 # from the array to the near bars, and between the bars

# widths of the straps and bars
STRAPS = {"metal4": TOP_CONTACT, "metal3": VIA3_COLUMN}

# Magic extracts metal4 over metal3 as coupling even where the capm lies between them, so we ask
# the generator for its narrowest top contact (ccov 0) instead of one over the whole capm. At 50 fF
# this takes the wiring between each side's plates from 3.2 fF to 1.9 fF.
UNIT = """\
load {unit} -silent
sky130::{model}_draw [dict merge [sky130::{model}_defaults] {{w {side} l {side} nx 1 ny 1 ccov 0}}]
save {unit}
"""

PLACE = """\
load {top}_tree -silent
box values 0 0 0 0
getcell {unit} child 0 0 parent {x:.3f}um {y:.3f}um
"""

# The generator centres the unit on its bounding box, so a flip keeps it in place.
FLIP = "sideways\n"


def value(c_ff: float | str, limits: tuple = VALUE, what: str = "capacitance") -> int:
    """The capacitance of one side in whole fF, from a number or text such as 50f or 50, within limits."""
    if isinstance(c_ff, str):
        match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+))\s*[fF]?\s*", c_ff)
        if not match:
            raise CellError(f"capacitance {c_ff!r} is not a number of fF such as 50f")
        c_ff = float(match.group(1))
    if not float(c_ff).is_integer():
        raise CellError(f"capacitance {c_ff:g} fF is not a whole number of fF")
    check_range(what, c_ff, limits, " fF")
    return int(c_ff)


def unit_capacitance(side: float) -> float:
    """Capacitance of one square unit in fF, as the kit's model gives it."""
    return AREA_CAP * side * side + PERIMETER_CAP * 2 * side + CORNER_CAP


def units(c_ff: float) -> tuple[int, float]:
    """Rows in each column and the unit's side to 0.01 um: the most rows whose unit keeps the minimum side."""
    for rows in range(ROWS[1], ROWS[0] - 1, -1):
        share = c_ff / (2 * rows)
        side = round(math.sqrt(share / AREA_CAP) - GROWTH, 2)
        if side >= MIN_SIDE - 1e-9:
            return rows, side
    raise CellError(f"capacitance {c_ff:g} fF gives units under {MIN_SIDE:g} um")


def build(c_ff: float | str = 50, centroid: bool = True, shield: bool = True) -> CellOutput:
    c_ff = value(c_ff)
    rows, side = units(c_ff)
    order = PATTERNS[centroid]
    name = f"cappair_c{c_ff}f" + ("_cc" if centroid else "") + ("_sh" if shield else "")

    # top plate first, as Magic extracts the device
    ports = "TA BA TB BB" + (" VSS" if shield else "")
    lines = [f"* {name}: written by vitos.cells.cappair", f".subckt {name} {ports}"]
    counts = {"A": 0, "B": 0}
    for column in order:
        for _ in range(rows):
            counts[column] += 1
            lines.append(f"X{column}{counts[column]} T{column} B{column} {MODEL} w={side:.2f} l={side:.2f}")
    lines += [".ends", ""]

    # The right half is flipped, so that both sides see the same neighbours across every gap.
    pitch_x, pitch_y = side + BEYOND_X + SPACING, side + BEYOND_Y + SPACING
    xs = [index * pitch_x for index in range(len(order))]
    ys = [index * pitch_y for index in range(rows)]
    flips = [index >= len(order) // 2 for index in range(len(order))]
    unit = f"{name}_unit"
    script = tcl.HEADER + UNIT.format(unit=unit, model=MODEL, side=f"{side:.2f}")
    for x, flip in zip(xs, flips):
        for y in ys:
            script += PLACE.format(top=name, unit=unit, x=x, y=y) + (FLIP if flip else "")
    script += tcl.FLATTEN.format(top=name) + wiring(order, xs, ys, flips, side, shield)
    script += tcl.SAVE.format(top=name)
    return CellOutput(name, script, "\n".join(lines))


def wiring(order: str, xs: list[float], ys: list[float], flips: list[bool], side: float,
           shield: bool) -> str:
    """Each column's plates joined by straps that run on to four bars, two below the array and two above.

    Below, A's tops on metal4 lie beyond B's bottoms on metal3; above, A's bottoms on metal3 lie beyond
    B's tops on metal4. The near bars span only B's columns, so no strap passes under or over a bar
    of another net.
    """
    half_x, half_y = (side + BEYOND_X) / 2, (side + BEYOND_Y) / 2
    capm_centre = -half_x + CAPM_INSET + side / 2
    via3_centre = half_x - VIA3_COLUMN / 2
    metal3, metal4 = STRAPS["metal3"], STRAPS["metal4"]

    # bars, as their lower edges
    low, high = ys[0] - half_y, ys[-1] + half_y
    near_low = low - BAR_GAP - metal3
    near_high = high + BAR_GAP
    bars = {
        "TA": ("metal4", near_low - BAR_GAP - metal4),
        "BA": ("metal3", near_high + metal4 + BAR_GAP),
        "TB": ("metal4", near_high),
        "BB": ("metal3", near_low),
    }

    # straps over each column's capm centres for the tops, along its via3 column for the bottoms
    centres = {net: [] for net in bars}
    for x, column, flip in zip(xs, order, flips):
        sign = -1 if flip else 1
        centres[f"T{column}"].append(x + sign * capm_centre)
        centres[f"B{column}"].append(x + sign * via3_centre)

    out = []
    for net in ("TA", "BA", "TB", "BB"):
        layer, bar = bars[net]
        half = STRAPS[layer] / 2
        for centre in centres[net]:
            out.append(tcl.rect(layer, centre - half, min(bar, ys[0]), centre + half,
                                max(bar + 2 * half, ys[-1])))
        first, last = min(centres[net]), max(centres[net])
        out.append(tcl.rect(layer, first - half, bar, last + half, bar + 2 * half))
        out.append(tcl.label(net, layer, first, bar + half))

    # one plane over the array and its bars
    if shield:
        left = xs[0] - half_x - rules.SHIELD_MARGIN
        right = xs[-1] + half_x + rules.SHIELD_MARGIN
        bottom = bars["TA"][1] - rules.SHIELD_MARGIN
        top = bars["BA"][1] + metal3 + rules.SHIELD_MARGIN
        out.append(tcl.rect("metal5", left, bottom, right, top))
        out.append(tcl.label("VSS", "metal5", (left + right) / 2, (bottom + top) / 2))
    return "".join(out)
