"""Quad switch conductance over one LO period, and the transparency relation it leads to."""

import math

import numpy as np

# one LO period is sampled at this many points for the Fourier coefficients
SAMPLES = 1024


class ModelError(ValueError):
    pass


def over_period(gate, gate_table, value_table):
    """A switch's capacitance along its gate waveform, from a sweep against the gate."""
    if np.any(np.diff(gate_table) <= 0):
        raise ModelError("switch sweep is not increasing in gate voltage")
    if gate.max() > gate_table[-1] + 1e-3 or gate.min() < gate_table[0] - 1e-3:
        raise ModelError(f"gate swings {gate.min():.3f} to {gate.max():.3f} V, outside the switch sweep")
    return np.interp(gate, gate_table, value_table)


def on_grid(time, v_gate, period):
    """The gate voltage at SAMPLES points over one period from the first time point."""
    time = np.asarray(time, dtype=float)
    if time[-1] - time[0] < period * (1 - 1e-3):
        raise ModelError(f"gate waveform spans {time[-1] - time[0]:g} s, less than one period {period:g} s")
    grid = time[0] + period * np.arange(SAMPLES) / SAMPLES
    return np.interp(grid, time, v_gate)


def switch_current(gate, drain, gate_axis, drain_axis, table):
    """I(V_G, V_D) of one switch by bilinear interpolation; table[i][j] is at gate_axis[i], drain_axis[j]."""
    gate = np.atleast_1d(gate)
    if gate.max() > gate_axis[-1] + 1e-3 or gate.min() < gate_axis[0] - 1e-3:
        raise ModelError(f"gate swings {gate.min():.3f} to {gate.max():.3f} V, outside the switch sweep")
    if not drain_axis[0] <= drain <= drain_axis[-1]:
        raise ModelError(f"drain offset {drain * 1e3:.1f} mV is outside the switch sweep")
    at_drain = np.array([np.interp(drain, drain_axis, row) for row in table])
    return np.interp(gate, gate_axis, at_drain)


def dc_offset(gate, gate_axis, drain_axis, table, node_drain, node_push):
    """V_D = V_X - V_IF at which the four switches carry the node's DC current.

    4 mean(I(V_G(t), V_D)) = I_node(V_D), with I_node what the RF node pushes into the
    quads when it sits V_D above the IF nodes, given on node_drain (increasing) as node_push.
    """
    node_drain = np.asarray(node_drain, dtype=float)
    node_push = np.asarray(node_push, dtype=float)
    if node_drain.shape != node_push.shape or len(node_drain) < 2 or np.any(np.diff(node_drain) <= 0):
        raise ModelError("the node's DC curve is not on an increasing voltage axis")

    def excess(drain):
        return 4 * np.mean(switch_current(gate, drain, gate_axis, drain_axis, table)) - np.interp(drain, node_drain, node_push)

    low, high = max(drain_axis[0], node_drain[0]), min(drain_axis[-1], node_drain[-1])
    if excess(low) > 0 or excess(high) < 0:
        raise ModelError(f"no drain offset from {low * 1e3:.0f} to {high * 1e3:.0f} mV carries the node's current")
    for _ in range(60):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def conductance_along(gate, drain, gate_axis, drain_axis, table):
    """dI/dV_D of one switch along its gate waveform, at the drain offset."""
    step = drain_axis[1] - drain_axis[0]
    upper = min(drain + step, drain_axis[-1])
    lower = max(drain - step, drain_axis[0])
    return (switch_current(gate, upper, gate_axis, drain_axis, table)
            - switch_current(gate, lower, gate_axis, drain_axis, table)) / (upper - lower)


def on_resistance(gate_v, drain, gate_axis, drain_axis, table):
    """1 / (dI/dV_D) of one switch with its gate held at gate_v, at the drain offset."""
    conductance = conductance_along(np.array([gate_v]), drain, gate_axis, drain_axis, table)[0]
    if not conductance > 0:
        raise ModelError(f"a switch with its gate at {gate_v:.3f} V conducts {conductance:g} S at {drain * 1e3:.1f} mV")
    return 1 / conductance


def static_gate(vdd):
    """The four switches of one side with GIP high alone, as in the noise run: one on, three off."""
    return np.array([vdd, 0.0, 0.0, 0.0])


def pulse_waveform(r_on, duty=0.25):
    """An ideal switch: 1/R_on for `duty` of the period, open for the rest."""
    phase = np.arange(SAMPLES) / SAMPLES
    return np.where(phase < duty, 1 / r_on, 0.0)


def fourier(waveform):
    """gamma_n of g(t) = sum over n of gamma_n exp(j n omega_LO t), as a function of n."""
    spectrum = np.fft.fft(np.asarray(waveform, dtype=float)) / len(waveform)
    return lambda n: spectrum[n % len(spectrum)]


def phase_imbalance_db(gates, drain, gate_axis, drain_axis, table):
    """The largest difference, in dB, between one phase's first-harmonic switch conductance and GIP's.

    The model takes GIP's gate waveform for all four phases; gates maps each phase (gip first)
    to its own waveform on the grid of on_grid. |gamma_1| does not depend on where in the period
    a phase starts, so the phases need no alignment.
    """
    if "gip" not in gates or len(gates) != 4:
        raise ModelError(f"phase balance needs the four gate waveforms, got {', '.join(sorted(gates)) or 'none'}")
    first = {name: abs(fourier(conductance_along(gate, drain, gate_axis, drain_axis, table))(1))
             for name, gate in gates.items()}
    if not first["gip"] > 0:
        raise ModelError("GIP's switch has no first-harmonic conductance")
    worst = 0.0
    for name, value in first.items():
        if not value > 0:
            raise ModelError(f"the switch of {name} has no first-harmonic conductance")
        worst = max(worst, abs(20 * math.log10(value / first["gip"])))
    return worst


def transparent_gain(z_bb, g, y):
    """Leading-order gain of the transparent quads: G = 0.45 Z_BB g / (1 + 0.2 Z_BB Y).

    0.45 is sqrt(2)/pi and 0.2 is 2/pi^2, from the first harmonic of 25% switching.
    """
    return math.sqrt(2) / math.pi * z_bb * g / (1 + 2 / math.pi ** 2 * z_bb * y)
