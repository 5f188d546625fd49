# Block benches at crossed corners

These runs were made on commit 7425279, with the quads as schematics and a VL sink of 40 x IBCM.

The four locked corners pair the slow transistors with worst-case passives at 1.08 V and the fast
transistors with best-case passives at 1.32 V and 105 C. We ran the shortest bench of each analog
block once at twelve crossings of process, passives, supply and temperature that these corners
leave out, to see whether a block stops working there. `make crossed` runs them from the list of
crossings in tools/crossed.py, at most three runs at a time, in 7 minutes on this machine. Where a
locked corner has the crossing's process and passives, the script calls
`signoff sim signoff/umara.toml startup iref cmfb s11 --corner C --at vdd=V --at temp=T --samples 0 -j 1 --out build/crossed/NAME`
with ss_cold or ff_hot as C. Elsewhere it writes the model header itself (`crossing_header` in
tools/spice.py) and runs the same deck or command that signoff would, with the header and the cell
netlist passed in SIGNOFF_HEADER and SIGNOFF_NETLIST. benches/blocks/lobuf.sp always runs on that
header. Every run uses the schematics without mismatch, and the receiver benches use the trim codes
searched at 27 C and 1.2 V on the crossing's process. The kit has no skewed diode models, so sf and
fs take the typical diodes, as signoff does. The figures of every run are in
build/crossed/figures.csv.

## umara_bias start-up (startup.sp)

Start-up is limited to at most 2 us (reference_startup). ITEST is the final current of reference A
at TRIM_BIAS code 8.

| Crossing | Start-up (us) | ITEST at code 8 (uA) |
|---|---|---|
| ss, 1.32 V, -40 C, wcs | 0.160 | 16.7 |
| ss, 1.32 V, 105 C, wcs | 0.197 | 30.7 |
| ff, 1.08 V, 105 C, bcs | 0.210 | 40.4 |
| ff, 1.32 V, -40 C, bcs | 0.134 | 21.2 |
| ff, 1.08 V, -40 C, bcs | 0.160 | 21.1 |
| ss, 1.08 V, 105 C, bcs | 0.263 | 40.7 |
| ss, 1.08 V, -40 C, bcs | 0.169 | 21.7 |
| ff, 1.32 V, 105 C, wcs | 0.219 | 30.4 |
| sf, 1.08 V, -40 C, typ | 0.171 | 18.7 |
| sf, 1.08 V, 105 C, typ | 0.225 | 34.9 |
| fs, 1.08 V, -40 C, typ | 0.178 | 18.4 |
| fs, 1.08 V, 105 C, typ | 0.243 | 34.6 |

## umara_bias reference current (iref)

The reference_current row holds at 27 C only, so the error at these temperatures is not judged.
It shows how far ITEST moves from 25 uA after trim (0.73 to 0.75 times at -40 C, 1.37 to 1.42
times at 105 C), which the block benches model as 0.75 and 1.35 times. The step per LSB is the
stretch row trim_step_every_corner (at most 4%).

| Crossing | TRIM_BIAS | ITEST (uA) | Error from 25 uA (%) | Step per LSB (%) |
|---|---|---|---|---|
| ss, 1.32 V, -40 C, wcs | 12 | 18.8 | 24.7 | 3.32 |
| ss, 1.32 V, 105 C, wcs | 12 | 34.8 | 39.4 | 3.32 |
| ff, 1.08 V, 105 C, bcs | 3 | 34.9 | 39.5 | 2.83 |
| ff, 1.32 V, -40 C, bcs | 3 | 18.4 | 26.6 | 2.83 |
| ff, 1.08 V, -40 C, bcs | 3 | 18.3 | 27.0 | 2.83 |
| ss, 1.08 V, 105 C, bcs | 2 | 34.3 | 37.3 | 2.80 |
| ss, 1.08 V, -40 C, bcs | 2 | 18.3 | 26.7 | 2.80 |
| ff, 1.32 V, 105 C, wcs | 13 | 35.5 | 42.2 | 3.38 |
| sf, 1.08 V, -40 C, typ | 8 | 18.7 | 25.2 | 3.10 |
| sf, 1.08 V, 105 C, typ | 8 | 34.9 | 39.8 | 3.10 |
| fs, 1.08 V, -40 C, typ | 8 | 18.4 | 26.4 | 3.08 |
| fs, 1.08 V, 105 C, typ | 8 | 34.6 | 38.6 | 3.08 |

