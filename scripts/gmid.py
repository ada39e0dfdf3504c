#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "isahold.limits.toml"

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS = (0.15, 0.35, 0.5, 1.0, 2.0)
WIDTH = 10.0
SWEEP_STEP = 0.005
GMID_GRID = np.arange(2.0, 30.01, 0.5)

# pfet_01v8_lvt has no model bin below 0.35 um
SHORTEST = {"pfet_01v8_lvt": 0.35}

CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2")
LOADS_FF = (5, 20, 50, 100, 200)
EDGE = 100e-12
RISE_AT = 1e-9
FALL_AT = 4e-9
STOP = 7e-9

QUANTITIES = ("id", "gm", "gds", "cgg")


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path=LIMITS):
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise SweepError(f"{path} defines no [[corner]]")
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in entries]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    return Path(root) / "sky130A"


def instance_name(device, length):
    return "x" + f"{device}_l{length:g}".replace(".", "p")


def device_vector(device, length, quantity):
    return f"@m.{instance_name(device, length)}.msky130_fd_pr__{device}[{quantity}]"


def cell_node(cell, load_ff):
    return f"{cell.removeprefix('sky130_fd_sc_hd__')}_c{load_ff:g}"


def device_list(devices=DEVICES, lengths=LENGTHS):
    return [(device, length) for device in devices for length in lengths if length >= SHORTEST.get(device, 0)]


def kit_cell(name):
    library = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", library.read_text())
    if not match:
        raise SweepError(f"{library} has no subcircuit {name}")
    return match[0]


