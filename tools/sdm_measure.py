"""Measurements on modulator waveforms and bitstreams."""

from pathlib import Path

import numpy as np

FULL_SCALE = 0.8


class MeasurementError(ValueError):
    """Raised when a measurement cannot be made from the data given."""


def _array(values, name, minimum=1):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or data.size < minimum:
        raise MeasurementError(f"{name} needs at least {minimum} samples, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{name} holds a value that is not a number")
    return data


def codes_from_bits(up, dn):
    """Quantizer codes +1, 0, -1 from the up and dn streams (both high counts as 0)."""
    up = _array(up, "up")
    dn = _array(dn, "dn")
    if up.size != dn.size:
        raise MeasurementError("up and dn differ in length")
    if not np.all(np.isin(up, (0, 1))) or not np.all(np.isin(dn, (0, 1))):
        raise MeasurementError("up and dn must be 0 or 1")
    return up - dn


def logic_levels(voltages, supply):
    """Bits from sampled logic voltages; a level between 30% and 70% of the supply is an error."""
    voltages = _array(voltages, "logic samples")
    high = voltages > 0.7 * supply
    low = voltages < 0.3 * supply
    if not np.all(high | low):
        index = int(np.flatnonzero(~(high | low))[0])
        raise MeasurementError(f"sample {index} sits at {voltages[index]:.3f} V, between logic levels")
    return high.astype(float)


def triangular_mean(codes, start=32, length=256):
    """Triangular-weighted mean of codes[start:start + length]."""
    codes = _array(codes, "codes", start + length)
    window = np.bartlett(length + 2)[1:-1]
    return float(np.sum(window * codes[start:start + length]) / np.sum(window))


def sinc3(samples, decimation=32):
    """Running sinc3 filter (three boxcars of the decimation length), normalised to unit DC gain.

    Output n holds the filter over samples n - 3 * (decimation - 1) to n; earlier outputs are nan.
    """
    samples = _array(samples, "samples", 3 * decimation - 2)
    box = np.ones(decimation) / decimation
    kernel = np.convolve(np.convolve(box, box), box)
    filtered = np.convolve(samples, kernel)[:samples.size]
    filtered[:kernel.size - 1] = np.nan
    return filtered


def tracking_error(codes, inputs, first=126, last=287, decimation=32):
    """RMS difference of the sinc3-filtered codes and inputs over cycles first..last, in % of full scale.

    Codes are in units of full scale; inputs are differential volts sampled at the same instants.
    """
    codes = _array(codes, "codes", last + 1)
    inputs = _array(inputs, "inputs", last + 1)
    if first < 3 * decimation - 3:
        raise MeasurementError("the window starts before the filter is full")
    difference = sinc3(codes, decimation) - sinc3(inputs / FULL_SCALE, decimation)
    return float(100 * np.sqrt(np.mean(difference[first:last + 1] ** 2)))


