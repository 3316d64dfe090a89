#!/usr/bin/env python3
# Bench figures of lamcaldac

import math
import os
import sys

import numpy as np

from stimulus import CALIBRATE, LEAD, MISMATCH, PERIOD, SEQUENCE_CODES, TRAN

LSB_DIFF = 2e-3
FINE = 62.5e-9
BOUNDARY_CODES = [16 * k for k in range(16)] + [255]


class MeasureError(Exception):
    pass


def read_columns(path, columns):
    """Rows of numbers from an ngspice wrdata file, as arrays of the given count of columns."""
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if len(values) != columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            if not all(map(math.isfinite, values)):
                raise MeasureError(f"{path}:{number}: not finite")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return np.array(rows).T


def endpoint_inl(codes, levels):
    """INL in LSB of each level against the line through the first and last code."""
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.shape != levels.shape or len(codes) < 3:
        raise MeasureError("INL needs at least three codes, one level each")
    if not np.all(np.diff(codes) > 0):
        raise MeasureError("codes must rise")
    lsb = (levels[-1] - levels[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise MeasureError(f"the transfer does not rise (LSB of {lsb:g})")
    line = levels[0] + lsb * (codes - codes[0])
    return (levels - line) / lsb, lsb


def endpoint_dnl(levels):
    """DNL in LSB of every step of a full code ramp, with the endpoint LSB."""
    levels = np.asarray(levels, dtype=float)
    steps = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise MeasureError(f"the transfer does not rise (LSB of {lsb:g})")
    return steps / lsb - 1


def settling_time(time, value, edge, end, expected_step, tolerance, final_window=20e-9, step_tolerance=0.25):
    """Time from edge until value last leaves the band of tolerance about its final value."""
    time = np.asarray(time)
    value = np.asarray(value)
    inside = (time >= edge) & (time <= end)
    if inside.sum() < 10:
        raise MeasureError(f"too few points between {edge:g} and {end:g} s")
    before = value[(time < edge) & (time >= edge - final_window)]
    tail = (time >= end - final_window) & (time <= end)
    if before.size == 0 or tail.sum() == 0:
        raise MeasureError("no samples before the edge or at the end of the window")
    initial, final = before.mean(), value[tail].mean()
    step = final - initial
    if abs(step - expected_step) > step_tolerance * abs(expected_step):
        raise MeasureError(f"step of {step:g} V where {expected_step:g} V was expected")
    outside = inside & (np.abs(value - final) > tolerance)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if time[last] >= end - final_window:
        raise MeasureError("the output has not settled by the end of the window")
    return time[min(last + 1, len(time) - 1)] - edge


def rejection_db(ripple, response):
    """Supply rejection in dB from the ripple amplitude and the differential response."""
    if ripple <= 0 or response < 0:
        raise MeasureError("ripple must be positive and the response not negative")
    if response == 0:
        raise MeasureError("no response at all: the path is broken")
    return 20 * math.log10(ripple / response)


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return value[inside].mean()


def latch_edge(clock):
    """The falling clk edge at which the code registered at this rising edge reaches the cells."""
    return clock * PERIOD + PERIOD / 2


def tran(folder):
    """Settling, converted error, summing-node dip and wake of the tran bench."""
    time, differential, positive, negative, summing_p, summing_n = read_columns(os.path.join(folder, "wave.txt"), 6)
    figures = {}

    # Mid-scale steps; the raw 127-to-128 carry may be well short of one LSB
    mid = []
    for name, sign in (("mid_up", 1), ("mid_down", -1)):
        edge = latch_edge(TRAN[name])
        mid.append(settling_time(time, differential, edge, edge + 1e-6 - 5e-9, sign * LSB_DIFF, LSB_DIFF / 2, step_tolerance=0.75))
    figures["settle_mid_ns"] = max(mid) * 1e9

    # Full-scale steps and the summing-node dip
    full, dip = [], []
    for name, sign in (("full_up", 1), ("full_down", -1)):
        edge = latch_edge(TRAN[name])
        full.append(settling_time(time, differential, edge, edge + 1e-6 - 5e-9, sign * 255 * LSB_DIFF, LSB_DIFF / 2))
        for node in (summing_p, summing_n):
            inside = (time >= edge) & (time <= edge + 1e-6)
            final = window_mean(time, node, edge + 1e-6 - 20e-9, edge + 1e-6)
            dip.append(np.abs(node[inside] - final).max())
    figures["settle_full_ns"] = max(full) * 1e9
    figures["dip_mv"] = max(dip) * 1e3

    # Boundary codes at 10 MS/s against the static endpoint line
    zero = window_mean(time, differential, latch_edge(TRAN["full_up"]) - 200e-9, latch_edge(TRAN["full_up"]) - 10e-9)
    full_scale = window_mean(time, differential, latch_edge(TRAN["full_down"]) - 200e-9, latch_edge(TRAN["full_down"]) - 10e-9)
    lsb = (full_scale - zero) / 255
    if lsb < LSB_DIFF / 2:
        raise MeasureError(f"the static full-scale swing is {full_scale - zero:g} V")
    errors = []
    for index, code in enumerate(SEQUENCE_CODES):
        sample = np.interp(latch_edge(TRAN["sequence"] + index) + 95e-9, time, differential)
        errors.append((sample - (zero + lsb * code)) / lsb)
    print(f"converted errors: {' '.join(f'{x:+.2f}' for x in errors)}")
    figures["convert_error_lsb"] = np.abs(errors).max()

    # Wake: both outputs back within 0.5 LSB of their mid-scale level
    release = TRAN["wake"] * PERIOD - LEAD
    end = TRAN["pd_stopped"] * PERIOD - LEAD - 100e-9
    inside = (time >= release) & (time <= end)
    away = np.zeros(inside.sum(), dtype=bool)
    for node in (positive, negative):
        final = window_mean(time, node, end - 200e-9, end)
        away |= np.abs(node[inside] - final) > LSB_DIFF / 4
    if not away.any():
        raise MeasureError("the outputs never left mid-scale in power-down")
    last = time[inside][np.nonzero(away)[0][-1]]
    if last >= end - 200e-9:
        raise MeasureError("the outputs have not settled after wake")
    figures["wake_us"] = (last - release) * 1e6
    return figures


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    found = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return [time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]) for i in found]


