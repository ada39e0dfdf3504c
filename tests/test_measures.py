import cmath
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from model import noise

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"

BOLTZMANN = 1.380649e-23
VDD = 1.8
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


@dataclass
class Run:
    returncode: int
    log: str
    figures: dict

    def __getitem__(self, name):
        assert name in self.figures, f"{name} not printed\n{self.log[-3000:]}"
        return self.figures[name]


def control_block(bench):
    text = (BENCHES / f"{bench}.spice").read_text()
    blocks = re.findall(r"^\.control\b.*?^\.endc\b[^\n]*\n", text, re.M | re.S | re.I)
    assert len(blocks) == 1, f"{bench}.spice must hold exactly one .control block"
    assert "set num_threads=1" in blocks[0], f"{bench}.spice must run ngspice on one thread"
    return blocks[0]


def instruments(bench):
    """B-sources of the bench deck, which compute inputs for its measurements."""
    text = (BENCHES / f"{bench}.spice").read_text()
    netlist = re.split(r"^\.control\b", text, flags=re.M | re.I)[0]
    return [line for line in netlist.splitlines() if line[:1].lower() == "b"]


def case_circuit(case, params, rename):
    lines = (CASES / f"measure_{case}.spice").read_text().splitlines()
    assert lines[-1].strip().lower() == ".end"
    title, body = lines[0], "\n".join(lines[1:-1])

    for name, value in params.items():
        pattern = rf"^(\.param\b.*?\b{name}\s*=\s*)\S+"
        body, count = re.subn(pattern, rf"\g<1>{value}", body, flags=re.M)
        assert count == 1, f"no .param {name} in measure_{case}.spice"

    # renaming a node or instance leaves the bench reading a net that is not there
    for old, new in rename.items():
        body, count = re.subn(rf"\b{old}\b", new, body)
        assert count, f"nothing named {old} in measure_{case}.spice"
    return title, body


def simulate(tmp_path, bench, params=None, rename=None, abort=None, timeout=60):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    title, body = case_circuit(bench, params or {}, rename or {})
    deck = [title, body, *instruments(bench)]

    # a b-source that leaves its range stops the transient, as a failed convergence does
    if abort:
        deck += [f"babort abort 0 v = ({abort}) ? sqrt(-1) : 0", "rabort abort 0 1k"]
    deck += [control_block(bench), ".end"]

    path = tmp_path / f"{bench}.spice"
    path.write_text("\n".join(deck) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", path.name], cwd=tmp_path, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran over {timeout} s on {bench}")
    log = done.stdout + done.stderr
    (tmp_path / f"{bench}.log").write_text(log)

    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return Run(done.returncode, log, figures)


def assert_failed(run, *names):
    """A run with a failed measure must not report the figures that depend on it."""
    assert re.search(r"failed!|error|abort", run.log, re.I), "the case did not make anything fail"
    printed = {name: run.figures[name] for name in names if name in run.figures}
    assert not printed, f"printed after a failed measure (exit {run.returncode}): {printed}"


def crossing(time, level=0.85, edge=100e-12):
    """Time at which a 0 to VDD ramp that starts at time crosses level."""
    return time + edge * level / VDD


# function

