"""The two-stage comparator's current floorplan, its grid router and the gap fill."""

import pytest

from vitos import cli
from vitos.blocks import draw, two_stage, two_stage_layout as layout
from vitos.blocks.draw import Drawing


# spacing

@pytest.mark.parametrize("gap, expected", [(0.3, True), (0.29, False), (0.0, False)])
def test_boxes_apart_in_x_at_the_spacing(gap, expected):
    a, b = (0, 0, 1, 1), (1 + gap, 0, 2 + gap, 1)
    assert layout.apart(a, b, 0.3) is expected
    assert layout.apart(b, a, 0.3) is expected


def test_boxes_near_only_at_a_corner_are_apart_when_one_axis_is_clear():
    assert layout.apart((0, 0, 1, 1), (1.2, 1.31, 2, 2), 0.3)
    assert not layout.apart((0, 0, 1, 1), (1.2, 1.2, 2, 2), 0.3)


# router

def track(d, net, x1, x2, y):
    d.rect("metal2", x1, y, x2, y + draw.TRACK, net)
    return ("track", (x1, y, x2, y + draw.TRACK))


def shapes_of(d, net, layer):
    return [shape.box for shape in d.shapes if shape.net == net and shape.layer == layer]


def test_router_joins_two_tracks_around_a_wall_of_another_net():
    d = Drawing()
    first, second = track(d, "A", 0.5, 2.5, 0.5), track(d, "A", 0.5, 2.5, 6.0)
    # metal3 and metal4 of net B across the whole width between them, open only past x 5
    d.rect("metal3", -1.0, 3.0, 5.0, 3.6, "B")
    d.rect("metal4", -1.0, 3.0, 5.0, 3.6, "B")
    router = layout.Router(d, (-1.0, -1.0, 8.0, 8.0))
    router.route("A", [router.onto_track(first[1], "A"), router.onto_track(second[1], "A")])
    wiring = shapes_of(d, "A", "metal3") + shapes_of(d, "A", "metal4")
    assert wiring
    assert max(box[2] for box in wiring) > 5.0
    wall = (-1.0, 3.0, 5.0, 3.6)
    assert all(layout.apart(box, wall, 0.3) for box in wiring)


def test_router_refuses_a_terminal_with_no_way_onto_the_grid():
    d = Drawing()
    first, second = track(d, "A", 0.5, 2.5, 0.5), track(d, "A", 0.5, 2.5, 6.0)
    d.rect("metal3", 0.0, 5.0, 3.0, 7.5, "B")
    router = layout.Router(d, (-1.0, -1.0, 8.0, 8.0))
    with pytest.raises(draw.ChannelError, match="terminal 2"):
        router.route("A", [router.onto_track(first[1], "A"), router.onto_track(second[1], "A")])


def test_router_refuses_a_terminal_that_it_cannot_reach():
    d = Drawing()
    first, second = track(d, "A", 0.5, 2.5, 0.5), track(d, "A", 0.5, 2.5, 6.0)
    for layer in ("metal3", "metal4"):
        d.rect(layer, -1.5, 3.0, 8.5, 3.6, "B")
    router = layout.Router(d, (-1.0, -1.0, 8.0, 8.0))
    with pytest.raises(draw.ChannelError, match="no path"):
        router.route("A", [router.onto_track(first[1], "A"), router.onto_track(second[1], "A")])


def test_metal3_keeps_capm_spacing_whatever_its_net():
    d = Drawing()
    cap = layout.Capacitor("X", "PO", 4.0, 0.0, 0.0)
    router = layout.Router(d, (-3.0, -3.0, 8.0, 8.0))
    router.capacitor(cap)
    near = draw.Shape("metal3", (4.0 + 1.3, 1.0, 4.0 + 1.6, 1.3), "PO")
    far = draw.Shape("metal3", (4.0 + 1.35, 1.0, 4.0 + 1.65, 1.3), "PO")
    assert not router.legal([near], "PO")
    assert router.legal([far], "PO")
    # metal4 of the top plate's own net may cross the capm, another net's may not
    over = draw.Shape("metal4", (1.0, 1.0, 1.3, 3.0), "X")
    assert router.legal([over], "X")
    assert not router.legal([draw.Shape("metal4", over.box, "Y")], "Y")


