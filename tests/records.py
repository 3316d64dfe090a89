# Synthetic bench records with known answers

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from stimulus import BIT_CLOCKS, CALIBRATE, LEAD, MISMATCH, PERIOD, SEQUENCE_CODES, STARTUP, TRAN  # noqa: E402

HIGH = 1.8
STEP = 0.2e-9


def timeline(end, step=STEP):
    return np.arange(0, end, step)


def clock_wave(time):
    """clk pin: rising edges at whole periods, falling edges half a period later."""
    return np.where((time % PERIOD) < PERIOD / 2, HIGH, 0.0)


def first_order(time, events, initial, tau):
    """Output that follows each (time, target) event with time constant tau, which may be an array.

    The record's time step is uniform, so each stretch of constant tau is one
    first-order recursive filter.
    """
    from scipy.signal import lfilter

    target = np.full_like(time, initial)
    for edge, level in sorted(events):
        target[time >= edge] = level
    tau = np.broadcast_to(tau, time.shape)
    step = time[1] - time[0]
    value = np.empty_like(time)
    value[0] = target[0]
    bounds = np.concatenate(([1], np.nonzero(np.diff(tau[1:]))[0] + 2, [len(time)]))
    for start, stop in zip(bounds[:-1], bounds[1:]):
        decay = math.exp(-step / tau[start])
        value[start:stop], _ = lfilter([1 - decay], [1, -decay], target[start:stop], zi=[decay * value[start - 1]])
    return value


def add_conversion(time, strobe, cmp, fine, first_clock, code):
    """One 6-bit conversion: trial bit b from clock first + 2b, strobe high for the half clock after clock first + 2b + 1."""
    decided = 0
    for bit in range(6):
        start = (first_clock + BIT_CLOCKS * bit) * PERIOD
        trial = decided | (1 << (5 - bit))
        keep = code >= trial
        window = (time >= start) & (time < start + BIT_CLOCKS * PERIOD)
        for index in range(6):
            fine[index][window] = HIGH * ((trial >> (5 - index)) & 1)
        rise = start + (BIT_CLOCKS - 1) * PERIOD
        strobe[(time >= rise) & (time < rise + PERIOD / 2)] = HIGH
        cmp[(time >= rise + 2e-9) & (time < rise + 2e-9 + BIT_CLOCKS * PERIOD)] = HIGH * keep
        decided = trial if keep else decided


def sar_waves(time, conversions):
    """Strobe, cmp and fine bits (MSB first) for (first clock, code) conversions."""
    strobe = np.zeros_like(time)
    cmp = np.zeros_like(time)
    fine = [np.zeros_like(time) for _ in range(6)]
    for first_clock, code in conversions:
        add_conversion(time, strobe, cmp, fine, first_clock, code)
    return strobe, cmp, fine


