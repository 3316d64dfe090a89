"""Calibration arithmetic of lamcaldac

Integer arithmetic in quarter fine units, exactly as the controller keeps it:
a SAR code m is 4 m quarters, a trim step is 16 quarters (4 fine units) and
the residue saturates at 64 quarters (16 fine units). Unit and spare errors
are absolute codes, so a REF move leaves the spare's stand-in trim alone.
"""

import math
from dataclasses import dataclass, field

FINE = 62.5e-9
LSB = 1e-6
UNITS = 15
BALANCE = 40
CODE_MAX = 63

QUARTERS = 4
TRIM_STEP = 16
SPARE_OFFSET = 8
RESIDUE_MAX = 64
REF_MAX = 255
TRIM_RESET = 2
TRIM_MEAN_SUM = 22.5


def round_steps(quarters):
    """Steps nearest to quarters / 16, halves towards zero so that ties keep the present trim."""
    magnitude = (abs(quarters) + 7) >> 4
    return -magnitude if quarters < 0 else magnitude


def clamp(value, low, high):
    return max(low, min(high, value))


def stand_in_trim(unit_error, spare_error):
    """Spare trim that copies a unit's recorded error, both in quarters."""
    return clamp(round_steps(unit_error - spare_error), -2, 1) + TRIM_RESET


def servo_step(trim_sum):
    """REF fall in quarters: (sum - 22.5) / 7.5 fine units, quarter steps, at most 4, dead band of 2."""
    for low, step in ((30, 4), (28, 3), (26, 2), (25, 1), (21, 0), (20, -1), (18, -2), (16, -3)):
        if trim_sum >= low:
            return step
    return -4


@dataclass
class Controller:
    """Trims, recorded errors, residue and REF as the controller holds them after reset."""
    trims: list = field(default_factory=lambda: [TRIM_RESET] * (UNITS + 1))
    unit_errors: list = field(default_factory=lambda: [QUARTERS * BALANCE] * (UNITS + 1))
    spare_error: int = QUARTERS * BALANCE
    residue: int = 0
    reference: int = QUARTERS * BALANCE
    reference_pending: bool = True

    def measure_spare(self, code):
        measured = QUARTERS * code
        if self.reference_pending:
            # Units not yet measured are taken to sit at REF
            self.reference = clamp(measured - SPARE_OFFSET, 0, REF_MAX)
            self.unit_errors = [self.reference] * (UNITS + 1)
            self.reference_pending = False
        self.spare_error = measured
        self.residue = 0

    def measure_unit(self, unit, code):
        measured = QUARTERS * code
        present = self.trims[unit]
        total = measured - self.reference + self.residue
        steps = clamp(round_steps(-total), -present, 3 - present)
        self.trims[unit] = present + steps
        self.unit_errors[unit] = measured + TRIM_STEP * steps
        self.residue = clamp(total + TRIM_STEP * steps, -RESIDUE_MAX, RESIDUE_MAX)

    def end_pass(self):
        trim_sum = sum(self.trims[1:])
        self.reference = clamp(self.reference - servo_step(trim_sum), 0, REF_MAX)

    def run_pass(self, code_of):
        """One pass of 16 slots; code_of(cell, trim) gives the SAR code of a cell at a trim."""
        self.measure_spare(code_of(0, TRIM_RESET))
        for unit in range(1, UNITS + 1):
            self.measure_unit(unit, code_of(unit, self.trims[unit]))
        self.end_pass()


def sar_code(current, offset):
    """SAR code of a cell current: the code rises by one for each fine unit, from a fitted offset."""
    return clamp(math.floor(offset + current / FINE), 0, CODE_MAX)


def fit_sar_offset(currents, codes, points=400):
    """Offset of the SAR quantiser that reproduces most observed codes, at the middle of its best range."""
    if len(currents) != len(codes) or not currents:
        raise ValueError("one observed code is needed for every current")
    base = min(code - current / FINE for current, code in zip(currents, codes))
    candidates = [base + index / points for index in range(points + 1)]
    scores = [sum(sar_code(current, offset) == code for current, code in zip(currents, codes)) for offset in candidates]
    best = max(scores)
    chosen = [offset for offset, score in zip(candidates, scores) if score == best]
    return (chosen[0] + chosen[-1]) / 2, best


def cell_current(base_currents, trim_step, cell, trim):
    """Current of a cell at a trim, from its current at the reset trim and the trim step."""
    return base_currents[cell] + trim_step * (trim - TRIM_RESET)


def boundary_shift(trims, trim_step):
    """Shift of each boundary code 16k (k = 0 to 15) and of code 255, in amperes, from trims moved off reset.

    Unit k steers to the output from code 16k upwards, so boundary k carries the
    trims of units 1 to k, and code 255 carries all fifteen.
    """
    moved = [trim_step * (trims[unit] - TRIM_RESET) for unit in range(1, UNITS + 1)]
    shifts = [sum(moved[:k]) for k in range(UNITS + 1)]
    return shifts + [sum(moved)]
