import os
import shutil
from pathlib import Path

import pytest

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIBRARY = COMBINED / "sky130.lib.spice"


def require(program: str) -> str:
    """A test that needs a tool fails, naming it, when the tool is missing; it is never skipped."""
    path = shutil.which(program)
    if path is None:
        pytest.fail(f"{program} is not on PATH, and this test needs it", pytrace=False)
    return path


@pytest.fixture(scope="session")
def magic():
    return require("magic")


@pytest.fixture(scope="session")
def kit():
    """ngspice and the sky130A models."""
    require("ngspice")
    if not LIBRARY.is_file():
        pytest.fail(f"no sky130A models at {LIBRARY}, and this test needs them", pytrace=False)
    return LIBRARY
