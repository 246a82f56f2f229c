"""vitos block oos_comparator_two_stage with its options, and the first stage that it writes as a cell."""

import pytest

from vitos import cli, layoutcheck
from vitos.blocks import preamp, two_stage, two_stage_layout as layout
from vitos.blocks.oos_layout import cap_side
from vitos.cells.common import CellError


def refused(capsys, folder, *options):
    assert cli.main(["--build", str(folder), "block", layout.TOP, *options]) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith("vitos: ") and "\n" not in message
    return message


@pytest.fixture(scope="module")
def one_microamp(tmp_path_factory, magic):
    build = tmp_path_factory.mktemp("one_microamp")
    assert cli.main(["--build", str(build), "block", layout.TOP, "--ibias", "1u", "--cos", "50f"]) == 0
    return build


@pytest.fixture(scope="module")
def default(tmp_path_factory, magic):
    build = tmp_path_factory.mktemp("default")
    assert cli.main(["--build", str(build), "block", layout.TOP]) == 0
    return build


# options

def test_options_reach_the_schematic(one_microamp):
    top = "oos_comparator_two_stage_i1p0u_c50f"
    assert layout.name(1.0, 50) == top
    spice = (one_microamp / top / f"{top}.spice").read_text()
    assert spice == two_stage.build(1.0, 50, layout.SIZES, top=top)[1]
    assert f".subckt {top} {two_stage.PORTS}" in spice
    assert "tails 1 and 1 units of 1 uA, C1 C2 50 fF, C3 C4 50 fF" in spice.splitlines()[0]
    lines = spice.splitlines()
    assert sum(line.startswith("XT1_") and "VBP" in line for line in lines) == 1
    side = f"w={cap_side(50):g} l={cap_side(50):g}"
    assert [line.split()[0] for line in lines if line.startswith("XC") and side in line] == ["XC1", "XC2", "XC3", "XC4"]
    assert (one_microamp / top / f"{top}.gds").stat().st_size > 0


def test_sixteen_microamps_and_twenty_femtofarads_are_drawn(tmp_path, magic):
    assert cli.main(["--build", str(tmp_path), "block", layout.TOP, "--ibias", "16u", "--cos", "20f"]) == 0
    top = "oos_comparator_two_stage_i16p0u_c20f"
    lines = (tmp_path / top / f"{top}.spice").read_text().splitlines()
    assert sum(line.startswith("XT1_") and "VBP" in line for line in lines) == 16
    assert sum(line.startswith("XT2_") and "VBP" in line for line in lines) == 12
    assert f"w={cap_side(20):g} l={cap_side(20):g}" in next(line for line in lines if line.startswith("XC1 "))


@pytest.mark.parametrize("options, says", [
    (["--ibias", "0u"], "outside 1 to 16 uA"),
    (["--ibias", "17u"], "outside 1 to 16 uA"),
    (["--cos", "19f"], "outside 20 to 50 fF"),
    (["--cos", "51f"], "outside 20 to 50 fF"),
])
def test_value_just_past_a_range_exits_2_and_writes_nothing(tmp_path, capsys, options, says):
    assert says in refused(capsys, tmp_path, *options)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("options", [["--ibias", "eight"], ["--ibias", "1.5u"], ["--ibias", "8mA"],
                                     ["--cos", "fifty"], ["--cos", "40.5f"], ["--cos", "40pF"]])
def test_garbled_value_exits_2_and_writes_nothing(tmp_path, capsys, options):
    refused(capsys, tmp_path, *options)
    assert not any(tmp_path.iterdir())


def test_earlier_attempt_takes_only_the_default_values(tmp_path, capsys):
    assert "attempt 1" in refused(capsys, tmp_path, "--attempt", "1", "--cos", "50f")
    assert not any(tmp_path.iterdir())


