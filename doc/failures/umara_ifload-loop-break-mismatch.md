# CMFB loop break failed in mismatch samples

The cmfb bench opens the loop by setting m of the link resistor to 1e-9. The kit scales a resistor's mismatch with
1/sqrt(m), so in about half of the samples the link drew a negative effective length and ngspice stopped. The bench
now switches the link's own mismatch off (sw_mman = 0) before it scales m; the link is only the break element.
