# Model gain 1.6 dB low at ss_hot

The first cut of the model met model_agreement at tt, ss_cold and ff_hot (0.12, 0.67 and
0.05 dB) and missed it at ss_hot: model 6.04 dB against 7.61 dB from the receiver transient,
an error of 1.58 dB (`signoff sim` of the model bench at ss_hot on commit 2f984c1).

## Cause

At 1.08 V and 105 C the IF common mode sits at 0.63 V and the switches barely turn on with
the gate at VDD (R_on 960 and 320 ohm on the CG and CS side), so the gain rests on the DC
that the transconductor drives through them: it pulls XCG and XCS below the IF nodes until
the switches' V_GS carries it, and their small-signal conductance follows that offset
steeply. The model found the offset from the node's DC current at the IF common mode and a
straight line through the real part of its admittance at 2.45 GHz, which put XCG and XCS 59
and 115 mV below the IF nodes. The receiver transient put them 140 and 119 mV below. The
model's gain moved from -7.7 dB with no offset to 6.4 dB at 65 and 125 mV, so tens of
millivolts matter, and the transconductor's small-signal runs were also taken with both
nodes at the IF common mode, far from where they sit.

## Fix

The model bench sweeps XCG and XCS of umara_gm at DC, 300 mV either side of the IF common
mode, and solves the switches' mean current against each node's own curve (the switch sweep
now spans the same 300 mV). The transconductor's admittance, noise and polynomial runs then
hold XCG and XCS at that operating point instead of at the IF common mode. At ss_hot the
model puts them 132 and 127 mV below the IF nodes, and the error is 0.34 dB; tt, ss_cold and
ff_hot give 0.12, 0.70 and 0.06 dB (doc/model.md, Results). Both changes went in together
and were not run apart. The receiver transient now prints its own offsets beside the
model's.
