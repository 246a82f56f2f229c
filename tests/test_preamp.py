import klayout.db as db
import pytest

from vitos import cli
from vitos.blocks import draw, preamp, two_stage

from spice import DIFF, NWELL, POLY, subcircuits



def body(netlist, start, stop):
    lines = netlist.splitlines()
    first = lines.index(start) + 1
    return lines[first:lines.index(stop, first)]


@pytest.fixture(scope="module")
def built(tmp_path_factory, magic):
    build = tmp_path_factory.mktemp("cells")
    assert cli.main(["--build", str(build), "cell", "preamp"]) == 0
    return build


@pytest.fixture(scope="module")
def second(tmp_path_factory, magic):
    build = tmp_path_factory.mktemp("cells")
    assert cli.main(["--build", str(build), "cell", "preamp", "--stage", "2"]) == 0
    return build / "preamp2"


def labels(mag):
    return {line.split()[-1] for line in mag.read_text().splitlines() if line.startswith(("flabel", "rlabel"))}


def gates_and_wells(gds, top):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    region = lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return (region(POLY) & region(DIFF)).merged().count(), region(NWELL).count()


# schematic

def test_netlist_is_a1_of_the_two_stage_comparator():
    whole = two_stage.build()[1]
    own = preamp.build().spice
    a1 = body(whole, "* A1 on CN and REF, its tail gated by BIAS_EN", "")
    assert body(own, f".subckt preamp {preamp.PORTS}", ".ends") == a1
    parts = subcircuits(own)
    del parts["preamp"]
    assert set(parts) == {line.split()[-1] for line in a1 if line.startswith(("XSB", "X1"))}
    for name, lines in parts.items():
        assert subcircuits(whole)[name] == lines


def test_second_stage_netlist_is_a2_of_the_two_stage_comparator():
    whole = two_stage.build()[1]
    own = preamp.build(stage=2).spice
    lines = whole.splitlines()
    first = lines.index("* A2 on X and Y") + 1
    last = next(index for index in range(first, len(lines)) if lines[index].startswith("XC3"))
    a2 = lines[first:last]
    assert body(own, ".subckt preamp2 VDD VSS VBP BIAS_EN_B X Y P2 N2", ".ends") == a2
    parts = subcircuits(own)
    del parts["preamp2"]
    assert set(parts) == {line.split()[-1] for line in a2 if line.startswith(("XSB", "X2"))}
    for name, text in parts.items():
        assert subcircuits(whole)[name] == text


@pytest.mark.parametrize("ibias, units", [("1u", 1), ("16u", 16), (5, 5)])
def test_tail_follows_ibias(ibias, units):
    spice = preamp.build(ibias).spice
    assert sum(line.startswith("XT1_") for line in spice.splitlines()) == units


@pytest.mark.parametrize("ibias, units, name", [("1u", 1, "preamp2_i1p0u"), ("4u", 3, "preamp2_i4p0u"),
                                                 ("8u", 6, "preamp2"), ("16u", 12, "preamp2_i16p0u")])
def test_second_tail_follows_ibias_of_the_first(ibias, units, name):
    out = preamp.build(ibias, stage=2)
    assert out.name == name
    assert sum(line.startswith("XT2_") for line in out.spice.splitlines()) == units
    assert units == two_stage.split(two_stage.current(ibias), two_stage.Sizes().ratio2)[1]


@pytest.mark.parametrize("stage", ["3", "0", "two"])
def test_stage_other_than_1_or_2_exits_2(tmp_path, capsys, stage):
    assert cli.main(["--build", str(tmp_path), "cell", "preamp", "--stage", stage]) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith("vitos: ") and "\n" not in message
    assert not any(tmp_path.iterdir())


