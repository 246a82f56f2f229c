"""Hand-placed block layout: shapes with their nets, written out as Magic Tcl."""

from dataclasses import dataclass, field

from ..cells import rules
from ..cells.common import CellError

# sky130 rules that the block draws to, in um
LICON = rules.LICON
CONTACT_INSET = 0.09          # licon from the diffusion's ends, so that li can pass it by 0.08 (li.5)
STRAP_GAP = 0.08 + 0.17       # from a contact's end to the li strap beyond it
END_COLUMN = 0.29             # outer source or drain, one contact wide
SHORT_COLUMN = 0.39           # inner column beside gates under 0.33 um, so their pads keep 0.21 um
GATE_PAD = 0.33               # poly around a gate contact, in x
PAD_GAP = 0.24                # gate contact from the diffusion (licon.9 with psdm.5a for PMOS)
ENDCAP = 0.13                 # poly past the diffusion
STUB = 0.32                   # metal1 upright: via1 0.15 with 0.085 on both sides
TRACK = 0.26                  # metal2 track: via1 0.15 with 0.055 above and below
TRACK_PITCH = 0.42
MIN_STUB = 0.28               # metal1 upright with its 0.083 um2 of area (met1.6)
CHANNEL_EDGE = 0.0            # from a channel's edge to its first track
VIA1 = rules.VIA1_SIDE        # Magic's via1 area, the cut with 0.055 all round
VIA2 = (0.37, 0.28)           # Magic's via2 area, long side along the track
MET3 = 0.33
TAP = rules.TAP_WIDTH         # tap diffusion with one licon row
DIRECT_SIDE = 0.11            # past the diffusion, so that a ring 0.17 further out keeps its tap 0.28 away
# li from an island's strap to its tap past the island's end, merged into the end column's li
TIE = (-(END_COLUMN - LICON) / 2, LICON - (END_COLUMN - LICON) / 2)


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str | None = None


@dataclass
class Drawing:
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def rect(self, layer, x1, y1, x2, y2, net=None):
        self.shapes.append(Shape(layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), net))

    def label(self, net, layer, x, y, port=True):
        self.labels.append((net, layer, x, y, port))

    def tcl(self, name):
        out = ["tech unlock *", "snap internal", f"load {name} -silent", "box values 0 0 0 0"]
        for shape in self.shapes:
            x1, y1, x2, y2 = shape.box
            out.append(f"box {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um\npaint {shape.layer}")
        for net, layer, x, y, port in self.labels:
            out.append(f"box {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um\n"
                       f"label {net} FreeSans 0.1um 0 0 0 c {layer}")
            if port:
                out.append("port make")
        out += ["select top cell", f"save {name}", f"gds write {name}.gds", "quit -noprompt", ""]
        return "\n".join(out)

    # wiring

    def stub(self, x, y1, y2, net):
        """Metal1 upright centred on x."""
        self.rect("metal1", x - STUB / 2, y1, x + STUB / 2, y2, net)

    def track(self, net, x1, x2, y):
        """Metal2 track with its lower edge at y, running past x1 and x2 far enough to hold a via."""
        self.rect("metal2", x1 - STUB / 2, y, x2 + STUB / 2, y + TRACK, net)

    def via1(self, x, y, net):
        """Via1 on a track whose lower edge is at y."""
        self.rect("via1", x - VIA1 / 2, y, x + VIA1 / 2, y + VIA1, net)

    def drop(self, x, y_from, track_y, net):
        """Metal1 from y_from to a track, covering the via1 onto it, and at least MIN_STUB long."""
        low, high = min(y_from, track_y), max(y_from, track_y + TRACK)
        if high - low < MIN_STUB:
            if track_y > y_from:
                low = high - MIN_STUB
            else:
                high = low + MIN_STUB
        self.stub(x, low, high, net)
        self.via1(x, track_y, net)
        return low, high

    def via2(self, x, y, net, toward=0):
        """Via2 with metal3 around it on a track whose lower edge is at y. At the end of a riser
        (toward +1 up or -1 down) the metal3 reaches only the riser's way, which gives it its area."""
        long, short = VIA2
        middle = y + TRACK / 2
        self.rect("metal2", x - long / 2, middle - short / 2, x + long / 2, middle + short / 2, net)
        self.rect("via2", x - short / 2, middle - short / 2, x + short / 2, middle + short / 2, net)
        below = MET3 / 2 if toward > 0 else 0.4
        above = MET3 / 2 if toward < 0 else 0.4
        self.rect("metal3", x - MET3 / 2, middle - below, x + MET3 / 2, middle + above, net)

    def riser(self, x, y1, y2, net):
        """Metal3 upright between two via2 centres."""
        self.rect("metal3", x - MET3 / 2, y1, x + MET3 / 2, y2, net)


