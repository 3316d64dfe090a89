#!/usr/bin/env python3
# Bench figures of lamcaldac

import math
import os
import sys
from pathlib import Path

import numpy as np

from stimulus import BIT_CLOCKS, CALIBRATE, LEAD, MISMATCH, PERIOD, SEQUENCE_CODES, STARTUP, TRAN

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import calibration  # noqa: E402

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

    # Interpolate where the error enters the band between the two samples
    before_error, after_error = abs(value[last] - final), abs(value[last + 1] - final)
    share = (before_error - tolerance) / (before_error - after_error) if before_error > after_error else 1.0
    return time[last] + share * (time[last + 1] - time[last]) - edge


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
    """Settling, converted error, summing-node dip, wake and latch timing of the tran bench."""
    time, differential, positive, negative, summing_p, summing_n = read_columns(os.path.join(folder, "wave.txt"), 6)
    figures = {}
    window = TRAN["step_clocks"] * PERIOD

    # Mid-scale steps; the raw 127-to-128 carry may be well short of one LSB
    mid = []
    for name, sign in (("mid_up", 1), ("mid_down", -1)):
        edge = latch_edge(TRAN[name])
        mid.append(settling_time(time, differential, edge, edge + window - 5e-9, sign * LSB_DIFF, LSB_DIFF / 2, step_tolerance=0.75))
    figures["settle_mid_ns"] = max(mid) * 1e9

    # Full-scale steps and the summing-node dip
    full, dip = [], []
    for name, sign in (("full_up", 1), ("full_down", -1)):
        edge = latch_edge(TRAN[name])
        full.append(settling_time(time, differential, edge, edge + window - 5e-9, sign * 255 * LSB_DIFF, LSB_DIFF / 2))
        for node in (summing_p, summing_n):
            inside = (time >= edge) & (time <= edge + window)
            final = window_mean(time, node, edge + window - 20e-9, edge + window)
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
    figures["wake_us"] = wake_time(time, (positive, negative), TRAN["pd"], TRAN["wake"], TRAN["pd_stopped"])

    figures.update(latch_timing(*read_columns(os.path.join(folder, "latches.txt"), 21)))
    return figures


def wake_time(time, outputs, pd_clock, wake_clock, end_clock):
    """Time from the release of pd until every output stays within 0.5 LSB of its level before pd.

    Each single-ended output moves by half the differential step, so 0.5 LSB is a
    quarter of LSB_DIFF on each.
    """
    asleep = pd_clock * PERIOD - LEAD
    release = wake_clock * PERIOD - LEAD
    end = end_clock * PERIOD - LEAD
    inside = (time >= release) & (time <= end)
    away = np.zeros(inside.sum(), dtype=bool)
    for output in outputs:
        before = window_mean(time, output, asleep - 300e-9, asleep - 10e-9)
        away |= np.abs(output[inside] - before) > LSB_DIFF / 4
    if not away.any():
        raise MeasureError("the outputs never left their level in power-down")
    last = np.nonzero(away)[0][-1]
    if time[inside][last] >= end - 200e-9:
        raise MeasureError("the outputs have not returned to their level before power-down")
    return (time[inside][last + 1] - release) * 1e6


def latch_timing(time, clock, *latches):
    """Each steer latch's switching instants against the clk pin's edges.

    A latch must pass a code at the falling edge; a crossing nearer after a
    rising edge means the code went through while the latch should be closed.
    """
    level = clock.max() / 2
    falls = np.array(crossings(time, clock, level, rising=False))
    rises = np.array(crossings(time, clock, level))
    if len(falls) < 2 or len(rises) < 2:
        raise MeasureError("the clock record has too few edges")
    after_fall, at_rising = [], 0
    for latch in latches:
        for instant in crossings(time, latch, level) + crossings(time, latch, level, rising=False):
            if instant < falls[0]:
                continue
            last_fall = falls[falls <= instant]
            last_rise = rises[rises <= instant]
            if not last_fall.size or (last_rise.size and last_rise[-1] > last_fall[-1]):
                at_rising += 1
            else:
                after_fall.append(instant - last_fall[-1])
    if not after_fall and not at_rising:
        raise MeasureError("no steer latch switched in the record")
    print(f"latch switchings: {len(after_fall)} at falling edges, {at_rising} at rising edges")
    figures = {"latch_at_rising": at_rising}
    if after_fall:
        figures["latch_delay_ns"] = max(after_fall) * 1e9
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
    if groups and len(groups[-1]) < 6 and groups[-1][-1][1] > time[-1] - 6 * BIT_CLOCKS * PERIOD:
        groups.pop()
    conversions = []
    for group in groups:
        if len(group) != 6:
            raise MeasureError(f"a conversion at {group[0][0]:g} s has {len(group)} strobes, not 6")
        rise, fall = group[-1]
        trial = sum(int(np.interp((rise + fall) / 2, time, bit) > level) << (5 - index) for index, bit in enumerate(fine_bits))
        kept = np.interp(fall - 5e-9, time, cmp) > level
        conversions.append((group[0][0] - BIT_CLOCKS * PERIOD, fall, trial if kept else trial - 1))
    return conversions


