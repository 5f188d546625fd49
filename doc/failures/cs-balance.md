# CS N to P balance against the CMFB margin

The CS halves take their gate bias from diodes at V_DS = V_GS, while the main devices sit at the IF
common mode. Their difference, with the CG current the bleed leaves (I_cgu) and the 12.5 uA sense shift,
is drawn from VL through the four R_L, and XMCMFB carries it on top of the sink XMSINK. At ss_hot the N
half leads and VL rises toward VDD; at ss_cold the P half leads and the sink must take it.

## Table at ss_hot

`signoff sim signoff/umara.toml cmfb --corner tt,ss_cold,ss_hot --samples 8 -j 3`, circuit as at
c4c759f, bench printout of fb9c80b. The imbalance is the N half's drain current minus the P half's,
slices included. The margin is the row's figure, the least V_DS minus V_DSsat of XMC2, XML2 and XMCMFB.

| Sample | Imbalance (mA) | XMCMFB (mA) | Sink (mA) | Mean IF (mV) | VDD - VL (mV) | Margin (mV) | Set by |
|---|---|---|---|---|---|---|---|
| nominal | +0.740 | 2.673 | 1.764 | 629.6 | 247.7 | 50.7 | XMCMFB |
| 1 | +0.880 | 2.891 | 1.853 | 676.5 | 171.5 | -32.7 | XMCMFB |
| 2 | +0.367 | 2.244 | 1.716 | 594.9 | 367.2 | 167.7 | XMC2 |
| 3 | +0.466 | 2.318 | 1.682 | 585.3 | 352.7 | 159.9 | XMC2 |
| 4 | +0.950 | 2.853 | 1.740 | 607.6 | 224.0 | 23.5 | XMCMFB |
| 5 | +0.812 | 2.676 | 1.736 | 603.1 | 267.3 | 70.5 | XMCMFB |
| 6 | +0.650 | 2.591 | 1.777 | 657.2 | 241.0 | 45.6 | XMCMFB |
| 7 | +0.806 | 2.746 | 1.772 | 664.0 | 198.4 | -1.7 | XMCMFB |
| 8 | +1.025 | 2.995 | 1.790 | 621.0 | 189.8 | -14.4 | XMCMFB |

The same run at tt and ss_cold:

| Corner | Imbalance nominal (mA) | Imbalance over 8 samples (mA) | XMCMFB over 8 samples (mA) | Margin, least of 8 (mV) |
|---|---|---|---|---|
| tt | -0.307 | -0.721 to +0.076 | 0.51 to 1.46 | 255.4 (XML2) |
| ss_cold | -0.358 | -0.636 to -0.086 | 0.17 to 0.79 | 294.7 (XMC2) |
| ss_hot | +0.740 | +0.367 to +1.025 | 2.24 to 2.99 | -32.7 (XMCMFB) |

The bias diodes sit well above the main devices' drains. On the schematic (cmfb at each corner by hand,
`SIGNOFF_CORNER=... python3 benches/trimmed.py` on the cmfb deck with the gate nodes printed), the N diode
holds 635, 683 and 684 mV at tt, ss_cold and ss_hot against XCS at 456, 353 and 590 mV, and the P diode
723, 754 and 806 mV of V_SG against V_SD of the main P half of 744, 727 and 490 mV. So the N half runs
short at tt and ss_cold, and the P half runs short at ss_hot, where its diode sees 0.32 V more than the
main device.

## Budget

At ss_hot, with VL = mean IF + (R_L / 4) I_RL and I_FB = I_sink + I_RL, the margin of XMCMFB is

    margin = VDD - mean IF - (R_L / 4) I_RL - V_DSsat(I_FB),    I_RL = I_imb + 0.17 mA

with R_L / 4 = 223 ohm at ss_hot (201 at tt, 218 at ss_cold) and V_DSsat = 130 mV + 25.5 mV/mA x I_FB
for the 720 um PMOS, both fitted on the nine ss_hot runs above. At VDD 1.08 V and a 1.76 mA sink this is

    margin = 905 mV - mean IF - 248.5 ohm x I_RL

It reads the nominal ss_hot run to 1.2 mV. Over the samples, the imbalance is 2.7 mS times the IF common
mode's shift plus a residue of 0.23 mA sigma (0.25 at tt, 0.20 at ss_cold), and the IF common mode, which
follows VCMREF, spreads by 34.8 mV sigma. The margin's sigma is then
sqrt((1.67 x 34.8)^2 + (248.5 x 0.23)^2) = 81 mV against 79.5 mV measured.