@dataclass
class Island:
    """One diffusion with its gates in a row: diffs has one net more than gates."""
    kind: str
    w: float
    l: float
    diffs: list
    gates: list
    strap: str | None = None      # net joined on li beyond the sources and drains
    up: bool = False              # gate contacts above the diffusion
    tied: tuple = ()              # gate nets taken to a tap on li, with no metal1
    lengths: tuple = ()           # each gate's length where they differ; l otherwise
    direct: bool = False          # the strap's columns run straight on to a ring, with no strap along
    trim: tuple = ()              # source and drain nets whose viali and metal1 stop short
    reach: float = 0.0            # length of a trimmed column's metal1, from its channel side

    @property
    def sd_side(self):
        """Shapes past the diffusion on its source and drain side."""
        return DIRECT_SIDE if self.direct else STRAP_GAP + LICON - CONTACT_INSET

    def length(self, index):
        return self.lengths[index] if self.lengths else self.l

    def span(self, net):
        """How far a source or drain column's metal1 runs back into the row from its channel side."""
        return self.reach if net in self.trim else self.w - CONTACT_INSET

    def contacted(self, net, y):
        """Metal1 and viali spans of a source or drain column, for a diffusion whose bottom is at y."""
        metal = (y + CONTACT_INSET / 2, y + self.w - CONTACT_INSET / 2)
        cut = (y + CONTACT_INSET, y + self.w - CONTACT_INSET)
        if net not in self.trim:
            return metal, cut
        if not MIN_STUB <= self.reach <= self.w - CONTACT_INSET:
            raise CellError(f"a trimmed column's reach must be {MIN_STUB} to {self.w - CONTACT_INSET:.2f} um, "
                            f"not {self.reach}")
        # the channel is above a row whose gates are below, and below one whose gates are above
        if not self.up:
            return (metal[1] - self.reach, metal[1]), (metal[1] - self.reach + CONTACT_INSET / 2, cut[1])
        return (metal[0], metal[0] + self.reach), (cut[0], metal[0] + self.reach - CONTACT_INSET / 2)

    @property
    def column(self):
        shortest = min(self.lengths) if self.lengths else self.l
        return SHORT_COLUMN if shortest < GATE_PAD else END_COLUMN

    @property
    def width(self):
        inner = len(self.diffs) - 2
        return 2 * END_COLUMN + inner * self.column + sum(self.length(i) for i in range(len(self.gates)))


@dataclass
class Placed:
    island: Island
    x: float
    y: float
    diff_x: list                  # centre of each source and drain column
    gate_x: list                  # centre of each gate

    @property
    def right(self):
        return self.x + self.island.width

    @property
    def top(self):
        return self.y + self.island.w

    @property
    def sd_edge(self):
        """Where source and drain metal1 leaves the row."""
        return self.y + (CONTACT_INSET / 2 if self.island.up else self.island.w - CONTACT_INSET / 2)

    @property
    def gate_edge(self):
        """Where gate metal1 leaves its contact, away from the diffusion."""
        return self.y - PAD_GAP - LICON - 0.03 if not self.island.up else self.top + PAD_GAP + LICON + 0.03

    def extent(self):
        """Box of every shape the island draws, poly pads and strap included."""
        below = PAD_GAP + LICON + 0.08
        above = self.island.sd_side
        if self.island.up:
            below, above = above, below
        return (self.x, self.y - below, self.right, self.top + above)

    def sd(self, net):
        return [x for x, name in zip(self.diff_x, self.island.diffs) if name == net]

    def gate(self, net):
        return [x for x, name in zip(self.gate_x, self.island.gates) if name == net]


