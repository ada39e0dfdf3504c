import numpy as np

from model.isahold_model import SOURCE_RESISTANCE, Direction, kick, Parameters


class FitError(ValueError):
    pass


def crossing(time, values, level, after, rising=True):
    """First time after `after` that values cross level in the given direction."""
    time = np.asarray(time)
    values = np.asarray(values)
    sign = 1 if rising else -1
    above = sign * (values - level) > 0
    candidates = np.nonzero((time[1:] > after) & above[1:] & ~above[:-1])[0]
    if len(candidates) == 0:
        raise FitError(f"no crossing of {level} after {after}")
    index = candidates[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def linear_fit(columns, values, times_constant):
    """Least squares of values on columns(tau) over a grid of tau, refined twice around the best.

    Returns the coefficients, tau and the rms residual.
    """
    def solve(tau):
        basis = np.column_stack(columns(tau))
        solution, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
        return solution, float(np.sqrt(np.mean((basis @ solution - values) ** 2)))

    grid = np.asarray(times_constant)
    for _ in range(3):
        results = [solve(tau) for tau in grid]
        best = int(np.argmin([residual for _, residual in results]))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
        found = grid[best], results[best]
        grid = np.geomspace(low, high, 41)
    tau, (solution, residual) = found
    return solution, float(tau), residual


def exponential(time, values, times_constant):
    """Least-squares c + a exp(-t/tau): returns a, tau, c and the rms residual."""
    solution, tau, residual = linear_fit(lambda tau: [np.ones_like(time), np.exp(-time / tau)],
                                         values, times_constant)
    return float(solution[1]), tau, float(solution[0]), residual


TAU_GRID = np.geomspace(0.5e-9, 2e-6, 200)


def lagging(time, values, times_constant=TAU_GRID):
    """Least-squares c + d t + a exp(-t/tau): returns a and tau."""
    solution, tau, _ = linear_fit(lambda tau: [np.ones_like(time), time, np.exp(-time / tau)],
                                  values, times_constant)
    return float(solution[2]), tau


def relaxation(time, values, moved_at, times_constant=TAU_GRID):
    """Least-squares c + a exp(-t/tau) + b u(t - moved_at): returns a, tau and b."""
    step = np.where(time > moved_at, 1.0, 0.0)
    solution, tau, _ = linear_fit(lambda tau: [np.ones_like(time), np.exp(-time / tau), step],
                                  values, times_constant)
    return float(solution[1]), tau, float(solution[2])


def window(time, values, start, stop):
    selected = (time >= start) & (time <= stop)
    if selected.sum() < 10:
        raise FitError(f"too few samples between {start} and {stop}")
    return time[selected], values[selected]


def time_constant(time, values, start, stop):
    """Area time constant of a single-pole step between start and stop: integral of the remaining error."""
    segment_time, segment = window(time, values, start, stop)
    final = segment[-1]
    step = final - segment[0]
    if abs(step) < 1e-6:
        raise FitError("no step to time")
    area = np.trapezoid(final - segment, segment_time)
    return float(area / step), float(step)


def sampling(data, levels, first_edge, period, vdd):
    """Tracking, pedestal, strobe, relaxation, feedthrough, lag and aperture at each level of the tracking run.

    Each level is tracked with a 10 mV step 50 ns before its hold edge, and the input moves to the next
    level 50 ns after it, with the array following the input so that nothing is kicked. The same levels
    are then passed by a rising ramp at their hold edges, and then by a falling one.
    """
    time, source, pin, node, array, strobe = data
    results = {name: [] for name in ("pedestal", "on_resistance", "node_capacitance", "strobe_delay",
                                     "tail", "tail_time", "feedthrough", "lag", "lag_time", "node", "output")}
    for index, level in enumerate(levels[1:-1]):
        edge = first_edge + index * period
        sampled = float(np.interp(edge, time, source))

        # switch resistance and node capacitance from the 10 mV step in track
        step_start, step_stop = edge - 50e-9, edge - 2e-9
        tau, step = time_constant(time, node, step_start, step_stop)
        current_time, current = window(time, (source - pin) / SOURCE_RESISTANCE, step_start, step_stop)
        charge = np.trapezoid(current - current[-1], current_time)
        capacitance = charge / step
        if capacitance <= 0 or tau <= 0:
            raise FitError(f"no tracking step at {level} V")
        results["node_capacitance"].append(capacitance)
        results["on_resistance"].append(tau / capacitance - SOURCE_RESISTANCE)

        strobe_delay = crossing(time, strobe, vdd / 2, edge) - edge
        results["strobe_delay"].append(strobe_delay)

        # the hold node and output before the input moves
        before = edge + 49.5e-9
        node_value = float(np.interp(before, time, node))
        results["pedestal"].append(node_value - sampled)
        results["node"].append(node_value)
        results["output"].append(float(np.interp(before, time, array)))

        # relaxation of the hold node after the edge, and the step that the input's move 50 ns into
        # hold feeds through the open switch
        moved = float(np.interp(edge + 99.5e-9, time, source)) - sampled
        start = edge + strobe_delay
        moved_at = edge + 50.1e-9
        relax_time, relaxing = window(time, node, edge + 15e-9, edge + 99.5e-9)
        amplitude, tau, change = relaxation(relax_time - start, relaxing, moved_at - start)
        results["tail"].append(amplitude)
        results["tail_time"].append(tau)
        results["feedthrough"].append(change / moved)

        # the output's lag behind that step
        lag_time, lag = window(time, array - node, moved_at + 0.3e-9, edge + 99.5e-9)
        share, lag_tau = lagging(lag_time - moved_at, lag)
        results["lag"].append(-share / change)
        results["lag_time"].append(lag_tau)

    results = {name: np.array(values) for name, values in results.items()}

    # aperture: a level passed by a rising and then by a falling ramp at the hold edge, against the
    # same level held still
    for name, first in (("aperture_rising", len(levels) - 2), ("aperture_falling", 2 * (len(levels) - 2))):
        apertures = []
        for index, level in enumerate(levels[1:-1]):
            edge = first_edge + (first + index) * period
            slope = float(np.interp(edge + 1e-9, time, source) - np.interp(edge - 1e-9, time, source)) / 2e-9
            if abs(slope) < 1e6 or (slope > 0) != (name == "aperture_rising"):
                raise FitError(f"no {name.split('_')[1]} ramp at the hold edge of {level} V")
            passed = float(np.interp(edge, time, source))
            held_node = float(np.interp(edge + 49.5e-9, time, node))
            dynamic = held_node - passed - results["pedestal"][index]
            tau = (SOURCE_RESISTANCE + results["on_resistance"][index]) * results["node_capacitance"][index]
            apertures.append(dynamic / slope + tau)
        results[name] = np.array(apertures)

    return results


def loop(frequency, loop_gain):
    """Unity-gain frequency, phase margin and low-frequency gain of a loop gain."""
    magnitude = np.abs(loop_gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise FitError("the loop gain never falls through unity")
    index = below[0]
    unity = float(np.exp(np.interp(0, [-np.log(magnitude[index]), -np.log(magnitude[index + 1])],
                                   [np.log(frequency[index]), np.log(frequency[index + 1])])))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    margin = 180 + float(np.interp(np.log(unity), np.log(frequency), phase))
    return unity, margin, float(magnitude[0])


def direction(kicked, still, vdd, unity_gain_hz):
    """Slew rate, switch pole and output coupling of one array kick on the buffer alone, and the
    buffer's slow recovery from its input's move 100 ns before.

    The same run without the kick is taken away first, so the input's earlier move does not count
    in the kick.
    """
    time, _, output, array, strobe = kicked
    still_time, still_input, still_output, still_array, _ = still
    start = crossing(time, strobe, vdd / 2, 0)
    after = time >= start
    relative = time[after] - start
    array_change = array[after] - np.interp(time[after], still_time, still_array)
    output_change = output[after] - np.interp(time[after], still_time, still_output)
    step = float(array_change[0])
    slew = float(np.max(np.abs(np.gradient(array[after], time[after]))))

    # switch pole from the array's approach to the output, between 30% and 1% of the step
    gap = array_change - output_change
    inside = np.abs(gap) < 0.01 * abs(step)
    if not inside.any():
        raise FitError("the array never comes within 1% of the output")
    selected = (np.abs(gap) < 0.3 * abs(step)) & ~inside & (relative < relative[np.argmax(inside)])
    if selected.sum() < 5:
        raise FitError("no exponential part in the array's approach")
    slope, _ = np.polyfit(relative[selected], np.log(np.abs(gap[selected])), 1)
    if slope >= 0:
        raise FitError("the array does not approach the output")
    array_time = -1 / slope

    # recovery from the input's move, on the run without the kick, once the strobe's own step is over
    moved = float(still_input[-1] - still_input[0])
    later = still_time >= start + 25e-9
    offset = still_array[later] - still_input[later]
    amplitude, recovery_time, _, _ = exponential(still_time[later] - start, offset, TAU_GRID)
    recovery = amplitude / moved

    # output coupling, from the output's dip against the model's response at unit coupling
    parameters = Parameters(unity_gain_hz=np.full(5, unity_gain_hz))
    unit = Direction(slew=slew, array_time=array_time, coupling=1.0)
    parameters.rising = parameters.falling = unit
    response = kick(parameters, 0.0, step, relative)
    unit.coupling = 0.0
    response = response - kick(parameters, 0.0, step, relative)
    early = relative < 20e-9
    coupling = float(np.dot(response[early], output_change[early]) / np.dot(response[early], response[early]))
    return Direction(slew=slew, array_time=float(array_time), coupling=coupling,
                     recovery=float(recovery), recovery_time=float(recovery_time))
