"""The layout check on built cells, on edited copies of them and on GDS written here."""

import random
import re
import shutil

import klayout.db as db
import pytest

from conftest import PAIR_N, PAIR_P
from vitos import layoutcheck
from vitos.cells.rules import GRID, SHIELD_MARGIN, TAP_WIDTH

RING_P = f"guardring_p_{PAIR_N}"
RING_N = f"guardring_n_{PAIR_P}"
SHIELDED = "cappair_c50f_cc_sh"
DIFF, TAP, POLY, MET1, CAPM, MET5 = (65, 20), (65, 44), (66, 20), (68, 20), (89, 44), (72, 20)

# two capm plates 2 um apart, and the metal5 plane that meets the margin exactly
PLATES = [(0.0, 0.0, 10.0, 10.0), (12.0, 0.0, 22.0, 10.0)]
PLANE = (-SHIELD_MARGIN, -SHIELD_MARGIN, 22.0 + SHIELD_MARGIN, 10.0 + SHIELD_MARGIN)

POINT = re.compile(r"at \((-?\d+\.\d+), (-?\d+\.\d+)\) um")


def copy(cells, name, folder):
    target = folder / f"{name}.gds"
    shutil.copy(cells / name / f"{name}.gds", target)
    return target


def check(capsys, *paths):
    status = layoutcheck.main([str(path) for path in paths])
    output = capsys.readouterr()
    return status, output.out, output.err


def points(lines):
    return [(float(x), float(y)) for line in lines for x, y in POINT.findall(line)]


def within(point, box):
    return box.left - 1e-6 <= point[0] <= box.right + 1e-6 and box.bottom - 1e-6 <= point[1] <= box.top + 1e-6


def edit(path, layer, change):
    """Replace one layer of a flat GDS by change(its merged shapes)."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    shapes = cell.shapes(layout.layer(*layer))
    merged = db.Region(shapes).merged()
    shapes.clear()
    shapes.insert(change(merged))
    layout.write(str(path))


def read(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def end_gates(path):
    found = read(path, POLY) & read(path, DIFF)
    ordered = sorted(found.each(), key=lambda gate: gate.bbox().left)
    return {"left": ordered[0].bbox(), "right": ordered[-1].bbox()}


# built cells

@pytest.mark.parametrize("name", [PAIR_N, PAIR_P, RING_P, RING_N])
def test_built_cell_passes(cells, capsys, name):
    status, out, _ = check(capsys, cells / name / f"{name}.gds")
    assert status == 0, out
    assert out.splitlines() == [f"{name}: ok ({'ring, dummies' if name.startswith('guardring') else 'dummies'})"]


# ring cut by one grid

def cut(outline, side):
    """A box one grid high or wide across the ring's tap at the middle of one side, in um."""
    middle = outline.center()
    across = TAP_WIDTH + 2 * GRID
    if side == "left":
        return db.DBox(outline.left - GRID, middle.y, outline.left - GRID + across, middle.y + GRID)
    if side == "right":
        return db.DBox(outline.right + GRID - across, middle.y, outline.right + GRID, middle.y + GRID)
    if side == "bottom":
        return db.DBox(middle.x, outline.bottom - GRID, middle.x + GRID, outline.bottom - GRID + across)
    return db.DBox(middle.x, outline.top + GRID - across, middle.x + GRID, outline.top + GRID)


@pytest.mark.parametrize("name", [RING_P, RING_N])
@pytest.mark.parametrize("sides", [["left"], ["right"], ["top"], ["bottom"],
                                   ["left", "right"], ["right", "left"],
                                   ["top", "bottom"], ["bottom", "top"]])
def test_ring_cut_by_one_grid_is_open(cells, capsys, tmp_path, name, sides):
    path = copy(cells, name, tmp_path)
    outline = read(path, TAP).bbox().to_dtype(0.001)
    cuts = [cut(outline, side) for side in sides]
    for box in cuts:
        edit(path, TAP, lambda taps, box=box: taps - db.Region(box.to_itype(0.001)))

    status, out, _ = check(capsys, path)
    assert status == 1
    opens = [line for line in out.splitlines() if "guard ring open" in line]
    assert len(opens) == len(cuts), out
    found = points(opens)
    for box in cuts:
        assert any(within(point, box) for point in found), f"no point in the cut {box}: {out}"


