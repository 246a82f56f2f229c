"""Floorplan of the two-stage comparator, assembled flat from its stage cells, a switch row and the capacitors."""

import heapq
import math
from dataclasses import dataclass, replace

import klayout.db as db

from ..cells import cappair
from ..cells.common import CellError, CellOutput
from ..cells.rules import SHIELD_MARGIN
from . import draw, latch, preamp, two_stage
from .draw import Drawing, Island, Shape
from .oos_layout import (CAP_MARGIN, CAPM_TO_METAL3, RAIL, RAIL_X, TIE_GAP, Group, Row, cap_side, channel_pins,
                         pins_now, pins_of, placed_row, row_edges, via3)

TOP = "oos_comparator_two_stage"
ATTEMPT = 5
# the sizes that each attempt draws: attempt 3 takes the tail units of the design study's attempt 5
SMALL_TAILS = replace(two_stage.Sizes(), tail_unit=(1.0, 0.5))
# attempt 5 draws C0 narrow enough for the room left of the latch
ATTEMPT_SIZES = {1: two_stage.Sizes(), 2: two_stage.Sizes(), 3: SMALL_TAILS, 4: SMALL_TAILS,
                 5: replace(SMALL_TAILS, coupling_width=3.15, tail_dummies=True)}
SIZES = ATTEMPT_SIZES[ATTEMPT]

# grid router on metal3 and metal4
PITCH = 0.7
WIRE = 0.3
SPACING = {"metal2": 0.14, "metal3": 0.3, "metal4": 0.3}
WIDTH = {"metal2": 0.14, "metal3": 0.3, "metal4": 0.3}
LAYERS = ("metal3", "metal4")
WIDE_SPACING = 0.4            # met3.3d, beside metal3 over 3 um wide
VIA_COST = 4
STEP_COST = 1

TAB = 1.0                     # width of a bottom plate's tab
TAB_END = 1.2                 # the tab's length past capm.11
LANDING = 0.6                 # from a switch track's last pin to its landing
GAP = 1.0                     # between the parts, box to box
TIGHT_GAP = 0.6
PAIRS_GAP = 0.3
ROUTER_MARGIN = 0.0           # the grid's reach past the parts in attempt 3
INSIDE_MARGIN = (0.0, 0.0, 0.0, 0.0)  # left, bottom, right and top in attempt 4
CAP_PITCH = 1.6               # capm to capm, so that each plate keeps capm.11 from the other capm
OVER_EDGE = 0.5               # a capacitor over a part, from the part's lower left
VIA2_TO_CAPM = 0.1            # capm.8
VIA2_CLEAR = 0.12             # from a riser's edge to the capm beside it, past its via2s
LANDING_ALLOWANCE = 0.1
RAIL_LANDING = 0.4            # from a rail's outer edge past the metal3 of a landing on it
VIA4 = 1.18                   # Magic's via4 area
MET4_UNDER_VIA4 = 1.4


# parts

def switch_islands(sizes: two_stage.Sizes) -> list:
    """S0, S1 and S2, the equalizer E1, S3, S4 and E2 in one NMOS row, gates below."""
    short = dict(kind="n", l=0.15)
    n, e = sizes.switch_n, sizes.equalizer or 0.42
    return [
        Island(**short, w=n, diffs=["VREF1", "CN", "CN", "VREF1"], gates=["CLAMP", "CLAMP_B", "CLAMP"]),
        Island(**short, w=n, diffs=["VREF1", "REF", "VREF2", "REF", "VREF1"],
               gates=["SELREF_B", "SELREF", "SELREF", "SELREF_B"]),
        Island(**short, w=e, diffs=["PO", "NO", "PO"], gates=["BIAS_EN_B"] * 2),
        Island(**short, w=n, diffs=["VREF1", "X", "X", "VREF1"], gates=["AZ1", "AZ1_B", "AZ1"]),
        Island(**short, w=n, diffs=["VREF1", "Y", "Y", "VREF1"], gates=["AZ1", "AZ1_B", "AZ1"]),
        Island(**short, w=e, diffs=["P2", "N2", "P2"], gates=["BIAS_EN_B"] * 2),
    ]


