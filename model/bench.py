import os
from dataclasses import replace
import sys
from pathlib import Path

import numpy as np

from model import fit, noise
from model.isahold_model import Parameters, held, held_noise, held_ripple, held_tone, settle, sfdr_db
from model.runs import ROOT, Runner, RunError, printed, read_columns

TRACK_LEVELS = [0.9, 0.2, 1.6, 0.55, 1.25, 0.9, 0.1]
LOOP_LEVELS = [0.3, 0.9, 1.5]
FIRST_EDGE = 500e-9
PERIOD = 200e-9

# settle bench: hold edges at 300 and 500 ns, input moving 20 ns into each hold
SETTLE_EDGES = [
    {"level": 0.3, "previous": 1.5, "next": 1.5},
    {"level": 1.5, "previous": 0.3, "next": 0.9},
]

# the buffer and bias instances of the model's noise deck
MODEL_NOISE_BLOCKS = ("xbuf", "xbias")

# short transistor tone, and the model's longer one
SHORT_TONE = (15, 32)
LONG_TONE = (31, 64)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; the model runs under signoff")
    return value


def bench_deck(name, *extra):
    """A bench deck with signoff's cells in place of the project's includes, and extra control lines."""
    lines = []
    for line in (ROOT / f"benches/{name}.spice").read_text().splitlines():
        if line.lower().startswith(".include"):
            if "isahold.spice" in line or "buffer.spice" in line:
                lines += [".include @HEADER@", ".include @NETLIST@", ".include @LEVELS@"]
            continue
        if line.lower().startswith(".endc"):
            lines += extra
        lines.append(line)
    return "\n".join(lines) + "\n"


def fit_parameters(runner, vdd, temperature):
    parameters = Parameters(temperature=temperature + 273.15)

    runner.run("track", outputs=["track.txt"])
    time, columns = read_columns(runner.folder / "track.txt", 6)
    sampling = fit.sampling([time] + columns[:5], TRACK_LEVELS, FIRST_EDGE, PERIOD, vdd)
    order = np.argsort(sampling["node"])
    parameters.levels = sampling["node"][order]
    for name in ("pedestal", "on_resistance", "node_capacitance", "strobe_delay", "tail", "tail_time",
                 "feedthrough", "lag", "lag_time", "aperture_rising", "aperture_falling"):
        setattr(parameters, name, sampling[name][order])

    runner.run("static", bench_deck("static", "wrdata static.txt error"), outputs=["static.txt"])
    level, (error,) = read_columns(runner.folder / "static.txt", 1)
    parameters.static_levels, parameters.static_error = level, error

    runner.run("loop", outputs=[f"loop_{index}" for index in range(len(LOOP_LEVELS))])
    unity, gains = [], []
    for index in range(len(LOOP_LEVELS)):
        frequency, (real, imaginary) = read_columns(runner.folder / f"loop_{index}", 2)
        frequency_unity, _, gain = fit.loop(frequency, real + 1j * imaginary)
        unity.append(frequency_unity)
        gains.append(gain)
    parameters.unity_gain_hz = np.interp(parameters.levels, LOOP_LEVELS, unity)

    runner.run("kick", outputs=["kick_down.txt", "still_down.txt", "kick_up.txt", "still_up.txt"])
    for name, tag, level in (("falling", "down", 0.3), ("rising", "up", 1.5)):
        time, columns = read_columns(runner.folder / f"kick_{tag}.txt", 4)
        still_time, still_columns = read_columns(runner.folder / f"still_{tag}.txt", 4)
        unity_at = float(np.interp(level, LOOP_LEVELS, unity))
        setattr(parameters, name, fit.direction([time] + columns, [still_time] + still_columns, vdd, unity_at))

    files = [f"noise_{level}.txt" for level in noise.LEVELS]
    runner.run("noise", outputs=files)
    parameters.buffer_noise = max(noise.share((runner.folder / name).read_text(), MODEL_NOISE_BLOCKS)[0]
                                  for name in files)

    runner.run("supply", outputs=["supply.txt"])
    frequency, (real, imaginary) = read_columns(runner.folder / "supply.txt", 2)
    parameters.supply_gain = float(np.abs(np.interp(10e6, frequency, real)
                                          + 1j * np.interp(10e6, frequency, imaginary)))
    return parameters, {"unity": unity, "gains": gains}