def cell_currents(folder, columns=17):
    """Time and the sixteen cell currents, positive into the cells."""
    time, *monitors = read_columns(os.path.join(folder, "currents.txt"), columns)
    return time, [-monitor for monitor in monitors]


def worst_pair_error(codes, currents):
    """Worst difference over every pair of cells between their code difference and current difference, in fine units."""
    if len(codes) < 2 or len(codes) != len(currents):
        raise MeasureError("at least two converted cells, each with its current, are needed")
    return max(abs((codes[i] - codes[j]) - (currents[i] - currents[j]) / FINE)
               for i in range(len(codes)) for j in range(i + 1, len(codes)))


def mismatch(folder):
    """SAR codes of every converted cell against their currents, and the spare's swap for every unit."""
    columns = read_columns(os.path.join(folder, "sar.txt"), 15)
    time, differential, clock, strobe, cmp = columns[:5]
    withdrawn, fine_bits = columns[5:9], columns[9:15]
    current_time, currents = cell_currents(folder)
    if len(current_time) != len(time) or np.any(current_time != time):
        raise MeasureError("the SAR record and the current record differ in time")
    level = clock.max() / 2

    # Codes of every cell converted, against its current while converted
    codes, means = [], []
    for start, end, code in sar_conversions(time, strobe, cmp, fine_bits, level):
        cells = [cell for cell in range(4) if np.interp((start + end) / 2, time, withdrawn[cell]) > level]
        if len(cells) != 1:
            raise MeasureError(f"the conversion at {start:g} s has {len(cells)} cells in the cal path")
        codes.append(code)
        means.append(window_mean(time, currents[cells[0]], start, end))
        print(f"cell {cells[0]}: code {code}, {means[-1] * 1e6:.4f} uA")
    figures = {"sar_error_fine": worst_pair_error(codes, means)}

    # Spare against every unit, all at the reset trim, from static currents at full scale
    static = [window_mean(time, current, latch_edge(MISMATCH["full"]) + 300e-9, latch_edge(MISMATCH["mid"]) - 10e-9) for current in currents]
    lsb_current = np.mean(static[1:]) / 16
    swaps = [abs(static[0] - static[unit]) / lsb_current for unit in range(1, 16)]

    # Spare swapped in for unit 1 at the output, for comparison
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
    print(f"swap by currents: {' '.join(f'{x:.3f}' for x in swaps)} LSB; unit 1 at the output {abs(step) / lsb:.3f} LSB")
    figures["swap_lsb"] = max(max(swaps), abs(step) / lsb)
    return figures


def psrr(folder):
    """Differential supply rejection at 1 MHz for a 1 V ripple."""
    columns = read_columns(os.path.join(folder, "rejection.txt"), 2)
    return {"diff_db": rejection_db(1.0, float(columns[1][-1]))}


def boundary_levels(time, differential, first, clocks, window=35e-9):
    """Each boundary code's level, averaged over a window that ends 10 ns before the next code."""
    levels = []
    for index in range(len(BOUNDARY_CODES)):
        stop = latch_edge(first + clocks * index) + clocks * PERIOD - 10e-9
        if stop > time[-1]:
            raise MeasureError(f"the record ends at {time[-1]:g} s, before boundary code {BOUNDARY_CODES[index]}")
        levels.append(window_mean(time, differential, stop - window, stop))
    return levels


def read_trims(folder, at):
    """Trim codes of units 1 to 15 at a time, from the controller's t1 and t2 outputs."""
    time, *bits = read_columns(os.path.join(folder, "trims.txt"), 31)
    level = max(bit.max() for bit in bits) / 2
    high = [np.interp(at, time, bit) > level for bit in bits]
    return [calibration.TRIM_RESET] + [int(high[unit - 1]) + 2 * int(high[15 + unit - 1]) for unit in range(1, 16)]


