"""Geometry read back from the written GDS."""

import klayout.db as db
import pytest

from vitos import cli

PAIR = "diffpair_n_w1p00_l0p50_f4_abba_d1"


@pytest.fixture(scope="module")
def cells(tmp_path_factory, magic):
    build = tmp_path_factory.mktemp("cells")
    assert cli.main(["--build", str(build), "cell", "diffpair"]) == 0
    assert cli.main(["--build", str(build), "cell", "guardring", "--around", PAIR, "--type", "p"]) == 0
    return build


def read(path, name):
    layout = db.Layout()
    layout.read(str(path / name / f"{name}.gds"))
    return layout, layout.cell(name)


def gates(layout, cell):
    poly = db.Region(cell.begin_shapes_rec(layout.layer(66, 20)))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(65, 20)))
    return sorted((poly & diff).merged().each(), key=lambda box: box.bbox().left)


def test_pair_has_six_separate_gates_in_a_row(cells):
    layout, cell = read(cells, PAIR)
    found = gates(layout, cell)
    assert len(found) == 6
    lefts = [gate.bbox().left for gate in found]
    assert lefts == sorted(set(lefts))


def test_ring_is_closed_around_the_pair(cells):
    name = f"guardring_p_{PAIR}"
    layout, cell = read(cells, name)
    tap = db.Region(cell.begin_shapes_rec(layout.layer(65, 44))).merged()
    rings = [piece for piece in tap.each() if piece.holes() > 0]
    assert len(rings) == 1
    inner = db.Region(rings[0]).holes().bbox()
    for gate in gates(layout, cell):
        assert inner.contains(gate.bbox().p1) and inner.contains(gate.bbox().p2)


def via_rows(layout, cell):
    vias = db.Region(cell.begin_shapes_rec(layout.layer(68, 44)))
    return [(box.center().x * 0.001, box.center().y * 0.001) for box in (v.bbox() for v in vias.each())]


def test_pair_fingers_follow_the_pattern(cells):
    layout, cell = read(cells, PAIR)
    depths = {"A": -0.44, "B": -1.04, "D": -1.64}
    vias = via_rows(layout, cell)
    order = ""
    for gate in gates(layout, cell):
        centre = gate.bbox().center().x * 0.001
        below = [y for x, y in vias if abs(x - centre) < 0.2 and y < 0]
        assert len(below) == 1, f"gate at {centre} um has {len(below)} vias below it"
        order += min(depths, key=lambda name: abs(depths[name] - below[0]))
    assert order == "DABBAD"


def test_switch_has_three_equal_gates_two_fingers_and_the_dummy(tmp_path, magic):
    assert cli.main(["--build", str(tmp_path), "cell", "switch", "--half-dummy"]) == 0
    layout, cell = read(tmp_path, "switch_n_w0p42_hd")
    areas = [gate.area() for gate in gates(layout, cell)]
    assert len(areas) == 3 and len(set(areas)) == 1
