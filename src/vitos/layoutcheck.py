"""Layout rules read back from written GDS: closed guard rings, end dummies and the metal5 shield."""

import re
import sys
from functools import partial
from pathlib import Path

import klayout.db as db

from .blocks import latch, preamp, two_stage, two_stage_layout
from .cells.rules import GRID, SHIELD_MARGIN
from .gds import CAPM, DIFF, MET5, NWELL, POLY, TAP, read, region

# the one-stage comparator's devices by type, width and length in um: those that a ring must guard, and
# the matched rows that must end in dummies
GUARDED = {("p", 2.0, 0.4): "input pair", ("n", 0.48, 1.0): "diode load",
           ("n", 0.42, 1.0): "cross-coupled load", ("p", 1.0, 1.0): "tail"}
MATCHED = {("p", 2.0, 0.4): "input pair", ("n", 0.48, 1.0): "diode load",
           ("n", 0.42, 1.0): "cross-coupled load", ("n", 1.0, 1.0): "latch pair",
           ("p", 1.0, 0.5): "latch PMOS pair"}


# the same for A1, A2 and the latch of the two-stage comparator, as cells of their own and in the
# floorplan, the stages at the sizes that the floorplan draws
def device(kind, size):
    return (kind, round(size[0], 2), round(size[1], 2))


def by_device(entries):
    """Names by device from (device, name) pairs. Parts drawn at one size share a key, whose name
    then lists them all, since a gate can't tell which of them it belongs to."""
    names = {}
    for key, name in entries:
        names.setdefault(key, {})[name] = None
    return {key: " or ".join(found) for key, found in names.items()}


def stage_entries(stage, sizes):
    """The pair, the loads and the tail of A1 or A2, as (device, name) pairs."""
    pair = [(device("p", stage.size(sizes, "pair")), "input pair")]
    loads = [(device("n", stage.size(sizes, "diode")), "diode load")]
    if stage.size(sizes, "cross"):
        loads.append((device("n", stage.size(sizes, "cross")), "cross-coupled load"))
    return pair, loads, [(device("p", sizes.tail_unit), "tail")]


def stage_tables(stage, sizes=two_stage.Sizes()):
    """The guarded devices and matched rows of A1 or A2."""
    pair, loads, tail = stage_entries(stage, sizes)
    return by_device(pair + loads + tail), by_device(pair + loads)


def latch_entries(sizes):
    return [(device("n", sizes.latch_pair), "latch pair"), (device("p", sizes.latch_cross_p), "latch PMOS pair")]


def floorplan_tables(sizes):
    """The guarded devices and matched rows of the two-stage floorplan. The loads are guarded only:
    their mismatch is stored with the pair's, so the floorplan may draw their rows without dummies."""
    guarded, matched = [], []
    for stage in preamp.STAGES.values():
        pair, loads, tail = stage_entries(stage, sizes)
        guarded += [(key, f"A{stage.number} {name}") for key, name in pair + loads + tail]
        matched += [(key, f"A{stage.number} {name}") for key, name in pair + tail]
    guarded += latch_entries(sizes)
    matched += latch_entries(sizes)
    return by_device(guarded), by_device(matched)


STAGE_TABLES = {stage.name: stage_tables(stage, two_stage_layout.SIZES) for stage in preamp.STAGES.values()}
LATCH_MATCHED = by_device(latch_entries(two_stage.Sizes()))
FLOORPLAN_GUARDED, FLOORPLAN_MATCHED = floorplan_tables(two_stage_layout.SIZES)

# licon up to metal5, each cut between the conductors either side of it
STACK = [(66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)]


def gates(layout, cell):
    return (region(layout, cell, POLY) & region(layout, cell, DIFF)).merged()


def inside(polygon):
    """A point inside the polygon: the middle of its largest convex piece."""
    pieces = polygon.decompose_convex()
    return max(pieces, key=lambda piece: piece.area()).bbox().center()


