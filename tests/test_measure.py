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


def write_calibrate_record(folder, raw, calibrated, pass_end=45.1e-6, end=49.2e-6):
    from stimulus import CALIBRATE, PERIOD
    time = np.arange(0, end, 1e-9)
    differential = np.zeros_like(time)
    for first, clocks, levels in ((CALIBRATE["raw"], CALIBRATE["raw_clocks"], raw),
                                  (CALIBRATE["calibrated"], CALIBRATE["calibrated_clocks"], calibrated)):
        for index, level in enumerate(levels):
            edge = measure.latch_edge(first + clocks * index)
            differential[(time >= edge) & (time < edge + clocks * PERIOD)] = level
    pass_done = np.where((time >= pass_end) & (time < pass_end + PERIOD), 1.8, 0.0)
    np.savetxt(folder / "wave.txt", np.column_stack([time, differential, pass_done]))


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


# Worst of the boundaries, in both orders

@pytest.mark.parametrize("first, second", [(2, 12), (12, 2)])
def test_calibrate_picks_the_worst_boundary(tmp_path, first, second):
    raw = boundary_levels(0.1, at=first)
    raw[second] += 0.35 * 2e-3
    calibrated = boundary_levels(-0.2, at=second)
    calibrated[first] += 0.05 * 2e-3
    write_calibrate_record(tmp_path, raw, calibrated)
    figures = measure.calibrate(str(tmp_path))
    assert figures["inl_raw_lsb"] == pytest.approx(0.35, abs=2e-3)
    assert figures["inl_lsb"] == pytest.approx(0.2, abs=2e-3)


def test_calibrate_without_a_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.calibrate(str(tmp_path))


def test_calibrate_with_a_garbled_line_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 1.0 0\n1e-9 nope 0\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.calibrate(str(tmp_path))


def test_calibrate_without_a_finished_pass_fails(tmp_path):
    write_calibrate_record(tmp_path, boundary_levels(0.0), boundary_levels(0.0), pass_end=46e-6)
    with pytest.raises(measure.MeasureError, match="pass"):
        measure.calibrate(str(tmp_path))


def test_calibrate_of_a_short_record_fails(tmp_path):
    write_calibrate_record(tmp_path, boundary_levels(0.0), boundary_levels(0.0), end=48e-6)
    with pytest.raises(measure.MeasureError, match="record ends"):
        measure.calibrate(str(tmp_path))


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


# Whole tran record from a first-order model of the macro

def first_order_record(tau=10e-9, wake_tau=100e-9, dip=0.15, slow=None):
    from stimulus import LEAD, PERIOD, SEQUENCE_CODES, TRAN
    events = [(measure.latch_edge(4), 127), (measure.latch_edge(TRAN["mid_up"]), 128),
              (measure.latch_edge(TRAN["mid_down"]), 127), (measure.latch_edge(34), 0),
              (measure.latch_edge(TRAN["full_up"]), 255), (measure.latch_edge(TRAN["full_down"]), 0)]
    events += [(measure.latch_edge(TRAN["sequence"] + i), code) for i, code in enumerate(SEQUENCE_CODES)]
    events.append((measure.latch_edge(TRAN["sequence"] + len(SEQUENCE_CODES)), 128))
    time = np.arange(0, 23.5e-6, 0.2e-9)
    target = np.full_like(time, -0.255)
    for edge, code in events:
        target[time >= edge] = (2 * code - 255) * 1e-3
    time_constant = np.full_like(time, tau)
    if slow:
        edge = measure.latch_edge(TRAN[slow])
        time_constant[(time >= edge) & (time < edge + 1e-6)] = 2 * tau
    differential = np.empty_like(time)
    differential[0] = target[0]
    step = time[1] - time[0]
    for i in range(1, len(time)):
        differential[i] = target[i] + (differential[i - 1] - target[i]) * math.exp(-step / time_constant[i])
    common = np.full_like(time, 0.9)
    asleep = (time >= TRAN["pd"] * PERIOD) & (time < TRAN["wake"] * PERIOD - LEAD)
    common[asleep] = 1.8
    differential[asleep] = 0.0
    release = TRAN["wake"] * PERIOD - LEAD
    waking = (time >= release) & (time < TRAN["pd_stopped"] * PERIOD)
    decay = np.exp(-(time[waking] - release) / wake_tau)
    common[waking] = 0.9 + 0.9 * decay
    differential[waking] = 1e-3 * (1 - decay)
    summing = np.full_like(time, 0.9)
    for name in ("full_up", "full_down"):
        edge = measure.latch_edge(TRAN[name])
        after = time >= edge
        summing[after] = 0.9 - dip * np.exp(-(time[after] - edge) / tau) * (time[after] < edge + 1e-6)
    return np.column_stack([time, differential, common + differential / 2, common - differential / 2, summing, summing])


