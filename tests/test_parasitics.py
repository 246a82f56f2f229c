"""Wiring capacitance read from extracted netlists written here."""

import pytest

from vitos.bench import parasitics

NETS = " ".join(parasitics.NETS)


def netlist(*lines):
    return "\n".join(["* extracted", ".subckt top " + NETS + " VSS", *lines, ".ends", ""])


def every_net(value="1f"):
    return [f"C{index} {net} VSS {value}" for index, net in enumerate(parasitics.NETS)]


def test_units_and_pairs_add_up():
    pairs = parasitics.capacitors(netlist("C1 po VSS 2f", "C2 VSS PO 0.5f", "C3 PO NO 1e-15", "C4 X Y 300a"))
    assert pairs[("PO", "VSS")] == pytest.approx(2.5)
    assert pairs[("NO", "PO")] == pytest.approx(1.0)
    assert pairs[("X", "Y")] == pytest.approx(0.3)
    assert parasitics.totals(pairs)["PO"] == pytest.approx(3.5)


@pytest.mark.parametrize("first, second", [("1.5f", "0.5f"), ("0.5f", "1.5f")])
def test_largest_coupling_takes_the_larger_in_either_order(first, second):
    pairs = parasitics.capacitors(netlist(f"C1 X VSS {first}", f"C2 X Y {second}"))
    expected = ("VSS", 1.5) if first == "1.5f" else ("Y", 1.5)
    assert parasitics.largest(pairs, "X") == pytest.approx(expected)


def test_divider_against_a_hand_calculation():
    """X with 20.5 fF of wiring: d = 25 / (25 + 4.5 + 20.5) = 0.5 by hand."""
    lines = every_net() + ["C9 X VSS 19.5f"]
    out = parasitics.table(parasitics.capacitors(netlist(*lines)), "hand")
    row = next(line for line in out.splitlines() if line.startswith("d at X"))
    assert row.split()[3] == "0.50"


@pytest.mark.parametrize("line", ["C1 PO VSS", "C1 PO VSS lots"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(parasitics.NetlistError):
        parasitics.capacitors(netlist(line))


def test_netlist_without_capacitors_fails():
    with pytest.raises(parasitics.NetlistError):
        parasitics.capacitors(netlist("X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1"))


def test_missing_probe_fails():
    lines = [line for line in every_net() if " CN " not in line]
    with pytest.raises(parasitics.NetlistError, match="CN"):
        parasitics.table(parasitics.capacitors(netlist(*lines)), "hand")


def test_missing_file_gives_2(tmp_path, capsys):
    assert parasitics.main([str(tmp_path / "none.spice")]) == 2
    assert capsys.readouterr().err.startswith("parasitics:")
