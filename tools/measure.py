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
