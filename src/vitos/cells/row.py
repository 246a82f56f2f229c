"""A row of one-finger devices wired to metal2 rails, with its tap strip and dummies."""

from . import rules, tcl

DUMMY = "D"

# rails, as the bottom edge of each metal2 rail
RAIL_PITCH = rules.VIA1_LONG_SIDE + 2 * rules.MET2_SPACING
FIRST_RAIL_GAP = 0.35
FIRST_GATE_RAIL = -0.6
STRIP_GAP = 0.3


def gate_rails(nets: tuple[str, ...]) -> dict[str, float]:
    return {net: FIRST_GATE_RAIL - index * RAIL_PITCH for index, net in enumerate(nets)}


def strip_top(gates: tuple[str, ...]) -> float:
    return min(gate_rails(gates).values()) - STRIP_GAP


def positions(count: int, l: float) -> list[float]:
    pitch = tcl.finger_pitch(l)
    return [index * pitch for index in range(count)]


def instances(units: str, model: str, w: float, l: float, terminals: dict[str, str]) -> list[str]:
    """One netlist line for each unit in row order; a dummy sits on the bulk with all four terminals."""
    counts = {}
    lines = []
    for unit in units:
        counts[unit] = counts.get(unit, 0) + 1
        nets = "B B B B" if unit == DUMMY else terminals[unit]
        lines.append(f"X{unit}{counts[unit]} {nets} {model} w={w} l={l}")
    return lines


def wiring(row: str, nets: dict[str, tuple[str, str, str]], above: tuple[str, ...],
           below: tuple[str, ...], xs: list[float], w: float, l: float, kind: str) -> str:
    """Sources and drains go up on metal1 to the rails above, gates down to the rails below.

    nets gives each finger letter its (source, drain, gate); a dummy has none.
    """
    width = tcl.unit_width(l)
    top = tcl.ROW_BOTTOM + w
    half = rules.VIA1_SIDE / 2
    out = []

    # sources and drains above the row
    heights = {net: top + FIRST_RAIL_GAP + index * RAIL_PITCH for index, net in enumerate(above)}
    columns = {net: [] for net in above}
    for x, finger in zip(xs, row):
        if finger != DUMMY:
            source, drain, _ = nets[finger]
            columns[source].append(sum(tcl.left_pad(x)) / 2)
            columns[drain].append(sum(tcl.right_pad(x, l)) / 2)
    for net, centres in columns.items():
        y = heights[net]
        for centre in centres:
            out.append(tcl.column(centre, tcl.ROW_BOTTOM, y + rules.VIA1_LONG_SIDE, y))
        out.append(tcl.rail(net, "metal2", min(centres), max(centres), y))

    # gates below the row
    rails = gate_rails(below)
    gates = {net: [] for net in below}
    for x, finger in zip(xs, row):
        if finger != DUMMY:
            gates[nets[finger][2]].append(x + width / 2)
    for net, centres in gates.items():
        y = rails[net]
        for centre in centres:
            out.append(tcl.column(centre, y, tcl.gate_top(), y))
        out.append(tcl.rail(net, "metal2", min(centres), max(centres), y))

    # tap strip under the whole row, so that every diffusion is near a tap
    strip = strip_top(below)
    out.append(tcl.tap_strip(kind, xs[0], xs[-1] + width, strip))
    middle = strip - rules.TAP_WIDTH / 2
    first = xs[0] + width / 2
    out.append(tcl.mcon_pad(first, middle))
    out.append(tcl.label("B", "metal1", first, middle))

    # dummies: gate and both diffusions joined, and taken down to the strip
    for x, finger in zip(xs, row):
        if finger != DUMMY:
            continue
        centre = x + width / 2
        left, right = tcl.left_pad(x), tcl.right_pad(x, l)
        out.append(tcl.rect("metal1", left[0], FIRST_GATE_RAIL, right[1], tcl.gate_top()))
        out.append(tcl.rect("metal1", left[0], tcl.gate_top(), left[1], tcl.ROW_BOTTOM))
        out.append(tcl.rect("metal1", right[0], tcl.gate_top(), right[1], tcl.ROW_BOTTOM))
        out.append(tcl.rect("metal1", centre - half, middle, centre + half, FIRST_GATE_RAIL))
        if centre != first:
            out.append(tcl.mcon_pad(centre, middle))
    return "".join(out)
