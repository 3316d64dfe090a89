# Known-answer tests of the bench figures on synthetic records

import math

import numpy as np
import pytest

import records
from records import CALIBRATE, PERIOD, measure

FINE = 62.5e-9


# tran

def test_tran_figures_of_a_first_order_macro(tmp_path):
    records.tran_record(tmp_path)
    figures = measure.tran(str(tmp_path))
    assert figures["settle_mid_ns"] == pytest.approx(10 * math.log(2), abs=0.3)
    assert figures["settle_full_ns"] == pytest.approx(10 * math.log(510), abs=0.3)
    assert figures["convert_error_lsb"] < 0.01
    assert figures["dip_mv"] == pytest.approx(150, rel=0.02)
    assert figures["wake_us"] == pytest.approx(0.1 * math.log(0.9 / 0.5e-3), rel=0.02)
    assert figures["latch_at_rising"] == 0
    assert figures["latch_delay_ns"] == pytest.approx(2.0, abs=0.3)


def test_tran_of_a_slow_macro_doubles_its_settling(tmp_path):
    records.tran_record(tmp_path, tau=20e-9)
    figures = measure.tran(str(tmp_path))
    assert figures["settle_full_ns"] == pytest.approx(20 * math.log(510), abs=0.5)
    assert figures["convert_error_lsb"] == pytest.approx(15 * math.exp(-95 / 20), rel=0.05)


@pytest.mark.parametrize("slow", ["full_up", "full_down"])
def test_tran_takes_the_slower_full_scale_step(tmp_path, slow):
    records.tran_record(tmp_path, slow=slow)
    assert measure.tran(str(tmp_path))["settle_full_ns"] == pytest.approx(20 * math.log(510), abs=0.5)


@pytest.mark.parametrize("slow", ["mid_up", "mid_down"])
def test_tran_takes_the_slower_mid_scale_step(tmp_path, slow):
    records.tran_record(tmp_path, slow=slow)
    assert measure.tran(str(tmp_path))["settle_mid_ns"] == pytest.approx(20 * math.log(2), abs=0.3)


@pytest.mark.parametrize("output", ["p", "n"])
def test_wake_waits_for_the_slower_output(tmp_path, output):
    records.tran_record(tmp_path, slow_output=output)
    fast = 0.1 * math.log(0.9 / 0.5e-3)
    assert measure.tran(str(tmp_path))["wake_us"] == pytest.approx(3 * fast, rel=0.02)


def test_latch_passing_at_the_rising_edge_shows(tmp_path):
    records.tran_record(tmp_path, latch_shift=-48e-9)
    figures = measure.tran(str(tmp_path))
    assert figures["latch_at_rising"] == 38
    assert "latch_delay_ns" not in figures


def test_latch_a_period_late_shows_in_its_delay(tmp_path):
    records.tran_record(tmp_path, latch_shift=12e-9)
    assert measure.tran(str(tmp_path))["latch_delay_ns"] == pytest.approx(12.0, abs=0.3)


def test_tran_with_a_missing_column_fails(tmp_path):
    records.tran_record(tmp_path)
    data = np.loadtxt(tmp_path / "wave.txt")
    np.savetxt(tmp_path / "wave.txt", data[:, :5])
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.tran(str(tmp_path))


