"""Design study of the comparator: operating points, gain and switches at the corners and crossings."""

import argparse
import math
import os
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..blocks import oos_comparator, two_stage, two_stage_layout
from ..cells import cappair, mirror, switch
from ..cells.common import CellError
from . import cycle, render, two_stage_study
from .figures import FigureError
from .runner import CONDITIONS, run, table_rst

COMMAND = "python3 -m vitos.bench.study"
SAMPLES = 40

# the comparison phase: S0, S3 and S4 open, S2 closed, LATCH low; CN, X and Y are held at
# their stored levels through resistors whose corner lies far below the band
COMPARISON = """\
comparison operating point
Vdd vdd 0 {{vdd}}
Vcml vcml 0 {{{vcml}}}
Vref1 vref1 0 {vref1}
Vref2 vref2 0 {vref1} ac 1
Vin in 0 {in_level}
Vcol col 0 {{vdd}}
Iref vbp 0 {unit_current}
Xbias vbp 0 col col 0 {mirror}
Vclamp clamp 0 0
Vclamp_b clamp_b 0 {{vdd}}
Vaz az 0 0
Vaz_b az_b 0 {{vdd}}
Vsel selref 0 {{vdd}}
Vsel_b selref_b 0 0
Vlatch latch 0 0
Xdut vdd 0 in vref1 vref2 vcml vbp clamp clamp_b az az_b selref selref_b latch out out_b oos_comparator
Rcn xdut.cn vref1 1g
Rx xdut.x vcml 1g
Ry xdut.y vcml 1g
.control
op
let cn = v(xdut.cn)
let ref = v(xdut.ref)
let tail = v(xdut.tail)
let po = v(xdut.po)
let no = v(xdut.no)
let x = v(xdut.x)
let tail_ua = -i(vdd) * 1e6
let gm1_us = ({gm}) * 1e6
let id1_ua = ({id}) * 1e6
print cn
print ref
print tail
print po
print no
print x
print tail_ua
print gm1_us
print id1_ua
ac dec 40 100k 10g
let xy = mag(v(xdut.x) - v(xdut.y))
let pn = mag(v(xdut.po) - v(xdut.no))
let h0 = xy[0]
let g0 = pn[0]
meas ac corner when xy={{h0 / sqrt(2)}} fall=1
let tau_ns = 1e9 / (2 * pi * corner)
print h0
print g0
print tau_ns
dc vref2 {low} {high} 1m
let swing = v(xdut.po) - v(xdut.no)
let most_mv = vecmax(swing) * 1000
let least_mv = vecmin(swing) * 1000
print most_mv
print least_mv
.endc
.end
"""

# storage: S0, S1, S3 and S4 closed; PO - NO holds G times the input offset
STORAGE = """\
storage operating point
Vdd vdd 0 {{vdd}}
Vcml vcml 0 {{{vcml}}}
Vref1 vref1 0 {vref1}
Vref2 vref2 0 {vref1}
Vin in 0 {in_level}
Vcol col 0 {{vdd}}
Iref vbp 0 {unit_current}
Xbias vbp 0 col col 0 {mirror}
Vclamp clamp 0 {{vdd}}
Vclamp_b clamp_b 0 0
Vaz az 0 {{vdd}}
Vaz_b az_b 0 0
Vsel selref 0 0
Vsel_b selref_b 0 {{vdd}}
Vlatch latch 0 0
Xdut vdd 0 in vref1 vref2 vcml vbp clamp clamp_b az az_b selref selref_b latch out out_b oos_comparator
.control
op
let stored_mv = (v(xdut.po) - v(xdut.no)) * 1000
print stored_mv
.endc
.end
"""

# each switch closed across a 10 mV split about the level where the comparator uses it
SWITCHES = """\
switch on-resistance
Vhigh high 0 {{vdd}}
Vlow low 0 0
Vn_in n_in 0 {{{vref1} + 0.005}}
Vn_hold n_hold 0 {{{vref1} - 0.005}}
Xclamp n_in n_hold high low 0 {clamp}
Vs_in s_in 0 {{{vref1} + 0.005}}
Vs_hold s_hold 0 {{{vref1} - 0.005}}
Xselect s_in s_hold high 0 {select}
Vp_in p_in 0 {{{vcml} + 0.005}}
Vp_hold p_hold 0 {{{vcml} - 0.005}}
Xreset p_in p_hold low high vdd {reset}
Vdd vdd 0 {{vdd}}
.control
op
let s0_kohm = 0.01 / abs(i(vn_hold)) / 1000
let s1_kohm = 0.01 / abs(i(vs_hold)) / 1000
let s3_kohm = 0.01 / abs(i(vp_hold)) / 1000
print s0_kohm
print s1_kohm
print s3_kohm
.endc
.end
"""


