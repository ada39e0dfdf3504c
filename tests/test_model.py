import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model.isahold_model import (BAND, Direction, Parameters, held, kick, settle_time, sfdr_db,  # noqa: E402
                                 held_tone)
from model.runs import RunError, printed, read_columns  # noqa: E402

CASES = ROOT / "tests/cases"


# settle time

def single_pole(tau, amplitude=1.2, stop=100e-9):
    time = np.arange(0, stop, 10e-12)
    return time, amplitude * np.exp(-time / tau)


def test_single_pole_settles_at_its_known_time():
    tau = 6e-9
    time, error = single_pole(tau)
    expected = tau * np.log(1.2 / BAND)
    assert settle_time(time, error) == pytest.approx(expected, rel=0.01)


def test_twice_the_time_constant_is_not_taken_for_it():
    time, error = single_pole(12e-9, stop=400e-9)
    assert settle_time(time, error) > 1.9 * 6e-9 * np.log(1.2 / BAND)


def test_settle_time_reads_a_negative_error_alike():
    time, error = single_pole(6e-9)
    assert settle_time(time, -error) == pytest.approx(settle_time(time, error), rel=1e-6)


def test_settle_time_is_taken_against_the_final_value():
    time, error = single_pole(6e-9)
    shifted = settle_time(time, error + 0.3)
    assert shifted == pytest.approx(settle_time(time, error), rel=1e-6)


def test_settle_time_needs_samples():
    with pytest.raises(ValueError):
        settle_time([0.0], [1.0])


# fits

def test_exponential_fit_recovers_a_single_pole():
    time = np.arange(0, 80e-9, 50e-12)
    values = 0.2 + 3e-3 * np.exp(-time / 14e-9)
    amplitude, tau, constant, _ = fit.exponential(time, values, fit.TAU_GRID)
    assert tau == pytest.approx(14e-9, rel=0.01)
    assert amplitude == pytest.approx(3e-3, rel=0.01)
    assert constant == pytest.approx(0.2, abs=1e-6)


def test_relaxation_fit_separates_tail_and_input_step():
    time = np.arange(0, 90e-9, 50e-12)
    moved_at = 45e-9
    tau = 12e-9
    values = 1.0 + 0.8e-3 * np.exp(-time / tau) - 1.1e-3 * np.where(time > moved_at, 1.0, 0.0)
    amplitude, fitted, change = fit.relaxation(time, values, moved_at)
    assert fitted == pytest.approx(tau, rel=0.02)
    assert amplitude == pytest.approx(0.8e-3, rel=0.02)
    assert change == pytest.approx(-1.1e-3, rel=0.02)


def test_area_time_constant_of_a_step():
    time = np.arange(0, 50e-9, 10e-12)
    values = 0.5 + 0.01 * (1 - np.exp(-time / 0.8e-9))
    tau, step = fit.time_constant(time, values, 0, 49e-9)
    assert tau == pytest.approx(0.8e-9, rel=0.01)
    assert step == pytest.approx(0.01, rel=1e-3)


def test_loop_fit_of_a_two_pole_loop():
    frequency = np.geomspace(1e3, 2e9, 2000)
    s = 2j * np.pi * frequency
    gain, first, second = 1e4, 2 * np.pi * 3e3, 2 * np.pi * 120e6
    loop_gain = gain / ((1 + s / first) * (1 + s / second))
    unity, margin, low = fit.loop(frequency, loop_gain)
    expected = 30e6 / np.sqrt(1 + (30e6 / 120e6) ** 2)
    assert unity == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(unity / 120e6)), abs=0.5)
    assert low == pytest.approx(abs(loop_gain[0]), rel=1e-6)


def test_loop_fit_fails_without_a_crossing():
    frequency = np.geomspace(1e3, 1e6, 100)
    with pytest.raises(fit.FitError):
        fit.loop(frequency, np.full(100, 10.0 + 0j))


def test_crossing_finds_the_rising_edge_not_the_falling_one():
    time = np.linspace(0, 10, 1001)
    values = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert fit.crossing(time, values, 0.5, 0) == pytest.approx(2.0, abs=0.011)
    assert fit.crossing(time, values, 0.5, 0, rising=False) == pytest.approx(6.0, abs=0.011)


