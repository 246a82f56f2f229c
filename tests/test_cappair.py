import re
import subprocess

import pytest

from conftest import COMBINED, require
from spice import simulate
from vitos.bench import render
from vitos.bench.figures import parse
from vitos.cells import cappair
from vitos.cells.common import CellError, magicrc, write_cell

BENCH_VALUE = 50

CONFIG = """\
kind = "analog"
kit = "sky130"
[library]
layout = "cells/{{cell}}/{{cell}}.gds"
schematic = "cells/{{cell}}/{{cell}}.spice"
[[cell]]
name = "{name}"
ports = "TA BA TB BB VSS"
"""


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def values(text, name):
    """Every value printed under one name, in order."""
    found = [float(value) for value in re.findall(rf"^{name} = (\S+)", text, re.M)]
    assert found, f"no {name} in the output"
    return found


# unit size and count

def test_units_reach_both_ends_of_the_range():
    low, high = cappair.VALUE
    assert cappair.units(low) == (1, 2.09)
    assert cappair.units(BENCH_VALUE) == (2, 2.35)
    assert cappair.units(high) == (4, 4.85)


def test_every_value_gets_units_within_a_rounding_step():
    for c_ff in range(cappair.VALUE[0], cappair.VALUE[1] + 1):
        rows, side = cappair.units(c_ff)
        assert cappair.ROWS[0] <= rows <= cappair.ROWS[1] and side >= cappair.MIN_SIDE
        error = 2 * rows * cappair.unit_capacitance(side) / c_ff - 1
        assert abs(error) < 0.005, f"{c_ff} fF drawn as {2 * rows} units of {side} um"


def test_area_and_perimeter_terms_are_the_model():
    for side in (2.0, 2.35, 4.85):
        grown = side + cappair.GROWTH
        assert cappair.unit_capacitance(side) == pytest.approx(cappair.AREA_CAP * grown * grown)


# refusals

@pytest.mark.parametrize("c_ff", [19, 401, "19f", "401", 50.5, "50.5f", "5O", "50 pF", "5\n0", "", "f", "-50"])
def test_values_outside_the_range_or_garbled_are_refused(c_ff):
    with pytest.raises(CellError) as error:
        cappair.build(c_ff, True, True)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("c_ff", [20, "20f", "400", 400.0, " 50F "])
def test_values_at_the_ends_and_as_written_are_accepted(c_ff):
    assert cappair.build(c_ff, True, True).name.startswith("cappair_c")


def test_names_follow_the_options():
    assert cappair.build("50f", True, True).name == "cappair_c50f_cc_sh"
    assert cappair.build(50, False, True).name == "cappair_c50f_sh"
    assert cappair.build(50, True, False).name == "cappair_c50f_cc"
    assert cappair.build(50, False, False).name == "cappair_c50f"


# netlist

@pytest.mark.parametrize("c_ff", [20, 50, 400])
def test_netlist_has_top_plates_first_and_every_unit(c_ff):
    rows, side = cappair.units(c_ff)
    cell = cappair.build(c_ff, True, True)
    found = devices(cell.spice)
    assert len(found) == 4 * rows
    for side_name in "AB":
        units = [row for row in found if row[0].startswith(f"X{side_name}")]
        assert len(units) == 2 * rows
        for row in units:
            assert row[1:4] == [f"T{side_name}", f"B{side_name}", cappair.MODEL]
            assert row[4:] == [f"w={side:.2f}", f"l={side:.2f}"]
    assert "m=" not in cell.spice


def test_shield_adds_the_vss_port():
    assert ".subckt cappair_c50f_cc_sh TA BA TB BB VSS\n" in cappair.build(50, True, True).spice
    assert ".subckt cappair_c50f_cc TA BA TB BB\n" in cappair.build(50, True, False).spice


def test_centroid_order_is_abba():
    order = [row[0][1] for row in devices(cappair.build(50, True, True).spice)]
    assert "".join(order) == "AABBBBAA"
    order = [row[0][1] for row in devices(cappair.build(50, False, True).spice)]
    assert "".join(order) == "AAAABBBB"


# the kit's model

