import math
import subprocess

import numpy as np
import pytest

from vitos.bench import cycle, noise

SUBCIRCUIT = """* two cells
.subckt other A B
R1 A B 1k
.ends other
.subckt oos_comparator VDD VSS CN X
X1 cn x VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=1
C1 x VSS 1f
.ends oos_comparator
"""


def test_hold_netlist_ties_each_node_inside_the_cell():
    held = noise.hold_netlist(SUBCIRCUIT, "oos_comparator", {"cn": 0.25, "x": 1.4}, 1e8)
    body = held.split(".subckt oos_comparator")[1]
    assert "Rhold_cn cn hold_cn 1e+08 noisy=0" in body
    assert "Vhold_x hold_x 0 1.400000" in body
    assert body.rstrip().endswith(".ends oos_comparator")
    assert "hold_" not in held.split(".subckt oos_comparator")[0]


def test_hold_netlist_refuses_a_missing_net_or_cell():
    with pytest.raises(noise.NoiseError, match="net y is not in subcircuit"):
        noise.hold_netlist(SUBCIRCUIT, "oos_comparator", {"y": 1.4}, 1e8)
    with pytest.raises(noise.NoiseError, match="no subcircuit latch"):
        noise.hold_netlist(SUBCIRCUIT, "latch", {"x": 1.4}, 1e8)


def test_phase_levels_follow_the_cycle_table():
    table = cycle.table()
    compare = noise.phase_levels(table, "compare")
    assert compare == {"latch": "0", "clamp": "0", "clamp_b": "{vdd}", "az": "0", "az_b": "{vdd}",
                       "selref": "{vdd}", "selref_b": "0"}
    storage = noise.phase_levels(table, "storage")
    assert storage["az"] == "{vdd}" and storage["clamp"] == "0" and storage["selref"] == "0"


def test_latch_noise_against_a_hand_calculation():
    table = cycle.table()
    # 27 C, 4 fF, 12 /V, 0.45 V, gamma 2/3: 2 kT gamma / (C Vth gm/Id) = 2.56e-7 V2,
    # and the reset kT/C of 2.07e-6 V2 over the integration gain of 10.8 squared = 1.77e-8 V2
    hand = math.sqrt(2 * 4.1419e-21 * 0.667 / (4e-15 * 0.45 * 12) + 2 * 4.1419e-21 / 4e-15 / 10.8 ** 2)
    assert noise.latch_noise(table, 27.0) == pytest.approx(hand, rel=1e-3)
    assert noise.latch_noise(table, 85.0) > noise.latch_noise(table, 27.0)


def test_environment_must_come_from_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(noise.NoiseError, match="SIGNOFF_HEADER"):
        noise.environment()
    assert noise.main(["noise"]) == 1
    assert "not set" in capsys.readouterr().err


