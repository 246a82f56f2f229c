"""The layout check on the two-stage floorplan, as built and with planted faults."""

import dataclasses
import re
from functools import partial

import klayout.db as db
import pytest

from test_layout_check import check, copy, edit, points, read, within
from test_layout_check_stages import centre, float_gate, gates_of, ring_around
from vitos import cli, layoutcheck
from vitos.blocks import preamp, two_stage, two_stage_layout
from vitos.cells.rules import GRID, SHIELD_MARGIN, TAP_WIDTH
from vitos.gds import CAPM, MET5, POLY, TAP

TOP = two_stage_layout.TOP
SIZES = two_stage_layout.SIZES
GUARDED, MATCHED = layoutcheck.FLOORPLAN_GUARDED, layoutcheck.FLOORPLAN_MATCHED
# tail units at the latch PMOS pair's size, so that the two share one key
SHARED = dataclasses.replace(SIZES, tail_unit=SIZES.latch_cross_p[:2])
SHARED_NAME = "A1 tail or A2 tail or latch PMOS pair"
PLATES = {"CN": "C0", "X": "C1", "Y": "C2", "LP": "C3", "LN": "C4"}
SIZED = re.compile(r"(\d+\.\d+ x \d+\.\d+ um) at \((-?\d+\.\d+), (-?\d+\.\d+)\) um")

NO_LATCH_RING = ("the floorplan draws the latch between tap strips, with no closed ring around its pair "
                 "or its PMOS pair")

# the devices of the floorplan by part, those that a ring guards and the matched rows
GUARDED_PARTS = [(f"A{stage}", name) for stage in (1, 2)
                 for name in ("input pair", "diode load", "cross-coupled load", "tail")
                 if name != "cross-coupled load" or getattr(SIZES, f"cross{stage}")]
GUARDED_PARTS += [("latch", "latch pair"), ("latch", "latch PMOS pair")]
MATCHED_PARTS = [(part, name) for part, name in GUARDED_PARTS if "load" not in name]


def cases(devices, missing, reason):
    """One case for each device, the missing ones marked as misses."""
    miss = pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)
    return [pytest.param(part, name, id=f"{part} {name}", marks=[miss] if name in missing else [])
            for part, name in devices]


def device_of(sizes, part, name):
    """(type, size) of a device of the floorplan by its part and name."""
    if name == "latch pair":
        return "n", sizes.latch_pair
    if name == "latch PMOS pair":
        return "p", sizes.latch_cross_p
    if name == "tail":
        return "p", sizes.tail_unit
    field = {"input pair": "pair", "diode load": "diode", "cross-coupled load": "cross"}[name]
    return ("p" if name == "input pair" else "n"), getattr(sizes, f"{field}{part[1]}")


def table_name(part, name):
    return name if part == "latch" else f"{part} {name}"


def listed(table):
    """Every name in a table, with shared keys split."""
    return sorted(name for value in table.values() for name in value.split(" or "))


def placed(sizes):
    """Each part's box and each capacitor's capm as the generator places them, in um."""
    stack, caps = two_stage_layout.floorplan(*two_stage.DEFAULT, sizes)
    return ({part.name: db.DBox(*part.box()) for part in stack},
            {PLATES[cap.top]: db.DBox(*cap.capm) for cap in caps})


def gates_in(path, sizes, part, name):
    """The gates of one device inside its part, left to right, in um."""
    box = placed(sizes)[0][part]
    return [gate for gate in gates_of(path, *device_of(sizes, part, name)) if box.contains(gate.center())]


def findings(path, rule, table=None):
    """One rule's findings on a GDS, with a table of its own if given."""
    layout = layoutcheck.read(path)
    chosen = layoutcheck.selected(TOP)[rule]
    if table is not None:
        chosen = partial(chosen.func, table=table)
    return chosen(layout, layout.top_cell())


def new(before, after):
    """The findings that the planted fault adds, once every earlier one is still there."""
    assert all(line in after for line in before), after
    return [line for line in after if line not in before]


def write(folder, sizes):
    return cli.write_cell(two_stage_layout.build(sizes=sizes), folder) / f"{TOP}.gds"


@pytest.fixture(scope="module")
def built(tmp_path_factory, magic):
    folder = tmp_path_factory.mktemp("floorplan")
    assert cli.main(["--build", str(folder), "block", TOP]) == 0
    return folder / TOP / f"{TOP}.gds"


@pytest.fixture(scope="module")
def shared(tmp_path_factory, magic):
    return write(tmp_path_factory.mktemp("shared"), SHARED)