## umara_ifload in the receiver (cmfb)

The phase margin must be at least 45 deg (cmfb_stability) and the OTA saturation margin at least
50 mV (cmfb_ota_margin).

| Crossing | Phase margin (deg) | Unity gain (MHz) | Gain at 1 kHz (dB) | OTA saturation margin (mV) | VDD minus VL (mV) |
|---|---|---|---|---|---|
| ss, 1.32 V, -40 C, wcs | 80.3 | 5.3 | 47.6 | 349 | 1040 |
| ss, 1.32 V, 105 C, wcs | 122.5 | 14.7 | 53.2 | 319 | 519 |
| ff, 1.08 V, 105 C, bcs | 102.0 | 13.2 | 49.0 | 198 | 447 |
| ff, 1.32 V, -40 C, bcs | run failed |  |  |  |  |
| ff, 1.08 V, -40 C, bcs | 71.5 | 5.7 | 44.1 | 239 | 860 |
| ss, 1.08 V, 105 C, bcs | 106.9 | 13.7 | 50.4 | 199 | 486 |
| ss, 1.08 V, -40 C, bcs | 74.0 | 2.8 | 38.8 | 328 | 895 |
| ff, 1.32 V, 105 C, wcs | 119.3 | 14.0 | 51.5 | 207 | 434 |
| sf, 1.08 V, -40 C, typ | 75.3 | 4.3 | 43.1 | 263 | 851 |
| sf, 1.08 V, 105 C, typ | 119.1 | 16.2 | 51.1 | 169 | 365 |
| fs, 1.08 V, -40 C, typ | 87.4 | 9.0 | 51.9 | 354 | 821 |
| fs, 1.08 V, 105 C, typ | 117.4 | 13.9 | 50.2 | 122 | 323 |

## umara_gm with umara_quad (s11)

Worst S11 from 0.5 to 2.5 GHz must be at most -8 dB (s11), and V_DS of M_CG at least 120 mV
(cg_headroom_s11).

| Crossing | Worst S11 (dB) | V_DS of M_CG (mV) | TRIM_BIAS | AUX |
|---|---|---|---|---|
| ss, 1.32 V, -40 C, wcs | -9.51 | 175 | 12 | 5 |
| ss, 1.32 V, 105 C, wcs | -9.62 | 257 | 12 | 5 |
| ff, 1.08 V, 105 C, bcs | -9.62 | 215 | 3 | 3 |
| ff, 1.32 V, -40 C, bcs | -9.83 | 168 | 3 | 3 |
| ff, 1.08 V, -40 C, bcs | -9.37 | 140 | 3 | 3 |
| ss, 1.08 V, 105 C, bcs | -9.07 | 228 | 2 | 5 |
| ss, 1.08 V, -40 C, bcs | -9.02 | 142 | 2 | 5 |
| ff, 1.32 V, 105 C, wcs | -9.83 | 247 | 13 | 3 |
| sf, 1.08 V, -40 C, typ | -9.00 | 159 | 8 | 5 |
| sf, 1.08 V, 105 C, typ | -8.10 | 255 | 8 | 5 |
| fs, 1.08 V, -40 C, typ | -9.10 | 149 | 8 | 4 |
| fs, 1.08 V, 105 C, typ | -9.18 | 230 | 8 | 4 |

## umara_lobuf (blocks/lobuf.sp)

No row of the specification covers the LO buffer alone, so these figures are only recorded. A
negative overlap is a gap between one phase falling and the next rising.

