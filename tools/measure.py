"""Measurements on ngspice output: tones, quadrature, worst cases, noise figure, trim codes."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, count):
    """Read an ngspice `wrdata` file as float columns.

    wrdata writes an x column before every vector, so a file of n vectors has 2n
    columns; we keep the first x and every y. A missing, short or garbled file
    raises MeasureError.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
        try:
            values = [float(x) for x in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        rows.append([values[0]] + values[1::2])
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data.T


def tone(time, signal, frequency, start=None, stop=None):
    """Amplitude and phase (degrees, cosine reference) of one tone.

    The window [start, stop] must hold a whole number of periods; the signal is
    resampled on a uniform grid because ngspice steps are not uniform.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} is outside the data")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"window holds {periods:.4f} periods, not a whole number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    points = max(4096, int(64 * round(periods)))
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    phasor = 2.0 / points * np.sum(samples * np.exp(-2j * math.pi * frequency * (grid - 0.0)))
    return abs(phasor), math.degrees(math.atan2(phasor.imag, phasor.real))


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def quadrature_error_deg(phase_i, phase_q, expected=90.0):
    """Distance of Q's phase, taken from I's, from `expected`, as a magnitude.

    With RF above the LO and GQP a quarter period after GIP, Q is 90 degrees
    ahead of I. Swapped I and Q give 180.
    """
    return abs(wrap_degrees(phase_q - phase_i - expected))


def weaker(first, second):
    return min(first, second)


def worst_in_band(frequencies, values, low, high):
    """Largest value with low <= f <= high; at least two points must fall in the band."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.shape != values.shape:
        raise MeasureError("frequency and value counts differ")
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {low:g} to {high:g} Hz")
    chosen = values[inside]
    if not np.all(np.isfinite(chosen)):
        raise MeasureError("non-finite value in band")
    return float(np.max(chosen))


def s11_db(voltage, current, impedance=50.0):
    """Reflection at a port from the phasors of its voltage and inward current."""
    incident = voltage + impedance * current
    if abs(incident) == 0:
        raise MeasureError("no incident wave")
    reflection = abs((voltage - impedance * current) / incident)
    return 20 * math.log10(max(reflection, 1e-12))


def noise_figure_db(total_density, source_density):
    """Noise figure from the output noise densities (V^2/Hz) of all sources and of the source alone."""
    if not (total_density > 0 and source_density > 0) or not math.isfinite(total_density):
        raise MeasureError(f"noise densities {total_density!r} and {source_density!r}")
    if total_density < source_density:
        raise MeasureError("total noise below the source's share")
    return 10 * math.log10(total_density / source_density)


def nearest_code(values, target):
    """The code whose value lies nearest target; values maps code to value.

    A tie goes to the lower code, so the choice never depends on dict order.
    """
    if not values:
        raise MeasureError("no codes")
    for code, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"code {code} has no value")
    return min(sorted(values), key=lambda code: abs(values[code] - target))


def settling_time(time, signal, start, final_window, tolerance=0.01):
    """Time from start until signal stays within tolerance of its final value.

    The final value is the mean over final_window (start, stop). A signal still
    outside the band inside that window has not settled and raises.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time >= final_window[0]) & (time <= final_window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no points in the final window")
    final = float(np.mean(signal[inside]))
    if final == 0:
        raise MeasureError("final value is zero")
    band = tolerance * abs(final)
    outside = np.nonzero((np.abs(signal - final) > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= final_window[0]:
        raise MeasureError("signal is not settled in the final window")
    return float(time[last + 1] - start)


def rising_crossing(time, signal, level, start):
    """First time after start at which signal rises through level."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    for k in range(1, len(time)):
        if time[k] <= start:
            continue
        if signal[k - 1] < level <= signal[k]:
            share = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
            return float(time[k - 1] + share * (time[k] - time[k - 1]))
    raise MeasureError(f"no rising crossing of {level:g} after {start:g}")


def double_injection(v_return, v_forward, i_forward, i_injected=1.0):
    """Loop gain at a break from a voltage and a current injection (Middlebrook).

    In the first run a series source at the break sets the two sides apart:
    v_return is the side the loop drives (the OTA's link), v_forward the side
    that drives the loop (the gate). In the second run the source is shorted and
    i_injected flows into the return side, of which i_forward crosses to the
    forward side. T_v = -v_return/v_forward and T_i = i_return/i_forward combine
    to the loop gain with both sides loaded as in the closed loop.
    """
    v_return, v_forward, i_forward = (np.asarray(x, dtype=complex) for x in (v_return, v_forward, i_forward))
    if not (v_return.shape == v_forward.shape == i_forward.shape):
        raise MeasureError("injection runs have different lengths")
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise MeasureError("no signal on the forward side of the break")
    t_voltage = -v_return / v_forward
    t_current = (i_injected - i_forward) / i_forward
    denominator = t_voltage + t_current + 2
    if np.any(denominator == 0):
        raise MeasureError("injection runs do not combine")
    loop = (t_voltage * t_current - 1) / denominator
    if not np.all(np.isfinite(loop)):
        raise MeasureError("non-finite loop gain")
    return loop


def phase_margin(frequency, loop):
    """Least phase margin over the 0 dB crossings of a loop gain, and where it is.

    The loop must be negative feedback with gain at its lowest frequency (real
    part above 1 there), or it raises, so a reversed probe or a positive loop
    is never read as a margin. Returns (margin in degrees, crossing frequency).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 2:
        raise MeasureError("frequency and loop gain counts differ or are too few")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError("non-finite frequency or loop gain")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    if loop[0].real <= 1:
        raise MeasureError(f"loop gain {loop[0]:.3g} at {frequency[0]:g} Hz: not a negative-feedback loop with gain")

    magnitude = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_frequency = np.log(frequency)
    margins = []
    for k in range(len(loop) - 1):
        if (magnitude[k] >= 0) != (magnitude[k + 1] >= 0):
            share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
            crossing = math.exp(log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k]))
            margins.append((180.0 + phase[k] + share * (phase[k + 1] - phase[k]), crossing))
    if not margins:
        raise MeasureError("the loop gain never crosses 0 dB")
    return min(margins)


def least(values):
    """The key and value of the smallest entry of a dict of figures."""
    if not values:
        raise MeasureError("no figures")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{key} has no value")
    key = min(sorted(values), key=lambda name: values[name])
    return key, values[key]
