import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import gmid  # noqa: E402

THERMAL = 0.025852
SLOPE = 1.3
THRESHOLD = 0.5
SPECIFIC = 2e-6
LAMBDA = 0.1
CGG = 20e-15
WIDTH = 4.0


def ekv(vgs):
    """Drain current and gm of an EKV-style device, exact from weak to strong inversion."""
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL)
    softplus = np.logaddexp(0, x)
    sigmoid = 1 / (1 + np.exp(-x))
    current = SPECIFIC * softplus**2
    return current, current * sigmoid / (SLOPE * THERMAL * softplus)


def ekv_vgs(gm_id):
    low, high = -1.0, 3.0
    for _ in range(200):
        middle = (low + high) / 2
        current, gm = ekv(middle)
        low, high = (middle, high) if gm / current > gm_id else (low, middle)
    return (low + high) / 2


def write_sweep(path, device, length, gate, columns):
    names = ["v-sweep"] + [gmid.device_vector(device, length, quantity) for quantity in gmid.QUANTITIES]
    data = np.column_stack([gate, *columns])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments=" ")
    return path


@pytest.fixture
def nmos_sweep(tmp_path):
    gate = np.arange(0, 1.8001, 0.005)
    current, gm = ekv(gate)
    columns = (current, gm, LAMBDA * current, np.full_like(gate, CGG))
    return gmid.read_sweep(write_sweep(tmp_path / "nmos.txt", "nfet_01v8", 0.5, gate, columns))


# gm/id table against a known device

@pytest.mark.parametrize("target", [5.0, 10.0, 15.0, 20.0, 25.0])
def test_table_matches_ekv(nmos_sweep, target):
    table = gmid.gmid_table(*gmid.device_sweep(nmos_sweep, "nfet_01v8", 0.5, 1.8), WIDTH)
    row = next(row for row in table if row["gm_id"] == target)
    vgs = ekv_vgs(target)
    current, gm = ekv(vgs)
    assert row["vgs"] == pytest.approx(vgs, abs=2e-3)
    assert row["id_w_ua_um"] == pytest.approx(current / WIDTH * 1e6, rel=0.01)
    assert row["ft_ghz"] == pytest.approx(gm / (2 * math.pi * CGG) * 1e-9, rel=0.01)
    assert row["gm_gds"] == pytest.approx(target / LAMBDA, rel=0.01)


def test_table_covers_weak_to_strong(nmos_sweep):
    table = gmid.gmid_table(*gmid.device_sweep(nmos_sweep, "nfet_01v8", 0.5, 1.8), WIDTH)
    values = [row["gm_id"] for row in table]
    assert values[0] == 2.0
    assert 1 / (SLOPE * THERMAL) - 1 <= values[-1] <= 1 / (SLOPE * THERMAL)
    assert all(later["vgs"] < earlier["vgs"] for earlier, later in zip(table, table[1:]))


def test_pmos_reads_gate_from_vdd(tmp_path, nmos_sweep):
    vdd = 1.8
    gate = np.arange(0, vdd + 1e-4, 0.005)
    current, gm = ekv(vdd - gate)
    columns = (-current, gm, LAMBDA * current, np.full_like(gate, CGG))
    sweep = gmid.read_sweep(write_sweep(tmp_path / "pmos.txt", "pfet_01v8", 0.5, gate, columns))
    pmos = gmid.gmid_table(*gmid.device_sweep(sweep, "pfet_01v8", 0.5, vdd), WIDTH)
    nmos = gmid.gmid_table(*gmid.device_sweep(nmos_sweep, "nfet_01v8", 0.5, vdd), WIDTH)
    assert len(pmos) == len(nmos)
    for p_row, n_row in zip(pmos, nmos):
        assert p_row["vgs"] == pytest.approx(n_row["vgs"], abs=1e-6)
        assert p_row["id_w_ua_um"] == pytest.approx(n_row["id_w_ua_um"], rel=1e-6)


def test_table_stops_at_a_bump():
    vgs = np.arange(0, 1.8001, 0.005)
    current, gm = ekv(vgs)
    bump = (vgs > 0.3) & (vgs < 0.4)
    gm = np.where(bump, gm * 0.9, gm)
    table = gmid.gmid_table(vgs, current, gm, LAMBDA * current, np.full_like(vgs, CGG), WIDTH)
    assert table[-1]["vgs"] >= 0.4 - 0.01
    assert table[-1]["gm_id"] < float(ekv(0.4)[1] / ekv(0.4)[0])


def test_zero_current_is_refused():
    vgs = np.arange(0, 1.8001, 0.005)
    zeros = np.zeros_like(vgs)
    with pytest.raises(gmid.SweepError):
        gmid.gmid_table(vgs, zeros, zeros, zeros, np.full_like(vgs, CGG), WIDTH)


# garbled and missing sweeps

def test_missing_sweep(tmp_path):
    with pytest.raises(gmid.SweepError, match="no sweep output"):
        gmid.read_sweep(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["gmid_short_row.txt", "gmid_text_value.txt", "gmid_empty.txt", "gmid_header_only.txt"])
