# Merged fingers that lost the kit's fringe capacitance

The first cut of `layout/merge_fingers.py` wrote each device of the drawn blocks as one
instance with the fingers' widths and finger counts summed (w=144u ng=36 for a CS-side
switch), and junction areas and perimeters summed. signoff matched it to the schematic, but
the static S11 at tt came out at -8.465 dB against -7.611 dB from Magic's finger-by-finger
netlist (`signoff sim signoff/umara.toml s11 --corner tt`, both on the same GDS, the same
trim codes and the same operating point: V(RFIN) 269.02 mV, V_DS of M_CG 185.54 mV).

## Cause

The kit's PSP parameters divide the outer fringe capacitance per um of width by the finger
count (`cfrw = 2e-16 / ng` in the lv NMOS and PMOS parameter sets), while PSP multiplies the
per-finger figure by the finger count again. One device of ng fingers therefore carries the
outer fringe of a single finger, and ng devices of one finger carry it ng times. An ngspice
run of one NMOS at L 0.18 um, V_GS 0.7 V and V_DS 0.6 V at tt gave 100.2 fF at the drain at
2.4 GHz for 36 fingers of 4 um, 71.4 fF for w=144u ng=36 with the same total areas, and
100.2 fF again for w=4u m=36. Magic's netlist gives every finger ng=1, so the merged netlist
must keep that.

## Fix

The merge writes each device as one finger with m, the count of its fingers, and each copy
carries the mean of the fingers' areas and perimeters on the net each sits on (their sums
are Magic's). Fingers of another width, length or finger count, or whose areas the kit
computes itself (as = 0, Magic's dummies), stay apart. The same s11 run then gave -7.611 dB,
equal to the finger-by-finger netlist to the last printed digit, in 38 s of one core against
2 min 29 s. The kit's mismatch scales its threshold spread with sqrt(m w l), so a merged
device draws as its fingers do together, although from one draw. The test
`test_merged_device_simulates_as_its_fingers` in `tests/test_merge_fingers.py` holds twelve
fingers against their merged line and against the summed form in the kit's models.