def switch_row(sizes: two_stage.Sizes) -> Drawing:
    """The NMOS switches in one row over a VSS tap strip, gate tracks below and source and drain tracks above."""
    d = Drawing()
    items = [(island, TIE_GAP) for island in switch_islands(sizes)]
    rows = [Row([Group(items, RAIL_X + RAIL / 2 + 0.6, ("p", "VSS"), rail=True)])]
    ghosts = [placed_row(row, None, 0.0, ghost=True) for row in rows]
    pins = [channel_pins(rows, ghosts, index) for index in range(2)]
    # Each net that leaves the row runs on past its last pin to a landing of its own, so that the via2s
    # of two nets on neighbouring tracks never stand over each other.
    ends = []
    for channel in pins:
        taken = []
        found = {}
        spans = draw.spans_of(channel, None)
        for net in sorted((net for net in spans if net in JOINED), key=lambda net: spans[net][1]):
            x = spans[net][1] + LANDING
            while any(abs(x - other) < PITCH + 0.05 for other in taken):
                x += 0.05
            taken.append(x)
            found[net] = [x]
        ends.append(found)
    plans = [draw.plan(channel, found) for channel, found in zip(pins, ends)]

    upper = pins_of(sum(ghosts[0], []), gates=True, below=False)
    below, y = draw.fit(plans[0], [], upper, 0.0, 0.0)
    groups = placed_row(rows[0], d, y)
    bottom, top, taps = row_edges(rows[0], groups, y)
    placed, edges = [groups], [(bottom, top, taps)]
    track_y = [draw.wire(d, pins_now(rows, placed, 0, [], edges), plans[0], below, ends[0])]
    lower = pins_now(rows, placed, 1, [], edges)
    base, _ = draw.fit(plans[1], lower, [], top, 0.0)
    track_y.append(draw.wire(d, lower, plans[1], base, ends[1]))
    top_edge = base + draw.height(plans[1])

    box = taps[0]
    draw.strip(d, "p", box[0], box[2], box[1], "VSS")
    rail = box[2] + 0.6
    y_tap = box[1] + draw.TAP / 2
    d.rect("locali", box[2] - 0.05 - 0.085, y_tap - 0.085, rail + 0.085, y_tap + 0.085, "VSS")
    d.rect("viali", rail - 0.085, y_tap - 0.085, rail + 0.085, y_tap + 0.085, "VSS")
    d.rect("metal1", rail - RAIL / 2, min(0.0, y_tap - 0.3), rail + RAIL / 2, top_edge, "VSS")
    d.label("VSS", "metal1", rail, top_edge / 2, port=False)

    for index, tracks in enumerate(track_y):
        for net, y_track in tracks.items():
            x = min(pin.x for pin in pins[index] if pin.net == net)
            d.label(net, "metal2", x, y_track + draw.TRACK / 2, port=False)
    return d


@dataclass
class Part:
    name: str
    drawing: Drawing
    dx: float = 0.0
    dy: float = 0.0

    def shapes(self):
        for shape in self.drawing.shapes:
            x1, y1, x2, y2 = shape.box
            yield Shape(shape.layer, (x1 + self.dx, y1 + self.dy, x2 + self.dx, y2 + self.dy), shape.net)

    def labels(self):
        for net, layer, x, y, port in self.drawing.labels:
            yield net, layer, x + self.dx, y + self.dy, port

    def box(self):
        boxes = [shape.box for shape in self.shapes()]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
                max(b[3] for b in boxes))


@dataclass
class Capacitor:
    top: str
    bottom: str
    side: float
    x: float = 0.0                # capm's lower-left
    y: float = 0.0
    tab: int = 0                  # the bottom plate's tab points left (-1) or right (+1), or there is none
    join: tuple | None = None     # a riser of the bottom plate's net that the plate reaches over to
    joined: str = ""              # the part that holds that riser

    high: float | None = None     # for a capm that is not square

    @property
    def capm(self):
        return (self.x, self.y, self.x + self.side, self.y + (self.high or self.side))

    @property
    def landing(self):
        """The tab's end, past capm.11, where the bottom plate's wiring may join it."""
        x1, y1, x2, y2 = self.capm
        middle = (y1 + y2) / 2
        near = x1 - CAPM_TO_METAL3 if self.tab < 0 else x2 + CAPM_TO_METAL3
        far = near + self.tab * TAB_END
        return (min(near, far), middle - TAB / 2, max(near, far), middle + TAB / 2)

    def draw(self, d: Drawing):
        x1, y1, x2, y2 = self.capm
        middle = ((x1 + x2) / 2, (y1 + y2) / 2)
        d.rect("metal3", x1 - CAP_MARGIN, y1 - CAP_MARGIN, x2 + CAP_MARGIN, y2 + CAP_MARGIN, self.bottom)
        if self.tab:
            land = self.landing
            edge = x1 - CAP_MARGIN if self.tab < 0 else x2 + CAP_MARGIN
            d.rect("metal3", min(edge, land[0]), land[1], max(edge, land[2]), land[3], self.bottom)
        if self.join:
            riser = self.join
            low, high = max(riser[1], y1 - CAP_MARGIN), min(riser[3], y2 + CAP_MARGIN)
            d.rect("metal3", min(riser[0], x1 - CAP_MARGIN), low, max(riser[2], x2 + CAP_MARGIN), high, self.bottom)
        d.rect("mimcap", x1, y1, x2, y2, self.top)
        d.rect("mimcc", middle[0] - 0.5, middle[1] - 0.5, middle[0] + 0.5, middle[1] + 0.5, self.top)
        d.rect("metal4", middle[0] - 0.56, middle[1] - 0.56, middle[0] + 0.56, middle[1] + 0.56, self.top)


# grid router

def apart(a: tuple, b: tuple, space: float) -> bool:
    """Two boxes at least space apart in x or in y, which is never closer than space corner to corner."""
    return (a[2] + space <= b[0] + 1e-9 or b[2] + space <= a[0] + 1e-9
            or a[3] + space <= b[1] + 1e-9 or b[3] + space <= a[1] + 1e-9)


class Obstacles:
    """Shapes by layer, bucketed so that a box's neighbours are found quickly."""

    BUCKET = 2.0

    def __init__(self):
        self.buckets = {}

    def keys(self, box, grow=0.0):
        b = self.BUCKET
        for i in range(math.floor((box[0] - grow) / b), math.floor((box[2] + grow) / b) + 1):
            for j in range(math.floor((box[1] - grow) / b), math.floor((box[3] + grow) / b) + 1):
                yield i, j

    def add(self, layer, box, net, space=None):
        entry = (box, net, space)
        for key in self.keys(box):
            self.buckets.setdefault((layer, key), []).append(entry)

    def clear(self, layer, box, net) -> bool:
        default = SPACING.get(layer, 0.0)
        reach = max(default, CAPM_TO_METAL3)
        for key in self.keys(box, reach):
            for other, owner, space in self.buckets.get((layer, key), ()):
                if owner == net:
                    continue
                if not apart(box, other, default if space is None else space):
                    return False
        return True