def columns(island: Island, x: float) -> tuple[list, list]:
    """Centres of the source and drain columns and of the gates, for an island starting at x."""
    diff_x, gate_x = [], []
    left = x
    for index, net in enumerate(island.diffs):
        width = END_COLUMN if index in (0, len(island.diffs) - 1) else island.column
        diff_x.append(left + width / 2)
        left += width
        if index < len(island.gates):
            gate_x.append(left + island.length(index) / 2)
            left += island.length(index)
    return diff_x, gate_x


def place(d: Drawing, island: Island, x: float, y: float) -> Placed:
    """Draw an island with its diffusion's lower-left at (x, y)."""
    kind, w, l = island.kind, island.w, island.l
    diff, contact = (f"{kind}diff", f"{kind}diffc")
    d.rect(diff, x, y, x + island.width, y + w)

    diff_x, gate_x = columns(island, x)
    placed = Placed(island, x, y, diff_x, gate_x)

    # sources and drains: licon and li down the column, metal1 over it unless the strap takes it
    low, high = y + CONTACT_INSET, y + w - CONTACT_INSET
    strap = None
    if island.strap and not island.direct:
        strap = ((high + STRAP_GAP, high + STRAP_GAP + LICON) if not island.up
                 else (low - STRAP_GAP - LICON, low - STRAP_GAP))
    for centre, net in zip(diff_x, island.diffs):
        d.rect(contact, centre - LICON / 2, low, centre + LICON / 2, high, net)
        d.rect("locali", centre - LICON / 2, low - 0.08, centre + LICON / 2, high + 0.08, net)
        if net == island.strap:
            # the column's li runs on to the strap, or to a ring that the caller draws
            if strap:
                d.rect("locali", centre - LICON / 2, min(low, strap[0]), centre + LICON / 2, max(high, strap[1]), net)
        else:
            metal, cut = island.contacted(net, y)
            d.rect("viali", centre - LICON / 2, cut[0], centre + LICON / 2, cut[1], net)
            d.rect("metal1", centre - STUB / 2, metal[0], centre + STUB / 2, metal[1], net)
    if strap:
        ends = placed.sd(island.strap)
        d.rect("locali", ends[0] - LICON / 2, strap[0], ends[-1] + LICON / 2, strap[1], island.strap)

    # gates, with one contact each beyond the diffusion
    for index, (centre, net) in enumerate(zip(gate_x, island.gates)):
        l = island.length(index)
        half = max(l, GATE_PAD) / 2
        if not island.up:
            c1, c2 = y - PAD_GAP - LICON, y - PAD_GAP
            d.rect("poly", centre - l / 2, c1 - 0.05, centre + l / 2, y + w + ENDCAP, net)
            d.rect("poly", centre - half, c1 - 0.05, centre + half, c2 + 0.05, net)
            d.rect("locali", centre - LICON / 2, c1 - 0.08, centre + LICON / 2, c2 + 0.08, net)
        else:
            c1, c2 = y + w + PAD_GAP, y + w + PAD_GAP + LICON
            d.rect("poly", centre - l / 2, y - ENDCAP, centre + l / 2, c2 + 0.05, net)
            d.rect("poly", centre - half, c1 - 0.05, centre + half, c2 + 0.05, net)
            d.rect("locali", centre - LICON / 2, c1 - 0.08, centre + LICON / 2, c2 + 0.08, net)
        d.rect("polycont", centre - LICON / 2, c1, centre + LICON / 2, c2, net)
        if net in island.tied:
            continue
        d.rect("viali", centre - LICON / 2, c1, centre + LICON / 2, c2, net)
        edge = c1 - 0.06 if island.up else c2 + 0.06
        d.rect("metal1", centre - STUB / 2, min(edge, placed.gate_edge), centre + STUB / 2,
               max(edge, placed.gate_edge), net)
    return placed


def ring(d: Drawing, kind: str, box: tuple, net: str, gap: float = 0.3, gap_y: float | None = None):
    """Closed tap ring at gap (gap_y above and below) outside box, with licon all round and li over it;
    returns its outer box."""
    gap_y = gap if gap_y is None else gap_y
    x1, y1, x2, y2 = box[0] - gap - TAP, box[1] - gap_y - TAP, box[2] + gap + TAP, box[3] + gap_y + TAP
    tap, cut = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    inset = (TAP - LICON) / 2
    for a, b, c, e in ((x1, y1, x2, y1 + TAP), (x1, y2 - TAP, x2, y2),
                       (x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2)):
        d.rect(tap, a, b, c, e, net)
    for grow, layer in ((0, cut), (0.08, "locali")):
        a1, b1, a2, b2 = x1 + inset - grow, y1 + inset - grow, x2 - inset + grow, y2 - inset + grow
        width = LICON + 2 * grow
        for a, b, c, e in ((a1, b1, a2, b1 + width), (a1, b2 - width, a2, b2),
                           (a1, b1, a1 + width, b2), (a2 - width, b1, a2, b2)):
            d.rect(layer, a, b, c, e, net)
    return (x1, y1, x2, y2)