# kick model

def test_kick_without_slew_or_coupling_is_the_switch_pole():
    parameters = Parameters()
    parameters.rising = Direction(slew=1e15, array_time=3e-9, coupling=0.0)
    time = np.arange(0, 100e-9, 10e-12)
    error = kick(parameters, 1.5, 0.3, time)
    assert error[0] == pytest.approx(-1.2)
    assert np.interp(3e-9, time, error) == pytest.approx(-1.2 * np.exp(-1), rel=0.01)


def test_kick_slews_at_its_limit():
    parameters = Parameters()
    parameters.falling = Direction(slew=400e6, array_time=1e-9, coupling=0.0)
    time = np.arange(0, 20e-9, 10e-12)
    error = kick(parameters, 0.3, 1.5, time)
    assert np.interp(1e-9, time, error) == pytest.approx(1.2 - 0.4, abs=0.01)


# spectrum

def tone_with_second(level_db, third_db=None, samples=64, cycles=31):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    values = np.sin(phase) + 10 ** (level_db / 20) * np.sin(2 * phase)
    if third_db is not None:
        values += 10 ** (third_db / 20) * np.sin(3 * phase)
    return values


def test_sfdr_of_a_known_second_harmonic():
    assert sfdr_db(tone_with_second(-60)) == pytest.approx(60, abs=0.01)


def test_sfdr_takes_the_larger_spur_in_either_order():
    assert sfdr_db(tone_with_second(-70, -55)) == pytest.approx(55, abs=0.01)
    assert sfdr_db(tone_with_second(-55, -70)) == pytest.approx(55, abs=0.01)


def test_sfdr_needs_finite_samples():
    values = tone_with_second(-60)
    values[3] = np.nan
    with pytest.raises(ValueError):
        sfdr_db(values)


def test_linear_model_tone_is_clean():
    parameters = Parameters()
    assert sfdr_db(held_tone(parameters, 7, 16)) > 90


# bench output

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(RunError):
        read_columns(tmp_path / "none.txt", 1)


def test_garbled_data_file_fails():
    with pytest.raises(RunError):
        read_columns(CASES / "model_garbled.txt", 2)


def test_short_data_file_fails():
    with pytest.raises(RunError):
        read_columns(CASES / "model_one_column.txt", 2)


def test_printed_figure_is_read():
    assert printed("x\nsettle_ns = 58.84\n", "settle_ns") == pytest.approx(58.84)


def test_missing_or_garbled_printed_figure_fails():
    with pytest.raises(RunError):
        printed("settle = 58.84\n", "settle_ns")
    with pytest.raises(RunError):
        printed("settle_ns = fifty\n", "settle_ns")


def test_bench_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench", str(tmp_path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_tone_gap_is_the_same_in_either_order():
    from model.bench import tone_gap_db
    assert tone_gap_db(49.0, 53.5) == pytest.approx(4.5)
    assert tone_gap_db(53.5, 49.0) == pytest.approx(4.5)


def test_tone_gap_needs_finite_figures():
    from model.bench import tone_gap_db
    with pytest.raises(ValueError):
        tone_gap_db(float("nan"), 50.0)


def test_lag_fit_recovers_its_share_and_time():
    time = np.arange(0, 49e-9, 50e-12)
    values = 3e-3 - 2e-6 * time / 1e-9 + 1.1e-3 * np.exp(-time / 9e-9)
    share, tau = fit.lagging(time, values)
    assert share == pytest.approx(1.1e-3, rel=0.02)
    assert tau == pytest.approx(9e-9, rel=0.02)