def test_earlier_attempt_writes_no_stage_cell(tmp_path, magic):
    assert cli.main(["--build", str(tmp_path), "block", layout.TOP, "--attempt", "4"]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == [layout.TOP]


def test_help_states_the_ranges(capsys):
    with pytest.raises(SystemExit):
        cli.main(["block", layout.TOP, "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "1u to 16u" in text and "20f to 50f" in text


# the first stage as a cell

def test_block_writes_its_first_stage(default):
    folder = default / preamp.FIRST.name
    assert {path.name for path in folder.iterdir()} >= {"preamp.tcl", "preamp.mag", "preamp.gds", "preamp.spice"}
    own = preamp.build(two_stage.DEFAULT[0], layout.SIZES)
    assert (folder / "preamp.spice").read_text() == own.spice
    assert (folder / "preamp.tcl").read_text() == own.tcl


def test_stage_cell_matches_the_cell_command(default, tmp_path, magic):
    assert cli.main(["--build", str(tmp_path), "cell", "preamp"]) == 0
    for suffix in (".tcl", ".spice"):
        name = f"preamp{suffix}"
        assert (tmp_path / "preamp" / name).read_text() == (default / "preamp" / name).read_text()


def test_stage_cell_holds_a1_of_the_floorplan(default):
    whole = two_stage.build(*two_stage.DEFAULT, layout.SIZES)[1].splitlines()
    first = whole.index("* A1 on CN and REF, its tail gated by BIAS_EN") + 1
    a1 = whole[first:whole.index("", first)]
    own = (default / "preamp" / "preamp.spice").read_text().splitlines()
    start = own.index(f".subckt preamp {preamp.PORTS}") + 1
    assert own[start:own.index(".ends", start)] == a1


def test_stage_cell_carries_none_of_the_switches(default):
    # 8 tail units and their 2 dummies, 2 bias gate fingers, 10 pair fingers and 8 load fingers
    drawn = layoutcheck.read(default / "preamp" / "preamp.gds")
    assert layoutcheck.gates(drawn, drawn.top_cell()).count() == 30
    labels = {line.split()[-1] for line in (default / "preamp" / "preamp.mag").read_text().splitlines()
              if line.startswith(("flabel", "rlabel"))}
    assert labels >= set(preamp.PORTS.split())
    assert not labels & {"VREF1", "VREF2", "CLAMP", "CLAMP_B", "SELREF", "SELREF_B", "BIAS_EN"}


def test_guard_ring_goes_around_the_stage_cell(default, capsys):
    assert cli.main(["--build", str(default), "cell", "guardring", "--around", "preamp", "--type", "p"]) == 0
    gds = default / "guardring_p_preamp" / "guardring_p_preamp.gds"
    capsys.readouterr()
    assert layoutcheck.main([str(gds)]) == 0
    assert capsys.readouterr().out.splitlines() == ["guardring_p_preamp: ok (ring, rings, dummies)"]


def test_guard_ring_goes_around_the_stage_cell_at_one_microamp(one_microamp):
    written = sorted(path.name for path in one_microamp.iterdir())
    assert written == ["oos_comparator_two_stage_i1p0u_c50f", "preamp_i1p0u"]
    assert cli.main(["--build", str(one_microamp), "cell", "guardring", "--around", "preamp_i1p0u", "--type", "p"]) == 0
    assert (one_microamp / "guardring_p_preamp_i1p0u" / "guardring_p_preamp_i1p0u.gds").stat().st_size > 0


def test_stage_cell_in_place_is_left_alone(tmp_path, magic):
    assert cli.main(["--build", str(tmp_path), "cell", "preamp"]) == 0
    gds = tmp_path / "preamp" / "preamp.gds"
    before = gds.stat().st_mtime_ns
    assert cli.main(["--build", str(tmp_path), "block", layout.TOP]) == 0
    assert gds.stat().st_mtime_ns == before

    # a cell that differs is drawn again
    spice = tmp_path / "preamp" / "preamp.spice"
    spice.write_text(spice.read_text() + "* changed\n")
    assert cli.main(["--build", str(tmp_path), "block", layout.TOP]) == 0
    assert "* changed" not in spice.read_text()


def test_failed_block_takes_its_new_stage_cell_with_it(tmp_path, capsys, monkeypatch, magic):
    write = cli.write_cell

    def failing(out, build):
        if out.name == layout.TOP:
            raise CellError("Magic wrote no .gds")
        return write(out, build)

    monkeypatch.setattr(cli, "write_cell", failing)
    refused(capsys, tmp_path)
    assert not any(tmp_path.iterdir())


# the layout check on the variant at 1 uA and 50 fF

def variant_findings(one_microamp, rule):
    top = "oos_comparator_two_stage_i1p0u_c50f"
    drawn = layoutcheck.read(one_microamp / top / f"{top}.gds")
    return layoutcheck.selected(top)[rule](drawn, drawn.top_cell())


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="with an odd number of tail units the tail row ends in TD, so its right dummy has one "
                          "diffusion on the tail drain instead of on VDD; at 1 uA both tails have one unit")
def test_tail_rows_at_one_unit_end_in_tied_dummies(one_microamp):
    assert [line for line in variant_findings(one_microamp, "dummies") if "tail" in line] == []


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="at 50 fF C1 to C4 hold as much as C0, and the narrow C0 has a little less capm area "
                          "than a square storage capacitor, so the rule that C0 is the largest capacitor fails")
def test_shield_rules_hold_at_fifty_femtofarads(one_microamp):
    assert variant_findings(one_microamp, "shield") == []
