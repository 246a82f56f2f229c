"""Design study of the two-stage comparator on the wiring budget deck."""

import dataclasses
import functools
import math
import re
import statistics
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..blocks import two_stage, two_stage_area, two_stage_layout
from ..cells import mirror, switch
from . import render
from .figures import LINE, FigureError, parse
from .runner import CONDITIONS, run, simulate, table_rst

COMMAND = "python3 -m vitos.bench.study --two-stage"
CORNERS = CONDITIONS[:3]
SAMPLES = 40
EXTRACTED = Path("build/extracted/oos_comparator_two_stage.spice")
NEVER = render.COMPARATOR["decision"]["never"]


@functools.cache
def bias(unit: tuple = two_stage.TAIL_UNIT):
    """The column's 1:4 reference in units of the tails' own size."""
    return mirror.build("1:4", unit[0], unit[1], True, "p")


@dataclasses.dataclass(frozen=True)
class Attempt:
    number: int
    title: str
    sizes: two_stage.Sizes
    ibias: float
    cos: int
    changes: dict


PLAN_CYCLE = {"bias_on": 95, "clamp_low": 120, "az1_low": 148, "az2_low": 150, "compare": 155,
              "strobe_delay": 8, "bias_off": 175}
ATTEMPTS = {
    1: Attempt(1, "the first two-stage point: 80 ns window, 5 and 3 uA, 25 fF, the one-stage latch",
               two_stage.Sizes(pair1=(2.0, 0.4, 4), pair2=(2.0, 0.4, 4), diode1=(0.5, 1.0, 2),
                               cross1=(0.42, 2.0, 2), diode2=(0.5, 1.0, 2), cross2=(0.42, 2.0, 2), ratio2=0.6,
                               latch_pair=(1.0, 1.0, 4)),
               5.0, 25, {"levels": {"vcml": "vdd - 0.4"}, "cycle": PLAN_CYCLE}),
    2: Attempt(2, "41 ns window, 8 and 6 uA, 40 fF, wider A1 pair, latch pair of 4 um2 a side at VDD - 0.6 V",
               two_stage.Sizes(), *two_stage.DEFAULT, {}),
    3: Attempt(3, "one stage with the gated tail, cross-coupled W/L ratio 0.92, 14 uA in A1",
               two_stage.Sizes(stages=1, cross1=(0.42, 1.45, 2)), 14.0, two_stage.DEFAULT[1],
               {"cycle": {"az1_low": 132}, "initial": {"x": None, "y": None}}),
    # attempt 2 made smaller for the area row: the A1 pair and the latch pair at half their gate
    # area, and C1 to C4 at 30 fF
    4: Attempt(4, "attempt 2 for area: A1 pair of two fingers a side, latch pair of 2 um2 a side, 30 fF",
               two_stage.Sizes(pair1=(2.0, 0.4, 4), latch_pair=(1.0, 1.0, 4)), two_stage.DEFAULT[0], 30, {}),
    # attempt 4 with tail units of a quarter of the area, which leave room in the supply current
    # for one more unit in each stage
    5: Attempt(5, "attempt 4 with tail units of 1.0/0.5 um and 9 and 7 uA",
               two_stage.Sizes(pair1=(2.0, 0.4, 4), latch_pair=(1.0, 1.0, 4), tail_unit=(1.0, 0.5)), 9.0, 30, {}),
}
CHOSEN = 2


def choose(ibias: float | None = None, cos: int | None = None) -> None:
    """The chosen attempt at other values of --ibias and --cos, refused as the block would refuse them."""
    attempt = ATTEMPTS[CHOSEN]
    attempt = dataclasses.replace(attempt, ibias=ibias or attempt.ibias, cos=cos or attempt.cos)
    two_stage.build(attempt.ibias, attempt.cos, attempt.sizes)
    ATTEMPTS[CHOSEN] = attempt


def netlist(attempt: Attempt, budget: str | None = "A", ibias: float | None = None) -> tuple[str, str]:
    return two_stage.build(ibias or attempt.ibias, attempt.cos, attempt.sizes, budget)


def deck(bench: str, cell: tuple[str, str], changes: dict, unit: tuple = two_stage.TAIL_UNIT) -> str:
    """A rendered two-stage deck with the block and the bias mirror written in."""
    name, spice = cell
    context = render.comparator(bench, name, block="two_stage", **changes)
    context["mirror"] = bias(unit).name
    text = render.render(bench, **context)
    text = re.sub(r"(?m)^\.include build/cells/.*$", lambda _: bias(unit).spice, text)
    return text.replace("\n.control", f"\n{spice}\n.control", 1)


# comparison phase: LATCH low, storage open, CN, X, Y, LP and LN held at their stored levels
# through resistors whose corner lies far below the band
HELD = """\
two-stage operating point
Vdd vdd 0 {{vdd}}
Vcml vcml 0 {{{vcml}}}
Vref1 vref1 0 {vref1}
Vref2 vref2 0 dc {vref1} ac 1 pulse({vref1} {step_low} 1n 0.1n 0.1n 1 2)
Vin in 0 {in_level}
Vcol col 0 {{vdd}}
Iref vbp 0 {unit_current}
Xbias vbp 0 col col 0 {mirror}
Vhigh high 0 {{vdd}}
Xdut vdd 0 in vref1 vref2 vcml vbp 0 high 0 high 0 high high 0 high 0 0 out out_b {cell}
Rcn xdut.cn vref1 1g
{holds}
{cells}
.control
op
{op}
ac dec 40 10k 10g
let first = mag(v(xdut.po) - v(xdut.no))
let {a} = mag(v(xdut.{a_node}) - v(xdut.{b_node}))
let g1 = first[0]
let gtotal = {a}[0]
meas ac pole1 when first={{g1 / sqrt(2)}} fall=1
let tau1_ns = 1e9 / (2 * pi * pole1)
{ac}
print g1 gtotal tau1_ns
tran 0.05n 40n
let signal = (v(xdut.{a_node}) - v(xdut.{b_node})) - (v(xdut.{a_node})[0] - v(xdut.{b_node})[0])
if vecmax(signal) ge 0.008
  meas tran crossing when signal=0.008 cross=1
  let step_t8_ns = (crossing - 1.05e-9) * 1e9
else
  let step_t8_ns = 1000
end
meas tran at_ts find signal at={ts_at}n
let step_gain_ts = at_ts * 1000
print step_t8_ns step_gain_ts
.endc
.end
"""

