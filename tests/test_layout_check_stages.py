"""The layout check on A1, A2 and the latch of the two-stage comparator, as built and with planted faults."""

import klayout.db as db
import pytest

from test_layout_check import POLY, TAP, check, copy, cut, edit, points, read, within
from vitos import cli, layoutcheck
from vitos.blocks import preamp, two_stage, two_stage_layout

DIFF, NWELL = (65, 20), (64, 20)
SIZES = two_stage_layout.SIZES
BAND = 0.05                   # um of poly cut away either side of the diffusion to float a gate

# the matched rows of each cell and the devices that a ring must guard, as (type, (w, l, ...))
MATCHED = {
    "preamp": {"input pair": ("p", SIZES.pair1), "diode load": ("n", SIZES.diode1),
               "cross-coupled load": ("n", SIZES.cross1)},
    "preamp2": {"input pair": ("p", SIZES.pair2), "diode load": ("n", SIZES.diode2),
                "cross-coupled load": ("n", SIZES.cross2)},
    "latch": {"latch pair": ("n", SIZES.latch_pair), "latch PMOS pair": ("p", SIZES.latch_cross_p)},
}
GUARDED = {name: dict(MATCHED[name], tail=("p", SIZES.tail_unit)) for name in ("preamp", "preamp2")}

BUILT = {
    "preamp": "rings, dummies",
    "preamp2": "rings, dummies",
    "preamp2_i4p0u": "rings, dummies",
    "latch": "dummies",
    "guardring_p_preamp": "ring, rings, dummies",
    "guardring_p_latch": "ring, dummies",
}


@pytest.fixture(scope="session")
def stages(tmp_path_factory, magic):
    build = tmp_path_factory.mktemp("stages")
    for argv in (["preamp"], ["preamp", "--stage", "2"], ["preamp", "--stage", "2", "--ibias", "4u"], ["latch"],
                 ["guardring", "--around", "preamp", "--type", "p"],
                 ["guardring", "--around", "latch", "--type", "p"]):
        assert cli.main(["--build", str(build), "cell", *argv]) == 0
    return build


def gates_of(path, kind, size):
    """The gates of one device size, left to right, in um."""
    w, l = size[:2]
    well = read(path, NWELL)
    found = []
    for gate in (read(path, POLY) & read(path, DIFF)).each():
        box = gate.bbox()
        if (box.width(), box.height()) != (round(l * 1000), round(w * 1000)):
            continue
        if (db.Region(gate) - well).is_empty() == (kind == "p"):
            found.append(box.to_dtype(0.001))
    return sorted(found, key=lambda box: box.left)


def centre(box):
    return pytest.approx((box.center().x, box.center().y), abs=0.001)


# selection by name

@pytest.mark.parametrize("name, labels", [
    ("preamp", ["rings", "dummies"]), ("preamp_i4p0u", ["rings", "dummies"]),
    ("preamp2_i12p0u", ["rings", "dummies"]), ("guardring_p_preamp2", ["ring", "rings", "dummies"]),
    ("latch", ["dummies"]), ("guardring_p_latch", ["ring", "dummies"]),
    ("preamp3", []), ("latch_i4p0u", []), ("oos_comparator", ["rings", "dummies", "shield"]),
])
def test_rules_chosen_by_name(name, labels):
    assert list(layoutcheck.selected(name)) == labels


def test_stage_tables_follow_the_sizes():
    resized = two_stage.Sizes(pair2=(2.0, 0.5, 4), cross2=None, tail_unit=(1.0, 0.5))
    guarded, matched = layoutcheck.stage_tables(preamp.STAGES[2], resized)
    assert matched == {("p", 2.0, 0.5): "input pair", ("n", 0.42, 1.33): "diode load"}
    assert guarded == {**matched, ("p", 1.0, 0.5): "tail"}


# built cells

@pytest.mark.parametrize("name", list(BUILT))
def test_built_cell_passes(stages, capsys, name):
    status, out, _ = check(capsys, stages / name / f"{name}.gds")
    assert status == 0, out
    assert out.splitlines() == [f"{name}: ok ({BUILT[name]})"]


# end dummies

