"""Floorplan of the comparator: four device rows, metal2 channels between and over them, and the capacitors on top."""

import dataclasses
import math
from dataclasses import dataclass

from ..cells import cappair
from ..cells.rules import SHIELD_MARGIN
from . import draw
from .draw import Island, Pin

PAD_ROW = draw.PAD_GAP + draw.LICON + 0.08           # gate li below the diffusion
GAP = 0.3                                            # between islands in a row
TIE_GAP = GAP                                        # after an island tied past its end: the tie hugs its end column
RING_GAP = 0.3                                       # from the islands' ends to a ring (diffusion to tap)
RING_GAP_Y = 0.17                                    # from gate pads and straps to a ring or strip (li to li)
STRIP_END = 0.3                                      # a tap strip past its islands, under their end ties
RAIL = 0.3                                           # metal1 supply rail at each side
RAIL_X = 0.1                                         # the VDD rail's centre from x0
WELL_SPACING = 1.27                                  # nwell.2a
CAP_MARGIN = 0.14                                    # metal3 around a capm (capm.3)
CAPM_TO_METAL3 = 1.34                                # capm.11, to metal3 of another net
CAP_LIFT = -0.5                                      # a capacitor's lower edge from its row's
VIA3 = 0.32
RISER_PITCH = draw.MET3 + 0.3
PAD = 0.38                                           # metal3 under a via3
METAL5 = 1.6                                         # metal5 width (met5.1)
TAB = 0.5                                            # a storage capacitor's bottom plate down to its track
PAD_PITCH = 2 * (PAD / 2 + 0.3) + draw.MET3               # X and Y pads with the LATCH riser between them


def cap_side(c_ff: float) -> float:
    """Side of one square cap_mim_m3_1 unit of c_ff, to 0.01 um, from the kit's model."""
    return round(math.sqrt(c_ff / cappair.AREA_CAP) - cappair.GROWTH, 2)


def islands(units: int) -> dict:
    n, p = "n", "p"
    # islands inside rings run their strap's columns straight on to the ring
    pair = dict(kind=p, w=2.0, l=0.4, strap="TAIL", tied=("TAIL",), direct=True)
    latch = dict(kind=n, w=1.0, l=1.0)
    cross = dict(kind=p, w=1.0, l=0.5, strap="VDD", tied=("VDD",))
    short = dict(l=0.15)
    return {
        # preamplifier pair: a dummy on the outside of each A finger, B in the middle
        "pair": [
            Island(**pair, diffs=["TAIL", "TAIL", "NO"], gates=["TAIL", "CN"]),
            Island(**pair, diffs=["PO", "TAIL", "PO"], gates=["REF", "REF"]),
            Island(**pair, diffs=["NO", "TAIL", "TAIL"], gates=["CN", "TAIL"]),
        ],
        "tail": [Island(kind=p, w=1.0, l=1.0, strap="VDD", direct=True,
                        diffs=["VDD" if index % 2 == 0 else "TAIL" for index in range(units + 1)],
                        gates=["VBP"] * units)],
        # each pair's dummies at the row's ends, the cross-coupled pair outside the diodes,
        # PO on the left half and NO on the right
        "loads": [
            Island(kind=n, w=0.42, l=1.0, strap="VSS", tied=("VSS",), direct=True, diffs=["VSS", "VSS", "PO"], gates=["VSS", "NO"]),
            Island(kind=n, w=0.48, l=1.0, strap="VSS", tied=("VSS",), direct=True, diffs=["VSS", "VSS", "PO"], gates=["VSS", "PO"]),
            Island(kind=n, w=0.48, l=1.0, strap="VSS", tied=("VSS",), direct=True, diffs=["NO", "VSS", "VSS"], gates=["NO", "VSS"]),
            Island(kind=n, w=0.42, l=1.0, strap="VSS", tied=("VSS",), direct=True, diffs=["NO", "VSS", "VSS"], gates=["PO", "VSS"]),
        ],
        # S0 on the left of the loads, S1 and S2 on the right
        "clamp": Island(kind=n, w=0.42, **short, diffs=["VREF1", "CN", "CN", "VREF1"],
                        gates=["CLAMP", "CLAMP_B", "CLAMP"]),
        "select": Island(kind=n, w=0.42, **short, diffs=["VREF1", "REF", "VREF2", "REF", "VREF1"],
                         gates=["SELREF_B", "SELREF", "SELREF", "SELREF_B"]),
        "reset": [Island(kind=p, w=0.42, **short,
                         diffs=["VCML", "X", "X", "VCML", "Y", "Y", "VCML"],
                         gates=["AZ_B", "AZ", "AZ_B", "AZ_B", "AZ", "AZ_B"])],
        # the latch in mirror image about the tail switch and S3/S4: the A side on the left, the B side on the right
        "latch_row": [
            (Island(kind=n, w=0.42, **short, strap="VSS", diffs=["OUT", "VSS"], gates=["A"]), TIE_GAP),
            (Island(**latch, strap="VSS", tied=("VSS",), diffs=["VSS", "VSS"], gates=["VSS"]), TIE_GAP),
            # N3's two fingers, on the outer side, share their source P with the latch pair's drain
            (Island(**latch, diffs=["P", "A", "P", "LT", "P"], gates=["B", "B", "X", "X"], lengths=(0.5, 0.5, 1.0, 1.0)), TIE_GAP),
            (Island(kind=n, w=1.0, **short, strap="VSS", diffs=["VSS", "LT", "VSS", "LT", "VSS"], gates=["LATCH"] * 4), TIE_GAP),
            (Island(**latch, diffs=["Q", "LT", "Q", "B", "Q"], gates=["Y", "Y", "A", "A"], lengths=(1.0, 1.0, 0.5, 0.5)), TIE_GAP),
            (Island(**latch, strap="VSS", tied=("VSS",), diffs=["VSS", "VSS"], gates=["VSS"]), TIE_GAP),
            (Island(kind=n, w=0.42, **short, strap="VSS", diffs=["VSS", "OUT_B"], gates=["B"]), TIE_GAP),
        ],
        "upper_row": [
            (Island(kind=p, w=0.84, **short, strap="VDD", diffs=["OUT", "VDD"], gates=["A"]), TIE_GAP),
            (Island(kind=p, w=0.42, **short, strap="VDD", diffs=["VDD", "P", "VDD", "A", "VDD"], gates=["LATCH"] * 4), TIE_GAP),
            (Island(**cross, diffs=["VDD", "VDD", "A", "VDD"], gates=["VDD", "B", "B"]), TIE_GAP),
            (None, TIE_GAP),
            (Island(**cross, diffs=["VDD", "B", "VDD", "VDD"], gates=["A", "A", "VDD"]), TIE_GAP),
            (Island(kind=p, w=0.42, **short, strap="VDD", diffs=["VDD", "B", "VDD", "Q", "VDD"], gates=["LATCH"] * 4), TIE_GAP),
            (Island(kind=p, w=0.84, **short, strap="VDD", diffs=["VDD", "OUT_B"], gates=["B"]), TIE_GAP),
        ],
    }


