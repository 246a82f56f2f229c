"""The two-stage comparator's StrongARM latch, its output inverters and the reset switches S5 and S6."""

import dataclasses

from ..cells import switch
from ..cells.common import CellError, CellOutput
from ..cells.rules import NWELL_MARGIN
from . import draw, two_stage
from .draw import Island
from .oos_comparator import pair
from .oos_layout import (CLEAR_RAIL, LEAST, RAIL, RAIL_X, RISER_PITCH, SWAP, TAP_INNER, TIE_GAP, TWIST, Group,
                         Row, channel_pins, extent, pins_now, pins_of, place_risers, placed_row, rename, row_edges,
                         twisted_plan, via3)

NAME = "latch"
PORTS = "VDD VSS LP LN VCML AZ2 AZ2_B LATCH OUT OUT_B"
PINS = ("LP", "LN", "VCML", "AZ2", "AZ2_B", "LATCH", "OUT", "OUT_B")
PROBES = ("A", "B")

# oos_layout's riser placer and side names count the one-stage block's channels, in which
# this cell's three are channels 2 to 4
FIRST = 2
MIRROR = dict(SWAP, LP="LN", LN="LP")
PARTNERS = {"A": "B", "P": "Q", "LP": "LN", "OUT": "OUT_B"}
PARTNERS.update({second: first for first, second in PARTNERS.items()})


def parts(sizes: two_stage.Sizes) -> dict:
    return {"reset": switch.build(sizes.switch_p, True, "p"),
            "latch_pair": pair(sizes.latch_pair, "n"),
            "latch_cross": pair(sizes.latch_cross_p, "p"),
            "latch_tail": switch.build(sizes.latch_tail, False, "n"),
            "precharge": switch.build(sizes.latch_reset, False, "p")}


def netlist(sizes: two_stage.Sizes) -> str:
    found = parts(sizes)
    cell = {key: part.name for key, part in found.items()}
    lines = [f"* {NAME}: latch of the two-stage comparator, written by vitos.blocks.latch"]
    for spice in dict.fromkeys(part.spice for part in found.values()):
        lines.append(spice.rstrip())
    resets, core, inverters = two_stage.output_lines(cell, sizes)
    lines += [f".subckt {NAME} {PORTS}", *resets, *core, *inverters, ".ends", ""]
    return "\n".join(lines)


def build(sizes: two_stage.Sizes = two_stage.Sizes()) -> CellOutput:
    return CellOutput(NAME, layout(sizes).tcl(NAME), netlist(sizes))


# floorplan

def mirrored(island: Island) -> Island:
    swap = lambda nets: [PARTNERS.get(net, net) for net in reversed(nets)]
    return dataclasses.replace(island, diffs=swap(island.diffs), gates=swap(island.gates),
                               lengths=tuple(reversed(island.lengths)))


