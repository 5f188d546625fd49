# CMFB phase margin of 25 degrees with the LO inputs low

With CORE_EN high and every LO input held low, which is the state at every
wake-up until the LO starts, all eight switches are open. The IF common mode
then has only C_L (and the 1 pF of the next stage) behind R_L, instead of the
100 to 250 ohm of the transconductor outputs. Seen from the feedback PMOS gate
it integrates past the plant pole near 4 MHz and lags VL by the pole of R_L/4
with the IF capacitance, about 33 MHz, which sits at the crossover. The OTA,
flat at gm x XRZ beyond its zero and rolled off by XRZ with the gate
capacitance, has no phase left to give. Double injection at the feedback PMOS
gate (`signoff sim signoff/umara.toml cmfb`, commit da2fbc4, no samples) read
in degrees:

| LO inputs | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| all four high | 69.0 | 71.7 | 76.0 | 65.9 |
| GIP alone high | 55.6 | 51.4 | 54.3 | 57.9 |
| all four low | 24.9 | 23.6 | 29.9 | 25.1 |

The bench had passed because it ran with all four LO inputs high only, and
because its break read 35 to 60 degrees too much. It drove the gate from a
source and loaded the OTA with a copy of the feedback PMOS whose drain
followed VL. The copy's gate swung with the OTA output while its drain
followed the VL that the injected voltage set, so its Miller current was not
the real gate's (107 degrees at tt where double injection reads 69). The note
on the copy-loaded break (umara_ifload-loop-break-load.md) no longer holds. The
cmfb bench now injects a voltage and a current between the link and the gate
in all three LO states and reports the least margin.

## Attempts

The by-hand runs below use the cmfb deck of each corner with the production
codes of that corner and umara_ifload lines replaced (four corners, no
samples). The least margin is over the three LO states.

| Change | Least margin (deg) | Crossover, all high (MHz) | Outcome |
|---|---|---|---|
| XCC 4 pF | 26.0 | 9 to 12 | the zero alone does not reach |
| XRZ 1 kohm, XCC 16 pF | 49.4 | 3.0 to 4.2 | thin |
| XRZ 1.6 kohm, XCC 16 pF | 54.8 | 3.2 to 4.4 | OTA slews 16 pF from VDD in about 0.5 us; wake at ss_cold settled at 1.86 us, after READY at 1.70 us |
| XRZ 1.3 kohm, XCC 24 pF | 61.0 | 2.4 to 3.5 | slower still, 16,000 um2 of MIM |
| 1 pF from VCM to VL | 59.1 | 30 to 41 | after the LO starts the IF common mode sat 13 mV high in the model bench's window at ss_hot, and model_agreement read 1.038 dB there (CI run of 9aac2f6) |
| 1 pF from VL to the OTA output (Miller) | 93.3 | 7 to 9 | the AUX search fused other codes at tt, ss_cold and ff_hot (5, 5 and 4), moving every receiver figure |
| 0.6 pF from VCM to VL | 58.0 | 26 to 35 | kept |

With the zero alone the best margin over XRZ is close to
90 - 2 atan(sqrt(C_g/C_c)) less a few degrees, with C_g about 1.2 pF the gate's
effective capacitance, so every 5 degrees costs a large XCC, and XCC slows the
wake-up, because power-down parks the OTA output at VDD.

The capacitor from VCM to VL makes the loop sense the IF nodes at low
frequency and VL at high frequency. With all four LO inputs high the IF common
mode moves about a sixth as much as VL, so the two paths leave a pole and a
zero a few MHz apart, and a step of the common mode settles with a slow tail
whose size grows with the capacitor. After the LO starts from the all-high
operating point, the IF common mode at ss_hot averaged 615, 612, 599, 642 and
593 mV from 40 to 60 ns with 1, 1 (XCC 1 pF), 0.6, 2 pF and none, against
594 mV settled (the model bench's receiver transient, by hand).

## Fix

XCFV, a 0.6 pF MIM from VCM to VL (bottom plate on VL), makes the sense node
follow VL above about 9 MHz, where VL has a zero instead of the IF common
mode's pole. In the kept circuit (`signoff sim signoff/umara.toml nf cmfb trim
wake`, and model at ss_hot, on the working tree of this change) the least
margin over the three states is 58.0 to 64.5 degrees at the four corners and
58.6 degrees or more over the mismatch samples, with all four high 80.8 to 89.7
and GIP alone 75.2 to 79.2. DC is unchanged. After PD falls the IF common mode
is within 1% in 1.06 to 1.30 us with all four LO inputs high (the wake bench)
and in 0.70 to 0.85 us with all four held low (the wake deck with its LO
source at 0 V, by hand).

A faster common mode moves what the AUX search reads at 100 MHz, because it
reads single-ended amplitudes. At tt the ratio at code 4 fell from 2.960 to
2.938, and in the tt samples where M_CG is starved in the search's state it
moved by +4% (sample 2) and -9% (sample 3), so those samples fused other codes
(doc/failures/trim-state-headroom.md).
