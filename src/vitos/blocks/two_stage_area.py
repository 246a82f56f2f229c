"""Area of the two-stage comparator before layout, row by row, from the one-stage floorplan's rules."""

import dataclasses
import sys

from .. import gds
from ..cells import cappair, switch
from ..cells.common import CellError, check_range
from ..cells.rules import NWELL_MARGIN, SHIELD_MARGIN
from . import draw, oos_layout, two_stage
from .draw import Island

# across a row, as oos_layout.floorplan builds one
RING = oos_layout.RING_GAP + draw.TAP
WELLS_APART = 2 * NWELL_MARGIN + oos_layout.WELL_SPACING
EDGE = NWELL_MARGIN
RAIL_EDGE = oos_layout.CLEAR_RAIL - oos_layout.RAIL_X + oos_layout.RAIL / 2

# Gaps between the rows of the one-stage block as built (oos_layout.layout(6, 25, 50)), with the
# track levels planned in each. The tracks run over the rows on both sides, so a gap is far less than
# its levels times the pitch, and a channel that gains a level gains one pitch.
CHANNELS = {
    "bottom": (2, 0.18, "one-stage channel 0"),
    "sources": (6, 0.465, "one-stage channel 1"),
    "gates": (6, 1.1, "one-stage channel 2"),
    "latch": (4, 0.2, "one-stage channel 3"),
    "top": (7, 2.42, "one-stage channel 4"),
}

# storage pair about the axis, as oos_layout.layout places C1 and C2
INNER = max(oos_layout.PAD_PITCH / 2 + oos_layout.PAD / 2,
            oos_layout.TWIST[1] + oos_layout.PAD / 2) + oos_layout.CAPM_TO_METAL3
REACH = oos_layout.CAPM_TO_METAL3 + draw.MET3 / 2 + 0.01
# Room from the cell edge to a storage capacitor's riser keep-out. The one-stage floorplan places
# its risers with 1.185 um there at 39 fF and finds no room for A's at 40 fF, with 1.135 um.
RISER_BAND = 1.185


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    content: str
    width_um: float               # what the row's own content needs across
    height_um: float
    area_um2: float               # its strip of the cell, at the widest row's width
    basis: str


# Fingers share their diffusions as in the block's islands, which is tighter than the
# primitive cells' spacing of separate kit devices (tcl.finger_pitch).
def island(w: float, lengths: list, direct: bool = False) -> Island:
    return Island("n", w, lengths[0], [""] * (len(lengths) + 1), [""] * len(lengths),
                  lengths=tuple(lengths), direct=direct)


