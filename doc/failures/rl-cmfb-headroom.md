# R_L of 1.6 kohm rails the CMFB PMOS at ss_hot

Doubling R_L bought 1 dB of conversion gain at tt, but at ss_hot the CS stage pulls about 0.8 mA out of the IF nodes once the
CMFB holds the common mode, so each R_L drops 0.34 V and VL rose to 61 mV below VDD after trim. The feedback PMOS went into
triode, the loop gain fell to 0.3 and the noise figure of three mismatch samples went above 5 dB.
Fix: R_L back to 800 ohm, where VDD - VL is 202 mV at ss_hot with the fused codes and the loop keeps 47 dB.