Taking the least of 8 samples at 2 sigma, the row needs a nominal imbalance at ss_hot of at most 0.08 mA
with today's spread. At ss_cold the loop stays closed while XMCMFB keeps some current, and there
I_FB = 0.83 mA + I_imb (sink 0.815 mA, the rest of I_RL 0.01 mA), so with 0.1 mA kept at 2 sigma the
nominal imbalance must stay above -0.33 mA. That window is 0.41 mA wide, while the nominal imbalance moves by 1.10 mA from ss_cold to ss_hot. A change of any ratio or
size moves all corners together, so no sizing closes it; the circuit has to take the corner dependence
out.

## Attempts

Schematic netlists, nominal, fused trims: `SIGNOFF_CORNER=tt|ss_cold|ss_hot python3 benches/trimmed.py
benches/cmfb.sp` with the change below made to spice/umara_gm.spice on top of fb9c80b (not committed).

| # | Change | Imbalance tt / ss_cold / ss_hot (mA) | Margin ss_hot (mV) | Outcome |
|---|---|---|---|---|
| 0 | none (schematic) | -0.307 / -0.338 / +0.705 | 59.1 | |
| 1 | XMDN drain on DN, XMCN BN VDD DN (NMOS, 57.6 um, 32 fingers); XMDP drain on DP, XMCP BP VSS DP (PMOS, 96 um, 64 fingers) | -0.396 / -0.475 / +0.678 | 65.8 | DP sits at 574 mV at ss_hot, but DN falls to 499 mV there and the N half grows as much as the P half |
| 2 | as 1 without XMCN | -0.481 / loop open / +0.327 | 151.5 | at ss_cold the P cascode holds DP at 626 mV, the P half leads by 0.80 mA and the OTA rails |
| 3 | as 1, XMCN 230.4 um, 128 fingers | -0.456 / -0.582 / +0.561 | 94.6 | the wider N cascode still pulls DN to 563 mV at ss_hot |

The budget predicts attempts 1 to 3 at ss_hot to within 1.1 mV from their printed imbalance and IF common
mode.

A cascode on each diode should hold its drain at the IF common mode, 0.35 to 0.63 V. At ss_hot neither
type can (`python3 -m tools.spice benches/blocks/cascode_reach.sp --corner ss_hot --cells`, source held
at 0.59 V). With its gate at VDD an NMOS cascode carries 19 uA with 16 fingers and 78 uA with 64 fingers
of the 200 uA, so the N diode's drain is pulled below the main device's. With its gate at VSS a PMOS
cascode carries 80 uA with 16 fingers and 322 uA with 64, so only a wide one with its gate near VSS
reaches, and that device holds the P diode's drain at 626 mV at ss_cold (node printed in the runs of
attempts 1 and 2), 0.32 V above the P diode's gate, so the P half gains there as it does at ss_hot. The
cascodes move ss_cold and ss_hot the same way, and the spread between them stayed at 1.13 to 1.15 mA.

## Attempt 4: replica servo on both diodes (built)

The servo of the plan "P-bias servo for the CS balance" was built with the five fixes of its review, on
main as merged into this branch (2c36d70). A replica of 8 N and 8 P fingers on BN and BP drives RD. A
folded-cascode OTA at 5 uA compares RD and VCMREF, both shifted 0.25 V down inside umara_gm by matched
20 kohm resistors and sinks from NX, and holds RD at VCMREF through two pairs with 90 uA tails. The N
pair takes current from the N diode's feed, and the P pair reaches BP through a PMOS mirror, an NMOS
diode near 0.4 V and a 1:1 sink. The 5 pF dominant-pole capacitor goes from SRV to VMID, and SRV is
held on VMID in power-down. VCMREF is now a port of umara_gm and umara_ifload.

Several changes came out of the runs on the way. The tails first mirrored NX and had 8 to 42 mV of
saturation margin. They now mirror their own diode at a sixth of the NX density. A net called RS
collided with the CG replica's source and took 4.7 uA out of it. It was renamed RDS. 3 pF gave 59.4
degrees of servo margin at ff_hot, so the capacitor is 5 pF. With the P fold's PMOS mirror at 43.2 um,
XMQA kept only 27 mV of saturation margin in one ss_hot sample. It is now 86.4 um wide, and the pairs
sit at about a third of their tails at tt. The drawn servo makes extraction write M_CG with its drain
and source swapped, so the trim procedure now finds M_CG in either orientation (ae4c90a).

### Figures at ae4c90a

`signoff sim signoff/umara.toml BENCH --corner C [--samples 8] -j 1 --out build/runs/...`, after
`make layout`. The imbalance is the N half's drain current minus the P half's. Shares are the SRV-side
device's part of its tail. The servo margin is the least V_DS minus V_DSsat of both pairs, their tails
and the P fold's sink into BP.

