"""Noise factor by contributor, static (GIP high) and, as an estimate, with the LO running.

Every contributor is a noise current at one node. Its share of the noise factor is
F_x = S_x |T_x|^2 / (4 k T0 Re(Y_s) |T_in|^2), where T_x takes it to the output and
T_in takes a current at the pad there. The output is the differential current
I_G - I_S into the held XCG and XCS (static), or V_B (LO running).
"""

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
T0 = 290.0


@dataclass
class Sources:
    """Noise current densities in A^2/Hz at the circuit temperature."""
    s_cg: float        # CG channel, drain to source
    s_cs: float        # CS channels, at XCS
    s_bleed: float     # bleed and the rest at XCG
    s_cs_gate: float   # CS gate resistors and bias, at XCS
    s_rb: float        # R_B, at the pad
    s_if: float        # R_L, the sense resistors and the next stage, per IF node
    e_cg: float        # switch on-resistance, CG side, V^2/Hz
    e_cs: float        # switch on-resistance, CS side, V^2/Hz


def thermal_current(conductance, kelvin):
    return 4 * BOLTZMANN * kelvin * conductance


def thermal_voltage(resistance, kelvin):
    return 4 * BOLTZMANN * kelvin * resistance


def source_density(y_s):
    """The source's own noise current, 4 k T0 Re(Y_s)."""
    return thermal_current(y_s.real, T0)


def share(s_x, t_x, y_s, t_in):
    """F_x = S_x |T_x|^2 / (4 k T0 Re(Y_s) |T_in|^2)."""
    return s_x * abs(t_x) ** 2 / (source_density(y_s) * abs(t_in) ** 2)


def pad_transfer(output_per_pad_volt, y_s, y_in):
    """T_in: a current into the pad node sets V = i / (Y_s + Y_in)."""
    return output_per_pad_volt / (y_s + y_in)


def static_contributors(sources, g_cg, g_cs, y_s, y_in, y_xcg, y_xcs):
    """F - 1 by contributor with the quads static and the IF nodes shorted at the RF.

    The output is I_G - I_S with I_G = -g_CG V and I_S = g_CS V, so T_in = -(g_CG + g_CS) / (Y_s + Y_in).
    """
    t_in = pad_transfer(-(g_cg + g_cs), y_s, y_in)
    return {
        "cs": share(sources.s_cs + sources.s_cs_gate, 1, y_s, t_in),
        "rb": share(sources.s_rb, t_in, y_s, t_in),
        "if_load": share(2 * sources.s_if, 1, y_s, t_in),
        "bleed": share(sources.s_bleed, 1, y_s, t_in),
        "cg_residue": share(sources.s_cg, cg_residue(t_in), y_s, t_in),
        "switches": share(sources.e_cg * abs(y_xcg) ** 2 + sources.e_cs * abs(y_xcs) ** 2, 1, y_s, t_in),
    }


def cg_residue(t_in):
    """CG channel noise enters at XCG and at the pad: T = 1 + T_in, zero at the cancellation point."""
    return 1 + t_in


def cancellation_g_cs(g_cg, y_s, y_in):
    """g_CS at which the CG channel noise cancels: g_CS = Y_s + Y_in - g_CG (its real part)."""
    return (y_s + y_in - g_cg).real


def running_contributors(sources, transfer, y_s, y_xcg, y_xcs):
    """F - 1 by contributor with the LO running, as an estimate.

    transfer: V_B per unit current into the pad, at XCG, at XCS, through the CG channel
    (out of XCG into the pad) and into the IF nodes (the IF node impedance with the quads on).
    This is a double-sideband figure: the source and every RF contributor count in both
    sidebands, while the two IF nodes of the pair add 2 S_IF |Z_out|^2 once against the
    source's 2 x 4 |T_in|^2, hence T = Z_out / 2. The switches' on-resistance noise is taken as
    e Y_x at its node, and the noise they fold down from the LO harmonics is left out.
    """
    t_in = transfer["pad"]
    return {
        "cs": share(sources.s_cs + sources.s_cs_gate, transfer["xcs"], y_s, t_in),
        "rb": share(sources.s_rb, t_in, y_s, t_in),
        "if_load": share(sources.s_if, transfer["if"] / 2, y_s, t_in),
        "bleed": share(sources.s_bleed, transfer["xcg"], y_s, t_in),
        "cg_residue": share(sources.s_cg, transfer["cg"], y_s, t_in),
        "switches": share(sources.e_cg * abs(y_xcg) ** 2, transfer["xcg"], y_s, t_in)
        + share(sources.e_cs * abs(y_xcs) ** 2, transfer["xcs"], y_s, t_in),
    }


def noise_figure_db(contributors):
    """NF = 10 log10(1 + sum of the shares)."""
    return 10 * math.log10(1 + sum(contributors.values()))
