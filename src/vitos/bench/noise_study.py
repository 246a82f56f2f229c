"""Repeatability of the static S-curve: seeds and cycle counts at one corner, on signoff's own run files."""

import argparse
import math
import re
import statistics
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import cycle, noise, scurve
from .runner import table_rst

COMMAND = "python3 -m vitos.bench.noise_study"
RUNS = Path("build/signoff/oos_comparator/spec/scurve_static/tt")
SEEDS = (1, 2, 3, 4, 5)
CYCLES = (208, 400, 800)


def seeded(header: str, seed: int) -> str:
    text, count = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", header, flags=re.M)
    if count != 1:
        raise noise.NoiseError(f"the header sets the seed {count} times, where once is expected")
    return text


def one(job: tuple) -> tuple:
    source, folder, seed, cycles, label = job
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(seeded((source / "header.spice").read_text(), seed))
    run = noise.Run(header, source / "cells.spice", folder, 27.0)
    try:
        sizing = noise.size(run)
        result, predicted, drift = noise.sweep(run, sizing, True, cycles)
    except (noise.NoiseError, scurve.ScurveError) as error:
        return label, seed, cycles, str(error), None, None
    return label, seed, cycles, result, predicted, drift


def node_noise(source: Path, folder: Path, static: bool, count: int = 96) -> tuple[float, float]:
    """X - Y at each strobe with the white source on and LATCH held low: its rms about a fitted line,
    against the .noise figure that sized the source."""
    run = noise.Run(source / "header.spice", source / "cells.spice", folder, 27.0)
    sizing = noise.size(run)
    values = np.array(noise.strobe_differences(
        run, "scurve_static" if static else "scurve", noise.STATIC_CLOCKS if static else {}, 0, count,
        cycle.table()["noise"]["step"], folder / "node_noise", sizing.white_sigma))
    index = np.arange(count)
    residual = values - np.polyval(np.polyfit(index, values, 1), index)
    return float(residual.std(ddof=2)), sizing.output_mv


CORNERS = ("tt", "ss_1v62_85C", "ff_1v98_m40C")


