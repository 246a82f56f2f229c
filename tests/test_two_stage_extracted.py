"""Reading an extracted two-stage netlist for the study, and the table made from it."""

import math
from pathlib import Path

import pytest

from vitos.blocks import two_stage, two_stage_layout
from vitos.bench import study, two_stage_study
from vitos.bench.figures import FigureError
from vitos.bench.two_stage_study import EXTRACTED, NEVER, delay_at_ts, printed

GOOD = f"""* extracted by Magic
.subckt oos_comparator_two_stage {two_stage.PORTS}
X0 tail2 x n2 tail2 sky130_fd_pr__pfet_01v8 w=2 l=0.3
C0 po VSS 1.2f
.ends
"""
TWO_PINS_SWAPPED = GOOD.replace(" BIAS_EN BIAS_EN_B", " BIAS_EN_B BIAS_EN")
NO_WIRING = GOOD.replace("C0 po VSS 1.2f\n", "")


def write(folder, text, name="oos_comparator_two_stage.spice"):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_extracted_netlist_is_read(tmp_path):
    name, text = two_stage_study.read_extracted(write(tmp_path, GOOD))
    assert name == "oos_comparator_two_stage" and "C0 po VSS" in text


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace(".subckt", "* .subckt"),
    TWO_PINS_SWAPPED,
    GOOD.replace(" AZ1 AZ1_B", ""),
    NO_WIRING,
])
def test_garbled_extracted_netlist_is_refused(tmp_path, text):
    with pytest.raises(FigureError):
        two_stage_study.read_extracted(write(tmp_path, text))


def test_missing_extracted_netlist_stops_the_study(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        study.main(["--two-stage", "--extracted", str(tmp_path / "none.spice")])
    assert stop.value.code == 2
    assert "no extracted netlist" in capsys.readouterr().err


# the default path

def test_default_path_is_where_the_extract_target_writes():
    assert EXTRACTED == Path("build/extracted/oos_comparator_two_stage.spice")
    assert not EXTRACTED.is_absolute()


def test_missing_default_netlist_stops_the_study(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        study.main(["--two-stage", "--extracted"])
    assert stop.value.code == 2
    assert f"no extracted netlist at {EXTRACTED}" in capsys.readouterr().err


@pytest.mark.parametrize("text, reason", [(TWO_PINS_SWAPPED, "pins"), (NO_WIRING, "no wiring")])
def test_default_netlist_without_the_block_or_wiring_stops_the_study(tmp_path, monkeypatch, capsys, text, reason):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, text, EXTRACTED)
    with pytest.raises(SystemExit) as stop:
        study.main(["--two-stage", "--extracted"])
    assert stop.value.code == 2
    assert reason in capsys.readouterr().err


# the strobe at ts among the decision bench's strobes

def test_delay_at_ts_is_the_second_of_two_strobes():
    assert delay_at_ts([0.4, 0.9], 3.0) == 0.9
    assert delay_at_ts([0.9, 0.4], 3.0) == 0.4


def test_delay_at_ts_is_the_only_strobe_when_t8_never_came():
    assert delay_at_ts([0.7], NEVER) == 0.7
    assert delay_at_ts([0.7], NEVER + 1) == 0.7


def test_delay_at_ts_just_short_of_never_counts_two_strobes():
    assert delay_at_ts([0.4, 0.9], NEVER - 0.01) == 0.9
    with pytest.raises(FigureError):
        delay_at_ts([0.4, 0.9], NEVER)


def test_delay_at_ts_without_a_rise_is_never():
    assert delay_at_ts([], 3.0) == math.inf
    assert delay_at_ts([], NEVER) == math.inf


@pytest.mark.parametrize("delays, t8", [([0.7], 3.0), ([0.7], NEVER - 0.01), ([0.4, 0.9, 0.5], 3.0)])
def test_delay_at_ts_that_cannot_be_placed_is_refused(delays, t8):
    with pytest.raises(FigureError):
        delay_at_ts(delays, t8)


def test_printed_keeps_every_value_in_order():
    output = "delay_ns = 4.0e-01\noutput = 1.2e-07\ndelay_ns = 9.0e-01\nt8_ns = 3.0e+00\n"
    assert printed(output, "delay_ns") == [0.4, 0.9]
    assert printed(output, "tdec_ns") == []


def test_printed_refuses_a_value_that_is_no_number():
    with pytest.raises(FigureError):
        printed("delay_ns = 4.0e-01\ndelay_ns = nonsense\n", "delay_ns")


# the table, on a stand-in for ngspice

def bench_output(deck, condition, delays, t8=3.0):
    """What each bench prints, every figure marked with its corner so that rows cannot swap."""
    place = [corner[0] for corner in two_stage_study.CORNERS].index(condition[0])
    bench = deck.split()[0]
    if bench == "decision":
        lines = [f"delay_ns = {delay + place}" for delay in delays]
        lines += [f"t8_ns = {t8}", "ts_ns = 8", f"tdec_ns = {9 + place}", f"gain_ts = {20 + place}",
                  "trip_mv = 0.1"]
    elif bench == "supply":
        lines = [f"iavg_ua = {12 + place}"]
    else:
        lines = [f"offset_mv = {place}"]
    return "\n".join(lines) + "\n"


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows


@pytest.mark.parametrize("delays", [[0.4, 0.9], [0.9, 0.4]])
def test_table_takes_the_strobe_to_output_at_ts(tmp_path, monkeypatch, capsys, delays):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, GOOD, EXTRACTED)
    monkeypatch.setattr(two_stage_study, "simulate",
                        lambda deck, condition, seed=None: bench_output(deck, condition, delays))
    assert study.main(["--two-stage", "--extracted", "--samples", "2", "--workers", "2"]) == 0
    text = capsys.readouterr().out

    made_by = text.splitlines()[0]
    assert made_by.startswith(f"Made by ``python3 -m vitos.bench.study --two-stage --extracted``, reading {EXTRACTED} "
                              f"on floorplan attempt {two_stage_layout.ATTEMPT} ")
    assert str(tmp_path) not in text

    header, *body = table_rows(text)
    column = header.index("strobe to output (ns)")
    assert len(body) == 2 * len(two_stage_study.CORNERS)
    for row in body:
        place = [corner[0] for corner in two_stage_study.CORNERS].index(row[1])
        assert row[column] == f"{delays[1] + place:.2f}"


