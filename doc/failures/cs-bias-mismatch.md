# CS bias diodes too small for the 130x mirrors

Each CS gate takes its bias from one 0.9 um (N) or 0.75 um (P) finger at 0.13 um, mirrored 130 times into M_CSN and M_CSP.
The threshold mismatch of one such finger is several percent of the CS current, so in the 8 mismatch samples of the nf bench
at tt the N and P currents differ by up to 0.25 mA. With GIP held high that difference lands on IFIN alone, the CMFB pulls
the common mode back and IFIP (with XCG) drops, so V_DS of M_CG falls to 96 mV and the noise figure reaches 8.2 dB in one
sample. The running mixer spreads the difference over all four IF nodes and does not see it in this form.
Open: a bias chain with larger, longer diodes and a local multiplier, or a servo that sets the P bias from the IF common
mode. The noise_figure_mismatch row stays on the pending list until then.
