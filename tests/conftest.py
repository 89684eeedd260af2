# ============================================================================
# conftest.py  Shared fixtures of the Dawnlog tests
# ============================================================================

import re
import shutil
from pathlib import Path

import pytest

from dawnlog import design, kit, models, pixel

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
TABLE  = ROOT / "dawnlog" / "data" / "devices.toml"
DESIGN = ROOT / "designs" / "logpixel.toml"
LIMITS = ROOT / "signoff" / "logpixel.limits.toml"


@pytest.fixture(scope="session")
def table():
    return models.load(TABLE)


@pytest.fixture(scope="session")
def corners():
    return kit.read_corners(LIMITS)


def write_design(folder, extra="", overrides=None):
    """The project's design file with keys changed and tables appended."""
    text = DESIGN.read_text().replace('limits = "signoff/logpixel.limits.toml"',
                                      f'limits = "{LIMITS}"')
    for key, value in (overrides or {}).items():
        text, count = re.subn(rf"^{key}\s*=.*$", f"{key} = {value!r}", text, flags=re.M)
        assert count == 1, f"design file has no key {key}"
    path = Path(folder) / "design.toml"
    path.write_text(text + "\n" + extra)
    return path


@pytest.fixture
def sized(tmp_path, table, corners):
    def run(extra="", overrides=None):
        return pixel.size(design.load(write_design(tmp_path, extra, overrides)), corners, table)
    return run


def budget(result, name, corner):
    for entry in result.budgets:
        if entry.name == name and entry.corner == corner:
            return entry
    raise KeyError(f"no budget {name} at {corner}")


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the hand comparison cannot run")
    return "ngspice"
