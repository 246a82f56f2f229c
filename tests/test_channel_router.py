"""The channel router of the block layout on pins written here."""

import pytest

from vitos.blocks import draw
from vitos.blocks.draw import ChannelError, Pin

SWAP = {"A": "B", "B": "A"}


def test_pin_from_below_takes_the_lower_track_where_pins_line_up():
    pins = [Pin("UP", 1.0, 0.0, True), Pin("DOWN", 1.1, 5.0, False), Pin("UP", 4.0, 0.0, True),
            Pin("DOWN", 6.0, 5.0, False)]
    tracks = draw.plan(pins)
    assert tracks["UP"] < tracks["DOWN"]


@pytest.mark.parametrize("order", [("P", "Q"), ("Q", "P")])
def test_pins_apart_in_x_share_a_track_in_either_order(order):
    pins = [Pin(order[0], 1.0, 0.0, True), Pin(order[0], 2.0, 0.0, True),
            Pin(order[1], 5.0, 0.0, True), Pin(order[1], 6.0, 0.0, True)]
    assert set(draw.plan(pins).values()) == {0}


def test_two_pins_from_one_side_that_overlap_are_refused():
    with pytest.raises(ChannelError):
        draw.plan([Pin("P", 1.0, 0.0, True), Pin("Q", 1.2, 0.0, True)])


def test_a_cycle_of_constraints_is_refused():
    pins = [Pin("P", 1.0, 0.0, True), Pin("Q", 1.05, 5.0, False),
            Pin("Q", 3.0, 0.0, True), Pin("P", 3.05, 5.0, False)]
    with pytest.raises(ChannelError):
        draw.plan(pins)


def test_strobe_stays_off_the_track_beside_a_latch_node():
    pins = [Pin("A", 1.0, 0.0, True), Pin("A", 8.0, 0.0, True),
            Pin("LATCH", 2.0, 0.0, True), Pin("LATCH", 9.0, 0.0, True)]
    tracks = draw.plan(pins)
    assert abs(tracks["A"] - tracks["LATCH"]) >= 2


@pytest.mark.parametrize("order", [("PO", "VREF1"), ("VREF1", "PO")])
def test_a_reference_stays_off_the_track_beside_a_preamplifier_output(order):
    pins = [Pin(order[0], 1.0, 0.0, True), Pin(order[0], 8.0, 0.0, True),
            Pin(order[1], 2.0, 0.0, True), Pin(order[1], 9.0, 0.0, True)]
    tracks = draw.plan(pins)
    assert abs(tracks["PO"] - tracks["VREF1"]) >= 2


def test_mirrored_plan_gives_partners_one_track():
    axis = 5.0
    pins = [Pin("A", 1.0, 0.0, True), Pin("A", 3.6, 0.0, True), Pin("B", 9.0, 0.0, True), Pin("B", 6.4, 0.0, True),
            Pin("S", 3.9, 5.0, False), Pin("S", 6.1, 5.0, False)]
    tracks = draw.plan_mirrored(pins, {}, axis, SWAP)
    assert tracks["A"] == tracks["B"] and tracks["S"] != tracks["A"]


def test_net_without_a_mirror_image_keeps_a_track_away_from_the_mirrored_ones():
    axis = 5.0
    pins = [Pin("A", 1.0, 0.0, True), Pin("A", 3.0, 0.0, True), Pin("B", 9.0, 0.0, True), Pin("B", 7.0, 0.0, True),
            Pin("C", 2.0, 5.0, False), Pin("C", 8.5, 5.0, False)]
    tracks = draw.plan_mirrored(pins, {}, axis, SWAP)
    assert tracks["A"] == tracks["B"]
    assert abs(tracks["C"] - tracks["A"]) >= 2


def test_net_without_a_mirror_image_beyond_the_mirrored_spans_adds_no_track():
    axis = 5.0
    pins = [Pin("A", 1.0, 0.0, True), Pin("A", 3.0, 0.0, True), Pin("B", 9.0, 0.0, True), Pin("B", 7.0, 0.0, True),
            Pin("S", 3.9, 5.0, False), Pin("S", 6.1, 5.0, False),
            Pin("C", 11.0, 5.0, False), Pin("C", 12.0, 5.0, False)]
    tracks = draw.plan_mirrored(pins, {}, axis, SWAP)
    assert tracks["C"] <= max(tracks[net] for net in "ABS")


def test_mirrored_net_that_crosses_the_axis_is_refused():
    axis = 5.0
    pins = [Pin("A", 1.0, 0.0, True), Pin("B", 9.0, 0.0, True)]
    with pytest.raises(ChannelError):
        draw.plan_mirrored(pins, {"A": [6.0], "B": [4.0]}, axis, SWAP)