def test_table_names_a_netlist_inside_the_project_by_its_relative_path(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = write(tmp_path, GOOD, "runs/oos_comparator_two_stage.spice").resolve()
    made_by = two_stage_study.made_by(path)
    assert made_by == "``python3 -m vitos.bench.study --two-stage --extracted runs/oos_comparator_two_stage.spice``"


def test_table_names_a_netlist_outside_the_project_without_its_folder(tmp_path, monkeypatch):
    (tmp_path / "project").mkdir()
    monkeypatch.chdir(tmp_path / "project")
    path = write(tmp_path, GOOD, "elsewhere/oos_comparator_two_stage.spice")
    made_by = two_stage_study.made_by(path)
    assert "elsewhere" not in made_by and str(tmp_path) not in made_by
    assert "oos_comparator_two_stage.spice" in made_by


def test_table_refuses_a_delay_it_cannot_place(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, GOOD, EXTRACTED)
    monkeypatch.setattr(two_stage_study, "simulate",
                        lambda deck, condition, seed=None: bench_output(deck, condition, [0.4]))
    with pytest.raises(SystemExit) as stop:
        study.main(["--two-stage", "--extracted", "--samples", "2", "--workers", "2"])
    assert stop.value.code == 2
    assert "delay_ns" in capsys.readouterr().err


def test_an_earlier_floorplan_is_named_with_its_option(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, GOOD, EXTRACTED)
    monkeypatch.setattr(two_stage_study, "simulate",
                        lambda deck, condition, seed=None: bench_output(deck, condition, [0.4, 0.9]))
    assert study.main(["--two-stage", "--extracted", "--floorplan", "1", "--samples", "2", "--workers", "2"]) == 0
    made_by = capsys.readouterr().out.splitlines()[0]
    assert "--extracted --floorplan 1``" in made_by
    assert "--attempt 1``" in made_by
    # attempt 1 draws the design study's own sizes, so no size is named as changed
    assert "as the floorplan draws it" not in made_by


def test_the_budget_deck_can_be_left_out(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, GOOD, EXTRACTED)
    monkeypatch.setattr(two_stage_study, "simulate",
                        lambda deck, condition, seed=None: bench_output(deck, condition, [0.4, 0.9]))
    assert study.main(["--two-stage", "--extracted", "--no-budget-deck", "--samples", "2", "--workers", "2"]) == 0
    text = capsys.readouterr().out
    assert "--no-budget-deck``" in text.splitlines()[0]
    header, *body = table_rows(text)
    assert [row[0] for row in body] == ["extracted"] * 3
