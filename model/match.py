"""Input match: the pad voltage over the available voltage."""

import math

R_SOURCE = 50.0
C_BLOCK = 100e-12
C_PAD = 0.3e-12


def source_impedance(frequency, r_s=R_SOURCE, c_block=C_BLOCK):
    """The 50 ohm source behind the benches' DC block."""
    return r_s + 1 / (1j * 2 * math.pi * frequency * c_block)


def pad_over_available(v_pad_per_emf):
    """V_pad / V_avail, V_avail being half the source EMF."""
    return v_pad_per_emf / 0.5


def s11_db(v_pad_per_emf, frequency, r_s=R_SOURCE, c_block=C_BLOCK):
    """S11 ahead of the DC block, where the benches read it, from the pad voltage per volt of EMF."""
    z_s = source_impedance(frequency, r_s, c_block)
    current = (1 - v_pad_per_emf) / z_s
    voltage = 1 - r_s * current
    return 20 * math.log10(abs((voltage - r_s * current) / (voltage + r_s * current)))