def sar_conversions(time, strobe, cmp, fine_bits, level):
    """(start, end, code) of each conversion: six strobes, MSB first, cmp high keeps the trial bit.

    A conversion that the end of the record cuts short is dropped.
    """
    rises, falls = crossings(time, strobe, level), crossings(time, strobe, level, rising=False)
    pulses = [(rise, next(fall for fall in falls if fall > rise)) for rise in rises if any(fall > rise for fall in falls)]
    groups, current = [], []
    for pulse in pulses:
        if current and pulse[0] - current[-1][0] > 4 * PERIOD:
            groups.append(current)
            current = []
        current.append(pulse)
    if current:
        groups.append(current)
    if groups and len(groups[-1]) < 6 and groups[-1][-1][1] > time[-1] - 6 * 3 * PERIOD:
        groups.pop()
    conversions = []
    for group in groups:
        if len(group) != 6:
            raise MeasureError(f"a conversion at {group[0][0]:g} s has {len(group)} strobes, not 6")
        rise, fall = group[-1]
        trial = sum(int(np.interp((rise + fall) / 2, time, bit) > level) << (5 - index) for index, bit in enumerate(fine_bits))
        kept = np.interp(fall - 5e-9, time, cmp) > level
        conversions.append((group[0][0] - 3 * PERIOD, fall, trial if kept else trial - 1))
    return conversions


