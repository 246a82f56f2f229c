import os
import subprocess
import sys
from pathlib import Path

import pytest

from vitos import cli
from vitos.blocks import preamp
from vitos.cells import diffpair, guardring, mirror, row, rules, switch, tcl
from vitos.cells.common import STEP, WIDTH, CellError, CellOutput, write_cell

SOURCE = Path(__file__).resolve().parents[1] / "src"


@pytest.mark.parametrize("argv", [
    ["cell", "switch", "--w", "0.41"],
    ["cell", "switch", "--w", "10.01"],
    ["cell", "switch", "--w", "0.425"],
    ["cell", "switch", "--type", "x"],
    ["cell", "diffpair", "--w", "0.41"],
    ["cell", "diffpair", "--w", "10.01"],
    ["cell", "diffpair", "--l", "0.14"],
    ["cell", "diffpair", "--l", "4.01"],
    ["cell", "diffpair", "--l", "0.155"],
    ["cell", "diffpair", "--fingers", "3"],
    ["cell", "diffpair", "--fingers", "2"],
    ["cell", "diffpair", "--fingers", "1", "--pattern", "ABAB"],
    ["cell", "diffpair", "--fingers", "18", "--pattern", "ABAB"],
    ["cell", "diffpair", "--pattern", "AABB"],
    ["cell", "diffpair", "--dummies", "-1"],
    ["cell", "diffpair", "--dummies", "3"],
    ["cell", "diffpair", "--type", "x"],
    ["cell", "mirror", "--w", "0.41"],
    ["cell", "mirror", "--l", "4.01"],
    ["cell", "mirror", "--type", "x"],
    ["cell", "mirror", "--ratio", "1:0"],
    ["cell", "mirror", "--ratio", "0:4"],
    ["cell", "mirror", "--ratio", "1.5:2"],
    ["cell", "mirror", "--ratio", "1:4:2"],
    ["cell", "mirror", "--ratio", "a:b"],
    ["cell", "mirror", "--ratio", "1:16"],
    ["cell", "mirror", "--ratio", "2:15", "--centroid"],
    ["cell", "mirror", "--ratio", "1:9", "--centroid"],
    ["cell", "cappair", "--c", "19f"],
    ["cell", "cappair", "--c", "401f"],
    ["cell", "cappair", "--c", "50.5f"],
    ["cell", "cappair", "--c", "50p"],
    ["cell", "cappair", "--c", "fifty"],
    ["cell", "guardring", "--around", "no_such_cell"],
    ["cell", "guardring", "--around", "no_such_cell", "--type", "x"],
    ["cell", "guardring", "--around", "guardring_p_diffpair_n_w1p00_l0p50_f4_abba_d1"],
    ["cell", "preamp", "--ibias", "0.5u"],
    ["cell", "preamp", "--ibias", "17u"],
    ["cell", "preamp", "--ibias", "3.5u"],
    ["cell", "preamp", "--ibias", "8mA"],
])
def test_bad_parameters_exit_2_and_write_nothing(tmp_path, capsys, argv):
    build = tmp_path / "cells"
    assert cli.main(["--build", str(build), *argv]) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith("vitos: ") and "\n" not in message
    assert not build.exists() or not any(build.iterdir())


def test_n_ring_around_both_device_types_is_refused(tmp_path, capsys):
    folder = tmp_path / "preamp"
    folder.mkdir()
    (folder / "preamp.mag").write_text("magic\n")
    (folder / "preamp.spice").write_text(preamp.build().spice)
    assert cli.main(["--build", str(tmp_path), "cell", "guardring", "--around", "preamp", "--type", "n"]) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith("vitos: ") and "\n" not in message and "p ring" in message
    assert sorted(path.name for path in tmp_path.iterdir()) == ["preamp"]


def test_sizes_at_the_limits_are_accepted():
    assert switch.build(0.42, True).name == "switch_n_w0p42_hd"
    assert switch.build(10.0, False, "p").name == "switch_p_w10p00"
    assert diffpair.build(0.42, 0.15, 2, "ABAB", 0).name == "diffpair_n_w0p42_l0p15_f2_abab_d0"
    assert diffpair.build(10.0, 4.0, 16, "ABBA", 2, "p").name == "diffpair_p_w10p00_l4p00_f16_abba_d2"


def test_widest_row_is_within_tap_distance_of_its_strip():
    """The tap strip runs under the whole row, so the reach is the diffusion's top above it."""
    for strip in (row.strip_top(diffpair.BELOW), switch.STRIP_TOP):
        reach = tcl.ROW_BOTTOM + WIDTH[1] - strip
        assert reach < rules.TAP_DISTANCE


