"""Render the bench templates into plain ngspice decks under benches/."""

import argparse
from pathlib import Path

import jinja2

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
    return template.render(bench=name, command=COMMAND, **(BENCHES[name] | overrides))


def write(out: Path, names: list[str] | None = None) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names or list(BENCHES):
        path = out / f"{name}.sp"
        path.write_text(render(name))
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="render the bench decks")
    parser.add_argument("names", nargs="*", help=f"benches to render: {', '.join(BENCHES)} (default: all)")
    parser.add_argument("--out", type=Path, default=Path("benches"))
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in BENCHES]
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)}")
    for path in write(args.out, args.names or None):
        print(path)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
