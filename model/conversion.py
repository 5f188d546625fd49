"""Conversion gain of the transparent quads, solved over the LO harmonics.

Each RF node (XCG, XCS) reaches the four IF nodes through switches whose conductance
g(t) repeats every LO period, one phase a quarter period after the other. The IF
voltages come back to the RF nodes at m f_LO + f_IF for every m = 1 mod 4, where the
transconductor's port admittances, the switches' capacitance and the wires take
current, and the CS gate-drain and CG drain-source admittances return some of it to
the pad. The IF nodes carry the switch currents at every q f_LO + f_IF against C_L.
We write KCL at the pad, XCG, XCS and the IF nodes for every harmonic up to ORDER.

Phasors: IF node k carries V_B,q exp(j (1 - q) k pi / 2) at q f_LO + f_IF, and switch k
has g_k(t) = g(t - k T / 4) = sum of gamma_n exp(-j n k pi / 2) exp(j n omega_LO t).
XCS reaches IF node k two phases after XCG does, hence the signs (-1)^(q - m).
"""

import math
from dataclasses import dataclass
from typing import Callable

import numpy as np

from .switching import ModelError

ORDER = 15
PORTS = ("pad", "xcg", "xcs")


@dataclass
class Network:
    """The receiver around the quads, each part as a function of frequency (Hz, negative for conjugates).

    y_gm(f): umara_gm's 3 x 3 port admittance over (RFIN, XCG, XCS), current into port i per volt at j.
    y_shunt[port](f): what else loads the node (source and pad at RFIN, wire at XCG and XCS).
    gamma_cg(n), gamma_cs(n): Fourier coefficients of one switch's conductance, CG and CS side.
    c_cg(n), c_cs(n): the same for one switch's capacitance at its RF node.
    z_if(f): one IF node's impedance.
    """
    y_gm: Callable
    y_shunt: dict
    gamma_cg: Callable
    gamma_cs: Callable
    c_cg: Callable
    c_cs: Callable
    z_if: Callable
    f_lo: float
    f_if: float


def harmonics(order=ORDER):
    """LO harmonics m = 1 mod 4 with |m| <= order, where the RF nodes carry the signal."""
    return [m for m in range(-order, order + 1) if m % 4 == 1]


def scaled_admittance(y0, f0):
    """Y(f) = G + j (f / f0) B from Y(f0) = G + j B: conductances and capacitances."""
    y0 = np.asarray(y0, dtype=complex)
    return lambda f: y0.real + 1j * (f / f0) * y0.imag


def capacitor(capacitance):
    return lambda f: 2j * math.pi * f * capacitance


def solve(network, injections, order=None):
    """Node voltages for unit currents injected at the fundamental f_LO + f_IF.

    injections: name -> {node: current}, node one of pad, xcg, xcs, if (into the IF nodes in
    the pattern of V_B). Returns name -> {"v_b": V_B,0, "pad", "xcg", "xcs": fundamental voltages}.
    """
    order = ORDER if order is None else order
    ms = harmonics(order)
    qs = list(range(-order, order + 1))
    index = {}
    for port in PORTS:
        for m in ms:
            index[(port, m)] = len(index)
    for q in qs:
        index[("if", q)] = len(index)
    a = np.zeros((len(index), len(index)), dtype=complex)
    gammas = {"xcg": network.gamma_cg, "xcs": network.gamma_cs}
    capacitances = {"xcg": network.c_cg, "xcs": network.c_cs}

    def sign(port, n):
        return 1 if port == "xcg" or n % 2 == 0 else -1

    # pad and RF nodes: currents leaving into umara_gm, the shunt and the switches
    for m in ms:
        f = m * network.f_lo + network.f_if
        y_gm = network.y_gm(f)
        for i, port in enumerate(PORTS):
            row = index[(port, m)]
            for j, other in enumerate(PORTS):
                a[row, index[(other, m)]] += y_gm[i, j]
            a[row, row] += network.y_shunt[port](f)
    for port, gamma in gammas.items():
        for m in ms:
            row = index[(port, m)]
            omega = 2 * math.pi * (m * network.f_lo + network.f_if)
            for p in ms:
                # d/dt (C(t) v): the four switches' capacitance, m - p = 0 mod 4
                a[row, index[(port, p)]] += 4 * gamma(m - p) + 4j * omega * capacitances[port](m - p)
            for q in qs:
                a[row, index[("if", q)]] -= 4 * gamma(m - q) * sign(port, 1 - q)

    # IF nodes: V_B,q / Z_IF plus the current leaving into the switches
    for q in qs:
        row = index[("if", q)]
        a[row, row] += 1 / network.z_if(q * network.f_lo + network.f_if)
        for port, gamma in gammas.items():
            for p in qs:
                a[row, index[("if", p)]] += gamma(q - p) * sign(port, q - p)
            for m in ms:
                a[row, index[(port, m)]] -= gamma(q - m) * sign(port, q - m)

    names = list(injections)
    b = np.zeros((len(index), len(names)), dtype=complex)
    for column, name in enumerate(names):
        for node, current in injections[name].items():
            b[index[(node, 0 if node == "if" else 1)], column] += current
    x = np.linalg.solve(a, b)
    return {name: {"v_b": x[index[("if", 0)], column],
                   **{port: x[index[(port, 1)], column] for port in PORTS}}
            for column, name in enumerate(names)}


def solve_converged(network, injections, tolerance=0.005):
    """solve() at ORDER and at twice it; V_B of every injection must agree within `tolerance` (relative)."""
    coarse = solve(network, injections, ORDER)
    fine = solve(network, injections, 2 * ORDER + 1)
    for name in injections:
        a, b = coarse[name]["v_b"], fine[name]["v_b"]
        if abs(a - b) > tolerance * max(abs(b), 1e-30):
            raise ModelError(f"quads not converged over {ORDER} LO harmonics for {name}: V_B {abs(a):.4g} against {abs(b):.4g}")
    return fine


def conversion_gain(v_b_per_emf):
    """G = 2 |V_B| / V_avail: the I pair swings 2 V_B, and V_avail is half the source EMF."""
    return abs(2 * v_b_per_emf) / 0.5


def db(ratio):
    return 20 * math.log10(ratio)
