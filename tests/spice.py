"""ngspice runs for the tests, set up as signoff sets them up."""

import os
import subprocess
from pathlib import Path

from vitos.bench.study import SPICEINIT, models

VDD = 1.8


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
