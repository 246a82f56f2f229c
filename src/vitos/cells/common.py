"""Shared helpers for the cell generators."""

import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

MIN_WIDTH = 0.42
MIN_LENGTH = 0.15
KIT = "sky130A"


class CellError(Exception):
    """A parameter that no layout can honour."""


@dataclass
class CellOutput:
    name: str
    tcl: str
    spice: str


def number(value: float) -> str:
    """1.0 -> 1p00, as used in cell names."""
    return f"{value:.2f}".replace(".", "p")


def check_type(kind: str) -> str:
    if kind not in ("n", "p"):
        raise CellError(f"unknown device type '{kind}' (use n or p)")
    return kind


def check_size(w: float, l: float | None = None) -> None:
    if w < MIN_WIDTH - 1e-9:
        raise CellError(f"width {w} um is under the minimum {MIN_WIDTH} um")
    if l is not None and l < MIN_LENGTH - 1e-9:
        raise CellError(f"length {l} um is under the minimum {MIN_LENGTH} um")


def device_model(kind: str) -> str:
    return f"sky130_fd_pr__{kind}fet_01v8"


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", KIT)
    path = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise CellError(f"no Magic set-up for kit {pdk} at {path}")
    return path


def write_cell(out: CellOutput, build: Path) -> Path:
    """Run Magic in a scratch folder and move the results into place only when all exist."""
    final = build / out.name
    log = build / f"{out.name}.magic.log"
    rc = magicrc()
    if shutil.which("magic") is None:
        raise CellError("Magic is not on PATH, and every cell is drawn by it")
    with tempfile.TemporaryDirectory(prefix="vitos-") as scratch:
        work = Path(scratch)
        (work / f"{out.name}.tcl").write_text(out.tcl)
        (work / f"{out.name}.spice").write_text(out.spice)
        try:
            run = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), f"{out.name}.tcl"],
                cwd=work, capture_output=True, text=True, timeout=600,
                stdin=subprocess.DEVNULL,
            )
            output, problem = run.stdout + run.stderr, None
        except subprocess.TimeoutExpired as expired:
            output = "".join(part.decode() if isinstance(part, bytes) else part or ""
                             for part in (expired.stdout, expired.stderr))
            problem = "Magic did not finish in 600 s"
        (work / f"{out.name}.magic.txt").write_text(output)
        missing = [suffix for suffix in (".mag", ".gds") if not (work / f"{out.name}{suffix}").is_file()]
        if problem is None and missing:
            problem = f"Magic wrote no {' or '.join(missing)} for {out.name}"

        # The scratch folder goes with the error, so the log is kept beside the cells.
        if problem:
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(output)
            raise CellError(f"{problem}; its log is {log}")

        log.unlink(missing_ok=True)
        if final.exists():
            shutil.rmtree(final)
        final.parent.mkdir(parents=True, exist_ok=True)
        shutil.copytree(work, final)
    return final
