import math
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from vitos.bench import render, study
from vitos.bench.figures import parse
from vitos.blocks import oos_comparator

from spice import VDD, simulate

WINDOW_MV = 20.0
STEP_MV = 2 * WINDOW_MV / 2 ** 9
PORTS = oos_comparator.PORTS


def deck(bench: str, block: str, cell: str = oos_comparator.NAME, **changes) -> str:
    return study.bench_deck(bench, block, cell, **changes)


def block(*replacements: tuple[str, str], ibias: float = oos_comparator.DEFAULT["ibias"]) -> str:
    text = oos_comparator.build(ibias).spice
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    return text


def stand_in(body: str) -> str:
    """A subcircuit with the comparator's ports whose OUT follows body; X and Y only carry the .ic."""
    return "\n".join([f".subckt oos_comparator {PORTS}", body,
                      "Rb OUT_B VSS 1k", "Rx X VDD 1meg", "Ry Y VDD 1meg", ".ends"])


def offset(tmp_path, name: str, circuit: str) -> float:
    return parse(simulate(tmp_path, name, deck("offset", circuit)), ["offset_mv"])["offset_mv"]


# bisection on stand-ins

@pytest.mark.parametrize("trip_mv", [3.0, -7.3, 19.9, -19.9])
def test_bisection_finds_a_trip_point_inside_the_window(tmp_path, kit, trip_mv):
    circuit = stand_in(f"Bout OUT VSS V = v(VREF2) < v(VREF1) + {trip_mv / 1000} ? v(VDD) : 0")
    assert abs(offset(tmp_path, "inside", circuit) - trip_mv) <= STEP_MV


@pytest.mark.parametrize("trip_mv, edge", [(20.1, WINDOW_MV), (-20.1, -WINDOW_MV)])
def test_bisection_prints_the_window_edge_beyond_it(tmp_path, kit, trip_mv, edge):
    circuit = stand_in(f"Bout OUT VSS V = v(VREF2) < v(VREF1) + {trip_mv / 1000} ? v(VDD) : 0")
    assert offset(tmp_path, "beyond", circuit) == edge


@pytest.mark.parametrize("level, edge", [("0", -WINDOW_MV), ("{vdd}", WINDOW_MV)])
def test_bisection_on_a_stuck_output_prints_the_window_edge(tmp_path, kit, level, edge):
    assert offset(tmp_path, "stuck", stand_in(f"Vout OUT VSS {level}")) == edge


def test_bisection_takes_the_decision_against_an_opposite_prior(tmp_path, kit):
    """An output that repeats the prior cycle's decision, whose prior threshold is thr + prior.

    It decides 1 while thr + prior lies below VREF1. A measured 1 is taken again after a prior
    cycle that decided 0 (prior = +5 mV), so the trip point is -5 mV. A bisection that kept the
    first prior (-5 mV) would end at +5 mV.
    """
    prior_mv = render.comparator("offset")["search"]["prior_mv"]
    circuit = stand_in("Bout OUT VSS V = v(PRIOR) > 0.5 ? v(VDD) : 0\n"
                       "Bprior PRIOR VSS V = (time < 300n) * (v(VREF2) < v(VREF1)) + (time >= 300n) * v(HELD)\n"
                       "Cheld HELD VSS 1p\nBhold HELD VSS I = (time < 299n) * (v(HELD) - v(PRIOR)) * 1e-3")
    assert abs(offset(tmp_path, "history", circuit) + prior_mv) <= STEP_MV


# the comparator itself

def test_offset_fails_with_storage_open(tmp_path, kit):
    """S3 and S4 never conduct, so X and Y keep the 200 mV of the initial conditions."""
    normal = offset(tmp_path, "normal", block())
    held_open = block(("XS3 VCML X AZ_B AZ VDD", "XS3 VCML X VDD AZ VDD"),
                      ("XS4 VCML Y AZ_B AZ VDD", "XS4 VCML Y VDD AZ VDD"))
    stuck = offset(tmp_path, "held_open", held_open)
    assert abs(normal) < 6.0
    assert abs(stuck) == WINDOW_MV


@pytest.fixture(scope="module")
def late_strobe(tmp_path_factory, kit):
    """The decision bench with ts at 30 ns, far past the 8 mV crossing."""
    text = deck("decision", block(), cycle={"strobe_delay": 30})
    output = simulate(tmp_path_factory.mktemp("decision"), "late", text)
    return parse(output, ["t8_ns", "ts_ns", "tdec_ns"])