@dataclass
class Access:
    """A way onto the grid: the node it reaches, and the shapes that take a terminal there."""
    node: tuple                   # (i, j, layer index)
    shapes: list


class Router:
    def __init__(self, d: Drawing, box: tuple):
        self.d = d
        self.x0, self.y0 = box[0], box[1]
        self.columns = int((box[2] - box[0]) / PITCH) + 1
        self.rows = int((box[3] - box[1]) / PITCH) + 1
        self.obstacles = Obstacles()
        self.reserved = Obstacles()
        for shape in d.shapes:
            self.obstacle(shape)

    def obstacle(self, shape):
        if shape.layer in SPACING:
            self.obstacles.add(shape.layer, shape.box, shape.net)

    def capacitor(self, cap):
        """Metal3 keeps capm.11 from a capm, whatever its net, since only the plate and its tab may come
        nearer; other nets' metal4 stays off it."""
        self.obstacles.add("metal3", cap.capm, ("capm", cap.top), CAPM_TO_METAL3)
        self.obstacles.add("metal4", cap.capm, cap.top)

    def claim(self, shapes, net):
        for shape in shapes:
            self.obstacle(replace(shape, net=net))

    def at(self, i, j):
        return self.x0 + i * PITCH, self.y0 + j * PITCH

    def pad(self, i, j):
        x, y = self.at(i, j)
        return (x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)

    def edge(self, a, b):
        (x1, y1), (x2, y2) = self.at(*a[:2]), self.at(*b[:2])
        return (min(x1, x2) - WIRE / 2, min(y1, y2) - WIRE / 2, max(x1, x2) + WIRE / 2, max(y1, y2) + WIRE / 2)

    def via_shapes(self, i, j, net):
        x, y = self.at(i, j)
        scratch = Drawing()
        via3(scratch, x, y, net)
        return scratch.shapes

    def legal(self, shapes, net):
        for shape in shapes:
            if shape.layer not in SPACING:
                continue
            if not self.obstacles.clear(shape.layer, shape.box, net) or not self.reserved.clear(shape.layer, shape.box, net):
                return False
        return True

    def reserve(self, ways: dict):
        """Keep one way free for each terminal of the nets not yet wired, so that another net's wiring does not
        take a short track's only landing."""
        self.reserved = Obstacles()
        for net, lists in ways.items():
            for options in lists:
                free = [way for way in options if all(self.obstacles.clear(shape.layer, shape.box, net)
                                                      for shape in way.shapes if shape.layer in SPACING)]
                for way in free:
                    i, j, layer = way.node
                    shapes = [shape for shape in way.shapes if shape.layer in SPACING]
                    shapes += [shape for shape in self.via_shapes(i, j, net) if shape.layer in SPACING]
                    if all(self.reserved.clear(shape.layer, shape.box, net) for shape in shapes):
                        for shape in shapes:
                            self.reserved.add(shape.layer, shape.box, net)
                        break

    # ways onto the grid

    def onto_track(self, box, net) -> list:
        """Via2 on a metal2 track, at each grid column that it spans or at its middle, with metal3 on to a node."""
        out = []
        middle = (box[1] + box[3]) / 2
        xs = [self.at(i, 0)[0] for i in range(self.columns)]
        xs = [x for x in xs if box[0] + draw.VIA2[0] / 2 <= x <= box[2] - draw.VIA2[0] / 2]
        xs += [box[2] - draw.VIA2[0] / 2, (box[0] + box[2]) / 2, box[0] + draw.VIA2[0] / 2]
        for x in xs:
            long, short = draw.VIA2
            landing = [Shape("metal2", (x - long / 2, middle - short / 2, x + long / 2, middle + short / 2), net),
                       Shape("via2", (x - short / 2, middle - short / 2, x + short / 2, middle + short / 2), net),
                       Shape("metal3", (x - draw.MET3 / 2, middle - draw.MET3 / 2, x + draw.MET3 / 2,
                                        middle + draw.MET3 / 2), net)]
            out += self.stubs(x, middle, net, landing)
        return out

    def stubs(self, x, y, net, shapes) -> list:
        """Ways from a point to each of the four nodes around it, on metal3 up or down and then across."""
        out = []
        i0, j0 = math.floor((x - self.x0) / PITCH), math.floor((y - self.y0) / PITCH)
        for i in (i0, i0 + 1):
            for j in (j0, j0 + 1):
                if not (0 <= i < self.columns and 0 <= j < self.rows):
                    continue
                node_x, node_y = self.at(i, j)
                half = WIRE / 2
                wire = [Shape("metal3", (x - half, min(y, node_y) - half, x + half, max(y, node_y) + half), net),
                        Shape("metal3", (min(x, node_x) - half, node_y - half, max(x, node_x) + half, node_y + half), net)]
                out.append(Access((i, j, 0), list(shapes) + wire))
        return out

    def onto_rail(self, box, net) -> list:
        """Via1 and via2 up from a metal1 rail at each grid row that it spans, with metal3 on to a node."""
        out = []
        x = (box[0] + box[2]) / 2
        for j in range(self.rows):
            _, y = self.at(0, j)
            if not box[1] + 0.3 <= y <= box[3] - 0.3:
                continue
            scratch = Drawing()
            scratch.rect("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13, net)
            scratch.rect("metal2", x - 0.225, y - 0.225, x + 0.225, y + 0.225, net)
            scratch.rect("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14, net)
            scratch.rect("metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
            out += self.stubs(x, y, net, scratch.shapes)
        return out

    def onto_metal(self, box, net, layer) -> list:
        """Nodes whose pad lies on a shape of the net's own on metal3 or metal4."""
        out = []
        index = LAYERS.index(layer)
        for i in range(self.columns):
            for j in range(self.rows):
                pad = self.pad(i, j)
                if pad[0] >= box[0] and pad[2] <= box[2] and pad[1] >= box[1] and pad[3] <= box[3]:
                    out.append(Access((i, j, index), []))
        return out

    # search

    def free(self, node, net, cache):
        if node not in cache:
            i, j, layer = node
            cache[node] = self.legal([Shape(LAYERS[layer], self.pad(i, j), net)], net)
        return cache[node]

    def step_free(self, a, b, net, cache):
        key = (a, b) if a < b else (b, a)
        if key not in cache:
            if a[2] != b[2]:
                cache[key] = self.legal(self.via_shapes(a[0], a[1], net), net)
            else:
                cache[key] = self.legal([Shape(LAYERS[a[2]], self.edge(a, b), net)], net)
        return cache[key]

    def path(self, sources: dict, targets: dict, net: str, cache: dict):
        """Cheapest path on the grid from any source node to any target node."""
        queue = [(0, node) for node in sources]
        heapq.heapify(queue)
        cost = {node: 0 for node in sources}
        back = {}
        while queue:
            spent, node = heapq.heappop(queue)
            if spent > cost[node]:
                continue
            if node in targets:
                out = [node]
                while out[-1] in back:
                    out.append(back[out[-1]])
                return out[::-1]
            i, j, layer = node
            steps = [(i + 1, j, layer), (i - 1, j, layer), (i, j + 1, layer), (i, j - 1, layer), (i, j, 1 - layer)]
            for nxt in steps:
                if not (0 <= nxt[0] < self.columns and 0 <= nxt[1] < self.rows):
                    continue
                if not self.free(nxt, net, cache) or not self.step_free(node, nxt, net, cache):
                    continue
                price = spent + (VIA_COST if nxt[2] != layer else STEP_COST)
                if price < cost.get(nxt, math.inf):
                    cost[nxt] = price
                    back[nxt] = node
                    heapq.heappush(queue, (price, nxt))
        return None

    def route(self, net: str, terminals: list):
        """Join the terminals of one net (each a list of Access) into a tree, in their order."""
        terminals = [[way for way in ways if self.legal(way.shapes, net)] for ways in terminals]
        for index, ways in enumerate(terminals):
            if not ways:
                raise draw.ChannelError(f"{net}: terminal {index + 1} has no free way onto the grid")
        cache = {}
        first = terminals[0]
        tree = {way.node: way for way in first if self.free(way.node, net, cache)}
        if not tree:
            raise draw.ChannelError(f"{net}: the first terminal's nodes are all taken")
        drawn = []
        for ways in terminals[1:]:
            targets = {way.node: way for way in ways if self.free(way.node, net, cache)}
            found = self.path({node: None for node in tree}, targets, net, cache)
            if found is None:
                raise draw.ChannelError(f"{net}: no path to terminal {terminals.index(ways) + 1}")
            for way in (tree[found[0]], targets[found[-1]]):
                if way.shapes:
                    drawn += way.shapes
                    self.claim(way.shapes, net)
                    way.shapes = []
            drawn += self.commit(found, net)
            for node in found:
                tree.setdefault(node, Access(node, []))
            cache.clear()
        self.d.shapes += drawn

    def commit(self, nodes: list, net: str) -> list:
        shapes = []
        for a, b in zip(nodes, nodes[1:]):
            if a[2] != b[2]:
                shapes += self.via_shapes(a[0], a[1], net)
            else:
                shapes.append(Shape(LAYERS[a[2]], self.edge(a, b), net))
        for i, j, layer in nodes:
            shapes.append(Shape(LAYERS[layer], self.pad(i, j), net))
        self.claim(shapes, net)
        return shapes


def close(d: Drawing, nets, layers=("metal3", "metal4"), gap=WIDE_SPACING):
    """Fill every gap and notch narrower than gap between shapes of one net, which the grid's mix of
    wire, via and landing widths leaves where they meet."""
    unit = 1000
    found = {}
    for shape in d.shapes:
        if shape.layer in layers and shape.net in nets:
            found.setdefault((shape.layer, shape.net), []).append(shape.box)
    half = round(gap * unit / 2)
    for (layer, net), boxes in found.items():
        region = db.Region([db.Box(*(round(value * unit) for value in box)) for box in boxes])
        region.merge()
        extra = region.sized(half).sized(-half) - region
        for polygon in extra.decompose_trapezoids_to_region().each():
            box = polygon.bbox()
            if not polygon.is_box():
                raise CellError(f"a fill of {net} on {layer} is no rectangle")
            d.rect(layer, box.left / unit, box.bottom / unit, box.right / unit, box.top / unit, net)

        # a neck left where two shapes of the net just overlap is widened about its middle
        least = round(WIDTH[layer] * unit)
        closed = (region + extra).merged()
        for pair in closed.width_check(least).each():
            box = pair.bbox()
            grow_x = max(0, least - box.width()) // 2 + 1 if box.width() < box.height() else 0
            grow_y = max(0, least - box.height()) // 2 + 1 if box.height() <= box.width() else 0
            box = box.enlarged(grow_x, grow_y)
            d.rect(layer, box.left / unit, box.bottom / unit, box.right / unit, box.top / unit, net)


def wiring(d: Drawing, box: tuple, caps: list, nets: dict) -> list:
    """Every net's wiring on the grid. A net that finds no way moves to the front and the wiring starts
    over, up to once for each net."""
    order = [net for net in ORDER + INSIDE_JOINED if len(nets.get(net, ())) > 1]
    for _ in range(len(order) + 1):
        scratch = Drawing(shapes=list(d.shapes))
        router = Router(scratch, box)
        for cap in caps:
            router.capacitor(cap)
        ways = terminals(router, scratch, nets)
        left = list(order)
        try:
            while left:
                router.reserve({net: ways[net] for net in left})
                router.route(left[0], ways[left[0]])
                left.pop(0)
        except draw.ChannelError:
            if left[0] == order[0]:
                raise
            order.remove(left[0])
            order.insert(0, left[0])
            continue
        return scratch.shapes[len(d.shapes):]
    raise draw.ChannelError(f"no net order wires {order[0]}")


# the block

def parts(ibias: float, sizes: two_stage.Sizes, inside: int = 0) -> list[Part]:
    """A1, A2 and the latch, with the switches in a row of their own or inside the stages. Inside (1), S0, S1
    and S2 stand left of A1's loads and E1 right of them, and S3, S4 and E2 right of A2's loads; beside
    the pairs (2), E1 and E2 move into the pairs' rows, where the tails leave room."""
    first, second = two_stage.split(ibias, sizes.ratio2)
    if inside:
        clamp, select, e1, s3, s4, e2 = switch_islands(sizes)
        if inside == 1:
            where = {1: ((clamp, select), (e1,), ()), 2: ((), (s3, s4, e2), ())}
        else:
            where = {1: ((clamp, select), (), (e1,)), 2: ((), (s3, s4), (e2,))}
        return [Part("A1", preamp.layout(first, sizes, preamp.STAGES[1], where[1])),
                Part("A2", preamp.layout(second, sizes, preamp.STAGES[2], where[2])),
                Part("latch", latch.layout(sizes))]
    return [Part("A1", preamp.layout(first, sizes, preamp.STAGES[1])),
            Part("switches", switch_row(sizes)),
            Part("A2", preamp.layout(second, sizes, preamp.STAGES[2])),
            Part("latch", latch.layout(sizes))]


def rail_x(part: Part, net: str) -> float:
    for name, layer, x, _, _ in part.labels():
        if name == net and layer == "metal1":
            return x
    raise CellError(f"{part.name} has no {net} rail")


def stacked(ibias: float, sizes: two_stage.Sizes, gap: float, inside: int = 0, wider: dict | None = None) -> list[Part]:
    """The parts stacked bottom to top with their VSS rails on one line; wider gives more room above a part."""
    stack = parts(ibias, sizes, inside)
    line = max(rail_x(part, "VSS") for part in stack)
    y = 0.0
    for part in stack:
        part.dx = line - rail_x(part, "VSS")
        part.dy = y - part.box()[1]
        y = part.box()[3] + gap + (wider or {}).get(part.name, 0.0)
    return stack


def beside(ibias: float, c1: int, sizes: two_stage.Sizes) -> tuple[list, list]:
    """Attempt 1: the capacitors in a column right of the stack."""
    stack = stacked(ibias, sizes, GAP)
    by_name = {part.name: part for part in stack}
    right = max(part.box()[2] for part in stack) + 3 * PITCH + CAPM_TO_METAL3

    storage, coupling = cap_side(c1), cap_side(two_stage.COUPLING)
    c3 = cap_side(sizes.storage2 or c1)
    a1, a2 = by_name["A1"].box(), by_name["A2"].box()
    # C1 and C3 reach left to their tabs, C2 and C4 right
    right += CAPM_TO_METAL3 + TAB_END
    caps = [Capacitor("CN", "IN", coupling, right, a1[1] + 0.5)]
    row1 = max(caps[0].capm[3] + CAP_PITCH, by_name["switches"].box()[1] - storage / 2)
    caps += [Capacitor("X", "PO", storage, right, row1, -1),
             Capacitor("Y", "NO", storage, right + storage + CAP_PITCH, row1, 1)]
    row2 = max(row1 + storage + CAP_PITCH + 2 * SHIELD_MARGIN, a2[3] - c3 / 2)
    caps += [Capacitor("LP", "P2", c3, right, row2, -1), Capacitor("LN", "N2", c3, right + c3 + CAP_PITCH, row2, 1)]
    return stack, caps


def riser(part: Part, net: str) -> tuple:
    """The tallest metal3 of a net in a part: a stage output's riser."""
    found = [shape.box for shape in part.shapes() if shape.layer == "metal3" and shape.net == net]
    if not found:
        raise CellError(f"{part.name} has no metal3 riser on {net}")
    return max(found, key=lambda box: box[3] - box[1])


def keepout(part: Part, cap: Capacitor) -> float:
    """How far the capacitor must move up so that every other net's metal3 and via2 in the part keeps its
    distance; 0 where none is in the way across."""
    x1, y1, x2, y2 = cap.capm
    lift = 0.0
    for shape in part.shapes():
        if shape.net == cap.bottom or shape.layer not in ("metal3", "via2"):
            continue
        space = CAPM_TO_METAL3 if shape.layer == "metal3" else VIA2_TO_CAPM
        box = shape.box
        if box[2] + space <= x1 or x2 + space <= box[0]:
            continue
        if box[1] >= y2 + space or box[3] + space <= y1:
            continue
        lift = max(lift, box[3] + space - y1)
    return lift


def ceiling(part: Part, x1: float, x2: float) -> float:
    """The highest top of a capm under a part that keeps capm.11 from the part's metal3 and from the
    landings that the router puts on its tracks of routed nets, across x1 to x2."""
    reach = CAPM_TO_METAL3 + draw.VIA2[0]
    lowest = math.inf
    for shape in part.shapes():
        box = shape.box
        if shape.layer == "metal3":
            lowest = min(lowest, box[1])
        elif (shape.layer == "metal2" and shape.net in JOINED and abs(box[3] - box[1] - draw.TRACK) < 1e-6
              and box[0] < x2 + reach and box[2] > x1 - reach):
            lowest = min(lowest, (box[1] + box[3]) / 2 - draw.MET3 / 2)
    return lowest - CAPM_TO_METAL3 - LANDING_ALLOWANCE


def merged(spans: list) -> list:
    out = []
    for left, right in sorted(spans):
        if out and left <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], right))
        else:
            out.append((left, right))
    return out