def span(items: list, x: float) -> list:
    """x of each island in a row: items are (island, gap after it)."""
    out = []
    for island, gap in items:
        out.append(x)
        x += island.width + gap
    return out


def row_width(items):
    return sum(island.width + gap for island, gap in items) - items[-1][1]


def extent(placed):
    boxes = [item.extent() for item in placed]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def pins_of(placed: list, gates: bool, below: bool) -> list:
    """Gate pins, or source and drain pins, of placed islands, for the channel they enter."""
    pins = []
    for item in placed:
        island = item.island
        if gates:
            pins += [Pin(net, x, item.gate_edge, below) for x, net in zip(item.gate_x, island.gates)
                     if net not in island.tied]
        else:
            pins += [Pin(net, x, item.sd_edge, below, island.span(net))
                     for x, net in zip(item.diff_x, island.diffs)
                     if net != island.strap]
    return pins


@dataclass
class Group:
    """Islands side by side in a row, guarded by a closed ring or served by a tap strip on their gate side."""
    items: list                   # (island, gap after it)
    x: float
    tap: tuple                    # (p or n, net)
    ring: bool = False
    well: bool = False
    rail: bool = False            # the tap reaches the supply rail at its side of the cell
    pin: str | None = None        # a net taken from the ring on its source and drain side
    ends: tuple = (STRIP_END, STRIP_END)   # a strip past the islands on the left and right

    @property
    def width(self):
        return row_width(self.items)

    def right(self):
        return self.x + self.width + (RING_GAP + draw.TAP if self.ring else 0)


@dataclass
class Row:
    groups: list
    up: bool = False              # gate contacts above the diffusions
    fixed: bool = False           # kept on the axis that it shares with the storage pair


PINS = ("VREF1", "VREF2", "VCML", "VBP", "CLAMP", "CLAMP_B", "AZ", "AZ_B", "SELREF", "SELREF_B",
        "LATCH", "OUT", "OUT_B")
PROBES = ("X", "Y", "CN", "PO", "NO")
LIFT = PAD_ROW + RING_GAP_Y + draw.TAP          # from a ring's outer edge to its diffusions' gate side
TAP_INNER = draw.TAP - (draw.TAP - draw.LICON) / 2 - 0.05       # tap li, from the tap's outer edge
MIN_CHANNEL = 0.5                               # between a well and the other type's taps
# Least room between rows, their extents' edges apart: the pair's well 0.18 past its n ring and a
# p tap 0.13 from the well (0.32 in all); the NMOS row's diffusion 0.34 from the PMOS row's well,
# which reaches 0.18 past that row's straps, the diffusion 0.33 inside its own (0.2 in all).
LEAST = {1: 0.32, 3: 0.2}
# from x0 to an island whose first column has metal1 0.14 um from the VDD rail
CLEAR_RAIL = RAIL_X + RAIL / 2 + 0.14 + (draw.STUB - draw.END_COLUMN) / 2
INPUT_GAP = 0.3                                 # from an input switch to the loads' ring, whose tap its strip joins