def test_decision_follows_late_strobe(late_strobe):
    assert late_strobe["ts_ns"] == 30
    assert late_strobe["t8_ns"] < 20
    assert 30 < late_strobe["tdec_ns"] < 33


def test_one_microamp_tail_misses_decision_time(tmp_path, kit):
    """A block built at 1 uA draws less than half the current and is far too slow."""
    variant = oos_comparator.build(1.0)
    with ThreadPoolExecutor(2) as pool:
        supply, decision = pool.map(lambda bench: simulate(tmp_path, bench, deck(bench, variant.spice, variant.name)),
                                    ["supply", "decision"])
    current = parse(supply, ["iavg_ua"])["iavg_ua"]
    values = parse(decision, ["t8_ns", "tdec_ns"])
    print(f"{variant.name}: {current:.2f} uA, t8 {values['t8_ns']:.1f} ns, tdec {values['tdec_ns']:.1f} ns")
    assert current < 1.6
    assert values["tdec_ns"] > 10




def test_t8_against_a_single_pole(tmp_path, late_strobe):
    """X - Y for a 1 mV step is H0 (1 - exp(-t / tau)) mV, from H0 and tau of an AC run.

    H0 is d G and tau is G CO / gm1, so the crossing of 8 mV is t8 = -tau ln(1 - 8 / H0), and its
    limit for a large G is 8 CO / (d gm1) = 8 tau / H0, which the transient can't beat.
    """
    values = parse(simulate(tmp_path, "ac", study.decks()["comparison"]), ["h0", "tau_ns"])
    gain, tau = values["h0"], values["tau_ns"]
    single_pole = -tau * math.log(1 - 8 / gain)
    limit = 8 * tau / gain
    print(f"H0 {gain:.2f}, tau {tau:.2f} ns, t8 {late_strobe['t8_ns']:.2f} ns against {single_pole:.2f} ns "
          f"(large-G limit {limit:.2f} ns)")
    assert 0.75 < late_strobe["t8_ns"] / single_pole < 1.33
    assert late_strobe["t8_ns"] > 0.9 * limit


SUPPLY_OP = """
.control
op
let tail_ua = 0
{tail}
let lt_level = v(xdut.lt)
print tail_ua
print lt_level
{caps}
.endc
"""

# the latch's nodes that a decision of 1 leaves discharged, with the device terminals on each
SWITCHED = {
    "p": [("xlpair.xa1", "cdd"), ("xlpair.xa2", "cdd"), ("xn3", "css"), ("xr3.xs1", "css"), ("xr3.xs2", "css")],
    "q": [("xlpair.xb1", "cdd"), ("xlpair.xb2", "cdd"), ("xn4", "css"), ("xr4.xs1", "css"), ("xr4.xs2", "css")],
    "a": [("xn3", "cdd"), ("xn4", "cgg"), ("xlcross.xa1", "cdd"), ("xlcross.xb1", "cgg"),
          ("xr1.xs1", "css"), ("xr1.xs2", "css"), ("xin1", "cgg"), ("xip1", "cgg")],
    "out": [("xin1", "cdd"), ("xip1", "cdd")],
    "lt": [("xlpair.xa1", "css"), ("xlpair.xa2", "css"), ("xlpair.xb1", "css"), ("xlpair.xb2", "css"),
           ("xltail.xs1", "cdd"), ("xltail.xs2", "cdd")],
}


def device(path: str) -> str:
    kind = "p" if path.startswith(("xlcross", "xr", "xip", "xt")) else "n"
    return f"@m.xdut.{path}.msky130_fd_pr__{kind}fet_01v8"


@pytest.mark.xfail(strict=True, reason="the node capacitances give about a quarter of the latch's share "
                   "(0.075 against 0.31 uA at tt); junctions and the crowbar current of regeneration are "
                   "left out (doc/comparator_study.rst)")
