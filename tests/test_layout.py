"""Geometry read back from the written GDS."""

import klayout.db as db
import pytest

from conftest import PAIR_N, PAIR_P
from vitos import cli

NWELL, DIFF, TAP, POLY, VIA1 = (64, 20), (65, 20), (65, 44), (66, 20), (68, 44)

# centre of the via1 under each gate, from the gate's lower edge, by the rail that it reaches
GATE_VIAS = {"A": -0.88, "B": -1.48}


def read(path, name):
    layout = db.Layout()
    layout.read(str(path / name / f"{name}.gds"))
    return layout, layout.cell(name)


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def gates(layout, cell):
    found = (region(layout, cell, POLY) & region(layout, cell, DIFF)).merged()
    return sorted(found.each(), key=lambda box: box.bbox().left)


def finger_order(layout, cell):
    """A, B or D for each gate, from the via1 below it (a dummy has none)."""
    vias = [box.bbox().center() for box in region(layout, cell, VIA1).each()]
    order = ""
    for gate in gates(layout, cell):
        centre, edge = gate.bbox().center().x * 0.001, gate.bbox().bottom * 0.001
        below = [via.y * 0.001 - edge for via in vias
                 if abs(via.x * 0.001 - centre) < 0.2 and via.y * 0.001 < edge]
        assert len(below) <= 1, f"gate at {centre} um has {len(below)} vias below it"
        order += min(GATE_VIAS, key=lambda name: abs(GATE_VIAS[name] - below[0])) if below else "D"
    return order


def closed_ring(layout, cell):
    """The inside of the one tap ring with a hole in it."""
    rings = [piece for piece in region(layout, cell, TAP).each() if piece.holes() > 0]
    assert len(rings) == 1
    return db.Region(rings[0]).holes().bbox()


@pytest.mark.parametrize("name", [PAIR_N, PAIR_P])
def test_pair_fingers_follow_the_pattern(cells, name):
    layout, cell = read(cells, name)
    assert finger_order(layout, cell) == "DABBAD"
    lefts = [gate.bbox().left for gate in gates(layout, cell)]
    assert lefts == sorted(set(lefts))


def test_p_pair_sits_in_one_well(cells):
    layout, cell = read(cells, PAIR_P)
    wells = list(region(layout, cell, NWELL).each())
    assert len(wells) == 1
    for gate in gates(layout, cell):
        assert (db.Region(gate) - db.Region(wells[0])).is_empty()
    taps = region(layout, cell, TAP)
    assert not taps.is_empty() and (taps - region(layout, cell, NWELL)).is_empty()


def test_n_pair_has_no_well(cells):
    layout, cell = read(cells, PAIR_N)
    assert region(layout, cell, NWELL).is_empty()


@pytest.mark.parametrize("name", [f"guardring_p_{PAIR_N}", f"guardring_n_{PAIR_P}"])
def test_ring_is_closed_around_the_pair(cells, name):
    layout, cell = read(cells, name)
    inner = closed_ring(layout, cell)
    found = gates(layout, cell)
    assert len(found) == 6
    for gate in found:
        assert inner.contains(gate.bbox().p1) and inner.contains(gate.bbox().p2)
    assert finger_order(layout, cell).count("D") == 2


def test_n_ring_shares_the_pair_well(cells):
    layout, cell = read(cells, f"guardring_n_{PAIR_P}")
    wells = list(region(layout, cell, NWELL).each())
    assert len(wells) == 1
    rings = [piece for piece in region(layout, cell, TAP).each() if piece.holes() > 0]
    assert (db.Region(rings[0]) - db.Region(wells[0])).is_empty()


@pytest.mark.parametrize("kind", ["n", "p"])
def test_switch_has_three_equal_gates_with_the_dummy_between(tmp_path, magic, kind):
    assert cli.main(["--build", str(tmp_path), "cell", "switch", "--half-dummy", "--type", kind]) == 0
    layout, cell = read(tmp_path, f"switch_{kind}_w0p42_hd")
    found = gates(layout, cell)
    assert len(found) == 3 and len({gate.area() for gate in found}) == 1
    centres = [gate.bbox().center().x for gate in found]
    assert centres[1] - centres[0] == centres[2] - centres[1]
