"""Noise benches of the comparator: .noise on a bias-equivalent netlist, and S-curves with sources sized from it."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cycle, render, scurve
from .figures import FigureError, parse
from .runner import SPICEINIT

COMMAND = "python3 -m vitos.bench.noise"
BOLTZMANN = 1.380649e-23

# nodes that float in each phase of the one-stage block, and the phase's time within a row cycle (ns)
FLOATING = {"compare": ("cn", "x", "y"), "storage": ("cn",)}
PHASES = {"compare": "strobe", "storage": "az_low"}

# CLAMP and AZ stay low after the first cycle's storage
STATIC_CLOCKS = {"clocks": {"clamp": {"first": 1, "row": [["clamp_low", 0]]},
                            "az": {"first": 1, "row": [["az_low", 0]]}}}


class NoiseError(RuntimeError):
    """A noise bench that cannot give a figure: a failed run, a missing input or a failed check."""


@dataclass(frozen=True)
class Run:
    header: Path
    netlist: Path
    folder: Path
    temp: float


@dataclass(frozen=True)
class Sizing:
    gain: float               # REF to X - Y at the strobe
    output_mv: float          # X - Y, comparison phase, over the band
    integrated_mv: float      # output_mv over the gain
    e_eq: float               # V/sqrt(Hz), white level of the source held for noise.step
    white_sigma: float        # V, each trrandom value of the white source
    storage_mv: float         # X - Y sampled when AZ opens, at the latch input
    latch_mv: float           # latch estimate at its input
    cycle_sigma: float        # V at REF, held for each cycle
    node_error_mv: float
    shares: dict              # output mV of each role, comparison phase


def environment() -> Run:
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NoiseError(f"{', '.join(missing)} not set; signoff runs this bench")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseError(f"no file {path}")
    return Run(header, netlist, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]))


def simulate(deck: str, folder: Path, names: list[str]) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    trouble = [line for line in done.stdout.splitlines() + done.stderr.splitlines()
               if re.search(r"\berror\b|aborted|timestep too small", line, re.I)]
    if done.returncode or trouble:
        raise NoiseError(f"ngspice failed in {folder}: {(trouble or [done.stderr.strip()])[0]}")
    try:
        return parse(done.stdout, names)
    except FigureError as error:
        raise NoiseError(f"{folder}: {error}") from None


def subcircuit(text: str, cell: str) -> re.Match:
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not body:
        raise NoiseError(f"no subcircuit {cell} in the netlist")
    return body


def hold_netlist(text: str, cell: str, values: dict[str, float], resistance: float) -> str:
    """The netlist with each node of values tied to its value through a noiseless resistor."""
    body = subcircuit(text, cell)
    nets = {token.lower() for line in body.group(0).splitlines()[1:] for token in line.split()[1:]}
    lines = []
    for node, value in values.items():
        if node not in nets:
            raise NoiseError(f"net {node} is not in subcircuit {cell}")
        lines += [f"Rhold_{node} {node} hold_{node} {resistance:g} noisy=0", f"Vhold_{node} hold_{node} 0 {value:.6f}"]
    ends = body.group(0).rsplit("\n", 1)
    held = ends[0] + "\n" + "\n".join(lines) + "\n" + ends[1]
    return text[:body.start()] + held + text[body.end():]


def roles(text: str, cell: str) -> dict[str, str]:
    """Each transistor of the cell as pair, loads or other (switches, tail and bias), by what its gate and
    channel reach."""
    out = {}
    for line in subcircuit(text, cell).group(0).splitlines()[1:]:
        fields = line.lower().split()
        if len(fields) < 6 or not fields[0].startswith("x") or "fet" not in fields[5]:
            continue
        # extraction may swap drain and source
        gate, channel = fields[2], {fields[1], fields[3]}
        if gate in ("cn", "ref"):
            out[fields[0]] = "pair"
        elif "nfet" in fields[5] and gate in ("po", "no") and channel & {"po", "no"}:
            out[fields[0]] = "loads"
        else:
            out[fields[0]] = "other"
    return out


CONTRIBUTION = re.compile(r"^onoise_total\.(\S+)\s*=\s*(\S+)\s*$")
PARTS = {"id", "1overf", "rd", "rs", "rg", "igs", "igd", "igb", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "corl"}


def contributions(path: Path, roles: dict[str, str], total_mv: float) -> dict[str, float]:
    """Output noise in mV of each role, from ngspice's totals for each device, which must add up to the whole."""
    if not path.is_file():
        raise NoiseError(f"no {path}")
    shares = {"pair": 0.0, "loads": 0.0, "other": 0.0}
    for line in path.read_text().splitlines():
        match = CONTRIBUTION.match(line.strip())
        if not match:
            continue
        names = match.group(1).split(".")
        if names[-1] in PARTS:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path}: '{line.strip()}' is not a number") from None
        device = names[2] if len(names) > 3 and names[1] == "xdut" else None
        shares[roles.get(device, "other")] += (value * 1000) ** 2
    if not any(shares.values()):
        raise NoiseError(f"{path} holds no device totals")
    shares = {role: math.sqrt(value) for role, value in shares.items()}
    added = math.sqrt(sum(value ** 2 for value in shares.values()))
    if abs(added - total_mv) > 0.01 * total_mv:
        raise NoiseError(f"the devices' totals add up to {added:.4f} mV, not the {total_mv:.4f} mV of the output")
    return shares