def parameter(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor", text, re.M)
    assert match, f"no {name} in the kit's parameters"
    return float(match.group(1))


def test_constants_are_the_kits_parameters(kit):
    text = (COMBINED / "continuous" / "parameters_cap_nom.spice").read_text()
    assert parameter(text, "sw_cap_mim_ca") * 1e15 == pytest.approx(cappair.AREA_CAP)
    assert parameter(text, "sw_cap_mim_dw") * 1e6 == pytest.approx(cappair.GROWTH)

    # the model still grows w and l by dw and multiplies by the area coefficient
    model = (COMBINED / "continuous" / "models_capacitors.spice").read_text()
    body = re.search(rf"^\.subckt\s+{cappair.MODEL}\b(.*?)^\.ends", model, re.M | re.S).group(1)
    compact = body.replace(" ", "")
    assert "wc={w+sw_cap_mim_dw*1e6}" in compact and "lc={l+sw_cap_mim_dw*1e6}" in compact
    assert "carea={sw_cap_mim_ca*wc*lc*" in compact


def test_typical_corners_use_the_nominal_parameters(kit):
    """The bench's three corners must all read parameters_cap_nom, so the value holds at each."""
    text = (COMBINED / "sky130.lib.spice").read_text()
    for section in ("tt", "ss", "ff"):
        body = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl", text, re.S | re.M).group(1)
        assert "continuous/parameters_cap_nom.spice" in body


# the bench against the hand formula

def wiring_per_unit(side):
    """Metal4 over metal3 that Magic extracts for one unit's top strap, in fF.

    Magic keeps the capm off the metal stack when it extracts, so the top strap over a unit's bottom
    plate counts as coupling between the two plates: its area at the overlap coefficient and its
    two long edges at the side-overlap coefficient, both from the kit's Magic tech file.
    """
    tech = (magicrc().parent / "sky130A.tech").read_text()
    area = float(re.search(r"defaultoverlap\s+allm4 metal4 allm3 metal3\s+(\S+)", tech).group(1))
    edge = float(re.search(r"defaultsideoverlap\s+allm4 metal4 allm3 metal3\s+(\S+)", tech).group(1))
    length = side + cappair.BEYOND_Y
    return (cappair.TOP_CONTACT * length * area + 2 * length * edge) / 1000


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, magic):
    """The bench's cell drawn here and extracted by signoff into this folder's build/extracted."""
    require("signoff")
    root = tmp_path_factory.mktemp("cappair")
    cell = cappair.build(BENCH_VALUE, True, True)
    assert cell.name == render.BENCHES["cappair"]["cell"]
    write_cell(cell, root / "cells")
    (root / "cappair.toml").write_text(CONFIG.format(name=cell.name))
    run = subprocess.run(["signoff", "extract", "cappair.toml", cell.name], cwd=root,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return cell, (root / "build" / "extracted" / f"{cell.name}.spice").read_text()


def test_bench_against_unit_count_times_unit_value(extracted, tmp_path, kit):
    """Each side's coupling against its unit count times the model's unit value.

    The schematic holds the model alone. The extracted netlist adds the top straps' metal4 over the
    bottom plates' metal3, about 4 % at 50 fF, so the hand figure adds that too.
    """
    cell, netlist = extracted
    deck = render.render("cappair")
    rows, side = cappair.units(BENCH_VALUE)
    count = 2 * rows
    model = count * cappair.unit_capacitance(side)
    wiring = count * wiring_per_unit(side)

    figures = {}
    for view, subcircuit in (("schematic", cell.spice), ("extracted", netlist)):
        text = simulate(tmp_path, view, deck.replace("\n.control", f"\n{subcircuit}\n.control", 1))
        figures[view] = values(text, "c_ff")
        mismatch = parse(text, ["mismatch_pct"])["mismatch_pct"]
        print(f"{view}: c_ff {figures[view]} fF, mismatch {mismatch:.3f} %")
        assert len(figures[view]) == 2 and mismatch < 0.5

    print(f"hand: {model:.3f} fF from the model, {wiring:.3f} fF of strap")
    for value in figures["schematic"]:
        assert abs(value / model - 1) < 0.005
    for value in figures["extracted"]:
        assert abs(value / (model + wiring) - 1) < 0.03
