"""Monte Carlo dies of lamcaldac and their calibration"""

from dataclasses import dataclass

import numpy as np

from model import calibration as cal

FINE = cal.FINE
LSB = cal.LSB
CELLS = cal.UNITS + 1
CODES = 256
BINARY_WEIGHTS = np.array([1, 2, 4, 8])

# Integration of one SAR bit: one 100 ns clock on the cal node
INTEGRATION = 100e-9
CAL_CAPACITANCE = 0.3e-12

# Temperature between passes and over a power-down
PASS_DRIFT_C = 1.0
WAKE_DRIFT_C = 10.0


@dataclass
class Statistics:
    """What the dies are drawn from, taken from the block simulations."""
    trim_current: np.ndarray    # (4,) mean unit current at trims 0 to 3
    main_sigma: float           # relative sigma of a unit at trim 0
    step_sigma: np.ndarray      # (2,) sigma of the one-step and two-step trim sources, amperes
    binary_sum_mean: float      # binary sum over 15/16 of the mean unit at mean trim, less one
    binary_sum_sigma: float
    binary_split_mean: np.ndarray   # (4,) share of each binary cell in the sum
    binary_split_sigma: np.ndarray
    fine_mean: np.ndarray       # (6,) fine DAC bit currents
    fine_sigma: np.ndarray
    mirror_mean: float
    mirror_sigma: float
    offset_mean: float          # comparator offset, fine units
    offset_sigma: float
    drift_mean: float           # offset change per kelvin, fine units
    drift_sigma: float
    noise: float                # decision noise, fine units rms
    stage_current: np.ndarray
    stage_output: np.ndarray


def volts_to_fine(volts):
    return volts * CAL_CAPACITANCE / INTEGRATION / FINE


def statistics(blocks):
    """Means and sigmas of every element, from the simulated copies."""
    units = blocks.units
    step_one = units[:, 1] - units[:, 0]
    step_two = units[:, 2] - units[:, 0]
    mean_trim = 0.5 * (units[:, 1] + units[:, 2]).mean()
    binary_sum = blocks.binary.sum(axis=1)
    split = blocks.binary / binary_sum[:, None]
    return Statistics(
        trim_current=units.mean(axis=0),
        main_sigma=float(units[:, 0].std(ddof=1) / units[:, 0].mean()),
        step_sigma=np.array([step_one.std(ddof=1), step_two.std(ddof=1)]),
        binary_sum_mean=float(binary_sum.mean() / (15 / 16 * mean_trim) - 1),
        binary_sum_sigma=float(binary_sum.std(ddof=1) / (15 / 16 * mean_trim)),
        binary_split_mean=split.mean(axis=0),
        binary_split_sigma=split.std(axis=0, ddof=1),
        fine_mean=blocks.fine.mean(axis=0),
        fine_sigma=blocks.fine.std(axis=0, ddof=1),
        mirror_mean=float(blocks.mirror.mean()),
        mirror_sigma=float(blocks.mirror.std(ddof=1)),
        offset_mean=float(volts_to_fine(blocks.offset.mean())),
        offset_sigma=float(volts_to_fine(blocks.offset.std(ddof=1))),
        drift_mean=float(volts_to_fine(blocks.drift.mean())),
        drift_sigma=float(volts_to_fine(blocks.drift.std(ddof=1))),
        noise=float(volts_to_fine(blocks.noise)),
        stage_current=blocks.stage_current,
        stage_output=blocks.stage_output,
    )


@dataclass
class Dies:
    """Element currents of many dies; cell 0 is the spare."""
    cells: np.ndarray       # (dies, 16, 4) cell currents at trims 0 to 3
    binary: np.ndarray      # (dies, 4) binary cells, weights 1, 2, 4, 8
    fine: np.ndarray        # (dies, 6)
    mirror: np.ndarray      # (dies,)
    offset: np.ndarray      # (dies,) fine units
    drift: np.ndarray       # (dies,) fine units per kelvin

    @property
    def count(self):
        return len(self.mirror)