def mismatch(folder):
    """SAR code difference of the spare and unit 1 against their currents, and the first spare swap."""
    columns = read_columns(os.path.join(folder, "sar.txt"), 17)
    time, differential, clock, strobe, cmp = columns[:5]
    withdrawn, fine_bits, currents = columns[5:9], columns[9:15], columns[15:17]
    level = clock.max() / 2
    conversions = sar_conversions(time, strobe, cmp, fine_bits, level)
    codes, means = [], []
    for cell in (0, 1):
        spans = [(start, end, code) for start, end, code in conversions if np.interp((start + end) / 2, time, withdrawn[cell]) > level]
        if not spans:
            raise MeasureError(f"cell {cell} was never converted")
        start, end, code = spans[0]
        codes.append(code)
        means.append(window_mean(time, currents[cell], start, end))
    print(f"codes {codes[0]} and {codes[1]}, currents {means[0] * 1e6:.4f} and {means[1] * 1e6:.4f} uA")
    figures = {"sar_error_fine": abs((codes[1] - codes[0]) - (means[1] - means[0]) / FINE)}

    # Spare swapped in for unit 1, all trims at reset
    zero = window_mean(time, differential, latch_edge(MISMATCH["full"]) - 250e-9, latch_edge(MISMATCH["full"]) - 10e-9)
    full_scale = window_mean(time, differential, latch_edge(MISMATCH["mid"]) - 250e-9, latch_edge(MISMATCH["mid"]) - 10e-9)
    lsb = (full_scale - zero) / 255
    if lsb < LSB_DIFF / 2:
        raise MeasureError(f"the static full-scale swing is {full_scale - zero:g} V")
    leaves = crossings(time, withdrawn[1], level)
    if not leaves:
        raise MeasureError("unit 1 never left the output")
    swap = next(edge for edge in crossings(time, clock, level, rising=False) if edge > leaves[0])
    step = window_mean(time, differential, swap + 250e-9, swap + 350e-9) - window_mean(time, differential, swap - 100e-9, swap - 10e-9)
    figures["swap_lsb"] = abs(step) / lsb
    return figures


def psrr(folder):
    """Differential supply rejection at 1 MHz for a 1 V ripple."""
    columns = read_columns(os.path.join(folder, "rejection.txt"), 2)
    return {"diff_db": rejection_db(1.0, float(columns[1][-1]))}


def boundary_levels(time, differential, first, clocks):
    """Each boundary code's level, averaged over the last 90 ns before the next code."""
    levels = []
    for index in range(len(BOUNDARY_CODES)):
        stop = latch_edge(first + clocks * index) + clocks * PERIOD - 10e-9
        if stop > time[-1]:
            raise MeasureError(f"the record ends at {time[-1]:g} s, before boundary code {BOUNDARY_CODES[index]}")
        levels.append(window_mean(time, differential, stop - 90e-9, stop))
    return levels


def calibrate(folder):
    """Segment-boundary INL before and after one calibration pass."""
    time, differential, pass_done = read_columns(os.path.join(folder, "wave.txt"), 3)
    hold = CALIBRATE["hold"] * PERIOD - LEAD
    ends = crossings(time, pass_done, 0.8)
    if not ends or ends[0] > hold:
        raise MeasureError("the calibration pass had not ended when calibration was held")
    raw, _ = endpoint_inl(BOUNDARY_CODES, boundary_levels(time, differential, CALIBRATE["raw"], CALIBRATE["raw_clocks"]))
    after, _ = endpoint_inl(BOUNDARY_CODES, boundary_levels(time, differential, CALIBRATE["calibrated"], CALIBRATE["calibrated_clocks"]))
    print(f"pass ended at {ends[0] * 1e6:.3f} us")
    print(f"raw INL by boundary: {' '.join(f'{x:+.3f}' for x in raw)}")
    print(f"calibrated INL by boundary: {' '.join(f'{x:+.3f}' for x in after)}")
    return {"inl_raw_lsb": np.abs(raw).max(), "inl_lsb": np.abs(after).max()}


def main(argv):
    modes = {"calibrate": calibrate, "tran": tran, "psrr": psrr, "mismatch": mismatch}
    if len(argv) != 2 or argv[1] not in modes:
        print(f"usage: measure.py {'|'.join(modes)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = modes[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
