"""The comparator's schematic, its command line, row clocks and benches, without a simulator."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from vitos.bench import cycle, render
from vitos.blocks import oos_comparator, oos_layout
from vitos.cells import cappair
from vitos.cells.common import CellError

ROOT = Path(__file__).resolve().parents[1]
PORTS = ("VDD VSS IN VREF1 VREF2 VCML VBP CLAMP CLAMP_B AZ AZ_B SELREF SELREF_B "
         "LATCH OUT OUT_B").split()
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
KIT = "sky130_fd_pr__"
VDD = 1.8

CYCLE = cycle.table()["cycle"]
PLAN = cycle.table()["clocks"]
STROBE = CYCLE["compare"] + CYCLE["strobe_delay"]


# netlist reading

def subcircuits(spice: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Each subcircuit's ports and instance lines, in the order of the text."""
    cells, current = {}, None
    for line in spice.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            cells[current][1].append(words)
    return cells


def target(words: list[str]) -> str:
    return [word for word in words if "=" not in word][-1]


def parameters(words: list[str]) -> dict[str, float]:
    return dict((key.lower(), float(value)) for key, value in
                (word.split("=") for word in words if "=" in word))


def instance(cells: dict, top: str, name: str) -> tuple[str, dict[str, str]]:
    """The cell that an instance of top names, and the node on each of its ports."""
    words = next(words for words in cells[top][1] if words[0] == name)
    cell = target(words)
    return cell, dict(zip(cells[cell][0], words[1:]))


@pytest.fixture(scope="module")
def default():
    return oos_comparator.build()


@pytest.fixture(scope="module")
def netlist(default):
    return subcircuits(default.spice)


# values

def test_tail_units_take_text_and_numbers():
    assert oos_comparator.tail_units("3u") == oos_comparator.tail_units("3") == 6
    assert oos_comparator.tail_units(3.0) == 6
    assert oos_comparator.tail_units("1u") == 2 and oos_comparator.tail_units(4) == 8
    with pytest.raises(CellError):
        oos_comparator.tail_units("three")


@pytest.mark.parametrize("ibias, cos", [
    ("0.5u", 25),
    ("4.5u", 25),
    ("1.25u", 25),
    (0.5, 25),
    ("abc", 25),
    ("3u", "19f"),
    ("3u", "31f"),
    ("3u", "25.5f"),
    ("3u", "fifty"),
])
def test_values_past_the_limits_are_refused(ibias, cos):
    with pytest.raises(CellError):
        oos_comparator.build(ibias, cos)


def test_defaults_keep_the_plain_name(default):
    assert oos_comparator.name(**oos_comparator.DEFAULT) == "oos_comparator"
    assert default.name == oos_comparator.build("3u", "25f").name == "oos_comparator"

    variants = [oos_comparator.build(ibias, cos) for ibias, cos in [("3.5u", 25), ("3u", 30), (2, 20)]]
    assert len({variant.name for variant in variants}) == 3
    for variant in variants:
        assert variant.name.startswith("oos_comparator_")
        assert f"\n.subckt {variant.name} {' '.join(PORTS)}\n" in variant.spice


# top cell

def test_ports_are_the_blocks_pins(netlist):
    assert netlist["oos_comparator"][0] == PORTS


@pytest.mark.parametrize("ibias", [1, 2.5, 3, 4])
def test_tail_has_one_pmos_unit_per_half_microamp(ibias):
    block = oos_comparator.build(ibias)
    top = subcircuits(block.spice)[block.name]
    tail = [words for words in top[1] if re.fullmatch(r"XT\d+", words[0])]
    assert [words[0] for words in tail] == [f"XT{i + 1}" for i in range(round(ibias / 0.5))]
    for words in tail:
        assert target(words) == PFET and words[2] == "VBP" and words[1] == "TAIL"
        assert parameters(words) == {"w": 1.0, "l": 1.0}


