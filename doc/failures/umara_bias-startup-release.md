# Start-up kick never let go at ss -40 C

The start-up node X is emptied by an NMOS whose gate is VN. We had made that NMOS minimum length to cut its
power-down leakage, but a minimum-length sg13_lv_nmos has a threshold near 0.55 V at ss and -40 C while VN sits at
0.37 V there. X stayed high, the kick kept pulling VP, and ITEST settled 10% high and still drifting after 6 us,
so the startup bench failed at ss_cold only.
We went back to a 1 um long device (low threshold from the reverse short-channel effect), which costs 20 nA of
leakage at ff_hot and releases the kick within 0.2 us at every corner.