def synthetic_kick(array_time, coupling, recovery, recovery_time, step=-1.2, vdd=1.8):
    """A kicked and an unkicked run as the kick deck writes them, from the model's own equations."""
    time = np.arange(0, 240e-9, 50e-12)
    start = 135e-9
    strobe = np.where(time > start, vdd, 0.0)
    parameters = Parameters(unity_gain_hz=np.full(5, 28e6))
    parameters.rising = Direction(slew=1e15, array_time=array_time, coupling=coupling)
    level = 1.5
    kicked_error = kick(parameters, level, level + step, time - start)
    parameters.rising.coupling = 0.0
    array_only = kick(parameters, level, level + step, time - start)
    output_error = kicked_error - array_only

    moved = 1.2
    drift = recovery * moved * np.exp(-(time - start) / recovery_time)
    input_node = np.full_like(time, level)
    still_output = level + drift
    still = (time, input_node, still_output, still_output, strobe)
    kicked = (time, input_node, still_output + np.where(time >= start, output_error, 0.0),
              still_output + np.where(time >= start, kicked_error, 0.0), strobe)
    input_before = np.where(time < 30e-9, level - moved, level)
    still = (time, input_before, still_output, still_output, strobe)
    kicked = (time, input_before) + kicked[2:]
    return kicked, still


def test_kick_fit_recovers_switch_pole_coupling_and_recovery():
    kicked, still = synthetic_kick(2.5e-9, 0.01, 1.2e-3, 40e-9)
    direction = fit.direction(kicked, still, 1.8, 28e6)
    assert direction.array_time == pytest.approx(2.5e-9, rel=0.03)
    assert direction.coupling == pytest.approx(0.01, rel=0.05)
    assert direction.recovery == pytest.approx(1.2e-3, rel=0.03)
    assert direction.recovery_time == pytest.approx(40e-9, rel=0.03)


def test_kick_fit_fails_without_a_strobe():
    kicked, still = synthetic_kick(2.5e-9, 0.01, 1.2e-3, 40e-9)
    flat = kicked[:4] + (np.zeros_like(kicked[0]),)
    with pytest.raises(fit.FitError):
        fit.direction(flat, still, 1.8, 28e6)


@pytest.mark.parametrize("direction", ["aperture_rising", "aperture_falling"])
def test_aperture_that_moves_with_level_gives_its_second_harmonic(direction):
    parameters = Parameters()
    parameters.on_resistance = np.zeros(5)
    parameters.node_capacitance = np.full(5, 1e-12)
    parameters.feedthrough = np.zeros(5)
    spread = 0.5e-9
    moving = spread * (parameters.levels - 0.9) / 0.7
    parameters.aperture_rising = moving
    parameters.aperture_falling = moving
    cycles, samples = 31, 64
    omega = 2 * np.pi * cycles / (samples * 200e-9)
    expected = 20 * np.log10(2 / (spread * omega))
    assert sfdr_db(held_tone(parameters, cycles, samples)) == pytest.approx(expected, abs=0.3)

    # the same spread on one direction only acts on half the samples
    setattr(parameters, direction, np.zeros(5))
    one_side = sfdr_db(held_tone(parameters, cycles, samples))
    assert expected + 2 < one_side < expected + 12


def test_aperture_is_taken_by_the_input_direction():
    parameters = Parameters()
    parameters.on_resistance = np.zeros(5)
    parameters.node_capacitance = np.full(5, 1e-12)
    parameters.feedthrough = np.zeros(5)
    reference = held_tone(parameters, 31, 64)
    parameters.aperture_rising = np.full(5, 1e-9)
    late = held_tone(parameters, 31, 64) - reference
    frequency = 31 / (64 * 200e-9)
    edges = 100e-9 + 200e-9 * np.arange(1, 65)
    slopes = 2 * np.pi * frequency * 0.7 * np.cos(2 * np.pi * frequency * edges)
    assert np.all(late[slopes > 0] > 0)
    assert np.allclose(late[slopes < 0], 0, atol=1e-12)


@pytest.mark.parametrize("bow", [0.01, -0.01], ids=["up", "down"])
def test_static_error_that_bows_gives_its_second_harmonic(bow):
    parameters = Parameters()
    parameters.on_resistance = np.zeros(5)
    parameters.node_capacitance = np.full(5, 1e-12)
    parameters.feedthrough = np.zeros(5)
    parameters.static_levels = np.linspace(0.1, 1.7, 161)
    parameters.static_error = 2e-3 + bow * (parameters.static_levels - 0.9) ** 2
    expected = 20 * np.log10(2 / (abs(bow) * 0.7))
    assert sfdr_db(held_tone(parameters, 31, 64)) == pytest.approx(expected, abs=0.3)
    assert held(parameters, 0.9) == pytest.approx(0.9 + 2e-3)
