# Static S11: capacitance at RFIN

The static s11 bench drives the receiver with all four LO phases high and takes the worst S11 from 0.5 to
2.5 GHz behind the 0.3 pF pad. With both drawn blocks extracted it missed -8 dB at three corners on commit
c4c759f (-6.06 dB at ss_hot, -6.77 at ss_cold, -7.61 at tt, -8.06 at ff_hot), worst at 2.5 GHz at every corner.
With a real part of 20 mS, -8 dB at 2.5 GHz allows about 1.10 pF.

## Breakdown

`python3 benches/blocks/s11_breakdown.py CORNER [--gm schematic]` puts a 0 V source in series with every branch
that leaves RFIN in umara_gm and with every branch on a CS gate net behind its coupling capacitor, runs the s11
deck at 2.5 GHz with the production trims, and prints I/V(RFIN) per branch. A second AC run holds XCS at AC
ground, and the difference on the gate branches is the Miller term through the XCS impedance. Extracted
capacitors are summed per probe, so the drawn wiring of each net is one row. One run takes about 45 s of one
core, the trim search included. The quads are extracted in every column.

Capacitance at RFIN in fF at 2.5 GHz on c4c759f, Miller term in parentheses:

| Contributor | Extracted, ss_hot | Schematic, ss_hot | Schematic, tt | Extracted, tt | Extracted, ss_cold |
|---|---|---|---|---|---|
| Pad (fixture) | 300 | 300 | 300 | 300 | 300 |
| Wire estimate in umara_rx | 20 | 20 | 20 | 20 | 20 |
| M_CG source | 250 | 242 | 132 | 136 | 146 |
| Drawn wiring on RFIN | 56 | | | 98 | 98 |
| CS N main gate | 221 (86) | 212 (75) | 152 (10) | 150 (12) | 152 (13) |
| CS P main gate | 139 (53) | 176 (61) | 123 (8) | 93 (7) | 92 (8) |
| AUX slice gates, N and P | 183 (73) | 191 (72) | 132 (9) | 118 (10) | 122 (11) |
| Gate resistors and R_B | 15 | 14 | 14 | 14 | 15 |
| Drawn wiring on the main gate nets | 119 (6) | | | 114 (1) | 114 (1) |
| Drawn wiring on the slice gate nets | 139 (2) | | | 137 | 138 |
| Total | 1443 | 1157 | 875 | 1180 | 1198 |
| Real part, mS (1/50 ohm is 20 mS) | 19.9 | 20.1 | 21.0 | 21.1 | 17.4 |
| Capacitance that -8 dB allows with this real part | 1103 | 1108 | 1131 | 1134 | 1016 |
| S11 (dB) | -6.06 | -7.59 | -9.80 | -7.61 | -6.77 |
| S11 with XCS at AC ground (dB) | -6.80 | -8.70 | -9.85 | -7.63 | -6.82 |
| V(XCS)/V(RFIN) | 1.81 | 1.84 | 0.25 | 0.24 | 0.26 |

The gate wiring includes the capacitors' Metal5 bottom plates. From the kit's Metal5 area and fringe
coefficients these are about 50 fF for the two main coupling capacitors and 37 fF for the six slice capacitors.
The rest of the gate wiring is the Metal2 tracks along the rows and out to the resistor row, and the Metal3
spines. M_CG's row holds its gate-source capacitance and junction (about 135 fF at tt). The extra 115 fF at
ss_hot and the RFIN wiring falling from 98 to 56 fF both come from XCG, which swings with RFIN at ss_hot
(the RFIN to XCG wiring reads -4 fF there against 38 fF at tt).

At ss_hot the NMOS switches see 1.08 V at the gate and a common mode near 0.6 V, so they are barely on at
105 C. XCS then swings 1.8 times RFIN in antiphase, and the gate-drain capacitance of the CS devices and slices
appears at RFIN as 220 fF of Miller term. At tt and ss_cold XCS swings a quarter of RFIN and the Miller term is
about 30 fF. At ss_cold the miss is in the real part instead: M_CG gives 13.3 mS, so only 1.02 pF is allowed.
Even with XCS held at AC ground, ss_hot and ss_cold miss -8 dB (-6.80 and -6.82 dB).

## After the change

The kept change folds the AUX slices onto GN and GP with source switches, enlarges the coupling capacitors to
6 pF, sets the CS gate resistors to 2.6 kohm and widens the switch replica XMSW to 32 um. The same breakdown on
ea803f1 (the circuit of 95d0aad), with the slices counted in the main gate rows (fF, Miller term in parentheses):