def floor(part: Part, pair: list, below: float) -> float:
    """The lowest bottom of a pair of capms over a part that keeps capm.11 from the landings on the part's
    tracks of routed nets under below, for each track that has no room for a landing clear of both."""
    reach = CAPM_TO_METAL3 + draw.VIA2[0] / 2
    keep = [(cap.x - reach, cap.x + cap.side + reach) for cap in pair]
    # and the part's own risers, with a landing's metal3 spacing
    near = SPACING["metal3"] + draw.MET3 / 2
    keep += [(shape.box[0] - near, shape.box[2] + near) for shape in part.shapes() if shape.layer == "metal3"]
    keep = merged(keep)
    skip = {cap.bottom for cap in pair}
    highest = -math.inf
    for shape in part.shapes():
        box = shape.box
        middle = (box[1] + box[3]) / 2
        if not (shape.layer == "metal2" and shape.net in JOINED + INSIDE_JOINED and shape.net not in skip
                and abs(box[3] - box[1] - draw.TRACK) < 1e-6 and middle < below):
            continue
        # the stretches of the track outside both keep-outs, each long enough for a via2
        low, high = box[0] + draw.VIA2[0] / 2, box[2] - draw.VIA2[0] / 2
        inner = [(max(left, low), min(right, high)) for left, right in keep if right > low and left < high]
        edges = [low] + [x for span in inner for x in span] + [high]
        free = any(right - left > 1e-6 for left, right in zip(edges[::2], edges[1::2]))
        if not free:
            highest = max(highest, middle + draw.MET3 / 2)
    return highest + CAPM_TO_METAL3 + LANDING_ALLOWANCE