def strip(d: Drawing, kind: str, x1: float, x2: float, y: float, net: str):
    """Straight tap strip with its lower edge at y."""
    tap, cut = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    inset = (TAP - LICON) / 2
    d.rect(tap, x1, y, x2, y + TAP, net)
    d.rect(cut, x1 + inset, y + inset, x2 - inset, y + inset + LICON, net)
    d.rect("locali", x1 - 0.05, y + inset, x2 + 0.05, y + inset + LICON, net)


@dataclass
class Pin:
    net: str
    x: float
    y: float                      # where its metal1 starts
    below: bool                   # comes up from below the channel
    span: float = 0.0             # its own metal1 back into its row, where a via may land too


class ChannelError(CellError):
    """A floorplan whose wiring does not fit."""


# nets that must not take neighbouring tracks where their spans overlap, since the coupling
# between them goes into the latch's decision unequally on its two sides; the last pair keeps the
# unmirrored nets beside PO and NO in channel 1 off both, so that each sees only the other
APART = [({"LATCH", "AZ", "AZ_B", "CLAMP", "CLAMP_B", "SELREF", "SELREF_B"},
          {"A", "B", "P", "Q", "X", "Y", "PO", "NO", "OUT", "OUT_B"}),
         ({"A", "B", "P", "Q", "OUT", "OUT_B", "LT"}, {"X", "Y", "PO", "NO"}),
         ({"PO", "NO"}, {"VREF1", "VREF2", "CN", "REF", "TAIL", "VBP"})]


def apart(a: str, b: str) -> bool:
    return any((a in one and b in other) or (b in one and a in other) for one, other in APART)


ORDERS = (lambda span: span[0], lambda span: -span[1], lambda span: span[0] - span[1],
          lambda span: span[1] - span[0])


def plan(pins: list, ends: dict | None = None, fixed: dict | None = None, aside: set = frozenset(),
         start: int | None = None, order=None) -> dict:
    """Track of each net in a channel, counted from its bottom.

    A pin from below must reach its track without crossing the metal1 of a pin from above at the
    same x, so its track goes lower (the vertical constraint of a channel router). ends stretches a
    net's track to further x, for a via2 there. fixed holds tracks already given, which the other
    nets are placed around. A net in aside takes no track beside, or on the level of, a fixed net
    whose span overlaps its own.
    """
    spans = spans_of(pins, ends)
    if order is None:
        # the left-edge order first, then others that sometimes need fewer tracks
        best, first_error = None, None
        for each in ORDERS:
            try:
                found = plan(pins, ends, fixed, aside, start, each)
            except ChannelError as error:
                first_error = first_error or error
                continue
            if best is None or max(found.values(), default=0) < max(best.values(), default=0):
                best = found
        if best is None:
            raise first_error
        return best
    reach = STUB + 0.14
    under = {net: set() for net in spans}
    for a in pins:
        for b in pins:
            if a.net == b.net or abs(a.x - b.x) >= reach:
                continue
            if a.below == b.below:
                raise ChannelError(f"pins {a.net} and {b.net} at x {a.x:.3f} and {b.x:.3f} overlap")
            if a.below and not b.below:
                under[b.net].add(a.net)
    over = {net: {other for other in spans if net in under[other]} for net in spans}

    tracks = dict(fixed or {})
    gap = STUB + 0.2

    def clear(net, level):
        low, high = spans[net]
        for other, at in tracks.items():
            apart_x = spans[other][1] + gap <= low or high + gap <= spans[other][0]
            if at == level and not apart_x:
                return False
            if abs(at - level) == 1 and not apart_x and apart(net, other):
                return False
            if abs(at - level) <= 1 and not apart_x and net in aside and other in (fixed or {}):
                return False
        return True

    if fixed and start is None:
        # Nets may go under the fixed tracks: the lowest level that the free nets start from is
        # the one that gives the fewest levels in all.
        best = None
        for lowest in range(0, -len(spans) - 1, -1):
            try:
                found = plan(pins, ends, fixed, aside, start=lowest, order=order)
            except ChannelError:
                continue
            if best is None or max(found.values()) < max(best.values()):
                best = found
        if best is None:
            raise ChannelError(f"no track order for {sorted(set(spans) - set(fixed))}")
        return best
    level = start or 0
    while len(tracks) < len(spans):
        if level > 4 * len(spans) + max(tracks.values(), default=0):
            raise ChannelError(f"no track order for {sorted(set(spans) - set(tracks))}")
        for net in sorted(spans, key=lambda name: (order(spans[name]), spans[name][0])):
            if net in tracks:
                continue
            below_done = all(other in tracks and tracks[other] < level for other in under[net])
            above_ok = all(tracks[other] > level for other in over[net] if other in tracks)
            if below_done and above_ok and clear(net, level):
                tracks[net] = level
        level += 1
    for net in spans:
        if any(tracks[other] >= tracks[net] for other in under[net]):
            raise ChannelError(f"no track order for {net} over {sorted(under[net])}")
    lowest = min(tracks.values(), default=0)
    return {net: level - lowest for net, level in tracks.items()}


