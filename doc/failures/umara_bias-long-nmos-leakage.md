# Long NMOS leaked 0.5 uA in power-down at ff_hot

With EN low the bias block drew 0.52 uA at ff, 1.32 V and 105 C. Most of it ran from the VP pull-up through the
cascode and the K-times NMOS, and from the gm block's PMOS diode through the IBCSP mirror. On this kit a long
sg13_lv_nmos has a lower threshold than a short one (0.13 V at L 2 um, 0.36 V at L 0.13 um at ff, 105 C), so
the long, wide mirror devices leak 15 nA per um of width at zero gate voltage.
We put a minimum-length NMOS switch, driven by EN, in series with each of those paths, and made the start-up
devices that see VDD in power-down minimum length as well. The block now draws 0.08 uA (0.11 uA with the load).