def float_gate(gate):
    """Poly cut across the gate just outside the diffusion on both sides, so the gate keeps no tie."""
    bands = db.Region()
    for y in (gate.bottom - BAND, gate.top):
        bands.insert(db.DBox(gate.left, y, gate.right, y + BAND).to_itype(0.001))
    return lambda shapes: shapes - bands


@pytest.mark.parametrize("change", ["removed", "untied"])
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("name, row", [(name, row) for name, rows in MATCHED.items() for row in rows])
def test_missing_end_dummy_is_found_at_that_end(stages, capsys, tmp_path, name, row, side, change):
    path = copy(stages, name, tmp_path)
    kind, size = MATCHED[name][row]
    ordered = gates_of(path, kind, size)
    end = 0 if side == "left" else -1
    if change == "removed":
        edit(path, POLY, lambda shapes: shapes - db.Region(ordered[end].to_itype(0.001)))
        # the next gate in is now the row's end
        expected = ordered[1 if side == "left" else -2]
    else:
        edit(path, POLY, float_gate(ordered[end]))
        expected = ordered[end]

    status, out, _ = check(capsys, path)
    assert status == 1
    lines = out.splitlines()
    assert len(lines) == 1 and f"{row} row has no dummy at its {side} end" in lines[0], out
    assert points(lines) == [centre(expected)]


@pytest.mark.xfail(strict=True, reason="N3 and N4 share the latch pair's island and carry no dummies of their "
                                       "own length, so their row ends in live gates")
def test_latch_cross_nmos_row_ends_in_dummies(stages):
    layout = layoutcheck.read(stages / "latch" / "latch.gds")
    table = {layoutcheck.device("n", SIZES.latch_cross_n): "latch NMOS cross pair"}
    assert layoutcheck.matched_dummies(layout, layout.top_cell(), table) == []


# guard rings

def ring_around(path, gates):
    """The tap ring whose hole holds every one of the gates, and that hole."""
    for ring in read(path, TAP).each():
        for index in range(ring.holes()):
            hole = db.Region(db.Polygon(list(ring.each_point_hole(index))))
            if all((db.Region(gate.to_itype(0.001)) - hole).is_empty() for gate in gates):
                return ring, hole
    raise AssertionError(f"no closed ring around the gates in {path}")


@pytest.mark.parametrize("change", ["left", "right", "removed"])
@pytest.mark.parametrize("device", ["input pair", "diode load", "tail"])
@pytest.mark.parametrize("name", list(GUARDED))
def test_guard_ring_cut_or_removed_is_found(stages, capsys, tmp_path, name, device, change):
    path = copy(stages, name, tmp_path)
    ring, hole = ring_around(path, gates_of(path, *GUARDED[name][device]))
    if change == "removed":
        edit(path, TAP, lambda taps: taps - db.Region(ring))
    else:
        box = cut(ring.bbox().to_dtype(0.001), change)
        edit(path, TAP, lambda taps: taps - db.Region(box.to_itype(0.001)))

    # every guarded gate in that ring is reported, and no other
    expected = sorted((guarded, gate.center().x, gate.center().y) for guarded, (kind, size) in GUARDED[name].items()
                      for gate in gates_of(path, kind, size)
                      if (db.Region(gate.to_itype(0.001)) - hole).is_empty())
    status, out, _ = check(capsys, path)
    assert status == 1
    lines = [line for line in out.splitlines() if "gate outside any closed guard ring" in line]
    found = sorted((line.split(": ", 1)[1].split(" gate outside")[0], *point)
                   for line, point in zip(lines, points(lines)))
    assert [entry[0] for entry in found] == [entry[0] for entry in expected], out
    assert [entry[1:] for entry in found] == [pytest.approx(entry[1:], abs=0.001) for entry in expected], out


@pytest.mark.parametrize("side", ["left", "right"])
def test_outer_ring_cut_is_open(stages, capsys, tmp_path, side):
    name = "guardring_p_preamp"
    path = copy(stages, name, tmp_path)
    box = cut(read(path, TAP).bbox().to_dtype(0.001), side)
    edit(path, TAP, lambda taps: taps - db.Region(box.to_itype(0.001)))

    status, out, _ = check(capsys, path)
    assert status == 1
    lines = out.splitlines()
    assert len(lines) == 1 and "guard ring open" in lines[0], out
    assert within(points(lines)[0], box)
