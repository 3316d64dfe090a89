# Known answers of the lamcaldac model

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks  # noqa: E402
from model import calibration as cal  # noqa: E402
from model import dies as model  # noqa: E402
from model import run  # noqa: E402
from model import vectors  # noqa: E402

CODES = np.arange(256)


def test_ideal_transfer_has_no_error():
    print("ideal die: INL, DNL and the textbook SINAD of an 8-bit tone")
    die = model.ideal_dies()
    levels = run.raw_levels(die, None)
    assert np.allclose(model.endpoint_inl(levels), 0, atol=1e-9)
    assert np.allclose(model.endpoint_dnl(levels), 0, atol=1e-9)
    sfdr, sinad = model.spectrum(levels[:, None, :])
    assert sinad[0] == pytest.approx(6.02 * 8 + 1.76, abs=0.3)
    assert sfdr[0] > sinad[0] + 10


def test_known_bow_gives_its_inl():
    print("quadratic bow of 0.8 LSB at mid-scale")
    ideal = CODES.astype(float)
    bowed = ideal + 0.8 * (1 - ((CODES - 127.5) / 127.5) ** 2)
    inl = model.endpoint_inl(bowed[None, :])[0]
    assert inl.max() == pytest.approx(0.8, abs=0.001)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0, abs=1e-12)


def test_known_carry_error_gives_its_dnl_and_inl():
    print("binary sum 0.5 LSB short at every boundary")
    die = model.ideal_dies()
    die.binary[0] *= (15 - 0.5) / 15
    levels = run.raw_levels(die, None) / model.LSB
    dnl = model.endpoint_dnl(levels)[0]
    inl = model.endpoint_inl(levels)[0]

    # The 15 boundaries gain 0.5 LSB each and the 240 binary steps lose 8 in all
    lsb = 1 + (0.5 * 15 - 0.5 / 15 * 240) / 255
    assert dnl[15] == pytest.approx((1 + 0.5) / lsb - 1, abs=1e-9)
    assert dnl[14] == pytest.approx((1 - 0.5 / 15) / lsb - 1, abs=1e-9)
    assert np.abs(inl).max() == pytest.approx(np.abs(inl[[15, 240]]).max(), abs=1e-9)
    assert inl[15] < 0 and inl[240] > 0


def test_third_order_bow_gives_its_harmonic():
    print("third-order term: HD3 of c A^3 / 4 against the fundamental")
    c = 0.02
    x = (CODES - 127.5) / 127.5
    levels = (x + c * x ** 3)[None, None, :]
    _, _ = model.spectrum(levels)
    codes = model.tone_codes()
    output = levels[0, 0, codes]
    spectrum = np.abs(np.fft.rfft(output))
    hd3 = spectrum[3 * model.TONE_CYCLES] / spectrum[model.TONE_CYCLES]
    assert hd3 == pytest.approx(c / 4 / (1 + 3 * c / 4), rel=0.03)


def test_exact_sar_reads_current_in_fine_units():
    print("an ideal die converts a cell 3 f above the reference at code 43")
    die = model.ideal_dies()
    current = np.array([16 * model.LSB + 3.5 * model.FINE])
    code = model.convert(die, current, np.zeros(1), 0.0, np.random.default_rng(0))
    assert code[0] == cal.BALANCE + 3


