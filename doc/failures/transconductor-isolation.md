# Isolating the transconductors from the quads

The passive quads carry almost no DC, so they are transparent. With the LO running, XCG and XCS see about
R_on + 0.2 Z_BB and swing several times the pad voltage, and every admittance at those nodes takes signal current
before the switches. We tried to take that admittance away from the transconductor drains. Neither way we tried
pays at 1.08 V, and the proposal that followed from them failed its review. The plan then named a second interface
with two standard ways, current commutation (way A) and a transimpedance IF stage (way B). Way B has no room at
1.08 V and misses the power row on paper, and three variants of way A, run at all four corners, miss every bar by a
wide margin, so the interface is still as it was (below, under The second interface).

## Gain budget in Y and R_on

`benches/blocks/gm_port.sp` runs umara_gm alone with XCG and XCS held at V(RFIN) + 0.23 V and one switch of each
side of umara_quad with its gate at VDD. Figures at 2.41 GHz, first-build circuit (L 0.13 um switches):

| Corner | Y at XCG (mS) | Y at XCS (mS) | RFIN per volt at XCS | R_on, CG side / CS side (ohm) | R_on at L 0.18 um (ohm) |
|---|---|---|---|---|---|
| tt | 1.29 + j2.75 | 5.52 + j5.42 | 0.045 | 66 / 16 | 56 / 14 |
| ss_cold | 0.90 + j2.67 | 4.68 + j5.30 | 0.048 | 165 / 41 | 104 / 26 |
| ss_hot | 1.57 + j3.10 | 6.65 + j5.60 | 0.044 | 600 / 138 | 292 / 71 |
| ff_hot | 1.78 + j2.90 | 6.54 + j5.55 | 0.041 | 43 / 11 | 45 / 11 |

The switch adds about 0.44 pF (j6.6 mS) at XCS and 0.11 pF at XCG. At ss_hot the switches are barely on: the
common mode sits at 0.58 V against a 1.08 V gate, and the body effect raises their threshold.

## Candidates

Each candidate ran `benches/blocks/conv_fast.sp` (RF 2.45 GHz, LO 2.4 GHz, 50 MHz IF, 80 ns, window 40 to 80 ns)
through `tools/spice.py` at nominal trim codes, in a copy of the tree with only the change named.

| # | Change | Gain tt (dB) | S11 LO running tt (dB) | Gain ss_cold (dB) | S11 LO running ss_cold (dB) |
|---|---|---|---|---|---|
| 0 | First build | 12.41 | -7.09 | 9.19 | -7.69 |
| 1 | Cascodes on M_CSN and M_CSP (L 0.25 um, gates from replica units 0.2 V above the CS drains) | 10.43 | -7.44 | 8.00 | -7.08 |
| 2 | DC through the CG switches, bleed off | 12.95 | -7.08 | 9.67 | -7.55 |
| 3 | Ideal CS isolation, for diagnosis only: a 66 mS transconductance into XCS, CS drains on a fixed node | 11.03 | +2.55 | 15.27 | +1.98 |
| 4 | As 3, with L 0.18 um switches and 96 um on the CS side | 19.42 | +2.93 | 14.70 | +2.83 |
| 5 | L 0.18 um switches, widths unchanged | 12.33 | -7.15 | 9.34 | -7.69 |
| 6 | L 0.18 um, CS side 144 um | 12.68 | -6.92 | 10.54 | -7.48 |
| 7 | L 0.18 um, CS side 96 um | 12.90 | -6.61 | 11.09 | -7.19 |
| 8 | L 0.18 um, CS side 144 um, CG side 32 um | 12.93 | -6.84 | 11.03 | -7.38 |

What each taught us:
- Candidate 1 cut Y at XCS from 5.5 + j5.4 to about 1 + j3 mS and the Miller feedthrough to RFIN from 0.045 to
  0.003 V/V (gm_port), but the receiver lost gain. The CS drains moved from the common mode to 0.12 to 0.18 V, so
  the short-channel devices lost a quarter of their current against their diodes (M_CSN 2.3 mA instead of 3.2 mA at
  tt). With a cascoded diode the current came back, but the N and P halves then differ by 0.15 mA at tt and 1.25 mA
  at ss_hot, and with the cascodes' output resistance all of it flows into the quads. At ss_hot the P cascode gate
  needs 0.1 V, below what its bias branch can reach.