def over(ibias: float, c1: int, sizes: two_stage.Sizes, gap: float = GAP, inside: int = 0,
         strict: bool = False) -> tuple[list, list]:
    """Attempt 2: C1/C2 over A1 and C3/C4 over A2, each bottom plate reaching across to its stage's output
    riser, and C0 in the room left of the switch row. Each capacitor stands as high as the part above
    lets it, so that the router keeps its landings on the tracks below. Strict, a pair that would come
    down onto the landings under it widens the gap above its stage instead."""
    wider = {}
    for _ in range(2):
        stack, caps, short = placed(ibias, c1, sizes, gap, inside, wider)
        if not short or not strict:
            break
        for stage, deficit in short.items():
            wider[stage] = wider.get(stage, 0.0) + deficit
    else:
        raise CellError(f"the storage capacitors of {c1} fF find no room over the stages")
    return stack, caps


def placed(ibias: float, c1: int, sizes: two_stage.Sizes, gap: float, inside: int, wider: dict):
    """The parts and capacitors, and how far each stage's pair comes down onto the landings under it."""
    stack = stacked(ibias, sizes, gap, inside, wider)
    short = {}
    by_name = {part.name: part for part in stack}
    storage, coupling = cap_side(c1), cap_side(two_stage.COUPLING)
    c3 = cap_side(sizes.storage2 or c1)
    caps = []
    above = {"A1": by_name["A2" if inside else "switches"], "A2": by_name["latch"]}
    for stage, side, (first, second) in (("A1", storage, (("X", "PO"), ("Y", "NO"))),
                                         ("A2", c3, (("LP", "P2"), ("LN", "N2")))):
        part = by_name[stage]
        pair = []
        for (top, bottom), toward in ((first, 1), (second, -1)):
            join = riser(part, bottom)
            # the capm stands clear of the riser's via2s, on the side away from the other output,
            # with the tab on the far side, where the router may take the plate on to the other parts
            x = join[2] + VIA2_CLEAR if toward > 0 else join[0] - VIA2_CLEAR - side
            pair.append(Capacitor(top, bottom, side, x, 0.0, 0 if inside else toward, join, stage))
        # both at one height, so that the pair stays a mirror image
        y = min(ceiling(above[stage], cap.x, cap.x + side) for cap in pair) - side
        if inside > 1:
            # no higher than lets each plate reach its riser
            y = min(y, min(cap.join[3] for cap in pair) - draw.MET3 - 0.01)
        lowest = floor(part, pair, min(cap.join[1] for cap in pair))
        if y < lowest - 1e-6:
            short[stage] = round(lowest - y + 0.005, 2)
        for cap in pair:
            cap.y = y
            if keepout(part, cap) > 0 or min(cap.join[3], y + side) - max(cap.join[1], y) < draw.MET3:
                raise CellError(f"{cap.top}'s capacitor of {side:.2f} um finds no room between {stage} and "
                                "the part above")
        caps += pair
    if inside:
        # C0 left of the latch, over A2's top channel, which carries nothing routed there,
        # and clear of the landings on the latch's VDD rail at its left edge
        latch_box = by_name["latch"].box()
        across, high = two_stage.coupling_box(sizes)
        x = latch_box[0] - RAIL_LANDING - CAPM_TO_METAL3 - across
        y = latch_box[3] - CAP_MARGIN - high if sizes.coupling_width else latch_box[1] + OVER_EDGE
        cap = Capacitor("CN", "IN", across, x, y, high=high)
        if cap.capm[3] > latch_box[3]:
            raise CellError(f"C0 of {across:.2f} by {high:.2f} um is taller than the latch beside it")
    else:
        a1 = by_name["A1"].box()
        x = a1[0] + OVER_EDGE
        switches = by_name["switches"].box()
        if x + coupling + CAPM_TO_METAL3 > switches[0]:
            raise CellError(f"C0 of {coupling:.2f} um does not fit left of the switch row")
        y = ceiling(by_name["A2"], x, x + coupling) - coupling
        cap = Capacitor("CN", "IN", coupling, x, y)
    caps = [cap] + caps
    for cap in caps:
        for part in stack:
            if keepout(part, cap) > 0:
                raise CellError(f"the capacitor on {cap.top} comes too near the metal3 or via2 of {part.name}")
    return stack, caps, short


