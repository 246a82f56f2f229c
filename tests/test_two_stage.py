import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from vitos.bench import cycle, render
from vitos.bench import two_stage_study as study
from vitos.bench.figures import FigureError, capacitance
from vitos.blocks import two_stage
from vitos.cells.common import CellError

WORKERS = 2
BENCHES = ("offset", "decision", "supply", "function", "recovery")
TABLE = cycle.table(render.BLOCKS["two_stage"]["table"])
WINDOW_MV = float(TABLE["search"]["window_mv"])
LATCH_HIGH = "{vdd * latch_on}"

CHOSEN = study.ATTEMPTS[study.CHOSEN]
CELL = study.netlist(CHOSEN, "A")
NOMINAL = study.CONDITIONS[0]
SLOW = study.CORNERS[1]
SEEDS = range(1, 13)


# cascade form

def test_cascade_single_pole_reaches_half_its_gain_at_ln2():
    assert study.cascade_t8(16.0, 1.0, 0.0) == pytest.approx(math.log(2), abs=1e-9)


def test_cascade_equal_poles_against_closed_form():
    """16 (1 - (1 + x) e^-x) = 8 at x = 1.678347, the median of a gamma distribution of shape 2."""
    x = 1.678347
    assert 1 - (1 + x) * math.exp(-x) == pytest.approx(0.5, abs=1e-6)
    t8 = study.cascade_t8(16.0, 1.5, 1.5)
    assert t8 == pytest.approx(1.5 * x, abs=1e-5)
    assert study.cascade_at(16.0, 1.5, 1.5, t8) == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize("gain, first, second", [(20.0, 1.0, 3.0), (12.0, 0.4, 2.5)])
def test_cascade_unequal_poles_in_both_orders(gain, first, second):
    forward = study.cascade_t8(gain, first, second)
    assert math.isfinite(forward)
    assert study.cascade_t8(gain, second, first) == pytest.approx(forward, rel=1e-9)


def test_cascade_single_pole_in_either_place():
    assert study.cascade_t8(16.0, 0.0, 1.0) == pytest.approx(math.log(2), abs=1e-9)


@pytest.mark.parametrize("gain", [8.0, 7.99, 1.0])
def test_cascade_never_reaches_8_mv_at_gain_8_or_less(gain):
    assert study.cascade_t8(gain, 1.0, 0.0) == math.inf
    assert study.cascade_t8(gain, 1.0, 2.0) == math.inf


def test_cascade_just_above_gain_8_is_finite_and_long():
    single = study.cascade_t8(8.08, 1.0, 0.0)
    assert single == pytest.approx(math.log(101), abs=1e-9)
    double = study.cascade_t8(8.08, 1.0, 1.0)
    assert single < double < math.inf
    assert double > 3 * study.cascade_t8(16.0, 1.0, 1.0)


@pytest.mark.parametrize("figures", [(math.nan, 1.0, 1.0), (16.0, math.inf, 1.0), (16.0, -1.0, 0.0),
                                     (16.0, 1.0, -0.5)])
def test_cascade_refuses_a_garbled_figure(figures):
    with pytest.raises(FigureError):
        study.cascade_t8(*figures)


def test_spread_keeps_the_sign_of_the_worst_sample_in_either_order():
    assert study.spread([-3.0, 2.0])["worst"] == -3.0
    assert study.spread([2.0, -3.0])["worst"] == -3.0
    assert study.spread([3.0, -2.0])["worst"] == 3.0
    assert study.spread([-2.0, 3.0])["worst"] == 3.0
    with pytest.raises(statistics.StatisticsError):
        study.spread([1.0])


# netlist

@pytest.mark.parametrize("ibias, cos", [(0.5, 40), (16.5, 40), (7.5, 40), ("abc", 40), (8.0, 19), (8.0, 51)])
def test_build_refuses_out_of_range_values(ibias, cos):
    with pytest.raises(CellError):
        two_stage.build(ibias, cos)


def test_build_takes_the_limits():
    assert two_stage.IBIAS == (1.0, 16.0) and two_stage.COS == (20, 50)
    two_stage.build(16.0, 20)
    two_stage.build("16u", "50f")


