# ============================================================================
# test_characterise.py  EKV fit recovery and sweep reading
# ============================================================================

import numpy as np
import pytest

from dawnlog import characterise, ekv
from dawnlog.kit import KitError, thermal_voltage

UT = thermal_voltage(27)


def test_fit_recovers_known_parameters():
    voltage = np.arange(-0.2, 1.8, 0.005)
    current = ekv.drain_current(voltage, 7e-7, 1.42, 0.6, UT, ratio=2.0) + 1e-15
    (is_square, slope, vt0), error = characterise.fit_device(voltage, current, 2.0, UT)
    assert is_square == pytest.approx(7e-7, rel=0.02)
    assert slope == pytest.approx(1.42, abs=0.005)
    assert vt0 == pytest.approx(0.6, abs=0.003)
    assert error < 0.01


def test_diode_fit_keeps_the_reverse_term():
    voltage = np.arange(0.0, 1.8, 0.005)
    current = ekv.drain_current(voltage, 7e-7, 1.40, 0.6, UT, ratio=5.0, vds=voltage) + 1e-15
    (_, slope, vt0), _ = characterise.fit_device(voltage, current, 5.0, UT, drain=voltage)
    assert slope == pytest.approx(1.40, abs=0.005)
    assert vt0 == pytest.approx(0.6, abs=0.003)


def test_fit_that_misses_fails():
    voltage = np.arange(0.0, 1.8, 0.005)
    current = 1e-9 * (1.0 + np.sin(40 * voltage) ** 2) * np.exp(voltage)
    with pytest.raises(KitError):
        characterise.fit_device(voltage, current, 1.0, UT)


def test_flat_sweep_fails():
    voltage = np.arange(0.0, 1.8, 0.005)
    with pytest.raises(KitError, match="too few points"):
        characterise.fit_device(voltage, np.full_like(voltage, 1e-15), 1.0, UT)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 1e-12 0.0\n0.1 garbled\n")
    with pytest.raises(KitError, match="cannot be read"):
        characterise.read_sweep(path, 1)


def test_sweep_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 1e-12\n0.1 2e-12\n")
    with pytest.raises(KitError, match="columns"):
        characterise.read_sweep(path, 2)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(KitError):
        characterise.read_sweep(tmp_path / "absent.txt", 1)