- Candidate 2 keeps the switches in triode. They would cascode M_CG only with the IF common mode near
  VDD - V_th (0.6 V at ss_cold), and with GIP held high all of I_CG would then flow in one R_L (DR1).
- Candidates 3 and 4 show that isolating the CS alone makes the input port active. XCG then swings about twelve
  times the pad voltage in phase with it, and M_CG's output conductance and drain capacitance return a current to
  RFIN that cancels its input conductance. M_CG must be isolated as well.
- Candidates 5 to 8 show that at ss_cold the LO drive limits the gain. `benches/blocks/lobuf.sp` loaded by the
  quads at ss_cold keeps a switch gate above V_S + V_th for only 26 ps of the 417 ps period (72 ps at tt), so a
  smaller gate load pays more than a lower R_on.

## The reviewed proposal

The plan that followed, cascodes on M_CG and on both CS halves with a slow servo that sets the CS P bias from the
DC voltage across the IF loads, went to a review that saw only the specification and the plan. It failed on four
serious findings (doc/design_review.rst, DR21 to DR24): the CG cascode raises the common mode and shuts the switches
at the slow corners, the stacks do not fit in 1.08 V at ss_hot once the I x R offsets scale by 1.35, the CMFB plant
becomes an integrator against the servo, and the servo's slew from power-down overruns the wake-up row. It was not
built.

## What is left after the first proposals

The quad switches went to L 0.18 um, which helps the slow corners without a new interface. The next interface should
either give the transconductor drains a low impedance at the signal or carry DC through the switches with the IF
common mode and the static benches replanned. The plan's second interface took both up.

## The second interface

A way is built only if its short runs give at least 17.5 dB of gain, S11 with the LO running of -9 dB or less and a
noise figure of 4.5 dB or less at tt, ss_cold, ss_hot and ff_hot, with at most 20 mW at tt. No way does, so nothing
was built and no review of a build was held. The gain, noise figure and S11 rows stay on the pending list with these
runs as their latest attempts.

### Runs

`make -j8 interface` on commit 00220eb ran `benches/blocks/interface.py` on the schematic blocks at nominal trims
(TRIM_BIAS 8, AUX 4), once per variant and corner, 16 runs in about 15 minutes on 8 cores. Each variant is a patch in
`benches/blocks/interface/`, applied to a copy of `spice/`. One run has four parts:

- the static state with GIP and GQP high (DR36): the operating point, the V_DS - V_DSsat of the on switches, M_CG,
  the CS halves and the CMFB PMOS as the kit's model gives them, .noise at 2.4 GHz on the I pair and on the sum of I
  and Q, and S11 and the RF swing at XCS from .ac at 2.41 GHz;
- the same at AUX codes 0 and 7 (DR41);
- the static state with GIP high alone, the nf bench's state;
- one transient with the LO running, RF 2.41 GHz at -40 dBm and a 10 MHz IF read over one IF period from 40 to
  140 ns, for the gain, S11 with the LO running, power and the running averages of XCG, XCS and the IF nodes.

These are short runs at a 10 MHz IF on the schematic with estimated wire loads and nominal trims, so their baseline
(the receiver as built, "base") gives 14.5 dB of gain at tt where the CI conv run with both drawn blocks extracted and
the production trims gives 12.1 dB; the drawn wiring takes about 2.3 dB of that (doc/failures/gm-layout-parasitics.md).

| Variant | Change |
|---|---|
| base | the receiver as built: passive quads, bleed of 35/36 of I_CG, R_L 800 ohm to VL, CMFB PMOS |
| way_a_pmos | way A as planned: no bleed, so I_CG flows through the CG switches; the CS P diode 12% wider, so the CS carries about I_CG of net DC into its switches and the CG and CS switch DC are equal (DR36); CG switches as wide as the CS side (144 um), because 48 um need 0.65 V of V_GS at ss_hot and leave M_CG 70 mV; no VL sink; R_L 110 ohm to VL through the CMFB PMOS, the largest that the stack allows at ff_hot; VCMREF from a switch replica |
| way_a_direct | as way_a_pmos, but R_L 280 ohm straight to VDD with no PMOS in series and no feedback (the first lever of DR35); the CMFB amplifier is left in place, driving nothing |
| way_a_rail | as way_a_direct with R_L 500 ohm, and the LO buffers on an ideal rail 84 to 250 mV below VDD (the second lever of DR35, for diagnosis only: the rail sits where M_CG keeps 30 mV in the static state) |

