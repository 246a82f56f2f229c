"""Floorplan of the comparator: four device rows with metal2 channels between them and the capacitors over them."""

import math

from . import draw
from .draw import Island, Pin

PAD_ROW = draw.PAD_GAP + draw.LICON + 0.08           # gate li below the diffusion
GAP = 0.3                                            # between islands in a row
TIE_GAP = 0.55                                       # after an island whose strap is tied past its end
RING_GAP = 0.3
WELL_SPACING = 1.27                                  # nwell.2a
CAP_MARGIN = 0.14                                    # metal3 around a capm (capm.3)
CAP_SPACING = 0.84                                   # capm.2a
CAPM_TO_METAL3 = 1.34                                # capm.11, to metal3 of another net
MIMCC = 0.32                                         # Magic's via3 area on a capm
VIA3 = 0.32
RISER_PITCH = draw.MET3 + 0.3
AREA_CAP, GROWTH = 2.0, 0.15


def cap_side(c_ff: float) -> float:
    """Side of one square cap_mim_m3_1 unit of c_ff, to 0.01 um, from the kit's model."""
    return round(math.sqrt(c_ff / AREA_CAP) - GROWTH, 2)


def islands(units: int) -> dict:
    n, p = "n", "p"
    pair = dict(kind=p, w=2.0, l=0.4, strap="TAIL", tied=("TAIL",))
    latch = dict(kind=n, w=1.0, l=1.0)
    cross = dict(kind=p, w=2.0, l=0.5, strap="VDD", tied=("VDD",))
    short = dict(l=0.15)
    return {
        # preamplifier pair: a dummy on the outside of each A finger, B in the middle
        "pair": [
            Island(**pair, diffs=["TAIL", "TAIL", "NO"], gates=["TAIL", "CN"]),
            Island(**pair, diffs=["PO", "TAIL", "PO"], gates=["REF", "REF"]),
            Island(**pair, diffs=["NO", "TAIL", "TAIL"], gates=["CN", "TAIL"]),
        ],
        "tail": [Island(kind=p, w=1.0, l=1.0, strap="VDD",
                        diffs=["VDD" if index % 2 == 0 else "TAIL" for index in range(units + 1)],
                        gates=["VBP"] * units)],
        "loads": [
            Island(kind=n, w=0.48, l=1.0, strap="VSS", tied=("VSS",), diffs=["VSS", "VSS", "PO"], gates=["VSS", "PO"]),
            Island(kind=n, w=0.48, l=1.0, strap="VSS", tied=("VSS",), diffs=["NO", "VSS", "VSS"], gates=["NO", "VSS"]),
            Island(kind=n, w=0.42, l=1.0, strap="VSS", tied=("VSS",), diffs=["VSS", "VSS", "PO"], gates=["VSS", "NO"]),
            Island(kind=n, w=0.42, l=1.0, strap="VSS", tied=("VSS",), diffs=["NO", "VSS", "VSS"], gates=["PO", "VSS"]),
        ],
        "inputs": [Island(kind=n, w=0.42, **short,
                          diffs=["VREF1", "CN", "CN", "VREF1", "REF", "VREF2", "REF", "VREF1"],
                          gates=["CLAMP", "CLAMP_B", "CLAMP", "SELREF_B", "SELREF", "SELREF", "SELREF_B"])],
        "reset": [Island(kind=p, w=0.42, **short,
                         diffs=["VCML", "X", "X", "VCML", "Y", "Y", "VCML"],
                         gates=["AZ_B", "AZ", "AZ_B", "AZ_B", "AZ", "AZ_B"])],
        "latch_pair": [
            Island(**latch, strap="VSS", tied=("VSS",), diffs=["VSS", "VSS"], gates=["VSS"]),
            Island(**latch, diffs=["P", "LT", "Q", "LT", "P"], gates=["X", "Y", "Y", "X"]),
            Island(**latch, strap="VSS", tied=("VSS",), diffs=["VSS", "VSS"], gates=["VSS"]),
        ],
        "latch_cross_n": [
            Island(kind=n, w=2.0, l=0.5, diffs=["P", "A"], gates=["B"]),
            Island(kind=n, w=2.0, l=0.5, diffs=["B", "Q"], gates=["A"]),
        ],
        "latch_tail": [Island(kind=n, w=2.0, **short, strap="VSS", diffs=["VSS", "LT", "VSS"], gates=["LATCH", "LATCH"])],
        "inverter_n": [Island(kind=n, w=0.42, **short, strap="VSS", diffs=["OUT", "VSS", "OUT_B"], gates=["A", "B"])],
        "inverter_p": [Island(kind=p, w=0.84, **short, strap="VDD", diffs=["OUT", "VDD", "OUT_B"], gates=["A", "B"])],
        "latch_cross_p": [
            Island(**cross, diffs=["VDD", "VDD", "A"], gates=["VDD", "B"]),
            Island(**cross, diffs=["B", "VDD", "VDD"], gates=["A", "VDD"]),
        ],
        "precharge": [Island(kind=p, w=0.42, **short, strap="VDD",
                             diffs=["VDD", "A", "VDD", "B", "VDD", "P", "VDD", "Q", "VDD"],
                             gates=["LATCH"] * 8)],
    }


