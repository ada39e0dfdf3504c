#!/usr/bin/env python3
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
CONFIG = "isahold"

BAND = 0.5e-3
SETTLE_LIMIT_NS = 80
HOLD_EDGES = (300e-9, 500e-9)
EDGE_MIDPOINT = 50e-12
WINDOW = 99.5e-9

COMMON_MODES = np.round(np.arange(0.2, 1.65, 0.1), 6)
REFERENCE_CM = 0.9
UGB_LIMIT_PCT = 15

PHASE_STEPS = 8
LEVELS = ("0p3", "0p9", "1p5")
OFFSET_SAMPLES = 30
OFFSET_LIMIT_MV = 15

LOGIC_THRESHOLD = 0.85
CLOCK_PERIOD = 200e-9
HELD_AT = 198e-9

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CurveError(RuntimeError):
    pass


def level_volts(level):
    return float(level.replace("p", "."))


# run folders and their files

def bench_runs(bench, runs=RUNS, config=CONFIG):
    folder = Path(runs) / f"{config}.sim.{bench}" / "spec" / bench
    found = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise CurveError(f"no run of {bench} in {folder}")
    return found


def single_run(bench, runs=RUNS, config=CONFIG):
    found = bench_runs(bench, runs, config)
    if len(found) != 1:
        raise CurveError(f"{bench} has {len(found)} runs in {found[0].parent}, where one run at tt is expected")
    if not found[0].name.startswith("tt"):
        raise CurveError(f"the run of {bench} is at {found[0].name}, not at tt")
    return found[0]


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    lines = path.read_text().rstrip("\n").splitlines()
    if len(lines) < 3:
        raise CurveError(f"{path} holds fewer than two rows of data")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise CurveError(f"{path} names a column twice: {lines[0].strip()}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise CurveError(f"{path}, line {number}: {len(fields)} values under {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise CurveError(f"{path}, line {number}: a value is not finite")
        rows.append(values)
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, path):
    if name not in table:
        raise CurveError(f"{path} has no column {name}")
    return table[name]


def read_figures(log, names):
    """The one value printed under each name in a run log."""
    log = Path(log)
    if not log.is_file():
        raise CurveError(f"{log} is missing")
    found = {name: [] for name in names}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match[1] in found:
            try:
                found[match[1]].append(float(match[2]))
            except ValueError:
                raise CurveError(f"{log}: {match[1]} is not a number ({match[2]})") from None
    for name, values in found.items():
        if len(values) != 1:
            raise CurveError(f"{log} prints {name} {len(values)} times, where once is expected")
        if not math.isfinite(values[0]):
            raise CurveError(f"{log}: {name} is not finite")
    return {name: values[0] for name, values in found.items()}


def crossings(time, values, level):
    """Times at which values crosses level, linearly interpolated."""
    above = values - level
    found = []
    for index in np.flatnonzero(above[:-1] * above[1:] < 0):
        share = above[index] / (above[index] - above[index + 1])
        found.append(time[index] + share * (time[index + 1] - time[index]))
    found += list(time[1:][above[1:] == 0])
    return sorted(found)


# settling after the dac kick

@dataclass
class Settling:
    start_v: float
    final_v: float
    time_ns: np.ndarray
    array_error: np.ndarray
    output_error: np.ndarray
    settle_ns: float
    output_settle_ns: float


def settle_after(time, trace, edge, stop):
    """Error against the value at stop, and the time of its last 0.5 mV crossing after the edge."""
    final = float(np.interp(stop, time, trace))
    inside = (time > edge) & (time < stop)
    window = np.concatenate(([edge], time[inside], [stop]))
    error = np.abs(np.interp(window, time, trace) - final)
    crossed = crossings(window, error, BAND)
    if not crossed:
        raise CurveError(f"no 0.5 mV crossing after the hold edge at {1e9 * edge:.2f} ns")
    return final, window, error, crossed[-1] - edge


def read_settling(path):
    table = read_table(path)
    time = column(table, "time", path)
    array = column(table, "v(dac)", path)
    output = column(table, "v(vout)", path)
    if time[-1] < HOLD_EDGES[-1] + WINDOW:
        raise CurveError(f"{path} ends at {1e9 * time[-1]:.1f} ns, before the last hold window")

    edges = []
    for clock_edge in HOLD_EDGES:
        edge = clock_edge + EDGE_MIDPOINT
        stop = clock_edge + WINDOW
        final, window, array_error, took = settle_after(time, array, edge, stop)
        _, _, output_error, output_took = settle_after(time, output, edge, stop)
        edges.append(Settling(float(np.interp(edge, time, array)), final, 1e9 * (window - edge),
                              array_error, output_error, 1e9 * took, 1e9 * output_took))
    return edges


# unity-gain bandwidth against common mode

@dataclass
class Bandwidth:
    common_mode: np.ndarray
    ugb_mhz: np.ndarray
    reference_mhz: float
    spread_pct: float


def read_bandwidth(path, name="ugb"):
    table = read_table(path)
    common_mode = column(table, "common_mode", path)
    ugb = column(table, name, path)
    if len(common_mode) != len(COMMON_MODES) or not np.allclose(common_mode, COMMON_MODES, atol=1e-6):
        raise CurveError(f"{path} is not a sweep of common mode 0.2 to 1.6 V in 0.1 V steps")
    if np.any(ugb <= 0):
        raise CurveError(f"{path} holds a unity-gain frequency that is not positive")
    reference = float(ugb[np.argmin(np.abs(common_mode - REFERENCE_CM))])
    spread = 100 * float(np.max(np.abs(ugb - reference))) / reference
    return Bandwidth(common_mode, ugb, reference, spread)


# held ripple against ripple phase

@dataclass
class Ripple:
    phase_deg: np.ndarray
    held_mv: dict
    mean_mv: dict
    in_phase_mv: dict
    quadrature_mv: dict
    ripple_mvpp: dict


def read_ripple(path):
    table = read_table(path)
    phase = column(table, "phase_deg", path)
    if len(phase) != PHASE_STEPS or not np.allclose(phase, 360 / PHASE_STEPS * np.arange(PHASE_STEPS)):
        raise CurveError(f"{path} is not eight ripple phases in 45 deg steps")
    angle = np.radians(phase)

    # eight equal steps make these sums the least-squares first harmonic
    held, mean, in_phase, quadrature, ripple = {}, {}, {}, {}, {}
    for level in LEVELS:
        values = 1000 * column(table, f"level_{level}", path)
        held[level] = values
        mean[level] = float(np.mean(values))
        in_phase[level] = 2 * float(np.mean(values * np.cos(angle)))
        quadrature[level] = 2 * float(np.mean(values * np.sin(angle)))
        ripple[level] = 2 * math.hypot(in_phase[level], quadrature[level])
    return Ripple(phase, held, mean, in_phase, quadrature, ripple)


# offset over the mismatch samples

def sample_folders(bench_folder, corner="tt", samples=OFFSET_SAMPLES):
    """The mismatch samples' run folders of a bench, without its nominal runs."""
    pattern = re.compile(rf"^{corner}_sample_(\d+)$")
    folders = {}
    for path in Path(bench_folder).iterdir() if Path(bench_folder).is_dir() else []:
        match = pattern.match(path.name)
        if match and path.is_dir():
            folders[int(match[1])] = path
    if sorted(folders) != list(range(1, samples + 1)):
        raise CurveError(f"{bench_folder} holds samples {sorted(folders)}, not 1 to {samples}")
    return [folders[number] for number in sorted(folders)]


def read_offsets(folders, samples=OFFSET_SAMPLES):
    if len(folders) != samples:
        raise CurveError(f"{len(folders)} offset runs, where {samples} mismatch samples are expected")
    names = [f"at_{level}_mv" for level in LEVELS]
    values = [read_figures(Path(folder) / "run.log", names) for folder in folders]
    return {level: np.array([one[f"at_{level}_mv"] for one in values]) for level in LEVELS}


def three_sigma(offsets):
    return abs(float(np.mean(offsets))) + 3 * float(np.std(offsets, ddof=1))


# wake-up

@dataclass
class Wake:
    time: np.ndarray
    enable: np.ndarray
    ready: np.ndarray
    bias: np.ndarray
    array: np.ndarray
    enabled_at: list
    ready_at: list

    @property
    def ready_ns(self):
        return [1e9 * (ready - enabled) for enabled, ready in zip(self.enabled_at, self.ready_at)]

    def held(self):
        """The array at the end of each hold, 98 ns after the falling clock edge."""
        count = int((self.time[-1] - HELD_AT) // CLOCK_PERIOD) + 1
        instants = HELD_AT + CLOCK_PERIOD * np.arange(count)
        return instants, np.interp(instants, self.time, self.array)


def rising(time, trace):
    """Rising crossings of the logic threshold."""
    return [at for at in crossings(time, trace, LOGIC_THRESHOLD) if np.interp(at + 1e-12, time, trace) > LOGIC_THRESHOLD]


def read_wake(path, wakes=2):
    table = read_table(path)
    time = column(table, "time", path)
    enable = column(table, "v(en)", path)
    ready = column(table, "v(ready)", path)
    bias = column(table, "v(xdut.xcore.nbias)", path)
    array = column(table, "v(dac)", path)
    enabled_at = rising(time, enable)
    ready_at = rising(time, ready)
    if len(enabled_at) != wakes or len(ready_at) != wakes:
        raise CurveError(f"{path} has {len(enabled_at)} en and {len(ready_at)} ready rising edges, where {wakes} of each are expected")
    if any(ready <= enabled for enabled, ready in zip(enabled_at, ready_at)):
        raise CurveError(f"{path}: ready rises before en")
    return Wake(time, enable, ready, bias, array, enabled_at, ready_at)


# drawing

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, drawn, path, benches, script="scripts/datasheet_curves.py", source=None):
    drawn.tight_layout()
    made = f"generated by {script} from {source or f'signoff sim of {benches} at tt'}"
    drawn.savefig(path, dpi=100, metadata={"Software": script, "Description": made})
    plt.close(drawn)


def draw_settling(edges, path):
    plt = figure()
    drawn, axes = plt.subplots(figsize=(7, 4.5))
    floor = 1e-3
    for edge, color in zip(edges, ("tab:blue", "tab:red")):
        label = f"{edge.start_v:.1f} to {edge.final_v:.1f} V"
        axes.semilogy(edge.time_ns, np.maximum(1000 * edge.array_error, floor), color=color,
                      label=f"array, {label}, {edge.settle_ns:.1f} ns")
        axes.semilogy(edge.time_ns, np.maximum(1000 * edge.output_error, floor), color=color, linestyle="--",
                      label=f"vout, {label}, {edge.output_settle_ns:.1f} ns")
    axes.axhline(1000 * BAND, color="black", linewidth=0.8)
    axes.axvline(SETTLE_LIMIT_NS, color="black", linewidth=0.8, linestyle=":")
    axes.text(SETTLE_LIMIT_NS + 0.5, 1.5e3, f"{SETTLE_LIMIT_NS} ns", va="top")
    axes.text(1, 0.6, f"{1000 * BAND:g} mV", va="bottom")
    axes.set_xlim(0, 1e9 * WINDOW)
    axes.set_ylim(floor, 2e3)
    axes.set_xlabel("time from the hold edge (ns)")
    axes.set_ylabel("error against the final value (mV)")
    axes.legend(loc="lower left", fontsize=8)
    save(plt, drawn, path, "settle")


def draw_bandwidth(loop, held, full, path):
    plt = figure()
    drawn, axes = plt.subplots(figsize=(7, 4.5))
    axes.plot(loop.common_mode, loop.ugb_mhz, marker="o", label=f"constant-gm loop, spread {loop.spread_pct:.1f}%")
    axes.plot(held.common_mode, held.ugb_mhz, marker="s", label=f"N tail held at its 0.9 V value, spread {held.spread_pct:.1f}%")
    axes.plot(full.common_mode, full.ugb_mhz, marker="^",
              label=f"N tail held at its 1.6 V value (complementary pair), spread {full.spread_pct:.1f}%")
    for sign in (-1, 1):
        axes.axhline(loop.reference_mhz * (1 + sign * UGB_LIMIT_PCT / 100), color="black", linewidth=0.8, linestyle=":")
    axes.text(0.2, loop.reference_mhz * (1 + UGB_LIMIT_PCT / 100), f"+{UGB_LIMIT_PCT}% of the 0.9 V value", va="bottom", fontsize=8)
    axes.text(0.2, loop.reference_mhz * (1 - UGB_LIMIT_PCT / 100), f"-{UGB_LIMIT_PCT}%", va="top", fontsize=8)
    axes.set_xlabel("common mode (V)")
    axes.set_ylabel("unity-gain bandwidth (MHz)")
    axes.set_ylim(0, None)
    axes.legend(loc="lower center", fontsize=8)
    save(plt, drawn, path, "gm and gm_held_tail")


def draw_ripple(ripple, path):
    plt = figure()
    drawn, axes = plt.subplots(figsize=(7, 4.5))
    smooth = np.linspace(0, 360, 181)
    angle = np.radians(smooth)
    for level, color in zip(LEVELS, ("tab:blue", "tab:green", "tab:red")):
        fitted = ripple.in_phase_mv[level] * np.cos(angle) + ripple.quadrature_mv[level] * np.sin(angle)
        axes.plot(ripple.phase_deg, ripple.held_mv[level] - ripple.mean_mv[level], "o", color=color,
                  label=f"{level_volts(level):.1f} V, {ripple.ripple_mvpp[level]:.2f} mVpp")
        axes.plot(smooth, fitted, color=color, linewidth=0.8)
    axes.set_xticks(range(0, 361, 45))
    axes.set_xlabel("ripple phase at the hold edge (deg)")
    axes.set_ylabel("held output minus its mean (mV)")
    axes.legend(loc="upper right", fontsize=8)
    save(plt, drawn, path, "psr")


def draw_offsets(offsets, path):
    plt = figure()
    drawn, panels = plt.subplots(len(LEVELS), 1, figsize=(7, 4.5), sharex=True)
    reach = max(OFFSET_LIMIT_MV, max(float(np.max(np.abs(values))) for values in offsets.values()))
    bins = np.arange(-math.ceil(reach), math.ceil(reach) + 0.5, 0.5)
    for axes, level, color in zip(panels, LEVELS, ("tab:blue", "tab:green", "tab:red")):
        values = offsets[level]
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        counts, _, _ = axes.hist(values, bins=bins, color=color, alpha=0.8)
        axes.set_ylim(0, 1.6 * max(counts))
        for edge in (mean - 3 * sigma, mean + 3 * sigma):
            axes.axvline(edge, color=color, linewidth=0.8, linestyle="--")
        for sign in (-1, 1):
            axes.axvline(sign * OFFSET_LIMIT_MV, color="black", linewidth=0.8, linestyle=":")
        axes.text(0.01, 0.9, f"{level_volts(level):.1f} V: mean {mean:.2f} mV, sigma {sigma:.2f} mV, "
                  f"|mean| + 3 sigma {three_sigma(values):.2f} mV", transform=axes.transAxes, va="top", fontsize=8,
                  bbox={"facecolor": "white", "edgecolor": "none"})
        axes.yaxis.get_major_locator().set_params(integer=True)
        axes.set_ylabel("samples")
    panels[-1].set_xlabel(f"offset with pedestal over {len(next(iter(offsets.values())))} mismatch samples (mV)")
    save(plt, drawn, path, "offset")


def draw_wake(wake, path):
    plt = figure()
    drawn, (logic, bias, array) = plt.subplots(3, 1, figsize=(7, 4.5), sharex=True)
    microseconds = 1e6 * wake.time
    logic.plot(microseconds, wake.enable, label="en")
    logic.plot(microseconds, wake.ready, label="ready")
    for enabled, ready, took in zip(wake.enabled_at, wake.ready_at, wake.ready_ns):
        logic.annotate("", xy=(1e6 * ready, 0.9), xytext=(1e6 * enabled, 0.9),
                       arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
        logic.text(1e6 * (enabled + ready) / 2, 1.0, f"{took:.0f} ns", ha="center", va="bottom", fontsize=8)
    logic.set_ylabel("V")
    logic.legend(loc="center right", fontsize=8)
    bias.plot(microseconds, wake.bias, color="tab:purple")
    bias.set_ylabel("nbias (V)")
    instants, held = wake.held()
    array.plot(microseconds, wake.array, color="0.75", linewidth=0.5, label="array")
    array.plot(1e6 * instants, held, ".", color="tab:red", markersize=3, label="held at the end of hold")
    array.set_ylabel("V")
    array.set_xlabel("time (us)")
    array.legend(loc="center right", fontsize=8)
    save(plt, drawn, path, "wake")


def run_and_out_folders(argv, description, runs, runs_help):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--runs", type=Path, default=runs, help=runs_help)
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    return arguments.runs, arguments.out


def main(argv=None):
    runs, out = run_and_out_folders(argv, "datasheet curves from the run folders of signoff sim at tt", RUNS,
                                    "folder that holds the run folders")

    try:
        edges = read_settling(single_run("settle", runs) / "settle.txt")
        loop = read_bandwidth(single_run("gm", runs) / "gm_ugb.txt")
        held = read_bandwidth(single_run("gm_held_tail", runs) / "gm_ugb.txt")
        full = read_bandwidth(single_run("gm_held_tail", runs) / "gm_ugb_full.txt", "ugb_full")
        ripple = read_ripple(single_run("psr", runs) / "psr_held.txt")
        offsets = read_offsets(sample_folders(Path(runs) / f"{CONFIG}.sim.offset" / "spec" / "offset"))
        wake = read_wake(single_run("wake", runs) / "wake.txt")
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    draw_settling(edges, out / "curve_settling.png")
    draw_bandwidth(loop, held, full, out / "curve_bandwidth.png")
    draw_ripple(ripple, out / "curve_ripple.png")
    draw_offsets(offsets, out / "curve_offset.png")
    draw_wake(wake, out / "curve_wake.png")

    for edge in edges:
        print(f"settling {edge.start_v:.1f} to {edge.final_v:.1f} V: {edge.settle_ns:.2f} ns at the array, "
              f"{edge.output_settle_ns:.2f} ns at vout")
    for name, sweep in (("with the loop", loop), ("with the tail held at its 0.9 V value", held),
                        ("with the tail held at its 1.6 V value", full)):
        print(f"ugb {name}: {sweep.reference_mhz:.2f} MHz at 0.9 V, {sweep.ugb_mhz[0]:.2f} at 0.2 V, "
              f"{sweep.ugb_mhz[-1]:.2f} at 1.6 V, spread {sweep.spread_pct:.2f}%")
    for level in LEVELS:
        print(f"held ripple at {level_volts(level):.1f} V: {ripple.ripple_mvpp[level]:.3f} mVpp")
    for level in LEVELS:
        values = offsets[level]
        print(f"offset at {level_volts(level):.1f} V: mean {np.mean(values):.2f} mV, sigma {np.std(values, ddof=1):.2f} mV, "
              f"mean magnitude plus three sigma {three_sigma(values):.2f} mV over {len(values)} samples")
    for number, took in enumerate(wake.ready_ns, start=1):
        print(f"wake {number}: en to ready {took:.1f} ns")
    print(f"wrote {', '.join(f'curve_{name}.png' for name in ('settling', 'bandwidth', 'ripple', 'offset', 'wake'))} in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
