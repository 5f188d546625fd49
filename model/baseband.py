"""IF node impedance Z_BB."""

import math

# the next stage in every receiver bench: 1 pF per pin and 20 kohm across each pair
R_NEXT = 10e3
C_NEXT = 1e-12


def z_bb(r_l, c_l, frequency, r_next=R_NEXT, c_next=C_NEXT):
    """Impedance of one IF node to the differential ground, R_L and C_L beside the next stage.

    At the LO harmonics C_L sets it; a negative frequency gives the conjugate.
    """
    omega = 2 * math.pi * frequency
    return 1 / (1 / r_l + 1 / r_next + 1j * omega * (c_l + c_next))