def test_function_known_answer(tmp_path):
    errors = {"e0": "1m", "e1": "-2m", "e2": "3m", "e3": "-4m", "e4": "0.5m", "e6": "-1m", "e7": "2m"}
    run = simulate(tmp_path, "function", params=errors)
    assert run["ready_ns"] == pytest.approx(1e9 * (crossing(1.2e-6) - 30e-9), abs=0.01)
    assert run["worst_error_mv"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("errors", [{"e0": "5m", "e7": "-2m"}, {"e0": "-2m", "e7": "5m"}], ids=["first", "last"])
def test_function_worst_in_both_orders(tmp_path, errors):
    run = simulate(tmp_path, "function", params=errors)
    assert run["worst_error_mv"] == pytest.approx(5.0, abs=0.01)


def test_function_late_ready_fails(tmp_path):
    run = simulate(tmp_path, "function", params={"ready_at": "1.75u"})
    assert run.returncode != 0
    assert "worst_error_mv" not in run.figures


def test_function_missing_ready_fails(tmp_path):
    run = simulate(tmp_path, "function", params={"ready_at": "10u"})
    assert_failed(run, "ready_ns", "worst_error_mv")


def test_function_missing_array_fails(tmp_path):
    run = simulate(tmp_path, "function", rename={"dac": "array"})
    assert_failed(run, "worst_error_mv")


def test_function_truncated_run_fails(tmp_path):
    run = simulate(tmp_path, "function", abort="time > 2.35u")
    assert_failed(run, "worst_error_mv")


# settle

def settle_ns(tau, tail=0.0, tau_tail=40e-9, kick=1.2, band=0.5e-3, window=99.45e-9):
    """Time of the last 0.5 mV crossing, against the value the bench takes as final."""
    def deviation(time):
        return kick * math.exp(-time / tau) - tail * math.exp(-time / tau_tail)

    final = deviation(window)
    high = window
    while abs(deviation(high - 1e-9) - final) < band:
        high -= 1e-9
    low = high - 1e-9
    while high - low > 1e-13:
        middle = (low + high) / 2
        low, high = (middle, high) if abs(deviation(middle) - final) > band else (low, middle)
    return 1e9 * low


def test_settle_known_answer(tmp_path):
    run = simulate(tmp_path, "settle", params={"tau_fall": "5n", "tau_rise": "8n"})
    assert run["settle_ns"] == pytest.approx(settle_ns(8e-9), abs=0.1)
    assert run["history_mv"] == pytest.approx(0.35, abs=0.01)
    assert run["history_array_mv"] == pytest.approx(0.3, abs=0.01)
    assert run["array_gap_mv"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("params", [{"history_low": "-0.7m", "out_low": "0.1m"}, {"history_high": "0.4m", "out_high": "-0.4m"}],
                         ids=["after_low", "after_high"])
def test_settle_array_gap_in_both_orders(tmp_path, params):
    run = simulate(tmp_path, "settle", params=params)
    assert run["array_gap_mv"] == pytest.approx(0.8, abs=0.01)


def test_settle_takes_last_crossing(tmp_path):
    run = simulate(tmp_path, "settle", params={"tau_fall": "5n", "tau_rise": "4n", "tail": "20m", "tau_tail": "15n"})
    expected = max(settle_ns(tau, tail=20e-3, tau_tail=15e-9) for tau in (5e-9, 4e-9))
    assert expected > settle_ns(5e-9) + 10
    assert run["settle_ns"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("taus", [("9n", "4n"), ("4n", "9n")], ids=["falling", "rising"])
def test_settle_worst_in_both_orders(tmp_path, taus):
    run = simulate(tmp_path, "settle", params={"tau_fall": taus[0], "tau_rise": taus[1]})
    assert run["settle_ns"] == pytest.approx(settle_ns(9e-9), abs=0.1)


def test_settle_frozen_array_fails(tmp_path):
    run = simulate(tmp_path, "settle", params={"kick": "0"})
    assert_failed(run, "settle_ns")


def test_settle_missing_array_fails(tmp_path):
    run = simulate(tmp_path, "settle", rename={"dac": "array"})
    assert_failed(run, "settle_ns", "history_array_mv", "array_gap_mv")


def test_settle_missing_output_fails(tmp_path):
    run = simulate(tmp_path, "settle", rename={"vout": "output"})
    assert_failed(run, "history_mv", "array_gap_mv")


def test_settle_truncated_run_fails(tmp_path):
    run = simulate(tmp_path, "settle", abort="time > 550n")
    assert_failed(run, "settle_ns", "history_mv", "history_array_mv", "array_gap_mv")


# psr

def supply_gain_db(frequency, pole=10e6, gain=0.1):
    ratio = frequency / pole
    return 20 * math.log10(gain * ratio / math.sqrt(1 + ratio**2))


PLOT_SCOPE = ("vectors made with let after the ac run live in its plot, so after the first transient "
              "the loop counter and the ac figures are gone, one phase runs and the ac line prints nothing")


def test_psr_supply_path_known_answer(tmp_path):
    run = simulate(tmp_path, "psr")
    assert run["ac_10mhz_db"] == pytest.approx(supply_gain_db(10e6), abs=0.01)
    assert run["ac_worst_db"] == pytest.approx(supply_gain_db(100e6), abs=0.01)


@pytest.mark.parametrize("amplitudes", [(1, 2, 3), (3, 2, 1)], ids=["rising", "falling"])
def test_psr_worst_level_in_both_orders(tmp_path, amplitudes):
    params = {name: f"{amplitude}m" for name, amplitude in zip(("amp_low", "amp_mid", "amp_high"), amplitudes)}
    run = simulate(tmp_path, "psr", params=params)
    for level, amplitude in zip(("0p3", "0p9", "1p5"), amplitudes):
        assert run[f"ripple_{level}_mvpp"] == pytest.approx(amplitude, abs=0.02)
    assert run["held_ripple_mvpp"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("theta", [30, -120, 200])
def test_psr_fit_phase(tmp_path, theta):
    run = simulate(tmp_path, "psr", params={"theta": theta})
    assert run["held_ripple_mvpp"] == pytest.approx(3.0, abs=0.02)
    assert (run["ripple_phase_deg"] - theta + 180) % 360 - 180 == pytest.approx(0, abs=0.5)
    assert run["fit_residual_mv"] < 0.01


def test_psr_second_harmonic_left_in_residual(tmp_path):
    run = simulate(tmp_path, "psr", params={"second": "1m"})
    assert run["ripple_0p9_mvpp"] == pytest.approx(2.0, abs=0.02)
    assert run["fit_residual_mv"] == pytest.approx(0.5 / math.sqrt(2), abs=0.01)


def test_psr_missing_array_fails(tmp_path):
    run = simulate(tmp_path, "psr", rename={"dac": "array"})
    assert_failed(run, "ripple_0p3_mvpp", "ripple_0p9_mvpp", "ripple_1p5_mvpp", "held_ripple_mvpp")


def test_psr_missing_output_fails(tmp_path):
    run = simulate(tmp_path, "psr", rename={"vout": "output"})
    assert_failed(run, "ac_10mhz_db", "ac_worst_db")


def test_psr_failed_phase_fails(tmp_path):
    run = simulate(tmp_path, "psr", abort="time == 0 && v(vddm) > 1.8249")
    assert_failed(run, "ripple_0p3_mvpp", "ripple_0p9_mvpp", "ripple_1p5_mvpp", "held_ripple_mvpp")


# offset

def test_offset_known_answer(tmp_path):
    run = simulate(tmp_path, "offset")
    expected = {"at_0p3_mv": 2.0, "at_0p9_mv": -3.0, "at_1p5_mv": 5.0,
                "pedestal_0p3_mv": -1.0, "pedestal_0p9_mv": -2.5, "pedestal_1p5_mv": -4.0,
                "feedthrough_mv": 0.2}
    for name, value in expected.items():
        assert run[name] == pytest.approx(value, abs=0.01), name


def test_offset_feedthrough_sign(tmp_path):
    run = simulate(tmp_path, "offset", params={"through": "-0.4m"})
    assert run["feedthrough_mv"] == pytest.approx(-0.4, abs=0.01)


@pytest.mark.parametrize("droop", [-4e3, 4e3], ids=["falling", "rising"])
def test_offset_feedthrough_without_the_droop(tmp_path, droop):
    # 4 uV/ns over the 68 ns from before the step to the last read is 0.27 mV
    run = simulate(tmp_path, "offset", params={"through": "0.2m", "droop": droop})
    assert run["feedthrough_mv"] == pytest.approx(0.2, abs=0.01)
    assert run["pedestal_0p3_mv"] == pytest.approx(-1.0, abs=0.01)


def test_offset_missing_hold_fails(tmp_path):
    run = simulate(tmp_path, "offset", rename={"xdut": "xcore"})
    assert_failed(run, "pedestal_0p3_mv", "pedestal_0p9_mv", "pedestal_1p5_mv")


def test_offset_missing_array_fails(tmp_path):
    run = simulate(tmp_path, "offset", rename={"dac": "array"})
    assert_failed(run, "at_0p3_mv", "at_0p9_mv", "at_1p5_mv")


def test_offset_truncated_run_fails(tmp_path):
    run = simulate(tmp_path, "offset", abort="time > 450n")
    assert_failed(run, "at_1p5_mv", "pedestal_1p5_mv", "feedthrough_mv")


def test_offset_run_cut_before_the_feedthrough_fails(tmp_path):
    run = simulate(tmp_path, "offset", abort="time > 760n")
    assert_failed(run, "feedthrough_mv")


# wake

def wake_error_mv(ready_at, tau=184e-9, start=30e-9, step=0.5):
    first = 100e-9 + 200e-9 * math.ceil((crossing(ready_at) - 100e-9) / 200e-9) + 98e-9
    return 1000 * step * (math.exp(-(first - start) / tau) - math.exp(-(first + 1e-6 - start) / tau))


def wake_again_error_mv(ready_again, tau_again):
    return wake_error_mv(ready_again, tau=tau_again, start=3.4e-6, step=1.2)


@pytest.mark.parametrize("ready_at", [1.2e-6, 1.31e-6])
def test_wake_known_answer(tmp_path, ready_at):
    run = simulate(tmp_path, "wake", params={"ready_at": ready_at, "ready_again": 4.9e-6, "tau_again": "100n"})
    assert run["ready_ns"] == pytest.approx(1e9 * (crossing(4.9e-6) - crossing(3.4e-6, edge=0.1e-9)), abs=0.01)
    assert run["ready_error_mv"] == pytest.approx(wake_error_mv(ready_at), abs=0.002)


@pytest.mark.parametrize("case", [({"ready_at": 1.7e-6, "ready_again": 4.8e-6}, 1.7e-6 - 30e-9),
                                  ({"ready_at": 1.2e-6, "ready_again": 5.2e-6}, 5.2e-6 - 3.4e-6)],
                         ids=["cold", "again"])
def test_wake_slower_wake_in_both_orders(tmp_path, case):
    params, expected = case
    run = simulate(tmp_path, "wake", params=params)
    assert run["ready_ns"] == pytest.approx(1e9 * expected, abs=0.1)


def test_wake_error_after_the_second_wake(tmp_path):
    run = simulate(tmp_path, "wake", params={"ready_at": 1.8e-6, "ready_again": 3.6e-6, "tau_again": "300n"})
    expected = wake_again_error_mv(3.6e-6, 300e-9)
    assert expected > wake_error_mv(1.8e-6)
    assert run["ready_error_mv"] == pytest.approx(expected, abs=0.002)


def test_wake_late_ready_within_limit(tmp_path):
    run = simulate(tmp_path, "wake", params={"ready_at": 1.95e-6})
    assert run["ready_ns"] == pytest.approx(1920, abs=0.01)
    assert run["ready_error_mv"] == pytest.approx(wake_error_mv(1.95e-6), abs=0.002)


def test_wake_missing_ready_fails(tmp_path):
    run = simulate(tmp_path, "wake", params={"ready_at": "10u"})
    assert_failed(run, "ready_ns", "ready_error_mv")


def test_wake_missing_second_ready_fails(tmp_path):
    run = simulate(tmp_path, "wake", params={"ready_again": "10u"})
    assert_failed(run, "ready_ns", "ready_error_mv")


def test_wake_missing_array_fails(tmp_path):
    run = simulate(tmp_path, "wake", rename={"dac": "array"})
    assert_failed(run, "ready_error_mv")


# sleep

def test_sleep_known_answer(tmp_path):
    run = simulate(tmp_path, "sleep")
    assert run["idd_ua"] == pytest.approx(1e6 * (VDD / 600e3 + 20e-6 * 19e-9 / 200e-9), abs=0.01)


# power

def test_power_known_answer(tmp_path):
    run = simulate(tmp_path, "power")
    assert run["active_mw"] == pytest.approx(1e3 * VDD * (VDD / 3.6e3 + 1e-3 * 50e-9 / 200e-9), abs=0.005)


def test_power_late_ready_fails(tmp_path):
    run = simulate(tmp_path, "power", params={"ready_at": "1.75u"})
    assert run.returncode != 0
    assert "active_mw" not in run.figures


def test_power_missing_ready_fails(tmp_path):
    run = simulate(tmp_path, "power", params={"ready_at": "10u"})
    assert_failed(run, "active_mw")


# supply averages

AVERAGES = [("sleep", "idd_ua", "time > 1.5u"), ("power", "active_mw", "time > 2.2u")]


@pytest.mark.parametrize("bench, figure, stop", AVERAGES, ids=["sleep", "power"])
def test_average_missing_supply_fails(tmp_path, bench, figure, stop):
    run = simulate(tmp_path, bench, rename={"vddm": "vsupply"})
    assert_failed(run, figure)


@pytest.mark.parametrize("bench, figure, stop", AVERAGES, ids=["sleep", "power"])
def test_average_truncated_run_fails(tmp_path, bench, figure, stop):
    run = simulate(tmp_path, bench, abort=stop)
    assert_failed(run, figure)


# noise

def noise_figures(tmp_path, run):
    """The noise bench's post-processing on a case run's folder."""
    (tmp_path / "run.log").write_text(run.log)
    return noise.bench(tmp_path)


@pytest.mark.parametrize("rbuffer, share", [("10k", 0.5), ("2.5k", 0.8)], ids=["half", "most"])
def test_noise_known_answer(tmp_path, rbuffer, share):
    run = simulate(tmp_path, "noise", params={"rbuffer": rbuffer})
    assert run.returncode == 0, run.log[-2000:]
    kelvin = 85 + 273.15
    ktc = 1e6 * math.sqrt(BOLTZMANN * kelvin * (1 / 2e-12 + 1 / 1e-12))
    assert run["ktc_uv_rms"] == pytest.approx(ktc, rel=1e-4)
    figures = noise_figures(tmp_path, run)
    buffer = 1e6 * math.sqrt(share * BOLTZMANN * kelvin / 2e-12)
    for level in ("0p3", "0p9", "1p5"):
        assert figures[f"total_{level}_uv_rms"] == pytest.approx(1e6 * math.sqrt(BOLTZMANN * kelvin / 2e-12), rel=0.003)
        assert figures[f"buffer_{level}_uv_rms"] == pytest.approx(buffer, rel=0.003)
    assert figures["held_uv_rms"] == pytest.approx(math.hypot(buffer, ktc), rel=0.003)


def test_noise_missing_output_fails(tmp_path):
    run = simulate(tmp_path, "noise", rename={"dac": "output"})
    with pytest.raises(noise.NoiseError):
        noise_figures(tmp_path, run)


def test_noise_missing_input_fails(tmp_path):
    run = simulate(tmp_path, "noise", rename={"vsource": "vinput"})
    with pytest.raises(noise.NoiseError):
        noise_figures(tmp_path, run)


# static error

@pytest.mark.parametrize("bow", [1e-3, -2e-3], ids=["up", "down"])
def test_static_error_known_bow(tmp_path, bow):
    run = simulate(tmp_path, "static", params={"bow": bow})

    # the best line through a parabola sampled every 20 mV over 0.2 to 1.6 V is flat at its mean
    squares = [(0.02 * k - 0.7) ** 2 for k in range(71)]
    mean = sum(squares) / len(squares)
    assert run["static_error_mv"] == pytest.approx(1e3 * abs(bow) * (0.49 - mean), rel=0.005)
    assert run["gain_error_pct"] == pytest.approx(0.2, abs=0.002)
    assert run["offset_0p9_mv"] == pytest.approx(-3 + 1e3 * bow * mean, abs=0.01)
    for tag, level in (("0p2", 0.2), ("1p0", 1.0), ("1p35", 1.35), ("1p6", 1.6)):
        expected = 1e3 * bow * ((level - 0.9) ** 2 - mean)
        assert run[f"residual_{tag}_mv"] == pytest.approx(expected, abs=0.002)


def test_static_error_of_a_straight_line_is_zero(tmp_path):
    run = simulate(tmp_path, "static", params={"bow": 0, "tilt": "5m"})
    assert run["static_error_mv"] == pytest.approx(0, abs=1e-4)
    assert run["error_span_mv"] == pytest.approx(7, rel=0.01)


def test_static_error_missing_output_fails(tmp_path):
    run = simulate(tmp_path, "static", rename={"out": "output"})
    assert_failed(run, "static_error_mv", "residual_1p35_mv")


# gm

def unity_gain_mhz(gm, resistance=1e6, capacitance=4e-12):
    return math.sqrt((gm * resistance) ** 2 - 1) / (2 * math.pi * resistance * capacitance) / 1e6


@pytest.mark.parametrize("ends", [(-0.25, 0.1), (0.1, -0.25)], ids=["low", "high"])
def test_gm_spread_in_both_orders(tmp_path, ends):
    run = simulate(tmp_path, "gm", params={"low": ends[0], "high": ends[1]})
    middle, low, high = (unity_gain_mhz(1e-3 * (1 + end)) for end in (0, *ends))
    assert run["ugb_mhz"] == pytest.approx(middle, rel=2e-3)
    assert run["ugb_low_mhz"] == pytest.approx(low, rel=2e-3)
    assert run["ugb_high_mhz"] == pytest.approx(high, rel=2e-3)
    assert run["ugb_spread_pct"] == pytest.approx(100 * max(abs(low - middle), abs(high - middle)) / middle, abs=0.1)


def test_gm_no_crossing_fails(tmp_path):
    run = simulate(tmp_path, "gm", params={"low": -0.9999})
    assert_failed(run, "ugb_mhz", "ugb_spread_pct", "ugb_low_mhz")


def test_gm_missing_output_fails(tmp_path):
    run = simulate(tmp_path, "gm", rename={"out": "output"})
    assert_failed(run, "ugb_mhz", "ugb_spread_pct", "ugb_low_mhz", "ugb_high_mhz")


# startup

def recovery_ns(start, tau, edge, window):
    """Last 1% crossing of 1 - exp(-(t - start)/tau) against its average over window."""
    first, last = window
    residue = tau / (last - first) * (math.exp(-(first - start) / tau) - math.exp(-(last - start) / tau))
    return 1e9 * (start - tau * math.log(1 - 0.99 * (1 - residue)) - edge)


@pytest.mark.parametrize("taus", [(150, 100), (100, 150)], ids=["ramp", "release"])
def test_startup_worst_in_both_orders(tmp_path, taus):
    run = simulate(tmp_path, "startup", params={"tau_ramp": f"{taus[0]}n", "tau_release": f"{taus[1]}n"})
    ramp = recovery_ns(2.8e-6, taus[0] * 1e-9, 3e-6, window=(4.5e-6, 5e-6))
    release = recovery_ns(7.1e-6, taus[1] * 1e-9, crossing(7e-6, level=0.9), window=(8.5e-6, 9e-6))
    assert run["settle_after_ramp_ns"] == pytest.approx(ramp, abs=1)
    assert run["settle_after_release_ns"] == pytest.approx(release, abs=1)
    assert run["settle_ns"] == pytest.approx(max(ramp, release), abs=1)
    assert run["bias_ua"] == pytest.approx(50, abs=0.05)


def test_startup_clipped_ramp(tmp_path):
    run = simulate(tmp_path, "startup", params={"start": "2u"})
    assert run["settle_after_ramp_ns"] == 0
    assert run["settle_ns"] == pytest.approx(run["settle_after_release_ns"])


def test_startup_stuck_after_ramp_fails(tmp_path):
    run = simulate(tmp_path, "startup", params={"start": "10u", "leak": "1n"})
    assert "settle_ns" not in run.figures, f"settle_ns = {run['settle_ns']} with the bias off after the ramp"


def test_startup_missing_sense_fails(tmp_path):
    run = simulate(tmp_path, "startup", rename={"vsense": "vsupply"})
    assert_failed(run, "settle_ns", "bias_ua")


# stability

def loop_gain(frequency, gain, poles):
    return gain / math.prod(1 + 1j * frequency / pole for pole in poles)


def loop_phase(frequency, gain, poles):
    return math.degrees(cmath.phase(loop_gain(frequency, gain, poles)))


def frequency_where(function, target, low=1e2, high=1e10):
    """Frequency at which a falling function of frequency passes target, by bisection in log f."""
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) > target else (low, middle)
    return middle


def margin(gain, poles):
    crossover = frequency_where(lambda f: abs(loop_gain(f, gain, poles)), 1)
    return crossover, 180 + loop_phase(crossover, gain, poles)


BUFFER_POLE = 1 / (2 * math.pi * 1e6 * 3.97887e-12)


def buffer_margins(low=-0.4, high=0.0, opened=1.2):
    margins = {}
    for closed in (True, False):
        for k in range(15):
            cm = 0.2 + 0.1 * k
            second = 120e6 * (1 + low * max(0.9 - cm, 0) / 0.7 + high * max(cm - 0.9, 0) / 0.7)
            margins[closed, round(cm, 1)] = margin(1000, [BUFFER_POLE, second * (1 if closed else opened)])[1]
    return margins


def gm_loop_margins(gain_mid=10, slope=0.5):
    margins = {}
    for k in range(15):
        cm = round(0.2 + 0.1 * k, 1)
        gain = gain_mid * (1 + slope * (cm - 1.2) / 0.4)
        if cm > 0.755 and gain > 1:
            margins[cm] = margin(gain, [1e6, 20e6])[1]
    return margins


def test_stability_known_answer(tmp_path):
    run = simulate(tmp_path, "stability")
    margins = buffer_margins()
    poles = [BUFFER_POLE, 120e6]
    crossover = margin(1000, poles)[0]
    nondominant = frequency_where(lambda f: 180 + loop_phase(f, 1, poles), 45)
    mirror = 200e6 * math.sqrt(10**0.3 - 1)
    assert run["buffer_pm_deg"] == pytest.approx(min(margins.values()), abs=0.1)
    assert run["ugb_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert run["nondominant_pole_mhz"] == pytest.approx(nondominant / 1e6, rel=1e-3)
    assert run["nondominant_pole_ratio"] == pytest.approx(nondominant / crossover, rel=2e-3)
    assert run["mirror_pole_mhz"] == pytest.approx(mirror / 1e6, rel=1e-3)
    assert run["mirror_pole_ratio"] == pytest.approx(mirror / crossover, rel=2e-3)
    assert run["gm_loop_pm_deg"] == pytest.approx(min(gm_loop_margins().values()), abs=0.1)
    assert run["gm_loop_cm_lo_v"] == pytest.approx(0.8)
    assert run["gm_loop_cm_hi_v"] == pytest.approx(1.6)


@pytest.mark.parametrize("shape", [(-0.4, 0, 1.2), (0, -0.4, 0.8)], ids=["closed_low", "open_high"])
def test_stability_buffer_worst_in_both_orders(tmp_path, shape):
    run = simulate(tmp_path, "stability", params=dict(zip(("low", "high", "open"), shape)))
    margins = buffer_margins(*shape)
    closed = min(value for (switch, _), value in margins.items() if switch)
    opened = min(value for (switch, _), value in margins.items() if not switch)
    assert run["buffer_pm_closed_deg"] == pytest.approx(closed, abs=0.1)
    assert run["buffer_pm_open_deg"] == pytest.approx(opened, abs=0.1)
    assert run["buffer_pm_deg"] == pytest.approx(min(closed, opened), abs=0.1)
    assert abs(closed - opened) > 1


@pytest.mark.parametrize("slope", [0.5, -0.5], ids=["high", "low"])
def test_stability_gm_loop_worst_in_both_orders(tmp_path, slope):
    run = simulate(tmp_path, "stability", params={"slope": slope})
    assert run["gm_loop_pm_deg"] == pytest.approx(min(gm_loop_margins(slope=slope).values()), abs=0.1)


def test_stability_gm_loop_below_unity_left_out(tmp_path):
    run = simulate(tmp_path, "stability", params={"gain_mid": 1.5})
    margins = gm_loop_margins(gain_mid=1.5)
    assert run["gm_loop_cm_lo_v"] == pytest.approx(min(margins))
    assert run["gm_loop_pm_deg"] == pytest.approx(min(margins.values()), abs=0.1)
    assert min(margins) == 1.0


def bias_loop_margin(gain, q):
    """Margin in dB of a positive feedback loop -gain / (1 + s/(q w0) + (s/w0)^2) below unity."""
    peak = 1 if q <= 1 / math.sqrt(2) else q / math.sqrt(1 - 1 / (4 * q * q))
    return -20 * math.log10(gain * peak)


@pytest.mark.parametrize("gain, q", [(0.5, 0.3), (0.25, 0.3), (0.25, 2)], ids=["half", "quarter", "peaking"])
def test_stability_bias_loop(tmp_path, gain, q):
    run = simulate(tmp_path, "stability", params={"bias_gain": gain, "bias_q": q})
    assert run["bias_loop_margin_db"] == pytest.approx(bias_loop_margin(gain, q), abs=0.05)
    assert run["bias_loop_dc_gain"] == pytest.approx(-gain, rel=1e-3)


def test_stability_missing_bias_loop_fails(tmp_path):
    run = simulate(tmp_path, "stability", rename={"nbias": "nref"})
    assert_failed(run, "bias_loop_margin_db", "bias_loop_dc_gain")


def test_stability_missing_output_fails(tmp_path):
    run = simulate(tmp_path, "stability", rename={"out": "output"})
    assert_failed(run, "buffer_pm_deg", "buffer_pm_closed_deg", "buffer_pm_open_deg")


def test_stability_gm_loop_without_crossover_fails(tmp_path):
    run = simulate(tmp_path, "stability", params={"flat_at": 1.6})
    assert_failed(run, "gm_loop_pm_deg")


def test_stability_missing_gm_loop_fails(tmp_path):
    run = simulate(tmp_path, "stability", rename={"gmctl2": "control"})
    assert_failed(run, "gm_loop_pm_deg", "gm_loop_cm_lo_v", "gm_loop_cm_hi_v")


# stress

def test_stress_known_answer(tmp_path):
    run = simulate(tmp_path, "stress")
    expected = {"max_pair_v": 2.6, "gate_hold_v": 2.4, "gate_body_v": 2.5, "junction_fwd_v": 0.5,
                "boost_v": 2.6, "first_boost_v": 2.4, "rewake_boost_v": 2.2, "sleep_pair_v": 2.1,
                "strobe_margin_ns": 1.05}
    for name, value in expected.items():
        assert run[name] == pytest.approx(value, abs=0.005), name


@pytest.mark.parametrize("case", [({"gate_late": 2.6, "sense_low": -0.5}, 2.6),
                                  ({"gate_early": 2.2, "gate_late": 2.3, "sense_low": -0.8}, 2.6)],
                         ids=["first", "last"])
def test_stress_pair_worst_in_both_orders(tmp_path, case):
    params, expected = case
    run = simulate(tmp_path, "stress", params=params)
    assert run["max_pair_v"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("case", [({"well_forward": 0.5, "start_low": -0.3}, 0.5),
                                  ({"well_forward": 0.3, "start_low": -0.5}, 0.5)], ids=["first", "last"])
def test_stress_junction_worst_in_both_orders(tmp_path, case):
    params, expected = case
    run = simulate(tmp_path, "stress", params=params)
    assert run["junction_fwd_v"] == pytest.approx(expected, abs=0.005)


# the gate falls 2.0 to 0 V in 1 ns at 905 ns (1.9 V passed 0.05 ns later) and 0.8 to 0 V at 1105 ns
# (0.5 V passed 0.375 ns later), and strobe crosses mid-supply 0.1 ns after its start
@pytest.mark.parametrize("case", [({"strobe_high": "906n", "strobe_low": "1107n"}, 1.05),
                                  ({"strobe_high": "907n", "strobe_low": "1106.1n"}, 0.825),
                                  ({"strobe_high": "904.5n", "strobe_low": "1107n"}, -0.45)],
                         ids=["high", "low", "early"])
def test_stress_strobe_margin(tmp_path, case):
    params, expected = case
    run = simulate(tmp_path, "stress", params=params)
    assert run["strobe_margin_ns"] == pytest.approx(expected, abs=0.01)


def test_stress_strobe_never_closing_fails(tmp_path):
    run = simulate(tmp_path, "stress", params={"strobe_low": "3u"})
    assert run.returncode != 0
    assert_failed(run, "strobe_margin_ns", "max_pair_v")


@pytest.mark.parametrize("case", [({"gate_sleep": 2.5, "gate_late": 2.7}, 2.5),
                                  ({"gate_sleep": 2.0, "gate_rewake": 2.3}, 2.0)], ids=["before_late", "before_rewake"])
def test_stress_sleep_window(tmp_path, case):
    params, expected = case
    run = simulate(tmp_path, "stress", params=params)
    assert run["sleep_pair_v"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("net", ["pair_mid", "start_stack"])
def test_stress_missing_net_fails(tmp_path, net):
    run = simulate(tmp_path, "stress", rename={net: "elsewhere"})
    assert_failed(run, "max_pair_v", "junction_fwd_v")


# aperture

LEVELS = ["0p2", "0p55", "0p9", "1p25", "1p6"]
INSTANTS = {"rise_0p2": 1.2, "rise_0p55": 1.1, "rise_0p9": 1.05, "rise_1p25": 1.0, "rise_1p6": 0.95,
            "fall_0p2": 1.25, "fall_0p55": 1.15, "fall_0p9": 1.1, "fall_1p25": 1.02, "fall_1p6": 0.9}


def test_aperture_known_answer(tmp_path):
    run = simulate(tmp_path, "aperture")
    for level in LEVELS:
        for direction in ("rise", "fall"):
            expected = INSTANTS[f"{direction}_{level}"]
            assert run[f"aperture_{level}_{direction}_ns"] == pytest.approx(expected, abs=0.005), (level, direction)
    assert run["aperture_spread_ns"] == pytest.approx(0.35, abs=0.005)


@pytest.mark.parametrize("case", [({"rise_0p2": "1.6n", "fall_1p6": "0.7n"}, 0.9),
                                  ({"rise_0p2": "0.7n", "fall_1p6": "1.6n"}, 0.9),
                                  ({"fall_0p2": "0.85n", "rise_1p6": "1.5n"}, 0.65)],
                         ids=["latest_first", "latest_last", "inner"])
def test_aperture_spread_in_both_orders(tmp_path, case):
    params, expected = case
    run = simulate(tmp_path, "aperture", params=params)
    assert run["aperture_spread_ns"] == pytest.approx(expected, abs=0.005)


def test_aperture_pedestal_taken_at_its_own_level(tmp_path):
    run = simulate(tmp_path, "aperture", params={"ped_0p9": "-8m", "ped_1p6": "4m"})
    assert run["aperture_0p9_rise_ns"] == pytest.approx(1.05, abs=0.005)
    assert run["aperture_1p6_fall_ns"] == pytest.approx(0.9, abs=0.005)
    assert run["aperture_spread_ns"] == pytest.approx(0.35, abs=0.005)


def test_aperture_against_the_clock_at_the_macro(tmp_path):
    run = simulate(tmp_path, "aperture", params={"skew": "0.5n"})
    assert run["aperture_0p55_rise_ns"] == pytest.approx(1.1, abs=0.005)
    assert run["aperture_0p55_fall_ns"] == pytest.approx(1.15, abs=0.005)


@pytest.mark.parametrize("node", ["hold", "clk_buf", "vsource"])
def test_aperture_missing_node_fails(tmp_path, node):
    run = simulate(tmp_path, "aperture", rename={node: "elsewhere"})
    assert_failed(run, "aperture_spread_ns")


def test_aperture_truncated_run_fails(tmp_path):
    run = simulate(tmp_path, "aperture", abort="time > 3.2u")
    assert_failed(run, "aperture_spread_ns", "aperture_1p6_fall_ns")
