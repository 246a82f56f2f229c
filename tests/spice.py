"""ngspice runs for the tests, set up as signoff sets them up."""

import os
import subprocess
from pathlib import Path

from vitos.bench.runner import SPICEINIT, models

VDD = 1.8

# GDS layers that the layout tests count
POLY, DIFF, NWELL = (66, 20), (65, 20), (64, 20)


def simulate(folder: Path, name: str, body: str, section: str = "tt", seed: int = 1) -> str:
    """Run one deck in its own folder, on one thread, and return its output."""
    folder = folder / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    title, rest = body.split("\n", 1)
    deck.write_text(f"{title}\n{models(section)}\n.option seed={seed}\n.param vdd={VDD}\n{rest}")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                         timeout=120, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def subcircuits(netlist: str) -> dict:
    """Lines of each subcircuit, from .subckt to .ends, by name."""
    found, current = {}, None
    for line in netlist.splitlines():
        if line.startswith(".subckt"):
            current = line.split()[1]
            found[current] = [line]
        elif current:
            found[current].append(line)
            if line == ".ends":
                current = None
    return found