# end dummies

def remove(gate):
    return lambda shapes: shapes - shapes.interacting(db.Region(gate))


def untie(gate, strip):
    """Metal1 cut across the dummy's strap down to the tap strip."""
    middle = gate.center().x
    band = db.Box(middle - 500, strip.top + 100, middle + 500, strip.top + 300)
    return lambda shapes: shapes - db.Region(band)


@pytest.mark.parametrize("change", ["removed", "untied"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_missing_end_dummy_is_found_at_that_end(cells, capsys, tmp_path, side, change):
    path = copy(cells, PAIR_N, tmp_path)
    dummy = end_gates(path)[side]
    if change == "removed":
        edit(path, POLY, remove(dummy))
        edit(path, DIFF, remove(dummy))
    else:
        edit(path, MET1, untie(dummy, read(path, TAP).bbox()))

    status, out, _ = check(capsys, path)
    assert status == 1
    lines = out.splitlines()
    assert len(lines) == 1 and f"from the {side} end" in lines[0], out
    centre = end_gates(path)[side].center().to_dtype(0.001)
    assert points(lines) == [pytest.approx((centre.x, centre.y), abs=0.001)]


# metal5 shield on a capacitor pair

def write_pair(path, plates, plane):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(SHIELDED)
    for plate in plates:
        cell.shapes(layout.layer(*CAPM)).insert(db.DBox(*plate))
    if plane:
        cell.shapes(layout.layer(*MET5)).insert(db.DBox(*plane))
    layout.write(str(path))
    return path


def test_shield_at_the_margin_passes(capsys, tmp_path):
    status, out, _ = check(capsys, write_pair(tmp_path / "pair.gds", PLATES, PLANE))
    assert status == 0
    assert out.splitlines() == [f"{SHIELDED}: ok (shield)"]


@pytest.mark.parametrize("side", ["left", "right"])
def test_shield_one_grid_short_fails(capsys, tmp_path, side):
    left, bottom, right, top = PLANE
    if side == "left":
        plane, strip = (left + GRID, bottom, right, top), db.DBox(left, bottom, left + GRID, top)
    else:
        plane, strip = (left, bottom, right - GRID, top), db.DBox(right - GRID, bottom, right, top)

    status, out, _ = check(capsys, write_pair(tmp_path / "pair.gds", PLATES, plane))
    assert status == 1
    lines = out.splitlines()
    assert len(lines) == 1 and "metal5 short" in lines[0], out
    assert within(points(lines)[0], strip)


@pytest.mark.parametrize("plates, plane", [(PLATES, None), ([], PLANE)], ids=["no metal5", "no capm"])
def test_shield_that_cannot_hold_fails(capsys, tmp_path, plates, plane):
    status, out, _ = check(capsys, write_pair(tmp_path / "pair.gds", plates, plane))
    assert status == 1
    assert out.startswith(f"{SHIELDED}: ") and "ok" not in out


# unreadable input

def test_missing_file_gives_2(capsys, tmp_path):
    path = tmp_path / "absent.gds"
    status, _, err = check(capsys, path)
    assert status == 2 and str(path) in err


@pytest.mark.parametrize("content", ["bytes", "text", "truncated"])
def test_garbled_file_gives_2(capsys, tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "bytes":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif content == "text":
        path.write_text("this is a layout, honest\n" * 20)
    else:
        whole = write_pair(tmp_path / "whole.gds", PLATES, PLANE).read_bytes()
        path.write_bytes(whole[: len(whole) // 2])

    status, _, err = check(capsys, path)
    assert status == 2 and str(path) in err and len(err.splitlines()) == 1


def test_no_argument_gives_2(capsys):
    status, _, err = check(capsys)
    assert status == 2 and err
