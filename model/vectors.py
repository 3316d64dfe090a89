"""Vectors for the controller bench, written from a model die

decisions.hex  64 words of 64 bits, word 4 cell + trim: bit j is cmp while the
               fine DAC holds code j with that cell at that trim in the cal path
codes.hex      sample codes, one a clock, repeated by the bench
slots.txt      one line a slot write, in order from reset:
               pass slot code reference trim stand_in
               (code: SAR result; reference: REF after the write, quarters;
               trim: the measured cell's trim after the write; stand_in: the
               spare's trim for the next slot)
"""

import os
import sys

import numpy as np

from model import calibration as cal
from model import dies as model

PASSES = 18
CODE_RECORD = 4096
# A die whose every case in coverage() occurs, with a servo that settles
SEED = 30


def logic_statistics():
    """Cells spread wide enough that trims reach 0 and 3, the residue saturates and a SAR code reaches 63."""
    trims = 16e-6 + 4 * model.FINE * (np.arange(4) - 1.5)
    current = np.linspace(-255e-6, 255e-6, 511)
    return model.Statistics(
        trim_current=trims, main_sigma=0.03, step_sigma=np.array([0.01, 0.014]) * 4 * model.FINE,
        binary_sum_mean=0.0, binary_sum_sigma=0.0025,
        binary_split_mean=model.BINARY_WEIGHTS / 15, binary_split_sigma=np.full(4, 0.001),
        fine_mean=model.FINE * 2.0 ** np.arange(6), fine_gain_sigma=0.01, fine_sigma=0.01 / np.sqrt(2.0 ** np.arange(6)),
        mirror_mean=16e-6 - cal.BALANCE * model.FINE, mirror_sigma=0.3 * model.FINE,
        offset_mean=0.0, offset_sigma=0.2, drift_mean=0.0, drift_sigma=0.0, noise=0.0,
        stage_current=current, stage_output=1e3 * current)


def decision_table(die):
    """cmp for every cell, trim and fine code of one die, offset included, no noise."""
    codes = np.arange(64)
    fine = model.fine_current(die.fine[0], codes)
    table = np.zeros((model.CELLS, 4, 64), dtype=bool)
    for cell in range(model.CELLS):
        for trim in range(4):
            margin = (die.cells[0, cell, trim] - die.mirror[0] - fine) / model.FINE + die.offset[0]
            table[cell, trim] = margin > 0
    return table


def sar(table, cell, trim):
    """Successive approximation against the decision table, as the controller runs it."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if table[cell, trim, trial]:
            code = trial
    return code


def expected_slots(table, passes=PASSES):
    controller = cal.Controller()
    lines = []
    saturated = 0
    for number in range(1, passes + 1):
        code = sar(table, 0, cal.TRIM_RESET)
        controller.measure_spare(code)
        stand_in = cal.stand_in_trim(controller.unit_errors[1], controller.spare_error)
        lines.append((number, 0, code, controller.reference, cal.TRIM_RESET, stand_in))
        for unit in range(1, cal.UNITS + 1):
            code = sar(table, unit, controller.trims[unit])
            controller.measure_unit(unit, code)
            saturated += abs(controller.residue) == cal.RESIDUE_MAX
            if unit == cal.UNITS:
                controller.end_pass()
                stand_in = cal.TRIM_RESET
            else:
                stand_in = cal.stand_in_trim(controller.unit_errors[unit + 1], controller.spare_error)
            lines.append((number, unit, code, controller.reference, controller.trims[unit], stand_in))
    return lines, saturated


def coverage(lines, saturated):
    """The cases that the bench needs and the sequence misses."""
    passes = max(line[0] for line in lines)
    rails = [any(line[2] in (0, cal.CODE_MAX) for line in lines if line[0] == number) for number in range(1, passes + 1)]
    moves = [line[3] != previous[3] for previous, line in zip(lines, lines[1:]) if line[1] == cal.UNITS]
    needs = {
        "the spare's first code lies more than two fine units from the balance code": abs(lines[0][2] - cal.BALANCE) > 2,
        "the servo moves REF in passes 1 and 3": len(moves) > 2 and moves[0] and moves[2],
        "a SAR code at 0 or 63 in some passes but not all": any(rails) and not all(rails),
        "unit trims reach every value": {line[4] for line in lines if line[1]} == {0, 1, 2, 3},
        "stand-in trims reach every value": {line[5] for line in lines} == {0, 1, 2, 3},
        "the residue saturates": saturated > 0,
    }
    return [need for need, met in needs.items() if not met]


def write(folder, seed=SEED):
    rng = np.random.default_rng(seed)
    die = model.draw(logic_statistics(), 1, rng)
    table = decision_table(die)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "decisions.hex"), "w") as handle:
        for cell in range(model.CELLS):
            for trim in range(4):
                word = sum(int(bit) << index for index, bit in enumerate(table[cell, trim]))
                handle.write(f"{word:016x}\n")
    codes = rng.integers(0, 256, CODE_RECORD)
    codes[:256] = np.arange(256)
    with open(os.path.join(folder, "codes.hex"), "w") as handle:
        handle.writelines(f"{code:02x}\n" for code in codes)
    slots, saturated = expected_slots(table)
    with open(os.path.join(folder, "slots.txt"), "w") as handle:
        handle.writelines(" ".join(str(int(value)) for value in line) + "\n" for line in slots)
    return slots, saturated


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.vectors FOLDER", file=sys.stderr)
        return 2
    slots, saturated = write(argv[1])
    trims = sorted({line[4] for line in slots if line[1]})
    print(f"wrote {len(slots)} slot writes over {PASSES} passes; unit trims seen {trims}, residue saturated {saturated} times")
    missing = coverage(slots, saturated)
    for need in missing:
        print(f"error: the vectors miss a case the bench needs: {need}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