def decks() -> dict[str, str]:
    table = cycle.table()["levels"]
    block = oos_comparator.build()
    bias = mirror.build("1:4", 1.0, 1.0, True, "p")
    fingers = [f"@m.xdut.xpair.xb{index}.msky130_fd_pr__pfet_01v8" for index in (1, 2)]
    levels = {"vcml": table["vcml"], "vref1": table["vref1"], "in_level": table["in_level"],
              "unit_current": table["unit_current"], "mirror": bias.name}
    cells = f"{bias.spice}\n{block.spice}\n"
    sizes = oos_comparator.Sizes()
    parts = {"clamp": switch.build(sizes.switch_n, True, "n"), "select": switch.build(sizes.switch_n, False, "n"),
             "reset": switch.build(sizes.switch_p, True, "p")}

    def with_cells(text: str, spice: str) -> str:
        return text.replace("\n.control", f"\n{spice}\n.control", 1)

    return {
        "comparison": with_cells(COMPARISON.format(**levels, low=table["vref1"] - 0.1, high=table["vref1"] + 0.1, gm=" + ".join(f"{f}[gm]" for f in fingers),
                                                   id=" + ".join(f"abs({f}[id])" for f in fingers)), cells),
        "storage": with_cells(STORAGE.format(**levels), cells),
        "switches": with_cells(SWITCHES.format(**{key: part.name for key, part in parts.items()},
                                               vref1=table["vref1"], vcml=table["vcml"]),
                               "\n".join(part.spice for part in parts.values())),
    }


def study(workers: int) -> str:
    texts = decks()
    capacitance = {"S0": 50 + 5, "S3": oos_comparator.DEFAULT["cos"] + 5}
    point = ["cn", "ref", "tail", "po", "no", "x", "tail_ua", "gm1_us", "id1_ua", "h0", "g0", "tau_ns",
             "most_mv", "least_mv"]

    def one(condition):
        values = run(texts["comparison"], condition, point) | run(texts["switches"], condition,
                                                                  ["s0_kohm", "s1_kohm", "s3_kohm"])
        return condition[0], values

    with ThreadPoolExecutor(workers) as pool:
        found = dict(pool.map(one, CONDITIONS))
        stored = list(pool.map(lambda seed: run(texts["storage"], CONDITIONS[0], ["stored_mv"], seed)["stored_mv"],
                               range(1, SAMPLES + 1)))

    lines = [f"Made by ``{COMMAND}``.", "", "Levels in the comparison phase (V) and the tail current (uA):", ""]
    lines += table_rst(["condition", "CN", "REF", "TAIL", "PO", "NO", "X", "VDD current"],
                       [[name, *(f"{values[key]:.3f}" for key in ("cn", "ref", "tail", "po", "no", "x")),
                         f"{values['tail_ua']:.2f}"] for name, values in found.items()])
    lines += ["", "Small signal from REF (H0 = d G at X - Y, G at PO - NO, tau of the X - Y pole), the input "
              "pair's gm1 and gm/Id a side, and t8 = -tau ln(1 - 8 / H0) for a 1 mV step:", ""]
    rows = []
    for name, values in found.items():
        h0, tau = values["h0"], values["tau_ns"]
        t8 = -tau * math.log(1 - 8 / h0) if h0 > 8 else math.inf
        rows.append([name, f"{values['g0']:.1f}", f"{h0:.1f}", f"{h0 / values['g0']:.2f}", f"{tau:.2f}",
                     f"{values['gm1_us']:.1f}", f"{values['gm1_us'] / values['id1_ua']:.1f}",
                     f"{values['gm1_us'] * tau / values['g0'] * 1e-3 * 1e3:.1f}", f"{t8:.2f}",
                     f"{8 * tau / h0:.2f}"])
    lines += table_rst(["condition", "G", "d G", "d", "tau (ns)", "gm1 (uS)", "gm/Id (1/V)", "CO (fF)",
                        "t8 (ns)", "8 CO / (d gm1) (ns)"], rows)
    lines += ["", "Switch on-resistance at its level (kOhm) and time constant with the capacitance it "
              f"charges (S0: {capacitance['S0']} fF, S3 and S4: {capacitance['S3']} fF):", ""]
    lines += table_rst(["condition", "S0 at VREF1", "S1, S2 at VREF1", "S3, S4 at VCML", "S0 tau (ns)",
                        "S3 tau (ns)"],
                       [[name, f"{values['s0_kohm']:.2f}", f"{values['s1_kohm']:.2f}", f"{values['s3_kohm']:.2f}",
                         f"{values['s0_kohm'] * capacitance['S0'] * 1e-3:.2f}",
                         f"{values['s3_kohm'] * capacitance['S3'] * 1e-3:.2f}"] for name, values in found.items()])
    lines += ["", "Range of PO - NO (mV) with REF swept 100 mV either side of VREF1:", ""]
    lines += table_rst(["condition", "least", "greatest"],
                       [[name, f"{values['least_mv']:.0f}", f"{values['most_mv']:.0f}"] for name, values in found.items()])
    sigma = statistics.stdev(stored)
    lines += ["", f"Stored output offset PO - NO at tt over {SAMPLES} samples: sigma {sigma:.1f} mV, "
              f"largest {max(map(abs, stored)):.1f} mV, 3 sigma {3 * sigma:.1f} mV."]
    return "\n".join(lines) + "\n"