def at(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


def check_ring(layout, cell):
    found = gates(layout, cell)
    taps = region(layout, cell, TAP)
    if found.is_empty():
        return [f"no device gates to check a guard ring around at {at(layout, cell.bbox().center())}"]
    if taps.is_empty():
        return [f"no tap shapes for a guard ring at {at(layout, found.bbox().center())}"]

    holes = db.Region()
    for ring in taps.each():
        for index in range(ring.holes()):
            hole = db.Region(db.Polygon(list(ring.each_point_hole(index))))
            if (found - hole).is_empty():
                return []
            holes += hole

    # An open ring leaves bare spots in a one-grid frame just inside the outline of all taps.
    # This takes the ring to be the outermost tap and rectangular, as the generators draw it.
    grid = round(GRID / layout.dbu)
    outline = taps.bbox()
    frame = db.Region(outline) - db.Region(outline.enlarged(-grid, -grid))
    gaps = frame - taps
    if not gaps.is_empty():
        return [f"guard ring open at {at(layout, inside(gap))}" for gap in gaps.each()]

    outside = found - holes
    if outside.is_empty():
        return [f"gates split between guard rings, none holds them all, at {at(layout, found.bbox().center())}"]
    return [f"gate outside any closed guard ring at {at(layout, inside(gate))}" for gate in outside.each()]


def rows(found):
    """Gates grouped by overlapping y ranges, each row sorted by x."""
    grouped = []
    for gate in sorted(found.each(), key=lambda polygon: polygon.bbox().bottom):
        box = gate.bbox()
        if grouped and box.bottom < grouped[-1][0]:
            grouped[-1][0] = max(grouped[-1][0], box.top)
            grouped[-1][1].append(gate)
        else:
            grouped.append([box.top, [gate]])
    return [sorted(members, key=lambda polygon: polygon.bbox().left) for _, members in grouped]


def nets(layout, cell):
    """Flat connectivity over the sky130 stack, with source and drain as diffusion minus poly."""
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    poly = region(layout, cell, POLY)
    layers = {"sd": region(layout, cell, DIFF) - poly, "tap": region(layout, cell, TAP), "poly": poly}
    for layer in STACK:
        layers[f"{layer[0]}/{layer[1]}"] = region(layout, cell, layer)
    for name, shapes in layers.items():
        l2n.register(shapes, name)
        l2n.connect(shapes)

    stack = [layers[f"{layer[0]}/{layer[1]}"] for layer in STACK]
    for lower in (layers["sd"], layers["tap"], poly):
        l2n.connect(lower, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    tied = set()
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            if not l2n.shapes_of_net(net, layers["tap"], True).is_empty():
                tied.add(net.cluster_id)
    return l2n, layers, tied


def is_dummy(l2n, layers, tied, gate):
    """Poly and both diffusions beside the gate on one net that holds a tap."""
    box = gate.bbox()
    middle = box.center()
    probes = [(layers["poly"], middle),
              (layers["sd"], db.Point(box.left - 1, middle.y)),
              (layers["sd"], db.Point(box.right + 1, middle.y))]
    found = set()
    for shapes, point in probes:
        net = l2n.probe_net(shapes, point)
        found.add(net.cluster_id if net is not None else None)
    return len(found) == 1 and found <= tied


def check_dummies(layout, cell, count):
    grouped = rows(gates(layout, cell))
    if not grouped:
        return [f"no row of gates to check for dummies at {at(layout, cell.bbox().center())}"]

    l2n, layers, tied = nets(layout, cell)
    findings = []
    for row in grouped:
        if len(row) <= 2 * count:
            centre = row[len(row) // 2].bbox().center()
            findings.append(f"row of only {len(row)} gates, too few for dummies at both ends "
                            f"at {at(layout, centre)}")
            continue
        for side, ends in (("left", row[:count]), ("right", row[::-1][:count])):
            for place, gate in enumerate(ends, 1):
                if not is_dummy(l2n, layers, tied, gate):
                    findings.append(f"gate {place} from the {side} end is not a dummy tied to a tap "
                                    f"at {at(layout, gate.bbox().center())}")
    return findings


def check_shield(layout, cell):
    capm = region(layout, cell, CAPM)
    if capm.is_empty():
        return [f"no capm to shield at {at(layout, cell.bbox().center())}"]

    return short_of_shield(layout, capm, region(layout, cell, MET5))


def short_of_shield(layout, capm, shield):
    """Where metal5 falls short of covering capm grown by the shield margin."""
    # Manhattan sizing keeps square corners, so the margin holds on every side.
    margin = round(SHIELD_MARGIN / layout.dbu)
    short = capm.sized(margin) - shield
    return [f"metal5 short of the {SHIELD_MARGIN:g} um shield margin at {at(layout, inside(piece))}"
            for piece in short.each()]


def kinds(layout, cell):
    """Each gate with its (type, w, l); poly runs upright in every generator here."""
    well = region(layout, cell, NWELL)
    out = []
    for gate in gates(layout, cell).each():
        box = gate.bbox()
        kind = "p" if (db.Region(gate) - well).is_empty() else "n"
        key = (kind, round(box.height() * layout.dbu, 2), round(box.width() * layout.dbu, 2))
        out.append((key, gate))
    return out


def guarded(layout, cell, table=GUARDED):
    """Every gate of a guarded device inside a closed tap ring."""
    holes = db.Region()
    for ring in region(layout, cell, TAP).each():
        for index in range(ring.holes()):
            holes += db.Region(db.Polygon(list(ring.each_point_hole(index))))
    findings = []
    found = set()
    for key, gate in kinds(layout, cell):
        if key not in table:
            continue
        found.add(key)
        if not (db.Region(gate) - holes).is_empty():
            findings.append(f"{table[key]} gate outside any closed guard ring at {at(layout, inside(gate))}")
    for key in set(table) - found:
        findings.append(f"no {table[key]} gates ({key[0]}, w {key[1]:g}, l {key[2]:g}) at all")
    return findings


def matched_dummies(layout, cell, table=MATCHED):
    """Both ends of every matched row are dummies tied to a tap."""
    groups = {}
    for key, gate in kinds(layout, cell):
        if key in table:
            groups.setdefault(key, db.Region()).insert(gate)
    findings = [f"no {name} gates at all" for key, name in table.items() if key not in groups]
    l2n, layers, tied = nets(layout, cell)
    for key, found in groups.items():
        for row in rows(found):
            if len(row) < 3:
                findings.append(f"{table[key]} row of only {len(row)} gates at {at(layout, row[0].bbox().center())}")
                continue
            for side, gate in (("left", row[0]), ("right", row[-1])):
                if not is_dummy(l2n, layers, tied, gate):
                    findings.append(f"{table[key]} row has no dummy at its {side} end, "
                                    f"at {at(layout, gate.bbox().center())}")
    return findings


def shielded_pair(layout, cell):
    """Two equal capacitors under metal5 with the full margin, and no metal5 over the others."""
    shield = region(layout, cell, MET5)
    capms = list(region(layout, cell, CAPM).each())
    under = [capm for capm in capms if not (db.Region(capm) & shield).is_empty()]
    findings = []
    if len(under) != 2:
        findings.append(f"{len(under)} capacitors under metal5, where the storage pair is two")
    elif under[0].bbox().width() != under[1].bbox().width() or under[0].bbox().height() != under[1].bbox().height():
        findings.append(f"the shielded capacitors differ in size at {at(layout, under[0].bbox().center())}")
    for capm in under:
        findings += short_of_shield(layout, db.Region(capm), shield)
    return findings


def shielded_storage(layout, cell):
    """C1 to C4 under metal5 with the full margin and equal in the pairs that stand side by side,
    and C0 clear of metal5."""
    capms = list(region(layout, cell, CAPM).each())
    if not capms:
        return ["no capm to shield" + ("" if cell.bbox().empty() else f" at {at(layout, cell.bbox().center())}")]

    shield = region(layout, cell, MET5)
    under = [capm for capm in capms if not (db.Region(capm) & shield).is_empty()]
    clear = [capm for capm in capms if (db.Region(capm) & shield).is_empty()]
    findings = []
    if len(under) != 4:
        findings.append(f"{len(under)} capacitors under metal5, where C1 to C4 are four")
    if len(clear) != 1:
        findings.append(f"{len(clear)} capacitors clear of metal5, where C0 alone is")
    for capm in under:
        findings += short_of_shield(layout, db.Region(capm), shield)

    # C0 is the largest by design, so a smaller plate left bare means the shield has moved onto C0
    largest = max((capm.area() for capm in under), default=0)
    for capm in clear:
        if capm.area() < largest:
            findings.append(f"capacitor clear of metal5 smaller than one under it, where C0 is the largest, "
                            f"at {at(layout, capm.bbox().center())}")

    # The lower pair is C1 and C2, the upper C3 and C4. Which of a pair is which depends on the
    # attempt, so we name the pair and give both places.
    pairs = rows(db.Region(under))
    if len(under) == 4 and [len(pair) for pair in pairs] != [2, 2]:
        counts = ", ".join(str(len(pair)) for pair in pairs)
        findings.append(f"shielded capacitors stand in rows of {counts}, where C1, C2 and C3, C4 are two rows of two")
    elif len(under) == 4:
        for names, pair in zip(("C1 and C2", "C3 and C4"), pairs):
            boxes = [capm.bbox() for capm in pair]
            if (boxes[0].width(), boxes[0].height()) != (boxes[1].width(), boxes[1].height()):
                sizes = [f"{box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um "
                         f"at {at(layout, box.center())}" for box in boxes]
                findings.append(f"{names} differ in size: {sizes[0]} against {sizes[1]}")
    return findings


def selected(name):
    """The rules that a cell's name asks for, by label."""
    chosen = {}
    if name == two_stage_layout.TOP or name.startswith(two_stage_layout.TOP + "_"):
        return {"rings": partial(guarded, table=FLOORPLAN_GUARDED),
                "dummies": partial(matched_dummies, table=FLOORPLAN_MATCHED), "shield": shielded_storage}
    if name == "oos_comparator" or name.startswith("oos_comparator_"):
        return {"rings": guarded, "dummies": matched_dummies, "shield": shielded_pair}
    if name.startswith(("guardring_", "mirror_")):
        chosen["ring"] = check_ring

    core = re.sub(r"^guardring_[np]_", "", name)
    stage = re.sub(r"_i\d+p\d+u$", "", core)
    if stage in STAGE_TABLES:
        rings, matched = STAGE_TABLES[stage]
        chosen["rings"] = partial(guarded, table=rings)
        chosen["dummies"] = partial(matched_dummies, table=matched)
    elif core == latch.NAME:
        chosen["dummies"] = partial(matched_dummies, table=LATCH_MATCHED)

    dummies = re.search(r"_d(\d+)$", core)
    if core.startswith("mirror_"):
        chosen["dummies"] = lambda layout, cell: check_dummies(layout, cell, 1)
    elif core.startswith("diffpair_") and dummies and int(dummies.group(1)) >= 1:
        count = int(dummies.group(1))
        chosen["dummies"] = lambda layout, cell: check_dummies(layout, cell, count)

    if name.startswith("cappair_") and "sh" in name.split("_")[1:]:
        chosen["shield"] = check_shield
    return chosen


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m vitos.layoutcheck GDS [GDS ...]", file=sys.stderr)
        return 2

    unread = total = 0
    for path in paths:
        try:
            layout = read(Path(path))
        except (OSError, RuntimeError, ValueError) as error:
            reason = getattr(error, "strerror", None) or (str(error).splitlines() or ["unreadable"])[0]
            print(f"layoutcheck: {path}: {reason}", file=sys.stderr)
            unread += 1
            continue

        for cell in layout.each_cell():
            chosen = selected(cell.name)
            if not chosen:
                print(f"{cell.name}: no layout rule applies")
                continue
            findings = [line for check in chosen.values() for line in check(layout, cell)]
            for line in findings:
                print(f"{cell.name}: {line}")
            if not findings:
                print(f"{cell.name}: ok ({', '.join(chosen)})")
            total += len(findings)

    if unread:
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