### Results

Gain and S11 from the LO-running transient, power from the same run (the ideal LO rail's power included), noise
figure from the static .noise. For way A the noise figure of the sum of I and Q with GIP and GQP high is the one to
read: on the I pair alone each pair carries half the current, and the two on switches of a side pass their noise
from one IF node to the other through XCG or XCS, which no running state does (base: 7.22 dB on the I pair,
4.19 dB on the sum and 4.07 dB with GIP high alone, at tt).

| Variant | Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| base | gain (dB) | 14.49 | 12.96 | 13.94 | 15.36 |
| base | S11 with the LO running (dB) | -6.23 | -7.04 | -6.33 | -5.31 |
| base | power (mW) | 16.5 | 10.2 | 14.4 | 26.9 |
| base | noise figure, GIP high (dB) | 4.07 | 3.57 | 5.07 | 4.80 |
| base | noise figure, GIP and GQP high, I plus Q (dB) | 4.19 | 3.63 | 5.26 | 4.95 |
| way_a_pmos | gain (dB) | 6.56 | 0.67 | 2.76 | 8.13 |
| way_a_pmos | S11 with the LO running (dB) | -7.21 | -7.95 | -6.92 | -7.28 |
| way_a_pmos | power (mW) | 16.3 | 10.0 | 13.1 | 25.7 |
| way_a_pmos | noise figure, GIP and GQP high, I plus Q (dB) | 5.35 | 5.37 | 6.27 | 5.87 |
| way_a_direct | gain (dB) | 14.16 | 9.12 | 10.69 | 15.54 |
| way_a_direct | S11 with the LO running (dB) | -7.17 | -7.81 | -6.88 | -7.14 |
| way_a_direct | power (mW) | 16.2 | 10.0 | 13.1 | 25.6 |
| way_a_direct | noise figure, GIP and GQP high, I plus Q (dB) | 4.57 | 4.31 | 5.36 | 5.20 |
| way_a_rail | gain (dB) | 15.38 | 6.62 | 11.96 | 18.85 |
| way_a_rail | S11 with the LO running (dB) | -7.10 | -8.35 | -6.77 | -6.65 |
| way_a_rail | power (mW) | 12.7 | 7.1 | 12.0 | 22.0 |
| way_a_rail | noise figure, GIP and GQP high, I plus Q (dB) | 4.52 | 6.12 | 5.11 | 4.96 |

The best figure of each row over the ways, at its worst corner: gain 12.96 dB (base, ss_cold; way A at best 9.12 dB),
S11 with the LO running -6.92 dB (way_a_pmos, ss_hot), noise figure 5.07 dB (base, ss_hot; way A at best 5.36 dB),
all against 17.5 dB, -9 dB and 4.5 dB.

### Why way A misses

The stack (DR35). With the switch gate at VDD, the on switch stays saturated while the IF node sits at least
V_DSsat + 30 mV above its source, so the IF node may drop below the gate by V_GS - V_DSsat - 30 mV, less the CMFB
PMOS's V_DSsat + 30 mV where it is in series. VDD cancels out, and the room falls with V_th at 105 C. From the static
runs, with the running average of the IF node current (half the two on switches' currents):

| Variant | Corner | V_GS of the CS switch (mV) | its V_DSsat (mV) | PMOS V_DSsat (mV) | room for I x R_L (mV) | I per IF node (mA) | largest R_L (ohm) |
|---|---|---|---|---|---|---|---|
| way_a_pmos | tt | 505 | 137 | 163 | 142 | 0.50 | 283 |
| way_a_pmos | ss_cold | 547 | 101 | 115 | 271 | 0.25 | 1097 |
| way_a_pmos | ss_hot | 493 | 155 | 188 | 90 | 0.48 | 188 |
| way_a_pmos | ff_hot | 467 | 180 | 240 | -25 | 0.94 | none |
| way_a_direct | tt | 498 | 135 | - | 328 | 0.51 | 645 |
| way_a_direct | ss_cold | 531 | 97 | - | 405 | 0.26 | 1569 |
| way_a_direct | ss_hot | 489 | 154 | - | 304 | 0.48 | 629 |
| way_a_direct | ff_hot | 474 | 183 | - | 247 | 0.93 | 266 |

The PMOS in series needs more than it leaves at ff_hot, where the currents run 1.9 times their tt value, so the plan's
way A has no R_L at all there (with 110 ohm the CMFB PMOS ran in triode at ff_hot, V_DS - V_DSsat of -153 mV).
Without the PMOS, ff_hot allows 266 ohm. The LO rail lever moves the binding corner: it buys 210 mV at ff_hot but only 84 mV at ss_hot,
where M_CG has no more to give. way_a_rail takes 500 ohm, which both corners allow (its static runs leave the CS switch
102 to 155 mV of margin at ff_hot).

The running point (DR36). With GIP and GQP high and the CG and CS switch DC equal, every IF node carries the running
average, as planned, to within 70 mV in way_a_pmos and way_a_direct (130 mV in way_a_rail, whose CS DC is off
balance, below). XCG and XCS do not. With 25% pulses there are moments in each LO period with
no switch fully on, so M_CG and the CS discharge XCG and XCS, and their running averages sit well below the static
values (static / running, mV):

| Variant | Corner | XCG | XCS | IFIP | IFIN | V_DS of M_CG | V_DSsat of M_CG, static |
|---|---|---|---|---|---|---|---|
| way_a_pmos | tt | 700 / 600 | 695 / 620 | 947 / 943 | 941 / 943 | 415 / 322 | 143 |
| way_a_pmos | ss_cold | 526 / 361 | 533 / 440 | 704 / 707 | 710 / 707 | 350 / 194 | 109 |
| way_a_pmos | ss_hot | 588 / 374 | 587 / 468 | 870 / 867 | 869 / 867 | 273 / 86 | 161 |
| way_a_pmos | ff_hot | 873 / 754 | 853 / 758 | 1148 / 1135 | 1122 / 1135 | 429 / 320 | 180 |
| way_a_direct | tt | 710 / 610 | 702 / 628 | 1064 / 1079 | 1046 / 1079 | 424 / 332 | 143 |
| way_a_direct | ss_cold | 544 / 386 | 549 / 454 | 996 / 1027 | 1004 / 1027 | 367 / 217 | 109 |
| way_a_direct | ss_hot | 593 / 384 | 591 / 471 | 930 / 987 | 925 / 988 | 278 / 94 | 161 |
| way_a_direct | ff_hot | 869 / 752 | 846 / 757 | 1107 / 1114 | 1048 / 1114 | 425 / 318 | 180 |
| way_a_rail | tt | 493 / 423 | 533 / 500 | 973 / 1054 | 1090 / 1054 | 221 / 158 | 148 |
| way_a_rail | ss_cold | 343 / 150 | 402 / 478 | 941 / 1026 | 1055 / 1026 | 176 / 22 | 112 |
| way_a_rail | ss_hot | 515 / 323 | 532 / 454 | 819 / 948 | 872 / 949 | 206 / 51 | 163 |
| way_a_rail | ff_hot | 684 / 600 | 703 / 642 | 957 / 1034 | 1023 / 1034 | 254 / 179 | 185 |

At ss_hot XCG falls by about 210 mV, more than M_CG's 112 to 117 mV of static margin, so M_CG runs in triode with the
LO running (86 and 94 mV of V_DS against 161 mV of V_DSsat), and at ss_cold, where the LO buffers' edges are slowest,
way_a_rail's XCG falls to 22 mV above RFIN. That, not R_L, takes the gain at the slow corners: way_a_direct has room
for 629 ohm at ss_hot and still gives 10.7 dB there. A static bench cannot show this sag, and the fix would be gate pulses that overlap, which the
25% LO of the specification rules out, or a DC path that holds XCG in the gaps, which is the bleed that way A
removes. way_a_rail also breaks the DR36 balance: its lower switch sources pull XCS down, and through the CS output
conductance the net CS DC falls from 1.08 mA in way_a_direct to 0.42 mA at tt (CG side 0.45 mA per switch, CS side
0.21 mA).

S11 with the LO running. Way A stops the IF swing at XCS, but the saturated switch presents only 1/(g_m + g_mb) there.
At 1 mA in 144 um, the gm/ID tables of `make gmid` at L 0.18 um give g_m of 12 to 17 mS over the corners, against
the CS's 66 mS. The .ac runs give an RF swing at XCS of 2.0 to 2.5 times
the pad in the static state for way_a_pmos and way_a_direct (3.5 for way_a_rail at tt) against 0.5 to 0.8 for base
at tt, ss_cold and ff_hot. The CS gate-drain capacitance sees that swing at the RF, so S11 with the LO running only
improves from -5.3 to -7.0 dB to -6.7 to -8.4 dB. The -9 dB bar needs no more than about 1.0 pF at RFIN with the LO
running, pad included (Input capacitance, in the plan), and the LO-running transients of way A give 1.2 to 1.5 pF
(base 1.3 to 1.9 pF), from the port current at 2.41 GHz. A g_m of the CS switch several times g_CS would take
several mA per switch, which the stack above cannot carry.

The AUX codes (DR41). Codes 0 and 7 ran on commit 32f9835 as `benches/blocks/interface.py VARIANT CORNER --aux 0`
and `--aux 7` for the three way A variants at the four corners, a static run and a transient each, 24 runs in 28
minutes on 8 cores; their static figures are the same, to the last digit printed, as those of `make interface` at
these codes. Code 4 is the `make interface` run.

| Variant | Corner | Code | CS switch, static (mA) | IFIN static / running (mV) | CS switch margin, static (mV) | V_DS of M_CG static / running (mV) | gain (dB) |
|---|---|---|---|---|---|---|---|
| way_a_pmos | tt | 0 | 0.42 | 947 / 943 | 108 | 415 / 322 | 5.12 |
| way_a_pmos | tt | 4 | 0.53 | 941 / 943 | 109 | 415 / 322 | 6.56 |
| way_a_pmos | tt | 7 | 0.60 | 937 / 943 | 110 | 415 / 322 | 7.46 |
| way_a_pmos | ss_cold | 0 | 0.18 | 713 / 707 | 73 | 350 / 194 | -0.00 |
| way_a_pmos | ss_cold | 4 | 0.22 | 710 / 707 | 76 | 350 / 194 | 0.67 |
| way_a_pmos | ss_cold | 7 | 0.25 | 708 / 706 | 77 | 350 / 194 | 1.30 |
| way_a_pmos | ss_hot | 0 | 0.39 | 875 / 867 | 125 | 273 / 86 | 2.06 |
| way_a_pmos | ss_hot | 4 | 0.48 | 869 / 867 | 127 | 273 / 86 | 2.76 |
| way_a_pmos | ss_hot | 7 | 0.55 | 865 / 867 | 128 | 273 / 86 | 3.43 |
| way_a_pmos | ff_hot | 0 | 0.85 | 1133 / 1135 | 91 | 428 / 320 | 6.68 |
| way_a_pmos | ff_hot | 4 | 1.07 | 1122 / 1135 | 90 | 429 / 320 | 8.13 |
| way_a_pmos | ff_hot | 7 | 1.22 | 1114 / 1136 | 88 | 429 / 320 | 9.02 |
| way_a_direct | tt | 0 | 0.43 | 1076 / 1088 | 230 | 424 / 333 | 12.74 |
| way_a_direct | tt | 4 | 0.54 | 1046 / 1079 | 209 | 424 / 332 | 14.16 |
| way_a_direct | tt | 7 | 0.62 | 1025 / 1072 | 194 | 424 / 331 | 15.06 |
| way_a_direct | ss_cold | 0 | 0.20 | 1019 / 1028 | 367 | 367 / 218 | 8.27 |
| way_a_direct | ss_cold | 4 | 0.24 | 1004 / 1027 | 359 | 367 / 217 | 9.12 |
| way_a_direct | ss_cold | 7 | 0.28 | 994 / 1026 | 352 | 367 / 217 | 9.81 |
| way_a_direct | ss_hot | 0 | 0.40 | 954 / 988 | 199 | 278 / 94 | 9.90 |
| way_a_direct | ss_hot | 4 | 0.49 | 925 / 988 | 181 | 278 / 94 | 10.69 |
| way_a_direct | ss_hot | 7 | 0.56 | 905 / 986 | 167 | 278 / 93 | 11.37 |
| way_a_direct | ff_hot | 0 | 0.85 | 1099 / 1132 | 59 | 425 / 320 | 14.13 |
| way_a_direct | ff_hot | 4 | 1.05 | 1048 / 1114 | 19 | 425 / 318 | 15.54 |
| way_a_direct | ff_hot | 7 | 1.19 | 1013 / 1102 | -9 | 425 / 317 | 16.39 |
| way_a_rail | tt | 0 | 0.17 | 1108 / 1057 | 445 | 221 / 158 | 14.33 |
| way_a_rail | tt | 4 | 0.21 | 1090 / 1054 | 434 | 221 / 158 | 15.38 |
| way_a_rail | tt | 7 | 0.23 | 1077 / 1052 | 426 | 221 / 158 | 16.06 |
| way_a_rail | ss_cold | 0 | 0.03 | 1058 / 1026 | 563 | 176 / 22 | 6.25 |
| way_a_rail | ss_cold | 4 | 0.04 | 1055 / 1026 | 564 | 176 / 22 | 6.62 |
| way_a_rail | ss_cold | 7 | 0.04 | 1053 / 1026 | 564 | 176 / 22 | 6.82 |
| way_a_rail | ss_hot | 0 | 0.30 | 908 / 946 | 216 | 206 / 51 | 11.86 |
| way_a_rail | ss_hot | 4 | 0.36 | 872 / 949 | 191 | 206 / 51 | 11.96 |
| way_a_rail | ss_hot | 7 | 0.41 | 848 / 948 | 173 | 206 / 51 | 12.45 |
| way_a_rail | ff_hot | 0 | 0.52 | 1075 / 1050 | 195 | 254 / 181 | 17.54 |
| way_a_rail | ff_hot | 4 | 0.64 | 1023 / 1034 | 155 | 254 / 179 | 18.85 |
| way_a_rail | ff_hot | 7 | 0.71 | 988 / 1023 | 127 | 254 / 178 | 19.65 |

The codes move the CS switch current by -0.11 to +0.08 mA at tt and -0.20 to +0.14 mA at ff_hot (way_a_direct). With
GIP and GQP high IFIN carries only the CS side, so the static state moves it by +30 to -21 mV at tt and +51 to -35 mV
at ff_hot, and at ff_hot code 7 takes the CS switch out of saturation (-9 mV, 19 mV at code 4). With the LO running
every IF node averages both sides, and IFIN moves by a third of that (16 and 30 mV from code 0 to 7). So the DR36
balance holds only at the design code, and away from it the static state shows more DC movement than the running
circuit has, which the stack must hold at the extreme codes as DR41 says. In way_a_pmos the CMFB holds the IF node
and the codes move the PMOS instead. M_CG's V_DS, static and running, does not move with the code in any variant,
and the gain rises by 2 to 3 dB from code 0 to 7 as g_CS grows.

### Noise at ss_hot (DR38)

F - 1 by contributor from ngspice's noise summary at ss_hot, each device's output noise power over the source's, on
the sum of I and Q with GIP and GQP high (base also with GIP high alone):

| Contributor | base, GIP high | base, I plus Q | way_a_pmos | way_a_direct | way_a_rail |
|---|---|---|---|---|---|
| CS N half and its slices | 0.61 | 0.65 | 0.58 | 0.59 | 0.55 |
| CS P half and its slices | 0.71 | 0.75 | 0.61 | 0.61 | 0.59 |
| CS gate resistors | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 |
| M_CG | 0.08 | 0.10 | 0.12 | 0.12 | 0.12 |
| R_B | 0.20 | 0.20 | 0.20 | 0.20 | 0.20 |
| bleed | 0.10 | 0.09 | 0 | 0 | 0 |
| switches | 0.32 | 0.25 | 0.24 | 0.24 | 0.28 |
| IF load (R_L, CMFB, sense) | 0.09 | 0.16 | 1.34 | 0.53 | 0.35 |
| other | 0.03 | 0.04 | 0.04 | 0.04 | 0.04 |
| total | 2.17 | 2.29 | 3.16 | 2.35 | 2.15 |

The row needs F - 1 of 1.82 at ss_hot. Way A drops the bleed and a little of the CS P half's noise, and pays it back
in R_L, which the stack holds at 110 to 500 ohm instead of 800 ohm. The CS halves, their gate resistors, R_B and
M_CG alone give 1.5 to 1.6, which leaves 0.2 to 0.3 for the switches, the IF load and the rest, where every variant
spends 0.6 to 1.6. The row needs the CS noise to fall (doc/failures/gm-noise-figure.md), and no IF interface reaches
it on its own. The totals are the sums of the device lines, which leave out the bench's own resistors, and fall
below the measured noise figures by up to 0.09 in F.

### Way B, dropped on paper

The OTA's inputs sit at V(XCG), which must hold M_CG at V_DSsat + 30 mV above RFIN. From the base static run with
GIP high, and from `benches/blocks/inverter_trip.sp` (self-biased inverters at three P to N ratios, run through
`tools/spice.py --cells` at each corner on commit e8e98c7, the deck as added in 00220eb) for the thresholds, taking
V_GS at V_th + 50 mV and 100 mV for a tail (thresholds of the P to N ratio 2 inverter at its trip point):

| Corner | V(XCG) needed (mV) | PMOS pair, highest input (mV) | NMOS pair, lowest input (mV) | switch V_GS at that input (mV) | inverter trip, ratio 2 (mV) | inverter current (mA) |
|---|---|---|---|---|---|---|
| tt | 445 | 606 | 627 | 573 | 609 | 0.24 |
| ss_cold | 308 | 380 | 696 | 384 | 539 | 0.022 |
| ss_hot | 502 | 468 | 644 | 436 | 544 | 0.097 |
| ff_hot | 639 | 844 | 539 | 781 | 674 | 0.79 |

A tailed PMOS pair misses at ss_hot. An NMOS pair leaves the switches 384 and 436 mV of V_GS at ss_cold and ss_hot,
below the 531 and 489 mV that the same switches need to carry half a milliampere in the way_a_direct runs, so as
passive switches they would barely conduct (DR37). Only the tail-less inverter fits, and its current is set by the
process and temperature alone: 36 times more at ff_hot than at ss_cold at the same size.

Its noise then sets the power (DR39). With R_F about 200 to 300 ohm for 17.5 dB and Z_s about 300 ohm, the OTA's
share of F - 1 is 8 gamma (T/T0) (1 + R_F/Z_s)^2 / (g_m G^2 R_s), with g_m the inverter's N plus P transconductance,
gamma about 1.3 and G the gain over the matched input voltage. At ss_hot a share of 0.15 needs g_m of 90 to 130 mS
per inverter. The ratio 2 inverter gives 23.7 mS per mA at ss_hot, so four inverters (I and Q, two sides each) draw
15 to 22 mA there and 2.5 times that at tt, 46 to 66 mW at 1.2 V, against the 20 mW row and the 16.5 mW the rest
already takes. Even a share of 0.5 costs 14 to 20 mW at tt. Way B was dropped at this step, so its loop stability
with only GIP high (DR42) was not run.

### What is left

No interface of the three kinds tried here, nor the passive quads as built, reaches the gain, the noise figure at
105 C and S11 with the LO running together. The gain rows need an RF node impedance well below 1/g_CS with the IF
impedance kept, which 1.08 V does not give with either the switches or an OTA. The noise row needs a quieter CS. S11
with the LO running needs less CS gate-drain capacitance at a moving node. These rows stay in `signoff/pending` with
these runs as recorded attempts.
