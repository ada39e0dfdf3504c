#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_curves  # noqa: E402
from datasheet_curves import (CurveError, figure, level_volts, read_figures, run_and_out_folders,  # noqa: E402
                              sample_folders)
from model.bench import PERIOD, SHORT_TONE, tone_samples  # noqa: E402
from model.isahold_model import sfdr_db  # noqa: E402
from model.runs import RunError  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "isahold" / "spec"
CORNERS = ("tt", "ss", "ff")

APERTURE_LEVELS = ("0p2", "0p55", "0p9", "1p25", "1p6")
DIRECTIONS = ("rise", "fall")
APERTURE_LIMIT_NS = 0.1

STATIC_LEVELS = ("0p2", "0p6", "1p0", "1p2", "1p35", "1p5", "1p6")
STATIC_SAMPLES = 30
SFDR_LIMIT_DB = 62


# transistor tone

def spectrum_dbc(values):
    """Bins of a coherently sampled tone in dB against its largest bin, without dc."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 8 or not np.all(np.isfinite(values)):
        raise CurveError("a tone needs at least 8 finite samples")
    magnitude = np.abs(np.fft.rfft(values - values.mean()))[1:]
    if magnitude.max() <= 0:
        raise CurveError("the tone has no signal")
    return 20 * np.log10(np.maximum(magnitude, 1e-12 * magnitude.max()) / magnitude.max())


def read_tone(folder):
    try:
        return tone_samples(Path(folder) / "tone.txt")
    except RunError as error:
        raise CurveError(str(error)) from None


# sampling instant against level

def read_apertures(log):
    names = [f"aperture_{tag}_{direction}_ns" for tag in APERTURE_LEVELS for direction in DIRECTIONS]
    found = read_figures(log, names)
    return {direction: np.array([found[f"aperture_{tag}_{direction}_ns"] for tag in APERTURE_LEVELS])
            for direction in DIRECTIONS}


# static error over mismatch

def read_static_samples(folders):
    residuals, sfdr = [], []
    for folder in folders:
        figures = read_figures(folder / "run.log", [f"residual_{tag}_mv" for tag in STATIC_LEVELS])
        residuals.append([figures[f"residual_{tag}_mv"] for tag in STATIC_LEVELS])
        sfdr.append(read_figures(folder / "post.log", ["static_sfdr_db"])["static_sfdr_db"])
    return np.array(residuals), np.array(sfdr)


# drawing

def save(plt, drawn, path, benches):
    datasheet_curves.save(plt, drawn, path, benches, "scripts/linearity_curves.py", f"signoff run of {benches}")


def draw_tone(values, path):
    plt = figure()
    cycles, samples = SHORT_TONE
    bins = spectrum_dbc(values)
    frequency_mhz = np.arange(1, len(bins) + 1) / (samples * PERIOD) / 1e6
    drawn, axes = plt.subplots(figsize=(7, 4.5))
    axes.vlines(frequency_mhz, -140, bins, color="tab:blue")
    axes.plot(frequency_mhz, bins, "o", color="tab:blue", markersize=3)
    axes.axhline(-SFDR_LIMIT_DB, color="black", linewidth=0.8, linestyle=":")
    axes.text(frequency_mhz[0], -SFDR_LIMIT_DB + 1, f"-{SFDR_LIMIT_DB} dBc", va="bottom", fontsize=8)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz), 5 MS/s")
    axes.set_ylabel("dBc")
    axes.set_title(f"{cycles} cycles in {samples} samples at the DAC, SFDR {sfdr_db(values):.1f} dB", fontsize=9)
    save(plt, drawn, path, "model at tt (transistor tone)")


def draw_apertures(apertures, path):
    plt = figure()
    levels = [level_volts(tag) for tag in APERTURE_LEVELS]
    drawn, axes = plt.subplots(figsize=(7, 4.5))
    for corner, color in zip(CORNERS, ("tab:blue", "tab:green", "tab:red")):
        both = np.concatenate(list(apertures[corner].values()))
        spread = float(np.ptp(both))
        axes.plot(levels, apertures[corner]["rise"], "o-", color=color, label=f"{corner} rising, spread {spread:.3f} ns")
        axes.plot(levels, apertures[corner]["fall"], "s--", color=color, label=f"{corner} falling")
    axes.set_xlabel("input level at the hold edge (V)")
    axes.set_ylabel("sampling instant after the clock edge (ns)")
    axes.legend(fontsize=8)
    axes.set_title(f"aperture and tracking lag together, row at most {APERTURE_LIMIT_NS} ns of spread", fontsize=9)
    save(plt, drawn, path, "aperture at tt, ss and ff")


def draw_static(residuals, sfdr, nominal_db, path):
    plt = figure()
    levels = [level_volts(tag) for tag in STATIC_LEVELS]
    drawn, (bend, tone) = plt.subplots(1, 2, figsize=(9, 4.5))
    for row in residuals:
        bend.plot(levels, row, color="tab:blue", alpha=0.35, linewidth=0.8)
    bend.set_xlabel("input level (V)")
    bend.set_ylabel("output minus input off its best line (mV)")
    bend.set_title(f"{len(residuals)} mismatch samples at tt", fontsize=9)

    lowest = float(np.mean(sfdr) - 3 * np.std(sfdr, ddof=1))
    tone.plot(np.arange(1, len(sfdr) + 1), np.sort(sfdr), "o", color="tab:blue", markersize=4, label="samples, sorted")
    tone.axhline(nominal_db, color="tab:green", linewidth=0.8, label=f"nominal {nominal_db:.1f} dB")
    tone.axhline(lowest, color="tab:red", linewidth=0.8, linestyle="--", label=f"mean minus 3 sigma {lowest:.1f} dB")
    tone.axhline(SFDR_LIMIT_DB, color="black", linewidth=0.8, linestyle=":", label=f"{SFDR_LIMIT_DB} dB")
    tone.set_xlabel("sample")
    tone.set_ylabel("SFDR through the static error alone (dB)")
    tone.legend(fontsize=8)
    save(plt, drawn, path, "static at tt, 30 mismatch samples")


def main(argv=None):
    runs, out = run_and_out_folders(argv, "datasheet linearity curves from a whole signoff run", RUNS,
                                    "the run's spec folder")

    try:
        tone = read_tone(runs / "model" / "tt")
        apertures = {corner: read_apertures(runs / "aperture" / corner / "run.log") for corner in CORNERS}
        residuals, sfdr = read_static_samples(sample_folders(runs / "static", samples=STATIC_SAMPLES))
        nominal = read_figures(runs / "static" / "tt" / "post.log", ["static_sfdr_db"])["static_sfdr_db"]
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    draw_tone(tone, out / "curve_tone.png")
    draw_apertures(apertures, out / "curve_aperture.png")
    draw_static(residuals, sfdr, nominal, out / "curve_static_mismatch.png")

    print(f"transistor tone: SFDR {sfdr_db(tone):.2f} dB")
    for corner in CORNERS:
        both = np.concatenate(list(apertures[corner].values()))
        print(f"aperture at {corner}: {both.min():.3f} to {both.max():.3f} ns, spread {np.ptp(both):.3f} ns")
    print(f"static tone over {len(sfdr)} samples: {sfdr.min():.1f} to {sfdr.max():.1f} dB, "
          f"mean minus three sigma {np.mean(sfdr) - 3 * np.std(sfdr, ddof=1):.1f} dB")
    print(f"wrote curve_tone.png, curve_aperture.png, curve_static_mismatch.png in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
