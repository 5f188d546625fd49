# Receiver model

The model in `model/` computes the receiver's conversion gain, input match, noise factor and IIP3 from
what the blocks do on their own at one corner. `benches/model.py` is the bench that feeds it. It runs
the production trims, simulates each block with the fused codes, evaluates the model, and then runs a
short transient of the whole receiver to check the model's gain against the transistors. The model does
not see the receiver transient, and nothing in it is fitted to it.

## Block runs

Every run uses the corner's header and the netlists that signoff hands the bench, so the drawn blocks
come in extracted. umara_bias at the fused TRIM_BIAS code feeds the bias lines of each run.

| Block | Run | What the model takes from it |
|---|---|---|
| umara_ifload | operating point, then a differential current into the I pair at 50 MHz | IF common mode, R_L and C_L as the IF node sees them |
| umara_quad | one switch per side against its gate and drain voltages, IF side at the IF common mode | switch current I(V_G, V_D), R_on, and the capacitance at XCG and XCS against the gate |
| umara_lobuf | the benches' 25% LO pulses into the quads for four LO periods | the gate voltage of GIP over the last period |
| umara_gm | XCG and XCS held at the IF common mode, AC at 2.45 GHz | the DC current into XCG and XCS, and the port admittance matrix over RFIN, XCG and XCS at the fused code and at every AUX code |
| umara_gm | the same, with .noise into each held port | noise current densities of the CG channel, the CS channels, the bleed and R_B |
| umara_gm | DC sweeps of the CS gates about their bias and of RFIN | gm, gm2 and gm3 of the CS stage, and the square term of the CG input current |

The wire capacitors that `umara_rx` still carries at RFIN, XCG, XCS and the switch gates are read from
its text. The noise groups are found from the devices' terminals in the netlist (the CG channel runs
between XCG and RFIN, the CS channels end on XCS), so the renumbered extracted devices are grouped too.

## Conversion gain

With the LO running and almost no DC through them, the quads are transparent. An IF voltage V_B on the
I pair comes back to XCG and XCS as RF, and each RF node sees about R_on + 0.2 Z_BB. To first order

    G = 0.45 Z_BB g / (1 + 0.2 Z_BB Y)

with g the summed transconductance and Y the summed admittance at XCG and XCS (0.45 is sqrt(2)/pi and
0.2 is 2/pi^2). The bench prints this as `model_leading_gain_db`. It is 1.6 dB above the transistors at
tt, because the switches do not switch sharply, their capacitance grows while they conduct, and the IF
nodes carry some RF against C_L.

The model therefore solves the quads over the LO harmonics. The switch conductance g(t) and capacitance
c(t) over one LO period come from the gate waveform of umara_lobuf and the sweeps of umara_quad. The
four phases are the same waveform a quarter period apart, and XCS reaches each IF node two phases after
XCG does.

The switches carry whatever DC the transconductor leaves at its nodes. The CS halves push about 0.3 mA
out of XCS at tt and at ss_cold, and it flows through the CS-side switches to the IF nodes. At tt that
puts XCS 7 mV above the IF nodes, but at ss_cold the LO barely turns the switches on, XCS sits about
21 mV above them, and their small-signal conductance falls by a fifth. The model finds this offset from
the DC current of umara_gm and the switch sweep, with the node's own output conductance, and takes g(t)
as dI/dV_D there. It moves the model gain at ss_cold by 0.5 dB. We write KCL at the pad, XCG and XCS at every m f_LO + f_IF with m = 1 mod 4 and at the IF nodes
at every q f_LO + f_IF, up to 15 harmonics, with umara_gm's port admittances scaled as conductances and
capacitances and C_L at the IF nodes. The 50 ohm source, its DC block and the 0.3 pF pad sit at the pad
node, so the pad voltage over the available voltage and S11 with the LO running come out of the same
solution. The bench also solves with 31 harmonics and stops if V_B moves by more than 0.5%.

## Noise

