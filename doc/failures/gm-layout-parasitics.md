# umara_gm: drawn wiring at XCS, RFIN and the CS gates

The first drawing of umara_gm passed DRC and LVS, and its CG transconductance row lost only 3 to 4%. But its
extraction added 590 fF at XCS, where the schematic of the receiver carries a 20 fF wire estimate, and about
350 fF of input capacitance at RFIN, which cost 2.3 dB of S11 on the block alone (`benches/gm_alone.sp`).
In the receiver (capacitance only, signoff sim of s11 and nf on commit 1b109c5) S11 fell to -7.26 dB at tt
and -5.98 dB at ss_hot and the noise figure rose to 6.04 dB at ss_hot, so the receiver kept the schematic.

## Cause

The CS devices have 200 fingers on each side (0.9 um N, 0.75 um P), and every finger has a Metal1 stub to
its track. Magic charges each micrometre of Metal1 edge with about 40 aF of fringe and, beside a source
stub 0.3 um away, with about 80 aF of side wall. The drain stubs of XCS crossed the whole channel to a shared
track in its middle, past the VSS and VDD source stubs, and the CS units stood at the gate edge of rows made
7.1 um tall by the M_CG fingers, so each N drain stub was about 8 um long.

On the input side, the gate nets of the CS main devices and of the six AUX slices reach RFIN through their
coupling capacitors. Each has a Metal2 track along its row, a second track in the channel above the resistor
row out to its gate resistor, a Metal3 spine up to its capacitor, and the capacitor's Metal5 bottom plate.
RFIN itself has the M_CG source strips beside the XCG drain strips (47 fF to XCG) and a 2.2 um spine.

## Attempts

Net capacitances are the sum of the extracted capacitors on each net (`signoff run signoff/umara_gm.toml`,
capacitance and resistance); gate side is the sum over the eight CS gate nets of their capacitance to VSS,
VDD and the other nets that are not gate nets.

| # | Change | XCS, fF | RFIN, fF | GN, fF | Kept |
|---|---|---|---|---|---|
| 0 | First drawing | 590 | 131 | 120 | |
| 1 | Tracks of XCS, RFIN and the gate nets next to their own row; XCS on a track of its own beside each row | 476 | 145 | 98 | yes |
| 2 | Each transistor stands with its drains and sources on the row's channel edge, and its few gate stubs take up the difference | 283 | 145 | 109 | yes |
| 3 | XCS tracks 0.8 um instead of 1.6 um, so the drain stubs are 0.8 um shorter | 220 | 140 | 109 | yes |
| 4 | One gate stub about every 5 um instead of 2 um; the Metal1 strap contacts every finger | 220 | 140 | 101 | yes |
| 5 | CS fingers of 1.8 um (N) and 1.5 um (P) instead of 0.9 and 0.75 um, units of 5 fingers; bias mirrors in 4 um fingers | 142 | 134 | 87 | yes |

The RFIN-referred part is now about 100 fF on RFIN and about 270 fF on the gate side, against about 120 and
290 fF before. About 90 fF of the gate side is the Metal5 bottom plates of the coupling capacitors, about 75 fF
the Metal2 tracks and 45 fF the spines.

Attempt 5 also cut the extracted devices of umara_gm from 744 to 445, because Magic extracts every finger as a
device. With 744 the conv transient at tt had reached 68 of its 140 ns after 24 minutes beside the other benches.

In the receiver, with both drawn blocks extracted (capacitance only), `signoff sim` on commit 57b4670 gave:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| S11, all LO phases high (dB) | -7.61 | -6.79 | -6.11 | -8.06 |
| Noise figure after trim (dB) | 4.38 | | | |
| Conversion gain (dB) | 12.08 | | | |
| S11 at 2.41 GHz, LO running (dB) | -5.80 | | | |

With umara_gm as a schematic the same rows gave -9.8, -8.8, -7.5 and -10.1 dB of S11, 4.12 dB of noise figure,
13.3 dB of gain and -6.8 dB of S11 with the LO running at tt (CI run of d7aedd4). The conv run at tt took
38 minutes of one core beside two other jobs, against 25 minutes with the schematic.

## What is left

The gate side is set by the floorplan: every gate net has a track along its row and one out to the resistor
row, and the spines cross the rows to the capacitors. Moving the gate resistors under their spines would save
the second track, about 25 fF in all. A larger step needs fewer gate nets or smaller coupling capacitors, both
changes of the circuit.
The AUX slices now share the main gate nets, which took 71 to 76 fF of gate wiring off RFIN (Static S11:
capacitance at RFIN).