| Corner | Imbalance, nominal (mA) | Imbalance over 8 samples (mA) | CMFB margin, nominal (mV) | CMFB margin, least of 8 (mV) | Shares over 8 samples (%) | Servo margin, least of 8 (mV) |
|---|---|---|---|---|---|---|
| tt | +0.015 | -0.305 to +0.220 | 308.3 | 286.3 (sample 1) | 19.0 to 36.4 | 92.3 |
| ss_cold | +0.013 | -0.193 to +0.155 | 308.4 | 286.6 (sample 6) | 19.0 to 40.0 | 62.6 |
| ss_hot | +0.007 | -0.192 to +0.127 | 174.4 | 111.9 (sample 6) | 48.3 to 70.3 | 60.5 |
| ff_hot | +0.016 | -0.456 to +0.326 | 173.9 | 146.7 (sample 1) | 21.6 to 38.8 | 108.3 |

In ss_hot sample 6 VCMREF, and with it the IF common mode, sits at 744 mV, and XMCMFB sets the
margin. The budget above reads it to 7 mV with I_RL = 0.19 mA. Sample 3 needs the least correction
at every corner and sets the low share. The sample draws changed with the netlist, so the samples
are not those of the baseline table.

The servo deck breaks the loop at the link XRSRV, with copies of XMQA and XMQC on SRV as the dummy
load. The loop gain is taken between SRG - VMID and SRV - VMID, because VMID carries the OTA's
current through its own resistance and the return at SRV alone counts that as loop gain.

| Corner | Phase margin (deg) | Crossing (MHz) | Gain at 1 kHz (dB) | Phase at 1 kHz (deg) | Shares N / P (%) | RD - VCMREF (mV) | Servo margin (mV) | OTA margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 71.9 | 3.91 | 59.6 | -13.5 | 27.5 / 31.0 | +0.92 | 101.0 | 185.2 |
| ss_cold | 72.9 | 3.16 | 61.2 | -20.4 | 32.5 / 31.2 | +0.17 | 70.6 | 198.0 |
| ss_hot | 79.0 | 2.33 | 51.6 | -9.2 | 59.0 / 58.2 | -0.77 | 79.2 | 57.2 |
| ff_hot | 70.1 | 4.79 | 57.9 | -9.1 | 27.0 / 34.2 | +1.84 | 123.4 | 81.4 |

The OTA margin is the least of its pair, its tail XMSTL and its output devices. At ss_hot its tail
sets it.

Wake-up, `wake` at every corner: READY at 1.699 us at every corner, 0.270 us after the last bias
settles at ss_cold. At READY the CS halves are within 0.112% of their final currents (N half at
ss_cold, 2.906 against 2.902 mA), and SRV - VMID is within 0.06 mV of its final value at every corner
(-13.17 against -13.22 mV at ss_cold).

| Bench | Corner | Figure | Before (README table) |
|---|---|---|---|
| conv | tt | gain 12.28 dB, power 18.00 mW, S11 with the LO running -5.83 dB | 12.07 dB, 16.93 mW, -6.26 dB |
| conv | ss_cold | gain 10.63 dB, power 11.82 mW, S11 with the LO running -6.18 dB | 9.76 dB |
| s11 | ss_hot | -6.115 dB, V_DS of M_CG 277.2 mV | -6.058 dB |
| trim | tt, ss_cold, ff_hot | TRIM_BIAS step at most 1.354%, AUX step at most 3.291% (ff_hot) | 1.354%, 1.057% |
| trim | tt | ratio_4 = 3.914, 0.6% from DESIGN_RATIO 3.89, which stays | |
| ipd | ff_hot | 13.39 uA, limit 10 | 9.38 uA |
| nf | tt, 8 samples | 4.359 dB nominal, 4.556 dB at worst (sample 6, the only one over 4.5), V_DS of M_CG in the trim state at least 169.0 mV | 4.38 dB, 4.618 dB, 82.4 mV |

### Power-down and the final circuit (9025987)

At ae4c90a the power-down current at ff_hot was 13.39 uA. An operating point of the ipd deck with
every device's current printed showed where the 4 uA went: the 90 uA tails, the pairs and the P
fold's mirrors are wide, and at ff_hot each leaks several nA per um with VDD across it. The tail
diode TB floated and mirrored its feed's leakage 7 times into the pairs, XMQNM drew 1.25 uA from BP
(held at VDD) and the pairs drew 1.1 uA from VDD through the tails. 9025987 clamps TB, puts the
pairs' VDD-side drains and the P fold on two PMOS headers that open in power-down, and adds a
series switch between XMQNM and BP. The same commit moves the feed-forward mirrors (XMPXS 235 uA,
XMNXS 165 uA) so the pairs sit near 39% of their tails at tt, for the low share of sample 3.

