import pytest

from vitos import cli
from vitos.cells import diffpair, switch
from vitos.cells.common import CellError


@pytest.mark.parametrize("argv", [
    ["cell", "switch", "--w", "0.41"],
    ["cell", "switch", "--type", "x"],
    ["cell", "diffpair", "--w", "0.41"],
    ["cell", "diffpair", "--l", "0.14"],
    ["cell", "diffpair", "--fingers", "3"],
    ["cell", "diffpair", "--fingers", "2"],
    ["cell", "diffpair", "--pattern", "AABB"],
    ["cell", "diffpair", "--dummies", "-1"],
    ["cell", "guardring", "--around", "no_such_cell"],
    ["cell", "guardring", "--around", "no_such_cell", "--type", "x"],
])
def test_bad_parameters_exit_2_and_write_nothing(tmp_path, capsys, argv):
    build = tmp_path / "cells"
    assert cli.main(["--build", str(build), *argv]) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith("vitos: ") and "\n" not in message
    assert not build.exists() or not any(build.iterdir())


def test_sizes_at_the_limits_are_accepted():
    assert switch.build(0.42, True).name == "switch_n_w0p42_hd"
    assert diffpair.build(0.42, 0.15, 4, "ABBA", 1).name == "diffpair_n_w0p42_l0p15_f4_abba_d1"


def test_wrong_kit_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert cli.main(["--build", str(tmp_path), "cell", "switch"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_finger_order_follows_pattern():
    assert diffpair.finger_order("ABBA", 8) == "ABBAABBA"
    with pytest.raises(CellError):
        diffpair.finger_order("ABBA", 6)