@pytest.fixture(scope="module")
def before(built):
    return {rule: findings(built, rule) for rule in ("rings", "dummies", "shield")}


@pytest.fixture
def planted(built, tmp_path):
    return copy(built.parent.parent, TOP, tmp_path)


# selection and tables

def test_floorplan_gets_rules_of_its_own():
    chosen = layoutcheck.selected(TOP)
    assert list(chosen) == ["rings", "dummies", "shield"]
    assert chosen["rings"].func is layoutcheck.guarded and chosen["rings"].keywords == {"table": GUARDED}
    assert chosen["dummies"].func is layoutcheck.matched_dummies and chosen["dummies"].keywords == {"table": MATCHED}
    assert chosen["shield"] is layoutcheck.shielded_storage


@pytest.mark.parametrize("name", ["oos_comparator", "oos_comparator_i1p0u_c20f"])
def test_one_stage_block_keeps_its_rules(name):
    assert layoutcheck.selected(name) == {"rings": layoutcheck.guarded, "dummies": layoutcheck.matched_dummies,
                                          "shield": layoutcheck.shielded_pair}


def test_tables_follow_the_drawn_sizes():
    for table, devices in ((GUARDED, GUARDED_PARTS), (MATCHED, MATCHED_PARTS)):
        for part, name in devices:
            key = layoutcheck.device(*device_of(SIZES, part, name))
            assert table_name(part, name) in table[key].split(" or "), table
        assert listed(table) == sorted(table_name(part, name) for part, name in devices)


def test_shared_key_names_every_part_drawn_at_its_size():
    guarded, matched = layoutcheck.floorplan_tables(SHARED)
    key = layoutcheck.device("p", SHARED.tail_unit)
    for table, default in ((guarded, GUARDED), (matched, MATCHED)):
        assert table[key] == SHARED_NAME
        assert listed(table) == listed(default)


def test_stage_tables_join_a_shared_load_key():
    sizes = dataclasses.replace(two_stage.Sizes(), cross1=two_stage.Sizes().diode1)
    guarded, matched = layoutcheck.stage_tables(preamp.STAGES[1], sizes)
    key = layoutcheck.device("n", sizes.diode1)
    assert guarded[key] == matched[key] == "diode load or cross-coupled load"


# the floorplan as built

@pytest.mark.xfail(strict=True, raises=AssertionError, reason=NO_LATCH_RING)
def test_built_floorplan_passes(capsys, built):
    status, out, _ = check(capsys, built)
    assert (status, out.splitlines()) == (0, [f"{TOP}: ok (rings, dummies, shield)"])


def in_part(built, rule, table, part, name):
    """A rule's findings on one device of one part, and those that name no place."""
    key = layoutcheck.device(*device_of(SIZES, part, name))
    box = placed(SIZES)[0][part]
    lines = findings(built, rule, {key: table[key]})
    return [line for line in lines if not points([line]) or within(points([line])[0], box)]


@pytest.mark.parametrize("part, name", cases(GUARDED_PARTS, {"latch pair", "latch PMOS pair"}, NO_LATCH_RING))
def test_built_gates_lie_in_closed_rings(built, part, name):
    assert in_part(built, "rings", GUARDED, part, name) == []


@pytest.mark.parametrize("part, name", MATCHED_PARTS)
def test_built_rows_end_in_dummies(built, part, name):
    assert in_part(built, "dummies", MATCHED, part, name) == []


def test_built_shield_passes(built):
    assert findings(built, "shield") == []


# guard rings

def in_hole(path, hole):
    """Every guarded gate inside a ring's hole, as (name, x, y) in um."""
    out = []
    for (kind, w, l), name in GUARDED.items():
        for gate in gates_of(path, kind, (w, l)):
            if (db.Region(gate.to_itype(0.001)) - hole).is_empty():
                out.append((name, gate.center().x, gate.center().y))
    return sorted(out)


def ring_lines(lines):
    found = [line for line in lines if "gate outside any closed guard ring" in line]
    return sorted((line.split(" gate outside")[0], *point) for line, point in zip(found, points(found)))


def side_cut(path, hole, side):
    """A cut one grid high across the left or right side of the ring around hole, in um, at the free spot
    nearest the side's middle. A tap strip that joins the ring would bridge a cut beside it."""
    taps = read(path, TAP)
    inner = hole.bbox().to_dtype(0.001)
    left = inner.left - TAP_WIDTH - GRID if side == "left" else inner.right - GRID
    right = left + TAP_WIDTH + 2 * GRID
    outside = (left - 0.05, left) if side == "left" else (right, right + 0.05)
    for step in range(round(inner.height() / 0.2)):
        for y in (inner.center().y + step * 0.1, inner.center().y - step * 0.1):
            probe = db.DBox(outside[0], y - 0.05, outside[1], y + GRID + 0.05)
            if (taps & db.Region(probe.to_itype(0.001))).is_empty():
                return db.DBox(left, y, right, y + GRID)
    raise AssertionError(f"taps join the ring all along its {side} side")


