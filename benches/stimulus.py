#!/usr/bin/env python3
# Control stimuli for the whole-macro benches
#
# Writes XSPICE d_source files with the columns rst_n, cal_en, pd, code[7:0],
# and the register port's we, addr[4:0] and wdata[7:0].
# Clock rising edges fall on whole multiples of the period; every control
# changes a quarter period before a rising edge so the controller's setup holds.

import sys
from pathlib import Path

PERIOD = 100e-9
LEAD = 25e-9
BOUNDARY_CODES = [16 * k for k in range(16)] + [255]


class Stimulus:
    def __init__(self):
        self.events = [(0.0, {"rst_n": 0, "cal_en": 0, "pd": 0, "code": 0, "we": 0, "addr": 0, "wdata": 0})]

    def at(self, clock, **changes):
        """Change controls just ahead of the given rising clock edge."""
        self.events.append((clock * PERIOD - LEAD, changes))

    def text(self):
        state, lines = {}, ["* time rst_n cal_en pd code[7:0] we addr[4:0] wdata[7:0]"]
        for time, changes in sorted(self.events, key=lambda event: event[0]):
            state.update(changes)
            bits = [state["rst_n"], state["cal_en"], state["pd"]] + [(state["code"] >> bit) & 1 for bit in range(7, -1, -1)]
            bits += [state["we"]] + [(state["addr"] >> bit) & 1 for bit in range(4, -1, -1)]
            bits += [(state["wdata"] >> bit) & 1 for bit in range(7, -1, -1)]
            lines.append(f"{time:.6e} " + " ".join(f"{bit}s" for bit in bits))
        return "\n".join(lines) + "\n"


# SAR timing of the controller: two clocks a bit, 18-clock slots
BIT_CLOCKS = 2
SLOT_CLOCKS = 18

# Clocks of the calibrate bench; measure.py reads the same table
CALIBRATE = {"raw": 24, "raw_clocks": 1, "enable": 41, "hold": 333, "calibrated": 335, "calibrated_clocks": 1}


def calibrate():
    # Reset with calibration off, raw boundary codes once awake, one pass at mid-scale, calibrated codes.
    # Code 0 comes with the hold, so the first calibrated code does not follow a half-scale step.
    stimulus = Stimulus()
    stimulus.at(3, rst_n=1)
    for index, code in enumerate(BOUNDARY_CODES):
        stimulus.at(CALIBRATE["raw"] + CALIBRATE["raw_clocks"] * index, code=code)
    stimulus.at(CALIBRATE["enable"], code=128, cal_en=1)
    stimulus.at(CALIBRATE["hold"], cal_en=0, code=0)
    for index, code in enumerate(BOUNDARY_CODES):
        stimulus.at(CALIBRATE["calibrated"] + CALIBRATE["calibrated_clocks"] * index, code=code)
    return stimulus


# Clocks at which the tran bench's events start; measure.py reads the same table.
# The steps run with calibration off, so no swap falls in their windows, and
# power-down comes after five slots have written trims.
TRAN = {
    "mid_up": 26, "mid_down": 34, "full_up": 50, "full_down": 58, "step_clocks": 8,
    "enable": 66, "sequence": 100, "pd": 166, "wake": 192, "pd_stopped": 222, "end": 240,
}
SEQUENCE_CODES = [0] + [code for k in range(1, 16) for code in (16 * k - 1, 16 * k)] + [255]


def tran():
    # Steps with calibration off, boundary codes while slots run, then pd, wake and pd with the clock stopped
    stimulus = Stimulus()
    stimulus.at(3, rst_n=1)
    stimulus.at(4, code=127)
    stimulus.at(TRAN["mid_up"], code=128)
    stimulus.at(TRAN["mid_down"], code=127)
    stimulus.at(TRAN["mid_down"] + TRAN["step_clocks"], code=0)
    stimulus.at(TRAN["full_up"], code=255)
    stimulus.at(TRAN["full_down"], code=0)
    stimulus.at(TRAN["enable"], cal_en=1)
    for index, code in enumerate(SEQUENCE_CODES):
        stimulus.at(TRAN["sequence"] + index, code=code)
    stimulus.at(TRAN["sequence"] + len(SEQUENCE_CODES), code=128)
    stimulus.at(TRAN["pd"], pd=1)
    stimulus.at(TRAN["wake"], pd=0)
    stimulus.at(TRAN["pd_stopped"], pd=1)
    return stimulus


MISMATCH = {"zero": 24, "full": 30, "mid": 40, "end": 82}


def mismatch():
    # Static zero and full scale for the LSB and the element currents, then mid-scale while slots 0 and 1 run
    stimulus = Stimulus()
    stimulus.at(3, rst_n=1)
    stimulus.at(MISMATCH["zero"], code=0)
    stimulus.at(MISMATCH["full"], code=255)
    stimulus.at(MISMATCH["mid"], code=128, cal_en=1)
    return stimulus


# Start-up: the supply ramps over the first 100 clocks with reset held, then reset is released
STARTUP = {"release": 100, "end": 130}


def startup():
    stimulus = Stimulus()
    stimulus.at(1, code=128)
    stimulus.at(STARTUP["release"], rst_n=1)
    return stimulus


# The agree bench holds each state for 60 ns: no element, then each of units 1
# to 15 and binary cells 1, 2, 4 and 8 alone, then the codes in order, so that
# no step is larger than two cells
AGREE_HOLD = 60e-9
AGREE_ELEMENTS = 20


def agree_states():
    states = []
    for element in range(AGREE_ELEMENTS):
        states.append([int(element == index + 1) for index in range(19)])
    for code in range(256):
        units = [int(code >> 4 >= unit) for unit in range(1, 16)]
        states.append(units + [(code >> bit) & 1 for bit in range(4)])
    return states


class CellStimulus:
    def text(self):
        lines = ["* time d1 to d15, b0 to b3 of the analog macro"]
        for index, state in enumerate(agree_states()):
            lines.append(f"{index * AGREE_HOLD:.6e} " + " ".join(f"{bit}s" for bit in state))
        return "\n".join(lines) + "\n"


def agree():
    return CellStimulus()


STIMULI = {"calibrate": calibrate, "tran": tran, "mismatch": mismatch, "startup": startup, "agree": agree}


def main(argv):
    if len(argv) != 2:
        print("usage: stimulus.py OUTDIR", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in STIMULI.items():
        (folder / f"{name}.stim").write_text(make().text())
        print(f"wrote {folder / name}.stim")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
