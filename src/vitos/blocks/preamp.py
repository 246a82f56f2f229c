"""A1 or A2 of the two-stage comparator as a cell of its own: tail, bias gate, PMOS pair and NMOS loads."""

from dataclasses import dataclass

from ..cells import switch
from ..cells.common import CellError, CellOutput
from . import draw, two_stage
from .draw import Island
from .oos_comparator import pair
from .oos_layout import (CLEAR_RAIL, INPUT_GAP, LEAST, RAIL, RING_GAP, RING_GAP_Y, STRIP_END, TAP_INNER, WELL_SPACING, Group, Row,
                         channel_pins, extent, pins_now, pins_of, placed_row, ring_contacts, ring_pins_of, row_edges,
                         row_width)


@dataclass(frozen=True)
class Stage:
    number: int
    name: str
    inputs: tuple
    outputs: tuple

    @property
    def tail(self):
        return f"TAIL{self.number}"

    @property
    def drain(self):
        return f"TD{self.number}"

    @property
    def ports(self):
        return " ".join(("VDD", "VSS", "VBP", "BIAS_EN_B") + self.inputs + self.outputs)

    @property
    def pins(self):
        return ("VBP", "BIAS_EN_B") + self.inputs + self.outputs

    def size(self, sizes: two_stage.Sizes, part: str):
        return getattr(sizes, f"{part}{self.number}")


STAGES = {1: Stage(1, "preamp", ("CN", "REF"), ("PO", "NO")),
          2: Stage(2, "preamp2", ("X", "Y"), ("P2", "N2"))}
FIRST = STAGES[1]
PORTS = FIRST.ports

GAP = 0.3                     # between islands in a row
RAIL_X = 0.1                  # a rail's centre from the ring edge under it
WELL_MARGIN = 0.18            # n-well past its ring
NDIFF_TO_WELL = 0.5           # an NMOS island beside a pair's well, its tap strip 0.13 clear of the well
SHIELD_OVERHANG = 0.4         # the VSS track past the stretch where the two outputs run side by side
# The two outputs' drain columns face each other across the gaps between the pair's islands, so
# their metal1 and viali stop this far in from the channel to cut the coupling between the outputs.
# The li carries the rest of each column.
DRAIN_REACH = 0.4


def name(ibias: float, stage: Stage = FIRST) -> str:
    if ibias == two_stage.DEFAULT[0]:
        return stage.name
    return f"{stage.name}_i{ibias:.1f}u".replace(".", "p")


def parts(sizes: two_stage.Sizes, stage: Stage = FIRST) -> dict:
    number = stage.number
    found = {f"pair{number}": pair(stage.size(sizes, "pair"), "p"),
             f"diode{number}": pair(stage.size(sizes, "diode"), "n"),
             "bias": switch.build(sizes.bias_gate, False, "p")}
    if stage.size(sizes, "cross"):
        found[f"cross{number}"] = pair(stage.size(sizes, "cross"), "n")
    return found


def netlist(ibias: float, units: int, sizes: two_stage.Sizes, stage: Stage = FIRST) -> str:
    found = parts(sizes, stage)
    cells = {key: part.name for key, part in found.items()}
    lines = [f"* {name(ibias, stage)}: A{stage.number} of the two-stage comparator, written by vitos.blocks.preamp "
             f"(tail {units} units of {two_stage.UNIT_CURRENT:g} uA)"]
    for spice in dict.fromkeys(part.spice for part in found.values()):
        lines.append(spice.rstrip())
    lines += [f".subckt {name(ibias, stage)} {stage.ports}"]
    lines += two_stage.stage(str(stage.number), stage.tail, stage.inputs, stage.outputs, units, cells,
                             sizes.tail_unit, sizes.tail_dummies)
    lines += [".ends", ""]
    return "\n".join(lines)


def stage_of(number: str | int) -> Stage:
    try:
        return STAGES[int(number)]
    except (KeyError, ValueError):
        raise CellError(f"stage {number!r} is neither 1 (A1) nor 2 (A2)") from None


def build(ibias: str | float = two_stage.DEFAULT[0], sizes: two_stage.Sizes = two_stage.Sizes(),
          stage: str | int = 1) -> CellOutput:
    """The cell of A1 or A2; ibias is A1's tail current in both, and A2's tail follows at sizes.ratio2."""
    stage = stage_of(stage)
    ibias = two_stage.current(ibias)
    units = two_stage.split(ibias, sizes.ratio2)[stage.number - 1]
    top = name(ibias, stage)
    return CellOutput(top, layout(units, sizes, stage).tcl(top), netlist(ibias, units, sizes, stage))


# floorplan

