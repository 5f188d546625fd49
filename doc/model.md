# Receiver model

The model in `model/` computes the receiver's conversion gain, input match, noise factor and IIP3 from
what the blocks do on their own at one corner. `benches/model.py` is the bench that feeds it. It runs
the production trims, simulates each block with the fused codes, evaluates the model, and then runs a
short transient of the whole receiver to check the model's gain against the transistors. The model does
not see the receiver transient, and nothing in it is fitted to it.

The same script serves two benches in signoff/umara.toml. `model` runs everything above and prints
gain_error_db for the model_agreement row with the model's figures. `model_blocks`
(`benches/model.py --blocks`) runs the block runs and the model alone, without the receiver transient,
in a few minutes of one core a corner; it prints the same model figures and the phase balance of the LO
(below), and it is the bench that the fault on a block the model reads reruns. The two share no results:
each simulates what it needs. The rows iip3 and aux_path_benefit read the `model` bench, because the
specification's rows name it.

## Block runs

Every run uses the corner's header and the netlists that signoff hands the bench, so the drawn blocks
come in extracted. umara_bias at the fused TRIM_BIAS code feeds the bias lines of each run.

| Block | Run | What the model takes from it |
|---|---|---|
| umara_ifload | operating point, then a differential current into the I pair at 50 MHz | IF common mode, R_L and C_L as the IF node sees them |
| umara_quad | one switch per side against its gate and drain voltages, IF side at the IF common mode | switch current I(V_G, V_D), R_on, and the capacitance at XCG and XCS against the gate |
| umara_lobuf | the benches' 25% LO pulses into the quads for four LO periods | the gate voltage of GIP over the last period, and of GIN, GQP and GQN for the phase balance |
| umara_gm | DC sweeps of XCG and of XCS, 300 mV either side of the IF common mode | the DC current that each node pushes into the quads against its voltage |
| umara_gm | XCG and XCS held at their operating point (below), AC at 2.45 GHz | the port admittance matrix over RFIN, XCG and XCS at the fused code and at every AUX code |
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
out of XCS at tt and at ss_cold, and it flows through the CS-side switches to the IF nodes; at ss_hot the
N half runs ahead and draws about 0.9 mA into XCS, and the bleed leaves XCG 0.17 mA short. Each node then
settles V_D away from the IF nodes, where the four switches, driven by the gate waveform of umara_lobuf,
carry what the node pushes at that voltage:

    4 mean over the LO period of I_sw(V_G(t), V_D) = I_node(V_D)

I_sw comes from the switch sweep and I_node from the DC sweeps of umara_gm, so the output conductance of
the CS halves and the CG device enters with its curvature. The model solves this for V_D on each side,
takes g(t) as dI/dV_D there, and runs the transconductor's admittance, noise and polynomial runs with
XCG and XCS held at that operating point. At tt and ff_hot V_D is under 11 mV. At ss_cold the LO barely
turns the switches on and XCS sits 24 mV above the IF nodes, which lowers their small-signal conductance
by a fifth. At ss_hot the switches hardly conduct at the IF common mode (R_on 320 and 960 ohm with the
gate at VDD, the IF common mode at 0.63 V against a 1.08 V gate), and XCG and XCS fall 132 and 127 mV
below the IF nodes until the switches' V_GS carries the current; the receiver transient put them 140
and 119 mV below. A straight line through the node's conductance at 2.45 GHz, which the first cut of
the model used, put them 59 and 115 mV below and gave 1.58 dB of gain error at ss_hot
(doc/failures/model-switch-offset.md).

We write KCL at the pad, XCG and XCS at every m f_LO + f_IF with m = 1 mod 4 and at the IF nodes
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

The switches' noise is that of their on-resistance with the gate at VDD, at the DC each carries. In the
static figure GIP alone is high, so one switch per side carries its node's DC, and the same balance as
for the gain, with one switch on and three off, gives its offset (at ss_hot 67 and 80 mV below the IF
nodes, where the on-resistance is 318 and 90 ohm against 964 and 321 ohm with no offset). With the LO
running the switches' noise is taken at the running offset.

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

