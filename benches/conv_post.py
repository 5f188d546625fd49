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


def deck_window(path):
    """FFT window (start, stop) in seconds from the deck's .csparam fft_start and fft_stop."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    limits = []
    for name in ("fft_start", "fft_stop"):
        found = re.findall(rf"(?mi)^\.csparam[ \t]+{name}[ \t]*=[ \t]*(\S+)[ \t]*$", text)
        if len(found) != 1:
            raise measure.MeasureError(f"{path}: {len(found)} .csparam {name} lines, expected one")
        try:
            limits.append(float(found[0]))
        except ValueError as error:
            raise measure.MeasureError(f"{path}: {name} = {found[0]} is not a number in seconds") from error
    if not 0 <= limits[0] < limits[1]:
        raise measure.MeasureError(f"{path}: window {limits[0]:g} to {limits[1]:g}")
    return tuple(limits)


def window_mean(time, signal, start, stop):
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, time, signal)))


def figures(path, window):
    time, if_i, if_q, v_port, i_port, gate_n, gate_p = measure.read_columns(path, 6)
    amp_i, phase_i = measure.tone(time, if_i, IF_HZ, *window)
    amp_q, phase_q = measure.tone(time, if_q, IF_HZ, *window)
    gain_i = 20 * np.log10(amp_i / RF_PEAK_V)
    gain_q = 20 * np.log10(amp_q / RF_PEAK_V)

    v_amp, v_phase = measure.tone(time, v_port, RF_HZ, *window)
    i_amp, i_phase = measure.tone(time, i_port, RF_HZ, *window)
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


def main(folder):
    folder = Path(folder)
    for name, value in figures(folder / "conv.dat", deck_window(folder / "conv.sp")).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