def islands(sizes: two_stage.Sizes) -> tuple[list, Island, list, Island]:
    """The A half of the NMOS row from the outside in, the tail on the axis, and the same for the PMOS row."""
    pair_w, pair_l, pair_fingers = sizes.latch_pair
    cross_w, cross_l, cross_fingers = sizes.latch_cross_n
    p_w, p_l, p_fingers = sizes.latch_cross_p
    if pair_fingers % 4 or cross_fingers % 2 or p_fingers % 4:
        raise CellError("the latch's layout takes both its pairs in fours of fingers, and N3 and N4 in twos")
    if cross_w != pair_w:
        raise CellError("N3 and N4 share their island with the latch pair, so they take its width")
    n_w, p_inverter = sizes.inverter
    short = dict(l=switch.LENGTH)

    # N3 on the outer side shares its sources P with the pair's drains
    inputs = pair_fingers // 2
    side = ["P", "A"] * (cross_fingers // 2) + ["P"] + ["LT", "P"] * (inputs // 2)
    lower = [
        Island(kind="n", w=n_w, **short, strap="VSS", diffs=["OUT", "VSS"], gates=["A"]),
        Island(kind="n", w=pair_w, l=pair_l, strap="VSS", tied=("VSS",), diffs=["VSS", "VSS"], gates=["VSS"]),
        Island(kind="n", w=pair_w, l=pair_l, diffs=side, gates=["B"] * cross_fingers + ["LP"] * inputs,
               lengths=(cross_l,) * cross_fingers + (pair_l,) * inputs),
    ]
    tail = Island(kind="n", w=sizes.latch_tail, **short, strap="VSS",
                  diffs=["VSS", "LT", "VSS", "LT", "VSS"], gates=["LATCH"] * 4)

    upper = [
        Island(kind="p", w=p_inverter, **short, strap="VDD", diffs=["OUT", "VDD"], gates=["A"]),
        Island(kind="p", w=sizes.latch_reset, **short, strap="VDD", diffs=["VDD", "P", "VDD", "A", "VDD"],
               gates=["LATCH"] * 4),
        Island(kind="p", w=p_w, l=p_l, strap="VDD", tied=("VDD",),
               diffs=["VDD", "VDD"] + ["A", "VDD"] * (p_fingers // 4), gates=["VDD"] + ["B"] * (p_fingers // 2)),
    ]
    resets = Island(kind="p", w=sizes.switch_p, **short, diffs=["VCML", "LP", "LP", "VCML", "LN", "LN", "VCML"],
                    gates=["AZ2_B", "AZ2", "AZ2_B", "AZ2_B", "AZ2", "AZ2_B"])
    return lower, tail, upper, resets


def whole_row(side: list, middle: Island) -> list:
    items = side + [middle] + [mirrored(island) for island in reversed(side)]
    return [(island, TIE_GAP) for island in items]


def to_centre(items: list) -> float:
    """From a row's left end to the centre of its middle island."""
    index = len(items) // 2
    return sum(island.width + gap for island, gap in items[:index]) + items[index][0].width / 2


def floorplan(sizes: two_stage.Sizes) -> tuple[list, float, dict]:
    """Both rows on one axis, the axis, and the x of the VDD and VSS rails."""
    lower, tail, upper, resets = islands(sizes)
    lower_items, upper_items = whole_row(lower, tail), whole_row(upper, resets)
    axis = CLEAR_RAIL + max(to_centre(lower_items), to_centre(upper_items))
    latch = Group(lower_items, axis - to_centre(lower_items), ("p", "VSS"), rail=True)
    tops = Group(upper_items, axis - to_centre(upper_items), ("n", "VDD"), well=True, rail=True)
    right = max(group.x + group.width for group in (latch, tops))
    rails = {"VDD": RAIL_X, "VSS": right + CLEAR_RAIL - RAIL_X}
    return [Row([latch], fixed=True), Row([tops], up=True, fixed=True)], axis, rails


# channels

def risers_of(pins: list, axis: float, rails: dict) -> list:
    """Metal3 risers as (net, x, track name in each channel): LP and LN over the pair's innermost gates,
    the others from oos_layout's placer."""
    inner = max(pin.x for pin in pins[0] if pin.net == "LP")
    inputs = {"LP": inner, "LN": 2 * axis - inner}
    keep_out = [(x - RISER_PITCH, x + RISER_PITCH, channel) for x in inputs.values()
                for channel in (FIRST, FIRST + 1)]
    placed = place_risers([[]] * FIRST + pins, keep_out, rails["VDD"], rails["VSS"], axis, skip=tuple(inputs))
    out = [(riser.net, riser.x, {index - FIRST: name for index, name in riser.tracks.items()}) for riser in placed]
    out += [(net, x, {0: net, 1: net}) for net, x in inputs.items()]
    return out


def check_inputs_apart(plan: dict, pins: list, ends: dict):
    """LP and LN never take neighbouring tracks where their spans overlap."""
    if "LP" not in plan or "LN" not in plan:
        return
    spans = draw.spans_of(pins, ends)
    (a0, a1), (b0, b1) = spans["LP"], spans["LN"]
    if abs(plan["LP"] - plan["LN"]) <= 1 and a0 < b1 + draw.STUB and b0 < a1 + draw.STUB:
        raise draw.ChannelError("LP and LN run side by side")


def layout(sizes: two_stage.Sizes = two_stage.Sizes()) -> draw.Drawing:
    d = draw.Drawing()
    rows, axis, rails = floorplan(sizes)
    count = len(rows)
    ghosts = [placed_row(row, None, 0.0, ghost=True) for row in rows]
    side = lambda found, index: rename(found, index + FIRST, axis)
    pins = [side(channel_pins(rows, ghosts, index), index) for index in range(count + 1)]

    risers = risers_of(pins, axis, rails)
    ends = [{} for _ in range(count + 1)]
    for net, x, tracks in risers:
        for index, name in tracks.items():
            ends[index].setdefault(name, []).append(x)
    top = count
    for name, x in (("A<", axis - TWIST[0]), ("B>", axis + TWIST[0]), ("B<", axis - TWIST[1]),
                    ("A>", axis + TWIST[1])):
        ends[top].setdefault(name, []).append(x)
    plans = [draw.plan_mirrored(pins[index], ends[index], axis, MIRROR) for index in range(count)]
    plans.append(twisted_plan(pins[top], ends[top], axis))
    for index, plan in enumerate(plans):
        check_inputs_apart(plan, pins[index], ends[index])

    # rows and channels from the bottom up
    y = 0.0
    track_y, placed, edges = [], [], []
    for index, row in enumerate(rows):
        upper = side(pins_of(sum(ghosts[index], []), gates=not row.up, below=False), index)
        if index == 0:
            below, y = draw.fit(plans[index], [], upper, 0.0, 0.0)
        else:
            lower = [pin for pin in side(pins_now(rows, placed, index, [], edges), index) if pin.below]
            below, y = draw.fit(plans[index], lower, upper, y, LEAST[FIRST + 1])
        groups = placed_row(row, d, y)
        bottom, row_top, taps = row_edges(row, groups, y)
        placed.append(groups)
        edges.append((bottom, row_top, taps))
        track_y.append(draw.wire(d, side(pins_now(rows, placed, index, [], edges), index), plans[index], below,
                                 ends[index]))
        y = row_top
    lower = side(pins_now(rows, placed, count, [], edges), count)
    base, _ = draw.fit(plans[count], lower, [], y, 0.0)
    track_y.append(draw.wire(d, lower, plans[count], base, ends[count]))
    top_edge = max(y, base + draw.height(plans[count]))

    # strips, ties and the well
    for row, groups, (_, _, taps) in zip(rows, placed, edges):
        for group, items, box in zip(row.groups, groups, taps):
            kind, net = group.tap
            draw.strip(d, kind, box[0], box[2], box[1], net)
            to_y = box[1] + TAP_INNER if not row.up else box[3] - TAP_INNER
            for item in items:
                island = item.island
                if island.strap:
                    # ties face the axis, so that both halves match
                    draw.tie(d, item, island.strap, to_y, right=item.x + island.width / 2 <= axis + 1e-6)
                for tied in island.tied:
                    draw.tie_gates(d, item, tied, to_y)
            if group.well:
                area = extent(items)
                d.rect("nwell", box[0] - NWELL_MARGIN, min(box[1], area[1]) - NWELL_MARGIN, box[2] + NWELL_MARGIN,
                       max(box[3], area[3]) + NWELL_MARGIN)

    # risers
    for net, x, tracks in risers:
        ys = [track_y[index][name] for index, name in tracks.items()]
        for y_track in ys:
            d.via2(x, y_track, net, toward=(y_track == min(ys)) - (y_track == max(ys)))
        d.riser(x, min(ys) + draw.TRACK / 2, max(ys) + draw.TRACK / 2, net)

    # A and B change over at the axis, A on metal3 and B on metal4
    low, high = track_y[top]["A<"] + draw.TRACK / 2, track_y[top]["B<"] + draw.TRACK / 2
    near, far = axis - TWIST[0], axis + TWIST[1]
    bar = high + 0.1
    d.via2(near, track_y[top]["A<"], "A")
    d.riser(near, low, bar, "A")
    d.rect("metal3", near - draw.MET3 / 2, bar - draw.MET3 / 2, far + draw.MET3 / 2, bar + draw.MET3 / 2, "A")
    d.via2(far, track_y[top]["A>"], "A")
    near, far = axis - TWIST[1], axis + TWIST[0]
    for x, track in ((near, "B<"), (far, "B>")):
        d.via2(x, track_y[top][track], "B")
        via3(d, x, track_y[top][track] + draw.TRACK / 2, "B")
    d.rect("metal4", near - 0.225, low - 0.225, near + 0.225, high + 0.225, "B")
    d.rect("metal4", near - 0.225, low - 0.225, far + 0.225, low + 0.225, "B")

    # supply rails on metal1 at both sides, each strip joined to its own
    for net, x in rails.items():
        d.rect("metal1", x - RAIL / 2, 0.0, x + RAIL / 2, top_edge, net)
        d.label(net, "metal1", x, top_edge / 2)
    for row, (_, _, taps) in zip(rows, edges):
        for group, box in zip(row.groups, taps):
            net = group.tap[1]
            x = rails[net]
            y_tap = box[1] + draw.TAP / 2 if not row.up else box[3] - draw.TAP / 2
            edge = box[0] + 0.05 if net == "VDD" else box[2] - 0.05
            d.rect("locali", min(x, edge) - 0.085, y_tap - 0.085, max(x, edge) + 0.085, y_tap + 0.085, net)
            d.rect("viali", x - 0.085, y_tap - 0.085, x + 0.085, y_tap + 0.085, net)

    # ports, A and B on their tracks
    for net in PINS + PROBES:
        for index, tracks in enumerate(track_y):
            name = net if net in tracks else net + "<" if net + "<" in tracks else None
            if name:
                xs = [pin.x for pin in pins[index] if pin.net == name] + ends[index].get(name, [])
                d.label(net, "metal2", bare(xs), tracks[name] + draw.TRACK / 2, port=net in PINS)
                break
    return d


def bare(xs: list) -> float:
    """An x on a track clear of its vias: the middle of the widest gap between them, or past the last."""
    xs = sorted(xs)
    gaps = [(high - low, (low + high) / 2) for low, high in zip(xs, xs[1:])]
    widest = max(gaps, default=(0.0, 0.0))
    if widest[0] > draw.VIA2[0] + 0.1:
        return widest[1]
    return xs[-1] + draw.STUB / 2 - 0.01
