"""Calibration of many dies from reset, scored over rotation states"""

from dataclasses import dataclass, field

import numpy as np

from model import calibration as cal
from model import dies as model

PASSES_BEFORE_SCORE = 3
SPARE = 0


@dataclass
class State:
    """Cell controls of one rotation state, one row a die."""
    label: str
    trims: np.ndarray
    slot: int
    spare_trim: np.ndarray


@dataclass
class Score:
    inl: np.ndarray = None          # worst |INL| of each die over the states scored
    dnl: np.ndarray = None
    worst_state: list = None        # index into states of each die's worst INL
    states: list = field(default_factory=list)

    def add(self, state, levels):
        inl = np.abs(model.endpoint_inl(levels)).max(axis=1)
        dnl = np.abs(model.endpoint_dnl(levels)).max(axis=1)
        index = len(self.states)
        self.states.append(state)
        if self.inl is None:
            self.inl, self.dnl = inl, dnl
            self.worst_state = np.full(len(inl), index)
            return
        worse = inl > self.inl
        self.worst_state = np.where(worse, index, self.worst_state)
        self.inl = np.maximum(self.inl, inl)
        self.dnl = np.maximum(self.dnl, dnl)


class Measurement:
    """SAR conversions with the comparator offset of the present temperature."""

    def __init__(self, dies, stats, rng, exact=False):
        self.dies = dies
        self.rng = rng
        self.exact = exact
        self.noise = 0.0 if exact or stats is None else stats.noise
        self.temperature = np.zeros(dies.count)
        self.lsb = dies.fine.sum(axis=1) / 63

    def drift(self, kelvin):
        """Move every die's temperature by plus or minus kelvin, at random."""
        self.temperature = self.temperature + kelvin * self.rng.choice([-1.0, 1.0], self.dies.count)

    def code(self, current):
        if self.exact:
            return (current - self.dies.mirror) / self.lsb
        offset = self.dies.offset + self.dies.drift * self.temperature
        return model.convert(self.dies, current, offset, self.noise, self.rng)


def run_pass(dies, controllers, measurement, stats=None, score=None, label="", servo=True):
    """One pass of 16 slots; each slot's state is scored before its write."""
    count = dies.count
    reset_trim = np.full(count, cal.TRIM_RESET)
    if score is not None:
        score.add(State(label + " slot 0", controllers.trims.copy(), 0, reset_trim),
                  model.levels(dies, stats, controllers.trims, 0, reset_trim))
    controllers.measure_spare(measurement.code(model.cell_current(dies, SPARE, reset_trim)))
    for unit in range(1, cal.UNITS + 1):
        spare_trim = controllers.stand_in(unit)
        if score is not None:
            score.add(State(f"{label} slot {unit}", controllers.trims.copy(), unit, spare_trim),
                      model.levels(dies, stats, controllers.trims, unit, spare_trim))
        controllers.measure_unit(unit, measurement.code(model.cell_current(dies, unit, controllers.trims[:, unit])))
    controllers.end_pass(servo)


def force_reference_move(controllers):
    """REF moved by one fine unit after the pass, towards a unit trim sum of 22.5."""
    trim_sum = controllers.trims[:, 1:].sum(axis=1)
    fall = np.where(trim_sum * 2 >= 45, cal.QUARTERS, -cal.QUARTERS)
    controllers.reference = np.clip(controllers.reference - fall, 0, cal.REF_MAX)


def schedule(dies, stats, rng, progress=None, exact=False, score_passes=True):
    """Three passes from reset, then the scored passes: the fourth, one after a REF move, one after a wake."""
    controllers = model.Controllers(dies.count, exact=exact)
    measurement = Measurement(dies, stats, rng, exact=exact)
    score = Score() if score_passes else None
    for number in range(1, PASSES_BEFORE_SCORE + 1):
        if progress:
            progress(f"pass {number} from reset")
        run_pass(dies, controllers, measurement)
        measurement.drift(model.PASS_DRIFT_C)

    if progress:
        progress("pass 4, every rotation state scored")
    run_pass(dies, controllers, measurement, stats, score, "pass 4", servo=False)
    force_reference_move(controllers)
    measurement.drift(model.PASS_DRIFT_C)

    if progress:
        progress("pass 5, after a REF move of one fine unit, scored")
    run_pass(dies, controllers, measurement, stats, score, "pass 5")

    # Power down and wake with REF, trims and errors kept
    measurement.drift(model.WAKE_DRIFT_C)
    if progress:
        progress("pass 6, the first after a wake, scored")
    run_pass(dies, controllers, measurement, stats, score, "pass 6")
    return score, controllers


def raw_levels(dies, stats):
    """Reset trims and no rotation: the spare sits in the cal path."""
    trims = np.full((dies.count, model.CELLS), cal.TRIM_RESET)
    return model.levels(dies, stats, trims, 0, trims[:, 0])
