# Isolating the transconductors from the quads

The passive quads carry almost no DC, so they are transparent. With the LO running, XCG and XCS see about
R_on + 0.2 Z_BB and swing several times the pad voltage, and every admittance at those nodes takes signal current
before the switches. We tried to take that admittance away from the transconductor drains. Neither way we tried
pays at 1.08 V, and the proposal that followed from them failed its review, so the interface is as it was.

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

## What is left

The quad switches go to L 0.18 um, which helps the slow corners without a new interface. The gain and S11 with the
LO running stay on the pending list. The next interface should keep the quad common mode where it is and give the
transconductor drains their own DC node (AC coupling into the quads, each drain node with a DC servo of its own), or
carry DC through the switches with the IF common mode and the static benches replanned. Either is an architecture
change and gets its own review.