def test_environment_refuses_a_missing_netlist(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(noise.NoiseError, match="no file"):
        noise.environment()


def test_seconds_takes_only_ns():
    assert noise.seconds("2n") == pytest.approx(2e-9)
    with pytest.raises(noise.NoiseError):
        noise.seconds("2p")


def test_a_failing_deck_raises(kit, tmp_path):
    with pytest.raises(noise.NoiseError, match="ngspice failed"):
        noise.simulate("* broken\nV1 a 0 1\nX1 a 0 nokit_cell\n.control\nop\nprint v(a)\n.endc\n.end\n",
                       tmp_path / "run", ["x"])


def test_a_missing_figure_raises(kit, tmp_path):
    deck = "* one resistor\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet y = v(a)\nprint y\n.endc\n.end\n"
    assert noise.simulate(deck, tmp_path / "good", ["y"]) == {"y": 1.0}
    with pytest.raises(noise.NoiseError, match="no x"):
        noise.simulate(deck, tmp_path / "bad", ["x"])


def test_white_source_sizing_matches_an_rc_by_hand(kit, tmp_path):
    """A trrandom source sized as e / sqrt(2 T) gives an RC low-pass the variance e^2 / (4 R C)."""
    density, step, resistance, capacitance = 50e-9, 1e-9, 20e3, 1e-12
    sigma = density / math.sqrt(2 * step)
    deck = f"""* white source into an RC
.option seed=3
V1 a 0 dc 0 trrandom(2 {step:g} 0.37n {sigma:g} 0)
R1 a b {resistance:g}
C1 b 0 {capacitance:g}
.control
tran 0.5n 200u 0 {step:g}
linearize v(b)
let square = v(b) * v(b)
meas tran mean_square avg square from=1u to=200u
let rms_uv = sqrt(mean_square) * 1e6
print rms_uv
.endc
.end
"""
    found = noise.simulate(deck, tmp_path / "rc", ["rms_uv"])
    tau = resistance * capacitance
    # the held source loses a little power above 1 / T; for T = tau / 20 that is about 2 %
    hand = density / math.sqrt(4 * tau) * 1e6
    assert found["rms_uv"] == pytest.approx(hand, rel=0.08)


EXTRACTED = """.subckt oos_comparator VDD VSS CN REF PO NO
X1 no cn tail tail sky130_fd_pr__pfet_01v8 w=2 l=0.4
X16 tail ref po tail sky130_fd_pr__pfet_01v8 w=2 l=0.4
X18 po po VSS VSS sky130_fd_pr__nfet_01v8 w=0.48 l=1
X29 VSS po no VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X9 cn CLAMP_B cn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 po VSS 1f
.ends oos_comparator
"""


def test_roles_follow_gates_and_channels_either_way_round():
    assert noise.roles(EXTRACTED, "oos_comparator") == {"x1": "pair", "x16": "pair", "x18": "loads",
                                                        "x29": "loads", "x9": "other"}


def totals(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_contributions_group_the_devices(tmp_path):
    roles = noise.roles(EXTRACTED, "oos_comparator")
    path = totals(tmp_path / "contributions.txt", [
        "onoise_total.m.xdut.x1.msky130_fd_pr__pfet_01v8 = 3.0e-04",
        "onoise_total.m.xdut.x1.msky130_fd_pr__pfet_01v8.id = 2.9e-04",
        "onoise_total.m.xdut.x16.msky130_fd_pr__pfet_01v8 = 4.0e-04",
        "onoise_total.m.xdut.x18.msky130_fd_pr__nfet_01v8 = 1.2e-03",
        "onoise_total.m.xbias.xr1.msky130_fd_pr__pfet_01v8 = 1.0e-04",
        "onoise_total = 1.3e-03"])
    total = math.sqrt(0.3 ** 2 + 0.4 ** 2 + 1.2 ** 2 + 0.1 ** 2)
    shares = noise.contributions(path, roles, total)
    assert shares["pair"] == pytest.approx(0.5)
    assert shares["loads"] == pytest.approx(1.2)
    assert shares["other"] == pytest.approx(0.1)


def test_contributions_must_add_up_and_parse(tmp_path):
    roles = noise.roles(EXTRACTED, "oos_comparator")
    path = totals(tmp_path / "short.txt", ["onoise_total.m.xdut.x18.msky130_fd_pr__nfet_01v8 = 1.2e-03"])
    with pytest.raises(noise.NoiseError, match="add up to 1.2000 mV, not the 1.3000"):
        noise.contributions(path, roles, 1.3)
    garbled = totals(tmp_path / "garbled.txt", ["onoise_total.m.xdut.x18.msky130_fd_pr__nfet_01v8 = 1.2e-0x"])
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.contributions(garbled, roles, 1.2)
    empty = totals(tmp_path / "empty.txt", ["onoise_total = 1.2e-03"])
    with pytest.raises(noise.NoiseError, match="no device totals"):
        noise.contributions(empty, roles, 1.2)
    with pytest.raises(noise.NoiseError, match="no .*missing.txt"):
        noise.contributions(tmp_path / "missing.txt", roles, 1.2)


def test_study_seed_replaces_the_one_seed_line():
    from vitos.bench import noise_study
    assert noise_study.seeded("* tt\n.option seed=1 \n.temp 27\n", 4) == "* tt\n.option seed=4\n.temp 27\n"
    with pytest.raises(noise.NoiseError, match="0 times"):
        noise_study.seeded("* tt\n.temp 27\n", 4)


def test_held_nodes_just_inside_and_just_past_the_limit():
    assert noise.held_error([0.2, 0.99], 1.0) == 0.99
    assert noise.held_error([0.99, 0.2], 1.0) == 0.99
    with pytest.raises(noise.NoiseError, match="1.010 mV from its transient value"):
        noise.held_error([0.2, 1.01], 1.0)
    with pytest.raises(noise.NoiseError, match="1.010 mV"):
        noise.held_error([1.01, 0.2], 1.0)
    with pytest.raises(noise.NoiseError, match="no held node"):
        noise.held_error([], 1.0)


def test_device_groups_just_inside_and_just_past_one_percent(tmp_path):
    roles = noise.roles(EXTRACTED, "oos_comparator")
    path = totals(tmp_path / "one.txt", ["onoise_total.m.xdut.x18.msky130_fd_pr__nfet_01v8 = 1.0e-03"])
    assert noise.contributions(path, roles, 1.009)["loads"] == pytest.approx(1.0)
    with pytest.raises(noise.NoiseError, match="add up to"):
        noise.contributions(path, roles, 1.011)
