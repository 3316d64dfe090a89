"""lamcaldac model bench"""

import json
import os
import sys
import time

import numpy as np

from model import blocks as sim
from model import dies as model
from model import run

DIES = 1000


def progress(text, start=time.time()):
    print(f"[{time.time() - start:6.1f} s] {text}", flush=True)


def describe(stats):
    one = (stats.trim_current[1] - stats.trim_current[0]) / model.FINE
    two = (stats.trim_current[2] - stats.trim_current[0]) / 2 / model.FINE
    progress(f"unit {stats.trim_current[2] * 1e6:.4f} uA at trim 2 with {stats.main_sigma * 100:.3f}% sigma, "
             f"trim steps {one:.3f} and {two:.3f} f")
    progress(f"binary sum {stats.binary_sum_mean * 100:+.3f}% with {stats.binary_sum_sigma * 100:.3f}% sigma")
    progress("fine DAC bits " + " ".join(f"{value / model.FINE:.3f}" for value in stats.fine_mean)
             + f" f, scale sigma {stats.fine_gain_sigma * 100:.2f}%, bit sigma "
             + " ".join(f"{100 * sigma:.2f}%" for sigma in stats.fine_sigma))
    progress(f"mirror {stats.mirror_mean / model.FINE:.2f} f; comparator offset {stats.offset_mean:+.3f} f with "
             f"{stats.offset_sigma:.3f} f sigma, drift {stats.drift_mean * 1e3:+.3f} mf/K, noise {stats.noise:.4f} f rms")


def single(dies, index):
    return model.Dies(dies.cells[index:index + 1].copy(), dies.binary[index:index + 1].copy(),
                      dies.fine[index:index + 1].copy(), dies.mirror[index:index + 1].copy(),
                      dies.offset[index:index + 1].copy(), dies.drift[index:index + 1].copy())


def inl_at(die, stats, state, code):
    levels = model.levels(die, stats, state.trims, state.slot, state.spare_trim)
    return model.endpoint_inl(levels)[0, code]