def floorplan(units: int) -> tuple[list, float]:
    """The rows bottom to top, and the axis that the mirrored rows share."""
    g = islands(units)
    ring_pad = RING_GAP + draw.TAP
    x0 = 1.2

    def after(items, gap):
        return [(island, gap) for island in items]

    tail = Group(after(g["tail"], GAP), x0 + ring_pad, ("n", "VDD"), ring=True, well=True, rail=True)
    pair = Group(after(g["pair"], GAP), tail.right() + 0.18 + WELL_SPACING + 0.18 + ring_pad,
                 ("n", "TAIL"), ring=True, well=True, pin="TAIL")
    reset = g["reset"][0]
    upper_items = [(reset if island is None else island, gap) for island, gap in g["upper_row"]]

    # both latch rows and the storage pair share one axis: the tail switch's centre and S3/S4's
    def to_centre(items, index):
        starts = span(items, 0.0)
        return starts[index] + items[index][0].width / 2

    lower_items = g["latch_row"]
    axis = x0 + CLEAR_RAIL + max(to_centre(lower_items, 3), to_centre(upper_items, 3))
    loads_items = after(g["loads"], GAP)
    # S0 sits between the VDD rail and the loads' ring, its tap strip running into the ring
    clamp_x = x0 + CLEAR_RAIL
    axis = max(axis, clamp_x + g["clamp"].width + INPUT_GAP + ring_pad + row_width(loads_items) / 2)
    loads = Group(loads_items, axis - row_width(loads_items) / 2, ("p", "VSS"), ring=True)
    joined = INPUT_GAP + draw.TAP
    clamp = Group([(g["clamp"], 0)], loads.x - ring_pad - INPUT_GAP - g["clamp"].width, ("p", "VSS"),
                  ends=(STRIP_END, joined))
    select = Group([(g["select"], 0)], loads.right() + INPUT_GAP, ("p", "VSS"), rail=True,
                   ends=(joined, STRIP_END))
    latch = Group(lower_items, axis - to_centre(lower_items, 3), ("p", "VSS"), rail=True)
    upper = Group(upper_items, axis - to_centre(upper_items, 3), ("n", "VDD"), well=True, rail=True)
    return [Row([pair, tail]), Row([clamp, loads, select], up=True, fixed=True), Row([latch], fixed=True),
            Row([upper], up=True, fixed=True)], axis


def oriented(island, up):
    return dataclasses.replace(island, up=up)


def placed_row(row: Row, d, y: float, ghost: bool = False) -> list:
    """Place a row whose bottom edge is y; returns each group's placed islands."""
    groups = []
    if not row.up:
        y0 = y + LIFT
        for group in row.groups:
            items = [(oriented(island, False), gap) for island, gap in group.items]
            groups.append(place_group(d, items, group.x, lambda island: y0, ghost))
    else:
        need = max(max(island.w + island.sd_side for island, _ in group.items) + (RING_GAP_Y + draw.TAP if group.ring else 0)
                   for group in row.groups)
        top = y + need
        for group in row.groups:
            items = [(oriented(island, True), gap) for island, gap in group.items]
            groups.append(place_group(d, items, group.x, lambda island: top - island.w, ghost))
    return groups


def place_group(d, items, x, y_of, ghost):
    out = []
    for (island, _), left in zip(items, span(items, x)):
        if ghost:
            diff_x, gate_x = draw.columns(island, left)
            out.append(draw.Placed(island, left, y_of(island), diff_x, gate_x))
        else:
            out.append(draw.place(d, island, left, y_of(island)))
    return out


def row_edges(row: Row, groups: list, y: float) -> tuple[float, float, list]:
    """Bottom and top of a placed row, and each group's tap box (ring outline or strip)."""
    taps = []
    tops = []
    for group, placed in zip(row.groups, groups):
        box = extent(placed)
        if group.ring:
            outer = (box[0] - RING_GAP - draw.TAP, box[1] - RING_GAP_Y - draw.TAP,
                     box[2] + RING_GAP + draw.TAP, box[3] + RING_GAP_Y + draw.TAP)
            taps.append(outer)
            tops.append(outer[3])
        else:
            if not row.up:
                strip = (box[0] - group.ends[0], y, box[2] + group.ends[1], y + draw.TAP)
                tops.append(box[3])
            else:
                top = max(item.top for item in placed) + LIFT
                strip = (box[0] - group.ends[0], top - draw.TAP, box[2] + group.ends[1], top)
                tops.append(top)
            taps.append(strip)
    return y, max(tops), taps