def bench_deck(name: str, spice: str, cell: str = oos_comparator.NAME, step: str | None = None,
               **changes) -> str:
    """A rendered comparator deck with the block and the bias mirror written in, as signoff adds them.

    changes replace entries of comparator.toml's sections, such as cycle={"strobe_delay": 30}.
    """
    text = render.render(name, **render.comparator(name, cell, **changes))
    bias = mirror.build("1:4", 1.0, 1.0, True, "p").spice
    text = re.sub(r"(?m)^\.include build/cells/.*$", lambda _: bias, text)
    if step:
        text = text.replace(f"tran {render.STEP} ", f"tran {step} ")
    return text.replace("\n.control", f"\n{spice}\n.control", 1)


def tradeoff(workers: int) -> str:
    """Decision time at the slow corner and supply current at the fast corner against the tail current."""
    currents = [2.0, 2.5, 3.0, 3.5, 4.0]
    slow, fast = CONDITIONS[1], CONDITIONS[2]

    def one(current):
        block = oos_comparator.build(current)
        decision = run(bench_deck("decision", block.spice, block.name), slow, ["t8_ns", "tdec_ns"])
        supply = run(bench_deck("supply", block.spice, block.name), fast, ["iavg_ua"])
        return current, decision | supply

    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(one, currents))
    lines = [f"Made by ``{COMMAND} --tradeoff``.", ""]
    lines += table_rst(["tail (uA)", f"t8 at {slow[0]} (ns)", f"tdec_ns at {slow[0]}", f"iavg_ua at {fast[0]}"],
                       [[f"{current:g}", f"{values['t8_ns']:.2f}", f"{values['tdec_ns']:.2f}",
                         f"{values['iavg_ua']:.2f}"] for current, values in found])
    return "\n".join(lines) + "\n"


def step_check(workers: int) -> str:
    """The offset deck at its own time step and at a quarter of it, nominal and two samples a corner."""
    block = oos_comparator.build()
    points = [(condition, seed) for condition in CONDITIONS[:3] for seed in (None, 3, 7)]

    def one(point):
        condition, seed = point
        return [run(bench_deck("offset", block.spice, block.name, step), condition, ["offset_mv"], seed)["offset_mv"]
                for step in (render.STEP, "0.05n")]

    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(one, points))
    lines = [f"Made by ``{COMMAND} --step-check``.", ""]
    lines += table_rst(["corner", "sample", f"offset_mv at {render.STEP}", "offset_mv at 0.05n", "difference"],
                       [[condition[0], str(seed or "nominal"), f"{coarse:.3f}", f"{fine:.3f}",
                         f"{coarse - fine:.3f}"] for (condition, seed), (coarse, fine) in zip(points, found)])
    return "\n".join(lines) + "\n"