def write_deck(corner, folder, devices=DEVICES, lengths=LENGTHS, cells=CELLS, loads_ff=LOADS_FF, width=WIDTH):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    pairs = device_list(devices, lengths)
    lines = [
        f"gm/id and cell delay sweep at {corner.name}",
        f".lib {pdk_root()}/libs.tech/combined/sky130.lib.spice {corner.process}",
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {vdd:g}",
        f"vmid mid 0 {vdd / 2:g}",
        "vgate gate 0 0",
    ]

    # nmos from vss and pmos from vdd, so one gate sweep serves both
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    for device, length in pairs:
        rail = "0" if device.startswith("n") else "vdd"
        lines.append(f"{instance_name(device, length)} mid gate {rail} {rail} sky130_fd_pr__{device} "
                     f"w={width:g} l={length:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")

    if cells:
        lines.append(f"vin in 0 pwl(0 0 {RISE_AT:g} 0 {RISE_AT + EDGE:g} {vdd:g} {FALL_AT:g} {vdd:g} {FALL_AT + EDGE:g} 0)")
        for name in dict.fromkeys(cells):
            lines.append(kit_cell(name))
        for name in cells:
            for load in loads_ff:
                node = cell_node(name, load)
                lines.append(f"x{node} in 0 0 vdd vdd {node} {name}")
                lines.append(f"c{node} {node} 0 {load:g}f")

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if pairs:
        vectors = " ".join(device_vector(device, length, quantity) for device, length in pairs for quantity in QUANTITIES)
        lines += [f"save {vectors}", f"dc vgate 0 {vdd:g} {SWEEP_STEP:g}", f"wrdata devices.txt {vectors}",
                  "destroy all", "delete all"]
    if cells:
        vectors = " ".join(["v(in)"] + [f"v({cell_node(name, load)})" for name in cells for load in loads_ff])
        lines += [f"save {vectors}", f"tran 1p {STOP:g} 0 2p", f"wrdata cells.txt {vectors}"]
    lines += [".endc", ".end"]

    deck = folder / "sweep.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(deck):
    deck = Path(deck)
    folder = deck.parent
    for stale in ("devices.txt", "cells.txt"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    log = folder / "sweep.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise SweepError("ngspice is not installed") from error
    log.write_text(done.stdout)
    errors = [line for line in done.stdout.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "could not find a valid modelname" in line]
    if done.returncode or errors:
        raise SweepError(f"ngspice failed on {deck} (exit {done.returncode}): {errors[:2]}; see {log}")
    return log


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no sweep output")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise SweepError(f"{path}: {max(len(rows) - 1, 0)} data rows")
    names = [name.lower() for name in rows[0]]
    if len(names) < 2 or len(set(names)) != len(names):
        raise SweepError(f"{path}: header {rows[0][:4]} is not a list of vector names")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise SweepError(f"{path}:{number}: {len(row)} columns, header has {len(names)}")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: values that are not finite")
    return dict(zip(names, data.T))


def column(sweep, name):
    try:
        return sweep[name.lower()]
    except KeyError:
        raise SweepError(f"the sweep has no vector {name}") from None


def device_sweep(sweep, device, length, vdd):
    gate = next(iter(sweep.values()))
    vgs = gate if device.startswith("n") else vdd - gate
    return (vgs, *(column(sweep, device_vector(device, length, quantity)) for quantity in QUANTITIES))


def gmid_table(vgs, current, gm, gds, cgg, width, grid=GMID_GRID):
    vgs, current, gm, gds, cgg = (np.abs(np.asarray(values, dtype=float)) for values in (vgs, current, gm, gds, cgg))
    order = np.argsort(vgs)[::-1]
    vgs, current, gm, gds, cgg = (values[order] for values in (vgs, current, gm, gds, cgg))
    if np.any(current <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise SweepError("drain current, gds or cgg is zero at some point of the sweep")
    gm_id = gm / current

    # walk down from strong inversion while gm/id rises. pfet_01v8 has a bump in moderate
    # inversion where gm/id falls again, and the table stops there rather than jump across it.
    kept = [0]
    for index in range(1, len(gm_id)):
        if gm_id[index] < gm_id[kept[-1]] * 0.99:
            break
        if gm_id[index] > gm_id[kept[-1]]:
            kept.append(index)
    if len(kept) < 3:
        raise SweepError("gm/id does not rise as vgs falls anywhere in the sweep")

    rising = gm_id[kept]
    table = []
    for target in grid:
        if not rising[0] <= target <= rising[-1]:
            continue

        def at(values):
            return float(np.interp(target, rising, values[kept]))

        table.append({
            "gm_id": float(target),
            "vgs": at(vgs),
            "id_w_ua_um": at(current) / width * 1e6,
            "ft_ghz": at(gm / (2 * math.pi * cgg)) * 1e-9,
            "gm_gds": at(gm / gds),
        })
    if not table:
        raise SweepError("no point of the gm/id grid lies inside the sweep")
    return table


def crossing(time, values, level, after, rising):
    above = values > level
    for index in range(max(int(np.searchsorted(time, after)), 1), len(time)):
        if above[index] != above[index - 1] and above[index] == rising:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return None


def edge_delays(time, vin, vout, vdd):
    time, vin, vout = (np.asarray(values, dtype=float) for values in (time, vin, vout))
    result = {}
    input_rise = crossing(time, vin, vdd / 2, 0.0, True)
    input_fall = crossing(time, vin, vdd / 2, input_rise, False) if input_rise is not None else None
    if input_rise is None or input_fall is None:
        raise SweepError("the input makes no rising and falling edge")
    for start, stop in ((input_rise, input_fall), (input_fall, time[-1])):
        level_before = vout[max(int(np.searchsorted(time, start)) - 1, 0)]
        rising = level_before < vdd / 2
        middle = crossing(time, vout, vdd / 2, start, rising)
        if middle is None or middle > stop:
            raise SweepError("the output does not follow an input edge")
        low = crossing(time, vout, 0.1 * vdd, start, rising)
        high = crossing(time, vout, 0.9 * vdd, start, rising)
        if low is None or high is None or max(low, high) > stop:
            raise SweepError("the output does not reach 10% and 90% of vdd")
        edge = "rise" if rising else "fall"
        result[f"{edge}_ps"] = (middle - start) * 1e12
        result[f"{edge}_slew_ps"] = abs(high - low) * 1e12
    if len(result) != 4:
        raise SweepError("the output made two edges in the same direction")
    return {key: result[key] for key in ("rise_ps", "fall_ps", "rise_slew_ps", "fall_slew_ps")}


def sweep_corner(corner, folder, devices=DEVICES, lengths=LENGTHS, cells=CELLS, loads_ff=LOADS_FF, width=WIDTH):
    folder = Path(folder)
    run_ngspice(write_deck(corner, folder, devices, lengths, cells, loads_ff, width))
    device_rows, cell_rows = [], []
    if device_list(devices, lengths):
        sweep = read_sweep(folder / "devices.txt")
        for device, length in device_list(devices, lengths):
            for row in gmid_table(*device_sweep(sweep, device, length, corner.vdd), width):
                device_rows.append({"device": device, "corner": corner.name, "l_um": length, **row})
    if cells:
        sweep = read_sweep(folder / "cells.txt")
        time = next(iter(sweep.values()))
        for name in cells:
            for load in loads_ff:
                delays = edge_delays(time, column(sweep, "v(in)"), column(sweep, f"v({cell_node(name, load)})"), corner.vdd)
                cell_rows.append({"cell": name, "corner": corner.name, "load_ff": load, **delays})
    return device_rows, cell_rows


def write_csv(path, rows):
    if not rows:
        raise SweepError(f"nothing to write to {path}")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.5g}" if isinstance(value, float) else value for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables and kit cell delays from ngspice sweeps")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gmid")
    parser.add_argument("--corners", nargs="+", help="corner names from the limits file (default: all)")
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    arguments = parser.parse_args(argv)

    corners = read_corners()
    if arguments.corners:
        unknown = set(arguments.corners) - {corner.name for corner in corners}
        if unknown:
            parser.error(f"unknown corners {sorted(unknown)}")
        corners = [corner for corner in corners if corner.name in arguments.corners]

    arguments.out.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda corner: sweep_corner(corner, arguments.out / corner.name), corners))

    write_csv(arguments.out / "gmid.csv", [row for device_rows, _ in results for row in device_rows])
    write_csv(arguments.out / "delay.csv", [row for _, cell_rows in results for row in cell_rows])
    print(f"wrote {arguments.out / 'gmid.csv'} and {arguments.out / 'delay.csv'}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"gmid: {error}")
