"""Gain, quadrature, S11 with the LO running and CS gate drift from the conv transient."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402

RF_HZ = 2.41e9
IF_HZ = 10e6
# -40 dBm into a matched 50 ohm load
RF_PEAK_V = (2 * 50 * 1e-7) ** 0.5


def deck_values(path, pattern, names):
    """Numbers from the deck that ran, one line each: `pattern` holds {name}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    values = []
    for name in names:
        found = re.findall(pattern.format(name=name), text)
        if len(found) != 1:
            raise measure.MeasureError(f"{path}: {len(found)} lines setting {name}, expected one")
        try:
            values.append(float(found[0]))
        except ValueError as error:
            raise measure.MeasureError(f"{path}: {name} = {found[0]} is not a number") from error
    return values


def deck_window(path):
    """FFT window (start, stop) in seconds from the deck's .csparam fft_start and fft_stop."""
    limits = deck_values(path, r"(?mi)^\.csparam[ \t]+{name}[ \t]*=[ \t]*(\S+)[ \t]*$", ("fft_start", "fft_stop"))
    if not 0 <= limits[0] < limits[1]:
        raise measure.MeasureError(f"{path}: window {limits[0]:g} to {limits[1]:g}")
    return tuple(limits)


def deck_rf_hz(path, if_hz=IF_HZ):
    """RF frequency, if_hz (10 MHz unless given) above the deck's .param f_lo."""
    (lo_hz,) = deck_values(path, r"(?mi)^\.param[ \t]+{name}[ \t]*=[ \t]*(\S+)[ \t]*$", ("f_lo",))
    if lo_hz <= if_hz:
        raise measure.MeasureError(f"{path}: f_lo = {lo_hz:g} Hz")
    return lo_hz + if_hz


def window_mean(time, signal, start, stop):
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, time, signal)))


def figures(path, window, rf_hz=RF_HZ, if_hz=IF_HZ):
    time, if_i, if_q, v_port, i_port, gate_n, gate_p = measure.read_columns(path, 6)
    amp_i, phase_i = measure.tone(time, if_i, if_hz, *window)
    amp_q, phase_q = measure.tone(time, if_q, if_hz, *window)
    gain_i = 20 * np.log10(amp_i / RF_PEAK_V)
    gain_q = 20 * np.log10(amp_q / RF_PEAK_V)

    v_amp, v_phase = measure.tone(time, v_port, rf_hz, *window)
    i_amp, i_phase = measure.tone(time, i_port, rf_hz, *window)
    voltage = v_amp * np.exp(1j * np.radians(v_phase))
    current = i_amp * np.exp(1j * np.radians(i_phase))

    # CS gate drift, second half of the window against the first
    start, stop = window
    middle = (start + stop) / 2
    drift = max(abs(window_mean(time, gate, middle, stop) - window_mean(time, gate, start, middle))
                for gate in (gate_n, gate_p))
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_db": measure.weaker(gain_i, gain_q),
        "quadrature_error_deg": measure.quadrature_error_deg(phase_i, phase_q),
        "s11_lo_db": measure.s11_db(voltage, current),
        "cs_gate_drift_mv": 1000 * drift,
    }


def run_figures(folder):
    """Figures of one conv run folder, read with the window and LO of the deck that ran there."""
    folder = Path(folder)
    deck = folder / "conv.sp"
    return figures(folder / "conv.dat", deck_window(deck), deck_rf_hz(deck))


def main(folder):
    for name, value in run_figures(folder).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