def local_gain(workers: int, samples: int = 20) -> str:
    """Trip point and effective gain at ts of each mismatch sample at tt, from the decision bench."""
    block = oos_comparator.build()
    nominal = CONDITIONS[0]

    def one(seed):
        return seed, run(bench_deck("decision", block.spice, block.name), nominal, ["trip_mv", "gain_ts"], seed)

    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(one, range(1, samples + 1)))
    lines = [f"Made by ``{COMMAND} --local-gain``.", ""]
    lines += table_rst([f"sample at {nominal[0]}", "trip point (mV)", "gain at ts", "trip point times gain (mV)"],
                       [[str(seed), f"{values['trip_mv']:.2f}", f"{values['gain_ts']:.2f}",
                         f"{values['trip_mv'] * values['gain_ts']:.1f}"] for seed, values in found])
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="the comparator's design study tables")
    parser.add_argument("--out", type=Path, help="write the tables here (default: print them)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--tradeoff", action="store_true", help="decision time and supply against the tail current")
    parser.add_argument("--step-check", action="store_true", help="the offset deck at a quarter of its time step")
    parser.add_argument("--local-gain", action="store_true", help="each sample's effective gain at ts, at tt")
    parser.add_argument("--two-stage", action="store_true",
                        help="the two-stage study on the wiring budget deck: five attempts at three corners, then "
                             "the chosen one's operating points, storage, switches and offset terms")
    parser.add_argument("--skew-check", action="store_true",
                        help="with --two-stage, the chosen attempt's nominal trip point with the budget's extra "
                             "0.1 fF on either side of each pair, and without wiring")
    parser.add_argument("--latch-check", action="store_true",
                        help="with --two-stage, the latch alone at two levels of VCML and two sizes")
    parser.add_argument("--other-rows", action="store_true",
                        help="with --two-stage, function and recovery of the chosen attempt at the three corners")
    parser.add_argument("--extracted", type=Path, nargs="?", const=two_stage_study.EXTRACTED, metavar="PATH",
                        help="with --two-stage, the chosen attempt's decision, supply and offset on this extracted "
                             "netlist of the two-stage block, beside the budget deck (default: "
                             f"{two_stage_study.EXTRACTED}, as make two-stage-extract writes it)")
    parser.add_argument("--floorplan", type=int, default=two_stage_layout.ATTEMPT,
                        choices=sorted(two_stage_layout.FLOORPLANS),
                        help="with --extracted, the floorplan attempt that drew the netlist, whose sizes the "
                             f"benches take (default {two_stage_layout.ATTEMPT}, the current one)")
    parser.add_argument("--no-budget-deck", action="store_true",
                        help="with --extracted, leave out the budget deck beside the netlist")
    parser.add_argument("--density", action="store_true",
                        help="with --two-stage, the drawn diffusion of each attempt's parts against the one-stage "
                             "block's box per unit of diffusion")
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples in --two-stage (default 40)")
    parser.add_argument("--attempt", type=int, action="append", choices=[1, 2, 3, 4, 5],
                        help="only these attempts in --two-stage (default all)")
    parser.add_argument("--ibias", help="with --two-stage, the chosen attempt at this tail current of A1 while "
                        "BIAS_EN is high, 1u to 16u in whole units of 1 uA; A2's tail is three quarters of it, "
                        "at least one unit (default 8u, so 8 and 6 uA)")
    parser.add_argument("--cos", help="with --two-stage, the chosen attempt with C1 to C4 each of this value, "
                        "20f to 50f in whole fF (default 40f)")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more")
    if args.two_stage:
        try:
            ibias = two_stage.current(args.ibias) if args.ibias else None
            cos = cappair.value(args.cos) if args.cos else None
            two_stage_study.choose(ibias, cos)
        except CellError as error:
            parser.error(str(error))
        if args.skew_check:
            text = two_stage_study.skew_check(args.workers)
        elif args.latch_check:
            text = two_stage_study.latch_check(args.workers, args.samples)
        elif args.other_rows:
            text = two_stage_study.other_rows(args.workers)
        elif args.density:
            try:
                text = two_stage_study.density(args.workers)
            except (CellError, FigureError) as error:
                parser.error(str(error))
        elif args.extracted:
            try:
                text = two_stage_study.extracted(args.extracted, args.workers, args.samples, args.floorplan,
                                                 not args.no_budget_deck)
            except FigureError as error:
                parser.error(str(error))
        else:
            text = two_stage_study.report(args.workers, args.samples, args.attempt)
    elif args.tradeoff:
        text = tradeoff(args.workers)
    elif args.step_check:
        text = step_check(args.workers)
    elif args.local_gain:
        text = local_gain(args.workers)
    else:
        text = study(args.workers)
    if args.out:
        args.out.write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