def pair_islands(size: tuple, stage: Stage = FIRST) -> list:
    """Dummy, ABBA fingers and dummy, split where two neighbours have different drains."""
    w, l, fingers = size
    if fingers % 4:
        raise CellError(f"the pair's layout takes ABBA fingers in fours, not {fingers}")
    tail = stage.tail
    drains = {"A": stage.outputs[1], "B": stage.outputs[0]}
    gates = {"A": stage.inputs[0], "B": stage.inputs[1], "D": tail}
    order = "D" + "ABBA" * (fingers // 4) + "D"
    out, diffs, nets = [], [tail], []
    for finger in order:
        drain = drains.get(finger, tail)
        if diffs[-1] == drain:
            diffs.append(tail)
        elif diffs[-1] == tail:
            diffs.append(drain)
        else:
            out.append((diffs, nets))
            diffs, nets = [drain, tail], []
        nets.append(gates[finger])
    out.append((diffs, nets))
    common = dict(kind="p", w=w, l=l, strap=tail, tied=(tail,), direct=True, trim=stage.outputs,
                  reach=DRAIN_REACH)
    return [Island(**common, diffs=diffs, gates=nets) for diffs, nets in out]


def load_islands(sizes: two_stage.Sizes, stage: Stage = FIRST) -> list:
    """The cross-coupled pair outside the diodes, each pair with a dummy at both ends; the first output on the left."""
    high, low = stage.outputs
    diode, cross = stage.size(sizes, "diode"), stage.size(sizes, "cross")

    def island(size, diffs, gates):
        w, l, _ = size
        return Island(kind="n", w=w, l=l, strap="VSS", tied=("VSS",), direct=True, diffs=diffs, gates=gates)

    middle = [island(diode, ["VSS", "VSS", high], ["VSS", high]),
              island(diode, [low, "VSS", "VSS"], [low, "VSS"])]
    if not cross:
        return middle
    return ([island(cross, ["VSS", "VSS", high], ["VSS", low])] + middle
            + [island(cross, [low, "VSS", "VSS"], [high, "VSS"])])


def tail_islands(units: int, sizes: two_stage.Sizes, stage: Stage = FIRST) -> list:
    w, l = sizes.tail_unit
    drain = stage.drain
    diffs = ["VDD" if index % 2 == 0 else drain for index in range(units + 1)]
    gates = ["VBP"] * units
    if sizes.tail_dummies:
        diffs, gates = ["VDD"] + diffs + ["VDD"], ["VDD"] + gates + ["VDD"]
    tail = Island(kind="p", w=w, l=l, strap="VDD", direct=True, tied=("VDD",) if sizes.tail_dummies else (),
                  diffs=diffs, gates=gates)
    gate = Island(kind="p", w=sizes.bias_gate, l=switch.LENGTH, diffs=[drain, stage.tail, drain],
                  gates=["BIAS_EN_B"] * 2)
    return [tail, gate]


def floorplan(units: int, sizes: two_stage.Sizes, stage: Stage = FIRST,
              switches: tuple = ((), (), ())) -> tuple[list, float, float, float]:
    """Both rows, the axis that the pair and the loads share, and the x of the VDD and VSS rails. Switches
    given as islands left and right of the loads stand in their row on tap strips that run into the loads'
    ring, and those given right of the pair stand in its row on a strip of their own."""
    ring_pad = RING_GAP + draw.TAP
    after = lambda items: [(island, GAP) for island in items]
    pair_items = after(pair_islands(stage.size(sizes, "pair"), stage))
    load_items = after(load_islands(sizes, stage))
    tail_items = after(tail_islands(units, sizes, stage))

    # the pair's ring and the tail's ring keep their wells WELL_SPACING apart
    to_pair = ring_pad + 2 * WELL_MARGIN + WELL_SPACING + ring_pad
    tail_left = WELL_MARGIN + ring_pad + row_width(tail_items) + to_pair + row_width(pair_items) / 2
    loads_left = row_width(load_items) / 2 + ring_pad
    axis = max(tail_left, loads_left)
    pair = Group(pair_items, axis - row_width(pair_items) / 2, ("n", stage.tail), ring=True, well=True,
                 pin=stage.tail)
    tail = Group(tail_items, pair.x - to_pair - row_width(tail_items), ("n", "VDD"), ring=True, well=True,
                 rail=True)
    loads = Group(load_items, axis - row_width(load_items) / 2, ("p", "VSS"), ring=True, rail=True)
    beside = [loads]
    joined = INPUT_GAP + draw.TAP
    left_items, right_items, pair_items = ([(island, GAP) for island in items] for items in (tuple(switches) + ((),))[:3])
    first_row = [tail, pair]
    if pair_items:
        first_row.append(Group(pair_items, pair.right() + WELL_MARGIN + NDIFF_TO_WELL, ("p", "VSS"), rail=True))
    if left_items:
        x = loads.x - ring_pad - INPUT_GAP - row_width(left_items)
        beside.insert(0, Group(left_items, x, ("p", "VSS"), ends=(STRIP_END, joined)))
    if right_items:
        beside.append(Group(right_items, loads.right() + INPUT_GAP, ("p", "VSS"), rail=True,
                            ends=(joined, STRIP_END)))
    # switches at a row's end keep their metal1 off the rail there
    left = min(tail.x - ring_pad, beside[0].x - (CLEAR_RAIL if left_items else ring_pad))
    right = max(beside[-1].right() + (CLEAR_RAIL if right_items else 0), pair.right() + WELL_MARGIN,
                first_row[-1].right() + (CLEAR_RAIL if pair_items else 0))
    return [Row(first_row), Row(beside, up=True)], axis, left + RAIL_X, right - RAIL_X


# channels

def shielded(pins, ends, outputs, axis, top=None, mirror=True):
    """Tracks with the two outputs two apart and VSS between them, either way up, top first if given.
    The VSS track reaches as far on both sides of the axis, or, unmirrored, only along both outputs."""
    spans = draw.spans_of(pins, ends)
    low = max(spans[net][0] for net in outputs) - SHIELD_OVERHANG
    high = min(spans[net][1] for net in outputs) + SHIELD_OVERHANG
    half = max(axis - low, high - axis)
    ends = dict(ends, VSS=[axis - half, axis + half] if mirror else [low, high])
    orders = sorted((outputs[::-1], outputs), key=lambda order: order[1] != top)
    first_error = None
    for bottom, upper in orders:
        try:
            return draw.plan(pins, ends, fixed={bottom: 0, "VSS": 1, upper: 2}), ends
        except draw.ChannelError as error:
            first_error = first_error or error
    raise first_error


def layout(units: int, sizes: two_stage.Sizes = two_stage.Sizes(), stage: Stage = FIRST,
           switches: tuple = ((), (), ())) -> draw.Drawing:
    d = draw.Drawing()
    rows, axis, vdd_x, vss_x = floorplan(units, sizes, stage, switches)
    first, second = stage.outputs
    count = len(rows)
    ghosts = [placed_row(row, None, 0.0, ghost=True) for row in rows]
    pins = [channel_pins(rows, ghosts, index) + ring_pins_of(rows, index) for index in range(count + 1)]
    ring_pins = ring_contacts(rows)

    # The outputs rise on metal3 from channel 1 to channel 2, mirror images about the axis, the first
    # output over the pair's first tail column past its own innermost drain right of the axis
    drain = min(pin.x for pin in pins[1] if pin.net == first and pin.below and pin.x > axis)
    sources = [x for item in ghosts[0][1] for x in item.sd(stage.tail)]
    offset = min(x for x in sources if x > drain) - axis
    risers = {first: axis + offset, second: axis - offset}
    ends = [{}, {net: [x] for net, x in risers.items()}, {net: [x] for net, x in risers.items()}]
    # The output that channel 1 puts on top stays on top in channel 2. With it below there, it would
    # carry the long riser across both shields and the other output's track.
    plans = [draw.plan(pins[0])]
    above = None
    for index in (1, 2):
        # An equalizer beside the loads draws both outputs out to one side, and a mirrored shield would
        # then reach as far out on the other.
        found, ends[index] = shielded(pins[index], ends[index], stage.outputs, axis, above, mirror=not any(switches))
        above = max(stage.outputs, key=found.get)
        plans.append(found)

    # rows and channels from the bottom up
    y = 0.0
    track_y, placed, edges = [], [], []
    channel = lambda index: pins_now(rows, placed, index, ring_pins, edges)
    for index, row in enumerate(rows):
        upper = pins_of(sum(ghosts[index], []), gates=not row.up, below=False)
        if index == 0:
            below, y = draw.fit(plans[index], [], upper, 0.0, 0.0)
        else:
            lower = [pin for pin in channel(index) if pin.below]
            below, y = draw.fit(plans[index], lower, upper, y, LEAST[index])
        groups = placed_row(row, d, y)
        bottom, top, taps = row_edges(row, groups, y)
        placed.append(groups)
        edges.append((bottom, top, taps))
        track_y.append(draw.wire(d, channel(index), plans[index], below, ends[index]))
        y = top
    lower = channel(count)
    base, _ = draw.fit(plans[count], lower, [], y, 0.0)
    track_y.append(draw.wire(d, lower, plans[count], base, ends[count]))
    top_edge = max(y, base + draw.height(plans[count]))

    # rings, ties and wells
    for row, groups, (_, _, taps) in zip(rows, placed, edges):
        for group, items, box in zip(row.groups, groups, taps):
            kind, net = group.tap
            if group.ring:
                draw.ring(d, kind, extent(items), net, RING_GAP, RING_GAP_Y)
            else:
                draw.strip(d, kind, box[0], box[2], box[1], net)
            to_y = box[1] + TAP_INNER if not row.up else box[3] - TAP_INNER
            for item in items:
                island = item.island
                if island.strap:
                    # the strap's columns run straight on to the ring's near side
                    if not row.up:
                        strap, ring_y = item.top - draw.CONTACT_INSET, box[3] - draw.TAP / 2
                    else:
                        strap, ring_y = item.y + draw.CONTACT_INSET, box[1] + draw.TAP / 2
                    for centre in item.sd(island.strap):
                        d.rect("locali", centre - draw.LICON / 2, min(strap, ring_y), centre + draw.LICON / 2,
                               max(strap, ring_y), island.strap)
                for tied in island.tied:
                    draw.tie_gates(d, item, tied, to_y)
            if group.well:
                d.rect("nwell", box[0] - WELL_MARGIN, box[1] - WELL_MARGIN, box[2] + WELL_MARGIN,
                       box[3] + WELL_MARGIN)

    # the tail net from the pair's ring
    for index, group, channel, x in ring_pins:
        box = edges[index][2][rows[index].groups.index(group)]
        middle = box[3] - draw.TAP / 2 if channel == index + 1 else box[1] + draw.TAP / 2
        d.rect("viali", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085, group.pin)

    # risers
    for net, x in risers.items():
        low, high = track_y[1][net], track_y[2][net]
        d.via2(x, low, net, toward=1)
        d.via2(x, high, net, toward=-1)
        d.riser(x, low + draw.TRACK / 2, high + draw.TRACK / 2, net)

    # The lower output's uprights in channel 2 run on to the top of the upper output's track, as the
    # upper output's own do, so that both carry the same metal1 over the loads' ring and the shield.
    lower_net, upper_net = sorted(stage.outputs, key=plans[count].get)
    for pin in lower:
        if pin.net == lower_net:
            d.stub(pin.x, track_y[count][lower_net], track_y[count][upper_net] + draw.TRACK, pin.net)

    # shields joined on the axis, and to the loads' ring under the upper one
    low, high = track_y[1]["VSS"], track_y[2]["VSS"]
    d.via2(axis, low, "VSS", toward=1)
    d.via2(axis, high, "VSS", toward=-1)
    d.riser(axis, low + draw.TRACK / 2, high + draw.TRACK / 2, "VSS")
    ring_y = edges[1][2][0][3] - draw.TAP / 2
    d.rect("viali", axis - draw.LICON / 2, ring_y - draw.LICON / 2, axis + draw.LICON / 2, ring_y + draw.LICON / 2,
           "VSS")
    d.drop(axis, ring_y - draw.LICON / 2 - 0.06, high, "VSS")

    # supply rails on metal1 over the rings' outer sides
    for net, x in (("VDD", vdd_x), ("VSS", vss_x)):
        d.rect("metal1", x - RAIL / 2, 0.0, x + RAIL / 2, top_edge, net)
        d.label(net, "metal1", x, top_edge / 2)
    for row, (_, _, taps) in zip(rows, edges):
        for group, box in zip(row.groups, taps):
            if not group.rail:
                continue
            net = group.tap[1]
            x = vdd_x if net == "VDD" else vss_x
            y_tap = box[1] + draw.TAP / 2 if not row.up else box[3] - draw.TAP / 2
            edge = box[0] + 0.05 if net == "VDD" else box[2] - 0.05
            d.rect("locali", min(x, edge) - 0.085, y_tap - 0.085, max(x, edge) + 0.085, y_tap + 0.085, net)
            d.rect("viali", x - 0.085, y_tap - 0.085, x + 0.085, y_tap + 0.085, net)

    # ports, the tail net and the switches' nets on their tracks
    extra = [net for items in switches for island in items for net in island.diffs + island.gates]
    for net in dict.fromkeys(stage.pins + (stage.tail,) + tuple(extra)):
        for index, tracks in enumerate(track_y):
            if net in tracks:
                xs = [pin.x for pin in pins[index] if pin.net == net]
                d.label(net, "metal2", xs[0], tracks[net] + draw.TRACK / 2, port=net in stage.pins)
                break
    return d