def test_tran_without_latch_record_fails(tmp_path):
    records.tran_record(tmp_path)
    (tmp_path / "latches.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.tran(str(tmp_path))


# SAR codes and mismatch

@pytest.mark.parametrize("code", [0, 37, 40, 63])
def test_sar_code_of_a_known_cell(code):
    time = records.timeline(30 * records.PERIOD, 0.5e-9)
    strobe, cmp, fine = records.sar_waves(time, [(4, code)])
    assert [entry[2] for entry in measure.sar_conversions(time, strobe, cmp, fine, 0.9)] == [code]


def test_sar_conversion_cut_short_fails():
    time = records.timeline(60 * records.PERIOD, 0.5e-9)
    strobe, cmp, fine = records.sar_waves(time, [(4, 37)])
    strobe[time > 1.0e-6] = 0
    with pytest.raises(measure.MeasureError, match="strobes"):
        measure.sar_conversions(time, strobe, cmp, fine, 0.9)


def test_sar_conversion_cut_by_the_end_of_the_record_is_dropped():
    time = records.timeline(10 * records.PERIOD, 0.5e-9)
    strobe, cmp, fine = records.sar_waves(time, [(4, 37)])
    assert measure.sar_conversions(time, strobe, cmp, fine, 0.9) == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_pair_keeps_the_sign_and_picks_the_worst(order):
    codes = [40, 42, 37]
    currents = [16e-6, 16e-6 + 2.5 * FINE, 16e-6 - 3 * FINE]
    swapped = [codes[i] for i in order + (2,)], [currents[i] for i in order + (2,)]
    assert measure.worst_pair_error(*swapped) == pytest.approx(0.5)


def test_worst_pair_of_one_cell_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_pair_error([40], [16e-6])


def static_currents(spare_offset_lsb=0.3, unit=7, unit_offset_lsb=-0.45):
    static = [16e-6] * 16
    static[0] += spare_offset_lsb * 1e-6
    static[unit] += unit_offset_lsb * 1e-6
    return static


def test_mismatch_of_a_known_record(tmp_path):
    codes = [40, 41, 39, 44]
    currents = [16e-6, 16e-6 + 1.2 * FINE, 16e-6 - 1.0 * FINE, 16e-6 + 4.0 * FINE]
    records.mismatch_record(tmp_path, codes, currents, static_currents())
    figures = measure.mismatch(str(tmp_path))
    assert figures["sar_error_fine"] == pytest.approx(0.2, abs=0.01)
    lsb = np.mean(static_currents()[1:]) / 16
    assert figures["swap_lsb"] == pytest.approx(0.75e-6 / lsb, rel=1e-3)


def test_mismatch_takes_the_larger_swap_at_the_output(tmp_path):
    codes = [40, 40, 40, 40]
    records.mismatch_record(tmp_path, codes, [16e-6] * 4, [16e-6] * 16, swap_step_lsb=0.6)
    assert measure.mismatch(str(tmp_path))["swap_lsb"] == pytest.approx(0.6, abs=0.01)


def test_mismatch_without_currents_fails(tmp_path):
    records.mismatch_record(tmp_path, [40, 40, 40, 40], [16e-6] * 4, [16e-6] * 16)
    (tmp_path / "currents.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.mismatch(str(tmp_path))


def test_mismatch_with_a_garbled_line_fails(tmp_path):
    records.mismatch_record(tmp_path, [40, 40, 40, 40], [16e-6] * 4, [16e-6] * 16)
    lines = (tmp_path / "sar.txt").read_text().splitlines()
    lines[10] = lines[10].replace(" ", " x", 1)
    (tmp_path / "sar.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.mismatch(str(tmp_path))


# calibrate

def unit_currents():
    errors_fine = [1.0, 3.2, -2.6, 0.4, 5.1, -4.3, 1.9, -0.7, 2.8, -3.4, 0.2, 4.6, -1.5, -5.2, 2.2, 0.9]
    return [16e-6 + error * FINE for error in errors_fine]


def test_calibrate_agrees_with_its_arithmetic(tmp_path):
    controller = records.calibrate_record(tmp_path, unit_currents(), 3.9 * FINE)
    figures = measure.calibrate(str(tmp_path))
    assert figures["trim_mismatches"] == 0
    assert figures["predict_error_lsb"] < 1e-3
    assert figures["trim_step_fine"] == pytest.approx(3.9, abs=1e-3)
    assert any(trim != 2 for trim in controller.trims[1:])
    assert figures["inl_lsb"] < figures["inl_raw_lsb"]


def test_calibrate_of_a_controller_that_never_trims_fails_its_check(tmp_path):
    records.calibrate_record(tmp_path, unit_currents(), 3.9 * FINE, trims=[2] * 16)
    figures = measure.calibrate(str(tmp_path))
    assert figures["trim_mismatches"] > 3
    assert figures["predict_error_lsb"] > 0.2


def test_calibrate_of_a_trim_moved_the_wrong_way_fails_its_check(tmp_path):
    from model import calibration
    base = unit_currents()
    right = calibration.Controller()
    codes = [calibration.sar_code(current, 40.3 - 256) for current in base]
    right.run_pass(lambda cell, trim: codes[cell])
    wrong = list(right.trims)
    unit = next(unit for unit in range(1, 16) if wrong[unit] != 2)
    wrong[unit] = 4 - wrong[unit]
    records.calibrate_record(tmp_path, base, 3.9 * FINE, trims=wrong)
    figures = measure.calibrate(str(tmp_path))
    assert figures["trim_mismatches"] == 1
    assert figures["predict_error_lsb"] > 0.2


def test_calibrate_takes_the_first_pass_not_a_later_conversion(tmp_path):
    records.calibrate_record(tmp_path, unit_currents(), 3.9 * FINE, extra_codes=[20, 60])
    assert measure.calibrate(str(tmp_path))["trim_mismatches"] == 0


@pytest.mark.parametrize("first, second", [(2, 12), (12, 2)])
def test_calibrate_picks_the_worst_boundary(tmp_path, first, second):
    base = [16e-6] * 16
    after = [-0.255 + 32e-3 * k for k in range(16)] + [0.255]
    after[first] += 0.05e-3
    after[second] -= 0.2e-3
    records.calibrate_record(tmp_path, base, 3.9 * FINE, after_levels=after)
    figures = measure.calibrate(str(tmp_path))
    assert figures["inl_lsb"] == pytest.approx(0.2 / 2, abs=2e-3)


def test_calibrate_without_a_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.calibrate(str(tmp_path))


def test_calibrate_without_a_finished_pass_fails(tmp_path):
    records.calibrate_record(tmp_path, unit_currents(), 3.9 * FINE, pass_end=36.8e-6)
    with pytest.raises(measure.MeasureError, match="pass"):
        measure.calibrate(str(tmp_path))


def test_calibrate_of_a_short_record_fails(tmp_path):
    records.calibrate_record(tmp_path, unit_currents(), 3.9 * FINE, end=(CALIBRATE["calibrated"] + 8) * PERIOD)
    with pytest.raises(measure.MeasureError, match="record ends"):
        measure.calibrate(str(tmp_path))


# startup

def test_startup_of_a_first_order_output(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    records.startup_record(tmp_path, tau=300e-9)
    assert measure.startup(str(tmp_path))["settle_us"] == pytest.approx(0.3 * math.log(0.101 / 1e-3), abs=0.01)


def test_startup_at_the_wrong_level_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    records.startup_record(tmp_path, final=-1e-3)
    with pytest.raises(measure.MeasureError, match="code 128"):
        measure.startup(str(tmp_path))


def test_startup_with_the_common_mode_latched_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    records.startup_record(tmp_path, common=1.6)
    with pytest.raises(measure.MeasureError, match="common mode"):
        measure.startup(str(tmp_path))


def test_startup_of_a_short_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    records.startup_record(tmp_path, end=12e-6)
    with pytest.raises(measure.MeasureError, match="record ends"):
        measure.startup(str(tmp_path))