def test_kit_devices_are_single_instances(netlist):
    lines = netlist["oos_comparator"][1]
    assert len({words[0] for words in lines}) == len(lines)
    for words in lines:
        if target(words).startswith(KIT):
            assert not {"m", "nf"} & set(parameters(words)), " ".join(words)


def test_every_subcircuit_is_defined_before_the_top_cell(netlist):
    names = list(netlist)
    earlier = names[:names.index("oos_comparator")]
    for words in netlist["oos_comparator"][1]:
        cell = target(words)
        if cell.startswith(KIT):
            continue
        assert cell in earlier, f"{words[0]} names {cell}, which is not defined above the top cell"
        assert len(words) - 2 - len(parameters(words)) == len(netlist[cell][0]), " ".join(words)


def assert_half_dummy_switch(cells: dict, cell: str, model: str):
    """Two fingers on CLK from IN to HOLD, and a dummy of half their width on CLK_B with both ends on HOLD."""
    devices = cells[cell][1]
    assert {target(words) for words in devices} == {model}
    fingers = [words for words in devices if words[2] == "CLK"]
    dummies = [words for words in devices if words[2] == "CLK_B"]
    assert {(words[1], words[3]) for words in fingers} == {("IN", "HOLD")}
    assert {(words[1], words[3]) for words in dummies} == {("HOLD", "HOLD")}
    width = sum(parameters(words)["w"] for words in fingers)
    assert sum(parameters(words)["w"] for words in dummies) == pytest.approx(width / 2)


def test_clamp_switch_is_an_nmos_half_dummy(netlist):
    cell, nodes = instance(netlist, "oos_comparator", "XS0")
    assert nodes == {"IN": "VREF1", "HOLD": "CN", "CLK": "CLAMP", "CLK_B": "CLAMP_B", "B": "VSS"}
    assert_half_dummy_switch(netlist, cell, NFET)


@pytest.mark.parametrize("switch, hold", [("XS3", "X"), ("XS4", "Y")])
def test_reset_switches_are_pmos_half_dummies(netlist, switch, hold):
    cell, nodes = instance(netlist, "oos_comparator", switch)
    assert nodes == {"IN": "VCML", "HOLD": hold, "CLK": "AZ_B", "CLK_B": "AZ", "B": "VDD"}
    assert_half_dummy_switch(netlist, cell, PFET)


def test_storage_is_one_mim_unit_a_side_with_tops_on_the_latch(netlist):
    """The model's value of each unit is the storage capacitance asked for, to 1%."""
    side = oos_layout.cap_side(oos_comparator.DEFAULT["cos"])
    for name, top, bottom in (("XC1", "X", "PO"), ("XC2", "Y", "NO")):
        words = next(words for words in netlist["oos_comparator"][1] if words[0] == name)
        assert words[1:4] == [top, bottom, cappair.MODEL]
        assert words[4:] == [f"w={side:.2f}", f"l={side:.2f}"]
    assert cappair.unit_capacitance(side) == pytest.approx(oos_comparator.DEFAULT["cos"], rel=0.01)


# command line

def vitos(build: Path, *argv: str) -> subprocess.CompletedProcess:
    return subprocess.run(
        [sys.executable, "-m", "vitos.cli", "--build", str(build), "block", "oos_comparator", *argv],
        capture_output=True, text=True, cwd=build.parent,
        env=os.environ | {"PYTHONPATH": str(ROOT / "src")},
    )


def test_command_line_writes_schematic_and_layout(tmp_path):
    run = vitos(tmp_path / "blocks", "--ibias", "3u", "--cos", "25f")
    assert run.returncode == 0, run.stderr
    written = tmp_path / "blocks" / "oos_comparator" / "oos_comparator.spice"
    assert written.read_text() == oos_comparator.build("3u", "25f").spice
    names = sorted(path.name for path in written.parent.iterdir())
    assert names == [f"oos_comparator.{suffix}" for suffix in ("gds", "mag", "magic.txt", "spice", "tcl")]


