from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
HOLD_CAPACITOR = 2e-12
ARRAY_CAPACITOR = 1e-12
SOURCE_RESISTANCE = 200.0
PERIOD = 200e-9
TRACK = 100e-9
STEP = 20e-12
BAND = 0.5e-3


@dataclass
class Direction:
    """The array kick in one direction (slew limit, switch pole, the output's share), and the buffer's
    recovery from its input's move during the track phase before."""

    slew: float = 300e6
    array_time: float = 2e-9
    coupling: float = 0.02
    recovery: float = 0.0
    recovery_time: float = 50e-9


@dataclass
class Parameters:
    temperature: float = 300.15
    levels: np.ndarray = field(default_factory=lambda: np.array([0.2, 0.55, 0.9, 1.25, 1.6]))

    # sampling network, at each level
    pedestal: np.ndarray = field(default_factory=lambda: np.zeros(5))
    on_resistance: np.ndarray = field(default_factory=lambda: np.full(5, 200.0))
    node_capacitance: np.ndarray = field(default_factory=lambda: np.full(5, 2.1e-12))
    strobe_delay: np.ndarray = field(default_factory=lambda: np.full(5, 5e-9))
    aperture_rising: np.ndarray = field(default_factory=lambda: np.zeros(5))
    aperture_falling: np.ndarray = field(default_factory=lambda: np.zeros(5))
    tail: np.ndarray = field(default_factory=lambda: np.zeros(5))
    tail_time: np.ndarray = field(default_factory=lambda: np.full(5, 10e-9))
    feedthrough: np.ndarray = field(default_factory=lambda: np.full(5, 1e-3))
    lag: np.ndarray = field(default_factory=lambda: np.zeros(5))
    lag_time: np.ndarray = field(default_factory=lambda: np.full(5, 20e-9))

    # buffer, its static error (output minus input) against level
    static_levels: np.ndarray = field(default_factory=lambda: np.array([0.2, 1.6]))
    static_error: np.ndarray = field(default_factory=lambda: np.zeros(2))
    unity_gain_hz: np.ndarray = field(default_factory=lambda: np.full(5, 30e6))
    rising: Direction = field(default_factory=Direction)
    falling: Direction = field(default_factory=Direction)
    buffer_noise: float = 0.0
    supply_gain: float = 0.0

    def at(self, name, level):
        return float(np.interp(level, self.levels, getattr(self, name)))


# held value

def held(parameters, level):
    """Static output for a sample of level: pedestal on the hold node, then the buffer's static error."""
    node = level + np.interp(level, parameters.levels, parameters.pedestal)
    return node + np.interp(node, parameters.static_levels, parameters.static_error)


# settling after the dac kick

def kick(parameters, level, previous, time):
    """Array error after the array switch closes at t = 0 on an array at previous.

    The array moves at most at the output stage's slew rate, then with the switch's own pole.
    The array current pulls the output, which returns with the closed-loop pole 1/(2 pi fu).
    """
    direction = parameters.rising if level > previous else parameters.falling
    buffer_time = 1 / (2 * np.pi * parameters.at("unity_gain_hz", level))

    array = np.zeros_like(time)
    output = np.zeros_like(time)
    array_error = previous - level
    output_error = 0.0
    last = 0.0
    for index in range(len(time)):
        if time[index] > last:
            step = time[index] - last
            rate = np.clip(-array_error / direction.array_time, -direction.slew, direction.slew)
            array_error += rate * step
            output_error += step * (-output_error / buffer_time + direction.coupling * rate)
            last = time[index]
        array[index] = array_error
        output[index] = output_error
    return array + output


def hold_edge(parameters, level, previous, next_input, input_step_time, time):
    """Held output against its value at the end of the hold phase, after a hold edge at t = 0.

    The array is kicked once the strobe rises, the hold node relaxes after the switch opens, an input
    change during hold feeds through the open switch, and the buffer is still recovering from its
    input's move from the previous sample.
    """
    strobe = parameters.at("strobe_delay", level)
    error = kick(parameters, level, previous, time - strobe)

    direction = parameters.rising if level > previous else parameters.falling
    error += (direction.recovery * (level - previous)
              * np.exp(-(time - strobe) / direction.recovery_time))

    tail_time = parameters.at("tail_time", level)
    error += parameters.at("tail", level) * np.exp(-np.clip(time - strobe, 0, None) / tail_time)

    # the output follows a small step on the hold node partly at once and partly with a slow lag
    after = np.clip(time - input_step_time, 0, None)
    lag = parameters.at("lag", level) * np.exp(-after / parameters.at("lag_time", level))
    error += np.where(time > input_step_time,
                      parameters.at("feedthrough", level) * (next_input - level) * (1 - lag), 0.0)
    return error


