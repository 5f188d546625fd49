# umara_gm: noise figure misses the 4.5 dB row

The static nf bench gave 4.41 dB at tt and 5.1 to 5.5 dB at ss_hot, ss_cold and ff_hot, against a budget of 3.7 dB at tt.
Cause: the kit's PMOS has a channel noise of gamma 1.3 to 2.2 against gm (tt table, L 0.13 to 0.5 um), both CS devices add induced gate noise,
and at L 0.13 um the gate overlap (about 0.4 fF/um per side) dominates the CS input capacitance. The overlap to XCS is multiplied by
g_CS times the XCS impedance, so S11 at ss_cold, not the current, limits the CS size. At 1.08 V the switches have little overdrive,
and at 105 C every excess term grows by 1.26.
Then: 4.03 dB at tt, 4.07 at ss_cold, 4.98 at ss_hot, 4.73 at ff_hot, S11 -8.22 dB at worst (ss_cold). ss_hot and ff_hot still failed.
Now, with the L 0.18 um switches, the 8-finger CS bias diodes, the lower VCMREF and the quads extracted (signoff run of d238db2):
4.12 dB at tt, 3.57 at ss_cold, 5.42 at ss_hot, 4.90 at ff_hot. At ss_hot the CS devices give about 1.5 of F - 1 and R_B 0.2.
With the schematic quads the same circuit gave 5.20 dB at ss_hot, where the AUX trim fused code 5 instead of 4.
With the bias block in place of the ideal bias lines: 4.09, 4.12, 5.00, 4.83 dB.

Attempts, nf_db at tt / worst corner, S11 at its worst corner:
1. First cut: 4.41 / 5.47 (ss_hot), -8.05 (ss_cold). F-1 at tt: CS 1.04, R_B 0.17, switches 0.16, CG 0.12, bleed 0.11, R_L 0.09.
   At ss_cold and ss_hot the switches reach 0.6 and R_L 0.3. V_DS of M_CG with GIP high was 104 mV at ff_hot (DR1 row).
2. Quad switches 50 to 160 um, all equal: 4.42 / 5.40 at best; ss_cold 5.71 to 4.69. Not kept.
3. CS-side switches 160 to 800 um, CG side 40 to 160 um: S11 at ss_hot -8.09 to -9.2 (less Miller at RFIN), ss_cold -0.6 dB.
   A small CG side is better. Kept, 48 um and 192 um.
4. CS in weaker inversion (N finger 2.5 um, or P finger 2 um): N gives -0.16 dB at ss_hot but S11 -7.6 at ss_cold; P is worse everywhere (5.66 at ss_hot). Not kept.
5. Denser CS at more current, 7 to 13 fingers of 25 uA per unit: -0.1 dB per finger until S11 binds. Kept 10 (4.25 mA), N gm/ID 9.4.
6. Denser P: at gm/ID 5 (0.45 to 0.6 um fingers, 13 fingers per unit) 3.9 / 4.7, S11 -8.2, but the IBCSP pin falls to 0.14 to 0.21 V at ss_hot.
   Kept gm/ID 5.9 (0.75 um): -0.16 dB at ss_hot; the pin is at 0.28 V there and the bias block's sink gives 2.2% less than IBCSN (0.9% before).
7. Bleed 35 units instead of 32: V_DS of M_CG with GIP high 148 mV at ff_hot, 124 mV with the bias block (1.6 times its 27 C current there); 36 units cost 0.07 dB at ss_hot. More degeneration drops the bleed out of saturation at ss_hot (35 to 86 mV); L 0.13 or 0.5 um is 0.04 to 0.2 dB worse. 1 pF on PB: -0.04 dB. Kept.
8. AUX slice gate resistors 4 to 15 kohm: -0.06 dB. Main C_C 4.7 pF: -0.02 dB at 19 ns; 2.6 pF with 6 kohm: +0.04 dB. Kept the slice resistors only.
9. M_CG at gm/ID 20, at L 0.18 or 0.25 um, or with wider fingers: V(RFIN) 40 mV lower but S11 0.2 to 0.5 dB worse, no NF gain. R_B 250 or 270 ohm: no gain. Not kept.
10. Replica mirrors at L 1 um and a PMOS feed at L 0.5 um: I_CG error at ss_cold -13% to -7%, no NF gain. Not kept.
11. Cascoded N and P CS: both leave saturation at tt, +0.8 dB. 50 to 200 fF from RFIN to XCG: XCG gain stays below 1, so S11 gets worse. Not kept.
12. IF common mode, the offset of VL above V(RFIN) + (I_CG - I_bleed) R_L / 4 from 0.13 to 0.31 V (0.23 V in the bench): ss_cold 3.82 dB at 0.13 V, 4.20 at 0.23, 4.87 at 0.31; ss_hot flat at 4.95 to 5.04 up to 0.23 V; ff_hot best at 0.27 V or more.

Open: the ss_hot and ff_hot rows need about 0.5 and 0.25 dB more. We see three ways: a level-shifted P bias so that M_CSP can run at gm/ID 5
with the IBCSP pin above 0.3 V (its NMOS turnaround sits at 0.2 V at ss_hot, so it needs matched V_DS or it moves up to 0.3 mA into the quads),
an IF common mode set per corner (attempt 12; with the present sizes an offset of 0.15 V at ss_cold and 0.19 V at ss_hot gives 3.76 and 4.90 dB),
or more S11 margin for a larger CS.
