import math

import numpy as np
import pytest

from tools import measure


def uneven_time(stop, count, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time / time[-1] * stop


# tone amplitude and phase

def test_tone_known_amplitude_and_phase():
    time = uneven_time(400e-9, 20000)
    signal = 0.37 * np.cos(2 * math.pi * 10e6 * time + math.radians(30)) + 0.5
    amplitude, phase = measure.tone(time, signal, 10e6, 200e-9, 400e-9)
    assert amplitude == pytest.approx(0.37, rel=1e-3)
    assert phase == pytest.approx(30.0, abs=0.2)


def test_tone_ignores_other_tone():
    time = uneven_time(400e-9, 40000)
    signal = 0.1 * np.sin(2 * math.pi * 10e6 * time) + 0.2 * np.cos(2 * math.pi * 2.41e9 * time)
    amplitude, phase = measure.tone(time, signal, 10e6, 200e-9, 400e-9)
    assert amplitude == pytest.approx(0.1, rel=5e-3)
    assert phase == pytest.approx(-90.0, abs=0.5)


def test_tone_rejects_partial_period():
    time = np.linspace(0, 400e-9, 5000)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.cos(2 * math.pi * 10e6 * time), 10e6, 150e-9, 400e-9 - 25e-9)


def test_tone_rejects_window_outside_data():
    time = np.linspace(0, 300e-9, 5000)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.cos(2 * math.pi * 10e6 * time), 10e6, 200e-9, 400e-9)


# quadrature

def test_quadrature_error_in_quadrature():
    assert measure.quadrature_error_deg(10.0, 100.0) == pytest.approx(0.0)


def test_quadrature_error_small_offset_both_signs():
    assert measure.quadrature_error_deg(0.0, 93.0) == pytest.approx(3.0)
    assert measure.quadrature_error_deg(0.0, 87.0) == pytest.approx(3.0)


def test_quadrature_error_swapped_i_and_q():
    assert measure.quadrature_error_deg(100.0, 10.0) == pytest.approx(180.0)


def test_quadrature_error_wraps():
    assert measure.quadrature_error_deg(170.0, -100.0) == pytest.approx(0.0)


def test_quadrature_from_waveforms_and_swap():
    time = uneven_time(400e-9, 30000)
    i_signal = 0.2 * np.cos(2 * math.pi * 10e6 * time + 0.4)
    q_signal = 0.2 * np.cos(2 * math.pi * 10e6 * time + 0.4 + math.pi / 2)
    _, phase_i = measure.tone(time, i_signal, 10e6, 200e-9, 400e-9)
    _, phase_q = measure.tone(time, q_signal, 10e6, 200e-9, 400e-9)
    assert measure.quadrature_error_deg(phase_i, phase_q) < 0.5
    assert measure.quadrature_error_deg(phase_q, phase_i) > 179.0


# worst cases

def test_weaker_both_orders():
    assert measure.weaker(22.0, 20.5) == 20.5
    assert measure.weaker(20.5, 22.0) == 20.5


def test_worst_in_band_both_orders():
    freqs = [0.4e9, 0.5e9, 1.5e9, 2.5e9, 3e9]
    assert measure.worst_in_band(freqs, [0, -12, -9, -15, 0], 0.5e9, 2.5e9) == -9
    assert measure.worst_in_band(freqs[::-1], [0, -15, -9, -12, 0], 0.5e9, 2.5e9) == -9


def test_worst_in_band_edges_count():
    freqs = [0.5e9, 1.0e9, 2.5e9]
    assert measure.worst_in_band(freqs, [-7.0, -20.0, -30.0], 0.5e9, 2.5e9) == -7.0
    assert measure.worst_in_band(freqs, [-30.0, -20.0, -7.5], 0.5e9, 2.5e9) == -7.5


def test_worst_in_band_needs_points():
    with pytest.raises(measure.MeasureError):
        measure.worst_in_band([1e9], [-10], 0.5e9, 2.5e9)
    with pytest.raises(measure.MeasureError):
        measure.worst_in_band([1e9, 2e9], [-10, float("nan")], 0.5e9, 2.5e9)