def settle_time(time, error, band=BAND, final_at=None):
    """Time after t = 0 at which the error last leaves the band around its value at final_at."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if final_at is None:
        final_at = time[-1]
    window = (time > 0) & (time <= final_at)
    if window.sum() < 2:
        raise ValueError("no samples after t = 0")
    final = np.interp(final_at, time, error)
    outside = np.abs(error[window] - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = time[window]
    if last + 1 >= len(times):
        raise ValueError("the error never enters the band")
    deviation = np.abs(error[window] - final)
    return float(np.interp(band, [deviation[last + 1], deviation[last]], [times[last + 1], times[last]]))


def settle(parameters, level, previous, next_input, input_step_time=20e-9, final_at=99.5e-9):
    time = np.arange(0, 100e-9, STEP)
    error = hold_edge(parameters, level, previous, next_input, input_step_time, time)
    return settle_time(time, error, final_at=final_at)


# tracking and the held tone

def track(parameters, source, times):
    """Hold node voltage through the switch's level-dependent time constant, sampled at times."""
    node = source(times[0])
    samples = []
    time = times[0]
    for target in times[1:]:
        while time < target:
            step = min(STEP, target - time)
            resistance = SOURCE_RESISTANCE + parameters.at("on_resistance", node)
            tau = resistance * parameters.at("node_capacitance", node)
            node += step * (source(time + step / 2) - node) / tau
            time += step
        samples.append(node)
    return np.array(samples)


def held_tone(parameters, cycles, samples, low=0.2, high=1.6, read_at=99e-9):
    """Held outputs for a full-scale coherent tone, each read read_at after its hold edge.

    The hold node tracks through the level-dependent time constant, the sampling instant moves by the
    aperture at the sampled level and the input's direction, and the pedestal, feedthrough and the
    buffer's static error follow.
    """
    frequency = cycles / (samples * PERIOD)
    middle, amplitude = (high + low) / 2, (high - low) / 2

    def source(time):
        return middle + amplitude * np.sin(2 * np.pi * frequency * time)

    edges = TRACK + PERIOD * np.arange(samples + 1)
    nodes = []
    for edge in edges[1:]:
        nodes.append(track(parameters, source, np.array([edge - TRACK, edge]))[-1])
    nodes = np.array(nodes)

    # the switch opens later or earlier with the level, so the input's slope at the edge counts
    slopes = 2 * np.pi * frequency * amplitude * np.cos(2 * np.pi * frequency * edges[1:])
    aperture = np.where(slopes > 0, np.interp(nodes, parameters.levels, parameters.aperture_rising),
                        np.interp(nodes, parameters.levels, parameters.aperture_falling))
    nodes = nodes + slopes * aperture

    # feedthrough of the input's move over the hold phase
    moved = np.array([source(edge + read_at) - source(edge) for edge in edges[1:]])
    feedthrough = np.interp(nodes, parameters.levels, parameters.feedthrough) * moved
    return held(parameters, nodes) + feedthrough


def sfdr_db(values):
    """Spurious-free dynamic range of a coherently sampled tone, from its largest spur."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 8 or not np.all(np.isfinite(values)):
        raise ValueError("need at least 8 finite samples")
    spectrum = np.abs(np.fft.rfft(values - values.mean()))
    spectrum[0] = 0
    tone = int(np.argmax(spectrum))
    spurs = np.delete(spectrum, tone)
    if spurs.max() <= 0:
        raise ValueError("no spur above zero")
    return float(20 * np.log10(spectrum[tone] / spurs.max()))


# noise and supply

def held_noise(parameters):
    """kT/C of the hold and array capacitors with the buffer's .noise estimate."""
    thermal = BOLTZMANN * parameters.temperature * (1 / HOLD_CAPACITOR + 1 / ARRAY_CAPACITOR)
    return float(np.sqrt(thermal + parameters.buffer_noise ** 2))


def held_ripple(parameters, ripple_pp=50e-3):
    return parameters.supply_gain * ripple_pp
