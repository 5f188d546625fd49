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

## Outcome

No bias change without a loop was found. The next step is the replica servo on the P bias in the plan
"P-bias servo for the CS balance", which is not built until it is reviewed. The table and the budget above are its
baseline. The row cmfb_ota_margin_mismatch stays missed at ss_hot (-32.7 mV).