def tight(ibias: float, c1: int, sizes: two_stage.Sizes) -> tuple[list, list]:
    """Attempt 3: attempt 2 with the parts 0.3 um apart."""
    return over(ibias, c1, sizes, TIGHT_GAP)


def inside(ibias: float, c1: int, sizes: two_stage.Sizes) -> tuple[list, list]:
    """Attempt 4: attempt 3 with the switches in the stages' load rows instead of a row of their own."""
    return over(ibias, c1, sizes, TIGHT_GAP, inside=1)


def beside_pairs(ibias: float, c1: int, sizes: two_stage.Sizes, strict: bool = False) -> tuple[list, list]:
    """Attempt 5: attempt 4 with the equalizers E1 and E2 in the pairs' rows."""
    return over(ibias, c1, sizes, PAIRS_GAP, inside=2, strict=strict)


FLOORPLANS = {1: beside, 2: over, 3: tight, 4: inside, 5: beside_pairs}


def floorplan(ibias: float, c1: int, sizes: two_stage.Sizes, attempt: int = ATTEMPT,
              strict: bool = False) -> tuple[list, list]:
    if strict:
        return FLOORPLANS[attempt](ibias, c1, sizes, strict=True)
    return FLOORPLANS[attempt](ibias, c1, sizes)


def terminals(router: Router, d: Drawing, nets: dict) -> dict:
    """Each net's ways onto the grid, one list for each part that it must join."""
    out = {}
    for net, pieces in nets.items():
        lists = []
        for kind, box in pieces:
            if kind == "track":
                lists.append(router.onto_track(box, net))
            elif kind == "rail":
                lists.append(router.onto_rail(box, net))
            else:
                lists.append(router.onto_metal(box, net, kind))
        out[net] = lists
    return out


