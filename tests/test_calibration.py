# Hand-worked cases of the calibration arithmetic

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import calibration  # noqa: E402


def spare_at_42():
    controller = calibration.Controller()
    controller.measure_spare(42)
    return controller


def test_reference_is_taken_from_the_first_spare_code():
    controller = spare_at_42()
    assert controller.reference == 4 * 42 - 8
    assert controller.spare_error == 4 * 42
    assert controller.unit_errors[1:] == [160] * 15
    controller.measure_spare(44)
    assert controller.reference == 160
    assert controller.spare_error == 4 * 44


def test_residue_carries_and_a_tie_keeps_the_trim():
    controller = spare_at_42()
    controller.measure_unit(1, 41)
    assert (controller.trims[1], controller.residue, controller.unit_errors[1]) == (2, 4, 164)
    controller.measure_unit(2, 41)
    assert (controller.trims[2], controller.residue) == (2, 8)
    controller.measure_unit(3, 41)
    assert (controller.trims[3], controller.residue, controller.unit_errors[3]) == (1, -4, 148)


def test_negative_errors_raise_the_trim():
    controller = spare_at_42()
    controller.measure_unit(1, 34)
    assert controller.trims[1] == 3
    assert controller.residue == 4 * 34 - 160 + 16


def test_trim_and_residue_saturate():
    controller = spare_at_42()
    controller.measure_unit(3, 41)
    controller.measure_unit(4, 63)
    assert (controller.trims[4], controller.residue) == (0, 4 * 63 - 160 + 4 - 32)
    controller.measure_unit(5, 63)
    assert (controller.trims[5], controller.residue) == (0, 64)


@pytest.mark.parametrize("unit_error, spare_error, trim", [(-12, 8, 1), (8, 8, 2), (40, 0, 3), (-100, 0, 0), (100, 0, 3)])
def test_stand_in_copies_the_unit_error(unit_error, spare_error, trim):
    assert calibration.stand_in_trim(unit_error, spare_error) == trim


@pytest.mark.parametrize("trim_sum, step", [(22, 0), (21, 0), (24, 0), (25, 1), (30, 4), (45, 4), (20, -1), (16, -3), (0, -4)])
def test_servo_steps(trim_sum, step):
    assert calibration.servo_step(trim_sum) == step


def test_pass_moves_reference_by_the_servo():
    controller = calibration.Controller()
    codes = [42] + [30] * 15
    controller.run_pass(lambda cell, trim: codes[cell])
    assert controller.trims[1:] == [3] * 15
    assert controller.reference == 160 - 4


def test_sar_code_rises_one_a_fine_unit_and_clips():
    assert calibration.sar_code(16e-6, 40.5 - 256) == 40
    assert calibration.sar_code(16e-6 + 62.5e-9, 40.5 - 256) == 41
    assert calibration.sar_code(0.0, 0.0) == 0
    assert calibration.sar_code(10e-6, 0.0) == 63


def test_sar_offset_fit_reproduces_the_codes():
    currents = [16e-6 + k * 20e-9 for k in range(10)]
    codes = [calibration.sar_code(current, 40.37 - 256) for current in currents]
    offset, reproduced = calibration.fit_sar_offset(currents, codes)
    assert reproduced == 10
    assert [calibration.sar_code(current, offset) for current in currents] == codes


def test_boundary_shift_counts_units_up_to_each_boundary():
    trims = [2] * 16
    trims[3] = 1
    trims[15] = 3
    shifts = calibration.boundary_shift(trims, 0.25e-6)
    assert shifts[:3] == [0, 0, 0]
    assert shifts[3] == pytest.approx(-0.25e-6)
    assert shifts[14] == pytest.approx(-0.25e-6)
    assert shifts[15] == pytest.approx(0.0)
    assert shifts[16] == pytest.approx(0.0)
    assert len(shifts) == 17