def test_tran_figures_of_a_first_order_macro(tmp_path):
    np.savetxt(tmp_path / "wave.txt", first_order_record())
    figures = measure.tran(str(tmp_path))
    assert figures["settle_mid_ns"] == pytest.approx(10 * math.log(2), abs=0.5)
    assert figures["settle_full_ns"] == pytest.approx(10 * math.log(510), abs=0.5)
    assert figures["convert_error_lsb"] < 0.01
    assert figures["dip_mv"] == pytest.approx(150, rel=0.02)
    wake = 100e-9 * math.log(0.9 / 0.5e-3) * 1e6
    assert figures["wake_us"] == pytest.approx(wake, rel=0.03)


def test_tran_of_a_slow_macro_doubles_its_settling(tmp_path):
    np.savetxt(tmp_path / "wave.txt", first_order_record(tau=20e-9))
    figures = measure.tran(str(tmp_path))
    assert figures["settle_full_ns"] == pytest.approx(20 * math.log(510), abs=1.0)
    assert figures["convert_error_lsb"] == pytest.approx(15 * math.exp(-95 / 20), rel=0.05)


@pytest.mark.parametrize("slow", ["full_up", "full_down"])
def test_tran_takes_the_slower_full_scale_step(tmp_path, slow):
    np.savetxt(tmp_path / "wave.txt", first_order_record(slow=slow))
    figures = measure.tran(str(tmp_path))
    assert figures["settle_full_ns"] == pytest.approx(20 * math.log(510), abs=1.0)


@pytest.mark.parametrize("slow", ["mid_up", "mid_down"])
def test_tran_takes_the_slower_mid_scale_step(tmp_path, slow):
    np.savetxt(tmp_path / "wave.txt", first_order_record(slow=slow))
    figures = measure.tran(str(tmp_path))
    assert figures["settle_mid_ns"] == pytest.approx(20 * math.log(2), abs=0.5)


def test_tran_with_a_missing_column_fails(tmp_path):
    np.savetxt(tmp_path / "wave.txt", first_order_record()[:, :5])
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.tran(str(tmp_path))


# SAR codes read back from the strobes

def sar_record(code, period=100e-9, length=30):
    time = np.arange(0, length * period, 0.5e-9)
    strobe = np.zeros_like(time)
    cmp = np.zeros_like(time)
    fine = [np.zeros_like(time) for _ in range(6)]
    decided = 0
    for bit in range(6):
        start = (4 + 3 * bit) * period
        trial = decided | (1 << (5 - bit))
        keep = code >= trial
        window = (time >= start) & (time < start + 3 * period)
        for index in range(6):
            fine[index][window] = 1.8 * ((trial >> (5 - index)) & 1)
        strobe[(time >= start + 2 * period) & (time < start + 3 * period)] = 1.8
        cmp[time >= start + 2 * period + 2e-9] = 1.8 * keep
        decided = trial if keep else decided
    return time, strobe, cmp, fine


@pytest.mark.parametrize("code", [0, 37, 40, 63])
def test_sar_code_of_a_known_cell(code):
    time, strobe, cmp, fine = sar_record(code)
    conversions = measure.sar_conversions(time, strobe, cmp, fine, 0.9)
    assert [entry[2] for entry in conversions] == [code]


def test_sar_conversion_cut_short_fails():
    time, strobe, cmp, fine = sar_record(37, length=60)
    strobe[time > 1.9e-6] = 0
    with pytest.raises(measure.MeasureError, match="strobes"):
        measure.sar_conversions(time, strobe, cmp, fine, 0.9)


def test_sar_conversion_cut_by_the_end_of_the_record_is_dropped():
    time, strobe, cmp, fine = sar_record(37, length=20)
    assert measure.sar_conversions(time, strobe, cmp, fine, 0.9) == []


def test_psrr_reads_the_response_at_1mhz(tmp_path):
    (tmp_path / "rejection.txt").write_text(" 1.00000000e+06  5.00000000e-03\n")
    assert measure.psrr(str(tmp_path))["diff_db"] == pytest.approx(46.0206, abs=1e-3)


def test_psrr_without_a_response_fails(tmp_path):
    (tmp_path / "rejection.txt").write_text("")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.psrr(str(tmp_path))
