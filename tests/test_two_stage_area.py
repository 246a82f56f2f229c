"""The two-stage area estimate against the one-stage block it scales from."""

import dataclasses

import pytest

from vitos.blocks import oos_layout, two_stage
from vitos.blocks.two_stage import Sizes
from vitos.blocks.two_stage_area import CHANNELS, estimate, total
from vitos.cells.common import CellError

# the signed-off one-stage block: 3.0 uA, 25 fF, 297.2 um2
ONE_STAGE = Sizes(stages=1, pair1=(2.0, 0.4, 4), diode1=(0.48, 1.0, 2), cross1=(0.42, 1.0, 2),
                  latch_pair=(1.0, 1.0, 4))


def test_one_stage_block_lands_near_its_layout():
    assert total(estimate(ONE_STAGE, 3.0, 25)) == pytest.approx(297.2, rel=0.1)


def test_channel_gaps_still_match_the_one_stage_layout():
    shapes = [shape.box for shape in oos_layout.layout(6, 25, 50).shapes]
    height = max(box[3] for box in shapes) - min(box[1] for box in shapes)
    rows = [row for row in estimate(ONE_STAGE, 3.0, 25) if "channel" not in row.name and row.name[0] != "C"]
    gaps = sum(gap for _, gap, _ in CHANNELS.values())
    assert sum(row.height_um for row in rows) + gaps == pytest.approx(height, abs=0.01)


def test_rows_add_up_to_the_cell():
    rows = estimate()
    width = max(row.width_um for row in rows)
    assert total(rows) == pytest.approx(width * sum(row.height_um for row in rows), abs=0.5)


@pytest.mark.parametrize("ratio2", [0.3, 0.7])
def test_more_tail_units_cost_area(ratio2):
    sizes = Sizes(ratio2=ratio2)
    assert total(estimate(sizes, *two_stage.DEFAULT)) < total(estimate(sizes, 12.0, 40))


@pytest.mark.parametrize("field, small, large", [
    ("pair1", (4.0, 0.4, 4), (6.0, 0.4, 4)),
    ("pair2", (2.0, 0.3, 4), (4.0, 0.3, 4)),
    ("latch_pair", (2.0, 1.0, 4), (3.0, 1.0, 4)),
])
def test_larger_devices_cost_area(field, small, large):
    area = lambda size: total(estimate(dataclasses.replace(Sizes(), **{field: size}), *two_stage.DEFAULT))
    assert area(small) < area(large)


def test_larger_storage_that_overruns_the_top_costs_area():
    assert total(estimate(Sizes(), *two_stage.DEFAULT)) < total(estimate(Sizes(), 8.0, 50))


@pytest.mark.parametrize("sizes, ibias, cos", [
    (Sizes(pair1=(4.0, 0.4, -4)), *two_stage.DEFAULT),
    (Sizes(latch_cross_n=(1.0, 0.5, -2)), *two_stage.DEFAULT),
    (Sizes(), 8.0, two_stage.COS[1] + 10),
    (Sizes(storage2=60), *two_stage.DEFAULT),
    (Sizes(), 7.5, 40),
    (Sizes(stages=3), *two_stage.DEFAULT),
])
def test_bad_input_is_refused(sizes, ibias, cos):
    with pytest.raises(CellError):
        estimate(sizes, ibias, cos)
