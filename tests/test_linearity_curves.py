import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import linearity_curves as curves  # noqa: E402
from datasheet_curves import CurveError  # noqa: E402

PERIOD = 200e-9


def write_tone(folder, second_dbc=-50.0, stop=6.7e-6):
    """A 15-in-32 tone at the array with a second harmonic, held through each sample period."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, stop, 1e-9)
    sample = np.floor((time - 100e-9) / PERIOD)
    phase = 2 * np.pi * 15 * sample / 32
    array = 0.9 + 0.7 * np.sin(phase) + 0.7 * 10 ** (second_dbc / 20) * np.cos(2 * phase)
    rows = np.column_stack([time, array, time, array])
    np.savetxt(folder / "tone.txt", rows)


def aperture_log(path, shift=0.0, skip=None):
    lines = ["aperture bench"]
    for index, tag in enumerate(curves.APERTURE_LEVELS):
        for direction in curves.DIRECTIONS:
            name = f"aperture_{tag}_{direction}_ns"
            if name != skip:
                value = 0.5 + 0.1 * index + (shift if direction == "fall" else 0)
                lines.append(f"{name} = {value}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def static_samples(folder, samples=30):
    for number in range(1, samples + 1):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        residuals = [f"residual_{tag}_mv = {0.01 * number * (k - 3)}" for k, tag in enumerate(curves.STATIC_LEVELS)]
        (run / "run.log").write_text("\n".join(residuals) + "\n")
        (run / "post.log").write_text(f"static_sfdr_db = {60 + number}\n")


def test_tone_spectrum_shows_the_known_spur(tmp_path):
    write_tone(tmp_path, -50)
    values = curves.read_tone(tmp_path)
    bins = curves.spectrum_dbc(values)

    # the second harmonic of bin 15 in 32 samples folds to bin 2
    assert bins[14] == pytest.approx(0, abs=1e-9)
    assert bins[1] == pytest.approx(-50, abs=0.1)
    assert np.delete(bins, [1, 14]).max() < -100


def test_tone_spectrum_of_a_larger_spur(tmp_path):
    write_tone(tmp_path, -30)
    assert curves.spectrum_dbc(curves.read_tone(tmp_path))[1] == pytest.approx(-30, abs=0.1)


def test_short_tone_record_fails(tmp_path):
    write_tone(tmp_path, stop=3e-6)
    with pytest.raises(CurveError):
        curves.read_tone(tmp_path)


def test_missing_tone_fails(tmp_path):
    with pytest.raises(CurveError):
        curves.read_tone(tmp_path)


def test_apertures_by_level_and_direction(tmp_path):
    aperture_log(tmp_path / "run.log", shift=0.05)
    found = curves.read_apertures(tmp_path / "run.log")
    assert found["rise"] == pytest.approx([0.5, 0.6, 0.7, 0.8, 0.9])
    assert found["fall"] == pytest.approx([0.55, 0.65, 0.75, 0.85, 0.95])


def test_missing_aperture_fails(tmp_path):
    aperture_log(tmp_path / "run.log", skip="aperture_1p25_fall_ns")
    with pytest.raises(CurveError):
        curves.read_apertures(tmp_path / "run.log")


def test_garbled_aperture_fails(tmp_path):
    aperture_log(tmp_path / "run.log")
    text = (tmp_path / "run.log").read_text().replace("aperture_0p9_rise_ns = 0.7", "aperture_0p9_rise_ns = 0.7x")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(CurveError):
        curves.read_apertures(tmp_path / "run.log")


def test_static_samples_in_order(tmp_path):
    static_samples(tmp_path)
    residuals, sfdr = curves.read_static_samples(curves.sample_folders(tmp_path))
    assert residuals.shape == (30, 7)
    assert residuals[1, 0] == pytest.approx(-0.06)
    assert residuals[29, 6] == pytest.approx(0.9)
    assert sfdr[0] == 61 and sfdr[-1] == 90


def test_missing_static_sample_fails(tmp_path):
    static_samples(tmp_path, samples=29)
    with pytest.raises(CurveError):
        curves.sample_folders(tmp_path)


def test_static_sample_without_its_tone_fails(tmp_path):
    static_samples(tmp_path)
    (tmp_path / "tt_sample_7" / "post.log").write_text("error: no static sweep\n")
    with pytest.raises(CurveError):
        curves.read_static_samples(curves.sample_folders(tmp_path))


def test_curves_drawn(tmp_path, capsys):
    runs = tmp_path / "spec"
    write_tone(runs / "model" / "tt")
    for corner in curves.CORNERS:
        aperture_log(runs / "aperture" / corner / "run.log")
    static_samples(runs / "static")
    (runs / "static" / "tt").mkdir()
    (runs / "static" / "tt" / "post.log").write_text("static_sfdr_db = 63.5\n")

    assert curves.main(["--runs", str(runs), "--out", str(tmp_path / "doc")]) == 0
    for name in ("tone", "aperture", "static_mismatch"):
        assert (tmp_path / "doc" / f"curve_{name}.png").stat().st_size > 1000
    assert "SFDR 50.00 dB" in capsys.readouterr().out


def test_curves_without_runs_fail(tmp_path):
    assert curves.main(["--runs", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
