import klayout.db as db
import pytest

from vitos.blocks import latch, two_stage
from vitos.cells.common import write_cell

from spice import DIFF, NWELL, POLY, subcircuits

PARTNER = dict(latch.MIRROR, **latch.PARTNERS)


def devices(lines):
    return [line for line in lines if line.startswith("X")]


@pytest.fixture(scope="module")
def built(tmp_path_factory, magic):
    return write_cell(latch.build(), tmp_path_factory.mktemp("cells"))


# schematic

def test_netlist_is_the_latch_of_the_two_stage_comparator():
    top, whole = two_stage.build()
    lines = subcircuits(whole)[top]
    first = next(index for index, line in enumerate(lines) if line.startswith("XS5 "))
    last = next(index for index, line in enumerate(lines) if line.startswith("XIP2 "))
    own = subcircuits(latch.build().spice)
    assert own["latch"][0] == f".subckt latch {latch.PORTS}"
    assert devices(own["latch"]) == devices(lines[first:last + 1])

    used = {line.split()[-1] for line in devices(own["latch"]) if "=" not in line}
    assert set(own) - {"latch"} == used
    for name in used:
        assert own[name] == subcircuits(whole)[name]


def test_ports_are_the_nets_that_leave_the_latch():
    top, whole = two_stage.build()
    lines = devices(subcircuits(whole)[top])
    own = devices(subcircuits(latch.build().spice)["latch"])
    # every word after the instance name but the last one without an equals sign
    nets = lambda group: {net for line in group for net in [word for word in line.split()[1:] if "=" not in word][:-1]}
    outside = nets(line for line in lines if line not in own)
    assert nets(own) & (outside | set(two_stage.PORTS.split())) == set(latch.PORTS.split())


# layout

def test_sides_are_mirror_images():
    # Two pins of a net closer than a via pitch share the left one's via1 on both sides, so via1
    # is left out, and so are the change-over of A and B on metal3 and metal4 and both supplies.
    drawing = latch.layout()
    axis = latch.floorplan(two_stage.Sizes())[1]
    key = lambda layer, net, box: (layer, net, tuple(round(value, 3) for value in box))
    shapes = [shape for shape in drawing.shapes if shape.net not in (None, "VDD", "VSS")
              and shape.layer not in ("via1", "metal3", "via3", "metal4")]
    found = {key(shape.layer, shape.net, shape.box) for shape in shapes}
    for shape in shapes:
        x1, y1, x2, y2 = shape.box
        assert key(shape.layer, PARTNER.get(shape.net, shape.net), (2 * axis - x2, y1, 2 * axis - x1, y2)) in found


def test_layout_is_written_with_every_label(built):
    assert {path.name for path in built.iterdir()} >= {"latch.mag", "latch.gds", "latch.spice"}
    labels = [line.split() for line in (built / "latch.mag").read_text().splitlines()
              if line.startswith(("flabel", "rlabel"))]
    assert {label[-1] for label in labels} >= set(latch.PORTS.split()) | {"A", "B"}
    assert all(label[1].startswith("metal") for label in labels)


def test_layout_holds_every_finger_in_one_well(built):
    own = subcircuits(latch.build().spice)
    fingers = sum(len(devices(own.get(line.split()[-1], [line]))) for line in devices(own["latch"]))
    layout = db.Layout()
    layout.read(str(built / "latch.gds"))
    cell = layout.cell("latch")
    region = lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    assert (region(POLY) & region(DIFF)).merged().count() == fingers == 42
    assert region(NWELL).count() == 1