JOINED = ("VDD", "VSS", "VBP", "BIAS_EN_B", "CN", "REF", "PO", "NO", "X", "Y", "P2", "N2", "LP", "LN")
ORDER = ("PO", "NO", "X", "Y", "P2", "N2", "LP", "LN", "CN", "REF", "BIAS_EN_B", "VBP", "VDD", "VSS")
INSIDE_JOINED = ("VREF1",)    # in both stages once the switches sit in their load rows


def pieces_of(part: Part, net: str, every: bool = False) -> list:
    """Where a part offers a net: its longest metal2 track, or every one, or its metal1 rail for a supply."""
    shapes = [shape for shape in part.shapes() if shape.net == net]
    if net in ("VDD", "VSS"):
        rails = [shape for shape in shapes if shape.layer == "metal1"
                 and abs(shape.box[2] - shape.box[0] - RAIL) < 1e-6]
        if rails:
            return [("rail", max(rails, key=lambda shape: shape.box[3] - shape.box[1]).box)]
    tracks = [shape for shape in shapes if shape.layer == "metal2" and abs(shape.box[3] - shape.box[1] - draw.TRACK) < 1e-6]
    if not tracks:
        return []
    if every:
        return [("track", shape.box) for shape in tracks]
    return [("track", max(tracks, key=lambda shape: shape.box[2] - shape.box[0]).box)]


def layout(ibias: float, c1: int, sizes: two_stage.Sizes = SIZES, attempt: int = ATTEMPT) -> Drawing:
    """The floorplan wired. From attempt 5 on, storage capacitors that leave the grid no way round them
    move up, with the gaps above their stages widened, and the wiring starts over."""
    try:
        return wired(ibias, c1, sizes, attempt, False)
    except draw.ChannelError:
        if attempt < 5:
            raise
    return wired(ibias, c1, sizes, attempt, True)