def breakdown(dies, stats, score, worst):
    """Share of each term in the worst die's INL at its worst code, in LSB."""
    die = single(dies, worst)
    index = score.worst_state[worst]
    state = run.State(score.states[index].label, score.states[index].trims[worst:worst + 1],
                      score.states[index].slot, score.states[index].spare_trim[worst:worst + 1])
    levels = model.levels(die, stats, state.trims, state.slot, state.spare_trim)
    inl = model.endpoint_inl(levels)[0]
    code = int(np.argmax(np.abs(inl)))
    total = inl[code]

    # Ideal binary cells at 15/16 of the die's mean unit at mean trim
    ideal_binary = single(dies, worst)
    mean_trim = 0.5 * (die.cells[0, :, 1] + die.cells[0, :, 2]).mean()
    ideal_binary.binary[0] = mean_trim * model.BINARY_WEIGHTS / 16

    # Spare that carries exactly the withdrawn unit's current
    exact_spare = single(ideal_binary, 0)
    if state.slot:
        exact_spare.cells[0, 0, :] = die.cells[0, state.slot, state.trims[0, state.slot]]

    stage_term = total - inl_at(die, None, state, code)
    binary_term = total - inl_at(ideal_binary, stats, state, code)
    stand_in_term = inl_at(ideal_binary, stats, state, code) - inl_at(exact_spare, stats, state, code)
    units = inl_at(exact_spare, None, state, code)

    # Same die calibrated by an exact SAR: what the residue chain leaves
    exact_score, _ = run.schedule(die, stats, np.random.default_rng(0), exact=True)
    twin = [s for s in exact_score.states if s.label == state.label][0]
    exact_state = run.State(twin.label, twin.trims, twin.slot, twin.spare_trim)
    exact_spare_twin = single(ideal_binary, 0)
    if state.slot:
        exact_spare_twin.cells[0, 0, :] = die.cells[0, state.slot, twin.trims[0, state.slot]]
    residue_term = inl_at(exact_spare_twin, None, exact_state, code)
    rest = total - stage_term - binary_term - stand_in_term - units

    progress(f"worst die {worst}, {state.label}, code {code}: INL {total:+.4f} LSB, made of")
    for name, value in (("residue bound (exact SAR)", residue_term),
                        ("SAR quantisation, offset drift and noise", units - residue_term),
                        ("spare stand-in", stand_in_term),
                        ("binary segment", binary_term),
                        ("output stage", stage_term),
                        ("interaction of the terms", rest)):
        progress(f"  {name:42s} {value:+.4f} LSB")
    return {"die": int(worst), "state": state.label, "code": code, "inl": float(total),
            "residue": float(residue_term), "sar": float(units - residue_term), "stand_in": float(stand_in_term),
            "binary": float(binary_term), "stage": float(stage_term), "rest": float(rest)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or temperature is None:
        print("error: run the model through signoff, which sets SIGNOFF_DIR and SIGNOFF_TEMP", file=sys.stderr)
        return 2
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    progress(f"corner {os.environ.get('SIGNOFF_CORNER')}, sample seed {seed}")

    try:
        blocks = sim.simulate(folder, float(temperature), progress)
    except sim.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    stats = model.statistics(blocks)
    describe(stats)

    rng = np.random.default_rng(seed)
    dies = model.draw(stats, DIES, rng)
    progress(f"{DIES} dies drawn")

    raw = run.raw_levels(dies, stats)
    inl_raw = np.abs(model.endpoint_inl(raw)).max(axis=1)
    dnl_raw = np.abs(model.endpoint_dnl(raw)).max(axis=1)
    progress(f"before calibration: worst INL {inl_raw.max():.3f} LSB, median {np.median(inl_raw):.3f} LSB")

    score, _ = run.schedule(dies, stats, rng, progress)
    worst = int(np.argmax(score.inl))
    progress(f"after calibration: worst INL {score.inl.max():.3f} LSB over {len(score.states)} states, "
             f"median die {np.median(score.inl):.3f} LSB")
    shares = breakdown(dies, stats, score, worst)

    progress("spectrum of the pass-4 states taken in turn, 10 MS/s, static transfer, settling not included")
    pass_four = [state for state in score.states if state.label.startswith("pass 4")]
    levels = np.stack([model.levels(dies, stats, s.trims, s.slot, s.spare_trim) for s in pass_four], axis=1)
    sfdr, sinad = model.spectrum(levels)
    tone = model.TONE_CYCLES / model.RECORD * model.SAMPLE_RATE
    progress(f"tone {tone / 1e6:.4f} MHz: worst SFDR {sfdr.min():.2f} dB, worst SINAD {sinad.min():.2f} dB")

    # Keep the worst die's curves for the datasheet plots
    worst_state = score.states[score.worst_state[worst]]
    after = model.levels(single(dies, worst), stats, worst_state.trims[worst:worst + 1], worst_state.slot,
                         worst_state.spare_trim[worst:worst + 1])
    np.savez(os.path.join(folder, "model_curves.npz"),
             inl_raw=model.endpoint_inl(raw[worst:worst + 1])[0], dnl_raw=model.endpoint_dnl(raw[worst:worst + 1])[0],
             inl=model.endpoint_inl(after)[0], dnl=model.endpoint_dnl(after)[0],
             output=levels[int(np.argmin(sfdr))])
    with open(os.path.join(folder, "model_summary.json"), "w") as handle:
        json.dump({"seed": seed, "dies": DIES, "breakdown": shares,
                   "binary_sum_sigma_pct": stats.binary_sum_sigma * 100, "unit_sigma_pct": stats.main_sigma * 100}, handle, indent=1)

    print(f"inl_lsb = {score.inl.max():.4f}")
    print(f"dnl_lsb = {score.dnl.max():.4f}")
    print(f"inl_raw_lsb = {inl_raw.max():.4f}")
    print(f"dnl_raw_lsb = {dnl_raw.max():.4f}")
    print(f"sfdr_db = {sfdr.min():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
