"""The layout check on the comparator as built and on edited copies of its GDS."""

import shutil

import klayout.db as db
import pytest

from vitos import cli, layoutcheck

NAME = "oos_comparator"
DIFF, TAP, POLY, CAPM, MET5, NWELL = (65, 20), (65, 44), (66, 20), (89, 44), (72, 20), (64, 20)


@pytest.fixture(scope="module")
def built(tmp_path_factory, magic):
    build = tmp_path_factory.mktemp("blocks")
    assert cli.main(["--build", str(build), "block", NAME]) == 0
    return build / NAME / f"{NAME}.gds"


@pytest.fixture
def copy(built, tmp_path):
    target = tmp_path / f"{NAME}.gds"
    shutil.copy(built, target)
    return target


def check(capsys, path):
    status = layoutcheck.main([str(path)])
    return status, capsys.readouterr().out.splitlines()


def edit(path, layer, change):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    shapes = cell.shapes(layout.layer(*layer))
    changed = change(db.Region(shapes).merged(), layout, cell)
    shapes.clear()
    shapes.insert(changed)
    layout.write(str(path))


def gates(layout, cell, w, l, kind=None):
    """Gates of one size, left to right; kind n or p keeps only those outside or inside the n-well."""
    region = lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    found = (region(POLY) & region(DIFF)).merged()
    well = region(NWELL)
    size = lambda gate: (round(gate.bbox().height() * layout.dbu, 2), round(gate.bbox().width() * layout.dbu, 2))
    chosen = [gate for gate in found.each() if size(gate) == (w, l)]
    if kind:
        chosen = [gate for gate in chosen if (db.Region(gate) - well).is_empty() == (kind == "p")]
    return sorted(chosen, key=lambda gate: gate.bbox().left)


def test_built_comparator_passes(capsys, built):
    assert check(capsys, built) == (0, [f"{NAME}: ok (rings, dummies, shield)"])


def test_pair_without_its_ring_is_found(capsys, copy):
    def drop_ring(taps, layout, cell):
        pair = db.Region()
        for gate in gates(layout, cell, 2.0, 0.4):
            pair.insert(gate)
        around = db.Region(pair.bbox().enlarged(1000, 1000))
        return taps - taps.interacting(around)

    edit(copy, TAP, drop_ring)
    status, lines = check(capsys, copy)
    assert status == 1
    # the dummies were tied to the pair's well through that ring, so they go with it
    ring = [line for line in lines if "input pair gate outside any closed guard ring" in line]
    assert len(ring) == 6
    assert sorted(line.split(",")[0] for line in set(lines) - set(ring)) == [
        f"{NAME}: input pair row has no dummy at its left end", f"{NAME}: input pair row has no dummy at its right end"]


@pytest.mark.parametrize("side", ["left", "right"])
def test_latch_pair_without_an_end_dummy_is_found(capsys, copy, side):
    def drop(shapes, layout, cell):
        ends = gates(layout, cell, 1.0, 1.0, "n")
        dummy = ends[0] if side == "left" else ends[-1]
        return shapes - shapes.interacting(db.Region(dummy))

    edit(copy, POLY, drop)
    status, lines = check(capsys, copy)
    assert status == 1
    assert len(lines) == 1 and f"latch pair row has no dummy at its {side} end" in lines[0], lines


def test_metal5_over_the_coupling_capacitor_is_found(capsys, copy):
    def cover(shapes, layout, cell):
        capms = sorted(db.Region(cell.begin_shapes_rec(layout.layer(*CAPM))).merged().each(),
                       key=lambda capm: capm.area())
        return shapes + db.Region(capms[-1].bbox().enlarged(1000, 1000))

    edit(copy, MET5, cover)
    status, lines = check(capsys, copy)
    assert status == 1
    assert lines == [f"{NAME}: 3 capacitors under metal5, where the storage pair is two"]


def test_shield_one_grid_short_of_its_margin_is_found(capsys, copy):
    def trim(shapes, layout, cell):
        capms = db.Region(cell.begin_shapes_rec(layout.layer(*CAPM))).merged()
        shielded = [capm for capm in capms.each() if not (db.Region(capm) & shapes).is_empty()]
        top = max(capm.bbox().top for capm in shielded)
        edge = top + round(1.0 / layout.dbu) - 5
        return shapes - db.Region(db.Box(shapes.bbox().left, edge, shapes.bbox().right, shapes.bbox().top))

    edit(copy, MET5, trim)
    status, lines = check(capsys, copy)
    assert status == 1
    assert lines and all("metal5 short of the 1 um shield margin" in line for line in lines), lines