def test_supply_against_charge_per_cycle(tmp_path, kit):
    """Tail current plus VDD times the latch charge that one decision of 1 uses, over 200 ns.

    P, Q and A fall to 0 and are precharged again, OUT and its 2 fF load rise to VDD, and the tail
    node LT swings from its reset level to 0. Each node's capacitance is the sum of the device
    capacitances on it at the reset operating point.
    """
    units = round(oos_comparator.DEFAULT["ibias"] / oos_comparator.UNIT_CURRENT)
    bench = simulate(tmp_path, "supply", deck("supply", block()))
    figure = parse(bench, ["iavg_ua"])["iavg_ua"]

    tail = "\n".join(f"let tail_ua = tail_ua + {device(f'xt{index + 1}')}[id] * 1e6" for index in range(units))
    caps = "\n".join(f"let c_{node} = " + " + ".join(f"abs({device(path)}[{part}])" for path, part in terminals)
                     + f"\nprint c_{node}" for node, terminals in SWITCHED.items())
    text = deck("supply", block()).split(".control")[0] + SUPPLY_OP.format(tail=tail, caps=caps) + ".end\n"
    values = parse(simulate(tmp_path, "supply_op", text), ["tail_ua", "lt_level"] + [f"c_{node}" for node in SWITCHED])

    load = 2e-15
    charge = VDD * (values["c_p"] + values["c_q"] + values["c_a"] + values["c_out"] + load) + values["lt_level"] * values["c_lt"]
    hand = abs(values["tail_ua"]) + charge / 200e-9 * 1e6
    print(f"supply {figure:.3f} uA against {hand:.3f} uA by hand (tail {abs(values['tail_ua']):.3f} uA)")
    assert 0.67 < (figure - abs(values["tail_ua"])) / (hand - abs(values["tail_ua"])) < 1.5
    assert 0.9 < figure / hand < 1.1


LATCH_ONLY = """\
latch of the comparator alone, X and Y from sources
Vdd vdd 0 {vdd}
.param split=0
Vx x 0 {vdd - 0.4 + split / 2}
Vy y 0 {vdd - 0.4 - split / 2}
Vlatch latch 0 pulse(0 {vdd} 10n 1n 1n 20n 40n)
Xlatch vdd 0 x y latch out out_b latch
Cout out 0 2f
Cout_b out_b 0 2f
.control
set lo = -0.05
set hi = 0.05
repeat 12
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam split = $mid
  reset
  tran 0.05n 16n
  meas tran decision find v(out) at=15n
  let one = decision gt 0.9
  set one = "$&one"
  if $one
    set hi = $mid
  else
    set lo = $mid
  end
end
let latch_mv = ($lo + $hi) / 2 * 1000
print latch_mv
.endc
.end
"""

LATCH_DEVICES = ("Xlpair", "Xltail", "XN3", "XN4", "Xlcross", "XR", "XIN", "XIP")
OFFSET_SAMPLES = 12


def latch_subcircuit() -> str:
    text = block()
    parts, top = text.split(".subckt oos_comparator", 1)
    lines = [line for line in top.splitlines() if line.startswith(LATCH_DEVICES)]
    return parts + "\n.subckt latch VDD VSS X Y LATCH OUT OUT_B\n" + "\n".join(lines) + "\n.ends\n"


@pytest.mark.xfail(strict=True, reason="the residual offset grows with the stored output offset, which "
                   "the budget's latch term leaves out (design review R19)")
def test_offset_sigma_against_latch_offset_over_effective_gain(tmp_path, kit):
    """Budget: sigma of the latch alone over 40 samples, over the effective gain at ts from the AC run."""
    latch_deck = LATCH_ONLY.replace("\n.control", f"\n{latch_subcircuit()}\n.control", 1)
    with ThreadPoolExecutor(2) as pool:
        latch = list(pool.map(lambda seed: parse(simulate(tmp_path, f"latch{seed}", latch_deck, "tt_mm", seed),
                                                 ["latch_mv"])["latch_mv"], range(1, 41)))
        offsets = list(pool.map(lambda seed: parse(simulate(tmp_path, f"offset{seed}", deck("offset", block()),
                                                            "tt_mm", seed), ["offset_mv"])["offset_mv"],
                                range(1, OFFSET_SAMPLES + 1)))
    values = parse(simulate(tmp_path, "ac", study.decks()["comparison"]), ["h0", "tau_ns"])
    strobe = render.comparator("offset")["cycle"]["strobe_delay"]
    effective = values["h0"] * (1 - math.exp(-strobe / values["tau_ns"]))
    budget = statistics.stdev(latch) / effective
    measured = statistics.stdev(offsets)
    print(f"latch {statistics.stdev(latch):.2f} mV over gain {effective:.2f}: {budget:.2f} mV; "
          f"offset bench {measured:.2f} mV over {OFFSET_SAMPLES} samples")
    assert 0.75 < measured / budget < 1.33