def calibrate(folder):
    """Segment-boundary INL before and after one pass, checked against the calibration arithmetic."""
    time, differential, pass_done, strobe, cmp, *fine_bits = read_columns(os.path.join(folder, "wave.txt"), 11)
    current_time, currents = cell_currents(folder)
    if len(current_time) != len(time):
        raise MeasureError("the waveform and current records differ in length")
    hold = CALIBRATE["hold"] * PERIOD - LEAD
    enable = CALIBRATE["enable"] * PERIOD - LEAD
    ends = crossings(time, pass_done, 0.8)
    if not ends or ends[0] > hold:
        raise MeasureError("the calibration pass had not ended when calibration was held")
    raw_levels = boundary_levels(time, differential, CALIBRATE["raw"], CALIBRATE["raw_clocks"])
    after_levels = boundary_levels(time, differential, CALIBRATE["calibrated"], CALIBRATE["calibrated_clocks"])
    raw, _ = endpoint_inl(BOUNDARY_CODES, raw_levels)
    after, _ = endpoint_inl(BOUNDARY_CODES, after_levels)
    print(f"pass ended at {ends[0] * 1e6:.3f} us")

    # Codes of the pass, slot 0 the spare and slot k unit k
    conversions = [entry for entry in sar_conversions(time, strobe, cmp, fine_bits, 0.9) if entry[0] > enable]
    if len(conversions) < 16:
        raise MeasureError(f"the pass converted {len(conversions)} cells, not 16")
    codes = [code for _, _, code in conversions[:16]]

    # Cell currents at the reset trim, and after the pass
    calibrated_start = latch_edge(CALIBRATE["calibrated"])
    before = [window_mean(time, current, latch_edge(CALIBRATE["raw"]) + 100e-9, enable - 10e-9) for current in currents]
    later = [window_mean(time, current, calibrated_start + 100e-9, time[-1]) for current in currents]
    trims = read_trims(folder, calibrated_start + 50e-9)

    # Trims that the arithmetic chooses from the observed codes
    from_codes = calibration.Controller()
    from_codes.run_pass(lambda cell, trim: codes[cell])
    mismatches = sum(a != b for a, b in zip(from_codes.trims[1:], trims[1:]))

    # INL that the arithmetic predicts from those trims, the currents and the measured step
    moved = [unit for unit in range(1, 16) if trims[unit] != calibration.TRIM_RESET]
    if moved:
        step = np.mean([(later[unit] - before[unit]) / (trims[unit] - calibration.TRIM_RESET) for unit in moved])
    else:
        step = calibration.QUARTERS * calibration.FINE
    gain = (raw_levels[-2] - raw_levels[0]) / sum(before[1:])
    shifts = np.array(calibration.boundary_shift(from_codes.trims, step))
    expected, _ = endpoint_inl(BOUNDARY_CODES, np.array(raw_levels) + gain * shifts)

    # Trims from the currents alone, through a SAR quantiser fitted to the codes.
    # A code one off near a tie flips the residue chain, so these are printed only.
    offset, reproduced = calibration.fit_sar_offset(before, codes)
    from_currents = calibration.Controller()
    from_currents.run_pass(lambda cell, trim: calibration.sar_code(calibration.cell_current(before, step, cell, trim), offset))

    print(f"codes: {' '.join(str(code) for code in codes)}")
    print(f"trims: {' '.join(str(trim) for trim in trims[1:])} (controller)")
    print(f"trims: {' '.join(str(trim) for trim in from_codes.trims[1:])} (arithmetic on the codes)")
    print(f"trims: {' '.join(str(trim) for trim in from_currents.trims[1:])} (arithmetic on the currents alone)")
    print(f"SAR offset {offset:.3f}, reproducing {reproduced} of 16 codes; trim step {step / calibration.FINE:.3f} fine units")
    print(f"raw INL by boundary: {' '.join(f'{x:+.3f}' for x in raw)}")
    print(f"calibrated INL by boundary: {' '.join(f'{x:+.3f}' for x in after)}")
    print(f"predicted INL by boundary: {' '.join(f'{x:+.3f}' for x in expected)}")
    return {"inl_raw_lsb": np.abs(raw).max(), "inl_lsb": np.abs(after).max(), "inl_predicted_lsb": np.abs(expected).max(),
            "predict_error_lsb": np.abs(np.array(after) - expected).max(), "trim_mismatches": mismatches,
            "codes_from_currents": reproduced,
            "trims_from_currents_differ": sum(a != b for a, b in zip(from_currents.trims[1:], trims[1:])),
            "trim_step_fine": step / calibration.FINE}


def startup(folder):
    """Time from the end of the supply ramp until the output stays within 0.5 LSB of its final value."""
    time, differential, common = read_columns(os.path.join(folder, "wave.txt"), 3)
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(supply):
        raise MeasureError("SIGNOFF_VDD is not set")
    release = STARTUP["release"] * PERIOD - LEAD
    end = STARTUP["end"] * PERIOD
    if time[-1] < end - 1e-9:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before {end:g} s")
    final = window_mean(time, differential, end - 300e-9, end)
    middle = window_mean(time, common, end - 300e-9, end)
    if abs(final - LSB_DIFF / 2) > LSB_DIFF / 2:
        raise MeasureError(f"the output settled at {final * 1e3:.3f} mV, not at code 128")
    if abs(middle - supply / 2) > 0.05:
        raise MeasureError(f"the output common mode settled at {middle:.3f} V, not near half the supply")
    inside = (time >= release) & (time <= end)
    away = np.nonzero(np.abs(differential[inside] - final) > LSB_DIFF / 2)[0]
    if not away.size:
        return {"settle_us": 0.0}
    last = away[-1]
    if time[inside][last] >= end - 300e-9:
        raise MeasureError("the output has not settled by the end of the record")
    return {"settle_us": (time[inside][last + 1] - release) * 1e6}


def main(argv):
    modes = {"calibrate": calibrate, "tran": tran, "psrr": psrr, "mismatch": mismatch, "startup": startup}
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
