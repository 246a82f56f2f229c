import os
import subprocess
import sys
from pathlib import Path

import pytest

from vitos import cli
from vitos.cells import diffpair, switch
from vitos.cells.common import CellError, CellOutput, write_cell

SOURCE = Path(__file__).resolve().parents[1] / "src"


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