Each contributor is a noise current at one node, and its share of F - 1 is its output power over the
source's. The static figure holds XCG and XCS, as the IF nodes are shorted at the RF in the nf bench. The
CG residue depends on how far g_CS is from the cancellation point, g_CS = Re(Y_s + Y_in) - g_CG, so it
moves with the AUX trim. The contributors are the CS channels with their gate resistors, R_B, R_L with the
sense resistors and the next stage, the bleed, the CG residue and the switches' on-resistance.

With the LO running we take each source's transfer to V_B from the harmonic solution and count the IF
load once against both sidebands of the source. This figure is an estimate: the noise that the switches
fold down from the LO harmonics is left out, and the switches' noise is taken at the fundamental only.

`nf_aux_benefit_db` is the static noise figure with g_CS and the CS noise set to zero at the same CG,
minus the trimmed one.

## IIP3

The CG distortion cancels at the output like the CG noise, so the model takes the third-order products
of the CS stage alone: gm3 directly, and gm2 mixing the input with the second-order voltage that the CG's
own input current leaves at the pad at 2f. The difference tone does not reach the CS gates through their
coupling capacitors. The DC sweep holds XCS, so the distortion of the CS output under the XCS swing (2.7
times the pad at tt) is not in the figure.

## Results

`signoff sim signoff/umara.toml model --corner C --samples 0`, one corner at a time, with umara_gm and
umara_quad extracted. The transistor gain is the weaker of I and Q at a 50 MHz IF, read as the conv bench
reads its own.

| Corner | Model gain (dB) | Transistor gain (dB) | Error (dB) | S11 LO running, model / transistor (dB) | NF static (dB) | IIP3 (dBm) | AUX benefit (dB) | Wall time (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 10.87 | 10.75 | 0.12 | -6.06 / -6.05 | 4.43 | 11.8 | 4.21 | 17 |
| ss_cold | 8.67 | 8.00 | 0.67 | -6.34 / -6.37 | 3.84 | 9.8 | 5.07 | 17 |
| ss_hot | 5.68 | 7.27 | 1.59 | -6.06 / -5.86 | 7.79 | 14.8 | 10.36 | 20 |
| ff_hot | 11.32 | 11.37 | 0.05 | -5.69 / -5.67 | 5.30 | 15.5 | 3.60 | 17 |

The transient takes about 11 of those minutes. At ss_cold the model's pad voltage and RF swings agree with
a receiver run that saved them to within 2.5% (XCS 2.70 against 2.77 times the pad), but its IF is 0.65 dB
higher, so the model passes more current through the weakly driven switches than they carry. The row
holds at tt, ss_cold and ff_hot and misses at ss_hot (What the model leaves out).

The model's own plot of gain and noise figure against the AUX code and against g_CS off the trimmed value
is drawn by `tools/model_plot.py` from the parameters the bench leaves in its run folder.

![Model gain and noise figure against AUX code and trim error](plots/model_trim.png)

## What the model leaves out

At ss_hot the switches hardly conduct with the LO running. Their R_on is 320 ohm (CS side) and 960 ohm (CG
side) with the gate at VDD, because the IF common mode sits at 0.63 V against a 1.08 V gate. The gain there
rests on the DC that the CS imbalance (0.9 mA drawn at XCS) and the bleed shortfall (0.17 mA at XCG) drive
through the switches, which pulls XCG and XCS below the IF nodes and raises the switches' V_GS. From the
block runs the model puts them 59 and 114 mV below and gives 5.68 dB. A short receiver run without RF put
them 200 and 185 mV below, with the IF common mode at 0.72 V and still falling at 12 ns. The model gain is
-7.7 dB with no offset and 6.4 dB at 65 and 125 mV, so it needs the receiver's own operating point with the
LO running, which the block runs do not give. The static noise figure there (7.8 dB) takes the switches'
on-resistance at the IF common mode, so it carries the same doubt.

The model takes the gate waveform of GIP for all four phases, so a buffer that differs from phase to phase
is not in it. The transistor run shows that as a gain error. With one output PMOS of umara_lobuf (phase IN)
at a tenth of its width, a run of the bench at tt on a patched copy of the netlist gave gain_error_db of
4.06 dB (model 10.90 dB, transistors 6.83 dB). The noise with the LO running and the IIP3 are estimates for
the reasons above.