def ring_contacts(rows):
    """(row index, group, channel, x) of each net taken from a ring, on the ring's source and drain side."""
    return [(index, group, index + 1 if not row.up else index, group.x - RING_GAP - draw.TAP / 2)
            for index, row in enumerate(rows) for group in row.groups if group.pin]


def ring_pins_of(rows, channel):
    """Nets taken from rings into a channel, at the x of their contact and a y of no use."""
    return [Pin(group.pin, x, 0.0, side == index + 1)
            for index, group, side, x in ring_contacts(rows) if side == channel]


def channel_pins(rows, groups_of, index):
    """Pins of channel index, which lies under row index and over row index - 1."""
    pins = []
    if index > 0:
        row, groups = rows[index - 1], groups_of[index - 1]
        pins += pins_of(sum(groups, []), gates=row.up, below=True)
    if index < len(rows):
        row, groups = rows[index], groups_of[index]
        pins += pins_of(sum(groups, []), gates=not row.up, below=False)
    return pins


def layout(units: int, c12_ff: int, c0_ff: int) -> draw.Drawing:
    d = draw.Drawing()
    rows, axis = floorplan(units)
    count = len(rows)
    x0 = 1.2

    # A row that is not on the axis moves right by up to a micron where that lets its channels take
    # fewest tracks, since pins of two rows that line up in x tie the track order down.
    for index in range(count):
        if rows[index].fixed:
            continue
        best = None
        for step in range(21):
            shift = step * 0.05
            trial = [dataclasses.replace(group, x=group.x + shift) for group in rows[index].groups]
            moved = rows[:index] + [Row(trial, rows[index].up, rows[index].fixed)] + rows[index + 1:]
            ghosts = [placed_row(row, None, 0.0, ghost=True) for row in moved]
            try:
                levels = sum(max(draw.plan(channel_pins(moved, ghosts, channel) + ring_pins_of(moved, channel))
                                 .values(), default=-1) + 1 for channel in (index, index + 1))
            except draw.ChannelError:
                continue
            if best is None or levels < best[0]:
                best = (levels, moved)
        if best is None:
            raise draw.ChannelError(f"no shift of row {index + 1} gives its channels a track order")
        rows = best[1]

    # pins by x, from every row placed nowhere
    ghosts = [placed_row(row, None, 0.0, ghost=True) for row in rows]
    pins = [channel_pins(rows, ghosts, index) + ring_pins_of(rows, index) for index in range(count + 1)]
    ring_pins = ring_contacts(rows)
    right = max(group.right() for row in rows for group in row.groups) + 0.6

    # the storage pair over the latch pair, the two top pads between them on X and Y in channels 2 and 3,
    # and C0 over the tail with its pad on CN in channel 1
    c12, c0 = cap_side(c12_ff), cap_side(c0_ff)
    pad = PAD / 2
    pads, other = axis - PAD_PITCH / 2, axis + PAD_PITCH / 2
    # far enough out that the outer vias of A and B's change-over in channel 4 clear them too
    inner = max(PAD_PITCH / 2 + pad, TWIST[1] + PAD / 2) + CAPM_TO_METAL3
    first = axis - inner - c12
    second = axis + inner
    caps = [dict(x=first, side=c12, top="X", bottom="PO", over=3, tab=2, pads={2: pads, 3: pads}),
            dict(x=second, side=c12, top="Y", bottom="NO", over=3, tab=2, pads={2: other, 3: other})]
    reach = CAPM_TO_METAL3 + draw.MET3 / 2 + 0.01
    c0_x = x0 + CAP_MARGIN
    caps.append(dict(x=c0_x, side=c0, top="CN", bottom=None, over=0, pads={1: c0_x + c0 + CAPM_TO_METAL3 + pad}))
    ends = [{} for _ in range(count + 1)]
    for cap in caps:
        for channel, x in cap["pads"].items():
            ends[channel].setdefault(cap["top"], []).append(x)
        if cap["bottom"]:
            tab = cap["x"] + cap["side"] / 2
            cap["bottom_track"] = side_name(cap["bottom"], tab, cap["tab"], axis)
            ends[cap["tab"]].setdefault(cap["bottom_track"], []).append(tab)
    keep_out = []
    for cap in caps:
        keep_out += [(cap["x"] - reach, cap["x"] + cap["side"] + reach, channel)
                     for channel in (cap["over"], cap["over"] + 1)]
    spots = [(x, PAD, channel) for cap in caps for channel, x in cap["pads"].items()]
    spots += [(cap["x"] + cap["side"] / 2, TAB, channel) for cap in caps if cap["bottom"] for channel in (2, 3)]
    for x, width, channel in spots:
        clear = width / 2 + 0.3 + draw.MET3 / 2 - 1e-6
        keep_out.append((x - clear, x + clear, channel))
    through_caps = {"X", "Y"}

    # In channels 2 and 3 the latch's A and B take one track on each side of the axis, named A< and
    # A> (B< and B>), so that both sides mirror each other; in channel 4 each crosses the axis whole.
    pins = [rename(channel, index, axis) for index, channel in enumerate(pins)]

    # risers: A and B by hand, one on each side, the others where their pins are, all in mirror pairs
    islands_right = max(group.x + group.width for row in rows for group in row.groups)
    stack_x = islands_right + CLEAR_RAIL - RAIL_X + RAIL / 2 - 0.8
    risers = place_risers(pins, keep_out, x0, right, axis, skip=through_caps)
    for riser in risers:
        for index, name in riser.tracks.items():
            ends[index].setdefault(name, []).append(riser.x)
    ends[4].setdefault("A<", []).append(axis - TWIST[0])
    ends[4].setdefault("B>", []).append(axis + TWIST[0])
    ends[4].setdefault("B<", []).append(axis - TWIST[1])
    ends[4].setdefault("A>", []).append(axis + TWIST[1])
    plans = []
    for index, channel in enumerate(pins):
        if index == 4:
            plans.append(twisted_plan(channel, ends[index], axis))
        elif index in MIRRORED_CHANNELS:
            extra = [pin for pin in channel if pin.net in EXTRA.get(index, ())]
            core = [pin for pin in channel if pin.net not in EXTRA.get(index, ())]
            core_names = {pin.net for pin in core}
            core_ends = {net: xs for net, xs in ends[index].items() if net in core_names}
            plans.append(draw.plan_mirrored(core, core_ends, axis, SWAP, extra, ends[index]))
        else:
            plans.append(draw.plan(channel, ends[index]))

    # rows and channels from the bottom up
    y = 0.0
    track_y = []
    placed = []
    edges = []
    for index, row in enumerate(rows):
        # the channel's tracks may run over the rows on both sides (draw.fit), the first one under row 1's ring
        upper = rename(pins_of(sum(ghosts[index], []), gates=not row.up, below=False), index, axis)
        if index == 0:
            below, y = draw.fit(plans[index], [], upper, 0.0, 0.0)
        else:
            lower = [pin for pin in rename(pins_now(rows, placed, index, ring_pins, edges), index, axis)
                     if pin.below]
            below, y = draw.fit(plans[index], lower, upper, y, LEAST.get(index, MIN_CHANNEL))
        groups = placed_row(row, d, y)
        bottom, top, taps = row_edges(row, groups, y)
        placed.append(groups)
        edges.append((bottom, top, taps))
        track_y.append(draw.wire(d, rename(pins_now(rows, placed, index, ring_pins, edges), index, axis),
                                 plans[index], below, ends[index]))
        y = top
    lower = rename(pins_now(rows, placed, count, ring_pins, edges), count, axis)
    base, _ = draw.fit(plans[count], lower, [], y, 0.0)
    track_y.append(draw.wire(d, lower, plans[count], base, ends[count]))
    top_edge = max(y, base + draw.height(plans[count]))

    # taps, ties and wells
    for row, groups, (bottom, top, taps) in zip(rows, placed, edges):
        for group, items, box in zip(row.groups, groups, taps):
            kind, net = group.tap
            if group.ring:
                draw.ring(d, kind, extent(items), net, RING_GAP, RING_GAP_Y)
                to_y = box[1] + TAP_INNER if not row.up else box[3] - TAP_INNER
            else:
                draw.strip(d, kind, box[0], box[2], box[1], net)
                to_y = box[1] + TAP_INNER if not row.up else box[3] - TAP_INNER
            for item in items:
                island = item.island
                if island.strap and group.ring:
                    # inside a ring the strap's columns run straight on to the ring's near side
                    if not row.up:
                        strap, ring_y = item.top - draw.CONTACT_INSET, box[3] - draw.TAP / 2
                    else:
                        strap, ring_y = item.y + draw.CONTACT_INSET, box[1] + draw.TAP / 2
                    for centre in item.sd(island.strap):
                        d.rect("locali", centre - draw.LICON / 2, min(strap, ring_y), centre + draw.LICON / 2,
                               max(strap, ring_y), island.strap)
                elif island.strap:
                    # ties face the axis, so that both halves of a mirrored row match
                    centre = item.x + island.width / 2
                    toward = not row.fixed or centre <= axis + 1e-6
                    draw.tie(d, item, island.strap, to_y, right=toward)
                for tied in island.tied:
                    draw.tie_gates(d, item, tied, to_y)
            if group.well:
                d.rect("nwell", box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)
                if not group.ring:
                    area = extent(items)
                    d.rect("nwell", box[0] - 0.18, min(box[1], area[1]) - 0.18, box[2] + 0.18,
                           max(box[3], area[3]) + 0.18)

    # ring pins: a contact on the ring's side that faces their channel
    for index, group, channel, x in ring_pins:
        box = edges[index][2][rows[index].groups.index(group)]
        middle = box[3] - draw.TAP / 2 if channel == index + 1 else box[1] + draw.TAP / 2
        d.rect("viali", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085, group.pin)

    # risers
    for riser in risers:
        ys = [track_y[index][name] for index, name in riser.tracks.items()]
        for y_track, name in zip(ys, riser.tracks.values()):
            d.via2(riser.x, y_track, name, toward=(y_track == min(ys)) - (y_track == max(ys)))
        d.riser(riser.x, min(ys) + draw.TRACK / 2, max(ys) + draw.TRACK / 2, riser.net)

    # the change-over of A and B at the axis: A on metal3, B on metal4
    low, high = track_y[4]["A<"] + draw.TRACK / 2, track_y[4]["B<"] + draw.TRACK / 2
    near, far = axis - TWIST[0], axis + TWIST[1]
    # the bar runs a little above the tracks' centre line, clear of B's pad at the lower track
    bar = high + 0.1
    d.via2(near, track_y[4]["A<"], "A")
    d.riser(near, low, bar, "A")
    d.rect("metal3", near - draw.MET3 / 2, bar - draw.MET3 / 2, far + draw.MET3 / 2, bar + draw.MET3 / 2, "A")
    d.via2(far, track_y[4]["A>"], "A")
    near, far = axis - TWIST[1], axis + TWIST[0]
    for x, track in ((near, "B<"), (far, "B>")):
        d.via2(x, track_y[4][track], "B")
        via3(d, x, track_y[4][track] + draw.TRACK / 2, "B")
    d.rect("metal4", near - 0.225, low - 0.225, near + 0.225, high + 0.225, "B")
    d.rect("metal4", near - 0.225, low - 0.225, far + 0.225, low + 0.225, "B")

    # capacitors
    stored = []
    for cap in caps:
        box = capacitor(d, cap, track_y, max(edges[cap["over"]][0], CAP_MARGIN - CAP_LIFT))
        if cap["bottom"]:
            stored.append(box)
        else:
            d.label("IN", "metal3", box[0] + 0.5, box[1] + 0.5)
    shield = (min(b[0] for b in stored) - SHIELD_MARGIN, min(b[1] for b in stored) - SHIELD_MARGIN,
              max(b[2] for b in stored) + SHIELD_MARGIN, max(b[3] for b in stored) + SHIELD_MARGIN)
    # One shield over each capacitor, joined along their lower edge: the metal5 keeps off the change-over
    # of A and B at the axis, where B runs on metal4 and A on metal3.
    for box in stored:
        d.rect("metal5", box[0] - SHIELD_MARGIN, box[1] - SHIELD_MARGIN, box[2] + SHIELD_MARGIN,
               box[3] + SHIELD_MARGIN, "VSS")
    d.rect("metal5", shield[0], shield[1], shield[2], shield[1] + METAL5, "VSS")

    # supply rails on metal1 over the ends of the rings and strips, VDD on the left beside the tail
    # and VSS on the right, each tap of its own net joined to it through an mcon
    rail_x = {"VDD": x0 + RAIL_X, "VSS": islands_right + CLEAR_RAIL - RAIL_X}
    for net, x in rail_x.items():
        d.rect("metal1", x - RAIL / 2, 0.0, x + RAIL / 2, top_edge, net)
        d.label(net, "metal1", x, top_edge / 2)
    for row, (bottom, top, taps) in zip(rows, edges):
        for group, box in zip(row.groups, taps):
            if not group.rail:
                continue
            kind, net = group.tap
            y_tap = box[1] + draw.TAP / 2 if not row.up else box[3] - draw.TAP / 2
            x = rail_x[net]
            edge = box[0] + 0.05 if net == "VDD" else box[2] - 0.05
            d.rect("locali", min(x, edge) - 0.085, y_tap - 0.085, max(x, edge) + 0.085, y_tap + 0.085, net)
            d.rect("viali", x - 0.085, y_tap - 0.085, x + 0.085, y_tap + 0.085, net)

    # The shield reaches down the right edge on metal5 to a via stack onto the VSS rail beside row 1,
    # right of the input pair's ring, where no track or riser passes.
    landing = stack_x
    down = (edges[0][0] + edges[0][1]) / 2
    d.rect("metal5", shield[2] - 0.1, shield[1], landing + 0.8, shield[1] + METAL5, "VSS")
    # and its mirror image on the A side, as far as the cell reaches
    d.rect("metal5", max(2 * axis - landing - 0.8, x0 - 0.18), shield[1], shield[0] + 0.1, shield[1] + METAL5, "VSS")
    d.rect("metal5", landing - 0.8, down - 0.8, landing + 0.8, shield[1] + METAL5, "VSS")
    d.rect("metal1", landing - 0.16, down - 0.16, rail_x["VSS"], down + 0.16, "VSS")
    stack(d, landing, down, "VSS")

    # pins and probes on their tracks
    for net in PINS + PROBES:
        for index, tracks in enumerate(track_y):
            if net in tracks:
                xs = [pin.x for pin in pins[index] if pin.net == net] or list(ends[index][net])
                d.label(net, "metal2", xs[0], tracks[net] + draw.TRACK / 2, port=net in PINS)
                break
    return d


