import os
import shutil
from pathlib import Path

import pytest

from vitos import cli

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIBRARY = COMBINED / "sky130.lib.spice"

PAIR_N = "diffpair_n_w1p00_l0p50_f4_abba_d1"
PAIR_P = "diffpair_p_w1p00_l0p50_f4_abba_d1"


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


@pytest.fixture(scope="session")
def cells(tmp_path_factory, magic):
    """Both pairs at their default sizes, each with the ring of the other type's bulk."""
    build = tmp_path_factory.mktemp("cells")
    for argv in (["diffpair"], ["diffpair", "--type", "p"],
                 ["guardring", "--around", PAIR_N, "--type", "p"],
                 ["guardring", "--around", PAIR_P, "--type", "n"]):
        assert cli.main(["--build", str(build), "cell", *argv]) == 0
    return build
