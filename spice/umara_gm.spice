* umara_gm: common-gate match, current-reuse common-source sense, bleed, AUX slices
.subckt umara_gm RFIN XCG XCS IBCG IBCSN IBCSP AUX0 AUX1 AUX2 EN VDD VSS

* enable and AUX inverters
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter, minimum
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter, minimum
XMA0N AUX0B AUX0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter, minimum
XMA0P AUX0B AUX0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter, minimum
XMA1N AUX1B AUX1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter, minimum
XMA1P AUX1B AUX1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter, minimum
XMA2N AUX2B AUX2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter, minimum
XMA2P AUX2B AUX2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter, minimum

* IBCG diode and its two mirrors
XMDG IBCG IBCG VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ gm/ID 12 at L 0.5 um, tt table; long L for mirror match
XMNB PB IBCG VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ 1:1 with the IBCG diode
XMNF PR IBCG VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ 1:1 with the IBCG diode

* bleed into XCG, 35 units of the PB diode
XRPB VDD PBS VSS rppd w=1u l=30.7u $ 8 kohm, 0.2 V degeneration at 25 uA
XMPB PB PB PBS VDD sg13_lv_pmos w=2.8u l=0.3u ng=1 $ gm/ID 7.5 at L 0.3 um, between the 0.25 and 0.35 um rows of the tt table
XCPB PB VDD cap_cmim w=25.8u l=25.8u $ 1 pF, about 10 ns with the diode; keeps the reference noise out of the 35x copy
XRBL VDD BLS VSS rppd w=35u l=30.7u $ 35 units of the PB resistor, 0.23 kohm
XMBL XCG PB BLS VDD sg13_lv_pmos w=98u l=0.3u ng=35 $ 35/36 of I_CG, 0.88 to 0.96 after its Vds error; with GIP high V_DS of M_CG stays above 120 mV at ff_hot, where the reference runs at 1.6 times its 27 C current
* More degeneration does not fit: at ss_hot the bleed then leaves saturation and V_DS of M_CG with GIP high falls to 50 to 90 mV.

* CG replica, 1/36 of M_CG and 36 x R_B
XMPR PR PR VDD VDD sg13_lv_pmos w=6u l=0.3u ng=1 $ gm/ID 10 at L 0.3 um, between the 0.25 and 0.35 um rows of the tt table; no degeneration for headroom
XMPF VGR PR VDD VDD sg13_lv_pmos w=6u l=0.3u ng=1 $ 1:1 feed into the replica
XMR VGR VGR RS VSS sg13_lv_nmos w=5.1u l=0.13u ng=1 $ one finger of M_CG
XRR RS VSS VSS rppd w=1u l=41.5u $ 36 x R_B, 10.8 kohm

* CG gate filter
XRISO VGR VGC VSS rppd w=0.5u l=38.6u $ 20 kohm, with CDEC a 60 ns filter on the replica noise
XCDEC VGC VSS cap_cmim w=44.7u l=44.7u $ 3 pF, gate AC ground at 2.4 GHz

* common gate and input termination
XMCG XCG VGC RFIN VSS sg13_lv_nmos w=183.6u l=0.13u ng=36 $ gm/ID 16 at L 0.13 um, tt table; gm+gmb 16.2 mS at 0.92 mA
XRB RFIN VSS VSS rppd w=6u l=6.65u $ R_B 300 ohm

* CS bias diodes
* The CS gates take their bias from diodes of 7.2 and 6 um at 200 uA, eight times
* a single 25 uA finger's area, so its threshold mismatch no longer sets the N to P
* balance. The 25 uA
* lines are first multiplied by 8 in long, well-matched mirrors.
XMLN IBCSN IBCSN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ 25 uA line diode, gm/ID 9 at L 1 um, tt table
XMLNX PX IBCSN VSS VSS sg13_lv_nmos w=32u l=1u ng=8 $ 8 x, 200 uA
XMPXD PX PX VDD VDD sg13_lv_pmos w=96u l=1u ng=24 $ 200 uA diode, gm/ID 9 at L 1 um
XMPXS BN PX VDD VDD sg13_lv_pmos w=96u l=1u ng=24 $ 1:1, 200 uA into the N diode
XMDN BN BN VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=4 $ 4 fingers as in an N unit, 50 uA each
XMLP IBCSP IBCSP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ 25 uA line diode, keeps the pin above 0.35 V at ss_hot
XMLPX NX IBCSP VDD VDD sg13_lv_pmos w=64u l=1u ng=16 $ 8 x, 200 uA
XMNXD NX NX VSS VSS sg13_lv_nmos w=32u l=1u ng=8 $ 200 uA diode
XMNXS BP NX VSS VSS sg13_lv_nmos w=32u l=1u ng=8 $ 1:1, 200 uA from the P diode
XMDP BP BP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 $ 4 fingers as in a P unit, 50 uA each