def test_one_microamp_leaves_one_unit_to_each_stage():
    name, spice = two_stage.build("1u", "50f")
    assert two_stage.split(1.0, two_stage.Sizes().ratio2) == (1, 1)
    assert name == "oos_comparator_i1p0u_c50f"
    assert "tails 1 and 1 units" in spice.splitlines()[0]
    tails = [line.split()[0] for line in spice.splitlines() if re.match(r"XT\d_\d+ ", line)]
    assert tails == ["XT1_1", "XT2_1"]


@pytest.mark.parametrize("skew", ["A", "B"])
def test_wiring_skews_exactly_the_named_side(skew):
    to_ground = {}
    for line in two_stage.wiring(skew):
        fields = line.split()
        if fields and fields[0].startswith("Cw") and fields[2] == "VSS":
            to_ground[fields[1]] = capacitance(fields[3]) * 1e15
    assert set(to_ground) == {node for pair in two_stage.PAIRS for node in pair}
    for first, second in two_stage.PAIRS:
        named, other = (first, second) if skew == "A" else (second, first)
        assert to_ground[named] == pytest.approx(two_stage.BUDGET[named] + two_stage.BUDGET_SKEW)
        assert to_ground[other] == pytest.approx(two_stage.BUDGET[other])



@pytest.mark.parametrize("number", [2, 5])
def test_decks_bias_the_tails_from_a_reference_of_their_own_unit(number):
    attempt = study.ATTEMPTS[number]
    unit = attempt.sizes.tail_unit
    name = render.column_mirror(unit)
    other = render.column_mirror((2.0, 1.0) if unit != (2.0, 1.0) else (1.0, 0.5))
    texts = [study.deck("supply", study.netlist(attempt), attempt.changes, unit), study.held_deck(attempt)[0],
             study.storage_deck(attempt)]
    for text in texts:
        assert re.search(rf"(?m)^Xbias vbp 0 col col 0 {name}$", text)
        assert f".subckt {name} " in text
        assert other not in text and ".include build/cells" not in text

def test_wiring_refuses_an_unknown_side():
    with pytest.raises(ValueError):
        two_stage.wiring("C")


# two-stage decks

@pytest.fixture(scope="module")
def decks():
    return {name: render.render(name, **render.comparator(name, block="two_stage")) for name in BENCHES}


@pytest.mark.parametrize("name", BENCHES)
def test_two_stage_deck_is_complete(decks, name):
    text = decks[name]
    assert "{{" not in text and "{%" not in text and "{#" not in text
    header = text.splitlines()[1]
    assert header.startswith("* Generated by") and header.endswith("and two_stage.toml.")

    copies = ("xdut", "xsig") if name == "decision" else ("xdut",)
    for copy in copies:
        line = next(line for line in text.splitlines() if line.startswith(f".ic v({copy}."))
        assert set(re.findall(rf"v\({copy}\.(\w+)\)=", line)) == {"x", "y", "lp", "ln"}


@pytest.mark.parametrize("name", BENCHES)
def test_latch_and_bias_en_follow_each_row_cycle(decks, name):
    timing = TABLE["cycle"]
    kinds = render.COMPARATOR[name]["cycles"]
    latch, bias = [], []
    for begin, kind in zip(cycle.starts(kinds, timing), kinds):
        if kind == "row":
            latch += [(f"{begin + timing['bias_on']:g}", 0), (f"{begin:g} + tstrobe", 1)]
            bias += [(f"{begin + timing['bias_on']:g}", 1), (f"{begin + timing['bias_off']:g}", 0)]
    changes = cycle.transitions(kinds, timing, "tstrobe", TABLE["clocks"])
    assert changes["latch"] == latch
    assert changes["bias_en"] == bias
    assert timing["bias_on"] < timing["bias_off"] < timing["period"]

    text = decks[name]
    assert f"ts={timing['strobe_delay']} tstrobe={{{timing['compare']} + ts}}" in text
    edge = timing["edge"]
    latch_points = [(time, LATCH_HIGH if bit else "0") for time, bit in latch]
    assert f"Vlatch latch 0 pwl({cycle.pwl(LATCH_HIGH, latch_points, edge)})\n" in text
    for suffix, high, low in (("", "{vdd}", "0"), ("_b", "0", "{vdd}")):
        points = [(time, high if bit else low) for time, bit in bias]
        assert f"Vbias_en{suffix} bias_en{suffix} 0 pwl({cycle.pwl(low, points, edge)})\n" in text