def draw(stats, count, rng):
    """Dies drawn from the simulated means and sigmas."""
    shape = (count, CELLS)
    main = stats.trim_current[0] * (1 + stats.main_sigma * rng.standard_normal(shape))
    step_one = stats.trim_current[1] - stats.trim_current[0] + stats.step_sigma[0] * rng.standard_normal(shape)
    step_two = stats.trim_current[2] - stats.trim_current[0] + stats.step_sigma[1] * rng.standard_normal(shape)
    bow = stats.trim_current[3] - stats.trim_current[1] - stats.trim_current[2] + stats.trim_current[0]
    cells = np.stack([main, main + step_one, main + step_two, main + step_one + step_two + bow], axis=2)

    # Binary cells follow the die's own mean unit at mean trim
    mean_trim = 0.5 * (cells[:, :, 1] + cells[:, :, 2]).mean(axis=1)
    total = 15 / 16 * mean_trim * (1 + stats.binary_sum_mean + stats.binary_sum_sigma * rng.standard_normal(count))
    split = stats.binary_split_mean + stats.binary_split_sigma * rng.standard_normal((count, 4))
    binary = total[:, None] * split / split.sum(axis=1, keepdims=True)

    fine = stats.fine_mean * (1 + stats.fine_sigma / stats.fine_mean * rng.standard_normal((count, 6)))
    mirror = stats.mirror_mean + stats.mirror_sigma * rng.standard_normal(count)
    offset = stats.offset_mean + stats.offset_sigma * rng.standard_normal(count)
    drift = stats.drift_mean + stats.drift_sigma * rng.standard_normal(count)
    return Dies(cells, binary, fine, mirror, offset, drift)


def ideal_dies(count=1):
    """Dies whose cells at the reset trim carry exactly 16 LSB, with 4 f trim steps."""
    cells = np.tile(16 * LSB + 4 * FINE * (np.arange(4) - cal.TRIM_RESET), (count, CELLS, 1))
    binary = np.tile(BINARY_WEIGHTS * LSB, (count, 1)).astype(float)
    fine = np.tile(FINE * 2.0 ** np.arange(6), (count, 1))
    mirror = np.full(count, 16 * LSB - cal.BALANCE * FINE)
    return Dies(cells, binary, fine, mirror, np.zeros(count), np.zeros(count))


# SAR conversion

def fine_current(fine, code):
    bits = (np.asarray(code)[..., None] >> np.arange(6)) & 1
    return (bits * fine).sum(axis=-1)


def convert(dies, current, offset, noise, rng):
    """SAR code of a cell current: cmp keeps a bit while the cell outsinks mirror and fine DAC."""
    code = np.zeros(dies.count, dtype=int)
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        margin = (current - dies.mirror - fine_current(dies.fine, trial)) / FINE + offset
        if noise:
            margin = margin + noise * rng.standard_normal(dies.count)
        code = np.where(margin > 0, trial, code)
    return code


# Controller arithmetic, one array entry a die; see model.calibration for the rules

def round_steps(quarters):
    """Steps nearest to quarters / 16, halves towards zero; real values for the exact SAR."""
    quarters = np.asarray(quarters)
    if np.issubdtype(quarters.dtype, np.integer):
        magnitude = (np.abs(quarters) + 7) >> 4
    else:
        magnitude = np.maximum(np.ceil(np.abs(quarters) / cal.TRIM_STEP - 0.5), 0).astype(int)
    return np.where(quarters < 0, -magnitude, magnitude)


def servo_step(trim_sum):
    steps = np.full(trim_sum.shape, -4)
    for low, step in reversed(((30, 4), (28, 3), (26, 2), (25, 1), (21, 0), (20, -1), (18, -2), (16, -3))):
        steps = np.where(trim_sum >= low, step, steps)
    return steps


