# Model noise figure 1.7 dB high at ss_hot

The model's static noise figure at ss_hot was 7.47 dB, against 5.78 dB from the nf bench
(`signoff sim` of the model bench at ss_hot on commit 9cd4a11; nf in the CI run of 441b70c).
At tt, ss_cold and ff_hot it was within 0.2 dB of the nf bench.

## Cause

The model took the switches' noise from their on-resistance with the gate at VDD and no DC
through them: 964 and 321 ohm on the CG and CS side at ss_hot, where the IF common mode of
0.63 V leaves them barely on. In the noise run GIP holds one switch per side on, and the
node's DC flows through it and pulls XCG and XCS below the IF nodes, which raises its V_GS.

## Fix

The model bench solves the same balance as for the gain with one switch on and three off,
which puts XCG and XCS 67 and 80 mV below the IF nodes at ss_hot, and takes the on-resistance
there: 318 and 90 ohm. The static noise figure at ss_hot became 5.84 dB (`signoff sim` of the
model bench at ss_hot with the code of commit 977a0f2), and the AUX path benefit there
7.74 dB instead of 10.43 dB. The estimate with the LO running takes the switches at the running
offset in the same way.