| Contributor | Extracted, ss_hot | Extracted, tt | Extracted, ss_cold |
|---|---|---|---|
| Pad and wire estimate | 320 | 320 | 320 |
| M_CG source | 217 | 136 | 146 |
| Drawn wiring on RFIN | 41 | 80 | 79 |
| CS N gates, main and slices | 302 (102) | 222 (17) | 224 (18) |
| CS P gates, main and slices | 188 (64) | 135 (10) | 134 (11) |
| Gate resistors and R_B | 6 | 6 | 6 |
| Drawn wiring on GN and GP | 187 (5) | 182 (1) | 183 (1) |
| Total | 1260 | 1081 | 1092 |
| Real part, mS | 19.6 | 21.0 | 17.2 |
| Capacitance that -8 dB allows | 1093 | 1131 | 1011 |
| S11 (dB) | -6.90 | -8.22 | -7.36 |
| S11 with XCS at AC ground (dB) | -7.64 | -8.25 | -7.41 |

The gate side lost 71 to 76 fF of drawn wiring. At ss_hot the lower VCMREF took XCS from 1.81 to 1.35 times
RFIN and M_CG from 250 to 217 fF.

## Attempts

S11 from `signoff sim signoff/umara.toml s11 --corner ...`, nf at tt and cmfb at ss_hot with `--samples 0`,
conv with `signoff sim signoff/umara.toml conv --corner ...`. Screens are the breakdown deck at 2.5 GHz, where
s11 has its worst point. The as-built gain is 9.76, 12.07, 12.99 and 12.55 dB at ss_cold, tt, ss_hot and ff_hot.

| # | Change | S11 ss_hot / tt (dB) | S11 ss_cold / ff_hot (dB) | NF tt (dB) | CMFB margin ss_hot (mV) | Gain (dB), power tt (mW) | Commit | Kept |
|---|---|---|---|---|---|---|---|---|
| 0 | As built | -6.06 / -7.61 | -6.77 / -8.06 | 4.38 | 50.7 | as above, 16.93 | c4c759f | |
| 1 | Screen: CS-side switches 216 um (extracted quad, m 54) | -6.19 | | | | | c4c759f | no |
| 2 | Screen: CG-side switches 72 um | -6.20 | | | | | c4c759f | no |
| 3 | Screen: XRREP 26 kohm, VCMREF about 30 mV lower at tt | -6.41 | | | | | c4c759f | no, V_DS of M_CG in the noise run has 26 mV of margin at tt |
| 4 | AUX slices on GN and GP, switched at their sources, coupling capacitors kept at 3.9 pF | -6.63 / -8.36 | -7.45 / | 4.14 at AUX 7 | | | not committed | no, the trim ran to code 7 |
| 5 | As 4, coupling capacitors 6 pF, AUX design ratio 2.94 | -6.58 / -8.20 | -7.32 / -8.64 | 4.23 at AUX 5 | | ss_cold 9.85, tt 12.11, ss_hot 13.28; 16.86 | f92b153 | no, the CS gates moved 2.01 mV over the conv window at ss_hot |
| 6 | As 5, gate resistors 2.6 kohm, AUX design ratio 2.93 | -6.60 / -8.22 | -7.35 / -8.64 | 4.34 | 39.7 | ss_hot 13.63, gate movement 1.42 mV | 0c6290a with XMSW at 8 um | no, CMFB margin |
| 7 | Screen on 6: XRREP 30% rhigh (flatter temperature slope) | -6.63 | | | | | | no |
| 8 | Screen on 6: XRREP 27 kohm | -6.76 | | | | | | no, V_DS of M_CG at tt |
| 9 | Screen on 6: CS-side switches 192 um | -6.70 | | | | | | no, 0.1 dB |
| 10 | Screen on 6: CG-side switches 64 um | -6.67 | | | | | | no |
| 11 | As 6, switch replica XMSW 16 um | -6.80 / -8.22 | -7.35 / -8.66 | 4.34 | 79.8 | ss_cold 9.85, tt 12.08, ss_hot 13.33, ff_hot 12.27; 16.85 | 0c6290a | replaced by 13 |
| 12 | As 11, denser CS P half (P fingers 1.0 um, XMDP 4 um), extracted netlist patched | -7.10 / -8.47 | | 4.24 at AUX 6 | -28.5 | | not committed | no, CMFB margin |
| 13 | As 11, XMSW 32 um | -6.90 / -8.22 | -7.36 / -8.67 | 4.34 | 99.6 | ss_cold 9.87, tt 12.08, ss_hot 13.16, ff_hot 12.26; 16.85 | 95d0aad | yes |

Attempt 4 showed why each slice had its own coupling capacitor. In the trim state (GIP high, 100 MHz) XCS swings
about ten times the gate, so the gate-drain capacitance of all 20 units, slices off or on, loads the one gate
net through the Miller effect. On a 3.9 pF capacitor sized for 13 units the CS lost 6% at code 0 (IFIN over
IFIP 2.39 against 2.54) and the trim ran to code 7. At 6 pF, the old total of main and slice capacitors, the
ratio at code 0 is back (2.54) and the range is 2.54 to 3.17 against 2.54 to 3.24. The source switches cost
little of it: with them 1.5 times (N) and 2.4 times (P) wider, the schematic gave the same ratios.
The bottom plates of the two larger capacitors (about 74 fF) replace those of the eight old ones (87 fF), so
the saving is in the slice gate tracks, spines and resistors. The schematic alone gains nothing (-7.57 against
-7.59 dB at ss_hot, -9.81 against -9.80 dB at tt, breakdown deck).