def test_help_names_both_stages(capsys):
    with pytest.raises(SystemExit):
        cli.main(["cell", "preamp", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "1 (A1, the cell preamp) or 2 (A2, the cell preamp2)" in text


@pytest.mark.parametrize("ibias", ["0.5u", "17u", "2.5u", "eight"])
def test_ibias_outside_the_range_exits_2(tmp_path, capsys, ibias):
    assert cli.main(["--build", str(tmp_path), "cell", "preamp", "--ibias", ibias]) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith("vitos: ") and "\n" not in message
    assert not any(tmp_path.iterdir())


# layout

def test_layout_is_written_with_every_port(built):
    folder = built / "preamp"
    assert {path.name for path in folder.iterdir()} >= {"preamp.mag", "preamp.gds", "preamp.spice"}
    assert labels(folder / "preamp.mag") >= set(preamp.PORTS.split()) | {"TAIL1"}


def test_layout_holds_every_finger_in_two_wells(built):
    # 8 tail units and their 2 dummies, 2 bias gate fingers, 10 pair fingers and 8 load fingers
    assert gates_and_wells(built / "preamp" / "preamp.gds", "preamp") == (30, 2)


def test_second_stage_is_written_with_every_label(second):
    assert {path.name for path in second.iterdir()} >= {"preamp2.mag", "preamp2.gds", "preamp2.spice"}
    assert labels(second / "preamp2.mag") >= set(preamp.STAGES[2].ports.split()) | {"TAIL2"}
    # 6 tail units and their 2 dummies, 2 bias gate fingers, 6 pair fingers and 8 load fingers
    assert gates_and_wells(second / "preamp2.gds", "preamp2") == (24, 2)


def test_second_stage_outputs_are_shielded_and_rise_as_mirror_images():
    sizes, stage = two_stage.Sizes(), preamp.STAGES[2]
    axis = preamp.floorplan(6, sizes, stage)[1]
    shapes = preamp.layout(6, sizes, stage).shapes
    risers = {shape.net: (shape.box[0] + shape.box[2]) / 2 for shape in shapes if shape.layer == "metal3"}
    assert risers["P2"] - axis == pytest.approx(axis - risers["N2"])

    tracks = [shape for shape in shapes
              if shape.layer == "metal2" and shape.box[3] - shape.box[1] == pytest.approx(draw.TRACK)]
    outputs = lambda net: [shape.box for shape in tracks if shape.net == net]
    # one pair in each channel, the channels being over a micron apart
    pairs = [(p, n) for p in outputs("P2") for n in outputs("N2")
             if p[0] < n[2] and n[0] < p[2] and abs(p[1] - n[1]) < 1.0]
    assert len(pairs) == 2
    for p, n in pairs:
        assert abs(p[1] - n[1]) == pytest.approx(2 * draw.TRACK_PITCH)
        middle = (p[1] + n[1]) / 2
        assert any(shape.net == "VSS" and shape.box[1] == pytest.approx(middle)
                   and shape.box[0] <= max(p[0], n[0]) and shape.box[2] >= min(p[2], n[2]) for shape in tracks)


@pytest.mark.parametrize("number, units", [(1, 8), (1, 1), (2, 6), (2, 12)])
def test_outputs_see_a_centred_shield_and_mirrored_uprights(number, units):
    sizes, stage = two_stage.Sizes(), preamp.STAGES[number]
    axis = preamp.floorplan(units, sizes, stage)[1]
    shapes = preamp.layout(units, sizes, stage).shapes
    middle = lambda box: (box[0] + box[2]) / 2
    tracks = [shape for shape in shapes
              if shape.layer == "metal2" and shape.box[3] - shape.box[1] == pytest.approx(draw.TRACK)]

    shields = [shape.box for shape in tracks if shape.net == "VSS"]
    assert len(shields) == 2
    assert all(middle(box) == pytest.approx(axis) for box in shields)
    assert any(shape.net == "VSS" and shape.layer == "metal3" and middle(shape.box) == pytest.approx(axis)
               for shape in shapes)

    # the uprights of both outputs in the upper channel reach the same height, mirrored
    upper = min(max(shape.box[1] for shape in tracks if shape.net == net) for net in stage.outputs)
    tops = {net: {} for net in stage.outputs}
    for shape in shapes:
        if shape.layer == "metal1" and shape.net in tops and shape.box[3] > upper:
            x = round(middle(shape.box), 3)
            tops[shape.net][x] = max(tops[shape.net].get(x, 0.0), round(shape.box[3], 3))
    first, second = stage.outputs
    assert {round(2 * axis - x, 3): y for x, y in tops[first].items()} == tops[second]


def column_shapes(island, net):
    d = draw.Drawing()
    placed = draw.place(d, island, 0.0, 0.0)
    xs = placed.sd(net)
    return {(shape.layer, round((shape.box[0] + shape.box[2]) / 2, 3)): shape.box for shape in d.shapes
            if shape.net == net and shape.layer in ("metal1", "viali")}, xs, d.shapes


@pytest.mark.parametrize("up, top", [(False, True), (True, False)])
def test_trimmed_column_stops_at_its_reach(up, top):
    island = draw.Island(kind="p", w=2.0, l=0.4, diffs=["PO", "TAIL", "NO"], gates=["REF", "CN"], strap="TAIL",
                         tied=("TAIL",), direct=True, up=up, trim=("PO",), reach=0.4)
    shapes, xs, _ = column_shapes(island, "PO")
    metal, cut = shapes[("metal1", round(xs[0], 3))], shapes[("viali", round(xs[0], 3))]
    end = island.w - draw.CONTACT_INSET / 2 if top else draw.CONTACT_INSET / 2
    assert metal[3] - metal[1] == pytest.approx(0.4)
    assert (metal[3] if top else metal[1]) == pytest.approx(end)
    assert metal[1] < cut[1] < cut[3] < metal[3]

    # the column that is not named keeps its full height
    shapes, xs, _ = column_shapes(island, "NO")
    metal = shapes[("metal1", round(xs[0], 3))]
    assert metal[3] - metal[1] == pytest.approx(island.w - draw.CONTACT_INSET)


def test_untrimmed_island_draws_as_before():
    plain = dict(kind="p", w=2.0, l=0.4, diffs=["PO", "TAIL", "NO"], gates=["REF", "CN"])
    old = column_shapes(draw.Island(**plain), "PO")[2]
    assert column_shapes(draw.Island(**plain, reach=0.4), "PO")[2] == old
    assert column_shapes(draw.Island(**plain, trim=("VSS",), reach=0.4), "PO")[2] == old
    metal = [shape.box for shape in old if shape.layer == "metal1" and shape.net == "PO"][0]
    assert (metal[1], metal[3]) == pytest.approx((draw.CONTACT_INSET / 2, 2.0 - draw.CONTACT_INSET / 2))


@pytest.mark.parametrize("reach", [0.2, 1.95])
def test_reach_outside_the_column_is_refused(reach):
    island = draw.Island(kind="p", w=2.0, l=0.4, diffs=["PO", "TAIL"], gates=["REF"], trim=("PO",), reach=reach)
    with pytest.raises(draw.CellError):
        draw.place(draw.Drawing(), island, 0.0, 0.0)


@pytest.mark.parametrize("number, units", [(1, 8), (2, 6)])
def test_pair_drains_are_trimmed_from_the_channel(number, units):
    sizes, stage = two_stage.Sizes(), preamp.STAGES[number]
    pair = preamp.pair_islands(stage.size(sizes, "pair"), stage)
    assert all(island.trim == stage.outputs and island.reach == preamp.DRAIN_REACH for island in pair)
    shapes = preamp.layout(units, sizes, stage).shapes
    of = lambda layer: [shape.box for shape in shapes if shape.layer == layer and shape.net in stage.outputs]
    columns = [box for box in of("locali") if box[3] - box[1] > 1.0]
    # four drains a side in A1's two ABBA groups, two in A2's one
    assert len(columns) == (8 if number == 1 else 4)
    for column in columns:
        top = column[3] - 0.08 + draw.CONTACT_INSET
        metal = [box for box in of("metal1") if box[0] < column[0] < box[2] and box[1] < column[3]]
        assert min(box[1] for box in metal) == pytest.approx(top - draw.CONTACT_INSET / 2 - preamp.DRAIN_REACH)


def test_p_ring_goes_around_and_n_ring_is_refused(built, capsys):
    assert cli.main(["--build", str(built), "cell", "guardring", "--around", "preamp", "--type", "p"]) == 0
    spice = (built / "guardring_p_preamp" / "guardring_p_preamp.spice").read_text()
    assert f".subckt guardring_p_preamp {preamp.PORTS}\n" in spice
    capsys.readouterr()

    assert cli.main(["--build", str(built), "cell", "guardring", "--around", "preamp", "--type", "n"]) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith("vitos: ") and "\n" not in message
    assert not (built / "guardring_n_preamp").exists()