def pins_now(rows, placed, index, ring_pins, edges):
    """Pins of channel index with the y of the rows already placed on both sides."""
    out = []
    if index > 0:
        out += pins_of(sum(placed[index - 1], []), gates=rows[index - 1].up, below=True)
    if index < len(placed):
        out += pins_of(sum(placed[index], []), gates=not rows[index].up, below=False)
    for row_index, group, channel, x in ring_pins:
        if channel != index or row_index >= len(edges):
            continue
        box = edges[row_index][2][rows[row_index].groups.index(group)]
        if channel == row_index + 1:
            out.append(Pin(group.pin, x, box[3] - draw.TAP / 2 - 0.145, True))
        else:
            out.append(Pin(group.pin, x, box[1] + draw.TAP / 2 + 0.145, False))
    return out


SWAP = {"X": "Y", "P": "Q", "OUT": "OUT_B", "A<": "B>", "A>": "B<", "PO<": "NO>", "PO>": "NO<"}
SWAP.update({value: key for key, value in SWAP.items()})
MIRRORED_CHANNELS = (2, 3, 4)
EXTRA = {2: ("CLAMP", "CLAMP_B", "SELREF", "SELREF_B")}

# The cross-coupled nets are split by side where both sides are mirrored. PO and NO each reach
# the one channel where they run whole; A and B change tracks at the axis in channel 4, each on
# its own metal, so that both spend half their length on each track.
RENAMED = {2: ("A", "B", "PO", "NO"), 3: ("A", "B"), 4: ("A", "B")}
WHOLE = {"PO": 1, "NO": 1}
TWIST = (0.4, 1.1)                 # from the axis to the ends of the two tracks that change over