TWO_STAGE_AC = """\
let xy = mag(v(xdut.x) - v(xdut.y))
let second = mag(v(xdut.p2) - v(xdut.n2))
let own = second / xy
let d1 = xy[0] / g1
let g2 = own[0]
let d2 = gtotal / second[0]
meas ac pole2 when own={g2 / sqrt(2)} fall=1
let tau2_ns = 1e9 / (2 * pi * pole2)
print d1 g2 d2 tau2_ns
"""

ONE_STAGE_AC = """\
let d1 = gtotal / g1
let g2 = 1
let d2 = 1
let tau2_ns = 0
print d1 g2 d2 tau2_ns
"""


def mosfets(spice: str, top: str) -> list[tuple[str, str, str]]:
    """(label, instance path under xdut, model) of every kit transistor that works in saturation."""
    subcircuits, current = {}, None
    for line in spice.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1]
            subcircuits[current] = []
        elif fields[0].lower() == ".ends":
            current = None
        elif current and fields[0][0] in "Xx":
            subcircuits[current].append(fields)
    found = []
    for fields in subcircuits[top]:
        instance, cell = fields[0], [field for field in fields if "=" not in field][-1]
        if not re.match(r"X(T\d_1$|\dpair|\ddiode|\dcross)", instance):
            continue
        if cell in subcircuits:
            for inner in subcircuits[cell]:
                if inner[1:5] == ["B"] * 4:
                    continue
                found.append((f"{instance[1:]}.{inner[0][1:]}", f"{instance}.{inner[0]}".lower(), inner[5]))
        else:
            found.append((instance[1:], instance.lower(), cell))
    return found


def device(path: str, model: str) -> str:
    return f"@m.xdut.{path}.m{model}"


def held_deck(attempt: Attempt, budget: str | None = "A", ibias: float | None = None,
              changes: dict | None = None) -> tuple[str, list[str]]:
    """The held comparison point of an attempt, with every saturated device's margin, and the names it prints."""
    cell = netlist(attempt, budget, ibias)
    context = render.comparator("offset", cell[0], block="two_stage", **(changes or attempt.changes))
    levels, timing = context["levels"], context["cycle"]
    stages = attempt.sizes.stages
    holds = ["Rlp xdut.lp vcml 1g", "Rln xdut.ln vcml 1g"]
    if stages == 2:
        holds += ["Rx xdut.x vref1 1g", "Ry xdut.y vref1 1g"]
    op, names = [], []
    for label, path, model in mosfets(cell[1], cell[0]):
        key = "margin_" + label.replace(".", "_").lower()
        op.append(f"let {key} = abs({device(path, model)}[vds]) - abs({device(path, model)}[vdsat])")
        op.append(f"print {key}")
        names.append(key)
    for stage in range(1, stages + 1):
        # the A side's fingers, gm and current a side
        fingers = (attempt.sizes.pair1 if stage == 1 else attempt.sizes.pair2)[2] // 2
        side = [device(f"x{stage}pair.xa{index + 1}", "sky130_fd_pr__pfet_01v8") for index in range(fingers)]
        op += [f"let gm{stage}_us = ({' + '.join(f'{finger}[gm]' for finger in side)}) * 1e6",
               f"let id{stage}_ua = ({' + '.join(f'abs({finger}[id])' for finger in side)}) * 1e6",
               f"print gm{stage}_us id{stage}_ua"]
        names += [f"gm{stage}_us", f"id{stage}_ua"]
    levels_printed = ["cn", "tail1", "po", "no", "lp"] + (["x", "tail2", "p2", "n2"] if stages == 2 else [])
    for node in levels_printed:
        op.append(f"let v_{node} = v(xdut.{node})")
        op.append(f"print v_{node}")
        names.append(f"v_{node}")
    op += ["let supply_ua = -i(vdd) * 1e6", "print supply_ua"]
    names += ["supply_ua", "g1", "gtotal", "tau1_ns", "d1", "g2", "d2", "tau2_ns", "step_t8_ns", "step_gain_ts"]
    text = HELD.format(vcml=levels["vcml"], vref1=levels["vref1"], step_low=levels["vref1"] - 0.001,
                       in_level=levels["in_level"], unit_current=levels["unit_current"], mirror=bias(attempt.sizes.tail_unit).name,
                       cell=cell[0], holds="\n".join(holds), cells=f"{bias(attempt.sizes.tail_unit).spice}\n{cell[1]}", op="\n".join(op),
                       a="total", a_node="lp", b_node="ln", ts_at=1.05 + timing["strobe_delay"],
                       ac=TWO_STAGE_AC if stages == 2 else ONE_STAGE_AC)
    return text, names


def cascade_at(gain: float, tau1: float, tau2: float, t: float) -> float:
    """Gain of two cascaded single poles at time t after a step; a zero time constant is no pole."""
    for value in (gain, tau1, tau2, t):
        if not math.isfinite(value):
            raise FigureError(f"cascade figure {value} is not a finite number")
    if tau1 < 0 or tau2 < 0:
        raise FigureError(f"time constants {tau1} and {tau2} must not be negative")
    slow, fast = max(tau1, tau2), min(tau1, tau2)
    if slow == 0:
        return gain
    if fast == 0:
        return gain * (1 - math.exp(-t / slow))
    if slow - fast < 1e-6 * slow:
        x = t / slow
        return gain * (1 - (1 + x) * math.exp(-x))
    return gain * (1 - (slow * math.exp(-t / slow) - fast * math.exp(-t / fast)) / (slow - fast))


