# Conversion gain far below the plan

The plan expected about 23 dB from 0.45 x R_L x (g_CGout + g_CS). The receiver gives 13.9 dB at tt (10 MHz IF, conv bench)
and 12.4 dB in the 50 MHz conv_fast run, against the specification's 16 dB.

## Cause

With the LO running, the quads turn the IF voltages back into an RF voltage at XCG and XCS of (2/pi^2) x Z_BB times the
summed RF current, where Z_BB is the IF node impedance. So XCG swings 2.6 times and XCS 3.4 times the pad voltage, in
anti-phase, and every shunt element at those nodes takes current that never reaches the IF. We measured the RF current
at each device terminal at tt in conv_fast (per volt at the pad):

| Item | Value |
|---|---|
| Channel transconductance, CG and CS | 16.8 mS and 66 mS (the CS at 4.2 mA gives 66 mS, not the planned 40 mS) |
| Shunt at XCG | M_CG drain 127 fF and 1.0 mS, bleed drain 57 fF, four off switches 4 x 27 fF, wire 16 fF; about 310 fF |
| Shunt at XCS | CS drains 290 fF and 5.6 mS (r_ds 180 ohm at L 0.13 um), four switches 4 x 110 fF, mostly gate overlap, wire 20 fF; about 750 fF |
| Lost before the switches, in phase with the signal | CG drain 5.7 mS, bleed 2.2, CS output conductance 10.4, CS drain capacitance 12.6, wires 1.5 |
| Entering the switches | 51 mS (62 %) |
| Commutated into IF current | 27 mS, about half of what enters; the rest charges the off switches' overlap and junction capacitance |
| Pad voltage over the available voltage | 0.81 (S11 with the LO running -7.1 dB), so 1.8 dB |

In total 9.6 dB are lost in current division and 1.8 dB in the input match. The gain follows
0.45 Z_BB g / (1 + 0.2 Z_BB Y), with Y the shunt admittance at XCG and XCS, so it saturates near 2.2 g / Y as R_L grows.
The same saturation is why 10 MHz gives only 1.5 dB more than 50 MHz, not the 4 dB of the IF pole.
The CG path suffers most: XCG swings with the summed current, but carries only the CG share.
The LO drive is not a loss. The switch gates are above 0.9 V for only 19 % of the period, but ideal 25 % gate pulses gave
the same gain (12.34 dB against 12.37 dB).

The XCS swing also sets S11 with the LO running. The CS gate-drain overlap (about 130 fF) sees a gain of about -3.4 to XCS,
so it adds about 0.5 pF at RFIN that the static S11 bench (XCS held low by an on switch) does not see. More gain means a
larger XCS swing, so gain and S11 with the LO running trade against each other.

## Attempts

conv_fast is the 50 MHz IF run. The 10 MHz figures come from the conv bench cut to 140 ns, within 0.03 dB of the full
run. nf is at tt with the AUX design ratio set to the variant's own code 4 ratio, so that the trim picks code 4.

| # | Change | Gain, dB | S11 LO running, dB | nf, dB | Kept |
|---|---|---|---|---|---|
| 0 | Starting point (R_L 0.8 kohm, switches 48 and 192 um) | 12.37 (50 MHz), 13.90 (10 MHz) | -7.10 (50 MHz), -6.62 (10 MHz) | 4.14 | |
| 1 | CS-side switches 96 um | 12.71 (50 MHz) | -6.53 | | no, S11 worse |
| 2 | Ideal 25 % gate drive, to check the LO buffers | 12.34 (50 MHz) | -7.19 | | diagnosis only |
| 3 | R_L 1.2 kohm | 14.59 (10 MHz) | -6.61 | 4.12 | replaced by 4 |
| 4 | R_L 1.6 kohm | 14.91 (10 MHz) | -6.56 | 4.11 | yes |
| 5 | R_L 1.2 kohm and CS-side switches 144 um | 14.95 (10 MHz) | -6.31 | | no, S11 worse |
| 6 | R_L 1.6 kohm and C_L 3.3 pF | 15.01 (10 MHz) | -6.51 | | no, 0.1 dB only |
| 7 | R_L 1.6 kohm and 100 fF from RFIN to XCG, against the CS Miller capacitance with the LO running | | | | no, static S11 at ss_cold -7.9 dB (-8.4 without) |
| 8 | R_L 1.6 kohm and CG-side switches 72 um (folded-cascode CMFB) | 14.51 (10 MHz) | -6.66 | | no |
| 9 | R_L 1.6 kohm and CG-side switches 32 um (folded-cascode CMFB) | 15.21 (10 MHz) | -6.47 | 4.09 | not yet, static S11 at ss_hot -6.84 dB against -7.02 dB |

The attempts above ran with the first CMFB amplifier. With the folded-cascode CMFB now in umara_ifload, R_L 1.6 kohm
gives 14.91 dB and -6.56 dB at 10 MHz against 13.91 dB and -6.59 dB at 0.8 kohm (tt).
At ss_hot it gives 14.82 dB and -6.68 dB against 11.12 dB and -6.66 dB, a larger step than at tt that the full conv
run at ss_hot should confirm. In conv_fast at tt it gives 13.11 dB and -7.17 dB.
The static rows hold:

| Corner | nf, dB (0.8 / 1.6 kohm) | V_DS of M_CG with GIP high, mV | S11 static, dB | CMFB phase margin, degrees |
|---|---|---|---|---|
| tt | 4.14 / 4.11 | 161 | -9.68 | 88 |
| ss_cold | 3.98 / 4.10 | 173 | -8.46 | 78 |
| ss_hot | 5.52 / 5.41 | 202 | -7.02 (unchanged, already failing) | 97 |
| ff_hot | 4.83 / 4.80 | 155 | -9.70 | 83 |

The AUX ratio at code 4 moves with R_L (IFIN over IFIP depends on the IF node impedance beside the CS output resistance),
so the trim's design ratio is taken again from the tt run: 2.89 with R_L at 1.6 kohm. With the old ratio the trim picks
code 6 at tt.

## Switch length

At ss_cold the LO buffers hold a 0.13 um switch gate above V_S + V_th for only 26 ps of the 417 ps period
(`benches/blocks/lobuf.sp` with the quads as load), so the gain there was 4 dB below tt. At L 0.18 um the threshold
is about 40 mV lower, and with the CS side cut from 192 to 144 um the gate load per phase fell from 240 to 192 um.
The on-time at ss_cold rose to 40 ps, and in the signoff run before the quads were drawn the conv bench gave 14.4 dB
at tt, 13.0 at ss_cold, 15.9 at ss_hot and 14.8 at ff_hot, against 13.9, 9.8, 15.5 and 14.8 before. S11 with the LO
running lost 0.3 dB at tt (-6.27 dB) and at ff_hot (-5.67 dB), because XCS swings more against the smaller
switches. The trials that led there are candidates 5 to 8 in doc/failures/transconductor-isolation.md.

## What is left

Above 1.6 kohm R_L buys less than 0.3 dB per step. The next decibels need less shunt at XCS, which costs S11 with the
LO running (smaller switches) or the noise figure (a smaller or longer CS), or a better match with the LO running, which
costs the static S11 (neutralization). The second interface of the plan, current commutation through saturated
switches or a transimpedance IF stage, was tried on short runs and recorded in doc/failures/transconductor-isolation.md:
its best variant gave 9.1 dB at ss_cold where the passive quads give 13.0 dB in the same run.