def side_name(net, x, index, axis):
    if net in RENAMED.get(index, ()):
        return net + ("<" if x < axis else ">")
    return net


def twisted_plan(pins, ends, axis):
    """Channel 4: the mirrored nets, an empty track, then A< and B< two tracks apart over them."""
    core = [pin for pin in pins if pin.net.rstrip("<>") not in ("A", "B")]
    names = {pin.net for pin in core}
    tracks = draw.plan_mirrored(core, {net: xs for net, xs in ends.items() if net in names}, axis, SWAP)
    top = max(tracks.values(), default=-1)
    tracks.update({"A<": top + 2, "B>": top + 2, "B<": top + 4, "A>": top + 4})
    return draw.plan(pins, ends, fixed=tracks)


def rename(pins, index, axis):
    return [dataclasses.replace(pin, net=side_name(pin.net, pin.x, index, axis)) for pin in pins]


@dataclass
class Riser:
    net: str
    x: float
    tracks: dict                  # channel: the track's name there


class NoRoom(draw.ChannelError):
    def __init__(self, name):
        super().__init__(f"no room for a riser of {name}")
        self.name = name


def place_risers(pins, keep_out, x0, right, axis, skip=(), fixed=()):
    """Metal3 risers in mirror pairs about the axis, clear of the capacitors and of each other.

    Every net with tracks in more than one channel gets one, or two for a net that is its own
    mirror image; A and B get one on each side, each reaching its whole net in channel 4. Nets go
    longest first; a net that finds no room is moved ahead of the others and the placing starts over.
    """
    first = []
    while True:
        try:
            return risers_in_order(pins, keep_out, x0, right, axis, skip, fixed, first)
        except NoRoom as error:
            if error.name in first:
                raise
            first.insert(0, error.name)


