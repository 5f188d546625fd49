# CS bias diodes too small for the 130x mirrors

Each CS gate takes its bias from one 0.9 um (N) or 0.75 um (P) finger at 0.13 um, mirrored 130 times into M_CSN and M_CSP.
The threshold mismatch of one such finger is several percent of the CS current, so in the 8 mismatch samples of the nf bench
at tt the N and P currents differ by up to 0.25 mA. With GIP held high that difference lands on IFIN alone, the CMFB pulls
the common mode back and IFIP (with XCG) drops, so V_DS of M_CG falls to 96 mV and the noise figure reaches 8.2 dB in one
sample. The running mixer spreads the difference over all four IF nodes and does not see it in this form.

## Fix

Each CS gate now takes its bias from a diode of 8 fingers at 200 uA, at the main devices' density, so the mirror ratio
is about 21 rather than 170. The 25 uA lines feed long 1:8 mirrors at L 1 um (XMLNX and XMPXD for N, XMLPX and XMNXD for P),
which match far better than a short finger. Power at tt rose from 15.4 to 16.2 mW (conv at tt).

In the nf bench's 8 samples at tt the CS imbalance at code 4 is now -0.22 to +0.02 mA and the noise figure 3.99 to
4.54 dB (signoff run before the quads were drawn, XRREP 28 kohm). The one sample above 4.5 dB is not the imbalance: its M_CG
sits at 85 mV with GIP high, the AUX search reads a low CG path gain and fuses code 0. With VCMREF about 6 mV higher at tt
every sample met the row (worst 4.34 dB), but that took the CMFB PMOS out of saturation at ss_hot
(doc/failures/cmfb-saturation-margin.md). The row stays pending with that figure.