def cascade_t8(gain: float, tau1: float, tau2: float, target: float = 8.0) -> float:
    """Time for the cascade to give target from a unit step, or infinity where its gain falls short."""
    cascade_at(gain, tau1, tau2, 0.0)
    if gain <= target:
        return math.inf
    low, high = 0.0, max(tau1, tau2)
    while cascade_at(gain, tau1, tau2, high) < target:
        high *= 2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if cascade_at(gain, tau1, tau2, middle) < target else (low, middle)
    return (low + high) / 2


LATCH_ONLY = """\
latch alone, its inputs from sources at VCML
Vdd vdd 0 {{vdd}}
.param split=0
Vp lp 0 {{{vcml} + split / 2}}
Vn ln 0 {{{vcml} - split / 2}}
Vlatch latch 0 pulse(0 {{vdd}} 10n 1n 1n 20n 40n)
Xlatch vdd 0 lp ln latch out out_b latch
Cout out 0 2f
Cout_b out_b 0 2f
{cells}
.control
set lo = -0.06
set hi = 0.06
repeat 12
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam split = $mid
  reset
  tran 0.05n 16n
  meas tran decision find v(out) at=15n
  let one = decision gt (v(vdd)[0] / 2)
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


def latch_deck(attempt: Attempt) -> str:
    """The attempt's latch alone, cut from its netlist, with LP and LN from sources."""
    _, spice = netlist(attempt, None)
    parts, top = spice.split(f".subckt {two_stage.NAME} ", 1)
    lines = [line for line in top.splitlines() if line.startswith(LATCH_DEVICES)]
    cells = parts + "\n.subckt latch VDD VSS LP LN LATCH OUT OUT_B\n" + "\n".join(lines) + "\n.ends\n"
    vcml = render.comparator("offset", block="two_stage", **attempt.changes)["levels"]["vcml"]
    return LATCH_ONLY.format(vcml=vcml, cells=cells)


# S5 and S6 alone, each opening onto C3 and the latch input, for the injection mismatch
INJECTION = """\
S5 and S6 opening onto the latch inputs
Vdd vdd 0 {{vdd}}
Vcml vcml 0 {{{vcml}}}
Vaz az 0 pwl(0 {{vdd}} 5n {{vdd}} 6n 0)
Vaz_b az_b 0 pwl(0 0 5n 0 6n {{vdd}})
Xs5 vcml lp az_b az vdd {cell}
Xs6 vcml ln az_b az vdd {cell}
Clp lp 0 {load}f
Cln ln 0 {load}f
{spice}
.control
tran 0.02n 20n
let split = v(lp) - v(ln)
meas tran before find split at=4.9n
meas tran after find split at=19n
let injection_mv = (after - before) * 1000
print injection_mv
.endc
.end
"""


def injection_deck(attempt: Attempt, load_ff: float) -> str:
    reset = switch.build(attempt.sizes.switch_p, True, "p")
    vcml = render.comparator("offset", block="two_stage", **attempt.changes)["levels"]["vcml"]
    return INJECTION.format(vcml=vcml, cell=reset.name, load=f"{load_ff:.2f}", spice=reset.spice)


def spread(values: list[float]) -> dict:
    return {"mean": statistics.mean(values), "sigma": statistics.stdev(values),
            "worst": max(values, key=abs), "count": len(values)}


def bench_figures(attempt: Attempt, budget: str | None, samples: int, workers: int,
                  cell: tuple[str, str] | None = None) -> dict:
    """decision, supply and offset of an attempt at the three corners; cell replaces its schematic."""
    cell = cell or netlist(attempt, budget)
    jobs = [(corner, "decision", None) for corner in CORNERS] + [(corner, "supply", None) for corner in CORNERS]
    jobs += [(corner, "offset", seed) for corner in CORNERS for seed in range(1, samples + 1)]
    names = {"decision": ["t8_ns", "tdec_ns", "gain_ts"], "supply": ["iavg_ua"], "offset": ["offset_mv"]}

    def one(job):
        corner, bench, seed = job
        output = simulate(deck(bench, cell, attempt.changes, attempt.sizes.tail_unit), corner, seed)
        values = parse(output, names[bench])
        if bench == "decision":
            values["delays"] = printed(output, "delay_ns")
        return values

    with ThreadPoolExecutor(workers) as pool:
        values = list(pool.map(one, jobs))
    found = {corner[0]: {} for corner in CORNERS}
    for (corner, bench, seed), value in zip(jobs, values):
        if bench == "offset":
            found[corner[0]].setdefault("offsets", []).append(value["offset_mv"])
        else:
            found[corner[0]].update(value)
    for corner in found.values():
        if samples > 1:
            corner["offset"] = spread(corner["offsets"])
    return found


def printed(output: str, name: str) -> list[float]:
    """Every value printed under a name, in the order printed."""
    values = []
    for line in output.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise FigureError(f"{name} is printed as '{match.group(2)}', not a number") from None
    return values


def delay_at_ts(delays: list[float], t8: float) -> float:
    """Strobe to OUT at ts, from the delay_ns values the decision bench printed, or infinity where OUT stayed low.

    The bench strobes at t8 and then at ts, skipping t8 when the latch input never reached 8 mV, and
    prints delay_ns only after a strobe that OUT rose from. With one value and two strobes it cannot
    be told which strobe the value belongs to, so that case is refused.
    """
    strobes = 2 if t8 < NEVER else 1
    if not delays:
        return math.inf
    if len(delays) == strobes:
        return delays[-1]
    if len(delays) > strobes:
        raise FigureError(f"{len(delays)} delay_ns printed for {strobes} strobes")
    raise FigureError(f"one delay_ns printed for the strobes at t8 = {t8} ns and at ts: OUT rose after only "
                      "one of them, and which one is not in the output")


def held_figures(attempt: Attempt, conditions: list[tuple], workers: int, budget: str | None = "A",
                 ibias: float | None = None) -> dict:
    text, names = held_deck(attempt, budget, ibias)
    with ThreadPoolExecutor(workers) as pool:
        values = list(pool.map(lambda condition: run(text, condition, names), conditions))
    found = {}
    for condition, value in zip(conditions, values):
        value["cascade_t8_ns"] = cascade_t8(value["gtotal"], value["tau1_ns"], value["tau2_ns"])
        found[condition[0]] = value
    return found


