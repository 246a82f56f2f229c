"""Render the bench templates into plain ngspice decks under benches/."""

import argparse
from pathlib import Path

import jinja2

from ..blocks import oos_comparator, two_stage
from ..cells.common import number
from . import cycle

TEMPLATES = Path(__file__).parent / "templates"
COMMAND = "python3 -m vitos.bench.render"

# The decks keep signoff's {vdd} as it is: single braces are plain text to Jinja2.
BENCHES = {
    "switch": {
        "cell": "switch_n_w0p42_hd",
        "hold_cap": "50f",
        "input_level": 0.75,
        "edge": "1n",
        "edge_start": "10n",
        "before": "9.9n",
        "after": "30n",
        "stop": "30n",
        "step": "10p",
        "ron_level": 0.4,
        "ron_split": 0.01,
    },
    "diffpair": {
        "cell": "diffpair_n_w1p00_l0p50_f4_abba_d1",
        "tail": "1u",
        "load": "200k",
        "common_mode": 0.9,
        "loop_gain": 1e4,
    },
    "mirror": {
        "cell": "mirror_n_r1to4_w1p00_l1p00_cc",
        "reference": "0.25u",
        "output_level": 0.3,
    },
    "cappair": {
        "cell": "cappair_c50f_cc_sh",
        "frequency": "1e6",
    },
}


# the comparator's benches, each drawn from comparator.toml
COMPARATOR = {
    "offset": {"cycles": ["row", "row"]},
    "decision": {"cycles": ["row", "row"], "copy_mv": 1, "latch_input_mv": 8, "never": 1000},
    "supply": {"cycles": ["row", "row"], "margin_mv": 20},
    "function": {"cycles": ["row"] * 11, "amplitude_mv": 5, "pattern": "+--+++-+--"},
    "recovery": {"cycles": ["row", "idle", "row"], "saturation_mv": 200, "shift_window_mv": 1, "shift_steps": 6},
}
BLOCK = "oos_comparator"
STEP = "0.2n"
READ = 6                      # ns after the strobe; OUT settles within 1.6 ns at every corner


def pins(ports: str) -> str:
    return " ".join(port for port in ports.split() if port not in ("OUT", "OUT_B"))


def column_mirror(unit: tuple) -> str:
    """The column's 1:4 reference of tail units, as vitos cell mirror names it."""
    return f"mirror_p_r1to4_w{number(unit[0])}_l{number(unit[1])}_cc"


MIRROR = column_mirror(oos_comparator.TAIL_UNIT)

# the two blocks' tables, pins without OUT and OUT_B, and the nodes that the latch compares
BLOCKS = {
    "one_stage": {"table": cycle.TABLE, "latch_inputs": ("x", "y"), "mirror": MIRROR,
                  "pins": pins(oos_comparator.PORTS),
                  "note": "X and Y start apart and away from VCML, and storage must bring them back"},
    "two_stage": {"table": cycle.TABLE.with_name("two_stage.toml"), "latch_inputs": ("lp", "ln"),
                  "mirror": column_mirror(two_stage.TAIL_UNIT), "pins": pins(two_stage.PORTS),
                  "note": "X, Y, LP and LN start apart and away from their storage levels, and storage must "
                          "bring them back"},
}


