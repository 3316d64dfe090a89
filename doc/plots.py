#!/usr/bin/env python3
# Datasheet plots from sign-off runs

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from model import dies  # noqa: E402
from stimulus import PERIOD, TRAN  # noqa: E402

SIZE = (6, 4)
DPI = 100
CURVE_SHAPES = {"inl_raw": (256,), "dnl_raw": (255,), "inl": (256,), "dnl": (255,), "output": (16, 256)}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class PlotError(Exception):
    pass


def bench_folder(folder, bench, corner, marker):
    """The bench's run folder at a corner, given it or a sign-off folder above it."""
    folder = Path(folder)
    for candidate in (folder, folder / "spec" / bench / corner, folder / "lamcaldac" / "spec" / bench / corner):
        if (candidate / marker).exists():
            return candidate
    raise PlotError(f"no {marker} of {bench} at {corner} under {folder}")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def read_curves(folder):
    path = bench_folder(folder, "model", "tt_025C_1v80_sample_1", "model_curves.npz")
    with np.load(path / "model_curves.npz") as data:
        curves = {name: np.asarray(data[name], dtype=float) for name in CURVE_SHAPES if name in data}
    for name, shape in CURVE_SHAPES.items():
        if name not in curves:
            raise PlotError(f"{path}/model_curves.npz has no {name}")
        if curves[name].shape != shape:
            raise PlotError(f"{name} in {path}/model_curves.npz has shape {curves[name].shape}, expected {shape}")
        if not np.all(np.isfinite(curves[name])):
            raise PlotError(f"{name} in {path}/model_curves.npz is not finite")
    print(f"read the model's curves from {path}")
    return curves, path.name.replace("_sample_", " sample ")