def tone_samples(path):
    """The array's value at the end of each hold of the transistor tone."""
    time, (array, _) = read_columns(path, 2)
    _, samples = SHORT_TONE
    reads = 100e-9 + PERIOD * np.arange(1, samples + 1) + 99e-9
    if reads[-1] > time[-1]:
        raise RunError("the tone run stopped before its last sample")
    return np.interp(reads, time, array)


def transistor_tone(runner):
    runner.run("tone", outputs=["tone.txt"])
    return tone_samples(runner.folder / "tone.txt")


def tone_gap_db(model_db, transistor_db):
    gap = abs(model_db - transistor_db)
    if not np.isfinite(gap):
        raise ValueError("a tone's SFDR is not finite")
    return float(gap)


def report(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ""))
    if not str(folder):
        raise RunError("no run folder")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")

    runner = Runner(folder, header, netlist)
    parameters, loop = fit_parameters(runner, vdd, temperature)

    # settling, model against transistors
    model_ns = max(1e9 * settle(parameters, edge["level"], edge["previous"], edge["next"])
                   for edge in SETTLE_EDGES)
    output = runner.run("settle", bench_deck("settle"))
    transistor_ns = printed(output, "settle_ns")

    report("unity_gain_mhz", loop["unity"][1] / 1e6)
    report("loop_gain_db", 20 * np.log10(loop["gains"][1]))
    report("slew_up_v_per_us", parameters.rising.slew / 1e6)
    report("slew_down_v_per_us", parameters.falling.slew / 1e6)
    report("on_resistance_ohm", float(np.max(parameters.on_resistance)))
    apertures = np.concatenate([parameters.aperture_rising, parameters.aperture_falling])
    report("aperture_spread_ps", 1e12 * float(np.ptp(apertures)))
    for level in (0.3, 0.9, 1.5):
        tag = f"{level:.1f}".replace(".", "p")
        report(f"pedestal_{tag}_mv", 1e3 * (parameters.at("pedestal", level)))
        report(f"held_error_{tag}_mv", 1e3 * (held(parameters, level) - level))
    report("noise_uv_rms", 1e6 * held_noise(parameters))
    report("held_ripple_mvpp", 1e3 * held_ripple(parameters))
    report("model_settle_ns", model_ns)
    report("transistor_settle_ns", transistor_ns)
    report("settle_error_pct", 100 * abs(model_ns - transistor_ns) / transistor_ns)

    cycles, samples = LONG_TONE
    report("sfdr_db", sfdr_db(held_tone(parameters, cycles, samples)))

    # the same tone with the buffer's static error held flat, and with the sampling instant fixed,
    # to tell the switch's share from the buffer's
    flat = replace(parameters, static_error=np.full_like(parameters.static_error, np.mean(parameters.static_error)))
    report("sfdr_sampling_db", sfdr_db(held_tone(flat, cycles, samples)))
    fixed = replace(parameters, aperture_rising=np.zeros_like(parameters.aperture_rising),
                    aperture_falling=np.zeros_like(parameters.aperture_falling))
    report("sfdr_fixed_instant_db", sfdr_db(held_tone(fixed, cycles, samples)))
    if corner == "tt":
        cycles, samples = SHORT_TONE
        model_short = sfdr_db(held_tone(parameters, cycles, samples))
        transistor = sfdr_db(transistor_tone(runner))
        report("model_short_sfdr_db", model_short)
        report("transistor_sfdr_db", transistor)
        report("tone_gap_db", tone_gap_db(model_short, transistor))
    else:
        print(f"note: the transistor tone runs at tt only, not at {corner}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, fit.FitError, noise.NoiseError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
