# ============================================================================
# conftest.py  Shared fixtures of the Dawnlog tests
# ============================================================================

import re
import shutil
from pathlib import Path

import pytest

import numpy as np

from dawnlog import design, ekv, kit, models, pixel

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
FIXTURES  = ROOT / "tests" / "fixtures"
TABLE     = ROOT / "dawnlog" / "data" / "devices.toml"
DESIGN    = ROOT / "designs" / "logpixel.toml"
LIMITS    = ROOT / "signoff" / "logpixel.limits.toml"
CROSSINGS = ROOT / "studies" / "logpixel_crossings.limits.toml"


@pytest.fixture(scope="session")
def table():
    return models.load(TABLE)


@pytest.fixture(scope="session")
def corners():
    return kit.read_corners(LIMITS)


def write_design(folder, extra="", overrides=None):
    """The project's design file with keys changed and tables appended."""
    text = re.sub(r"^limits\s*=.*$", f'limits = "{LIMITS}"', DESIGN.read_text(), flags=re.M)
    text = re.sub(r"^crossings\s*=.*$", f'crossings = "{CROSSINGS}"', text, flags=re.M)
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


# ----------------------------------------------------------------------------
# Synthetic device tables
# ----------------------------------------------------------------------------

PROCESSES = {"tt": ("tt", 27.0), "ss_cold": ("ss", -40.0), "ff_hot": ("ff", 85.0),
             "sf": ("sf", 27.0), "fs": ("fs", 27.0)}
SYNTHETIC_KINDS   = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")
SYNTHETIC_LENGTHS = (0.15, 1.0, 8.0)
SYNTHETIC_WIDTHS  = (0.42, 5.0)


def constant_fit(kind, width, length, process, temp, specific, slope, threshold, off=1e-15):
    """A fit whose IS, n and VT hold at every bias, with no shape correction."""
    coefficients = np.zeros((3, ekv.TERM_COUNT))
    nodes = len(ekv.DRAIN_NODES)
    coefficients[0, :nodes] = np.log(specific)
    coefficients[1, :nodes] = slope
    coefficients[2, :nodes] = threshold
    weights = np.zeros(len(ekv.SHAPE_SETS) * len(ekv.SHAPE_CENTRES))
    return models.Fit(kind, width, length, process, temp, coefficients, weights,
                      (off * width,) * 3)


def synthetic_detector(corner, gain=1.0, width=4.0, length=4.0, temp=27.0):
    """A detector whose load is gain times the photocurrent, from 1 pA to 1 uA.

    Junction and channel share one slope, so the channel is a fixed share of
    the junction current; the junction's saturation current is negligible."""
    junction = 1e-20
    return models.Detector(corner=corner, width=width, length=length, temp=temp,
                           junction_current=junction, junction_slope=1.35,
                           channel_current=(gain - 1.0) * junction, channel_slope=1.35,
                           channel_rolloff=0.0, dark_current=0.0,
                           photocurrent=(0.0, 1e-12, 1e-6))


def synthetic_table(specific=5e-7, slope=1.4, threshold=0.5, corner_scale=None, detectors=None):
    """Equal fits of every kind; corner_scale divides IS at the corners it names."""
    corner_scale = corner_scale or {}
    fits = []
    for name, (process, temp) in PROCESSES.items():
        for kind in SYNTHETIC_KINDS:
            for length in SYNTHETIC_LENGTHS:
                for width in SYNTHETIC_WIDTHS:
                    fits.append(constant_fit(kind, width, length, process, temp,
                                             specific / corner_scale.get(name, 1.0),
                                             slope, threshold))
    model = models.Model(gate_range=(-0.5, 1.98), drain_max=1.98, body_max=1.6,
                         off_drains=(1.0, 1.4, 1.98))
    return models.Table(fits=fits, detectors=detectors or {}, model=model)
