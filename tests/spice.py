"""ngspice runs for the tests, set up as signoff sets them up."""

import os
import re
import subprocess
from pathlib import Path

from conftest import LIBRARY

VDD = 1.8

# As signoff sets ngspice up for sky130, so that a seed draws the same mismatch here as there
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def models(section: str) -> str:
    """One section of the kit's library as plain cards; ngspice reads these far faster than .lib."""
    text = LIBRARY.read_text()
    body = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl", text, re.S | re.M)
    assert body, f"no section {section} in {LIBRARY}"
    cards = []
    for line in body.group(1).splitlines():
        if line.startswith(".include "):
            cards.append(f".include {LIBRARY.parent / line.split()[1]}")
        elif line.startswith(".param "):
            cards.append(line)
    return "\n".join(cards)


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