* CS main pair, 13 units of 5 fingers each side
* Fingers of 1.8 and 1.5 um keep the drain stubs, and with them the drawn capacitance at XCS, to
* half of what 0.9 and 0.75 um fingers gave.
* We keep both devices narrow and dense: their gate and overlap capacitance, with the Miller gain
* to XCS, sets S11 at ss_cold, and at a fixed S11 more current buys more than more width.
XCCN RFIN GN cap_cmim w=63.3u l=63.3u $ 6 pF, 3.9 pF for the 13 main units and 0.3 pF per slice unit, whose gate-drain capacitance it also carries on or off
XRGN BN GN VSS rppd w=0.5u l=4.9u $ 2.6 kohm, tau 16 ns with the coupling capacitor, so the gates settle before the conv window at ss_hot
XMCSN XCS GN VSS VSS sg13_lv_nmos w=117u l=0.13u ng=65 $ gm/ID 9.4 at L 0.13 um, tt table (gamma 0.98); 50 uA per 1.8 um finger
XCCP RFIN GP cap_cmim w=63.3u l=63.3u $ 6 pF, as XCCN
XRGP BP GP VSS rppd w=0.5u l=4.9u $ 2.6 kohm, as XRGN
XMCSP XCS GP VDD VDD sg13_lv_pmos w=97.5u l=0.13u ng=65 $ gm/ID 5.9 at L 0.13 um, tt table (gamma 2.4); no denser, since the bias block's IBCSP sink is already 2% short at ss_hot

* AUX slices: each bit switches an N and a P slice together so the CS stays balanced.
* The slices share the main gate nets and are switched at their sources. Their own coupling
* capacitors, gate resistors and gate nets had put about 140 fF of wiring on RFIN.
* The source switches degenerate a slice by about 0.06 of its g_m (N) and 0.15 (P) at tt, so
* with the P half's gamma of 2.4 each adds about 6% to its slice's noise.
XS0N SN0 AUX0 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 $ source switch, about 26 ohm at tt
XM0N XCS GN SN0 VSS sg13_lv_nmos w=9u l=0.13u ng=5 $ one N unit, 6% of g_CS
XS0P SP0 AUX0B VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5 $ source switch, about 100 ohm at tt
XM0P XCS GP SP0 VDD sg13_lv_pmos w=7.5u l=0.13u ng=5 $ one P unit

XS1N SN1 AUX1 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12 $ source switch, 2 x XS0N
XM1N XCS GN SN1 VSS sg13_lv_nmos w=18u l=0.13u ng=10 $ two N units
XS1P SP1 AUX1B VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10 $ source switch, 2 x XS0P
XM1P XCS GP SP1 VDD sg13_lv_pmos w=15u l=0.13u ng=10 $ two P units

XS2N SN2 AUX2 VSS VSS sg13_lv_nmos w=96u l=0.13u ng=24 $ source switch, 4 x XS0N
XM2N XCS GN SN2 VSS sg13_lv_nmos w=36u l=0.13u ng=20 $ four N units
XS2P SP2 AUX2B VDD VDD sg13_lv_pmos w=80u l=0.13u ng=20 $ source switch, 4 x XS0P
XM2P XCS GP SP2 VDD sg13_lv_pmos w=30u l=0.13u ng=20 $ four P units

* power-down clamps; the CS gates follow their bias nodes through the gate resistors
XMKG IBCG ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ clamp, no DC when on
XMKB PB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ clamp, bleed off
XMKF PR EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ clamp, replica feed off
XMKR VGR ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ clamp
XMKC VGC ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ clamp, CG gate off in power-down
XMKN IBCSN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ clamp
XMKNB BN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ clamp
XMKNX NX ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ clamp
XMKP IBCSP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ clamp
XMKPB BP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ clamp
XMKPX PX EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ clamp
.ends umara_gm