def risers_in_order(pins, keep_out, x0, right, axis, skip, fixed, first):
    channels_of = {}
    for index, channel in enumerate(pins):
        for pin in channel:
            channels_of.setdefault(pin.net, set()).add(index)
    wanted = {net: {index: net for index in sorted(found)} for net, found in channels_of.items()
              if len(found) > 1 and net not in skip and net not in WHOLE and net.rstrip("<>") not in WHOLE}
    for net, whole in WHOLE.items():
        for side in ("<", ">"):
            name = net + side
            if name in channels_of:
                tracks = {index: name for index in sorted(channels_of[name])}
                tracks[whole] = net
                wanted[name] = dict(sorted(tracks.items()))
    mirror = lambda x: 2 * axis - x
    taken = [(riser.x, min(riser.tracks), max(riser.tracks)) for riser in fixed]
    out = list(fixed)
    for riser in fixed:
        name = next(name for name in riser.tracks.values() if name[-1] in "<>")
        wanted.pop(name, None)

    def free(x, first, last):
        if any(abs(x - other) < RISER_PITCH and not (last < a or first > b) for other, a, b in taken):
            return False
        return not any(k0 < x < k1 and first <= channel <= last for k0, k1, channel in keep_out)

    done = set()
    order = lambda net: (first.index(net) if net in first else len(first), -len(wanted[net]), net)
    for name in sorted(wanted, key=order):
        if name in done:
            continue
        partner = SWAP.get(name, name)
        tracks = wanted[name]
        first, last = min(tracks), max(tracks)
        # a mirrored pair takes its side from the mirrored channels, where its pins are on one side
        sided = [index for index in tracks if index in MIRRORED_CHANNELS] if partner != name else []
        xs = sorted(pin.x for index in (sided or tracks) for pin in pins[index] if pin.net == tracks[index])
        centre = xs[len(xs) // 2]
        candidates = sorted((x0 + 0.3 + step * 0.05 for step in range(int((right - x0 - 0.6) / 0.05) + 1)),
                            key=lambda x: (abs(x - centre), x))
        if partner == name and name in SELF_MIRRORED:
            candidates = [axis] + candidates
        for x in candidates:
            twin = mirror(x)
            on_axis = abs(x - axis) < 1e-9 and partner == name
            if (abs(x - twin) < RISER_PITCH and not on_axis) or not free(x, first, last):
                continue
            if partner != name and (x < axis) != (centre < axis):
                continue
            paired = (partner != name and partner in wanted) or (partner == name and name in SELF_MIRRORED)
            if paired and not on_axis and (not x0 + 0.3 <= twin <= right - 0.3 or not free(twin, first, last)):
                continue
            taken.append((x, first, last))
            out.append(Riser(name.rstrip("<>"), round(x, 3), tracks))
            if partner in wanted and partner != name:
                taken.append((twin, first, last))
                out.append(Riser(partner.rstrip("<>"), round(twin, 3), wanted[partner]))
                done.add(partner)
            elif partner == name and name in SELF_MIRRORED and not on_axis:
                taken.append((twin, first, last))
                out.append(Riser(name, round(twin, 3), tracks))
            done.add(name)
            break
        else:
            raise NoRoom(name)
    return out


SELF_MIRRORED = ("LATCH",)


def capacitor(d, cap, track_y, row_bottom):
    """A capm over the row that starts at row_bottom; its bottom plate reaches down to its track in the
    channel under that row, and its top plate runs on metal4 to a pad on each of its tracks."""
    x, side, top, bottom = cap["x"], cap["side"], cap["top"], cap["bottom"]
    y = row_bottom + CAP_LIFT
    if bottom:
        track = track_y[cap["tab"]][cap["bottom_track"]]
        d.rect("metal3", x - CAP_MARGIN, y - CAP_MARGIN, x + side + CAP_MARGIN, y + side + CAP_MARGIN, bottom)
        d.rect("metal3", x + side / 2 - TAB / 2, track - 0.1, x + side / 2 + TAB / 2, y, bottom)
        d.via2(x + side / 2, track, bottom)
    else:
        d.rect("metal3", x - CAP_MARGIN, y - CAP_MARGIN, x + side + CAP_MARGIN, y + side + CAP_MARGIN, "IN")
    d.rect("mimcap", x, y, x + side, y + side, top)
    middle = y + side / 2
    d.rect("mimcc", x + side / 2 - 0.5, middle - 0.5, x + side / 2 + 0.5, middle + 0.5, top)
    d.rect("metal4", x + side / 2 - 0.56, middle - 0.56, x + side / 2 + 0.56, middle + 0.56, top)

    # top plate: metal4 across to the pads' column, then along it to each pad
    pad_ys = {channel: track_y[channel][top] + draw.TRACK / 2 for channel in cap["pads"]}
    for channel, pad_x in cap["pads"].items():
        pad_y = pad_ys[channel]
        d.rect("metal4", min(pad_x, x + side / 2) - 0.225, middle - 0.225, max(pad_x, x + side / 2) + 0.225,
               middle + 0.225, top)
        d.rect("metal4", pad_x - 0.225, min(pad_y, middle) - 0.225, pad_x + 0.225, max(pad_y, middle) + 0.225, top)
        via3(d, pad_x, pad_y, top)
        d.via2(pad_x, track_y[channel][top], top)
    return (x, y, x + side, y + side)


def via3(d, x, y, net):
    d.rect("metal3", x - PAD / 2, y - 0.35, x + PAD / 2, y + 0.35, net)
    d.rect("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2, net)
    d.rect("metal4", x - 0.225, y - 0.225, x + 0.225, y + 0.225, net)


def stack(d, x, y, net):
    """Vias from metal1 up to metal5 at one point."""
    d.rect("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13, net)
    d.rect("metal2", x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)
    d.rect("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14, net)
    via3(d, x, y, net)
    d.rect("metal4", x - 0.7, y - 0.7, x + 0.7, y + 0.7, net)
    d.rect("via4", x - 0.59, y - 0.59, x + 0.59, y + 0.59, net)
