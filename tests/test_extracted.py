import subprocess

import pytest

from conftest import require
from spice import simulate
from vitos import cli
from vitos.bench.figures import FigureError, coupling, imbalance, parse

# CLK and CLK_B onto HOLD, larger over smaller
CLOCK_BALANCE = 1.2
SWITCHES = ["switch_n_w0p42_hd", "switch_p_w0p42_hd", "switch_n_w1p00_hd", "switch_p_w1p00_hd"]

CONFIG = """\
kind = "analog"
kit = "sky130"
[library]
layout = "cells/{cell}/{cell}.gds"
schematic = "cells/{cell}/{cell}.spice"
"""


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, magic):
    """Switches drawn here and extracted by signoff into this folder's build/extracted."""
    require("signoff")
    root = tmp_path_factory.mktemp("extracted")
    for name in SWITCHES:
        kind, width = name.split("_")[1], name.split("_")[2][1:].replace("p", ".")
        argv = ["--build", str(root / "cells"), "cell", "switch", "--w", width, "--half-dummy", "--type", kind]
        assert cli.main(argv) == 0
    config = root / "switches.toml"
    config.write_text(CONFIG + "".join(f'[[cell]]\nname = "{name}"\n' for name in SWITCHES))
    run = subprocess.run(["signoff", "extract", config.name, *SWITCHES], cwd=root,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return root


def netlist(root, name, view):
    folder = root / ("build/extracted" if view == "extracted" else f"cells/{name}")
    return (folder / f"{name}.spice").read_text()


@pytest.mark.parametrize("name", SWITCHES)
def test_clocks_couple_equally_onto_hold(extracted, name):
    text = netlist(extracted, name, "extracted")
    clock = coupling(text, "CLK", "HOLD")
    clock_b = coupling(text, "CLK_B", "HOLD")
    print(f"{name}: CLK {clock * 1e18:.1f} aF, CLK_B {clock_b * 1e18:.1f} aF onto HOLD")
    assert imbalance(clock, clock_b) <= CLOCK_BALANCE


def test_coupling_against_ac_current(extracted, tmp_path):
    """The wiring coupling read from the netlist against the current that a 1 V clock drives into HOLD.

    Both clocks are low, so every finger is off. HOLD is held by a source, so the current into it at
    1 MHz is j 2 pi f C for everything between the driven clock and HOLD. The gate overlaps are the
    same in the schematic and the extracted netlist, so the difference of the two runs is the
    extracted wiring alone.
    """
    name = "switch_n_w0p42_hd"
    figures = {}
    for view in ("schematic", "extracted"):
        body = "\n".join([
            "clock coupling onto HOLD",
            netlist(extracted, name, view),
            "Vin in 0 0.75",
            "Vlow low 0 0",
            "Vdrive drive 0 0 ac 1",
            "Vhold_clk hold_clk 0 0.75",
            "Vhold_clk_b hold_clk_b 0 0.75",
            f"Xclk in hold_clk drive low 0 {name}",
            f"Xclk_b in hold_clk_b low drive 0 {name}",
            ".control",
            "ac lin 1 1meg 1meg",
            "let clk_af = abs(imag(i(vhold_clk))) / (2 * pi * 1e6) * 1e18",
            "let clk_b_af = abs(imag(i(vhold_clk_b))) / (2 * pi * 1e6) * 1e18",
            "print clk_af clk_b_af",
            ".endc",
            ".end",
        ])
        figures[view] = parse(simulate(tmp_path, view, body), ["clk_af", "clk_b_af"])

    text = netlist(extracted, name, "extracted")
    for net, figure in (("CLK", "clk_af"), ("CLK_B", "clk_b_af")):
        simulated = figures["extracted"][figure] - figures["schematic"][figure]
        read = coupling(text, net, "HOLD") * 1e18
        print(f"{net}: {simulated:.2f} aF simulated, {read:.2f} aF read")
        assert abs(simulated / read - 1) < 0.02


# the figure itself

NETLIST = """\
.subckt cell IN HOLD CLK CLK_B B
Cw0 CLK HOLD 4.0e-17
Cw1 HOLD CLK 2.0a
Cw2 CLK_B HOLD 41aF
Cw3 CLK IN 1f
.ends
"""


def test_coupling_sums_both_orders_and_suffixes():
    assert coupling(NETLIST, "CLK", "HOLD") == pytest.approx(42e-18)
    assert coupling(NETLIST, "HOLD", "CLK_B") == pytest.approx(41e-18)


def test_balance_just_past_the_limit_fails_in_both_orders():
    assert imbalance(1.19, 1.0) <= CLOCK_BALANCE
    assert imbalance(1.0, 1.19) <= CLOCK_BALANCE
    assert imbalance(1.21, 1.0) > CLOCK_BALANCE
    assert imbalance(1.0, 1.21) > CLOCK_BALANCE


@pytest.mark.parametrize("text", [
    NETLIST.replace("Cw2 CLK_B HOLD 41aF\n", ""),
    NETLIST.replace("41aF", "41xF"),
    NETLIST.replace("41aF", ""),
    "",
])
def test_missing_or_garbled_coupling_fails(text):
    with pytest.raises(FigureError):
        coupling(text, "CLK_B", "HOLD")


def test_zero_coupling_is_no_balance():
    with pytest.raises(FigureError):
        imbalance(0.0, 41e-18)