# gap fill

def test_close_fills_a_narrow_gap_of_one_net_and_leaves_wide_ones():
    d = Drawing()
    d.rect("metal3", 0.0, 0.0, 1.0, 0.3, "A")
    d.rect("metal3", 1.2, 0.0, 2.2, 0.3, "A")
    d.rect("metal3", 0.0, 2.0, 1.0, 2.3, "A")
    d.rect("metal3", 1.5, 2.0, 2.5, 2.3, "A")
    d.rect("metal3", 0.0, 4.0, 1.0, 4.3, "B")
    d.rect("metal3", 1.2, 4.0, 2.2, 4.3, "B")
    before = len(d.shapes)
    layout.close(d, ("A",))
    added = [shape for shape in d.shapes[before:]]
    assert [(shape.net, shape.box) for shape in added] == [("A", (1.0, 0.0, 1.2, 0.3))]


def test_close_fills_a_notch_between_two_prongs():
    d = Drawing()
    d.rect("metal3", 0.0, 0.0, 1.0, 0.3, "A")
    d.rect("metal3", 0.0, 0.0, 0.3, 1.0, "A")
    d.rect("metal3", 0.5, 0.0, 0.8, 1.0, "A")
    layout.close(d, ("A",))
    assert [(shape.net, shape.box) for shape in d.shapes[3:]] == [("A", (0.3, 0.3, 0.5, 1.0))]


# the block

@pytest.fixture(scope="module")
def drawing():
    return layout.layout(*two_stage.DEFAULT)


def test_every_pin_and_probe_is_labelled_once(drawing):
    found = {}
    for net, _, _, _, port in drawing.labels:
        assert net not in found, f"{net} is labelled twice"
        found[net] = port
    for net in two_stage.PORTS.split():
        assert found.get(net) is True, f"pin {net} is not a port label"
    for net in two_stage.PROBED:
        assert net in found and found[net] is False


def test_storage_capacitors_sit_under_the_shield(drawing):
    capm = [shape.box for shape in drawing.shapes if shape.layer == "mimcap"]
    shields = [shape.box for shape in drawing.shapes if shape.layer == "metal5"]
    nets = sorted(shape.net for shape in drawing.shapes if shape.layer == "mimcap")
    assert nets == sorted(["CN", "X", "Y", "LP", "LN"])
    covered = [box for box in capm if any(s[0] <= box[0] - 1.0 and s[1] <= box[1] - 1.0 and s[2] >= box[2] + 1.0
                                         and s[3] >= box[3] + 1.0 for s in shields)]
    assert len(covered) == 4


def test_command_writes_the_schematic_and_layout(tmp_path, magic):
    assert cli.main(["--build", str(tmp_path), "block", layout.TOP]) == 0
    folder = tmp_path / layout.TOP
    spice = (folder / f"{layout.TOP}.spice").read_text()
    assert f".subckt {layout.TOP} {two_stage.PORTS}" in spice
    assert spice.replace(layout.TOP, two_stage.NAME) == two_stage.build(*two_stage.DEFAULT, layout.SIZES)[1]
    assert (folder / f"{layout.TOP}.gds").stat().st_size > 0


def test_each_attempt_draws_its_own_sizes_and_box():
    for attempt, sizes in layout.ATTEMPT_SIZES.items():
        drawn = layout.layout(*two_stage.DEFAULT, sizes, attempt)
        units = [shape for shape in drawn.shapes if shape.layer == "mimcap"]
        assert len(units) == 5
    widths = {}
    for attempt in (1, 3):
        boxes = [shape.box for shape in layout.layout(*two_stage.DEFAULT, layout.ATTEMPT_SIZES[attempt], attempt).shapes]
        widths[attempt] = max(box[2] for box in boxes) - min(box[0] for box in boxes)
    # attempt 1's capacitors stand beside the stack, later ones over it
    assert widths[1] > widths[3] + 15


def test_an_unknown_attempt_is_refused(capsys):
    assert cli.main(["block", layout.TOP, "--attempt", "9"]) == 2
    assert "attempt 9" in capsys.readouterr().err


def test_command_takes_only_its_own_options(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["block", layout.TOP, "--stage", "2"])
    assert stopped.value.code == 2
    assert "--stage" in capsys.readouterr().err