def comparator(name: str, cell: str = BLOCK, block: str = "one_stage", kinds: list[str] | None = None,
               **changes) -> dict:
    """The context of one comparator bench: levels, timing, and the PWL points of every source."""
    kind = BLOCKS[block]
    table = cycle.table(kind["table"])
    for section, values in changes.items():
        # an entry set to None drops it, such as an initial condition on a node the block lacks
        table[section] = {key: value for key, value in (table[section] | values).items() if value is not None}
    timing, search = table["cycle"], table["search"]
    bench = COMPARATOR.get(name, {"cycles": ["row", "row"]})
    kinds = kinds or bench["cycles"]
    starts = cycle.starts(kinds, timing)
    rows = [start for start, kind in zip(starts, kinds) if kind == "row"]
    measured = rows[1]
    prior_mv = search["prior_mv"] / 1000

    # every row cycle after the first sits at thr; the first adds the prior's shift
    thresholds = ["{vref1 + thr + prior}"] + ["{vref1 + thr}"] * (len(rows) - 1)
    steps = ["{%s + prior_in}" % table["levels"]["in_level"]] + [None] * (len(rows) - 1)
    context = {
        "cell": cell,
        "levels": table["levels"],
        "cycle": timing,
        "search": search,
        "initial": table["initial"],
        "mirror": kind["mirror"],
        "mirror_netlist": f"build/cells/{kind['mirror']}/{kind['mirror']}.spice",
        "clocks": cycle.clocks(kinds, timing, "tstrobe", "{vdd * latch_on}", table["clocks"]),
        "pins": " ".join({"VDD": "vdd", "VSS": "0"}.get(pin, pin.lower()) for pin in kind["pins"].split()),
        "storage_note": kind["note"],
        "table_name": kind["table"].name,
        "latch_inputs": kind["latch_inputs"],
        "difference": " - ".join(node.upper() for node in kind["latch_inputs"]),
        "step": STEP,
        "measured": measured,
        "compare": measured + timing["compare"],
        "decided": measured + timing["compare"] + timing["strobe_delay"] + READ,
        "prior": {"name": "prior", "one": -prior_mv, "zero": prior_mv},
        "copy": None,
    }
    if name == "function":
        pattern = bench["pattern"]
        thresholds = ["{vref1 + thr + prior}"] + [
            "{vref1 + thr %s amplitude}" % ("-" if sign == "+" else "+") for sign in pattern]
        context |= {
            "pattern": pattern,
            "amplitude_mv": bench["amplitude_mv"],
            "reads": [(start + timing["compare"] + timing["strobe_delay"] + READ, sign)
                      for start, sign in zip(rows[1:], pattern)],
            "stop": rows[-1] + timing["compare"] + timing["strobe_delay"] + READ + 1,
        }
    if name == "decision":
        context["copy"] = {"mv": bench["copy_mv"], "vref2": cycle.per_cycle(
            "{vref1}", [value.replace("thr", f"thr - {bench['copy_mv'] / 1000}") for value in thresholds],
            kinds, timing, str(timing["threshold_move"]))}
        context |= {"latch_input": bench["latch_input_mv"], "never": bench["never"]}
    if name == "supply":
        context["margin_mv"] = bench["margin_mv"]
    if name == "recovery":
        saturation = bench["saturation_mv"] / 1000
        context |= {
            "saturation_mv": bench["saturation_mv"],
            "shift_window_mv": bench["shift_window_mv"],
            "shift_steps": bench["shift_steps"],
            "reference": context["prior"],
            "saturating": {"name": "prior_in", "one": saturation, "zero": -saturation},
        }
    context["vref2"] = cycle.per_cycle("{vref1}", thresholds, kinds, timing, str(timing["threshold_move"]))
    context["signal"] = cycle.per_cycle(str(table["levels"]["in_level"]), steps, kinds, timing,
                                        str(timing["compare"]), str(timing["period"]))
    return context


def environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(name: str, **overrides) -> str:
    template = environment().get_template(f"{name}.sp.j2")
    if name in COMPARATOR:
        return template.render(bench=name, command=COMMAND, **(comparator(name) | overrides))
    return template.render(bench=name, command=COMMAND, **(BENCHES[name] | overrides))


def write(out: Path, names: list[str] | None = None) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names or [*BENCHES, *COMPARATOR]:
        path = out / f"{name}.sp"
        path.write_text(render(name))
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="render the bench decks")
    parser.add_argument("names", nargs="*", help=f"benches to render: {', '.join([*BENCHES, *COMPARATOR])} (default: all)")
    parser.add_argument("--out", type=Path, default=Path("benches"))
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in BENCHES and name not in COMPARATOR]
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)}")
    for path in write(args.out, args.names or None):
        print(path)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
