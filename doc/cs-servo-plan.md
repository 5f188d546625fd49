# P-bias servo for the CS balance (plan, reviewed and built with the five fixes of its review)

A replica of the CS halves sits beside the bias diodes in umara_gm, biased from BN and BP like the main
devices. A small OTA holds the replica's drain node at the IF common mode reference by trimming the two
bias diodes' currents, the P diode up and the N diode down or the reverse. The diodes keep their
feed-forward currents and stay the low-impedance gate bias nodes, so the servo only adds a limited
correction and the CS gates settle as they do today. The baseline, the budget and the three passive
attempts that led here are in the record "CS N to P balance against the CMFB margin".

The servo sensed at the IF loads in "A balance servo on the CS N bias, sensed at the IF loads" reads
I_RL, which also holds the CG current that the bleed leaves and depends on the LO state. A replica sees
neither, at the price of its own mismatch to the main devices (below).

## Circuit

| Part | Devices | Sizes and values | Reason |
|---|---|---|---|
| Replica N | XMRN, drain R, gate BN, source VSS | 8 fingers of 1.8 um, L 0.13 um, 400 uA | main N density; source on its own VSS tap beside XMDN, not on the CS source rail |
| Replica P | XMRP, drain R, gate BP, source VDD | 8 fingers of 1.5 um, L 0.13 um, 400 uA | main P density; own VDD tap |
| Shift of R | XRSH from R to RS; sink XMSHN at RS; source XMSHP into R | rppd 20 kohm (w 0.5 um, l 39 um); 12.5 uA each, from NX and PX at L 1 um | RS = V(R) - 0.25 V, as the CMFB OTA's sense; the source returns the shift current so the replica's balance is not offset |
| Reference | port VREFS | VCMREF - 0.25 V from umara_ifload (XRSR and XMSHR) | the CMFB's own reference after its own shift; a gate load only |
| Servo OTA | copy of the CMFB error amplifier (pair, fold sinks, cascodes, mirror load) | pair 4 um / 0.5 um at 2 x 2.5 uA, the rest at the CMFB OTA's densities | the same input levels (0.07 to 0.43 V) work at every corner there; RS on the inverting input (the XM2 place), VREFS on the other |
| Dominant pole | XCSRV from SRV to VSS | cap_cmim 3 pF | sets the unity-gain frequency |
| P correction | pair XMQA (gate SRV, drain BP), XMQB (gate VMID, drain VDD) | NMOS L 1 um, gm/ID 15; tail 60 uA from NX | adds 0 to 60 uA to the P diode's sink |
| N correction | pair XMQC (gate SRV, drain BN), XMQD (gate VMID, drain VDD) | as the P pair; tail 60 uA from NX | takes 0 to 60 uA from the N diode's feed |
| Feed-forward | XMNXS 170 uA (w 27.2 um), XMPXS 230 uA (w 110.4 um) | with each pair balanced (30 uA a side) the diodes carry 200 uA as today | |
| Mid level | VMID: NMOS diode at the pairs' density on a 12 kohm rppd at 12.5 uA | about V_GS + 0.15 V | leaves each tail 0.15 V |
| Preset | transmission switch from SRV to VMID, on while EN is low | minimum devices | power-down holds the correction at zero |
| Port | VREFS on umara_gm and umara_ifload, wired in umara_rx | | umara_gm's layout gains one pin |

Each pair moves its diode by at most 30 uA, 15% of 200 uA, so the halves can be moved 15% apart in either
direction. The nominal need is 14% of the mean half at ss_hot (0.74 mA of 5.35 mA) split over the two
halves, 7% each, plus about 6% each for three sigma of mismatch. Both halves move, in opposite
directions, so the CS transconductance changes little. Correcting the P half alone would take 12% off it
at ss_cold, the corner whose gain binds.

## Sense of the loop

SRV up raises the P pair's current into BP's sink, so the P diode carries more, BP falls and both P
devices run more. The N pair takes more from BN's feed, so both N devices run less. The replica node R
rises, RS rises, and RS on the inverting input pulls SRV down. The loop is negative at DC. The stability
deck must print the loop phase at its lowest frequency as well as at the crossing, because a loop with
the inputs swapped reads a margin near 250 degrees in a deck of the cmfb kind.

## Gain and poles

Broken at SRV, between the OTA with its capacitor and the two pairs' gates,

    T(0) = A_ota x 4 g_c x r_R

with A_ota about 45 dB (the CMFB OTA's figure), g_c = gm/2 of a pair at 30 uA a side (0.23 mS), the
factor 4 from two pairs each moving a replica half twice the size of its diode, and r_R the replica
node's resistance, 1/(8/85 x G_cs) = 1.9 kohm at tt with G_cs = 5.5 mS (the cmfb samples' slope of
imbalance on IF common mode at tt). So 4 g_c r_R is 1.7 and T(0) about 50 dB. The unity-gain frequency
is gm_ota x 4 g_c x r_R / (2 pi x 3 pF) = 3.8 MHz at tt with gm_ota = 42 uS, and moves with r_R over
the corners, about 2 to 8 MHz. The other poles are the replica node with the shift resistor and the OTA's
input (about 160 MHz), the fold nodes (above 100 MHz) and BP and BN, where the diodes' 0.7 to 0.8 kohm
meet about 50 fF (several GHz). Behind the 4 kohm gate resistors the coupling capacitors load BP and BN
only above 10 MHz and then with 4 kohm. The expected phase margin is above 75 degrees.