def save(path, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.9g")


# tran

def tran_record(folder, tau=10e-9, wake_tau=100e-9, slow_output=None, dip=0.15, slow=None, latch_shift=2e-9):
    """A first-order macro through the tran stimulus, with latches that switch latch_shift after the edge."""
    time = timeline(TRAN["end"] * PERIOD)
    events = [(measure.latch_edge(4), -1e-3)]
    codes = [("mid_up", 128), ("mid_down", 127)]
    events += [(measure.latch_edge(TRAN[name]), (2 * code - 255) * 1e-3) for name, code in codes]
    events += [(measure.latch_edge(TRAN["mid_down"] + TRAN["step_clocks"]), -0.255),
               (measure.latch_edge(TRAN["full_up"]), 0.255), (measure.latch_edge(TRAN["full_down"]), -0.255),
               ]
    events += [(measure.latch_edge(TRAN["sequence"] + i), (2 * code - 255) * 1e-3) for i, code in enumerate(SEQUENCE_CODES)]
    events.append((measure.latch_edge(TRAN["sequence"] + len(SEQUENCE_CODES)), 1e-3))
    time_constant = np.full_like(time, tau)
    if slow:
        edge = measure.latch_edge(TRAN[slow])
        time_constant[(time >= edge) & (time < edge + TRAN["step_clocks"] * PERIOD)] = 2 * tau
    differential = first_order(time, events, -0.255, time_constant)

    # Outputs pulled to the supply in power-down, each waking with its own time constant
    asleep = (time >= TRAN["pd"] * PERIOD) & (time < TRAN["wake"] * PERIOD - LEAD)
    release = TRAN["wake"] * PERIOD - LEAD
    waking = (time >= release) & (time < TRAN["pd_stopped"] * PERIOD)
    positive = 0.9 + differential / 2
    negative = 0.9 - differential / 2
    for node, sign, constant in ((positive, 1, slow_output == "p"), (negative, -1, slow_output == "n")):
        node[asleep] = HIGH
        decay = np.exp(-(time[waking] - release) / (wake_tau * (3 if constant else 1)))
        node[waking] = 0.9 + sign * 0.5e-3 + (HIGH - 0.9 - sign * 0.5e-3) * decay
    differential = positive - negative
    summing = np.full_like(time, 0.9)
    for name in ("full_up", "full_down"):
        edge = measure.latch_edge(TRAN[name])
        after = (time >= edge) & (time < edge + TRAN["step_clocks"] * PERIOD)
        summing[after] = 0.9 - dip * np.exp(-(time[after] - edge) / tau)
    save(folder / "wave.txt", time, differential, positive, negative, summing, summing)

    # Latches: each toggles at a few falling edges, shifted by latch_shift
    clock = clock_wave(time)
    latches = []
    for cell in range(19):
        edges = [measure.latch_edge(TRAN["sequence"] + 2 * cell + k) + latch_shift for k in (0, 1)]
        latch = np.zeros_like(time)
        latch[(time >= edges[0]) & (time < edges[1])] = HIGH
        latches.append(latch)
    save(folder / "latches.txt", time, clock, *latches)
    return time


# mismatch

def mismatch_record(folder, codes, currents, static, swap_step_lsb=0.1):
    """Cells from 0 upwards converted in turn at the given codes with the given currents; static currents at full scale."""
    first_slot = MISMATCH["mid"] + 1
    time = timeline(max(MISMATCH["end"], first_slot + 18 * len(codes) + 2) * PERIOD, 0.5e-9)
    clock = clock_wave(time)
    conversions = [(first_slot + 18 * cell + 4, code) for cell, code in enumerate(codes)]
    strobe, cmp, fine = sar_waves(time, conversions)
    withdrawn = [np.zeros_like(time) for _ in range(4)]
    monitors = [np.full_like(time, -value) for value in static]
    for cell in range(len(codes)):
        span = (time >= (first_slot + 18 * cell) * PERIOD + 2e-9) & (time < (first_slot + 18 * (cell + 1)) * PERIOD + 2e-9)
        withdrawn[cell][span] = HIGH
        monitors[cell][span] = -currents[cell]
    lsb = 2e-3
    differential = np.full_like(time, -0.255)
    differential[time >= measure.latch_edge(MISMATCH["full"])] = 0.255
    differential[time >= measure.latch_edge(MISMATCH["mid"])] = 1e-3
    differential[time >= measure.latch_edge(first_slot + 18) + 5e-9] += swap_step_lsb * lsb
    save(folder / "sar.txt", time, differential, clock, strobe, cmp, *withdrawn, *fine)
    save(folder / "currents.txt", time, *monitors)


# calibrate

def calibrate_record(folder, base, step, trims=None, codes=None, after_levels=None, offset=40.3, extra_codes=(),
                     pass_end=None, end=None):
    """One pass of the calibration arithmetic on unit currents, as the calibrate bench would record it."""
    from model import calibration

    end = end if end is not None else (CALIBRATE["calibrated"] + CALIBRATE["calibrated_clocks"] * 17 + 1) * PERIOD
    time = timeline(end, 0.5e-9)
    if codes is None:
        codes = [calibration.sar_code(current, offset - 16e-6 / calibration.FINE) for current in base]
    controller = calibration.Controller()
    controller.run_pass(lambda cell, trim: codes[cell])
    trims = list(trims) if trims is not None else controller.trims
    gain = 1000.0
    binary = 15.0e-6
    raw_levels = [gain * sum(base[1:k + 1]) - 0.255 for k in range(16)] + [gain * (sum(base[1:16]) + binary) - 0.255]
    if after_levels is None:
        shifts = calibration.boundary_shift(trims, step)
        after_levels = [level + gain * shift for level, shift in zip(raw_levels, shifts)]
    differential = np.zeros_like(time)
    for first, clocks, levels in ((CALIBRATE["raw"], CALIBRATE["raw_clocks"], raw_levels),
                                  (CALIBRATE["calibrated"], CALIBRATE["calibrated_clocks"], after_levels)):
        for index, level in enumerate(levels):
            edge = measure.latch_edge(first + clocks * index)
            differential[(time >= edge) & (time < edge + clocks * PERIOD)] = level

    # Conversions of the pass, then any of the next pass
    first_slot = CALIBRATE["enable"] + 1
    conversions = [(first_slot + 18 * cell + 4, code) for cell, code in enumerate(list(codes) + list(extra_codes))]
    strobe, cmp, fine = sar_waves(time, conversions)
    pass_end = pass_end if pass_end is not None else (first_slot + 18 * 16) * PERIOD
    pass_done = np.where((time >= pass_end) & (time < pass_end + PERIOD), HIGH, 0.0)
    save(folder / "wave.txt", time, differential, pass_done, strobe, cmp, *fine)

    # Trims from the calibrated phase on, and the cell currents before and after
    calibrated = measure.latch_edge(CALIBRATE["calibrated"])
    bits = []
    for name in ("t1", "t2"):
        for unit in range(1, 16):
            value = trims[unit] & 1 if name == "t1" else trims[unit] >> 1
            wave = np.full_like(time, HIGH * (name == "t2"))
            wave[time >= calibrated - 10e-6] = HIGH * value
            bits.append(wave)
    save(folder / "trims.txt", time, *bits)
    monitors = []
    for cell in range(16):
        current = np.full_like(time, base[cell])
        current[time >= calibrated] = base[cell] + step * (trims[cell] - 2)
        monitors.append(-current)
    save(folder / "currents.txt", time, *monitors)
    return controller


# startup

def startup_record(folder, tau=200e-9, initial=-0.1, final=1e-3, common=0.9, end=None):
    end = end if end is not None else STARTUP["end"] * PERIOD
    time = timeline(end, 1e-9)
    release = STARTUP["release"] * PERIOD - LEAD
    differential = np.where(time < release, initial, final + (initial - final) * np.exp(-(time - release) / tau))
    save(folder / "wave.txt", time, differential, np.full_like(time, common))