The model bench in the CI run of commit b40b0a3 (`signoff run signoff/umara.toml` on a clean clone),
with umara_gm and umara_quad extracted and their fingers merged. The transistor gain is the weaker of I
and Q at a 50 MHz IF, read as the conv bench reads its own, and the nf bench's figure is from the same
run. Every figure below is also what the CI run of ff3c072 gave finger by finger, to the digits shown.

| Corner | Model gain (dB) | Transistor gain (dB) | Error (dB) | S11 LO running, model / transistor (dB) | NF static, model / nf bench (dB) | NF LO running, estimate (dB) | IIP3 (dBm) | AUX benefit (dB) | V_D at XCG and XCS, model / transistor (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.87 | 10.75 | 0.12 | -6.05 / -6.05 | 4.43 / 4.38 | 4.36 | 11.7 | 4.22 | -5, 8 / -10, 15 |
| ss_cold | 8.90 | 8.20 | 0.70 | -6.29 / -6.31 | 3.76 / 3.90 | 4.18 | 9.8 | 5.19 | -1, 24 / -7, 26 |
| ss_hot | 7.27 | 7.61 | 0.34 | -5.82 / -5.78 | 5.84 / 5.78 | 7.13 | 15.7 | 7.74 | -132, -127 / -140, -119 |
| ff_hot | 11.31 | 11.37 | 0.06 | -5.66 / -5.68 | 5.30 / 5.14 | 5.13 | 15.4 | 3.58 | -11, 1 / -16, 8 |

In that run the bench took 3.4 to 3.9 minutes of one core a corner, and model_blocks, without the
transient, 0.7 to 1.1 (README, Results); finger by finger it had taken about 15 minutes, 11 of them in
the transient. At ss_cold the model's pad voltage and RF swings agree with a receiver run that
saved them to within 2.5% (XCS 2.70 against 2.77 times the pad, a run of the first cut of the model),
but its IF is 0.70 dB higher, so the model passes more current through the weakly driven switches than
they carry. The row holds at every corner, and the model's static noise figure is within 0.16 dB of the
nf bench's.

The model's own plot of gain and noise figure against the AUX code and against g_CS off the trimmed value
is drawn by `tools/model_plot.py` from the parameters the bench leaves in its run folder.

![Model gain and noise figure against AUX code and trim error](plots/model_trim.png)

The same tool draws the model's conversion gain against the IF at tt with the LO held at 2.4 GHz,
beside the transistor gain of the model bench's transient at 50 MHz and of the conv bench at 10 MHz.

![Model conversion gain against IF](plots/model_if.png)

## What the model leaves out

The DC operating point comes from the blocks alone: the IF common mode of umara_ifload with no current
from the quads, and the node curves of umara_gm with the other node at that common mode. The receiver
transient agrees with it to within 8 mV at ss_hot, but the model's offsets at tt and ff_hot are a half to
a third of the receiver's; the gain error there is 0.12 and 0.06 dB. The transconductor's admittance and
noise are taken once, at the running operating point, and serve the static noise figure too, although
in the noise run XCG and XCS sit at the static offsets.

The model takes the gate waveform of GIP for all four phases. The block runs keep the other three
phases too, and `lo_phase_imbalance_db` is the largest difference, in dB, of one phase's first-harmonic
switch conductance (at the running offset, CG and CS side) from GIP's; the own row lo_phase_balance holds
it to 0.5 dB, half of the model_agreement row. The drawn quads load GIN and GQN with about 2 fF less than
GIP and GQP, and the weakly driven switches at ss turn that into 0.29 dB at ss_cold and 0.30 dB at ss_hot
(0.06 dB at tt, 0.03 dB at ff_hot; `signoff sim` of model_blocks on the merged netlists of commit ff9074f).
With one output PMOS of umara_lobuf (phase IN) at a tenth of its width
(tests/faults/lobuf_pmos_width_slip.patch) the IN switches barely open, and the same runs on a patched
copy gave 152 dB at tt and 174 dB at ss_hot; the fault is planted in CI against lo_phase_balance, so its
rerun is the model_blocks bench. Before the split the fault was caught by the gain error of the whole
model bench (4.02 dB at tt), whose rerun with the receiver transient at every corner had not finished in
signoff's 60 minutes in the CI run of ff3c072 (doc/ci-time.md).

The noise with the LO running and the IIP3 are estimates for
the reasons above.