def plan_mirrored(pins: list, ends: dict, axis: float, swap: dict, extra: list = (),
                  all_ends: dict | None = None) -> dict:
    """Tracks that are mirror images about x = axis, a net on one side taking the same track as its
    partner (swap) on the other; nets that are their own partner run across the axis. Pins in
    extra, outside the mirrored part, are placed around them afterwards."""
    partner = lambda net: swap.get(net, net)

    # a net with any pin that has no mirror image is placed with the extra ones, and so is its partner
    lone = set()
    for pin in pins:
        mirror = 2 * axis - pin.x
        if not any(abs(other.x - mirror) < 1e-6 and other.net == partner(pin.net) and other.below == pin.below
                   for other in pins):
            lone |= {pin.net, partner(pin.net)}
    if lone:
        if all_ends is None:
            all_ends = dict(ends)
        extra = list(extra) + [pin for pin in pins if pin.net in lone]
        pins = [pin for pin in pins if pin.net not in lone]
        ends = {net: xs for net, xs in ends.items() if net not in lone}
    for pin in pins:
        if partner(pin.net) != pin.net and abs(pin.x - axis) < (STUB + 0.2) / 2:
            raise ChannelError(f"pin {pin.net} at x {pin.x:.3f} sits on the axis")
    left = [pin for pin in pins if pin.x <= axis + 1e-6]
    half_ends = {}
    for net, xs in (ends or {}).items():
        kept = [x for x in xs if x <= axis + 1e-6]
        if kept:
            half_ends[net] = kept
    for pin in left:
        if partner(pin.net) == pin.net:
            half_ends.setdefault(pin.net, []).append(axis)
    for net, (low, high) in spans_of(pins, ends).items():
        if partner(net) != net and low < axis < high:
            raise ChannelError(f"the track of {net} crosses the axis, so it has no mirror image")
    tracks = plan(left, half_ends)
    for net, (low, high) in spans_of(left, half_ends).items():
        if partner(net) != net and axis - high < (STUB + 0.2) / 2:
            raise ChannelError(f"the track of {net} reaches too near the axis to mirror")
    mirrored = dict(tracks)
    for net, level in tracks.items():
        mirrored[partner(net)] = level
    if not extra:
        return mirrored

    # The extra nets take tracks around the mirrored ones but never beside one of them where their
    # spans overlap, since an extra net would otherwise sit beside only one net of a pair.
    everything = all_ends if all_ends is not None else ends
    names = {pin.net for pin in extra}
    return plan(list(pins) + list(extra), everything, fixed=mirrored, aside=names)


def spans_of(pins, ends):
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    for net, xs in (ends or {}).items():
        low, high = spans.get(net, (xs[0], xs[0]))
        spans[net] = (min([low] + list(xs)), max([high] + list(xs)))
    return spans


