"""Shared helpers for the cell generators."""

import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"

# accepted device sizes, in um, on a 0.01 um step so that names stay unique
WIDTH = (0.42, 10.0)
LENGTH = (0.15, 4.0)
STEP = 0.01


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


def check_range(what: str, value: float, limits: tuple[float, float], unit: str = "") -> None:
    low, high = limits
    if not low - 1e-9 <= value <= high + 1e-9:
        raise CellError(f"{what} {value:g}{unit} is outside {low:g} to {high:g}{unit}")


def check_size(w: float, l: float | None = None) -> None:
    sizes = [("width", w, WIDTH)] + ([("length", l, LENGTH)] if l is not None else [])
    for what, value, limits in sizes:
        check_range(what, value, limits, " um")
        if abs(value / STEP - round(value / STEP)) > 1e-6:
            raise CellError(f"{what} {value:g} um is not a multiple of {STEP:g} um")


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