def phase_levels(table: dict, phase: str) -> dict[str, str]:
    """Every row line's DC level just before the phase's time in a row cycle after the first."""
    timing = table["cycle"]
    at = timing["compare"] + timing["strobe_delay"] if PHASES[phase] == "strobe" else timing[PHASES[phase]]
    at -= timing["edge"] / 2
    levels = {}
    for name, clock in table["clocks"].items():
        bit = clock["first"]
        for key, value in clock.get("every", []) + clock["row"]:
            time = 0 if key == "start" else timing["compare"] + timing["strobe_delay"] if key == "strobe" \
                else timing[key]
            if time <= at:
                bit = value
        levels[name] = "{vdd}" if bit else "0"
        if name != "latch":
            levels[name + "_b"] = "0" if bit else "{vdd}"
    return levels


def held_error(errors: list[float], limit: float) -> float:
    """The largest distance in mV of a held node from its transient value, refused past the limit."""
    if not errors:
        raise NoiseError("no held node was compared with its transient value")
    largest = max(errors)
    if largest > limit:
        raise NoiseError(f"a held node sits {largest:.3f} mV from its transient value (at most {limit} mV)")
    return largest


def latch_noise(table: dict, temp: float) -> float:
    """Latch noise at its input (V): pair current noise integrated on P and Q, and their reset kT/C."""
    noise = table["noise"]
    kt = BOLTZMANN * (temp + 273.15)
    gain = 2 * noise["latch_gm_id"] * noise["latch_vth"]
    integration = 2 * kt * noise["gamma"] / (noise["latch_cap"] * noise["latch_vth"] * noise["latch_gm_id"])
    reset = 2 * kt / noise["latch_cap"] / gain ** 2
    return math.sqrt(integration + reset)


def seconds(value: str) -> float:
    match = re.fullmatch(r"([\d.]+)n", value)
    if not match:
        raise NoiseError(f"noise step {value!r} is not in ns")
    return float(match.group(1)) * 1e-9


def context(run: Run, bench: str, **changes) -> dict:
    out = render.comparator(bench, **changes)
    out["mirror_netlist"] = str(Path(out["mirror_netlist"]).resolve())
    return out | {"bench": bench, "command": COMMAND, "header": run.header, "netlist": run.netlist}


