from vitos.cells import diffpair, switch


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def test_switch_dummy_is_half_the_switch():
    rows = devices(switch.build(0.42, True).spice)
    switches = [row for row in rows if row[2] == "CLK"]
    dummies = [row for row in rows if row[2] == "CLK_B"]
    assert len(switches) == 2 and len(dummies) == 1
    assert dummies[0][1] == dummies[0][3] == "HOLD"


def test_diffpair_has_one_instance_per_finger_in_order():
    rows = devices(diffpair.build(1.0, 0.5, 4, "ABBA", 1).spice)
    order = "".join(row[0][1] for row in rows)
    assert order == "DABBAD"
    assert all("nf=" not in " ".join(row) and "m=" not in " ".join(row) for row in rows)