def latch_figures(attempt: Attempt, samples: int, workers: int) -> dict:
    text = latch_deck(attempt)
    jobs = [(corner, seed) for corner in CORNERS for seed in range(1, samples + 1)]
    with ThreadPoolExecutor(workers) as pool:
        values = list(pool.map(lambda job: run(text, job[0], ["latch_mv"], job[1])["latch_mv"], jobs))
    found = {}
    for (corner, seed), value in zip(jobs, values):
        found.setdefault(corner[0], []).append(value)
    return found


# storage phase: S0, S1 and S3 to S6 closed, tails on, LATCH low
STORAGE = """\
two-stage storage point
Vdd vdd 0 {{vdd}}
Vcml vcml 0 {{{vcml}}}
Vref1 vref1 0 {vref1}
Vref2 vref2 0 {vref1}
Vin in 0 {in_level}
Vcol col 0 {{vdd}}
Iref vbp 0 {unit_current}
Xbias vbp 0 col col 0 {mirror}
Vhigh high 0 {{vdd}}
Xdut vdd 0 in vref1 vref2 vcml vbp high 0 high 0 high 0 0 high high 0 0 out out_b {cell}
{cells}
.control
op
let stored1_mv = (v(xdut.po) - v(xdut.no)) * 1000
let stored2_mv = (v(xdut.p2) - v(xdut.n2)) * 1000
print stored1_mv stored2_mv
.endc
.end
"""

# each stage's differential output against its input, the other input held
LINEAR = """\
.control
dc vsweep {low} {high} 0.5m
let out = v(xdut.{plus}) - v(xdut.{minus})
let slope = abs(deriv(out))
let inside = abs(out) * (slope ge (vecmax(slope) / 2))
let range_mv = vecmax(inside) * 1000
print range_mv
.endc
.end
"""

# each switch closed across a 10 mV split about its level
SWITCHES = """\
switch on-resistance
Vhigh high 0 {{vdd}}
Vdd vdd 0 {{vdd}}
Vn_in n_in 0 {{{vref1} + 0.005}}
Vn_hold n_hold 0 {{{vref1} - 0.005}}
Xclamp n_in n_hold high 0 0 {clamp}
Vs_in s_in 0 {{{vref1} + 0.005}}
Vs_hold s_hold 0 {{{vref1} - 0.005}}
Xselect s_in s_hold high 0 {select}
Vp_in p_in 0 {{{vcml} + 0.005}}
Vp_hold p_hold 0 {{{vcml} - 0.005}}
Xreset p_in p_hold 0 high vdd {reset}
Vt_in t_in 0 {{vdd - 0.495}}
Vt_hold t_hold 0 {{vdd - 0.505}}
Xgate t_in t_hold 0 vdd {gate}
{cells}
.control
op
let s0_kohm = 0.01 / abs(i(vn_hold)) / 1000
let s1_kohm = 0.01 / abs(i(vs_hold)) / 1000
let s5_kohm = 0.01 / abs(i(vp_hold)) / 1000
let gate_kohm = 0.01 / abs(i(vt_hold)) / 1000
print s0_kohm s1_kohm s5_kohm gate_kohm
.endc
.end
"""


def level_context(attempt: Attempt) -> dict:
    context = render.comparator("offset", block="two_stage", **attempt.changes)
    return context["levels"] | {"cycle": context["cycle"], "mirror": bias(attempt.sizes.tail_unit).name}


def storage_deck(attempt: Attempt) -> str:
    levels = level_context(attempt)
    cell = netlist(attempt)
    return STORAGE.format(vcml=levels["vcml"], vref1=levels["vref1"], in_level=levels["in_level"],
                          unit_current=levels["unit_current"], mirror=levels["mirror"], cell=cell[0],
                          cells=f"{bias(attempt.sizes.tail_unit).spice}\n{cell[1]}")


def linear_decks(attempt: Attempt) -> dict[str, str]:
    """DC sweeps of each stage's input on the held point, A2's through a source on X."""
    text, _ = held_deck(attempt)
    body = text.split("\n.control", 1)[0]
    vref1 = level_context(attempt)["vref1"]
    first = body.replace("Vref2 vref2 0 dc", "Vsweep vref2 0 dc", 1)
    second = body.replace("Rx xdut.x vref1 1g", f"Vsweep sweep 0 {vref1}\nRx xdut.x sweep 1m", 1)
    return {"A1": first + "\n" + LINEAR.format(low=vref1 - 0.15, high=vref1 + 0.15, plus="po", minus="no"),
            "A2": second + "\n" + LINEAR.format(low=vref1 - 0.15, high=vref1 + 0.15, plus="p2", minus="n2")}


def switches_deck(attempt: Attempt) -> str:
    levels = level_context(attempt)
    sizes = attempt.sizes
    parts = {"clamp": switch.build(sizes.switch_n, True, "n"), "select": switch.build(sizes.switch_n, False, "n"),
             "reset": switch.build(sizes.switch_p, True, "p"), "gate": switch.build(sizes.bias_gate, False, "p")}
    return SWITCHES.format(vref1=levels["vref1"], vcml=levels["vcml"],
                           cells="\n".join(part.spice for part in parts.values()),
                           **{key: part.name for key, part in parts.items()})


def fmt(value: float, digits: int = 2) -> str:
    return "never" if math.isinf(value) else f"{value:.{digits}f}"