def size(run: Run) -> Sizing:
    """Operating point and gain from a transient, then .noise in both phases on the held netlist."""
    table = cycle.table()
    noise = table["noise"]
    base = context(run, "noise")
    strobe = base["compare"] + table["cycle"]["strobe_delay"]
    storage_time = base["measured"] + table["cycle"]["az_low"] - table["cycle"]["edge"] / 2
    compare_nodes, storage_nodes = FLOATING["compare"], FLOATING["storage"]
    deck = render.environment().get_template("noise_op.sp.j2").render(
        base | {"gain_mv": noise["gain_mv"], "strobe": strobe, "held": compare_nodes,
                "storage_held": storage_nodes, "storage_time": storage_time})
    names = [f"{node}_{label}" for node in compare_nodes for label in ("high", "low")]
    names += ["difference_high", "difference_low"] + [f"{node}_storage" for node in storage_nodes]
    found = simulate(deck, run.folder / "op", names)
    gain = (found["difference_low"] - found["difference_high"]) / (2 * noise["gain_mv"] / 1000)
    if gain <= 0:
        raise NoiseError(f"X - Y does not fall as the threshold rises (gain {gain:.3f} at the strobe)")

    netlist = run.netlist.read_text()
    step = seconds(noise["step"])
    results, errors = {}, []
    for phase in ("compare", "storage"):
        if phase == "compare":
            values = {node: (found[f"{node}_high"] + found[f"{node}_low"]) / 2 for node in compare_nodes}
        else:
            values = {node: found[f"{node}_storage"] for node in storage_nodes}
        folder = run.folder / phase
        folder.mkdir(parents=True, exist_ok=True)
        held = folder / "held.spice"
        held.write_text(hold_netlist(netlist, base["cell"], values, noise["hold"]))
        deck = render.environment().get_template("noise.sp.j2").render(
            base | {"netlist": held, "phase": phase, "held": list(values), "hold_values": values,
                    "phase_levels": phase_levels(table, phase), "output": base["latch_inputs"], "band": noise["band"],
                    "points": noise["points"], "noise_step": noise["step"], "noise_step_s": f"{step:g}"})
        figures = simulate(deck, folder, [f"op_{node}" for node in values] + ["output_mv", "e_eq", "peak_gain"])
        for node, value in values.items():
            errors.append(abs(figures[f"op_{node}"] - value) * 1000)
        results[phase] = figures
        if phase == "compare":
            shares = contributions(folder / "contributions.txt", roles(netlist, base["cell"]), figures["output_mv"])

    node_error = held_error(errors, noise["node_check_mv"])
    compare = results["compare"]
    storage_mv = results["storage"]["output_mv"]
    latch_mv = latch_noise(table, run.temp) * 1000
    return Sizing(gain=gain, output_mv=compare["output_mv"], integrated_mv=compare["output_mv"] / gain,
                  e_eq=compare["e_eq"], white_sigma=compare["e_eq"] / math.sqrt(2 * step),
                  storage_mv=storage_mv, latch_mv=latch_mv,
                  cycle_sigma=math.hypot(storage_mv, latch_mv) / 1000 / gain, node_error_mv=node_error,
                  shares=shares)


def strobe_differences(run: Run, bench: str, changes: dict, settle: int, count: int, max_step: str,
                       folder: Path, white_sigma: float | None = None) -> list[float]:
    """X - Y in mV at the strobe of count cycles after settle, with LATCH held low, and with the white
    source on when white_sigma is given."""
    kinds = ["row"] * (settle + count + 2)
    base = context(run, bench, kinds=kinds, **changes)
    table = cycle.table()
    timing = table["cycle"]
    starts = cycle.starts(kinds, timing)
    reads = [start + timing["compare"] + timing["strobe_delay"] for start in starts[settle + 2:-1]]
    extra = {} if white_sigma is None else {"noise": table["noise"], "white_sigma": f"{white_sigma:.6e}"}
    deck = render.environment().get_template("scurve_pilot.sp.j2").render(
        base | {"reads": reads, "stop": starts[-1], "max_step": max_step} | extra)
    found = simulate(deck, folder, [f"difference_{index}" for index in range(count)])
    return [found[f"difference_{index}"] * 1000 for index in range(count)]


def pilot(run: Run, sizing: Sizing, noise: dict, changes: dict) -> float:
    """Trip-point drift in mV per cycle with storage held off, from X - Y at each strobe without noise.

    With S0 held off, CN leaks, and the stage's DC gain carries it to X - Y far more than the gain
    at the strobe carries the threshold, so the static sweep follows this drift to stay on its curve.
    The first cycles after storage drift faster while the stage settles, and the slope leaves them out.
    """
    count = noise["pilot_cycles"]
    values = strobe_differences(run, "scurve_static", changes, noise["pilot_settle"], count, noise["pilot_step"],
                                run.folder / "pilot")
    mean_index = (count - 1) / 2
    slope = sum((index - mean_index) * (value - sum(values) / count) for index, value in enumerate(values))
    slope /= sum((index - mean_index) ** 2 for index in range(count))
    return slope / sizing.gain