def pair(size: tuple) -> list:
    """A pair with a dummy at each end in islands of two gates, as the one-stage pair and loads are drawn."""
    w, l, fingers = size
    return [island(w, [l, l], direct=True) for _ in range(fingers // 2 + 1)]


def span(islands: list) -> float:
    return sum(item.width for item in islands) + oos_layout.GAP * (len(islands) - 1)


def group_height(islands: list, ring: bool) -> float:
    tallest = max(item.w + item.sd_side for item in islands)
    return tallest + oos_layout.PAD_ROW + (oos_layout.RING_GAP_Y + draw.TAP) * (2 if ring else 1)


def pmos_row(units: int, gate: float, inputs: tuple, unit: tuple = two_stage.TAIL_UNIT) -> tuple[float, float, str]:
    tail = [island(unit[0], [unit[1]] * units, direct=True), island(gate, [switch.LENGTH] * 2)]
    pair_islands = pair(inputs)
    width = EDGE + span(tail) + 2 * RING + WELLS_APART + span(pair_islands) + 2 * RING + EDGE
    height = max(group_height(tail, True), group_height(pair_islands, True))
    return width, height, f"tail and gate switch {span(tail):.2f} in a VDD ring, pair {span(pair_islands):.2f}"


def loads_row(diode: tuple, cross: tuple | None, left: Island, right: Island) -> tuple[float, float, str]:
    loads = pair(diode) + (pair(cross) if cross else [])
    width = (EDGE + oos_layout.CLEAR_RAIL + left.width + oos_layout.INPUT_GAP + 2 * RING + span(loads)
             + oos_layout.INPUT_GAP + right.width + RAIL_EDGE)
    height = max(group_height(loads, True), group_height([left], False), group_height([right], False))
    return width, height, f"loads {span(loads):.2f} in a VSS ring"


def strip_row(islands: list) -> tuple[float, float]:
    width = EDGE + oos_layout.CLEAR_RAIL + span(islands) + RAIL_EDGE
    return width, group_height(islands, False)


def latch_rows(sizes: two_stage.Sizes) -> tuple[tuple, tuple]:
    """Both latch rows as the one-stage ones, mirrored about the tail switch and about S5 and S6."""
    pair_w, pair_l, pair_fingers = sizes.latch_pair
    cross_w, cross_l, cross_fingers = sizes.latch_cross_n
    p_w, p_l, p_fingers = sizes.latch_cross_p
    short = switch.LENGTH

    # N3 shares the latch pair's island, which has one width
    shared = island(max(pair_w, cross_w), [cross_l] * cross_fingers + [pair_l] * (pair_fingers // 2))
    side = [island(sizes.inverter[0], [short]), island(pair_w, [pair_l]), shared]
    lower = side + [island(sizes.latch_tail, [short] * 4)] + side[::-1]
    side = [island(sizes.inverter[1], [short]), island(sizes.latch_reset, [short] * 4),
            island(p_w, [p_l] * (p_fingers // 2 + 1))]
    upper = side + [island(sizes.switch_p, [short] * 6)] + side[::-1]
    return strip_row(lower), strip_row(upper)


def channel(kind: str, levels: int = 0, nets: str = "") -> tuple[float, str]:
    measured, gap, source = CHANNELS[kind]
    basis = f"{source}, {measured} levels in {gap:g} um"
    if levels:
        basis += f", {levels} more at {draw.TRACK_PITCH} um ({nets})"
    return gap + levels * draw.TRACK_PITCH, basis


def check(sizes: two_stage.Sizes, ibias: float, cos: int) -> None:
    if sizes.stages not in (1, 2):
        raise CellError(f"stages is 1 or 2, not {sizes.stages!r}")
    for what, size in (("latch_cross_n", sizes.latch_cross_n), ("latch_cross_p", sizes.latch_cross_p)):
        if size[2] < 1:
            raise CellError(f"{what} has {size[2]} fingers")
    if sizes.storage2 is not None:
        check_range("storage capacitance", sizes.storage2, two_stage.COS, " fF")
    # the schematic refuses the sizes and values that it cannot build
    two_stage.build(ibias, cos, sizes)


def estimate(sizes: two_stage.Sizes = two_stage.Sizes(), ibias: float = two_stage.DEFAULT[0],
             cos: int = two_stage.DEFAULT[1]) -> list[Row]:
    check(sizes, ibias, cos)
    ibias = two_stage.current(ibias)
    cos = cappair.value(cos)
    stages = sizes.stages
    if stages == 2:
        first, second = two_stage.split(ibias, sizes.ratio2)
    else:
        first, second = round(ibias / two_stage.UNIT_CURRENT), 0
    clamp = island(sizes.switch_n, [switch.LENGTH] * 3)

    # rows and channels, bottom to top, as (name, content, width, height, basis)
    stack = []
    gap, basis = channel("bottom", 1, "BIAS_EN_B")
    stack.append(("bottom channel", "gates of A1 and its tail", None, gap, basis))
    width, height, text = pmos_row(first, sizes.bias_gate, sizes.pair1, sizes.tail_unit)
    stack.append(("A1 tail and pair", f"{first} tail units; {text}", width, height,
                  "one-stage row 1, ring rows w + 1.76 um high"))
    gap, basis = channel("sources")
    stack.append(("A1 channel", "sources and drains of A1 and S0 to S2", None, gap, basis))
    # the equalizer's two gates join the switches on the right of each loads row
    equalizer = 2 if sizes.equalizer else 0
    select_and_equalizer = island(sizes.switch_n, [switch.LENGTH] * (4 + equalizer))
    width, height, text = loads_row(sizes.diode1, sizes.cross1, clamp, select_and_equalizer)
    stack.append(("A1 loads", f"S0, A1 loads, S1, S2 and E1; {text}", width, height, "one-stage row 2"))
    if stages == 2:
        gap, basis = channel("gates")
        stack.append(("A1 to A2 channel", "gates of A1 loads and of A2", None, gap,
                      basis + ", A2's gates in place of the latch's"))
        width, height, text = pmos_row(second, sizes.bias_gate, sizes.pair2, sizes.tail_unit)
        stack.append(("A2 tail and pair", f"{second} tail units; {text}", width, height, "one-stage row 1"))
        gap, basis = channel("sources")
        stack.append(("A2 channel", "sources and drains of A2, S3 and S4", None, gap,
                      basis + ", P2 and N2 in place of PO and NO"))
        clamp_and_equalizer = island(sizes.switch_n, [switch.LENGTH] * (3 + equalizer))
        width, height, text = loads_row(sizes.diode2, sizes.cross2, clamp, clamp_and_equalizer)
        stack.append(("A2 loads", f"S3, A2 loads, S4 and E2; {text}", width, height, "one-stage row 2"))
    gap, basis = channel("gates")
    if stages == 2:
        basis += ", P2, N2, AZ1, LP and LN in place of PO, NO, CLAMP, X and Y"
    stack.append(("latch input channel", "gates of the loads, the switches and the latch", None, gap, basis))
    (lower_width, lower_height), (upper_width, upper_height) = latch_rows(sizes)
    stack.append(("latch NMOS", "inverters, dummies, latch pair with N3 and N4, tail switch",
                  lower_width, lower_height, "one-stage row 3, strip rows w + 1.4 um high"))
    gap, basis = channel("latch")
    stack.append(("latch channel", "sources and drains of both latch rows", None, gap, basis))
    stack.append(("latch PMOS", "inverters, precharge, cross-coupled PMOS, S5 and S6",
                  upper_width, upper_height, "one-stage row 4"))
    gap, basis = channel("top")
    stack.append(("top channel", "LATCH, AZ2, the change-over of A and B", None, gap, basis))

    # capacitors
    bottoms = {}
    y = 0.0
    for name, _, _, height, _ in stack:
        bottoms[name] = y
        y += height
    cell_height = y
    coupling = two_stage.cap_side(two_stage.COUPLING)
    storage = two_stage.cap_side(cos)
    caps = [("C0", f"{two_stage.COUPLING} fF, {coupling} um", coupling, False, "A1 tail and pair",
             "one-stage C0 over row 1")]
    if stages == 2:
        storage2 = two_stage.cap_side(sizes.storage2 or cos)
        caps += [("C1 C2", f"2 x {cos} fF, {storage} um", storage, True, "A2 tail and pair",
                  "one-stage C1 and C2, over A2 in place of row 4"),
                 ("C3 C4", f"2 x {sizes.storage2 or cos} fF, {storage2} um", storage2, True, "latch PMOS",
                  "one-stage C1 and C2 over row 4")]
    else:
        caps += [("C1 C2", f"2 x {cos} fF, {storage} um", storage, True, "latch PMOS",
                  "one-stage C1 and C2 over row 4")]

    # A capacitor that overruns the next one, or the cell's top, moves every row above it up.
    pushed = 0.0
    low = lambda over: max(bottoms[over] + pushed + oos_layout.CAP_LIFT, oos_layout.CAP_MARGIN)
    for index, (name, text, side, shielded, over, basis) in enumerate(caps):
        top = low(over) + side
        if index + 1 < len(caps):
            excess = top + oos_layout.CAPM_TO_METAL3 - (low(caps[index + 1][4]) - oos_layout.CAP_MARGIN)
        else:
            excess = top + (SHIELD_MARGIN if shielded else oos_layout.CAP_MARGIN) - (cell_height + pushed)
        excess = excess if excess > 1e-6 else 0.0
        pushed += excess
        if shielded:
            width = 2 * (INNER + side + REACH + RISER_BAND)
            basis += f", shielded, centred, {RISER_BAND} um riser room each side"
        else:
            width = EDGE + oos_layout.CAP_MARGIN + side + oos_layout.CAPM_TO_METAL3 + oos_layout.PAD
        fits = "fits" if excess == 0 else f"{excess:.2f} um too tall"
        stack.append((name, f"{text} over {over}, {fits}", width, excess, basis))

    cell_width = max(width for _, _, width, _, _ in stack if width)
    rows = []
    for name, text, width, height, basis in stack:
        if width == cell_width:
            basis += ", sets the cell width"
        rows.append(Row(name, text, round(width or cell_width, 2), round(height, 3),
                        round(cell_width * height, 1), basis))
    return rows


def least(sizes: two_stage.Sizes = two_stage.Sizes(), ibias: float = two_stage.DEFAULT[0],
          cos: int = two_stage.DEFAULT[1]) -> tuple[float, float, float]:
    """(width, height, area) with every other row narrowed to the widest latch row.

    The latch rows are drawn in mirror image about the tail switch, so neither can be split
    without a row more, and the stack keeps its height. No rearrangement of the same rows in
    the same style gets below this; putting A1 and A2 side by side widens the cell by more than
    it saves in height.
    """
    rows = estimate(sizes, ibias, cos)
    width = max(row.width_um for row in rows if row.name.startswith("latch ") and "channel" not in row.name)
    height = sum(row.height_um for row in rows)
    return round(width, 2), round(height, 3), round(width * height, 1)


def total(rows: list[Row]) -> float:
    return round(sum(row.area_um2 for row in rows), 1)


def table(rows: list[Row]) -> str:
    lines = [f"{'row':20} {'width':>6} {'height':>6} {'area':>6}  content, basis"]
    for row in rows:
        lines.append(f"{row.name:20} {row.width_um:6.2f} {row.height_um:6.3f} {row.area_um2:6.1f}  {row.content}")
        lines.append(f"{'':43}{row.basis}")
    width = max(row.width_um for row in rows)
    height = sum(row.height_um for row in rows)
    lines.append(f"{'total':20} {width:6.2f} {height:6.3f} {total(rows):6.1f}")
    return "\n".join(lines)


# drawn density

def footprint(path) -> tuple[float, float]:
    """(bounding box, diffusion) in um2 of a GDS's one top cell; taps are a layer of their own and not counted."""
    try:
        layout = gds.read(path)
    except (OSError, RuntimeError, ValueError) as error:
        raise CellError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CellError(f"{path} has {len(tops)} top cells, not one")
    cell = tops[0]
    diffusion = gds.region(layout, cell, gds.DIFF)
    if diffusion.is_empty():
        raise CellError(f"{path} holds no diffusion")
    box = cell.dbbox()
    return round(box.width() * box.height(), 3), round(diffusion.area() * layout.dbu ** 2, 3)


def at_density(diffusion: float, reference: tuple[float, float]) -> float:
    """The box that a diffusion area needs at a reference layout's box per unit of diffusion."""
    box, drawn = reference
    if drawn <= 0 or box <= 0 or diffusion <= 0:
        raise CellError(f"density needs positive areas, not {diffusion}, {box} and {drawn}")
    return round(diffusion * box / drawn, 1)


def main(argv: list[str]) -> int:
    """The row estimate, or for each GDS given its box, drawn diffusion and box per unit of diffusion."""
    if not argv:
        print(table(estimate()))
        return 0
    for path in argv:
        try:
            box, diffusion = footprint(path)
        except CellError as error:
            print(f"two_stage_area: {error}", file=sys.stderr)
            return 2
        print(f"{path}: box {box:.1f} um2, diffusion {diffusion:.1f} um2, {box / diffusion:.2f} um2 of box "
              "per um2 of diffusion")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
