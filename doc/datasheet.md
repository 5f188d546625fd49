# umara-frontend datasheet

umara-frontend is a receiver macro for IHP SG13G2 that converts a single-ended
50 ohm input from 0.5 to 2.5 GHz to differential I and Q at the IF. A
common-gate transistor matches the input, a current-reuse common-source stage
senses the same input, and both currents drive two double-balanced NMOS quads
under a 25% four-phase LO. Resistive loads with common-mode feedback turn the
commutated currents into IF voltages. The CG channel noise reaches both ends
of each IF pair in phase and cancels in the differential output.

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input, through an external DC block (see below) |
| LOIP, LOIN, LOQP, LOQN | input | 25% LO pulses, CMOS levels, phases 0, 180, 90 and 270 degrees |
| IFIP, IFIN, IFQP, IFQN | output | IF outputs, common mode 0.32 to 0.67 V over the corners (0.45 V at tt), pulled to VSS in power-down |
| TRIM3..TRIM0 | input | TRIM_BIAS, static from fuses, code 8 nominal |
| AUX2..AUX0 | input | CS gain trim, static from fuses, code 4 nominal |
| ITEST | output | 1:1 copy of the reference current, held at 0.6 V by the tester |
| PD | input | power-down, active high, asynchronous; must be high while VDD comes up |
| CLK | input | 16 MHz sequencer clock, runs in power-down |
| READY | output | high once the receiver has settled after PD falls |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operating conditions and external parts

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Junction temperature | -40 to 105 C |
| RF DC block | 100 pF to 1 nF in series with RFIN, off-chip |
| Pad capacitance at RFIN | 0.3 pF, included in every figure |
| IF load | 1 pF per pin and 20 kohm across each pair |
| LO drive | 25% pulses through 100 ohm, 20 ps edges |

RFIN sits at about 0.27 V, set by the CG current in R_B, so it must not see a
DC path. The DC block charges through about 100 ohm when PD falls, so its value
adds to the wake-up time. The wake bench uses 1 nF, the slow end of the range.

## Power-down and wake-up

PD high clears the sequencer at once. BIAS_EN and CORE_EN fall, every bias
current stops, the switch gates are held low and the IF outputs are pulled to
VSS. When PD falls, two flip-flops synchronise the release to CLK, BIAS_EN
rises, CORE_EN follows 8 cycles later and READY 18 cycles after that, 28
cycles (1.75 us) after release. The wake bench checks that bias currents and
the IF common mode are within 1% of final no later than READY. PD must be high
while VDD comes up. A power-up with PD low can leave READY high with the core
off until PD is pulsed.

The sequencer testbench (`python3 tb/run.py`) runs the RTL in Verilator against
a cycle model of this sequence. It checks the outputs at every clock edge and
just after every rise of PD, with PD pulses at every cycle of the wake-up,
pulses shorter than a clock cycle and long random runs. An Icarus test checks
that no output is X or Z once PD has cleared the sequencer.

## Trims

The trims are fixed at production test, at 27 C and 1.2 V, in this order.

1. TRIM_BIAS: the code whose ITEST current is nearest 25 uA. One LSB moves the
   reference resistor by about 2% and the current by about 3%. A part passes
   within 3% of 25 uA.
2. AUX: with GIP held high and a 100 MHz tone at RFIN, IFIP carries the CG path
   and IFIN the CS path. The code whose IFIN over IFIP ratio is nearest the
   design value (2.93, the ratio at tt with code 4) is fused. A part passes
   within 4% of it.

A part that fails a step is a reject, and nothing is fused. The procedure as the
tester runs it, with its conditions, is in doc/trim.md, and `trim/procedure.py`
implements it for the benches. The trim bench runs both steps at each process
corner and prints each step's error at the chosen code for the rows
trim_bias_step and trim_aux_step (Results).

A search for the lowest noise would always choose the top AUX code, because the
noise factor keeps falling as g_CS rises. The ratio criterion instead holds the
designed balance against process and mismatch.

## Results

