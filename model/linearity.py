"""IIP3 of the receiver from the CS stage's polynomial, the CG distortion being cancelled by the balance.

The CS drain current is i = gm v + gm2 v^2 + gm3 v^3 in its gate voltage v = k V, V at the pad.
Third-order products come from gm3 directly, and from gm2 mixing V with the second-order
voltage that the CG's own input current leaves at the pad at 2f (p2 V^2 / Y_pad). The
difference tone does not reach the CS gates through their coupling capacitors. The drain
voltage swing at XCS is not in the DC sweep, so its distortion is not in the figure.
"""

import math


def second_order_pad(p2, y_pad_2f):
    """epsilon = p2 / Y_pad(2f): pad volts at 2f per V^2, from the CG input current's square term."""
    return p2 / y_pad_2f


def im3_current(gm2, gm3, k, epsilon):
    """Current at 2 f1 - f2 per V^3 of two equal tones at the pad: (3/4) gm3 k^3 + gm2 k^2 epsilon / 2."""
    return 0.75 * gm3 * k ** 3 + gm2 * k ** 2 * epsilon / 2


def iip3_pad_volts(fundamental, im3):
    """Tone amplitude at the pad where the IM3 output equals the fundamental: A^2 = |fund| / |im3|."""
    return math.sqrt(abs(fundamental) / abs(im3))


def available_dbm(pad_volts, match, r_s=50.0):
    """Available power of each tone for a pad amplitude, with V_pad / V_avail = match."""
    v_avail = pad_volts / abs(match)
    return 10 * math.log10(v_avail ** 2 / (2 * r_s) / 1e-3)