def test_garbled_sweep(name):
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(CASES / name)


def test_not_finite_value(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" v-sweep a b\n 0 1 2\n 1 nan 3\n 2 4 5\n")
    with pytest.raises(gmid.SweepError, match="not finite"):
        gmid.read_sweep(path)


def test_missing_device_vector(nmos_sweep):
    with pytest.raises(gmid.SweepError, match="no vector"):
        gmid.device_sweep(nmos_sweep, "nfet_01v8_lvt", 0.5, 1.8)


# cell delays

def ramp(time, start, width, rising, vdd):
    fraction = np.clip((time - start) / width, 0, 1)
    return vdd * (fraction if rising else 1 - fraction)


def test_inverter_delays():
    vdd, time = 1.8, np.arange(0, 7e-9, 1e-12)
    vin = ramp(time, 1e-9, 100e-12, True, vdd) - ramp(time, 4e-9, 100e-12, True, vdd)
    vout = ramp(time, 1.1e-9, 200e-12, False, vdd) + ramp(time, 4.05e-9, 500e-12, True, vdd)
    delays = gmid.edge_delays(time, vin, vout, vdd)
    assert delays["fall_ps"] == pytest.approx(150, abs=1)
    assert delays["rise_ps"] == pytest.approx(250, abs=1)
    assert delays["fall_slew_ps"] == pytest.approx(160, abs=1)
    assert delays["rise_slew_ps"] == pytest.approx(400, abs=1)


def test_buffer_delays():
    vdd, time = 1.8, np.arange(0, 7e-9, 1e-12)
    vin = ramp(time, 1e-9, 100e-12, True, vdd) - ramp(time, 4e-9, 100e-12, True, vdd)
    vout = ramp(time, 1.2e-9, 100e-12, True, vdd) - ramp(time, 4.3e-9, 300e-12, True, vdd)
    delays = gmid.edge_delays(time, vin, vout, vdd)
    assert delays["rise_ps"] == pytest.approx(200, abs=1)
    assert delays["fall_ps"] == pytest.approx(400, abs=1)
    assert delays["rise_slew_ps"] == pytest.approx(80, abs=1)
    assert delays["fall_slew_ps"] == pytest.approx(240, abs=1)


def test_stuck_output_is_refused():
    vdd, time = 1.8, np.arange(0, 7e-9, 1e-12)
    vin = ramp(time, 1e-9, 100e-12, True, vdd) - ramp(time, 4e-9, 100e-12, True, vdd)
    with pytest.raises(gmid.SweepError):
        gmid.edge_delays(time, vin, np.zeros_like(time), vdd)


# deck and corners

def test_corners_come_from_the_limits():
    corners = {corner.name: corner for corner in gmid.read_corners()}
    assert set(corners) >= {"tt", "ss", "ff"}
    assert corners["ss"].vdd < corners["tt"].vdd < corners["ff"].vdd


def test_deck_biases_at_half_supply(tmp_path):
    corner = gmid.Corner("tt", "tt", 1.8, 27)
    deck = gmid.write_deck(corner, tmp_path, lengths=(0.15, 0.5)).read_text()
    assert "vmid mid 0 0.9" in deck
    assert "set num_threads=1" in deck
    assert gmid.instance_name("pfet_01v8_lvt", 0.15) not in deck
    assert gmid.instance_name("pfet_01v8_lvt", 0.5) in deck
    assert ".subckt sky130_fd_sc_hd__buf_2 " in deck


def test_failed_run_raises(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("broken\nxbad a 0 no_such_subcircuit\n.control\nop\n.endc\n.end\n")
    with pytest.raises(gmid.SweepError):
        gmid.run_ngspice(deck)


# one real sweep

def test_real_sweep_at_tt(tmp_path):
    corner = next(corner for corner in gmid.read_corners() if corner.name == "tt")
    devices, cells = gmid.sweep_corner(corner, tmp_path, devices=("nfet_01v8_lvt",), lengths=(0.5,),
                                       cells=("sky130_fd_sc_hd__buf_2",), loads_ff=(20,))
    raw = gmid.read_sweep(tmp_path / "devices.txt")
    vgs, current, gm, *_ = gmid.device_sweep(raw, "nfet_01v8_lvt", 0.5, corner.vdd)
    middle = int(np.argmin(np.abs(vgs - corner.vdd / 2)))
    assert 2 < gm[middle] / current[middle] < 30

    rows = {row["gm_id"]: row for row in devices}
    assert {5.0, 10.0, 15.0, 20.0} <= set(rows)
    assert all(2 <= gm_id <= 30 for gm_id in rows)
    assert 0.4 < rows[10.0]["vgs"] < 0.9
    assert 2 < rows[10.0]["id_w_ua_um"] < 50
    assert 1 < rows[10.0]["ft_ghz"] < 30
    assert 20 < rows[10.0]["gm_gds"] < 500
    assert rows[5.0]["id_w_ua_um"] > rows[10.0]["id_w_ua_um"] > rows[20.0]["id_w_ua_um"]

    (delays,) = cells
    assert 50 < delays["rise_ps"] < 400
    assert 50 < delays["fall_ps"] < 400