The 16 ns gate settling of the CS devices with 4 kohm and 3.9 pF is kept with 2.6 kohm and 6 pF. The six
15 kohm slice gate resistors are gone, so the gate resistors as a whole add less noise than before, and the tt
noise figure fell from 4.38 to 4.34 dB at the same AUX code.

The switch replica XMSW drops 29 mV at ss_hot at 8 um. At 32 um VCMREF sits 21 mV lower there and 7 mV lower
at tt (V_DS of M_CG with all phases high 243.2 against 264.5 mV and 178.7 against 185.5 mV). A flatter temperature
slope of VCMREF cannot go as far: ss_hot and ff_hot are both at 105 C, and the noise run's V_DS of M_CG left
25 mV at ff_hot against 86 mV at ss_hot, where the replica's drop is largest. With rhigh for 30% of XRREP the
screen gained 0.03 dB.

Attempt 12 needs the CS P bias diode XMDP narrowed with the P fingers to keep the P current, and the N to P
balance then moves by about 50 uA at ss_hot, which rails the CMFB PMOS.

## Rows on the kept change

`signoff run signoff/umara.toml --only spec` on 95d0aad:

| Row | Before (CI run of b40b0a3) | After |
|---|---|---|
| S11, ss_hot / ss_cold / tt / ff_hot (dB) | -6.06 / -6.77 / -7.61 / -8.06 | -6.90 / -7.36 / -8.22 / -8.67 |
| Conversion gain, ss_cold / tt / ss_hot / ff_hot (dB) | 9.76 / 12.07 / 12.99 / 12.55 | 9.87 / 12.08 / 13.16 / 12.26 |
| Power at tt (mW) | 16.93 | 16.85 |
| Noise figure tt / ss_hot (dB) | 4.38 / 5.78 | 4.34 / 5.72 |
| Noise figure, worst of 8 tt samples (dB) | 4.757 | 4.755 |
| CMFB margin at ss_hot, nominal / worst of 8 samples (mV) | 50.7 / -32.7 | 99.6 / 81.0 |
| V_DS of M_CG, all phases high / GIP high (mV, worst corner) | 166.3 / 145.7 | 161.8 / 141.7 |
| S11 with the LO running, worst (dB) | -5.41 | -5.80 |
| AUX step error (%) | 1.06 | 1.02 |
| Model gain against the transistors (dB) | 0.70 | 0.99 |
| CS gate movement over the conv window (mV) | 1.31 | 1.27 |
| Power-down current at ff_hot (uA) | 9.38 | 9.43 |

Every row that was met stays met. The ff_hot gain falls by 0.29 dB, because the production trim there now picks
AUX code 2 where it picked 3. The CMFB mismatch row, pending before, is now met.

## The model at ss_hot

The model_agreement row compares the model's gain with a short receiver transient at a 50 MHz IF. Before the
change it read 7.27 dB for the model against 7.61 dB for the transistors at ss_hot (0.34 dB). With the slices
folded the transistors give 8.41 dB there and the model 7.37 dB (1.04 dB, XMSW at 8 um), 8.36 against 7.33 dB at
12 um, 8.33 against 7.32 dB at 16 um and 8.30 against 7.31 dB at 32 um (0.99 dB), each `signoff sim
signoff/umara.toml model --corner ss_hot`. The model follows the IF common mode (606 against 606 mV at 16 um)
and the switch offsets at XCG and XCS to within 7 mV, and its S11 with the LO running to 0.1 dB, but not the
0.7 dB of gain that the transistors gained at ss_hot. The cause was not found. The row holds at ss_hot by
less than 0.01 dB.

## What would reach -8 dB

The kept change leaves 167 fF over what -8 dB allows at ss_hot and 81 fF at ss_cold, where M_CG's 13.3 mS also
lowers the allowance. The screens that remain add up to about 0.4 dB at ss_hot (denser P half 0.3 dB, wider
switches 0.1 dB each side), and each has a cost recorded above, so no combination of the four levers reaches
-8 dB at ss_hot or ss_cold.
A series inductance between the pad and RFIN would. With the ss_hot figures above (19.6 mS and 0.96 pF behind
the 0.3 pF pad), an ideal 0.8 nH gives -9.5 dB and 1.0 nH -10.2 dB worst over 0.5 to 2.5 GHz, where the same hand calculation gives -7.0 dB without it.
An on-chip spiral of that size with a Q of 10 at 2.4 GHz has about 1.5 ohm in series, about 0.13 dB of noise
figure at tt, which the mismatch row cannot spare.