def wired(ibias: float, c1: int, sizes: two_stage.Sizes, attempt: int, strict: bool) -> Drawing:
    d = Drawing()
    stack, caps = floorplan(ibias, c1, sizes, attempt, strict)
    for part in stack:
        d.shapes += list(part.shapes())
    for cap in caps:
        cap.draw(d)

    # the VSS shield over C1 to C4, reached from metal4 through a via4
    stored = caps[1:]
    shield = (min(c.capm[0] for c in stored) - SHIELD_MARGIN, min(c.capm[1] for c in stored) - SHIELD_MARGIN,
              max(c.capm[2] for c in stored) + SHIELD_MARGIN, max(c.capm[3] for c in stored) + SHIELD_MARGIN)
    d.rect("metal5", *shield, "VSS")
    if attempt == 1:
        # on a tab past its lower right corner
        drop = (shield[2] - 1.6, shield[1] - 2.0, shield[2], shield[1])
        d.rect("metal5", *drop, "VSS")
        centre = ((drop[0] + drop[2]) / 2, drop[1] + 0.8)
        outer = [shield, drop]
    else:
        # between the two rows of capacitors, on the axis between the pairs
        lower = max(c.capm[3] for c in stored[:2])
        upper = min(c.capm[1] for c in stored[2:])
        centre = ((stored[0].capm[0] + stored[1].capm[2]) / 2, (lower + upper) / 2)
        outer = [shield]
    d.rect("via4", centre[0] - VIA4 / 2, centre[1] - VIA4 / 2, centre[0] + VIA4 / 2, centre[1] + VIA4 / 2, "VSS")
    d.rect("metal4", centre[0] - MET4_UNDER_VIA4 / 2, centre[1] - MET4_UNDER_VIA4 / 2,
           centre[0] + MET4_UNDER_VIA4 / 2, centre[1] + MET4_UNDER_VIA4 / 2, "VSS")

    boxes = [part.box() for part in stack] + outer + [cap.landing for cap in caps if cap.tab]
    margin = (PITCH,) * 4 if attempt < 3 else (ROUTER_MARGIN,) * 4 if attempt == 3 else INSIDE_MARGIN
    box = (min(b[0] for b in boxes) - margin[0], min(b[1] for b in boxes) - margin[1],
           max(b[2] for b in boxes) + margin[2], max(b[3] for b in boxes) + margin[3])
    nets = {}
    through = {(cap.joined, cap.bottom) for cap in caps if cap.join}
    for net in JOINED + (INSIDE_JOINED if attempt >= 4 else ()):
        pieces = []
        for part in stack:
            if (part.name, net) not in through:
                pieces += pieces_of(part, net, every=attempt >= 4)
        nets[net] = pieces
    for cap in caps:
        middle = ((cap.capm[0] + cap.capm[2]) / 2, (cap.capm[1] + cap.capm[3]) / 2)
        nets[cap.top].append(("metal4", (middle[0] - 0.56, middle[1] - 0.56, middle[0] + 0.56, middle[1] + 0.56)))
        if cap.tab:
            nets[cap.bottom].append(("metal3", cap.landing))
    nets["VSS"].append(("metal4", (centre[0] - 0.7, centre[1] - 0.7, centre[0] + 0.7, centre[1] + 0.7)))
    d.shapes += wiring(d, box, caps, nets)
    close(d, ORDER + INSIDE_JOINED, ("metal2", "metal3", "metal4"))

    # labels: every port once, the probed nodes and the stages' inner nets as plain labels
    ports = two_stage.PORTS.split()
    seen = set()
    for part in stack:
        for net, layer, x, y, _ in part.labels():
            if net in seen:
                continue
            seen.add(net)
            d.label(net, layer, x, y, port=net in ports)
    c0 = caps[0].capm
    d.label("IN", "metal3", c0[0] - CAP_MARGIN / 2, c0[1] + 0.5)
    seen.add("IN")
    # BIAS_EN reaches no device of this floorplan, so its pin is a lone piece of metal2 left of A2,
    # which is narrower than A1
    a1, a2 = stack[0].box(), stack[2].box()
    unused = [net for net in ports if net not in seen]
    for index, net in enumerate(unused):
        x, y = a1[0] + 0.5, (a2[1] + a2[3]) / 2 + index * 0.6
        if x + 0.5 > a2[0]:
            raise CellError(f"no room for the pin {net} beside A2")
        d.rect("metal2", x - 0.2, y - 0.13, x + 0.2, y + 0.13, net)
        d.label(net, "metal2", x, y)
    return d


def name(ibias: float, c1: int) -> str:
    """The floorplan's cell name, with the values in it where they are not the design study's."""
    if (ibias, c1) == tuple(two_stage.DEFAULT):
        return TOP
    return f"{TOP}_i{ibias:.1f}u_c{c1}f".replace(".", "p")


def build(ibias: str | float = two_stage.DEFAULT[0], cos: str | int = two_stage.DEFAULT[1],
          attempt: int = ATTEMPT, sizes: two_stage.Sizes | None = None) -> CellOutput:
    """A floorplan attempt, at its own sizes unless others are given. Earlier attempts are drawn again at the
    design study's values only, since only the current one places its capacitors for every value."""
    if attempt not in FLOORPLANS:
        raise CellError(f"floorplan attempt {attempt} is not one of 1 to {max(FLOORPLANS)}")
    sizes = sizes or ATTEMPT_SIZES[attempt]
    ibias = two_stage.current(ibias)
    c1 = cappair.value(cos, two_stage.COS, "storage capacitance")
    if attempt != ATTEMPT and (ibias, c1) != tuple(two_stage.DEFAULT):
        raise CellError(f"floorplan attempt {attempt} is drawn again only at {two_stage.DEFAULT[0]:g} uA and "
                        f"{two_stage.DEFAULT[1]} fF")
    top = name(ibias, c1)
    _, spice = two_stage.build(ibias, c1, sizes, top=top)
    return CellOutput(top, layout(ibias, c1, sizes, attempt).tcl(top), spice)
