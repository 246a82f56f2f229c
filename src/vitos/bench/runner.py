"""ngspice runs at the study's corners and crossings, and the tables that hold their figures."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

from .figures import parse

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# name, process, vdd, temperature: the three corners, then the crossings
CONDITIONS = [
    ("tt", "tt", 1.8, 27),
    ("ss_1v62_85C", "ss", 1.62, 85),
    ("ff_1v98_m40C", "ff", 1.98, -40),
    ("ss_1v62_m40C", "ss", 1.62, -40),
    ("ff_1v62_85C", "ff", 1.62, 85),
    ("tt_1v5", "tt", 1.5, 27),
]

# ngspice as signoff starts it for sky130
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def models(section: str) -> str:
    """One section of the kit's library written out as plain cards, which ngspice reads far faster than .lib."""
    text = LIBRARY.read_text()
    body = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise SystemExit(f"no section {section} in {LIBRARY}")
    cards = []
    for line in body.group(1).splitlines():
        if line.startswith(".include "):
            cards.append(f".include {LIBRARY.parent / line.split()[1]}")
        elif line.startswith(".param "):
            cards.append(line)
    return "\n".join(cards)


def simulate(deck: str, condition: tuple, seed: int | None = None) -> str:
    """ngspice's output for a deck at one condition, with the mismatch models when a seed is given."""
    _, process, vdd, temp = condition
    title, body = deck.split("\n", 1)
    text = "\n".join([title, models(process + ("_mm" if seed is not None else "")), f".option seed={seed or 1}",
                      f".temp {temp}", f".param vdd={vdd}", body])
    with tempfile.TemporaryDirectory(prefix="vitos-study-") as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "run.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder})
    if done.returncode:
        raise SystemExit(f"ngspice failed at {condition[0]}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def run(deck: str, condition: tuple, names: list[str], seed: int | None = None) -> dict[str, float]:
    return parse(simulate(deck, condition, seed), names)


def table_rst(header: list[str], rows: list[list[str]]) -> list[str]:
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out