class Controllers:
    """Trims, errors, residue and REF of many dies, held as the RTL holds them."""

    def __init__(self, count, exact=False):
        value = float if exact else int
        self.trims = np.full((count, CELLS), cal.TRIM_RESET)
        self.unit_errors = np.full((count, CELLS), cal.QUARTERS * cal.BALANCE, dtype=value)
        self.spare_error = np.full(count, cal.QUARTERS * cal.BALANCE, dtype=value)
        self.residue = np.zeros(count, dtype=value)
        self.reference = np.full(count, cal.QUARTERS * cal.BALANCE, dtype=value)
        self.pending = np.ones(count, dtype=bool)

    def stand_in(self, unit):
        steps = np.clip(round_steps(self.unit_errors[:, unit] - self.spare_error), -2, 1)
        return steps + cal.TRIM_RESET

    def measure_spare(self, code):
        measured = cal.QUARTERS * code
        fresh = np.clip(measured - cal.SPARE_OFFSET, 0, cal.REF_MAX)
        self.reference = np.where(self.pending, fresh, self.reference)
        self.unit_errors = np.where(self.pending[:, None], self.reference[:, None], self.unit_errors)
        self.pending = np.zeros_like(self.pending)
        self.spare_error = measured
        self.residue = np.zeros_like(self.residue)

    def measure_unit(self, unit, code):
        measured = cal.QUARTERS * code
        present = self.trims[:, unit]
        total = measured - self.reference + self.residue
        steps = np.clip(round_steps(-total), -present, 3 - present)
        self.trims[:, unit] = present + steps
        self.unit_errors[:, unit] = measured + cal.TRIM_STEP * steps
        self.residue = np.clip(total + cal.TRIM_STEP * steps, -cal.RESIDUE_MAX, cal.RESIDUE_MAX)

    def end_pass(self, servo=True):
        if servo:
            trim_sum = self.trims[:, 1:].sum(axis=1)
            self.reference = np.clip(self.reference - servo_step(trim_sum), 0, cal.REF_MAX)


# Static transfer

def cell_current(dies, cell, trim):
    return np.take_along_axis(dies.cells[:, cell, :], np.asarray(trim)[:, None], axis=1)[:, 0]


def transfer(dies, trims, slot, spare_trim):
    """Current steered to the positive side at every code, with unit slot in the cal path."""
    count = dies.count
    units = np.take_along_axis(dies.cells, trims[:, :, None], axis=2)[:, :, 0]
    spare = cell_current(dies, 0, spare_trim)
    thermometer = np.arange(CODES) >> 4
    on = np.zeros((count, CODES))
    for unit in range(1, CELLS):
        current = spare if unit == slot else units[:, unit]
        on += (thermometer >= unit)[None, :] * current[:, None]
    bits = (np.arange(CODES)[:, None] & 15) >> np.arange(4) & 1
    on += dies.binary @ bits.T
    return on


def stage(stats, differential):
    """Output stage's static transfer, in amperes of differential input."""
    if stats is None:
        return differential
    return np.interp(differential, stats.stage_current, stats.stage_output)


def levels(dies, stats, trims, slot, spare_trim):
    """Differential output at every code: on-cells sink from sump, the rest from sumn."""
    on = transfer(dies, trims, slot, spare_trim)

    # Every cell of the array is on at code 255
    return stage(stats, 2 * on - on[:, -1:])


def endpoint_inl(levels):
    lsb = (levels[..., -1] - levels[..., 0]) / (CODES - 1)
    ideal = levels[..., :1] + lsb[..., None] * np.arange(CODES)
    return (levels - ideal) / lsb[..., None]


def endpoint_dnl(levels):
    lsb = (levels[..., -1] - levels[..., 0]) / (CODES - 1)
    return np.diff(levels, axis=-1) / lsb[..., None] - 1


# Spectrum of the static transfer

SAMPLE_RATE = 10e6
RECORD = 4096
TONE_CYCLES = 409
SLOT_CLOCKS = 18


def tone_codes(record=RECORD, cycles=TONE_CYCLES):
    """Full-scale coherent tone, rounded to codes."""
    phase = 2 * np.pi * cycles * np.arange(record) / record
    return np.clip(np.round(127.5 + 127.5 * np.sin(phase)), 0, CODES - 1).astype(int)


def spectrum(levels, record=RECORD, cycles=TONE_CYCLES, slot_clocks=SLOT_CLOCKS):
    """SFDR and SINAD in dB of each die's output, its rotation states taken in turn, one every slot.

    levels has shape (dies, states, codes). Settling is not in it.
    """
    codes = tone_codes(record, cycles)
    states = levels.shape[1]
    state = (np.arange(record) // slot_clocks) % states
    output = levels[:, state, codes]
    power = np.abs(np.fft.rfft(output - output.mean(axis=1, keepdims=True), axis=1)) ** 2
    fundamental = power[:, cycles]
    others = power.copy()
    others[:, [0, cycles]] = 0
    sfdr = 10 * np.log10(fundamental / others.max(axis=1))
    sinad = 10 * np.log10(fundamental / others.sum(axis=1))
    return sfdr, sinad
