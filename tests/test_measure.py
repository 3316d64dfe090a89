# Known-answer tests of the bench measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CODES = measure.BOUNDARY_CODES


def boundary_levels(bump_lsb, at=8, lsb=2e-3, offset=-0.255):
    levels = offset + lsb * np.array(CODES, dtype=float)
    levels[at] += bump_lsb * lsb
    return levels


# INL against the endpoint line

def test_inl_of_a_known_bump():
    inl, lsb = measure.endpoint_inl(CODES, boundary_levels(0.4))
    assert lsb == pytest.approx(2e-3)
    assert inl[8] == pytest.approx(0.4, abs=1e-9)
    assert np.abs(np.delete(inl, 8)).max() < 1e-9


def test_inl_keeps_the_sign_and_scale():
    down, _ = measure.endpoint_inl(CODES, boundary_levels(-0.2))
    assert down[8] == pytest.approx(-0.2, abs=1e-9)


def test_inl_ignores_gain_and_offset():
    levels = 0.1 + 1.7 * boundary_levels(0.3)
    inl, _ = measure.endpoint_inl(CODES, levels)
    assert inl[8] == pytest.approx(0.3, abs=1e-9)


def test_inl_of_a_falling_transfer_fails():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_inl(CODES, -boundary_levels(0.0))


def test_dnl_of_a_wide_step():
    levels = np.arange(256) * 2e-3
    levels[129:] += 0.6 * 2e-3
    dnl = measure.endpoint_dnl(levels)
    lsb = (levels[-1] - levels[0]) / 255
    assert dnl[128] == pytest.approx((1.6 * 2e-3) / lsb - 1, abs=1e-9)
    assert dnl[128] > 0.55


# Settling of a first-order step

def exponential_step(step, tau=10e-9, edge=100e-9, end=400e-9):
    time = np.linspace(0, end, 40001)
    value = np.where(time < edge, 0.0, step * (1 - np.exp(-(time - edge) / tau)))
    return time, value, edge, end


@pytest.mark.parametrize("step", [0.51, -0.51])
def test_settling_of_an_exponential(step):
    time, value, edge, end = exponential_step(step)
    settle = measure.settling_time(time, value, edge, end, step, 1e-3)
    assert settle == pytest.approx(10e-9 * math.log(0.51 / 1e-3), abs=0.2e-9)


def test_settling_with_the_wrong_sign_fails():
    time, value, edge, end = exponential_step(0.51)
    with pytest.raises(measure.MeasureError, match="expected"):
        measure.settling_time(time, value, edge, end, -0.51, 1e-3)


def test_settling_is_not_halved():
    time, value, edge, end = exponential_step(0.51, tau=20e-9)
    settle = measure.settling_time(time, value, edge, end, 0.51, 1e-3)
    assert settle == pytest.approx(20e-9 * math.log(0.51 / 1e-3), abs=0.4e-9)


def test_settling_that_never_ends_fails():
    time, value, edge, end = exponential_step(0.51, tau=150e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, edge, end, 0.51, 1e-3)


# Supply rejection

def test_rejection_of_a_known_ratio():
    assert measure.rejection_db(1.0, 0.01) == pytest.approx(40.0)
    assert measure.rejection_db(0.5, 0.01) == pytest.approx(20 * math.log10(50))


def test_rejection_of_a_broken_path_fails():
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(1.0, 0.0)


def test_psrr_reads_the_response_at_1mhz(tmp_path):
    (tmp_path / "rejection.txt").write_text(" 1.00000000e+06  5.00000000e-03\n")
    assert measure.psrr(str(tmp_path))["diff_db"] == pytest.approx(46.0206, abs=1e-3)


def test_psrr_without_a_response_fails(tmp_path):
    (tmp_path / "rejection.txt").write_text("")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.psrr(str(tmp_path))