| Crossing | Duty (%) | On-time (ps) | Overlap (ps) | Rise (ps) | Fall (ps) | Power (mW) | Power-down (uA) |
|---|---|---|---|---|---|---|---|
| ss, 1.32 V, -40 C, wcs | 25.2 | 85.6 | 0.7 | 35.3 | 33.2 | 8.96 | 0.003 |
| ss, 1.32 V, 105 C, wcs | 25.4 | 87.7 | 1.6 | 42.7 | 40.2 | 8.94 | 0.057 |
| ff, 1.08 V, 105 C, bcs | 24.2 | 77.5 | -3.3 | 39.3 | 39.8 | 6.19 | 1.782 |
| ff, 1.32 V, -40 C, bcs | 24.9 | 93.6 | -0.3 | 29.5 | 27.3 | 9.80 | 0.034 |
| ff, 1.08 V, -40 C, bcs | 23.9 | 71.6 | -4.8 | 34.4 | 34.8 | 6.14 | 0.015 |
| ss, 1.08 V, 105 C, bcs | 22.5 | 46.7 | -10.6 | 48.2 | 52.0 | 5.34 | 0.044 |
| ss, 1.08 V, -40 C, bcs | 22.3 | 39.7 | -11.4 | 43.0 | 47.4 | 5.35 | 0.001 |
| ff, 1.32 V, 105 C, wcs | 25.2 | 96.5 | 1.0 | 34.5 | 33.2 | 9.98 | 2.148 |
| sf, 1.08 V, -40 C, typ | 22.9 | 52.4 | -8.6 | 36.2 | 42.6 | 5.73 | 0.006 |
| sf, 1.08 V, 105 C, typ | 23.5 | 61.7 | -6.2 | 41.2 | 46.9 | 5.75 | 0.686 |
| fs, 1.08 V, -40 C, typ | 23.7 | 61.1 | -5.4 | 43.5 | 38.1 | 5.85 | 0.004 |
| fs, 1.08 V, 105 C, typ | 23.8 | 67.7 | -4.9 | 50.0 | 43.0 | 5.85 | 0.201 |

## Missed limits and failed runs

- The CMFB loop is railed at ff, 1.32 V, -40 C, bcs. The cmfb run stopped with "Error: the CMFB
  loop gain never crosses 0 dB (gain 2.60079E-05 at 1 kHz)", so phase_margin_deg has no figure
  against at least 45 deg (cmfb_stability). Before the AC analysis the bench printed
  ota_sat_margin_mv = -106 mV against at least 50 mV (cmfb_ota_margin), with XML2 in triode and the
  OTA output 21 mV below VDD. An extra operating point of the same deck shows the feedback PMOS off
  (2.6 nA), so the whole VL sink current (0.69 mA) comes from the IF nodes through R_L, and VL sits
  at 256 mV, below the IF common mode of 380 mV. The common mode stays 22 mV above VCMREF (358 mV),
  and the loop has no PMOS current left to reduce. At 1.08 V and otherwise the same crossing the
  loop holds 71.5 deg and 239 mV. Mended: the VL sink went back to 48 x IBCM, and the cmfb bench at
  ff, 1.32 V, -40 C, bcs (`signoff sim signoff/umara.toml cmfb --corner ff_hot --at temp=-40`) then
  gave 72.7 deg and an OTA saturation margin of 194 mV.
- No other run failed and no other figure missed its row. The closest were S11 of -8.10 dB at sf,
  1.08 V, 105 C, typ (at most -8 dB) and V_DS of M_CG of 140 mV at ff, 1.08 V, -40 C, bcs (at
  least 120 mV).

## Rerun with the drawn transconductor

`make crossed` ran again on commit 76929f0, after umara_gm was drawn with wider CS fingers and
keyed to its layout in signoff/umara.toml. The five crossings that go through `signoff sim` (ss
and ff at the locked corners' passives) now simulate both drawn blocks extracted, and the seven
that run on a written header still use the schematics, so the two groups differ by the drawn
wiring at RFIN. Start-up, iref, cmfb and lobuf met every row at every crossing (least CMFB phase
margin 73.9 deg at ff, 1.08 V, -40 C, bcs, least OTA saturation margin 116 mV at fs, 1.08 V,
105 C, typ). S11 missed -8 dB at the five extracted crossings, from -7.28 dB at ff, 1.08 V,
-40 C, bcs to -7.66 dB at ff, 1.32 V, -40 C, bcs, as it does at the locked corners (signoff/pending,
row s11). The schematic crossings gave -8.19 to -9.81 dB.

## Not run

- The locked corners tt, ss_cold, ss_hot and ff_hot, whose figures are in the README.
- Typical transistors at the supply and temperature extremes, sf and fs at 1.32 V or with bcs or
  wcs passives, ss with bcs at 1.32 V, and ff with wcs at 1.08 V or -40 C.
- The longer benches conv, nf, wake and ipd, and the block decks gm_op, gm_nf, gm_port, ifload_op
  and conv_fast.
- Mismatch samples, and with them the reference_current row at 27 C.