@pytest.mark.parametrize("change", ["left", "right", "removed"])
@pytest.mark.parametrize("name", ["input pair", "diode load", "tail"])
@pytest.mark.parametrize("part", ["A1", "A2"])
def test_guard_ring_cut_or_removed_is_found(before, planted, part, name, change):
    ring, hole = ring_around(planted, gates_in(planted, SIZES, part, name))
    if change == "removed":
        edit(planted, TAP, lambda taps: taps - db.Region(ring))
    else:
        box = side_cut(planted, hole, change)
        edit(planted, TAP, lambda taps: taps - db.Region(box.to_itype(0.001)))

    found = ring_lines(new(before["rings"], findings(planted, "rings")))
    expected = in_hole(planted, hole)
    assert [entry[0] for entry in found] == [entry[0] for entry in expected], found
    assert [entry[1:] for entry in found] == [pytest.approx(entry[1:], abs=0.001) for entry in expected]


# end dummies

def plant_dummy(path, gates, side, change):
    """Remove or untie the dummy at one end of a row, and give the gate that must be reported."""
    end = 0 if side == "left" else -1
    if change == "removed":
        edit(path, POLY, lambda shapes: shapes - db.Region(gates[end].to_itype(0.001)))
        return gates[1 if side == "left" else -2]
    edit(path, POLY, float_gate(gates[end]))
    return gates[end]


@pytest.mark.parametrize("change", ["removed", "untied"])
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("part, name", [(part, name) for part, name in MATCHED_PARTS if name != "tail"])
def test_missing_end_dummy_is_found_at_that_end(before, planted, part, name, side, change):
    expected = plant_dummy(planted, gates_in(planted, SIZES, part, name), side, change)

    lines = new(before["dummies"], findings(planted, "dummies"))
    table = MATCHED[layoutcheck.device(*device_of(SIZES, part, name))]
    assert len(lines) == 1 and lines[0].startswith(f"{table} row has no dummy at its {side} end"), lines
    assert points(lines) == [centre(expected)]


# a key shared by the tails and the latch PMOS pair

def test_shared_key_checks_the_latch_pmos_row_on_its_own(shared, tmp_path):
    _, matched = layoutcheck.floorplan_tables(SHARED)
    path = copy(shared.parent.parent, TOP, tmp_path)
    expected = plant_dummy(path, gates_in(path, SHARED, "latch", "latch PMOS pair"), "left", "untied")

    lines = new(findings(shared, "dummies", matched), findings(path, "dummies", matched))
    assert len(lines) == 1 and lines[0].startswith(f"{SHARED_NAME} row has no dummy at its left end"), lines
    assert points(lines) == [centre(expected)]


def test_shared_key_checks_the_tail_rings(shared, tmp_path):
    guarded, _ = layoutcheck.floorplan_tables(SHARED)
    path = copy(shared.parent.parent, TOP, tmp_path)
    tails = gates_in(path, SHARED, "A1", "tail")
    ring, _ = ring_around(path, tails)
    edit(path, TAP, lambda taps: taps - db.Region(ring))

    found = ring_lines(new(findings(shared, "rings", guarded), findings(path, "rings", guarded)))
    assert [entry for entry in found if entry[0] == SHARED_NAME] == [
        (SHARED_NAME, pytest.approx(gate.center().x, abs=0.001), pytest.approx(gate.center().y, abs=0.001))
        for gate in sorted(tails, key=lambda gate: (gate.center().x, gate.center().y))]


# the shield over C1 to C4

def shield_plane():
    """C1 to C4 grown by the margin, which the shield must cover."""
    plates = placed(SIZES)[1]
    covered = db.DBox()
    for name in ("C1", "C2", "C3", "C4"):
        covered += plates[name].enlarged(SHIELD_MARGIN, SHIELD_MARGIN)
    return covered