def printed(path: Path) -> dict[str, float]:
    if not path.is_file():
        raise SystemExit(f"no {path}; run signoff on signoff/oos_comparator.toml first")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def tables(spec: Path) -> tuple[list[str], list[str]]:
    """The noise report's results and split, from the figures that the benches printed in a sign-off run."""
    figures = {(bench, corner): printed(spec / bench / corner / "command.log")
               for bench in ("noise", "scurve", "scurve_static") for corner in CORNERS}

    def row(label, value):
        return [label] + [value(figures["noise", corner], figures["scurve", corner], figures["scurve_static", corner])
                          for corner in CORNERS]

    results = [
        row("gain_ts", lambda n, c, s: f"{n['gain_ts']:.2f}"),
        row("node_error_mv", lambda n, c, s: f"{n['node_error_mv']:.2f}"),
        row("e_eq (nV/sqrt(Hz))", lambda n, c, s: f"{n['e_eq_nv']:.1f}"),
        row("output_mv, X - Y", lambda n, c, s: f"{n['output_mv']:.2f}"),
        row("integrated_mv", lambda n, c, s: f"{n['integrated_mv']:.3f}"),
        row("scurve_static tn_mv", lambda n, c, s: f"{s['tn_mv']:.3f} +/- {s['tn_se_mv']:.3f}"),
        row("static over integrated", lambda n, c, s: f"{s['tn_mv'] / n['integrated_mv']:.3f}"),
        row("followed and residual drift (mV)",
            lambda n, c, s: f"{s['followed_drift_mv']:.1f}, {s['residual_drift_mv']:+.1f}"),
        row("scurve tn_mv (temporal_noise)", lambda n, c, s: f"{c['tn_mv']:.3f} +/- {c['tn_se_mv']:.3f}"),
        row("scurve centre_mv", lambda n, c, s: f"{c['centre_mv']:.2f} +/- {c['centre_se_mv']:.2f}"),
    ]

    def held(n):
        return math.hypot(n["storage_mv"], n["latch_mv"]) / n["gain_ts"]

    split = [
        row("input pair (comparison phase)", lambda n, c, s: f"{n['pair_mv']:.3f}"),
        row("loads (comparison phase)", lambda n, c, s: f"{n['loads_mv']:.3f}"),
        row("switches, tail and bias (comparison phase)", lambda n, c, s: f"{n['other_mv']:.3f}"),
        row("all of the preamplifier, integrated_mv", lambda n, c, s: f"{n['integrated_mv']:.3f}"),
        row("S3/S4 sampled when AZ opens", lambda n, c, s: f"{n['storage_mv'] / n['gain_ts']:.3f}"),
        row("latch, estimate", lambda n, c, s: f"{n['latch_mv'] / n['gain_ts']:.3f}"),
        row("source held per cycle", lambda n, c, s: f"{held(n):.3f}"),
        row("white source in the clocked width, by difference",
            lambda n, c, s: f"{math.sqrt(c['tn_mv'] ** 2 - held(n) ** 2):.3f}"),
        row("clocked width, temporal_noise", lambda n, c, s: f"{c['tn_mv']:.3f}"),
    ]
    return (table_rst(["figure", *CORNERS], results),
            table_rst(["input-referred (mV rms)", *CORNERS], split))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="a signoff run folder of scurve_static at tt, with header.spice and cells.spice "
                             f"(default {RUNS}, left by signoff run or signoff sim)")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", type=Path, default=Path("build/study/noise_repeat"))
    parser.add_argument("--node-noise", action="store_true",
                        help="only X - Y at the strobe with the white source on, clocked and static, against .noise")
    parser.add_argument("--tables", type=Path, metavar="FOLDER",
                        help="only write the noise report's tables, noise_results.rst and noise_split.rst, into FOLDER")
    args = parser.parse_args(argv)
    if args.tables:
        spec = args.runs.parents[1]
        note = f".. Generated by {COMMAND} --tables from {spec}; do not edit.\n\n"
        for name, lines in zip(("noise_results.rst", "noise_split.rst"), tables(spec)):
            (args.tables / name).write_text(note + "\n".join(lines) + "\n")
            print(args.tables / name)
        return 0
    for name in ("header.spice", "cells.spice"):
        if not (args.runs / name).is_file():
            raise SystemExit(f"no {args.runs / name}; run signoff on signoff/oos_comparator.toml first")
    if args.node_noise:
        rows = []
        for label, static in (("clocked", False), ("static", True)):
            rms, predicted = node_noise(args.runs.resolve(), args.out.resolve() / label, static)
            rows.append([label, f"{rms:.3f}", f"{predicted:.3f}", f"{rms / predicted:.3f}"])
        print(*table_rst(["cycle", "X - Y at the strobe, rms over 96 cycles (mV)", ".noise output (mV)", "ratio"],
                         rows), sep="\n")
        return 0

    jobs = [(args.runs.resolve(), args.out.resolve() / f"s{seed}_c{cycles}", seed, cycles, "")
            for cycles in CYCLES for seed in SEEDS]
    jobs.append((args.runs.resolve(), args.out.resolve() / "s1_c400_again", 1, 400, "again"))
    with ProcessPoolExecutor(args.workers) as pool:
        results = list(pool.map(one, jobs))

    rows, refused = [], []
    for label, seed, cycles, result, predicted, drift in results:
        name = str(seed) + (" (again)" if label else "")
        if isinstance(result, str):
            refused.append(f"{cycles} cycles, seed {name}: {result}")
            continue
        rows.append([str(cycles), name, f"{result.width_mv:.3f}", f"{result.width_se_mv:.3f}",
                     f"{result.centre_mv:.3f}", f"{drift:.2f}", f"{result.drift_mv:.2f}", f"{predicted:.3f}"])
    print(*table_rst(["cycles", "seed", "tn_mv", "tn_se_mv", "centre_mv", "followed drift (mV)",
                      "residual drift (mV)", "integrated_mv"], rows), sep="\n")
    for line in refused:
        print(f"\nrefused: {line}")
    print()
    summary = []
    for cycles in CYCLES:
        fits = {f"seed {seed}": result for label, seed, count, result, _, _ in results
                if count == cycles and not label and not isinstance(result, str)}
        if len(fits) < 2:
            summary.append([str(cycles), f"{len(fits)} of {len(SEEDS)} seeds fitted", "", "", "", ""])
            continue
        widths = [fit.width_mv for fit in fits.values()]
        errors = [fit.width_se_mv for fit in fits.values()]
        widest, fit = scurve.worst(fits)
        summary.append([str(cycles), f"{statistics.mean(widths):.3f}", f"{statistics.stdev(widths):.3f}",
                        f"{statistics.mean(errors):.3f}", f"{1.64 / math.sqrt(cycles) * statistics.mean(widths):.3f}",
                        f"{fit.width_mv:.3f} ({widest}, {len(fits)} of {len(SEEDS)} fitted)"])
    print(*table_rst(["cycles", "mean tn_mv", "spread over seeds", "mean fit error", "1.64 / sqrt(N) of the mean",
                      "widest"], summary), sep="\n")
    first = [result for label, seed, count, result, _, _ in results if seed == 1 and count == 400]
    same = first[0] == first[1]
    if isinstance(first[0], str) or isinstance(first[1], str):
        print(f"\nseed 1 at 400 cycles twice: {'refused both times' if same else 'refused once'}")
    else:
        print(f"\nseed 1 at 400 cycles twice: {first[0].width_mv:.6f} and {first[1].width_mv:.6f} mV, "
              f"{'the same' if same else 'different'}")
    return 0 if same and not refused else 1


if __name__ == "__main__":
    raise SystemExit(main())
