import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_curves as curves  # noqa: E402

RAMP = 0.1e-9 * 0.85 / 1.8


def runs_tree(tmp_path, samples=30):
    """The case files laid out as signoff sim leaves them, one run of each bench at tt."""
    runs = tmp_path / "runs"
    for bench, case, name in (("settle", "curves_settle.txt", "settle.txt"),
                              ("gm", "curves_gm_low_worst.txt", "gm_ugb.txt"),
                              ("gm_held_tail", "curves_gm_high_worst.txt", "gm_ugb.txt"),
                              ("gm_held_tail", "curves_gm_full.txt", "gm_ugb_full.txt"),
                              ("psr", "curves_psr.txt", "psr_held.txt"),
                              ("wake", "curves_wake.txt", "wake.txt")):
        folder = runs / f"isahold.sim.{bench}" / "spec" / bench / "tt"
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / name)
    logs = sorted((CASES / "curves_offset").glob("*/run.log"))
    for sample in range(samples):
        folder = runs / "isahold.sim.offset" / "spec" / "offset" / f"tt_sample_{sample + 1}"
        folder.mkdir(parents=True)
        shutil.copy(logs[sample % len(logs)], folder / "run.log")
    return runs


# settling

def test_settling_known_answer():
    falling, rising = curves.read_settling(CASES / "curves_settle.txt")
    assert (falling.start_v, falling.final_v) == pytest.approx((1.5, 0.3))
    assert (rising.start_v, rising.final_v) == pytest.approx((0.3, 1.5))
    assert falling.settle_ns == pytest.approx(36.0, abs=1e-6)
    assert falling.output_settle_ns == pytest.approx(21.0 + 2 / 3, abs=1e-6)
    assert rising.settle_ns == pytest.approx(57.5, abs=1e-6)
    assert rising.output_settle_ns == pytest.approx(35.0, abs=1e-6)


def test_settling_curve_values():
    falling, _ = curves.read_settling(CASES / "curves_settle.txt")
    assert falling.time_ns[0] == pytest.approx(0.0)
    assert falling.time_ns[-1] == pytest.approx(99.45)
    at_20ns = np.flatnonzero(np.isclose(falling.time_ns, 20.0))
    assert at_20ns.size == 1
    assert falling.array_error[at_20ns[0]] == pytest.approx(2.5e-3)
    assert falling.output_error[at_20ns[0]] == pytest.approx(0.6e-3)


def test_settling_without_crossing_fails(tmp_path):
    frozen = tmp_path / "settle.txt"
    frozen.write_text(" time v(dac) v(vout)\n 0 1.5 1.5\n 3e-7 1.5 1.5\n 6e-7 1.5 1.5\n")
    with pytest.raises(curves.CurveError, match="no 0.5 mV crossing"):
        curves.read_settling(frozen)


def test_settling_short_record_fails(tmp_path):
    short = tmp_path / "settle.txt"
    short.write_text("".join((CASES / "curves_settle.txt").read_text().splitlines(keepends=True)[:9]))
    with pytest.raises(curves.CurveError, match="before the last hold window"):
        curves.read_settling(short)


# bandwidth

@pytest.mark.parametrize("case", ["curves_gm_low_worst.txt", "curves_gm_high_worst.txt"], ids=["low", "high"])
def test_bandwidth_spread_in_both_orders(case):
    sweep = curves.read_bandwidth(CASES / case)
    assert sweep.reference_mhz == pytest.approx(25.0)
    assert sweep.spread_pct == pytest.approx(20.0, abs=1e-9)


def test_bandwidth_curve_values():
    sweep = curves.read_bandwidth(CASES / "curves_gm_low_worst.txt")
    assert sweep.common_mode[0] == pytest.approx(0.2)
    assert sweep.common_mode[-1] == pytest.approx(1.6)
    assert (sweep.ugb_mhz[0], sweep.ugb_mhz[-1]) == pytest.approx((20.0, 27.0))


def test_bandwidth_text_value_fails():
    with pytest.raises(curves.CurveError, match="not a number"):
        curves.read_bandwidth(CASES / "curves_gm_text_value.txt")


