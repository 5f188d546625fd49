# CMFB loop gain of 7 dB in the whole receiver

The IF common mode is loaded by the output resistance of the current-reuse CS stage through the quads, so the node
has only 100 to 250 ohm to ground and the path from the feedback PMOS gate to the sense node has -8 to +10 dB of gain.
The OTA fed a diode-connected PMOS mirrored 24 times into the feedback PMOS and had almost no voltage gain, so the
loop reached 7 dB at 1 kHz at tt and 0.54 (no 0 dB crossing) at ss_hot with the production trims. We now use a folded
cascode whose output drives the feedback PMOS gate directly (43 to 48 dB), with a 2 pF dominant pole and an 8 kohm
zero near 10 MHz over the IF common-mode pole, for 40 to 55 dB of loop gain and at least 60 degrees at every corner.
The feedback PMOS is three times wider so its gate stays at 0.46 V at ss_hot, where it carries 1.6 mA at 0.2 V.