def attempts_table(figures: dict) -> list[str]:
    """One row per attempt and corner: the budget deck's figures, the device-only ones in brackets."""
    rows = []
    for number, found in figures.items():
        budget, devices = found["budget"], found["devices"]
        for corner in CORNERS:
            name = corner[0]
            here, bare = budget[name], devices[name]
            offset = here.get("offset")
            bare_offset = bare.get("offset")
            rows.append([
                str(number), name,
                f"{fmt(here['tdec_ns'])} ({fmt(bare['tdec_ns'])})",
                f"{fmt(here['t8_ns'])} ({fmt(bare['t8_ns'])})",
                f"{here['gain_ts']:.1f} ({bare['gain_ts']:.1f})",
                f"{here['iavg_ua']:.2f} ({bare['iavg_ua']:.2f})",
                f"{offset['sigma']:.2f}" + (f" ({bare_offset['sigma']:.2f})" if bare_offset else ""),
                f"{abs(offset['worst']):.2f}" + (f" ({abs(bare_offset['worst']):.2f})" if bare_offset else ""),
                f"{offset['mean']:.2f}",
            ])
    return table_rst(["attempt", "corner", "tdec_ns", "t8 (ns)", "gain at ts", "iavg_ua", "offset sigma (mV)",
                      "worst sample (mV)", "mean (mV)"], rows)