def test_committed_one_stage_decks_match_templates():
    root = Path(__file__).resolve().parents[1]
    for name in render.COMPARATOR:
        assert (root / "benches" / f"{name}.sp").read_text() == render.render(name), name


# simulations of the chosen attempt on the budget deck

class Runs:
    """Simulations shared between the tests below, each started once."""

    def __init__(self, pool: ThreadPoolExecutor):
        self.pool = pool
        self.started = {}

    def start(self, key: tuple, function, *arguments):
        if key not in self.started:
            self.started[key] = self.pool.submit(function, *arguments)
        return self.started[key]

    def decision(self, condition: tuple):
        text = study.deck("decision", CELL, CHOSEN.changes)
        return self.start(("decision", condition[0]), study.run, text, condition, ["t8_ns", "tdec_ns", "gain_ts"])

    def held(self, condition: tuple):
        return self.start(("held", condition[0]), study.held_figures, CHOSEN, [condition], 1)

    def offset(self, label: str, cell: tuple[str, str], seed: int | None = None):
        text = study.deck("offset", cell, CHOSEN.changes)
        return self.start(("offset", label, seed), study.run, text, NOMINAL, ["offset_mv"], seed)


@pytest.fixture(scope="module")
def runs(kit):
    pool = ThreadPoolExecutor(WORKERS)
    yield Runs(pool)
    pool.shutdown(cancel_futures=True)


def test_t8_against_cascade_form(runs):
    name = SLOW[0]
    bench, held = runs.decision(SLOW), runs.held(SLOW)
    measured = bench.result()["t8_ns"]
    point = held.result()[name]
    form = point["cascade_t8_ns"]
    print(f"\n{name}: t8 {measured:.2f} ns from the decision bench, {form:.2f} ns from the cascade "
          f"(gain {point['gtotal']:.2f}, tau {point['tau1_ns']:.2f} and {point['tau2_ns']:.2f} ns)")
    assert 0.75 < measured / form < 1.33


def test_offset_sigma_against_cascaded_budget(runs):
    """Equation 4.12 with both stages' offsets stored: the latch and the S5, S6 step over the gain at ts."""
    name = NOMINAL[0]
    held, gain = runs.held(NOMINAL), runs.decision(NOMINAL)
    latch_text = study.latch_deck(CHOSEN)
    latch = [runs.start(("latch", seed), study.run, latch_text, NOMINAL, ["latch_mv"], seed) for seed in SEEDS]
    offsets = [runs.offset("intact", CELL, seed) for seed in SEEDS]

    storage = CHOSEN.sizes.storage2 or CHOSEN.cos
    load = storage / held.result()[name]["d2"]
    injection_text = study.injection_deck(CHOSEN, load)
    injection = [runs.start(("injection", seed), study.run, injection_text, NOMINAL, ["injection_mv"], seed)
                 for seed in SEEDS]

    gain_ts = gain.result()["gain_ts"]
    latch_sigma = statistics.stdev(job.result()["latch_mv"] for job in latch)
    injection_sigma = statistics.stdev(job.result()["injection_mv"] for job in injection)
    budget = math.hypot(latch_sigma, injection_sigma) / gain_ts
    measured = statistics.stdev(job.result()["offset_mv"] for job in offsets)
    print(f"\n{name}, seeds {SEEDS[0]} to {SEEDS[-1]}: latch {latch_sigma:.2f} mV, S5 S6 step {injection_sigma:.3f} mV "
          f"onto {load:.1f} fF, gain at ts {gain_ts:.2f}, budget {budget:.3f} mV, offset bench {measured:.3f} mV, "
          f"ratio {measured / budget:.2f}")
    assert 0.75 < measured / budget < 1.33


# ngspice's BSIM4 cdd, css and cgg are the intrinsic parts alone, so each terminal adds its
# overlaps (cgdo, cgso) and its junction (capbd, capbs)
PARTS = {"d": ("abs({0}[cdd])", "{0}[cgdo]", "{0}[capbd]"),
         "s": ("abs({0}[css])", "{0}[cgso]", "{0}[capbs]"),
         "g": ("abs({0}[cgg])", "{0}[cgdo] + {0}[cgso]", None)}