def test_hand_worked_trims_residues_tie_and_saturation():
    print("one pass on a hand-worked die, vectorised and scalar controllers alike")
    codes = [44, 40, 43, 39, 36, 52, 20, 41]
    vector = model.Controllers(1)
    scalar = cal.Controller()
    vector.measure_spare(np.array([codes[0]]))
    scalar.measure_spare(codes[0])
    assert vector.reference[0] == scalar.reference == 4 * 44 - 8

    # Worked in quarters against REF 168, each unit at trim 2:
    # unit 1: total -8, a tie at half a step stays at trim 2
    # unit 2: total -4 stays
    # unit 3: total -16, one step up
    # unit 4: total -24, one and a half steps round to one
    # unit 5: total +32, two steps down to trim 0
    # unit 6: total -88, one step left, so the residue saturates at -64
    # unit 7: total -68 with the saturated residue, one step up
    trims, residues, errors = [], [], []
    for unit in range(1, 8):
        vector.measure_unit(unit, np.array([codes[unit]]))
        scalar.measure_unit(unit, codes[unit])
        trims.append(int(vector.trims[0, unit]))
        residues.append(int(vector.residue[0]))
        errors.append(int(vector.unit_errors[0, unit]))
        assert vector.trims[0, unit] == scalar.trims[unit]
        assert vector.residue[0] == scalar.residue
        assert vector.unit_errors[0, unit] == scalar.unit_errors[unit]
    assert trims == [2, 2, 3, 3, 0, 3, 3]
    assert residues == [-8, -4, 0, -8, 0, -64, -52]
    assert errors[:6] == [160, 172, 172, 160, 176, 96]


def test_stand_in_keeps_absolute_errors_across_a_reference_move():
    print("a REF move leaves the spare's stand-in trim where it was")
    controllers = model.Controllers(1)
    controllers.measure_spare(np.array([42]))
    controllers.measure_unit(1, np.array([45]))
    before = controllers.stand_in(1).copy()
    controllers.reference = controllers.reference - 4
    controllers.measure_spare(np.array([42]))
    assert controllers.stand_in(1)[0] == before[0]


def test_exact_and_integer_rounding_agree_on_integers():
    values = np.arange(-100, 101)
    assert np.array_equal(model.round_steps(values), model.round_steps(values.astype(float)))
    assert all(model.round_steps(np.array([v]))[0] == cal.round_steps(v) for v in values)


def test_garbled_or_missing_simulation_output_fails():
    print("missing, garbled and non-finite block output")
    with pytest.raises(blocks.SimulationError):
        blocks.parse_tagged("@unit 0 0 1e-6\n", "unit", (1, 2))
    with pytest.raises(blocks.SimulationError):
        blocks.parse_tagged("@unit 0 0 1e-6\n@unit 0 1 garbage\n", "unit", (1, 2))
    with pytest.raises(blocks.SimulationError):
        blocks.parse_tagged("@unit 0 0 1e-6\n@unit 0 1 nan\n", "unit", (1, 2))
    with pytest.raises(blocks.SimulationError):
        blocks.parse_tagged("@unit 0 0 1e-6\n@unit 0 5 1e-6\n", "unit", (1, 2))
    with pytest.raises(blocks.SimulationError):
        blocks.read_columns("/nonexistent/stage.txt", 1)


def test_calibration_brings_a_drawn_die_set_within_limits():
    print("synthetic statistics with 1.2% unit sigma: calibration pulls 200 dies in")
    stats = synthetic_statistics()
    stats.main_sigma = 0.012
    rng = np.random.default_rng(5)
    dies = model.draw(stats, 200, rng)
    raw = np.abs(model.endpoint_inl(run.raw_levels(dies, stats))).max(axis=1)
    score, _ = run.schedule(dies, stats, rng)
    assert len(score.states) == 48
    assert np.median(score.inl) < 0.7 * np.median(raw)


@pytest.mark.xfail(strict=True, reason="listed miss: at the design's 0.5% unit sigma the worst of a die's 48 "
                   "rotation states sits above its raw INL in one state (median 0.32 against 0.26 LSB)")
def test_calibration_lowers_the_median_die_at_the_design_sigma():
    print("synthetic statistics at the design's unit sigma: median die after calibration against before")
    stats = synthetic_statistics()
    rng = np.random.default_rng(5)
    dies = model.draw(stats, 200, rng)
    raw = np.abs(model.endpoint_inl(run.raw_levels(dies, stats))).max(axis=1)
    score, _ = run.schedule(dies, stats, rng)
    assert np.median(score.inl) < np.median(raw)


def synthetic_statistics():
    """The logic bench's statistics with the design's unit sigma, drift and noise."""
    return dataclasses.replace(vectors.logic_statistics(), main_sigma=0.005, binary_sum_mean=0.001,
                               drift_sigma=0.002, noise=0.05)