def test_bandwidth_partial_sweep_fails(tmp_path):
    partial = tmp_path / "gm_ugb.txt"
    partial.write_text("".join((CASES / "curves_gm_low_worst.txt").read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(curves.CurveError, match="0.1 V steps"):
        curves.read_bandwidth(partial)


# held ripple

def test_ripple_known_answer():
    ripple = curves.read_ripple(CASES / "curves_psr.txt")
    assert ripple.ripple_mvpp["0p3"] == pytest.approx(2.0, abs=1e-4)
    assert ripple.ripple_mvpp["0p9"] == pytest.approx(1.0, abs=1e-4)
    assert ripple.ripple_mvpp["1p5"] == pytest.approx(4.0, abs=1e-4)
    assert ripple.quadrature_mv["0p3"] == pytest.approx(1.0, abs=1e-4)
    assert ripple.in_phase_mv["0p9"] == pytest.approx(0.5, abs=1e-4)
    assert ripple.in_phase_mv["1p5"] == pytest.approx(-2.0, abs=1e-4)
    assert ripple.mean_mv["1p5"] == pytest.approx(1500.0, abs=1e-4)
    assert ripple.held_mv["0p3"][2] == pytest.approx(301.0, abs=1e-5)


def test_ripple_missing_level_fails(tmp_path):
    lines = (CASES / "curves_psr.txt").read_text().splitlines()
    dropped = tmp_path / "psr_held.txt"
    dropped.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    with pytest.raises(curves.CurveError, match="no column level_1p5"):
        curves.read_ripple(dropped)


# offset

def test_offsets_known_answer():
    folders = sorted(path for path in (CASES / "curves_offset").iterdir() if path.is_dir())
    offsets = curves.read_offsets(folders, samples=3)
    assert list(offsets["0p3"]) == [1.0, 2.0, 6.0]
    assert list(offsets["0p9"]) == [-2.5, -0.5, -1.5]
    assert curves.three_sigma(offsets["0p3"]) == pytest.approx(3 + 3 * np.sqrt(7), abs=1e-9)
    assert curves.three_sigma(offsets["0p9"]) == pytest.approx(1.5 + 3 * 1.0, abs=1e-9)


@pytest.mark.parametrize("case", ["curves_offset_garbled", "curves_offset_missing"])
def test_offsets_bad_log_fails(case):
    with pytest.raises(curves.CurveError, match="at_0p9_mv"):
        curves.read_offsets([CASES / case / "sample_1"], samples=1)


def test_offsets_wrong_count_fails():
    folders = sorted(path for path in (CASES / "curves_offset").iterdir() if path.is_dir())
    with pytest.raises(curves.CurveError, match="30 mismatch samples"):
        curves.read_offsets(folders)


# wake-up

def test_wake_known_answer():
    wake = curves.read_wake(CASES / "curves_wake.txt")
    assert wake.enabled_at == pytest.approx([30e-9 + RAMP, 3.4e-6 + RAMP], abs=1e-15)
    assert wake.ready_ns == pytest.approx([1570.0, 1600.0], abs=1e-6)
    instants, held = wake.held()
    assert instants[0] == pytest.approx(198e-9)
    assert len(instants) == 32
    assert held[-1] == pytest.approx(0.3)


def test_wake_missing_second_ready_fails(tmp_path):
    lines = (CASES / "curves_wake.txt").read_text().splitlines()
    late = tmp_path / "wake.txt"
    late.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(curves.CurveError, match="2 of each"):
        curves.read_wake(late)


# files and folders

def test_missing_file_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="missing"):
        curves.read_table(tmp_path / "settle.txt")


@pytest.mark.parametrize("case", ["curves_settle_short_row.txt", "curves_empty.txt", "curves_header_only.txt"])
def test_garbled_table_fails(case):
    with pytest.raises(curves.CurveError):
        curves.read_table(CASES / case)


def test_second_run_of_a_bench_fails(tmp_path):
    runs = runs_tree(tmp_path)
    (runs / "isahold.sim.psr" / "spec" / "psr" / "ss").mkdir()
    with pytest.raises(curves.CurveError, match="2 runs"):
        curves.single_run("psr", runs)


def test_curves_drawn(tmp_path, capsys):
    runs = runs_tree(tmp_path)
    out = tmp_path / "doc"
    assert curves.main(["--runs", str(runs), "--out", str(out)]) == 0
    for name in ("settling", "bandwidth", "ripple", "offset", "wake"):
        assert 5_000 < (out / f"curve_{name}.png").stat().st_size < 100_000
    printed = capsys.readouterr().out
    assert "settling 0.3 to 1.5 V: 57.50 ns at the array, 35.00 ns at vout" in printed
    assert ("ugb with the tail held at its 0.9 V value: 25.00 MHz at 0.9 V, 27.00 at 0.2 V, 20.00 at 1.6 V, "
            "spread 20.00%") in printed
    assert "ugb with the tail held at its 1.6 V value: 40.00 MHz at 0.9 V" in printed


def test_curves_leave_out_the_nominal_offset_run(tmp_path):
    runs = runs_tree(tmp_path)
    nominal = runs / "isahold.sim.offset" / "spec" / "offset" / "tt"
    nominal.mkdir()
    (nominal / "run.log").write_text("at_0p3_mv = 100\n")
    assert curves.main(["--runs", str(runs), "--out", str(tmp_path / "doc")]) == 0


def test_curves_without_runs_fail(tmp_path):
    assert curves.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "doc")]) == 1
    assert not (tmp_path / "doc").exists()


def test_curves_without_offset_samples_fail(tmp_path):
    runs = runs_tree(tmp_path, samples=29)
    assert curves.main(["--runs", str(runs), "--out", str(tmp_path / "doc")]) == 1


def test_bandwidth_of_a_missing_sweep_fails():
    with pytest.raises(curves.CurveError):
        curves.read_bandwidth(CASES / "curves_gm_low_worst.txt", "ugb_full")