KINDS = ("intrinsic", "overlap", "junction")
SWITCHED = ("P", "Q", "A", "OUT", "LT")


def latch_terminals(spice: str) -> dict[str, list[tuple[str, str, str]]]:
    """The latch's kit devices by net: (path under xdut, model, terminal d, g or s)."""
    ports, inner, top, current = {}, {}, [], None
    for line in spice.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = fields[1]
            ports[current], inner[current] = fields[2:], []
        elif fields[0] == ".ends":
            current = None
        elif current == two_stage.NAME:
            top.append(fields)
        elif current:
            inner[current].append(fields)

    found = {}
    for fields in top:
        if not fields[0].startswith(study.LATCH_DEVICES):
            continue
        nets = [field for field in fields[1:] if "=" not in field]
        cell = nets.pop()
        if cell in ports:
            outer = dict(zip(ports[cell], nets))
            for device in inner[cell]:
                for terminal, net in zip("dgs", device[1:4]):
                    found.setdefault(outer[net], []).append((f"{fields[0]}.{device[0]}".lower(), device[5], terminal))
        else:
            for terminal, net in zip("dgs", nets[:3]):
                found.setdefault(net, []).append((fields[0].lower(), cell, terminal))
    return found


def test_latch_terminals_follow_the_netlist():
    terminals = latch_terminals(CELL[1])
    assert sorted(terminal for *_, terminal in terminals["P"]) == ["d"] * 4 + ["s"] * 4
    assert sorted(terminal for *_, terminal in terminals["A"]) == ["d"] * 4 + ["g"] * 6 + ["s"] * 2
    assert [terminal for *_, terminal in terminals["OUT"]] == ["d", "d"]
    assert {terminal for *_, terminal in terminals["LT"]} == {"s"} and len(terminals["LT"]) == 12


def reset_point_deck() -> tuple[str, list[str]]:
    """The storage point (LATCH low, tails on) with the tail current and each switched node's capacitance."""
    terminals = latch_terminals(CELL[1])
    lines, names = ["op"], ["tail_ua", "lt_level"]
    for node in SWITCHED:
        for index, kind in enumerate(KINDS):
            terms = [PARTS[terminal][index].format(study.device(path, model))
                     for path, model, terminal in terminals[node] if PARTS[terminal][index]]
            lines += [f"let {kind}_{node.lower()} = {' + '.join(terms)}", f"print {kind}_{node.lower()}"]
            names.append(f"{kind}_{node.lower()}")
    units = two_stage.split(CHOSEN.ibias, CHOSEN.sizes.ratio2)
    tails = [f"abs({study.device(f'xt{stage}_{index + 1}', two_stage.PFET)}[id])"
             for stage, count in zip((1, 2), units) for index in range(count)]
    lines += [f"let tail_ua = ({' + '.join(tails)}) * 1e6", "let lt_level = v(xdut.lt)", "print tail_ua lt_level"]
    body = study.storage_deck(CHOSEN).split("\n.control", 1)[0]
    return body + "\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n", names


@pytest.mark.xfail(strict=True, reason="supply 3.556 uA at tt against 3.062 uA by hand, a ratio of 1.16: the tails "
                   "give 2.891 uA (13.77 uA for 42 of 200 ns) and the latch nodes 0.171 uA, of which the junctions "
                   "0.032 uA, so 0.495 uA (99 fC a cycle) is not accounted for")
