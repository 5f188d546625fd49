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

RESULTS_TABLE

## Curves

PLOTS

## Known limitations

LIMITATIONS