def fit(tracks: dict, lower: list, upper: list, lower_top: float, least: float) -> tuple[float, float]:
    """Lowest y of the first track and of the upper row's bottom edge for a planned channel.

    lower holds the pins of the row below, placed; upper those of the row above, with y measured
    from that row's bottom edge. The tracks may run over either row wherever each pin's own metal1
    reaches its track and metal1 of different nets stays 0.14 apart, which the vertical order of
    the plan leaves to the rows' positions; the rows stay least apart.
    """
    reach = STUB + 0.14
    level = lambda pin: tracks[pin.net] * TRACK_PITCH
    near = [(a, b) for a in upper for b in lower if a.net != b.net and abs(a.x - b.x) < reach]
    base = lower_top
    if lower:
        base = max([min(b.y - b.span for b in lower)] + [b.y - b.span - level(b) for b in lower]
                   + [b.y + 0.14 - level(a) for a, b in near])
    row = lower_top + least
    row = max([row] + [base + level(b) + TRACK + 0.14 - a.y for a, b in near]
              + [b.y + 0.14 - a.y for a, b in near]
              + [base + level(a) + TRACK - (a.y + a.span) for a in upper])
    return base, row


def height(tracks: dict) -> float:
    levels = max(tracks.values()) + 1 if tracks else 0
    return CHANNEL_EDGE + levels * TRACK_PITCH - (TRACK_PITCH - TRACK) + CHANNEL_EDGE


def wire(d: Drawing, pins: list, tracks: dict, bottom: float, ends: dict | None = None) -> dict:
    """Tracks, metal1 stubs and via1s of a planned channel; returns each track's lower edge."""
    spans = spans_of(pins, ends)
    track_y = {net: bottom + CHANNEL_EDGE + index * TRACK_PITCH for net, index in tracks.items()}
    for net, (x1, x2) in spans.items():
        d.track(net, x1, x2, track_y[net])
    # Two pins of one net closer than a via pitch share the first one's via1, joined on metal1 over
    # the whole height that both uprights share, so that no notch is left between them.
    last = {}
    for pin in sorted(pins, key=lambda pin: pin.x):
        y = track_y[pin.net]
        near = last.get(pin.net)
        own = (pin.y - pin.span, pin.y) if pin.below else (pin.y, pin.y + pin.span)
        reach = (min(own[0], y), max(own[1], y + TRACK))
        if near is not None and pin.x - near[0] < STUB + 0.14:
            d.stub(pin.x, min(y, pin.y), max(y + TRACK, pin.y), pin.net)
            low, high = max(reach[0], near[1][0]), min(reach[1], near[1][1])
            d.rect("metal1", near[0], min(y, low), pin.x, max(y + TRACK, high), pin.net)
            continue
        # the upright may have grown to its least area, and a neighbour's join must cover that too
        low, high = d.drop(pin.x, pin.y, y, pin.net)
        last[pin.net] = (pin.x, (min(reach[0], low), max(reach[1], high)))
    return track_y


def tie(d: Drawing, placed: Placed, net: str, to_y: float, right: bool = True):
    """li from an island's strap down (or up) to a tap edge at to_y, just past the island's end."""
    island = placed.island
    end = island.diffs[-1] if right else island.diffs[0]
    if end != net:
        raise CellError(f"a tie of {net} would touch the island's end column on {end}")
    x = placed.right + TIE[0] if right else placed.x - TIE[1]
    if island.up:
        strap = placed.y + CONTACT_INSET - STRAP_GAP - LICON
    else:
        strap = placed.top - CONTACT_INSET + STRAP_GAP
    # the strap runs on to the tie
    if right:
        d.rect("locali", placed.sd(net)[-1], strap, x + LICON, strap + LICON, net)
    else:
        d.rect("locali", x, strap, placed.sd(net)[0], strap + LICON, net)
    d.rect("locali", x, min(to_y, strap), x + LICON, max(to_y, strap + LICON), net)


def tie_gates(d: Drawing, placed: Placed, net: str, to_y: float):
    """li from each gate contact of net straight to a tap edge at to_y."""
    island = placed.island
    for centre in placed.gate(net):
        if island.up:
            pad = placed.top + PAD_GAP - 0.08
        else:
            pad = placed.y - PAD_GAP + 0.08
        d.rect("locali", centre - LICON / 2, min(pad, to_y), centre + LICON / 2, max(pad, to_y), net)