def sweep(run: Run, sizing: Sizing, static: bool, cycles: int) -> tuple[scurve.Fit | scurve.DriftFit, float, float]:
    """Fit of the decisions over cycles at thresholds about the noise-free trip point."""
    table = cycle.table()
    noise = table["noise"]
    levels = noise["levels"]
    span = noise["span"]
    order = scurve.sweep(cycles, levels)
    offsets = [-span + 2 * span * index / (levels - 1) for index in range(levels)]
    if static:
        # storage held off after the first cycle, and nothing held per cycle: the preamplifier alone
        predicted = sizing.integrated_mv
        changes = STATIC_CLOCKS
        cycle_sigma = 0.0
    else:
        predicted = math.hypot(math.sqrt(2) * sizing.integrated_mv, sizing.cycle_sigma * 1000)
        changes = {}
        cycle_sigma = sizing.cycle_sigma
    drift = pilot(run, sizing, noise, changes) if static else 0.0
    kinds = ["row"] * (cycles + 2)
    base = context(run, "scurve_static" if static else "scurve", kinds=kinds, **changes)
    timing = table["cycle"]
    starts = cycle.starts(kinds, timing)
    thresholds = ["{vref1 + thr + prior}", "{vref1 + thr}"]
    thresholds += ["{vref1 + thr + %.6g}" % ((predicted * offsets[level] + drift * (index + 1)) / 1000)
                   for index, level in enumerate(order)]
    base["vref2"] = cycle.per_cycle("{vref1}", thresholds, kinds, timing, str(timing["threshold_move"]))
    reads = []
    for index, level in enumerate(order):
        shift = predicted * offsets[level]
        reads.append((starts[index + 2] + timing["compare"] + timing["strobe_delay"] + render.READ,
                      f"{'-' if shift < 0 else '+'} {abs(shift):.6g}"))
    deck = render.environment().get_template("scurve.sp.j2").render(
        base | {"noise": noise, "steps": noise["search_steps"],
                "sweep_cycles": cycles, "static_note": ", storage held off after the first cycle" if static else "",
                "white_sigma": f"{sizing.white_sigma:.6e}", "cycle_sigma": f"{cycle_sigma:.6e}",
                "reads": reads, "stop": starts[-1]})
    folder = run.folder / ("static" if static else "clocked")
    simulate(deck, folder, ["trip_mv"])
    thresholds_mv, ones = scurve.read_decisions(folder / "decisions.txt")
    if static:
        return scurve.fit_with_drift(thresholds_mv, ones, falling=True), predicted, drift * cycles
    return scurve.fit(thresholds_mv, ones, falling=True), predicted, 0.0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="noise benches of the comparator, run by signoff")
    parser.add_argument("bench", choices=["noise", "scurve", "scurve_static"])
    parser.add_argument("--cycles", type=int, help="cycles per S-curve (default: the cycle table's)")
    args = parser.parse_args(argv)
    cycles = args.cycles or cycle.table()["noise"]["cycles"]
    try:
        run = environment()
        sizing = size(run)
        if args.bench == "noise":
            print(f"integrated_mv = {sizing.integrated_mv:.4f}")
            print(f"node_error_mv = {sizing.node_error_mv:.4f}")
            print(f"gain_ts = {sizing.gain:.4f}")
            print(f"output_mv = {sizing.output_mv:.4f}")
            print(f"e_eq_nv = {sizing.e_eq * 1e9:.3f}")
            print(f"storage_mv = {sizing.storage_mv:.4f}")
            print(f"latch_mv = {sizing.latch_mv:.4f}")
            for role, value in sizing.shares.items():
                print(f"{role}_mv = {value / sizing.gain:.4f}")
            return 0
        result, predicted, drift = sweep(run, sizing, args.bench == "scurve_static", cycles)
    except (NoiseError, scurve.ScurveError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    lines = scurve.report(result)
    lines.insert(-1, f"predicted_mv = {predicted:.4f}")
    if args.bench == "scurve_static":
        lines[-1:-1] = [f"followed_drift_mv = {drift:.4f}", f"residual_drift_mv = {result.drift_mv:.4f}"]
    print(*lines, sep="\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