def test_switch_without_dummy_has_no_clk_b_port():
    assert mirror.build("1:15", 10.0, 4.0, False, "p").name == "mirror_p_r1to15_w10p00_l4p00"
    assert mirror.build("1:7", 0.42, 0.15, True).name == "mirror_n_r1to7_w0p42_l0p15_cc"

    assert ".subckt switch_n_w0p42 IN HOLD CLK B\n" in switch.build(0.42, False).spice
    assert ".subckt switch_n_w0p42_hd IN HOLD CLK CLK_B B\n" in switch.build(0.42, True).spice
    assert ".subckt mirror_n_r1to4_w1p00_l1p00_cc REF OUT S B\n" in mirror.build().spice
    assert ".subckt mirror_p_r1to4_w1p00_l1p00_cc REF OUT S B VSS\n" in mirror.build(kind="p").spice


def test_wrong_kit_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert cli.main(["--build", str(tmp_path), "cell", "switch"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_finger_order_follows_pattern():
    assert diffpair.finger_order("ABBA", 8) == "ABBAABBA"
    assert diffpair.finger_order("ABAB", 2) == "AB"
    with pytest.raises(CellError):
        diffpair.finger_order("ABBA", 6)


def test_mirror_rows_share_one_centroid():
    assert mirror.unit_order(1, 4, True) == "OOROO"
    assert mirror.unit_order(2, 3, True) == "ORORO"
    assert mirror.unit_order(1, 1, True) == "ORRO"
    assert mirror.unit_order(1, 4, False) == "ROOOO"
    for references in range(1, 9):
        for outputs in range(1, 16 - references):
            order = mirror.unit_order(references, outputs, True)
            where = {unit: [i for i, u in enumerate(order) if u == unit] for unit in "RO"}
            assert len(where["R"]) * outputs == len(where["O"]) * references
            centres = [sum(spots) / len(spots) for spots in where.values()]
            assert centres[0] == centres[1] == (len(order) - 1) / 2, order


def test_missing_magic_exits_2(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    run = subprocess.run(
        [sys.executable, "-m", "vitos.cli", "--build", str(tmp_path / "cells"), "cell", "switch"],
        capture_output=True, text=True, cwd=tmp_path,
        env=os.environ | {"PATH": str(empty), "PYTHONPATH": str(SOURCE)},
    )
    assert run.returncode == 2
    message = run.stderr.strip()
    assert "Magic" in message and "\n" not in message
    assert not (tmp_path / "cells").exists()


def test_failing_magic_run_keeps_its_log(tmp_path, magic):
    broken = CellOutput("broken", "tech unlock *\nno_such_magic_command\nquit -noprompt\n", "")
    with pytest.raises(CellError) as error:
        write_cell(broken, tmp_path)
    log = tmp_path / "broken.magic.log"
    assert str(log) in str(error.value)
    assert "no_such_magic_command" in log.read_text()
    assert not (tmp_path / "broken").exists()


@pytest.mark.parametrize("cell, ranges", [
    ("switch", ["0.42 to 10"]),
    ("diffpair", ["0.42 to 10", "0.15 to 4", "2 to 16", "0 to 2"]),
    ("mirror", ["0.42 to 10", "0.15 to 4", "at most 16 units"]),
    ("cappair", ["20f to 400f"]),
    ("preamp", ["1u to 16u"]),
])
def test_help_states_the_ranges(capsys, cell, ranges):
    with pytest.raises(SystemExit):
        cli.main(["cell", cell, "--help"])
    text = " ".join(capsys.readouterr().out.split())
    for accepted in ranges:
        assert accepted in text


def test_drawing_choices_keep_the_rules():
    """Gaps and widths that the generators choose, against the rules that they must keep."""
    assert tcl.ROW_GAP >= rules.DIFF_SPACING
    assert tcl.GATE_PAD_GAP >= rules.MET1_SPACING
    assert row.RAIL_PITCH - rules.VIA1_LONG_SIDE >= rules.MET2_SPACING
    assert switch.CLOCK_RAIL - rules.VIA1_LONG_SIDE - switch.CLOCK_B_PAD >= rules.MET2_SPACING
    assert rules.LI_PAD_LONG >= rules.LI_WIDTH and rules.VIA1_SIDE >= rules.MET1_WIDTH
    assert guardring.SPACING >= rules.PTAP_TO_NWELL
    well = max(rules.NWELL_OVER_NTAP, (rules.NWELL_WIDTH - rules.TAP_WIDTH) / 2)
    assert guardring.SPACING - well >= rules.NDIFF_TO_NWELL
    assert abs(STEP / 2 / rules.GRID - round(STEP / 2 / rules.GRID)) < 1e-9


@pytest.mark.parametrize("block, says", [
    ("oos_comparator", "signoff run signoff/oos_comparator.toml"),
    ("oos_comparator_two_stage", "signoff run signoff/oos_comparator_two_stage.toml --only drc,lvs,pex"),
    ("nokit", "no sign-off configuration signoff/nokit.toml"),
])
def test_signoff_names_the_installed_command_and_exits_2(monkeypatch, capsys, block, says):
    monkeypatch.chdir(SOURCE.parent)
    assert cli.main(["signoff", block]) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith("vitos: ") and says in message