def span(items: list, x: float) -> list:
    """x of each island in a row: items are (island, gap after it)."""
    out = []
    for island, gap in items:
        out.append(x)
        x += island.width + gap
    return out


def row_pins(placed: list, below: bool, skip=()) -> list:
    """Pins of a placed row: sources and drains (below=True, leaving upwards) or gates (leaving downwards)."""
    pins = []
    for item in placed:
        island = item.island
        if below:
            for x, net in zip(item.diff_x, island.diffs):
                if net != island.strap and net not in skip:
                    pins.append(Pin(net, x, item.sd_edge, True))
        else:
            for x, net in zip(item.gate_x, island.gates):
                if net not in island.tied and net not in skip:
                    pins.append(Pin(net, x, item.gate_edge, False))
    return pins


def draw_row(d, items, x, y):
    return [draw.place(d, island, left, y) for (island, _), left in zip(items, span(items, x))]


def ghost(items, x, y=0.0):
    """The row as it will be placed, with nothing drawn, for its pins."""
    out = []
    for (island, _), start in zip(items, span(items, x)):
        diff_x, gate_x = draw.columns(island, start)
        out.append(draw.Placed(island, start, y, diff_x, gate_x))
    return out


def row_width(items):
    return sum(island.width + gap for island, gap in items) - items[-1][1]


def top_of(placed):
    return max(item.extent()[3] for item in placed)


def extent(placed):
    boxes = [item.extent() for item in placed]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def ties(d, placed, to_y, first_left=False):
    """Straps and tied gates of a row down to the tap edge at to_y."""
    for index, item in enumerate(placed):
        island = item.island
        if island.strap:
            draw.tie(d, item, island.strap, to_y, right=not (first_left and index == 0))
        for net in island.tied:
            draw.tie_gates(d, item, net, to_y)


PINS = ("VREF1", "VREF2", "VCML", "VBP", "CLAMP", "CLAMP_B", "AZ", "AZ_B", "SELREF", "SELREF_B",
        "LATCH", "OUT", "OUT_B")
PROBES = ("X", "Y", "CN", "PO", "NO")