def report(workers: int, samples: int = SAMPLES, attempts: list[int] | None = None) -> str:
    chosen = ATTEMPTS[CHOSEN]
    numbers = attempts or list(ATTEMPTS)
    lines = [f"Made by ``{COMMAND}``. Figures on the budget deck, device-only ones in brackets; offsets over "
             f"{samples} samples (seeds 1 to {samples}).", ""]

    # attempts
    figures = {}
    for number in numbers:
        attempt = ATTEMPTS[number]
        figures[number] = {"budget": bench_figures(attempt, "A", samples, workers),
                           "devices": bench_figures(attempt, None, samples if number == CHOSEN else 0, workers)}
    lines += attempts_table(figures) + [""]
    lines += ["Area estimate from the one-stage floorplan's rules, and the least area with every row narrowed "
              "to the widest latch row (um2):", ""]
    area_rows = []
    for number in numbers:
        attempt = ATTEMPTS[number]
        sizes, values = attempt.sizes, (attempt.ibias, attempt.cos)
        units = (two_stage.split(attempt.ibias, sizes.ratio2) if sizes.stages == 2
                 else round(attempt.ibias / two_stage.UNIT_CURRENT))
        width, height, least = two_stage_area.least(sizes, *values)
        area_rows.append([str(number), attempt.title, str(units),
                          f"{two_stage_area.total(two_stage_area.estimate(sizes, *values)):.0f}",
                          f"{least:.0f} ({width:.2f} x {height:.2f})"])
    lines += table_rst(["attempt", "what changed", "tails (units)", "area", "least area"], area_rows)
    rows = two_stage_area.estimate(chosen.sizes, chosen.ibias, chosen.cos)
    lines += ["", f"Rows of attempt {CHOSEN}, bottom to top, each at the widest row's width:", ""]
    lines += table_rst(["row", "content", "own width (um)", "height (um)", "area (um2)"],
                       [[row.name, row.content, f"{row.width_um:.2f}", f"{row.height_um:.3f}", f"{row.area_um2:.1f}"]
                        for row in rows])
    lines += [""]

    # operating point and margins of the chosen attempt
    held = held_figures(chosen, CONDITIONS, workers)
    margins = sorted({key for values in held.values() for key in values if key.startswith("margin_")})
    lines += [f"Saturation margin, the magnitude of VDS less that of VDSAT (mV), of attempt {CHOSEN} at the held comparison point:", ""]
    lines += table_rst(["device", *held], [[key[len("margin_"):], *(f"{values[key] * 1000:.0f}" for values in held.values())]
                                           for key in margins])
    lines += ["", "Levels (V), tail currents and gm a side:", ""]
    lines += table_rst(["condition", "TAIL1", "PO", "TAIL2", "P2", "LP", "A1 (uA, uS)", "A2 (uA, uS)"],
                       [[name, f"{v['v_tail1']:.3f}", f"{v['v_po']:.3f}", f"{v['v_tail2']:.3f}", f"{v['v_p2']:.3f}",
                         f"{v['v_lp']:.3f}", f"{v['id1_ua']:.2f}, {v['gm1_us']:.1f}",
                         f"{v['id2_ua']:.2f}, {v['gm2_us']:.1f}"] for name, v in held.items()])

    # gain, dividers, time constants and the cascade
    ts = level_context(chosen)["cycle"]["strobe_delay"]
    lines += ["", f"Small signal at the held point: gains, dividers, each stage's time constant, the cascade's "
              f"t8 and its gain at ts = {ts} ns, against a 1 mV step on the same point:", ""]
    lines += table_rst(["condition", "G1", "d1", "G2", "d2", "tau1 (ns)", "tau2 (ns)", "cascade t8 (ns)",
                        "step t8 (ns)", "cascade gain at ts", "step gain at ts"],
                       [[name, f"{v['g1']:.2f}", f"{v['d1']:.3f}", f"{v['g2']:.2f}", f"{v['d2']:.3f}",
                         f"{v['tau1_ns']:.2f}", f"{v['tau2_ns']:.2f}", fmt(v["cascade_t8_ns"]), f"{v['step_t8_ns']:.2f}",
                         f"{cascade_at(v['gtotal'], v['tau1_ns'], v['tau2_ns'], ts):.1f}", f"{v['step_gain_ts']:.1f}"]
                        for name, v in held.items()])

    # storage time constants against the gaps
    timing = level_context(chosen)["cycle"]
    c1 = c3 = chosen.cos
    rows = []
    for name, v in held.items():
        storage1 = v["tau1_ns"] + v["g1"] * c1 * v["d1"] / v["gm1_us"]
        storage2 = v["tau2_ns"] + v["g2"] * c3 * v["d2"] / v["gm2_us"]
        rows.append([name, f"{storage1:.2f}", f"{(timing['az1_low'] - timing['clamp_low']) / storage1:.1f}",
                     f"{storage2:.2f}", f"{(timing['az2_low'] - timing['az1_low']) / storage2:.1f}"])
    lines += ["", f"Storage time constants, G (C + C_node) / gm, against CLAMP to AZ1 "
              f"({timing['az1_low'] - timing['clamp_low']} ns) and AZ1 to AZ2 ({timing['az2_low'] - timing['az1_low']} ns):", ""]
    lines += table_rst(["condition", "A1 (ns)", "CLAMP to AZ1 in tau", "A2 (ns)", "AZ1 to AZ2 in tau"], rows)

    # switches
    with ThreadPoolExecutor(workers) as pool:
        switched = dict(zip([c[0] for c in CONDITIONS], pool.map(
            lambda condition: run(switches_deck(chosen), condition, ["s0_kohm", "s1_kohm", "s5_kohm", "gate_kohm"]),
            CONDITIONS)))
    lines += ["", "Switch on-resistance at its level (kOhm), and its time constant (ns) with C0, C1 + CX or "
              "C3 + CL:", ""]
    lines += table_rst(["condition", "S0, S3, S4 at VREF1", "S1, S2 at VREF1", "S5, S6 at VCML", "tail gate",
                        "S0 tau", "S3 tau", "S5 tau"],
                       [[name, f"{v['s0_kohm']:.2f}", f"{v['s1_kohm']:.2f}", f"{v['s5_kohm']:.2f}",
                         f"{v['gate_kohm']:.2f}", f"{v['s0_kohm'] * two_stage.COUPLING * 1e-3:.2f}",
                         f"{v['s0_kohm'] * c1 / held[name]['d1'] * 1e-3:.2f}",
                         f"{v['s5_kohm'] * c3 / held[name]['d2'] * 1e-3:.2f}"] for name, v in switched.items()])

    # stored offsets against each stage's linear range
    decks = linear_decks(chosen)
    with ThreadPoolExecutor(workers) as pool:
        stored = list(pool.map(lambda job: run(storage_deck(chosen), job[0], ["stored1_mv", "stored2_mv"], job[1]),
                               [(corner, seed) for corner in CORNERS for seed in range(1, samples + 1)]))
        ranges = list(pool.map(lambda job: run(decks[job[1]], job[0], ["range_mv"])["range_mv"],
                               [(corner, stage) for corner in CORNERS for stage in ("A1", "A2")]))
    rows = []
    for index, corner in enumerate(CORNERS):
        part = stored[index * samples:(index + 1) * samples]
        first = statistics.stdev([value["stored1_mv"] for value in part])
        second = statistics.stdev([value["stored2_mv"] for value in part])
        rows.append([corner[0], f"{3 * first:.0f}", f"{ranges[2 * index]:.0f}", f"{3 * second:.0f}",
                     f"{ranges[2 * index + 1]:.0f}"])
    lines += ["", f"Stored output offsets at 3 sigma over {samples} samples against each stage's linear range "
              "(the output where the slope falls to half its peak), in mV:", ""]
    lines += table_rst(["corner", "A1 stored", "A1 range", "A2 stored", "A2 range"], rows)

    # the cascaded equation 4.12
    latch = latch_figures(chosen, samples, workers)
    with ThreadPoolExecutor(workers) as pool:
        injected = list(pool.map(
            lambda job: run(injection_deck(chosen, c3 / held[job[0][0]]["d2"]), job[0], ["injection_mv"], job[1])["injection_mv"],
            [(corner, seed) for corner in CORNERS for seed in range(1, samples + 1)]))
    rows = []
    for index, corner in enumerate(CORNERS):
        name = corner[0]
        gain = figures[CHOSEN]["budget"][name]["gain_ts"]
        latch_sigma = statistics.stdev(latch[name])
        injection_sigma = statistics.stdev(injected[index * samples:(index + 1) * samples])
        total = math.hypot(latch_sigma / gain, injection_sigma / gain)
        measured = figures[CHOSEN]["budget"][name]["offset"]["sigma"]
        rest = math.sqrt(max(measured ** 2 - total ** 2, 0))
        rows.append([name, f"{latch_sigma:.2f}", f"{gain:.1f}", f"{latch_sigma / gain:.3f}",
                     f"{injection_sigma:.3f}", f"{injection_sigma / gain:.3f}", f"{total:.3f}", f"{measured:.3f}",
                     f"{rest:.3f}"])
    lines += ["", f"Terms of the cascaded equation 4.12 (mV, sigma over {samples} samples, referred to CN by the "
              "gain at ts):", ""]
    lines += table_rst(["corner", "latch alone", "gain at ts", "latch term", "S5, S6 step", "S5, S6 term",
                        "sum of the two", "offset bench", "the rest"], rows)

    # halved tails
    slow = CORNERS[1]
    # half of each stage's units, rounded down
    halved = math.floor(chosen.ibias / 2 / two_stage.UNIT_CURRENT) * two_stage.UNIT_CURRENT
    half = held_figures(chosen, [slow], workers, ibias=halved)[slow[0]]
    here = figures[CHOSEN]["budget"][slow[0]]
    delay = here["tdec_ns"] - max(here["t8_ns"], ts)
    expected = max(half["cascade_t8_ns"], ts) + delay
    lines += ["", f"With {halved:g} uA of tail, {two_stage.split(halved, chosen.sizes.ratio2)} units in place of "
              f"{two_stage.split(chosen.ibias, chosen.sizes.ratio2)}, the cascade form at {slow[0]} gives t8 {fmt(half['cascade_t8_ns'])} ns "
              f"(gain {half['gtotal']:.1f}, tau {half['tau1_ns']:.2f} and {half['tau2_ns']:.2f} ns), so decision "
              f"time about {fmt(expected)} ns with the latch's {delay:.2f} ns, against 10 ns."]
    return "\n".join(lines) + "\n"


def skew_check(workers: int) -> str:
    """Nominal trip point of the chosen attempt with the budget's extra 0.1 fF on either side, and with no wiring."""
    chosen = ATTEMPTS[CHOSEN]
    variants = {"side A": "A", "side B": "B", "no wiring": None}
    jobs = [(label, corner) for label in variants for corner in CORNERS]
    with ThreadPoolExecutor(workers) as pool:
        values = list(pool.map(lambda job: run(deck("offset", netlist(chosen, variants[job[0]]), chosen.changes, chosen.sizes.tail_unit),
                                               job[1], ["offset_mv"])["offset_mv"], jobs))
    found = {}
    for (label, corner), value in zip(jobs, values):
        found.setdefault(label, {})[corner[0]] = value
    lines = [f"Made by ``{COMMAND} --skew-check``. Nominal trip point (mV) of attempt {CHOSEN}:", ""]
    lines += table_rst(["wiring", *(corner[0] for corner in CORNERS)],
                       [[label, *(f"{values[corner[0]]:.3f}" for corner in CORNERS)] for label, values in found.items()])
    return "\n".join(lines) + "\n"