def settle_time(times, values, start, end, band):
    """Time from start until values last enter the band around their value at end, and stay there."""
    times = _array(times, "times", 2)
    values = _array(values, "values", 2)
    if times.size != values.size:
        raise MeasurementError("times and values differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("times must rise")
    if not times[0] <= start < end <= times[-1]:
        raise MeasurementError("the window lies outside the waveform")
    inside = (times >= start) & (times <= end)
    window_times, window_values = times[inside], values[inside]
    if window_times.size < 3:
        raise MeasurementError("too few samples in the window")
    final = np.interp(end, times, values)
    outside = np.flatnonzero(np.abs(window_values - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == window_values.size - 1:
        raise MeasurementError("the waveform leaves the band at the end of the window")
    # interpolate the entry between the last sample outside and the next one inside
    t0, t1 = window_times[last], window_times[last + 1]
    e0, e1 = abs(window_values[last] - final), abs(window_values[last + 1] - final)
    entry = t0 + (t1 - t0) * (e0 - band) / (e0 - e1) if e0 != e1 else t1
    if entry > start + 0.9 * (end - start):
        raise MeasurementError("the waveform is still moving at the end of the window")
    return float(entry - start)


def overshoot(times, values, start, end):
    """Largest excursion past the final value, in the direction of the step, as a fraction of the step.

    The step runs from the value at start to the value at end; a response that never passes its final
    value gives 0."""
    times = _array(times, "times", 2)
    values = _array(values, "values", 2)
    if times.size != values.size:
        raise MeasurementError("times and values differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("times must rise")
    if not times[0] <= start < end <= times[-1]:
        raise MeasurementError("the window lies outside the waveform")
    initial, final = np.interp(start, times, values), np.interp(end, times, values)
    step = final - initial
    if step == 0:
        raise MeasurementError("the waveform does not step")
    inside = (times >= start) & (times <= end)
    excursion = np.max((values[inside] - final) * np.sign(step))
    return float(max(excursion, 0.0) / abs(step))


def phase_margin(frequencies, loop_gain):
    """Phase margin in degrees (signed) of a loop gain given as complex values over rising frequencies."""
    frequencies = _array(frequencies, "frequencies", 3)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequencies.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("loop gain must be finite and match the frequencies")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is below 1 at the lowest frequency")
    crossings = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if crossings.size == 0:
        raise MeasurementError("the loop gain never falls through 1")
    # unwrap from the lowest frequency, where a negative-feedback loop gain sits near 0 degrees
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    index = crossings[0]
    fraction = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180.0 + np.degrees(crossing_phase))


def worse_margin(*margins):
    """The lowest of several signed margins."""
    values = _array(margins, "margins")
    return float(np.min(values))


def loop_gain(forward, returned, return_current, injected=1.0):
    """Loop gain by double injection at one break point.

    forward and returned are the node voltages on either side of the series voltage source in the
    voltage-injection run (forward = returned + source). return_current is the current through
    that source, from the forward node into the return side, in the current-injection run, where
    injected is the current fed into the forward node.
    """
    forward = np.asarray(forward, dtype=complex)
    returned = np.asarray(returned, dtype=complex)
    return_current = np.asarray(return_current, dtype=complex)
    if not (forward.shape == returned.shape == return_current.shape) or forward.size == 0:
        raise MeasurementError("the injection runs differ in length")
    if np.any(forward == 0) or np.any(return_current == injected):
        raise MeasurementError("an injection run is degenerate")
    voltage_ratio = -returned / forward
    current_ratio = return_current / (injected - return_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_columns(path, vectors, complex_values=False):
    """Read an ngspice wrdata file of the given number of vectors.

    Returns the scale and one array per vector; AC files hold a real and an imaginary column each.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path} can't be read: {error}") from None
    width = 3 if complex_values else 2
    if data.shape[1] != width * vectors or data.shape[0] < 2:
        raise MeasurementError(f"{path} has {data.shape[1]} columns, not {width * vectors}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    scale = data[:, 0]
    if complex_values:
        columns = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    else:
        columns = [data[:, 2 * k + 1] for k in range(vectors)]
    return scale, columns


def falling_edges(times, clock, supply, after=0.0):
    """Times at which the clock falls through half the supply, after a given time."""
    times = _array(times, "times", 2)
    clock = _array(clock, "clock", 2)
    if times.size != clock.size:
        raise MeasurementError("times and clock differ in length")
    high = clock > supply / 2
    index = np.flatnonzero(high[:-1] & ~high[1:])
    edges = []
    for k in index:
        fraction = (clock[k] - supply / 2) / (clock[k] - clock[k + 1])
        edge = times[k] + fraction * (times[k + 1] - times[k])
        if edge > after:
            edges.append(edge)
    return np.array(edges)


def decisions(times, clock, up, dn, supply, after, count, delay=49e-9):
    """Codes decided at the first count falling clock edges after a time, read delay later."""
    edges = falling_edges(times, clock, supply, after)
    if edges.size < count:
        raise MeasurementError(f"only {edges.size} falling clock edges after {after:.3g} s, {count} needed")
    instants = edges[:count] + delay
    if instants[-1] > times[-1]:
        raise MeasurementError("the waveform ends before the last decision is read")
    up_bits = logic_levels(np.interp(instants, times, _array(up, "up", 2)), supply)
    dn_bits = logic_levels(np.interp(instants, times, _array(dn, "dn", 2)), supply)
    return codes_from_bits(up_bits, dn_bits), edges[:count]


def read_raw(path):
    """Read an ASCII ngspice rawfile of real vectors into {name: array}."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"{path} can't be read: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        values = lines.index("Values:") + 1
        numbers = [float(line.split()[-1]) for line in lines[values:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path} is not an ASCII rawfile of real vectors: {error}") from None
    if len(numbers) != count * points:
        raise MeasurementError(f"{path} holds {len(numbers)} values, not {count} x {points}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def _fit(target, columns, name):
    matrix = np.column_stack(columns + [np.ones_like(target)])
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError(f"the {name} fit is degenerate: the loop did not move every state")
    return solution


def _standard_errors(target, columns, solution):
    """Standard error of each coefficient of a least-squares fit, from the rms of its residual."""
    matrix = np.column_stack(columns + [np.ones_like(target)])
    residual = target - matrix @ solution
    freedom = target.size - matrix.shape[1]
    if freedom < 1:
        raise MeasurementError("the fit has no degree of freedom left for its error")
    covariance = np.sum(residual ** 2) / freedom * np.linalg.inv(matrix.T @ matrix)
    return np.sqrt(np.diag(covariance))


def loop_coefficients(inputs, codes, x1, x2, upper, lower, first=32):
    """Loop coefficients fitted from per-cycle states of a running modulator.

    inputs, x1 and x2 are differential volts at each decision, codes are -1, 0 or +1, and upper and
    lower are the differential voltages of the two summer arrays at the decision. Returns a1 (input
    gain of the first integrator), a1_dac (its DAC gain), dac_ratio (a1_dac / a1), g (resonator,
    positive when it subtracts x2, with its standard error g_error for a DC input), dac_memory
    (the x1 step per volt of the previous cycle's DAC level), leak1 and leak2 (the share of each
    state lost per cycle), a2, the summer weights of x1 and x2 relative to u, and the two
    thresholds in input volts.
    """
    arrays = [_array(values, label, first + 16) for values, label in
              ((inputs, "inputs"), (codes, "codes"), (x1, "x1"), (x2, "x2"), (upper, "upper"), (lower, "lower"))]
    if len({values.size for values in arrays}) != 1:
        raise MeasurementError("the per-cycle series differ in length")
    if first < 1:
        raise MeasurementError("the fit needs the code before its first cycle")
    u, v, s1, s2, high, low = (values[first:] for values in arrays)
    previous = FULL_SCALE * arrays[1][first - 1:-2]
    step1, step2 = np.diff(s1), np.diff(s2)
    gain_x1, loss2, _ = _fit(step2, [s1[:-1], s2[:-1]], "second integrator")

    # The previous DAC level is a regressor of its own, because in closed loop it moves with x2
    # and would otherwise read as a resonator gain of about -1e-4.
    if np.ptp(u) < 1e-3 * FULL_SCALE:
        # a DC input folds into the constant term, so only the DAC, resonator and a2 are seen
        columns = [FULL_SCALE * v[:-1], s2[:-1], s1[:-1], previous]
        solution = _fit(step1, columns, "first integrator")
        gain_v, gain_x2, loss1, memory, _ = solution
        return {"a1_dac": -gain_v, "g": -gain_x2, "g_error": _standard_errors(step1, columns, solution)[1],
                "dac_memory": memory, "leak1": -loss1, "a2": gain_x1, "leak2": -loss2}
    gain_u, gain_v, gain_x2, loss1, memory, _ = _fit(step1, [u[:-1], FULL_SCALE * v[:-1], s2[:-1], s1[:-1], previous],
                                                     "first integrator")
    found = {"a1": gain_u, "a1_dac": -gain_v, "dac_ratio": -gain_v / gain_u, "g": -gain_x2, "dac_memory": memory,
             "leak1": -loss1, "a2": gain_x1, "leak2": -loss2}
    for label, values in (("upper", high), ("lower", low)):
        weight_u, weight_x1, weight_x2, offset = _fit(values, [u, s1, s2], f"{label} summer")
        if weight_u <= 0:
            raise MeasurementError(f"the {label} summer does not follow the input")
        found[f"{label}_x1_weight"] = weight_x1 / weight_u
        found[f"{label}_x2_weight"] = weight_x2 / weight_u
        found[f"{label}_threshold"] = -offset / weight_u
    return found


def cycle_states(times, edges, series, lead=3e-9):
    """Each series sampled lead before every decision edge, while phase 1 still holds the states."""
    instants = np.asarray(edges) - lead
    if instants[0] < times[0]:
        raise MeasurementError("the waveform starts after the first decision")
    return [np.interp(instants, times, _array(values, "state", 2)) for values in series]


def converter_run(times, clock, up, dn, differential, x1, x2, upper, lower, supply, after, count):
    """Codes, decision edges, inputs at the edges and fitted loop coefficients of a modulator run."""
    codes, edges = decisions(times, clock, up, dn, supply, after, count)
    # Cs1 and the summer take u as phase 1 ends, within a nanosecond of the falling clock edge
    inputs = np.interp(edges, times, _array(differential, "input", 2))
    states = cycle_states(times, edges, (x1, x2, upper, lower))
    return codes, edges, inputs, loop_coefficients(inputs, codes, *states)