def edge_strip(box, side):
    if side == "left":
        return db.DBox(box.left, box.bottom, box.left + GRID, box.top)
    if side == "right":
        return db.DBox(box.right - GRID, box.bottom, box.right, box.top)
    if side == "bottom":
        return db.DBox(box.left, box.bottom, box.right, box.bottom + GRID)
    return db.DBox(box.left, box.top - GRID, box.right, box.top)


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_shield_one_grid_short_fails(planted, side):
    plane = shield_plane()
    strip = edge_strip(plane, side)
    edit(planted, MET5, lambda shapes: shapes - db.Region(strip.to_itype(0.001)))

    reaching = [name for name, plate in placed(SIZES)[1].items() if name != "C0"
                and plate.enlarged(SHIELD_MARGIN, SHIELD_MARGIN).overlaps(strip)]
    lines = findings(planted, "shield")
    assert reaching and len(lines) == len(reaching), lines
    assert all("metal5 short of the" in line for line in lines), lines
    assert all(within(point, strip) for point in points(lines)), lines


@pytest.mark.parametrize("bare", ["C1", "C2", "C3", "C4"])
def test_shield_off_one_capacitor_fails(planted, bare):
    plate = placed(SIZES)[1][bare]
    edit(planted, MET5, lambda shapes: shapes - db.Region(plate.enlarged(GRID, GRID).to_itype(0.001)))

    lines = findings(planted, "shield")
    assert lines[:2] == ["3 capacitors under metal5, where C1 to C4 are four",
                         "2 capacitors clear of metal5, where C0 alone is"]
    assert all(within(point, plate) for point in points(lines[2:])), lines


def test_shield_over_c0_fails(planted):
    plate = placed(SIZES)[1]["C0"]
    edit(planted, MET5, lambda shapes: shapes + db.Region(plate.enlarged(SHIELD_MARGIN, SHIELD_MARGIN)
                                                            .to_itype(0.001)))

    assert findings(planted, "shield") == ["5 capacitors under metal5, where C1 to C4 are four",
                                           "0 capacitors clear of metal5, where C0 alone is"]


def test_shield_moved_from_c1_onto_c0_fails(planted):
    plates = placed(SIZES)[1]
    assert plates["C0"].area() > plates["C1"].area()
    moved = lambda shapes: (shapes - db.Region(plates["C1"].enlarged(GRID, GRID).to_itype(0.001))
                            + db.Region(plates["C0"].enlarged(SHIELD_MARGIN, SHIELD_MARGIN).to_itype(0.001)))
    edit(planted, MET5, moved)

    lines = findings(planted, "shield")
    smaller = [line for line in lines if line.startswith("capacitor clear of metal5 smaller than one under it")]
    assert len(smaller) == 1 and len(lines) >= 2, lines
    assert within(points(smaller)[0], plates["C1"])


@pytest.mark.parametrize("shrunk", ["first", "second"])
@pytest.mark.parametrize("pair", [("C1", "C2"), ("C3", "C4")], ids=["C1 C2", "C3 C4"])
def test_unequal_pair_fails(planted, pair, shrunk):
    plates = placed(SIZES)[1]
    target = plates[pair[0] if shrunk == "first" else pair[1]]
    smaller = db.DBox(target.left, target.bottom, target.right - GRID, target.top - GRID)
    edit(planted, CAPM, lambda shapes: shapes - db.Region(target.to_itype(0.001)) + db.Region(smaller.to_itype(0.001)))

    other = plates[pair[1] if shrunk == "first" else pair[0]]
    lines = findings(planted, "shield")
    assert len(lines) == 1 and lines[0].startswith(f"{pair[0]} and {pair[1]} differ in size: "), lines
    found = {size: (float(x), float(y)) for size, x, y in SIZED.findall(lines[0])}
    assert found == {f"{box.width():.3f} x {box.height():.3f} um": centre(box) for box in (smaller, other)}


# unreadable or empty input

def test_missing_floorplan_gives_2(capsys, tmp_path):
    path = tmp_path / f"{TOP}.gds"
    status, _, err = check(capsys, path)
    assert status == 2 and str(path) in err


def test_truncated_floorplan_gives_2(capsys, built, tmp_path):
    path = tmp_path / f"{TOP}.gds"
    whole = built.read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    status, _, err = check(capsys, path)
    assert status == 2 and str(path) in err and len(err.splitlines()) == 1


def test_empty_floorplan_fails_every_rule(capsys, tmp_path):
    path = tmp_path / f"{TOP}.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell(TOP)
    layout.write(str(path))

    status, out, _ = check(capsys, path)
    expected = ([f"no {name} gates ({key[0]}, w {key[1]:g}, l {key[2]:g}) at all" for key, name in GUARDED.items()]
                + [f"no {name} gates at all" for name in MATCHED.values()] + ["no capm to shield"])
    assert status == 1
    assert sorted(out.splitlines()) == sorted(f"{TOP}: {line}" for line in expected)