def read_extracted(path: Path) -> tuple[str, str]:
    """(name, netlist) of an extracted two-stage block; it must carry wiring and the block's pins."""
    if not path.is_file():
        raise FigureError(f"no extracted netlist at {path}")
    text = path.read_text()
    header = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text)
    if not header:
        raise FigureError(f"{path} holds no subcircuit")
    if header.group(2).split() != two_stage.PORTS.split():
        raise FigureError(f"{path}: the subcircuit's pins are not the two-stage block's ({two_stage.PORTS})")
    if not re.search(r"(?m)^C\S*\s", text):
        raise FigureError(f"{path} has no wiring capacitors, so it is no extracted netlist")
    return header.group(1), text


def made_by(path: Path, option: str = "") -> str:
    """The command that reads path, with no folder of this machine in it."""
    if path.resolve() == EXTRACTED.resolve():
        return f"``{COMMAND} --extracted{option}``, reading {EXTRACTED}"
    try:
        shown = path.resolve().relative_to(Path.cwd().resolve())
    except ValueError:
        return f"``{COMMAND} --extracted PATH{option}``, PATH being a netlist named {path.name} outside the project"
    return f"``{COMMAND} --extracted {shown}{option}``"


def extracted(path: Path, workers: int, samples: int = SAMPLES, floorplan: int = two_stage_layout.ATTEMPT,
              budget: bool = True) -> str:
    """The chosen attempt's decision, supply and offset on an extracted netlist, beside the budget deck,
    both at the sizes that the floorplan attempt draws."""
    chosen = dataclasses.replace(ATTEMPTS[CHOSEN], sizes=two_stage_layout.ATTEMPT_SIZES[floorplan])
    cell = read_extracted(path)
    figures = {"extracted": bench_figures(chosen, None, samples, workers, cell)}
    if budget:
        figures["budget deck"] = bench_figures(chosen, "A", samples, workers)
    changed = [f"{field.name} {getattr(chosen.sizes, field.name)}" for field in dataclasses.fields(two_stage.Sizes)
               if getattr(chosen.sizes, field.name) != getattr(ATTEMPTS[CHOSEN].sizes, field.name)]
    sizes = f" with {', '.join(changed)}, as the floorplan draws it," if changed else ""
    option = f" --floorplan {floorplan}" if floorplan != two_stage_layout.ATTEMPT else ""
    option += "" if budget else " --no-budget-deck"
    beside = "on that netlist and on the budget deck" if budget else "on that netlist"
    lines = [f"Made by {made_by(path, option)} on floorplan attempt {floorplan} (``vitos block "
             f"{two_stage_layout.TOP} --attempt {floorplan}``, then ``make two-stage-extract``). Design attempt "
             f"{CHOSEN}{sizes} {beside}; offsets over {samples} samples (seeds 1 to "
             f"{samples}).", ""]
    rows = []
    for label, found in figures.items():
        for corner in CORNERS:
            here = found[corner[0]]
            offset = here["offset"]
            rows.append([label, corner[0], fmt(here["tdec_ns"]), fmt(here["t8_ns"]),
                         fmt(delay_at_ts(here["delays"], here["t8_ns"])), f"{here['gain_ts']:.1f}",
                         f"{here['iavg_ua']:.2f}", f"{offset['sigma']:.2f}", f"{abs(offset['worst']):.2f}",
                         f"{offset['mean']:.2f}"])
    lines += table_rst(["netlist", "corner", "tdec_ns", "t8 (ns)", "strobe to output (ns)", "gain at ts", "iavg_ua",
                        "offset sigma (mV)", "worst sample (mV)", "mean (mV)"], rows)
    return "\n".join(lines) + "\n"


def other_rows(workers: int) -> str:
    """function and recovery of the chosen attempt on the budget deck at the three corners."""
    chosen = ATTEMPTS[CHOSEN]
    cell = netlist(chosen)
    names = {"function": ["errors", "cycles"], "recovery": ["reference_mv", "saturated_mv", "shift_mv"]}
    jobs = [(bench, corner) for bench in names for corner in CORNERS]
    with ThreadPoolExecutor(workers) as pool:
        values = list(pool.map(lambda job: run(deck(job[0], cell, chosen.changes, chosen.sizes.tail_unit), job[1], names[job[0]]), jobs))
    found = {corner[0]: {} for corner in CORNERS}
    for (bench, corner), value in zip(jobs, values):
        found[corner[0]].update(value)
    lines = [f"Made by ``{COMMAND} --other-rows``. Attempt {CHOSEN} on the budget deck:", ""]
    kick = run(vbp_deck(chosen), CORNERS[0], ["vbp_idle_mv", "vbp_drop_mv", "tail_on_ua"])
    lines += table_rst(["corner", "wrong decisions", "cycles", "trip point (mV)", "after saturation (mV)",
                        "shift_mv"],
                       [[name, f"{v['errors']:.0f}", f"{v['cycles']:.0f}", f"{v['reference_mv']:.3f}",
                         f"{v['saturated_mv']:.3f}", f"{v['shift_mv']:.3f}"] for name, v in found.items()])
    lines += ["", f"At {CORNERS[0][0]}, VBP sits at {kick['vbp_idle_mv']:.1f} mV before the tails turn on and falls by "
              f"{kick['vbp_drop_mv']:.1f} mV, and VDD draws {kick['tail_on_ua']:.2f} uA averaged from 6 to 36 ns "
              f"after BIAS_EN rises, in the supply deck's measured cycle."]
    return "\n".join(lines) + "\n"


