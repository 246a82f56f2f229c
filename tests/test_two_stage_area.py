"""The two-stage area estimate against the one-stage block it scales from."""

import dataclasses

import pytest

from vitos.blocks import oos_layout, preamp, two_stage, two_stage_area
from vitos.blocks.two_stage import Sizes
from vitos.blocks.two_stage_area import CHANNELS, estimate, least, total
from vitos.cells.common import CellError

# the signed-off one-stage block: 3.0 uA, 25 fF, 297.2 um2
ONE_STAGE = Sizes(stages=1, pair1=(2.0, 0.4, 4), diode1=(0.48, 1.0, 2), cross1=(0.42, 1.0, 2),
                  latch_pair=(1.0, 1.0, 4))


def test_one_stage_block_lands_near_its_layout():
    assert total(estimate(ONE_STAGE, 3.0, 25)) == pytest.approx(297.2, rel=0.1)


def test_least_area_lies_just_under_the_one_stage_layout():
    width, height, area = least(ONE_STAGE, 3.0, 25)
    assert 0.95 * 297.2 < area <= 297.2
    assert area == pytest.approx(width * height, abs=0.1)


@pytest.mark.parametrize("small, large", [((1.0, 1.0, 4), (1.0, 1.0, 8)), ((1.0, 1.0, 8), (1.0, 1.0, 12))])
def test_least_area_follows_the_latch_row(small, large):
    area = lambda size: least(dataclasses.replace(Sizes(), latch_pair=size))[2]
    assert area(small) < area(large)


def test_least_area_refuses_what_the_estimate_refuses():
    with pytest.raises(CellError):
        least(Sizes(stages=3))


def test_first_stage_rows_match_the_drawn_preamp():
    """The preamp cell is A1's two rows drawn alone, so its height checks the estimate's A1 rows."""
    sizes = Sizes()
    boxes = [shape.box for shape in preamp.layout(two_stage.split(two_stage.DEFAULT[0], sizes.ratio2)[0], sizes).shapes]
    drawn = max(box[3] for box in boxes) - min(box[1] for box in boxes)
    rows = {row.name: row.height_um for row in estimate(sizes, *two_stage.DEFAULT)}
    first = sum(rows[name] for name in ("bottom channel", "A1 tail and pair", "A1 channel", "A1 loads"))
    assert first == pytest.approx(drawn, rel=0.02)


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


@pytest.mark.parametrize("field, size", [("latch_pair", (1.0, 1.0, 12)), ("latch_cross_p", (1.0, 0.5, 16))])
def test_least_area_takes_the_wider_latch_row(field, size):
    rows = {row.name: row.width_um for row in estimate(dataclasses.replace(Sizes(), **{field: size}))}
    width = least(dataclasses.replace(Sizes(), **{field: size}))[0]
    assert width == max(rows["latch NMOS"], rows["latch PMOS"])
    assert rows["latch NMOS"] != rows["latch PMOS"]


# drawn density

def gds(path, shapes, cells=1):
    """A GDS of rectangles in um: (layer, datatype, left, bottom, right, top)."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(cells):
        cell = layout.create_cell(f"top{index}")
        for layer, datatype, *box in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_footprint_against_hand_calculation(tmp_path):
    """Two overlapping diffusions of 2 x 1 and 1 x 1 um sharing 0.5 um2, a tap and a well past them."""
    path = gds(tmp_path / "cell.gds", [(65, 20, 0, 0, 2, 1), (65, 20, 1.5, 0, 2.5, 1),
                                       (65, 44, 3, 0, 3.5, 1), (64, 20, -1, -1, 4, 2)])
    assert two_stage_area.footprint(path) == (15.0, 2.5)


@pytest.mark.parametrize("reference, expected", [((300.0, 50.0), 600.0), ((300.0, 100.0), 300.0)])
def test_density_scales_with_the_reference(reference, expected):
    assert two_stage_area.at_density(100.0, reference) == expected


@pytest.mark.parametrize("diffusion, reference", [(0.0, (300.0, 50.0)), (10.0, (300.0, 0.0)), (10.0, (-1.0, 5.0))])
def test_density_refuses_empty_areas(diffusion, reference):
    with pytest.raises(CellError):
        two_stage_area.at_density(diffusion, reference)


def test_footprint_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(CellError):
        two_stage_area.footprint(path)


def test_footprint_refuses_a_missing_file(tmp_path):
    with pytest.raises(CellError):
        two_stage_area.footprint(tmp_path / "none.gds")


def test_footprint_refuses_a_cell_without_diffusion(tmp_path):
    with pytest.raises(CellError):
        two_stage_area.footprint(gds(tmp_path / "cell.gds", [(65, 44, 0, 0, 1, 1)]))


def test_footprint_refuses_two_top_cells(tmp_path):
    with pytest.raises(CellError):
        two_stage_area.footprint(gds(tmp_path / "cell.gds", [(65, 20, 0, 0, 1, 1)], cells=2))


# tail unit

def test_tail_unit_reaches_both_stages():
    unit = (1.0, 0.5)
    _, spice = two_stage.build(9.0, 30, Sizes(tail_unit=unit))
    tails = [line for line in spice.splitlines() if line.startswith("XT")]
    assert len(tails) == 9 + 7
    assert all(line.endswith("w=1.0 l=0.5") for line in tails), tails


def test_main_gives_the_density_of_a_gds(tmp_path, capsys):
    """The hand-calculated cell above: 15 um2 of box over 2.5 um2 of diffusion."""
    path = gds(tmp_path / "cell.gds", [(65, 20, 0, 0, 2, 1), (65, 20, 1.5, 0, 2.5, 1),
                                       (65, 44, 3, 0, 3.5, 1), (64, 20, -1, -1, 4, 2)])
    assert two_stage_area.main([str(path)]) == 0
    assert capsys.readouterr().out == (f"{path}: box 15.0 um2, diffusion 2.5 um2, 6.00 um2 of box per um2 "
                                       "of diffusion\n")


def test_main_fails_on_a_missing_gds(tmp_path, capsys):
    assert two_stage_area.main([str(tmp_path / "none.gds")]) == 2
    assert "none.gds" in capsys.readouterr().err