def linearity(curves, run, path):
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    codes = np.arange(256)

    # Draw the raw curves behind the calibrated ones
    for axes, name, steps in ((inl_axes, "inl", codes), (dnl_axes, "dnl", codes[1:])):
        axes.plot(steps, curves[f"{name}_raw"], color="0.6", linewidth=0.8, label="before calibration")
        axes.plot(steps, curves[name], color="tab:blue", linewidth=0.9, label="after calibration")
        for limit in (-0.5, 0.5):
            axes.axhline(limit, color="tab:red", linewidth=0.6, linestyle="--")
        axes.set_ylabel(f"{name.upper()} (LSB)")
        axes.grid(linewidth=0.3)
    inl_axes.legend(loc="upper right", fontsize=7, ncol=2)
    dnl_axes.set_xlabel("code")
    dnl_axes.set_xlim(0, 255)
    inl_axes.set_title(f"Model, worst die in its worst rotation state: INL {np.abs(curves['inl']).max():.3f} LSB, "
                       f"DNL {np.abs(curves['dnl']).max():.3f} LSB\n{run}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


def spectrum(curves, run, path):
    output = curves["output"]

    # Take the rotation states in turn, one every slot, as dies.spectrum does
    codes = dies.tone_codes()
    state = (np.arange(dies.RECORD) // dies.SLOT_CLOCKS) % output.shape[0]
    record = output[state, codes]
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    others = power.copy()
    others[[0, dies.TONE_CYCLES]] = 0
    sfdr = 10 * np.log10(power[dies.TONE_CYCLES] / others.max())

    # Check the picture against the model's own figure
    model_sfdr, model_sinad = dies.spectrum(output[None, :, :])
    if abs(sfdr - model_sfdr[0]) > 1e-6:
        raise PlotError(f"SFDR of the plotted spectrum is {sfdr:.3f} dB against {model_sfdr[0]:.3f} dB from the model")

    frequency = np.arange(len(power)) * dies.SAMPLE_RATE / dies.RECORD
    relative = 10 * np.log10(np.maximum(power / power[dies.TONE_CYCLES], 1e-20))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:] / 1e6, relative[1:], color="tab:blue", linewidth=0.6)
    axes.axhline(-60, color="tab:red", linewidth=0.6, linestyle="--")
    axes.set_xlim(0, dies.SAMPLE_RATE / 2e6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.grid(linewidth=0.3)
    tone = dies.TONE_CYCLES / dies.RECORD * dies.SAMPLE_RATE
    axes.set_title(f"Model, worst-SFDR die, {tone / 1e6:.3f} MHz tone at {dies.SAMPLE_RATE / 1e6:.0f} MS/s, static: "
                   f"SFDR {model_sfdr[0]:.1f} dB, SINAD {model_sinad[0]:.1f} dB\n{run}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


def full_scale_step(folder, run, path):
    folder = bench_folder(folder, "tran", "tt_025C_1v80", "wave.txt")
    time, differential, *_ = measure.read_columns(str(folder / "wave.txt"), 6)
    print(f"read {len(time)} points from {folder / 'wave.txt'}")

    # Settle both steps with the bench's own measurement
    window = TRAN["step_clocks"] * PERIOD
    steps = []
    for name, sign in (("full_up", 1), ("full_down", -1)):
        edge = measure.latch_edge(TRAN[name])
        settle = measure.settling_time(time, differential, edge, edge + window - 5e-9,
                                       sign * 255 * measure.LSB_DIFF, measure.LSB_DIFF / 2)
        steps.append((name, edge, settle))
    printed = FIGURE.findall((folder / "post.log").read_text()) if (folder / "post.log").exists() else []
    printed = dict(printed)
    if "settle_full_ns" in printed:
        worst = max(settle for _, _, settle in steps) * 1e9
        if abs(worst - float(printed["settle_full_ns"])) > 0.01:
            raise PlotError(f"settling of {worst:.3f} ns against settle_full_ns = {printed['settle_full_ns']} in post.log")

    figure, (level_axes, error_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for (name, edge, settle), colour in zip(steps, ("tab:blue", "tab:orange")):
        inside = (time >= edge - 20e-9) & (time <= edge + 200e-9)
        final = measure.window_mean(time, differential, edge + window - 25e-9, edge + window - 5e-9)
        label = f"{'0 to 255' if name == 'full_up' else '255 to 0'}, {settle * 1e9:.1f} ns"
        level_axes.plot((time[inside] - edge) * 1e9, differential[inside], color=colour, linewidth=0.9, label=label)
        error = (differential[inside] - final) / measure.LSB_DIFF
        error_axes.plot((time[inside] - edge) * 1e9, error, color=colour, linewidth=0.9)
        error_axes.axvline(settle * 1e9, color=colour, linewidth=0.6, linestyle=":")
    for limit in (-0.5, 0.5):
        error_axes.axhline(limit, color="tab:red", linewidth=0.6, linestyle="--")
    error_axes.axvline(80, color="tab:red", linewidth=0.6)
    level_axes.set_ylabel("voutp - voutn (V)")
    level_axes.legend(loc="center right", fontsize=7)
    error_axes.set_ylim(-3, 3)
    error_axes.set_ylabel("error (LSB)")
    error_axes.set_xlabel("time from the falling clk edge (ns)")
    error_axes.set_xlim(-20, 200)
    for axes in (level_axes, error_axes):
        axes.grid(linewidth=0.3)
    level_axes.set_title(f"Full-scale steps, tran at tt_025C_1v80, 10 pF on each output\n{run}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from sign-off runs")
    parser.add_argument("--run", required=True, help="sign-off folder of the transistor benches (build/signoff or a signoff sim --out folder)")
    parser.add_argument("--name", required=True, help='name of that run, for example "CI run of commit abc1234"')
    parser.add_argument("--model-run", help="sign-off folder of the model bench; the model plots are left out without it")
    parser.add_argument("--model-name", help="name of the model run, by default --name")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs (default doc/)")
    args = parser.parse_args(argv[1:])
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        full_scale_step(args.run, args.name, out / "full_scale_step.png")
        if args.model_run:
            curves, place = read_curves(args.model_run)
            model_name = f"{args.model_name or args.name}, {place}"
            linearity(curves, model_name, out / "model_linearity.png")
            spectrum(curves, model_name, out / "model_spectrum.png")
        else:
            print("no model run given, so model_linearity.png and model_spectrum.png are left as they are")
    except (OSError, ValueError, PlotError, measure.MeasureError) as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