def vbp_deck(attempt: Attempt) -> str:
    """The supply deck with VBP and the VDD current read around the measured cycle's turn-on."""
    text = deck("supply", netlist(attempt), attempt.changes, attempt.sizes.tail_unit)
    context = render.comparator("supply", block="two_stage", **attempt.changes)
    on = context["measured"] + context["cycle"]["bias_on"]
    control = "\n".join([
        ".control",
        "alterparam thr = -0.02",
        "alterparam prior = 0.04",
        "reset",
        f"tran {render.STEP} {on + 60}n",
        f"meas tran idle find v(vbp) at={on - 1}n",
        f"meas tran least min v(vbp) from={on}n to={on + 40}n",
        f"meas tran drawn avg i(vdd) from={on + 6}n to={on + 36}n",
        "let vbp_idle_mv = idle * 1000",
        "let vbp_drop_mv = (idle - least) * 1000",
        "let tail_on_ua = -drawn * 1e6",
        "print vbp_idle_mv vbp_drop_mv tail_on_ua",
        ".endc",
        ".end",
        ""])
    return text[:text.index(".control")] + control


def latch_check(workers: int, samples: int = SAMPLES) -> str:
    """The latch alone at tt: the one-stage latch's sizes and the chosen ones, at two levels of VCML."""
    chosen = ATTEMPTS[CHOSEN]
    one_stage = dataclasses.replace(chosen.sizes, latch_pair=(1.0, 1.0, 4))
    variants = [(label, dataclasses.replace(chosen, sizes=sizes, changes={"levels": {"vcml": level}}))
                for label, sizes in (("one-stage sizes", one_stage), (f"attempt {CHOSEN}", chosen.sizes))
                for level in ("vdd - 0.4", "vdd - 0.6")]
    jobs = [(label, attempt, seed) for label, attempt in variants for seed in range(1, samples + 1)]
    with ThreadPoolExecutor(workers) as pool:
        values = list(pool.map(lambda job: run(latch_deck(job[1]), CORNERS[0], ["latch_mv"], job[2])["latch_mv"],
                               jobs))
    rows = []
    for index, (label, attempt) in enumerate(variants):
        part = values[index * samples:(index + 1) * samples]
        rows.append([label, attempt.changes["levels"]["vcml"], f"{statistics.stdev(part):.2f}",
                     f"{statistics.mean(part):.2f}"])
    lines = [f"Made by ``{COMMAND} --latch-check``. The latch alone at {CORNERS[0][0]}, LP and LN from "
             f"sources, over {samples} samples:", ""]
    lines += table_rst(["latch", "VCML", "sigma (mV)", "mean (mV)"], rows)

    # the chosen point with the one-stage latch pair, on the budget deck
    smaller = dataclasses.replace(chosen, sizes=one_stage)
    found = bench_figures(smaller, "A", samples, workers)
    lines += ["", f"Attempt {CHOSEN} with the one-stage latch pair (2 um2 a side) on the budget deck:", ""]
    lines += table_rst(["corner", "tdec_ns", "t8 (ns)", "gain at ts", "iavg_ua", "offset sigma (mV)",
                        "worst sample (mV)"],
                       [[name, fmt(v["tdec_ns"]), fmt(v["t8_ns"]), f"{v['gain_ts']:.1f}", f"{v['iavg_ua']:.2f}",
                         f"{v['offset']['sigma']:.2f}", f"{abs(v['offset']['worst']):.2f}"] for name, v in found.items()])
    return "\n".join(lines) + "\n"


LIMITS = Path("signoff/oos_comparator.limits.toml")


def area_limit(path: Path = LIMITS) -> float:
    """The specification's area row, in um2."""
    try:
        rows = tomllib.loads(path.read_text())["spec"]
        return float(next(row["max"] for row in rows if row["name"] == "area"))
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError) as error:
        raise FigureError(f"no area row in {path}: {error!r}") from None


def density(workers: int, folder: Path = Path("build/study/density")) -> str:
    """Diffusion of each two-stage attempt's drawn A1, A2 and latch, and the box it needs at the one-stage block's density."""
    from ..blocks import latch, oos_comparator, preamp
    from ..cells.common import write_cell

    limit = area_limit()

    one_stage = write_cell(oos_comparator.build(), folder / "one_stage")
    reference = two_stage_area.footprint(one_stage / f"{oos_comparator.NAME}.gds")
    jobs = []
    for number, attempt in ATTEMPTS.items():
        if attempt.sizes.stages != 2:
            continue
        place = folder / f"attempt{number}"
        jobs += [(number, "A1", preamp.build(attempt.ibias, attempt.sizes, 1), place),
                 (number, "A2", preamp.build(attempt.ibias, attempt.sizes, 2), place),
                 (number, "latch", latch.build(attempt.sizes), place)]

    def one(job):
        number, part, out, place = job
        cell = write_cell(out, place)
        return two_stage_area.footprint(cell / f"{out.name}.gds")

    with ThreadPoolExecutor(workers) as pool:
        measured = list(pool.map(one, jobs))
    found = {}
    for (number, part, _, _), value in zip(jobs, measured):
        found.setdefault(number, {})[part] = value

    box, drawn = reference
    lines = [f"Made by ``{COMMAND} --density``. Drawn diffusion and cell box of each part (um2), and the "
             f"box that the parts' diffusion needs at the one-stage block's {box / drawn:.2f} um2 of box per um2 "
             f"of diffusion ({box:.1f} um2 holding {drawn:.1f} um2). Switches S0 to S4 and the equalizers "
             "are left out.", ""]
    rows = []
    for number, parts in found.items():
        diffusion = sum(value[1] for value in parts.values())
        rows.append([str(number), *(f"{parts[part][1]:.1f} ({parts[part][0]:.1f})" for part in ("A1", "A2", "latch")),
                     f"{diffusion:.1f}", f"{two_stage_area.at_density(diffusion, reference):.0f}",
                     f"{limit / diffusion:.2f}"])
    lines += table_rst(["attempt", "A1", "A2", "latch", "diffusion", "box at that density",
                        f"box per diffusion for {limit:g} um2"], rows)
    return "\n".join(lines) + "\n"
