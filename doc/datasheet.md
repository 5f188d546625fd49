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
| IFIP, IFIN, IFQP, IFQN | output | IF outputs, about 0.5 V common mode, pulled to VSS in power-down |
| TRIM3..TRIM0 | input | TRIM_BIAS, static from fuses, code 8 nominal |
| AUX2..AUX0 | input | CS gain trim, static from fuses, code 4 nominal |
| ITEST | output | 1:1 copy of the reference current, held at 0.6 V by the tester |
| PD | input | power-down, active high, asynchronous |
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
the IF common mode are within 1% of final no later than READY.

## Trims

The trims are fixed at production test, at 27 C and 1.2 V, in this order.

1. TRIM_BIAS: the code whose ITEST current is nearest 25 uA. One LSB moves the
   reference resistor by about 2% and the current by about 3%.
2. AUX: with GIP held high and a 100 MHz tone at RFIN, IFIP carries the CG path
   and IFIN the CS path. The code whose IFIN over IFIP ratio is nearest the
   design value is fused. The design value is the ratio at tt with code 4.

A search for the lowest noise would always choose the top AUX code, because the
noise factor keeps falling as g_CS rises. The ratio criterion instead holds the
designed balance against process and mismatch.

## Results

All figures come from the schematic with estimated wire loads, in the signoff run of commit 6c289fe (`.ci/run` on a clean clone). Each is the worst over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_hot (1.32 V, 105 C) unless the row names one corner.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Conversion gain (dB) | 13.9 | 9.8 | 15.5 | 14.8 | at least 16 |
| Noise figure after trim (dB) | 4.14 | 3.98 | 5.52 | 4.83 | at most 4.5 |
| S11, all LO phases high (dB) | -9.7 | -8.6 | -6.9 | -10.0 | at most -8 |
| S11 at 2.41 GHz, LO running (dB) | -6.6 | -7.5 | -6.2 | -5.9 | at most -8 |
| Quadrature error (deg) | 0.0005 | | 0.075 (worst) | | at most 10 |
| Wake-up to settled and READY (us) | 1.70 | 1.70 | 1.70 | 1.70 | at most 2 |
| Power-down current (uA) | 0.6 (least) | | | 6.4 | at most 10 at ff_hot |
| Active power (mW) | 15.4 | | | | at most 20 at tt |
| CMFB phase margin (deg) | 100 | 99 | 85 | 101 | at least 45 |
| Reference start-up (us) | 0.17 | 0.19 | 0.25 | 0.17 | at most 2 |

The reference current after trim is within 2.13% of 25 uA at 27 C over tt, ss and ff, 1.08 to 1.32 V and 8 mismatch samples (limit 4%). Over the same 8 samples at tt the noise figure ranges from 4.07 to 8.18 dB, so that row is not met.

## Curves

The plots are made by `tools/plots.py` from the run folders of the same signoff run.

![S11 with all LO phases high](plots/s11.png)

![IF outputs at tt](plots/conv_if.png)

![Wake-up: IF common mode and READY](plots/wake.png)

## Layout

The switching quads (umara_quad) are the first block drawn. `layout/umara_quad.py`
places the kit's nmos PCells in groups of six 4 um fingers and reads every size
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

| On-resistance (ohm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| CS side, schematic | 14.5 | 45.1 | 10.5 |
| CS side, extracted | 17.1 | 47.7 | 13.1 |
| CG side, schematic | 43.6 | 135.2 | 31.4 |
| CG side, extracted | 49.2 | 140.9 | 37.0 |

The picture is made by `make layout-plot` (`layout/umara_quad_png.py`).

![umara_quad layout](plots/umara_quad_layout.png)

## Known limitations

This is a first cut at schematic level with estimated wire loads. Only the
switching quads are drawn so far, and every figure above comes from the
schematic. The rows below are not met and stand on the pending list with their
figures.

- Conversion gain is about 14 dB at tt against 16 dB. With the LO running, the
  quads turn the IF voltage back into an RF swing at XCG and XCS, and the
  capacitance and output conductance there take about 40% of the RF current
  (doc/failures/conversion-gain.md).
- The noise figure meets 4.5 dB at tt and ss_cold but not at 105 C, where the CS
  devices and the quad switches, with little overdrive at 1.08 V, dominate.
- With mismatch, the CS bias can unbalance M_CSN and M_CSP by a quarter of a
  milliampere. In the static noise run this starves M_CG (DR14).
- Static S11 misses -8 dB at ss_hot, and S11 with the LO running misses it at
  every corner, because the CS gate-drain capacitance sees the XCS swing.