def test_s11_matched_open_and_short():
    assert measure.s11_db(1.0, 1 / 50.0) < -200
    assert measure.s11_db(1.0, 1 / 150.0) == pytest.approx(20 * math.log10(0.5))
    assert measure.s11_db(1.0, 1 / 16.6667) == pytest.approx(20 * math.log10(0.5), abs=1e-3)


# noise figure

def test_noise_figure_3db():
    assert measure.noise_figure_db(2e-16, 1e-16) == pytest.approx(3.0103, abs=1e-4)


def test_noise_figure_order_matters():
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(1e-16, 2e-16)


def test_noise_figure_rejects_missing():
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(float("nan"), 1e-16)
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(1e-16, 0.0)


# trim codes

def test_nearest_code_from_above_and_below():
    currents = {code: 20.0 + 0.6 * code for code in range(16)}
    assert measure.nearest_code(currents, 25.0) == 8
    assert measure.nearest_code(currents, 24.8) == 8
    assert measure.nearest_code(currents, 25.3) == 9
    falling = {code: 30.0 - 0.6 * code for code in range(16)}
    assert measure.nearest_code(falling, 25.0) == 8
    assert measure.nearest_code(falling, 24.7) == 9


def test_nearest_code_clamps_at_range_ends():
    currents = {code: 20.0 + 0.6 * code for code in range(16)}
    assert measure.nearest_code(currents, 40.0) == 15
    assert measure.nearest_code(currents, 10.0) == 0


def test_nearest_code_rejects_missing_value():
    with pytest.raises(measure.MeasureError):
        measure.nearest_code({0: 1.0, 1: float("nan")}, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.nearest_code({}, 1.0)


# simulator output files

def test_read_columns_good(tmp_path):
    path = tmp_path / "w.dat"
    rows = [f"{t:e} {t * 2:e} {t:e} {t * 3:e}" for t in np.linspace(0, 1, 20)]
    path.write_text("\n".join(rows) + "\n")
    time, first, second = measure.read_columns(path, 2)
    assert second[-1] == pytest.approx(3.0)
    assert first[10] == pytest.approx(2 * time[10])


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.dat", 2)


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "w.dat"
    rows = [f"{t:e} {t:e} {t:e} {t:e}" for t in np.linspace(0, 1, 20)]
    rows[7] = "0.1 0.2 nan? 0.4"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_read_columns_truncated(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("0 1 0 2\n1e-9 1 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


# settling and crossings

def exponential(tau, final=2.0, start=1e-6, stop=6e-6, points=6001):
    time = np.linspace(0, stop, points)
    signal = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, signal


def test_settling_time_of_exponential():
    time, signal = exponential(200e-9)
    settle = measure.settling_time(time, signal, 1e-6, (5.5e-6, 6e-6))
    assert settle == pytest.approx(200e-9 * math.log(100), rel=0.01)


def test_settling_time_falling_and_negative_final():
    time, signal = exponential(300e-9, final=-1.5)
    settle = measure.settling_time(time, signal, 1e-6, (5.5e-6, 6e-6))
    assert settle == pytest.approx(300e-9 * math.log(100), rel=0.01)


def test_settling_time_slower_signal_wins_both_orders():
    time, fast = exponential(100e-9)
    _, slow = exponential(400e-9)
    first = max(measure.settling_time(time, s, 1e-6, (5.5e-6, 6e-6)) for s in (fast, slow))
    second = max(measure.settling_time(time, s, 1e-6, (5.5e-6, 6e-6)) for s in (slow, fast))
    assert first == second == pytest.approx(400e-9 * math.log(100), rel=0.01)


def test_settling_time_unsettled_fails():
    time, signal = exponential(3e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, 1e-6, (5.5e-6, 6e-6))


def test_rising_crossing():
    time = np.linspace(0, 4e-6, 4001)
    ready = np.where(time > 2.7e-6, 1.2, 0.0)
    assert measure.rising_crossing(time, ready, 0.6, 1e-6) == pytest.approx(2.7e-6, abs=2e-9)


def test_rising_crossing_ignores_falling_and_missing():
    time = np.linspace(0, 4e-6, 4001)
    falling = np.where(time > 2.7e-6, 0.0, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.rising_crossing(time, falling, 0.6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.rising_crossing(time, np.zeros_like(time), 0.6, 1e-6)


# loop gain and phase margin

def two_pole_loop(frequency, gain=1000.0, first=1e4, second=1e7):
    s = 2j * math.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def two_pole_margin(gain=1000.0, first=1e4, second=1e7):
    # |T| = 1 solved for f^2 in closed form, then the phase of both poles there
    a, b = 1 / first ** 2, 1 / second ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    crossing = math.sqrt(square)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


def test_phase_margin_two_pole_known_answer():
    frequency = np.logspace(3, 10, 281)
    margin, crossing = measure.phase_margin(frequency, two_pole_loop(frequency))
    expected_margin, expected_crossing = two_pole_margin()
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert 50 < margin < 54


def test_phase_margin_reads_the_second_pole():
    frequency = np.logspace(3, 10, 281)
    close, _ = measure.phase_margin(frequency, two_pole_loop(frequency, second=2e6))
    assert close == pytest.approx(two_pole_margin(second=2e6)[0], abs=0.3)
    assert close < 30


def test_phase_margin_rejects_positive_feedback():
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -two_pole_loop(frequency))


def test_phase_margin_rejects_loop_without_gain():
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 1 / two_pole_loop(frequency))


def plateau_loop(frequency, rising_phase, falling_phase):
    """A loop that falls through 0 dB near 55 kHz, rises through it near 316 kHz and
    falls again near 1.7 MHz, with its phase flat around each crossing."""
    log_frequency = np.log10(frequency)
    gain_db = np.interp(log_frequency, [3, 5, 6, 7, 9], [40, -6, 6, -20, -40])
    phase = np.where(log_frequency < 5, -60.0, np.where(log_frequency < 6, rising_phase, falling_phase))
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


def test_phase_margin_least_of_three_crossings_both_orders():
    frequency = np.logspace(3, 9, 601)
    margin, crossing = measure.phase_margin(frequency, plateau_loop(frequency, -150.0, -130.0))
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert crossing == pytest.approx(10 ** 5.5, rel=0.01)
    margin, crossing = measure.phase_margin(frequency, plateau_loop(frequency, -130.0, -150.0))
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert crossing == pytest.approx(10 ** (6 + 6 / 26), rel=0.01)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(3, 5, 81)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole_loop(frequency))


def test_phase_margin_rejects_garbled_input():
    frequency = np.logspace(3, 10, 281)
    loop = two_pole_loop(frequency)
    loop[100] = complex("nan")
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency[::-1], two_pole_loop(frequency))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency[:-1], two_pole_loop(frequency))