These runs were made on a copy of the tree with 9025987's circuit and layout and the decks of
efeeb15 (the merged netlist equal to the branch's), with the same commands.

| Corner | Imbalance, nominal (mA) | Imbalance over 8 samples (mA) | CMFB margin, nominal (mV) | CMFB margin, least of 8 (mV) | Shares over 8 samples (%) | Servo margin, least of 8 (mV) |
|---|---|---|---|---|---|---|
| tt | +0.015 | -0.535 to +0.193 | 308.4 | 273.0 (sample 5) | 21.2 to 48.9 | 89.7 |
| ss_cold | +0.013 | -0.358 to +0.117 | 308.4 | 281.3 (sample 8) | 23.6 to 47.8 | 58.4 |
| ss_hot | +0.008 | -0.279 to +0.114 | 174.4 | 114.0 (sample 7) | 52.6 to 74.2 | 57.7 |

In ss_hot sample 7 the IF common mode is 730 mV. The samples are again new draws.

| Corner | Phase margin (deg) | Crossing (MHz) | Gain at 1 kHz (dB) | Phase at 1 kHz (deg) | Shares N / P (%) | RD - VCMREF (mV) | Servo margin (mV) | OTA margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 72.7 | 3.86 | 59.7 | -14.0 | 33.4 / 36.7 | +0.89 | 101.4 | 193.6 |
| ss_cold | 73.3 | 3.18 | 61.5 | -20.9 | 40.2 / 38.3 | +0.14 | 72.1 | 198.0 |
| ss_hot | 80.8 | 2.02 | 50.5 | -9.3 | 65.3 / 63.4 | -0.85 | 66.9 | 57.2 |
| ff_hot | 71.5 | 4.64 | 58.0 | -9.5 | 32.0 / 39.2 | +1.79 | 121.7 | 90.3 |

Wake-up, with READY at 1.699 us after the release at every corner:

| Corner | N half at READY / final (mA) | P half at READY / final (mA) | Worse error at READY (%) | SRV - VMID at READY / final (mV) | READY after settling (us) |
|---|---|---|---|---|---|
| tt | 4.3303 / 4.3297 | 4.3140 / 4.3143 | 0.013 | -15.62 / -15.63 | 0.442 |
| ss_cold | 2.8961 / 2.8929 | 2.8786 / 2.8797 | 0.112 | -4.36 / -4.41 | 0.269 |
| ss_hot | 5.2105 / 5.2092 | 5.2017 / 5.2016 | 0.024 | 55.67 / 55.63 | 0.391 |
| ff_hot | 6.4184 / 6.4183 | 6.4018 / 6.4019 | 0.001 | -21.65 / -21.65 | 0.576 |

The power-down current at ff_hot is 9.51 uA (`ipd`), against 9.38 uA before the servo. The planted
fault servo_inputs_swapped (the OTA inputs exchanged), run by hand on a patched copy with
`make layout` and the servo deck at tt, rails the loop (both shares 0%, CS imbalance 1.27 mA), leaves
no crossing, and reads 88.95 degrees at 1 kHz, so servo_loop_sense is missed as it should be.
`signoff run signoff/umara_gm.toml` gives SIGNOFF PASS (DRC clean, LVS match, CG transconductance
13.10 mS at least, its fault caught), with an area of 82276 um2.

Minutes of one core per corner for the servo deck, the production trim search included, from
`tools/bench_minutes.py` on the run folders, on a machine shared with two other workers:

| Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ae4c90a | 1.3 | 0.7 | 1.5 | 1.5 |
| 9025987 | 2.1 | 1.2 | 1.9 | 1.7 |

Conv, nf, trim and s11 were not run again on 9025987. Its changes are off in normal operation
(headers and switch on, clamp off) except for the feed-forward mirrors, which the servo takes up.

## Outcome

The servo closes the CMFB margin rows. At ss_hot the nominal margin is 174.4 mV (50.7 before) and
the least of 8 samples 114.0 mV (-32.7 before), and the CS halves are balanced to 0.02 mA nominally
at every corner (-0.31 mA at tt before). In the AUX search's state V_DS of M_CG is at least 169.0 mV
over the 8 tt samples (82.4 before), so cg_headroom_trim is met. The noise figure over the tt
samples improves to 4.556 dB at worst (4.618 before) but still misses 4.5 dB in one sample, and the
nominal noise figure at tt is 4.359 dB. Conversion gain rises by 0.21 dB at tt and 0.87 dB at
ss_cold. Power at tt is 18.00 mW, 1.07 mW more than before (the plan estimated 0.65 mW). S11 with
the LO running moves from -6.26 to -5.83 dB at tt, a row already missed. The share row's low end is
tight at tt (21.2% against 20%), and the pairs' saturation margin at ss_hot and ss_cold (57.7 and
58.4 mV against 50 mV), both set by the same spread of replica mismatch.