def test_supply_against_charge_per_cycle(runs):
    """Tail current while BIAS_EN is high, plus VDD times the charge of the latch nodes that one decision swings.

    P, Q and A fall to 0 and are precharged again, OUT and its load rise to VDD, and LT swings from its
    reset level to 0. Each node's capacitance is taken at the reset point, junctions and overlaps included.
    """
    text, names = reset_point_deck()
    bench = runs.start(("supply", NOMINAL[0]), study.run, study.deck("supply", CELL, CHOSEN.changes), NOMINAL,
                       ["iavg_ua"])
    point = runs.start(("reset point", NOMINAL[0]), study.run, text, NOMINAL, names).result()
    figure = bench.result()["iavg_ua"]

    vdd = NOMINAL[2]
    timing = TABLE["cycle"]
    period = timing["period"] * 1e-9
    on = timing["bias_off"] - timing["bias_on"] + timing["edge"]
    tail_share = point["tail_ua"] * on / timing["period"]
    load = capacitance(TABLE["levels"]["out_load"])
    nodes = {node: sum(point[f"{kind}_{node.lower()}"] for kind in KINDS) for node in SWITCHED}
    nodes["OUT"] += load
    swing = {node: point["lt_level"] if node == "LT" else vdd for node in SWITCHED}
    charge = sum(nodes[node] * swing[node] for node in SWITCHED)
    junction = sum(point[f"junction_{node.lower()}"] * swing[node] for node in SWITCHED)
    latch_share = charge / period * 1e6
    hand = tail_share + latch_share

    print(f"\nsupply {figure:.3f} uA against {hand:.3f} uA by hand: tails {point['tail_ua']:.2f} uA for {on} of "
          f"{timing['period']} ns give {tail_share:.3f} uA, the latch nodes {latch_share:.3f} uA "
          f"(junctions {junction / period * 1e6:.3f} uA), and {figure - hand:.3f} uA is left")
    print("  " + ", ".join(f"{node} {nodes[node] * 1e15:.2f} fF" for node in SWITCHED)
          + f", LT at {point['lt_level']:.3f} V")
    assert 0.9 < figure / hand < 1.1


OPENED = {
    "S3 S4": [("XS3 VREF1 X AZ1 AZ1_B VSS", "XS3 VREF1 X VSS AZ1_B VSS"),
              ("XS4 VREF1 Y AZ1 AZ1_B VSS", "XS4 VREF1 Y VSS AZ1_B VSS")],
    "S5 S6": [("XS5 VCML LP AZ2_B AZ2 VDD", "XS5 VCML LP VDD AZ2 VDD"),
              ("XS6 VCML LN AZ2_B AZ2 VDD", "XS6 VCML LN VDD AZ2 VDD")],
}


def test_storage_switches_appear_once():
    for replacements in OPENED.values():
        for old, _ in replacements:
            assert CELL[1].count(old) == 1, old


def held_open(runs, switches: str) -> float:
    """Trip point with a storage pair that never conducts; the initial conditions put 200 mV
    across the nodes that it should reset."""
    name, spice = CELL
    for old, new in OPENED[switches]:
        assert spice.count(old) == 1
        spice = spice.replace(old, new)
    stuck = runs.offset(switches, (name, spice)).result()["offset_mv"]
    print(f"\noffset {stuck:.3f} mV with {switches} open")
    return stuck


@pytest.mark.parametrize("switches", [
    "S3 S4",
    pytest.param("S5 S6", marks=pytest.mark.xfail(
        strict=True, reason="trip point 1.37 mV (0.35 mV intact): LP and LN float on C3 and C4 and keep what the "
                            "first turn-on of the tails leaves there")),
])
def test_offset_at_window_edge_with_storage_held_open(runs, switches):
    assert abs(held_open(runs, switches)) == WINDOW_MV


@pytest.mark.parametrize("switches", [
    "S3 S4",
    pytest.param("S5 S6", marks=pytest.mark.xfail(
        strict=True, reason="trip point 1.37 mV (0.35 mV intact), inside the 6 mV of offset_every_sample: "
                            "LP and LN keep what the first turn-on of the tails leaves on C3 and C4")),
])
def test_storage_held_open_exceeds_every_sample_limit(runs, switches):
    assert abs(held_open(runs, switches)) > 6.0


def test_offset_of_the_intact_block_is_small(runs):
    normal = runs.offset("intact", CELL).result()["offset_mv"]
    print(f"\noffset {normal:.3f} mV intact")
    assert abs(normal) < 6.0


# the area row that the density table divides

def test_area_limit_is_the_specification_row():
    assert study.area_limit() == 300.0


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = \"supply_current\"\nmax = 4.0\n",
                                  "[[spec]]\nname = \"area\"\n", "[[spec\nname = area"])
def test_area_limit_refuses_a_file_without_the_row(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(FigureError):
        study.area_limit(path)


def test_area_limit_refuses_a_missing_file(tmp_path):
    with pytest.raises(FigureError):
        study.area_limit(tmp_path / "none.toml")
