import klayout.db as db
import pytest

from vitos import cli
from vitos.blocks import preamp, two_stage

POLY, DIFF, NWELL = (66, 20), (65, 20), (64, 20)


def body(netlist, start, stop):
    lines = netlist.splitlines()
    first = lines.index(start) + 1
    return lines[first:lines.index(stop, first)]


def subcircuits(netlist):
    found, current = {}, None
    for line in netlist.splitlines():
        if line.startswith(".subckt"):
            current = line.split()[1]
            found[current] = [line]
        elif current:
            found[current].append(line)
            if line == ".ends":
                current = None
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory, magic):
    build = tmp_path_factory.mktemp("cells")
    assert cli.main(["--build", str(build), "cell", "preamp"]) == 0
    return build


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


@pytest.mark.parametrize("ibias, units", [("1u", 1), ("16u", 16), (5, 5)])
def test_tail_follows_ibias(ibias, units):
    spice = preamp.build(ibias).spice
    assert sum(line.startswith("XT1_") for line in spice.splitlines()) == units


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
    labels = {line.split()[-1] for line in (folder / "preamp.mag").read_text().splitlines()
              if line.startswith(("flabel", "rlabel"))}
    assert labels >= set(preamp.PORTS.split()) | {"TAIL1"}


def test_layout_holds_every_finger_in_two_wells(built):
    layout = db.Layout()
    layout.read(str(built / "preamp" / "preamp.gds"))
    cell = layout.cell("preamp")
    region = lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    gates = (region(POLY) & region(DIFF)).merged()
    # 8 tail units, 2 bias gate fingers, 10 pair fingers and 8 load fingers
    assert gates.count() == 28
    assert region(NWELL).count() == 2


def test_p_ring_goes_around_and_n_ring_is_refused(built, capsys):
    assert cli.main(["--build", str(built), "cell", "guardring", "--around", "preamp", "--type", "p"]) == 0
    spice = (built / "guardring_p_preamp" / "guardring_p_preamp.spice").read_text()
    assert f".subckt guardring_p_preamp {preamp.PORTS}\n" in spice
    capsys.readouterr()

    assert cli.main(["--build", str(built), "cell", "guardring", "--around", "preamp", "--type", "n"]) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith("vitos: ") and "\n" not in message
    assert not (built / "guardring_n_preamp").exists()