The figures come from `signoff run signoff/umara.toml` in the CI run of commit
a587c78 on a clean clone (SIGNOFF OPEN; README, Results). The From column says
what each figure was simulated on: extracted is the receiver with the switching
quads and the transconductor from their extracted layouts (capacitance only,
the parallel fingers of each device merged into one instance) and every other
block from its schematic with estimated wire loads; schematic is umara_bias alone, from its
schematic; model is the receiver model of doc/model.md, fed by block runs at
the corner (its gain error is against the model bench's own receiver
transient, extracted). Each figure is the worst over the corners tt (1.2 V,
27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_hot (1.32 V,
105 C) unless the row names one corner.

| Figure | From | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Conversion gain (dB) | extracted | 12.1 | 9.9 | 13.1 | 12.3 | at least 16 |
| Noise figure after trim (dB) | extracted | 4.34 | 3.90 | 5.72 | 5.16 | at most 4.5 |
| S11, all LO phases high (dB) | extracted | -8.2 | -7.4 | -6.9 | -8.7 | at most -8 |
| S11 at 2.41 GHz, LO running (dB) | extracted | -6.2 | -6.7 | -6.2 | -5.8 | at most -8 |
| Quadrature error (deg) | extracted | 0.0063 | 0.039 | 0.21 | 0.0064 | at most 10 |
| Wake-up to settled and READY (us) | extracted | 1.70 | 1.70 | 1.70 | 1.70 | at most 2 |
| Power-down current (uA) | extracted | 0.8 | 0.6 | 1.0 | 9.4 | at most 10 at ff_hot |
| Active power (mW) | extracted | 16.8 |  |  |  | at most 20 at tt |
| CMFB phase margin, least of three LO states (deg) | extracted | 59.3 | 59.5 | 64.5 | 58.0 | at least 45 |
| CMFB saturation margin (mV) | extracted | 290.4 | 330.1 | 99.6 | 167.5 | at least 50 |
| Trim AUX step error (%) | extracted | 0.29 | 1.05 |  | 0.54 | at most 4 |
| Trim bias step error (%) | extracted | 0.00 | 0.33 |  | 1.35 | at most 3 |
| Reference start-up (us) | schematic | 0.17 | 0.19 | 0.25 | 0.17 | at most 2 |
| Model gain against transistors (dB) | model | 0.08 | 0.51 | 0.92 | 0.06 | at most 1 |
| LO phase balance in the model's block runs (dB) | model | 0.06 | 0.27 | 0.29 | 0.03 | at most 0.5 (own row) |
| Input IP3 (dBm) | model | 11.6 | 9.6 | 15.4 | 15.3 | at least -10 (stretch) |
| Noise figure gained by the AUX path (dB) | model | 4.06 | 4.92 | 7.09 | 3.37 | at least 2 (stretch) |

The reference current after trim is within 2.13% of 25 uA at 27 C over tt, ss
and ff, 1.08 to 1.32 V and 8 mismatch samples (limit 4%; schematic). Over 8
mismatch samples at tt the noise figure ranges from 4.26 to 4.77 dB, over the
row in two samples (4.54 and 4.77 dB; extracted), where the AUX search fused
codes 2 and 0 with M_CG at 111 and 94 mV of V_DS (doc/failures/trim-state-headroom.md).
The CMFB saturation margin holds 266 mV or more over 8 samples at tt, 328 mV
or more at ss_cold and 88 mV or more at ss_hot. Both trim steps run at 27 C and 1.2 V, so the trim rows have no
ss_hot column. The sequencer's testbench found no failure and no unknown
output, and the flow routed it with no violation and 0.29 ns and 0.12 ns of
hold slack at the slow and fast corners (setup slack about 31 ns). The model's
IIP3 is an estimate (Model).

The IF common-mode loop is measured by a voltage and a current injection at
the feedback PMOS gate (the cmfb bench) in three LO states. The receiver runs
with CORE_EN high and the LO inputs held low at every wake-up until the LO
starts, and the trim and the noise run hold GIP alone high. With every switch
open the IF common mode has only C_L behind the loads, and a 0.6 pF capacitor
from VL to the sense node keeps the loop's margin in that state. Phase margin
in degrees and crossover in MHz, from the same run:

| LO inputs | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| all four high | 89.7 / 29.9 | 87.6 / 25.8 | 80.8 / 33.8 | 89.1 / 34.6 |
| GIP alone high | 78.0 / 30.8 | 75.2 / 27.6 | 75.3 / 33.1 | 79.2 / 34.2 |
| all four low | 59.3 / 31.9 | 59.5 / 28.7 | 64.5 / 32.2 | 58.0 / 35.9 |

Over the mismatch samples the least margin is 58.7 degrees at tt, 58.6 at
ss_cold and 63.7 at ss_hot.

Drawn, the quads cost 1.1 dB of gain at tt against their schematic (14.4 dB from
`signoff sim` of conv at tt on the same circuit with the quads as schematics),
because their XCG, XCS and IF wiring adds to the admittance that the transparent
quads see.

`make -j2 s11-lo` ran conv at tt with the LO at 0.5 and 1.5 GHz on the schematic
netlists of commit a14b317 (the make target runs outside signoff, so the quads are
not extracted there):

| LO (GHz) | Conversion gain (dB) | S11 with the LO running (dB) |
|---|---|---|
| 0.5 | 21.1 | -9.8 |
| 1.5 | 17.3 | -7.5 |
| 2.4 (the conv bench, same schematic netlists) | 14.4 | -6.3 |

## Curves

The plots are made by `tools/plots.py` from the run folders of the same signoff run.

![S11 with all LO phases high](plots/s11.png)

![IF outputs at tt](plots/conv_if.png)

![Noise figure per corner and over the tt mismatch samples](plots/nf.png)

![Wake-up: IF common mode and READY](plots/wake.png)

## Model

The receiver model (`model/`, written up in doc/model.md) computes the conversion gain over the
LO harmonics, S11 with the LO running, each noise contributor and IIP3 from block runs that
the model bench makes at each corner, and the bench's own receiver transient at a 50 MHz IF
checks its gain (the model_agreement row). The model finds where XCG and XCS settle against
the IF nodes from the transconductor's DC curves and the switch sweep, which decides the gain
at ss_hot, where the switches barely conduct at the IF common mode.

Its figures in the results table are labelled model. The noise figure with the LO running is
an estimate (it leaves out the noise that the switches fold down from the LO harmonics) and is
printed beside the static one, not judged. IIP3 takes the CS stage's own third order at its
operating point, without the distortion of the CS output under the XCS swing, so it is an
estimate too. A transistor two-tone run of the receiver gives an IIP3 far below the model's,
so the model's IIP3 is not a figure of the macro.

The first plot shows the model's gain and noise figure at tt against the AUX code and
against g_CS off the trimmed value. Each AUX step moves the gain by 0.24 to 0.36 dB and
the static noise figure by 0.06 to 0.10 dB, and g_CS 4% below its trimmed value costs 0.23
dB of gain and 0.05 dB of noise figure. The second shows the model's conversion gain
against the IF with the LO at 2.4 GHz, with the transistor gain of the model bench at 50
MHz and of the conv bench at 10 MHz. Both are drawn by `make model-plot`
(`tools/model_plot.py`) from the run folders of the CI run named in Results.

![Model gain and noise figure against AUX code and trim error](plots/model_trim.png)

![Conversion gain against IF, model and transistors](plots/model_if.png)

## Layout

The switching quads (umara_quad) are the first block drawn. `layout/umara_quad.py`
is a gdstk script that takes only the transistors from the kit's nmos PCell and
places them in groups of six 4 um fingers and reads every size
from `spice/umara_quad.spice`. Each quad has three CS rows and one CG row, and in
every row the two switches of a pair sit in ABBA order with two dummy fingers at
each end. Neighbouring rows are mirrored so that they share a gate channel. The
Q quad is the mirror image of the I quad, and XCS and XCG run on Metal3 along the
centre line between them, XCS down to the bottom edge and XCG up to the top. The
IF outputs leave at the top and the LO gates at the bottom. A ptap ring and a
stripe down the centre hold the substrate at VSS. The block measures 47.4 um by
24.7 um.

`signoff run signoff/umara_quad.toml` checks DRC and LVS and measures the
on-resistance of one switch on each side with its gate at VDD and 0.45 V at
source and drain (`benches/quad_ron.sp`). The extracted netlist includes the
wire resistance, which adds about 2.6 ohm to a CS switch and 5.6 ohm to a CG
switch, mostly in the Via2 cuts and the Metal3 trunks out to the ports.

The extracted figures are from the CI run of commit d7aedd4, the schematic ones
from `signoff sim signoff/umara_quad.toml quad_ron --schematic` on the same
circuit.

| On-resistance (ohm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| CS side, schematic | 14.5 | 45.1 | 10.5 |
| CS side, extracted | 17.1 | 47.7 | 13.1 |
| CG side, schematic | 43.6 | 135.2 | 31.4 |
| CG side, extracted | 49.2 | 140.9 | 37.0 |

The pictures are made by `make layout-plot` (`layout/umara_quad_png.py`).

![umara_quad layout](plots/umara_quad_layout.png)

### Transconductor

The transconductor (umara_gm) is drawn the same way by `layout/umara_gm.py`, with
the kit's nmos, pmos, rppd and cmim PCells and every size read from
`spice/umara_gm.spice`. Its devices stand in six rows. From the bottom these are
the bias NMOS, the bias PMOS (logic inverters, switches and clamps of both), the
8 x PMOS mirror, the NMOS RF row, the PMOS RF row and the resistors. The coupling
capacitors, XCDEC and XCPB form a row on top.

The CS devices are drawn as units of 5 fingers (1.8 um N, 1.5 um P), 13 for the
main device and 1, 2 and 4 for the AUX slices, in the same common-centroid order in
the N and the P row (M main, 0 to 2 the slices):

    MMM2M 1M2M0 MM2M1 M2MMM

The slices share the main devices' gate nets, and their source switches stand at the
right end of the N and the P RF row.
A tie stands between groups of five and a two-finger dummy at each end. The N and
P units are stacked with their drains facing each other, and XCS has a Metal2 track
right beside each row, joined by spines. XCG lies between them, shared by M_CG and
the bleed PMOS. M_CG is split in three with ties
between the pieces, its replica XMR is beside it and R_B at its end, and XCDEC
sits above it. The bleed resistor is over the bleed PMOS, and the bias mirrors are
in ABBA order.

Each row has its gates on one side and its sources and drains on the other, and
every transistor stands with its sources and drains on the row's edge. A Metal1
stub takes each terminal to its net's Metal2 track in the channel between two rows,
and Metal3 spines join the tracks of a net and reach its capacitor plates. XCS,
RFIN and the CS gate nets have the tracks nearest their rows, because every
micrometre of a drain stub beside a source stub adds capacitance to the supply
(doc/failures/gm-layout-parasitics.md). The supplies have wide tracks and several spines. A port is labelled on
the track where most of its pins land, so RFIN is on the M_CG sources and VSS on
the CS sources. The block measures 207.3 um by 222.5 um.

`signoff run signoff/umara_gm.toml` checks DRC and LVS and measures the CG
transconductance at 2.4 GHz on the block alone (`benches/gm_alone.sp`). The bias
lines are ideal 25 uA sources scaled with temperature, XCG and XCS are held at
V(RFIN) + 0.23 V, and RFIN is driven from 50 ohm through the DC block and the pad.
The deck also prints S11 of the block alone.

The extracted figures are from `signoff run signoff/umara_gm.toml` on commit
57b4670, the schematic ones from `signoff sim signoff/umara_gm.toml gm_alone
--schematic` on the same circuit.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| g_CG (mS), schematic | 17.08 | 13.67 | 20.74 |
| g_CG (mS), extracted | 16.60 | 13.35 | 20.08 |
| S11 at 2.4 GHz (dB), schematic | -10.45 | -9.55 | -10.56 |
| S11 at 2.4 GHz (dB), extracted | -8.35 | -7.64 | -8.67 |

The wiring takes 3% of g_CG, mostly in the VSS return that the CS sources share
with M_CG and in the RFIN wiring. S11 suffers more, because the extracted netlist
adds about 350 fF at RFIN. About 100 fF of it is on RFIN itself (45 fF to VSS and
47 fF to XCG, mostly the interleaved source and drain strips of M_CG), and the rest
sits on the CS gate nets (tracks, spines and about 90 fF of capacitor bottom
plates), which reach RFIN through the coupling capacitors. XCS carries 142 fF of
wiring. The receiver benches simulate this extracted netlist (capacitance only),
so the receiver's figures in the table above include it.

![umara_gm layout](plots/umara_gm_layout.png)

## Rows out of reach

Two rows of the specification cannot be met by this topology at 1.08 V. They are
marked out of reach in the locked limits, are still simulated and printed unmet in
every run, and are the only rows that may stand at a release.

| Row | Limit | As built, worst | Best on record |
|---|---|---|---|
| Conversion gain | at least 16 dB | 9.89 dB at ss_cold (extracted) | 15.2 dB at tt and 12.96 dB at ss_cold, short schematic runs |
| Noise figure at 105 C | at most 4.5 dB | 5.72 dB at ss_hot (extracted) | 4.90 dB at ss_hot, schematic |

The gain is capped by the passive quads. With almost no DC through them the
switches are in triode, so they pass the IF voltage back to XCG and XCS, and the
admittance there takes signal current before it reaches the loads. The gain
therefore saturates near 2.2 g/Y however large R_L is made. A cascode would isolate
the transconductors, but there is no room for one at 1.08 V, and carrying the DC
through saturated switches lost more at the slow corners than it gained
(doc/failures/conversion-gain.md, doc/failures/transconductor-isolation.md).

The noise figure at 105 C is set by the cancellation itself. With the CG matched,
the CS share 4k/(1+k)^2 and the CG residue (k-1)^2/(1+k)^2 add to 1 for any CS to CG
ratio k, so the channel noise gives F - 1 of gamma T/T0. With gamma about 1 for the
N half and 2.4 for the P half, the CS halves alone take 1.2 to 1.4 of the 1.82 that
the row allows at ss_hot, before R_B, M_CG, the switches and the loads
(doc/failures/gm-noise-figure.md).

A later change may trade at most 0.3 dB of conversion gain at any corner against
the figures above, and may spend tt noise figure only as far as the mismatch row
(every one of 8 tt samples at most 4.5 dB) still holds.

## Known limitations

The switching quads and the transconductor are drawn, and the receiver benches
simulate both extracted with capacitance only, because with the wire resistance
the conv transient ran 30 times slower; the rows of the blocks alone include it.
The receiver benches merge each device's parallel fingers into one instance,
which gives the same nominal figures as Magic's finger-by-finger netlist (conv
at tt within 0.001 dB and 0.01 mW, doc/ci-time.md) but draws the kit's mismatch
once per device.
The other blocks are schematics with estimated wire loads, and the estimated
routes between blocks stay until the top is drawn. The rows below are not met
and stand on the pending list with their figures.

- Conversion gain and the noise figure at 105 C are out of reach (Rows out of
  reach).
- Over 8 tt mismatch samples the noise figure misses the row in two (4.77 dB
  worst). In those samples the P half of the CS leads, M_CG is starved in the
  AUX search's state and the search fuses a low code
  (doc/failures/trim-state-headroom.md).
- Static S11 misses -8 dB at ss_hot (-6.90 dB) and ss_cold (-7.36 dB). At ss_hot
  the switches barely conduct, so XCS swings with RFIN and the CS gate-drain
  capacitance appears at the input, and at ss_cold M_CG's transconductance
  leaves too little real part (doc/failures/s11-input-capacitance.md). S11 with
  the LO running misses it with a 2.4 GHz LO, because the CS gate-drain
  capacitance sees the XCS swing. With the LO at 0.5 GHz it met the row on the
  schematics (Results).
- The receiver model meets its 1 dB row at ss_hot by 0.08 dB. Since the AUX
  slices share the CS gate nets, the transistors' gain at ss_hot rose by about
  0.7 dB and the model's by about 0.05 dB, for a reason not yet found.
- The wake bench holds all four LO inputs high. With them held low through
  the wake-up the IF common mode settles in 0.70 to 0.85 us, but the CG
  current, read at RFIN, settles 2.04 to 2.34 us after PD falls, after READY
  (the wake deck with its LO source at 0 V, run by hand at the four corners on
  the circuit of a587c78). The cause is not found yet.
- The model's IIP3 leaves out the CS output's distortion under the XCS swing
  and lies far above a transistor two-tone run of the receiver,
  and the model reads one LO phase for all four; the own row lo_phase_balance
  bounds what that costs (doc/model.md, What the model leaves out).