@pytest.mark.parametrize("argv", [
    ["--ibias", "1.2u"],
    ["--ibias", "5u"],
    ["--cos", "10f"],
    ["--ibias", "abc"],
])
def test_command_line_refuses_and_writes_nothing(tmp_path, argv):
    build = tmp_path / "blocks"
    run = vitos(build, *argv)
    assert run.returncode == 2
    message = run.stderr.strip()
    assert message.startswith("vitos:") and "\n" not in message
    assert not build.exists() or not any(build.iterdir())


# row clocks

def evaluate(expression: str, **names: float) -> float:
    return eval(expression.strip("{} "), {"__builtins__": {}}, names)


def points(pwl: str, **names: float) -> list[tuple[float, float]]:
    """(time in ns, level) of each PWL point."""
    words = re.findall(r"\{[^}]*\}|[^\s{}]+", pwl)
    assert len(words) % 2 == 0, pwl
    values = [evaluate(word, **names) for word in words]
    return [(round(time * 1e9, 6), level) for time, level in zip(values[::2], values[1::2])]


def level_at(line: list[tuple[float, float]], time: float) -> float:
    for (t0, v0), (t1, v1) in zip(line, line[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return line[-1][1]


def edges(line: list[tuple[float, float]]) -> list[tuple[float, float, int]]:
    """(start, length, direction) of each change of level."""
    return [(t0, t1 - t0, 1 if v1 > v0 else -1)
            for (t0, v0), (t1, v1) in zip(line, line[1:]) if v0 != v1]


def clock_points(kinds: list[str]) -> dict[str, list[tuple[float, float]]]:
    return {name: points(pwl, vdd=VDD, tstrobe=STROBE)
            for name, pwl in cycle.clocks(kinds, CYCLE, "tstrobe", cycle.HIGH, PLAN).items()}


def test_starts_follow_the_period_and_idle_frame():
    period, idle = CYCLE["period"], CYCLE["idle_frame"]
    assert cycle.starts(["row"] * 3, CYCLE) == [0, period, 2 * period, 3 * period]
    assert cycle.starts(["row", "idle", "row"], CYCLE) == [0, period, period + idle, 2 * period + idle]


def test_row_clocks_follow_the_cycle_table():
    rows = [0, CYCLE["period"], 2 * CYCLE["period"]]
    lines = clock_points(["row"] * 3)

    falls = {name: [start for start, _, direction in edges(line) if direction < 0] for name, line in lines.items()}
    rises = {name: [start for start, _, direction in edges(line) if direction > 0] for name, line in lines.items()}
    assert falls["clamp"] == [start + CYCLE["clamp_low"] for start in rows]
    assert falls["az"] == [start + CYCLE["az_low"] for start in rows]
    assert rises["selref"] == [start + CYCLE["compare"] for start in rows]
    assert rises["latch"] == [start + STROBE for start in rows]
    assert falls["latch"] == rows[1:]
    assert rises["clamp"] == rises["az"] == falls["selref"] == rows[1:]

    # times rise strictly, each change over one edge
    for name, line in lines.items():
        times = [time for time, _ in line]
        assert times == sorted(set(times)), name
        assert {length for _, length, _ in edges(line)} == {CYCLE["edge"]}, name


@pytest.mark.parametrize("kinds", [["row"] * 3, ["row", "idle", "row"]])
def test_complements_are_exact_inverses(kinds):
    lines = clock_points(kinds)
    assert "latch_b" not in lines
    for name in ("clamp", "az", "selref"):
        assert [time for time, _ in lines[name]] == [time for time, _ in lines[name + "_b"]]
        assert [VDD - level for _, level in lines[name]] == [level for _, level in lines[name + "_b"]], name


def test_idle_frame_holds_storage_and_latch():
    begin = CYCLE["period"]
    end = begin + CYCLE["idle_frame"]
    lines = clock_points(["row", "idle", "row"])
    expected = {"clamp": VDD, "az": VDD, "selref": 0, "latch": VDD}
    for name, level in expected.items():
        line = lines[name]
        held = [level_at(line, begin + CYCLE["edge"]), level_at(line, end)]
        held += [value for time, value in line if begin + CYCLE["edge"] <= time <= end]
        assert set(held) == {level}, name


def test_per_cycle_levels_skip_idle_frames():
    kinds = ["row", "idle", "row"]
    second = CYCLE["period"] + CYCLE["idle_frame"]
    held = points(cycle.per_cycle("0", ["0.1", "0.2"], kinds, CYCLE, "100"))
    assert level_at(held, 50) == 0.1 and level_at(held, second + 99) == 0.1
    assert level_at(held, second + 101) == 0.2

    step = points(cycle.per_cycle("0.5", ["0.6", None], ["row", "row"], CYCLE, "155", "200"))
    assert [level_at(step, time) for time in (150, 170, 202, 370)] == [0.5, 0.6, 0.5, 0.5]


def test_wrong_kind_and_value_count_are_refused():
    with pytest.raises(ValueError):
        cycle.starts(["row", "rest"], CYCLE)
    with pytest.raises(ValueError):
        cycle.clocks(["rest"], CYCLE, "tstrobe", cycle.HIGH, PLAN)
    with pytest.raises(ValueError):
        cycle.per_cycle("0", ["0.1", "0.2"], ["row", "idle", "row", "row"], CYCLE, "100")


# benches

def source(deck: str, name: str) -> str:
    return re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", deck, re.M).group(1)


@pytest.mark.parametrize("bench", list(render.COMPARATOR))
def test_comparator_bench_renders_complete(bench):
    deck = render.render(bench)
    assert "{{" not in deck and "{%" not in deck and "{#" not in deck
    assert deck.splitlines()[1].startswith("* Generated by `python3 -m vitos.bench.render`")

    dut = re.findall(r"^Xdut .*$", deck, re.M)
    assert len(dut) == 1
    words = dut[0].split()
    assert words[-1] == "oos_comparator" and len(words[1:-1]) == 16

    initial = re.search(r"^\.ic v\(xdut\.x\)=(\{[^}]*\}|\S+) v\(xdut\.y\)=(\{[^}]*\}|\S+)$", deck, re.M)
    assert initial, "no .ic on xdut.x and xdut.y"
    x, y = (evaluate(value, vdd=VDD) for value in initial.groups())
    assert abs(x - y) == pytest.approx(0.2)


@pytest.mark.parametrize("bench", list(render.COMPARATOR))
def test_committed_comparator_decks_match_templates(bench):
    assert (ROOT / "benches" / f"{bench}.sp").read_text() == render.render(bench)


def test_function_pattern_has_both_signs_and_one_read_each():
    pattern = render.COMPARATOR["function"]["pattern"]
    assert set(pattern) == {"+", "-"}

    context = render.comparator("function")
    assert [sign for _, sign in context["reads"]] == list(pattern)
    assert f"let cycles = {len(pattern)}\n" in render.render("function")


def test_decision_copy_sits_copy_mv_below_the_threshold():
    deck = render.render("decision")
    shift = render.COMPARATOR["decision"]["copy_mv"] / 1000
    assert re.search(r"^Xsig vdd 0 in vref1 vref2_sig .* oos_comparator$", deck, re.M)

    names = {"vref1": 0.25, "thr": 0.003, "prior": -0.005}
    dut = points(source(deck, "Vref2"), **names)
    sig = points(source(deck, "Vref2_sig"), **names)
    assert [time for time, _ in dut] == [time for time, _ in sig]
    for (_, threshold), (_, copy) in zip(dut, sig):
        assert threshold - copy == pytest.approx(shift)