class Floorplan:
    """Rows at fixed x, channels between them, and metal3 risers for nets that span channels."""

    def __init__(self, units: int):
        g = islands(units)
        self.ring_pad = RING_GAP + draw.TAP
        self.lift = PAD_ROW + self.ring_pad
        x0 = 1.2
        self.x0 = x0
        ring_pad = self.ring_pad

        r1 = ([(g["latch_pair"][0], TIE_GAP), (g["latch_pair"][1], GAP), (g["latch_pair"][2], TIE_GAP)]
              + [(island, GAP) for island in g["latch_cross_n"]]
              + [(g["latch_tail"][0], TIE_GAP), (g["inverter_n"][0], TIE_GAP)])
        r2 = [(island, TIE_GAP) for island in g["loads"]]
        r2_side = [(g["inputs"][0], 0)]
        r3 = [(g["tail"][0], TIE_GAP)]
        r3_side = [(g["reset"][0], GAP), (g["inverter_p"][0], TIE_GAP)]
        r4 = [(island, TIE_GAP) for island in g["pair"]]
        r4_side = [(island, TIE_GAP) for island in g["latch_cross_p"]] + [(g["precharge"][0], TIE_GAP)]

        x2 = x0 + ring_pad
        x3 = x0 + ring_pad
        x4 = x0 + ring_pad
        self.rows = [
            [(r1, x0 + 0.6)],
            [(r2, x2), (r2_side, x2 + row_width(r2) + ring_pad + 0.5)],
            [(r3, x3), (r3_side, x3 + row_width(r3) + ring_pad + 0.5)],
            [(r4, x4), (r4_side, x4 + row_width(r4) + ring_pad + 0.18 + WELL_SPACING + 0.78)],
        ]
        self.tail_pin = x4 - ring_pad + draw.TAP / 2

        # pins of each channel, by x only
        ghosts = [sum((ghost(items, x) for items, x in row), []) for row in self.rows]
        self.pins = []
        for index in range(5):
            pins = []
            if index > 0:
                pins += row_pins(ghosts[index - 1], below=True)
            if index < 4:
                pins += row_pins(ghosts[index], below=False)
            if index == 3:
                pins.append(Pin("TAIL", self.tail_pin, 0.0, False))
            self.pins.append(pins)
        self.right = max(item.right for row in ghosts for item in row) + 0.6

    def channels_of(self, net):
        return [index for index, pins in enumerate(self.pins) if any(pin.net == net for pin in pins)]

    def risers(self, keep_out: list) -> dict:
        """x of a metal3 riser for every net with tracks in more than one channel."""
        nets = sorted({pin.net for pins in self.pins for pin in pins})
        spanning = {net: self.channels_of(net) for net in nets if len(self.channels_of(net)) > 1}
        taken = []                       # (x, first channel, last channel)
        out = {}
        for net in sorted(spanning, key=lambda name: -len(spanning[name])):
            first, last = spanning[net][0], spanning[net][-1]
            if net in PROBES:
                first, last = 0, 4          # a capacitor's strap may land anywhere along it
            xs = sorted(pin.x for index in spanning[net] for pin in self.pins[index] if pin.net == net)
            centre = xs[len(xs) // 2]
            candidates = sorted((self.x0 + 0.3 + step * 0.1 for step in range(int((self.right - self.x0) / 0.1))),
                                key=lambda x: abs(x - centre))
            for x in candidates:
                if any(abs(x - other) < RISER_PITCH and not (last < a or first > b) for other, a, b in taken):
                    continue
                if any(k[0] - 0.5 < x < k[1] + 0.5 for k in keep_out):
                    continue
                taken.append((x, first, last))
                out[net] = (x, spanning[net])
                break
            else:
                raise draw.ChannelError(f"no room for a riser of {net}")
        return out


def layout(units: int, c12_ff: int, c0_ff: int) -> draw.Drawing:
    d = draw.Drawing()
    plan = Floorplan(units)
    ring_pad, lift = plan.ring_pad, plan.lift
    tap_inner = draw.TAP - (draw.TAP - draw.LICON) / 2 - 0.05   # li of a tap, from its outer edge

    c12, c0 = cap_side(c12_ff), cap_side(c0_ff)
    cap_right = plan.right - 0.3
    cap_left = cap_right - max(c12, c0) - 2 * CAP_MARGIN
    risers = plan.risers(keep_out=[(cap_left - CAPM_TO_METAL3, cap_right + CAPM_TO_METAL3)])
    ends = [{} for _ in range(5)]
    for net, (x, channels) in risers.items():
        for index in channels:
            ends[index][net] = (x,)
    plans = [draw.plan(pins, ends[index]) for index, pins in enumerate(plan.pins)]
    track_y = []

    def wire(index, pins, bottom):
        track_y.append(draw.wire(d, pins, plans[index], bottom, ends[index]))

    (r1, x1), = plan.rows[0]
    (r2, x2), (r2_side, x2s) = plan.rows[1]
    (r3, x3), (r3_side, x3s) = plan.rows[2]
    (r4, x4), (r4_side, x4s) = plan.rows[3]

    # row 1, latch and inverters, over a p tap strip
    strip1 = draw.height(plans[0])
    y1 = strip1 + draw.TAP + 0.17 + PAD_ROW
    row1 = draw_row(d, r1, x1, y1)
    wire(0, row_pins(row1, below=False), 0.0)
    draw.strip(d, "p", plan.x0, row1[-1].right + 0.6, strip1, "VSS")
    ties(d, row1, strip1 + tap_inner, first_left=True)
    rails = [("VSS", strip1 + draw.TAP / 2)]

    # row 2, loads in their ring and the input switches
    bottom1 = top_of(row1)
    ring2 = bottom1 + draw.height(plans[1])
    y2 = ring2 + lift
    row2 = draw_row(d, r2, x2, y2)
    row2_side = draw_row(d, r2_side, x2s, y2)
    wire(1, row_pins(row1, below=True) + row_pins(row2 + row2_side, below=False), bottom1)
    box2 = draw.ring(d, "p", extent(row2), "VSS", RING_GAP)
    ties(d, row2, ring2 + tap_inner)
    rails.append(("VSS", ring2 + draw.TAP / 2))

    # row 3, tail in its ring, reset switches and the p inverters, in one well
    bottom2 = box2[3]
    ring3 = bottom2 + max(draw.height(plans[2]), 0.18 + 0.13 + 0.1)
    y3 = ring3 + lift
    row3 = draw_row(d, r3, x3, y3)
    row3_side = draw_row(d, r3_side, x3s, y3)
    wire(2, row_pins(row2 + row2_side, below=True) + row_pins(row3 + row3_side, below=False), bottom2)
    box3 = draw.ring(d, "n", extent(row3), "VDD", RING_GAP)
    draw.strip(d, "n", box3[2], plan.right, ring3, "VDD")
    ties(d, row3, ring3 + tap_inner)
    ties(d, row3_side, ring3 + tap_inner)
    top3 = max(box3[3], top_of(row3_side))
    d.rect("nwell", box3[0] - 0.18, box3[1] - 0.18, plan.right + 0.18, top3 + 0.18)
    rails.append(("VDD", ring3 + draw.TAP / 2))

    # row 4, the input pair in a well of its own, the latch's p devices in the supply's
    bottom3 = top3
    ring4 = bottom3 + max(draw.height(plans[3]), 0.36 + WELL_SPACING)
    y4 = ring4 + lift
    row4 = draw_row(d, r4, x4, y4)
    row4_side = draw_row(d, r4_side, x4s, y4)
    tail_tap = ring4 + draw.TAP / 2
    pin = plan.tail_pin
    d.rect("viali", pin - 0.085, tail_tap - 0.085, pin + 0.085, tail_tap + 0.085, "TAIL")
    wire(3, row_pins(row3 + row3_side, below=True) + row_pins(row4 + row4_side, below=False)
         + [Pin("TAIL", pin, tail_tap + 0.145, False)], bottom3)
    box4 = draw.ring(d, "n", extent(row4), "TAIL", RING_GAP)
    draw.strip(d, "n", x4s - 0.6, plan.right, ring4, "VDD")
    ties(d, row4, ring4 + tap_inner)
    ties(d, row4_side, ring4 + tap_inner)
    d.rect("nwell", box4[0] - 0.18, box4[1] - 0.18, box4[2] + 0.18, box4[3] + 0.18)
    top4 = max(box4[3], top_of(row4_side))
    d.rect("nwell", x4s - 0.78, ring4 - 0.18, plan.right + 0.18, top_of(row4_side) + 0.18)
    rails.append(("VDD", ring4 + draw.TAP / 2))

    # channel 4, over row 4
    wire(4, row_pins(row4 + row4_side, below=True), top4)
    top = top4 + draw.height(plans[4])

    # storage capacitors low in the cap column under the shield, C0 above them
    tab = 0.9
    straps = {}
    y = 1.0 + tab
    stored = []
    for upper, lower in (("Y", "NO"), ("X", "PO")):
        stored.append(capacitor(d, cap_right - CAP_MARGIN - c12, y, c12, upper, lower, risers, straps))
        y += c12 + CAPM_TO_METAL3 + CAP_MARGIN + tab
    box0 = capacitor(d, cap_right - CAP_MARGIN - c0, y + 1.0, c0, "CN", "IN", risers, straps)
    d.label("IN", "metal3", box0[0] + 0.5, box0[1] + 0.5)
    shield = (min(b[0] for b in stored) - SHIELD_MARGIN, min(b[1] for b in stored) - SHIELD_MARGIN,
              max(b[2] for b in stored) + SHIELD_MARGIN, max(b[3] for b in stored) + SHIELD_MARGIN)
    d.rect("metal5", *shield, "VSS")

    # risers between the channels' tracks
    for net, (x, channels) in risers.items():
        ys = [track_y[index][net] for index in channels]
        for y in ys:
            d.via2(x, y, net)
        ys += [y - draw.TRACK / 2 for y in straps.get(net, [])]
        d.riser(x, min(ys) + draw.TRACK / 2, max(ys) + draw.TRACK / 2, net)

    # supply rails on metal1 at both sides, each tap joined to its own on li
    left, right = plan.x0 - 1.0, plan.right + 0.5
    d.rect("metal1", left, 0.0, left + 0.5, top, "VSS")
    d.rect("metal1", right, 0.0, right + 0.5, top, "VDD")
    for net, y in rails:
        if net == "VSS":
            x, edge = left + 0.25, plan.x0 + 0.05
        else:
            x, edge = right + 0.25, plan.right - 0.05
        d.rect("locali", min(x, edge) - 0.085, y - 0.085, max(x, edge) + 0.085, y + 0.085, net)
        d.rect("viali", x - 0.085, y - 0.085, x + 0.085, y + 0.085, net)
    d.label("VSS", "metal1", left + 0.25, top / 2)

    # the shield reaches the VSS rail on metal5 and steps down to it
    middle = (shield[1] + shield[3]) / 2
    d.rect("metal5", left - 0.55, middle - 0.8, shield[0] + 0.1, middle + 0.8, "VSS")
    stack(d, left + 0.25, middle, "VSS")
    d.label("VDD", "metal1", right + 0.25, top / 2)

    # pins and probes on their tracks
    for net in PINS + PROBES:
        for index, tracks in enumerate(track_y):
            if net in tracks:
                xs = [pin.x for pin in plan.pins[index] if pin.net == net]
                d.label(net, "metal2", xs[0], tracks[net] + draw.TRACK / 2, port=net in PINS)
                break
    return d


SHIELD_MARGIN = 1.0


def capacitor(d, x, y, side, top, bottom, risers, straps):
    """A capm of side at (x, y) with its bottom plate's tab below it; both plates reach their risers on metal4."""
    d.rect("metal3", x - CAP_MARGIN, y - CAP_MARGIN - 0.9, x + side + CAP_MARGIN, y + side + CAP_MARGIN, bottom)
    d.rect("mimcap", x, y, x + side, y + side, top)
    middle = y + side / 2
    d.rect("mimcc", x + side / 2 - 0.5, middle - 0.5, x + side / 2 + 0.5, middle + 0.5, top)
    d.rect("metal4", x + side / 2 - 0.56, middle - 0.56, x + side / 2 + 0.56, middle + 0.56, top)
    via_y = y - CAP_MARGIN - 0.45
    for net, strap_y, start in ((top, middle, x + side / 2), (bottom, via_y, x + side / 2)):
        if net not in risers:
            continue
        if net == bottom:
            via3(d, start, via_y, bottom)
        target = risers[net][0]
        straps.setdefault(net, []).append(strap_y)
        d.rect("metal4", target - 0.225, strap_y - 0.225, start, strap_y + 0.225, net)
        via3(d, target, strap_y, net)
    return (x, y, x + side, y + side)


def via3(d, x, y, net):
    d.rect("metal3", x - 0.19, y - 0.19, x + 0.19, y + 0.19, net)
    d.rect("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2, net)
    d.rect("metal4", x - 0.225, y - 0.225, x + 0.225, y + 0.225, net)


def stack(d, x, y, net):
    """Vias from metal1 up to metal5 at one point."""
    d.rect("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13, net)
    d.rect("metal2", x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)
    d.rect("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14, net)
    d.rect("metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3, net)
    via3(d, x, y, net)
    d.rect("metal4", x - 0.7, y - 0.7, x + 0.7, y + 0.7, net)
    d.rect("via4", x - 0.59, y - 0.59, x + 0.59, y + 0.59, net)