def test_double_injection_unilateral_known_answer():
    # a return side of open-circuit gain -H behind Z_S, a forward side of input impedance Z_L
    gain, source, load = 40.0 * np.exp(-0.3j), 1200 + 300j, 800 - 2500j
    forward_voltage = 1.0
    return_voltage = -gain * forward_voltage - source / load * forward_voltage
    node = 1 / (1 / source + 1 / load + gain / source)
    forward_current = node / load
    loop = measure.double_injection([return_voltage], [forward_voltage], [forward_current])
    assert loop[0] == pytest.approx(gain * load / (source + load), rel=1e-9)


def test_double_injection_rejects_uneven_runs():
    with pytest.raises(measure.MeasureError):
        measure.double_injection([1.0, 2.0], [1.0], [0.5])
    with pytest.raises(measure.MeasureError):
        measure.double_injection([1.0], [0.0], [0.5])


def test_least_both_orders():
    assert measure.least({"high": 70.0, "low": 25.0}) == ("low", 25.0)
    assert measure.least({"low": 25.0, "high": 70.0}) == ("low", 25.0)
    assert measure.least({"gip": 52.0, "high": 71.0, "low": 48.0}) == ("low", 48.0)
    assert measure.least({"gip": 41.0, "high": 71.0, "low": 48.0}) == ("gip", 41.0)


def test_least_rejects_missing_value():
    with pytest.raises(measure.MeasureError):
        measure.least({"high": 70.0, "low": float("nan")})
    with pytest.raises(measure.MeasureError):
        measure.least({})
