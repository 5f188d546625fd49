# CMFB feedback PMOS in triode at ss_hot

Read as V_DS minus V_DSsat, the CMFB margin at ss_hot was -76 mV for the feedback PMOS XMCMFB and -6 mV for the
OTA output cascode XMC2, while the old row read 395 mV from the rail. At ss_hot the CS N half runs about 0.5 mA
above the P half, so XMCMFB must carry the 1.5 mA VL sink plus that imbalance with VL at 0.88 V. In one ss_cold
mismatch sample the opposite held: the P half ran so far above the N half that the sink could not take it, the
OTA railed high and the loop opened.

## Cause

The CS halves are mirrored from diodes at V_DS = V_GS, while the main devices sit at the IF common mode. The common
mode scales with the constant-gm current times rppd, 0.32 V at ss_cold and 0.55 V at ss_hot at nominal codes, so
the N half is starved at ss_cold and the P half at ss_hot. The VL sink scales the same way, smallest at ss_cold
where it is needed most. VCMREF was also higher than M_CG needs at ss_hot (0.71 V against a V(RFIN) of 0.34 V).

## Attempts

cmfb bench with the production trims, `signoff sim ... cmfb --samples 0` unless a sample count is named.

| # | Change | ss_hot margin (mV) | Other corners and samples |
|---|---|---|---|
| 0 | As built: XMCMFB 216 um, sink 48 x IBCM, XRREP 32 kohm | -82 | ss_cold 264 |
| 1 | XMCMFB 432 um, sink 40 x | -28 | ss_cold 314 |
| 2 | As 1, XRREP 30 kohm | 32 | ss_cold 322 |
| 3 | XMCMFB 576 um, sink 40 x, XRREP 28 kohm | 87 | tt 285, ss_cold 340, ff_hot 172; one of 8 ss_cold samples opened the loop |
| 4 | As 3, XRREP 30 kohm, XMCMFB 720 um | 19 | noise_figure_mismatch met (worst 4.34 dB) |
| 5 | As 3, sink 48 x (kept) | 53 | 8 ss_cold samples 308 to 357; 8 ss_hot samples 39 to 150; ff at 1.32 V and -40 C 194 mV and 73 degrees |
| 6 | As 5, 0.5 or 1 kohm between the P bias diode's drain and gate | | N and P balanced at ss_hot, but the P half then leads by 0.5 mA at tt and ss_cold, more than the sink can take |
| 7 | As 5, with umara_gm extracted and its CS in 1.8 and 1.5 um fingers | 49.1 | CI run of e63acb2, stopped once this was seen: the row missed by 0.9 mV |
| 8 | As 7, XMCMFB 720 um (kept) | 50.7 | tt 286, ss_cold 337, ff_hot 169; phase margin 95.5 to 129.6 degrees |

## What is left

Attempt 8 holds the row by 0.7 mV at ss_hot. A wider PMOS buys little here, because VDD minus VL fell by 8 mV
as V_DSsat fell by 10 mV from 576 to 720 um. The lever with real margin is a lower VCMREF, which costs V_DS of M_CG
(145 mV at tt in the noise run against the 120 mV row).

Two of 8 mismatch samples at ss_hot hold 39 to 50 mV, still saturated, and the noise figure of one tt sample needs the
higher common mode of attempt 4. Both come from the N to P balance moving with the common mode.

We tried a replica of the CS halves (8 N and 8 P fingers) whose drain node a small OTA holds at the common mode
(XCS filtered) by setting the P gate bias. At the operating point with all four phases high it balanced N and P to
+0.009, +0.023, +0.071 and 0.000 mA at tt, ss_cold, ss_hot and ff_hot. Without a pull-up on its output it latched at
ss_cold with the P half on, and every operating point of the trim search needed source stepping. Its review
(doc/design_review.rst, DR28 to DR34) found no dominant pole behind the gate resistors, a positive outer loop
through XCS that the planned loop break would not open, and an input range that runs out at ss_hot. It was not
built. A second try should reference VCMREF, put 2 to 5 pF on its output and break the loop at its output.