The residue at the main devices is the OTA's offset and the shift's mismatch, about 3 mV together, times
G_cs, about 20 uA at tt.

## What it leaves

The kit draws a length shift of 2 nm for each instance whatever its size, so the replica and the main
devices differ by about 1.5% of L per half, and the servo does not see it. With the delvto term of an
8 finger replica, the imbalance left over mismatch is about 0.14 mA sigma at tt, against 0.25 mA today.
The budget of the record then gives, at ss_hot, a nominal margin of 905 - 630 - 248.5 x 0.17 = 233 mV,
a sigma of sqrt(34.8^2 + (248.5 x 0.14)^2) = 49 mV, and about 135 mV for the least of 8 samples at
2 sigma. At ss_cold XMCMFB keeps 0.83 mA nominal, so the loop stays closed with about five sigma to spare.

## Start-up and wake-up

In power-down SRV is held at VMID, the OTA's tail is off and BP and BN are clamped as today. When EN
rises the bias lines come up as today and the diodes start from their feed-forward 200 uA, so the CS
starts where it starts now. The servo then moves SRV by at most about 0.2 V: 5 uA into 3 pF slews that
in 0.12 us, and a 15% correction settles to 1% in about 2.7 time constants, 0.11 us at 3.8 MHz and 0.22 us
at 2 MHz. The wake figure, 1.70 us at ss_cold, should grow by no more than that. There is no second
state. The sense node R depends on BN, BP and VDD alone, each pair's range is limited, and a servo held
at either end leaves each half within 15% of its feed-forward current, with the CMFB still closed.

## Interaction with the CMFB loop

The servo senses neither the IF nodes nor XCS, and its reference VREFS depends on VCMREF alone, so no
path leads from the CMFB back into the servo and none from the servo's sense into the CMFB. The servo's
moves reach the CMFB only as a change of load current at XCS, which the CMFB, at 5 to 33 MHz, follows.
The cmfb deck runs with the servo closed, and its phase margin row covers any coupling through the
supply. The servo runs the same in the trim search's and the nf bench's static states (GIP high alone,
LO low), because the replica sees no LO, so the AUX search and the headroom of M_CG there also see a
balanced CS.

## Benches and rows

- A servo deck breaks the loop at SRV with the L-C break and a dummy load as in the cmfb deck, at AUX
  codes 0 and 7, 1 kHz to 20 GHz. It prints the phase margin, the unity-gain frequency, the loop phase at
  1 kHz, each pair's share of its tail, and the saturation margins of the servo OTA's pair and tail.
- Own rows: servo phase margin at least 60 degrees at every corner, and each pair's share between 10
  and 90% of its tail over 8 samples at tt, ss_cold and ss_hot.
- Operating points from both presets (SRV at either rail) agree at every corner.
- Rows to hold: cmfb at tt, ss_cold and ss_hot with 8 samples and at ff_hot nominal, nf at tt with 8
  samples (4.38 dB, at most about 0.03 dB more), conv at tt and ss_cold (12.07 and 9.76 dB, at most 0.3
  dB less), wake at every corner (2 us), startup, trim, ipd at ff_hot (10 uA), s11, and the layout's
  DRC and LVS in the umara_gm sign-off.

## Cost

About 0.55 mA more at tt: the replica stack 0.4 mA, the shift, OTA and VMID about 55 uA, and 90 uA for
the pairs (the halves of each tail that do not pass through a diode, and the N feed's extra 30 uA). That
is about 0.65 mW, so the power at tt goes from 16.93 to about 17.6 mW. In umara_gm the replica's 16 fingers go beside XMDN and XMDP, the
OTA's 14 small devices into the bias rows, and the 3 pF (about 45 um square) into the capacitor row.
umara_gm, umara_ifload and umara_rx each gain the port VREFS.

## As built

The review found five faults, and the servo was built with each fix. The record "CS N to P balance
against the CMFB margin" gives the figures.

| Fix | As built |
|---|---|
| Start-up | XCSRV goes from SRV to VMID, and the preset XMSPS holds SRV on VMID in power-down, so the pairs start balanced |
| P correction in triode | XMQA feeds a PMOS diode (XMQPD), mirrored into an NMOS diode (XMQND) at about 0.4 V, mirrored 1:1 into BP (XMQNM) |
| Range | 90 uA tails, 45 uA a side at balance; the feed-forward mirrors are 237.5 uA (XMPXS) and 162.5 uA (XMNXS) |
| Residual | VCMREF is the port, and both OTA inputs are shifted inside umara_gm by matched 20 kohm resistors and sinks from NX, each shift current returned at its top node |
| Decks | the servo deck at the fused codes, the shares and saturation margins in the cmfb deck, both pair gates in the dummy load |

Further departures from the table above came out of the runs. The pairs' tails mirror a diode of
their own at a sixth of the NX density (XMQTD), because at the NX density they had 8 to 42 mV of
saturation margin. The capacitor is 5 pF, as 3 pF left 59 degrees of margin at ff_hot. The pairs
sit near 39% of their tails at tt, with feed-forward mirrors of 235 uA (XMPXS) and 165 uA (XMNXS),
because ss_hot needs about 25% more of each tail than tt. The wide pairs and mirrors leaked 4 uA at
ff_hot in power-down, so the pairs' VDD-side drains and the P fold sit on headers that open with EN
low, and XMQNM reaches BP through a series switch. The loop gain is taken between SRG - VMID and
SRV - VMID, because VMID carries the OTA's current through its own resistance.
