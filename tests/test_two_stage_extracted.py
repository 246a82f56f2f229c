"""Reading an extracted two-stage netlist for the study."""

import pytest

from vitos.blocks import two_stage
from vitos.bench import study, two_stage_study
from vitos.bench.figures import FigureError

GOOD = f"""* extracted by Magic
.subckt oos_comparator {two_stage.PORTS}
X0 tail2 x n2 tail2 sky130_fd_pr__pfet_01v8 w=2 l=0.3
C0 po VSS 1.2f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "oos_comparator.spice"
    path.write_text(text)
    return path


def test_extracted_netlist_is_read(tmp_path):
    name, text = two_stage_study.read_extracted(write(tmp_path, GOOD))
    assert name == "oos_comparator" and "C0 po VSS" in text


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace(".subckt", "* .subckt"),
    GOOD.replace(" BIAS_EN BIAS_EN_B", " BIAS_EN_B BIAS_EN"),
    GOOD.replace(" AZ1 AZ1_B", ""),
    GOOD.replace("C0 po VSS 1.2f\n", ""),
])
def test_garbled_extracted_netlist_is_refused(tmp_path, text):
    with pytest.raises(FigureError):
        two_stage_study.read_extracted(write(tmp_path, text))


def test_missing_extracted_netlist_stops_the_study(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        study.main(["--two-stage", "--extracted", str(tmp_path / "none.spice")])
    assert stop.value.code == 2
    assert "no extracted netlist" in capsys.readouterr().err
