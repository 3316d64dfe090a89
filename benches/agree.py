"""Model against transistors on one mismatch sample"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import calibration as cal  # noqa: E402
from model import dies as model  # noqa: E402

ELEMENTS = 20
HOLD = 60e-9
SAMPLE_BEFORE_END = 5e-9


def settled_levels(path):
    """Output at the end of each state's hold, one value a state."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"error: {os.path.basename(path)}: {error}")
    states = model.CODES + ELEMENTS
    if data.shape[1] != 2 or not np.all(np.isfinite(data)) or data[-1, 0] < states * HOLD - SAMPLE_BEFORE_END:
        raise SystemExit(f"error: {os.path.basename(path)} does not cover the {states} states")
    times = (np.arange(states) + 1) * HOLD - SAMPLE_BEFORE_END
    return np.interp(times, data[:, 0], data[:, 1])


def model_levels(elements):
    """The model's equations fed with the element currents: units at trim 2, spare in the cal path."""
    die = model.ideal_dies()
    die.cells[0, 1:, cal.TRIM_RESET] = elements[1:16]
    die.binary[0] = elements[16:20]
    trims = np.full((1, model.CELLS), cal.TRIM_RESET)
    return model.levels(die, None, trims, 0, trims[:, 0])[0]


def main(folder):
    levels = settled_levels(os.path.join(folder, "agree_output.txt"))
    swept, transistors = levels[:ELEMENTS], levels[ELEMENTS:]

    # One element on against none: twice its current through the feedback resistor
    elements = (swept - swept[0]) / 2
    inl_transistors = model.endpoint_inl(transistors)
    inl_model = model.endpoint_inl(model_levels(elements))
    difference = np.abs(inl_transistors - inl_model)
    worst = int(np.argmax(difference))
    print(f"transistor INL {np.abs(inl_transistors).max():.4f} LSB, model INL {np.abs(inl_model).max():.4f} LSB")
    print(f"largest difference at code {worst}: {inl_transistors[worst]:+.4f} against {inl_model[worst]:+.4f} LSB")
    print(f"inl_diff_lsb = {difference.max():.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
