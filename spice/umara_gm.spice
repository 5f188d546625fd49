* umara_gm: common-gate match, current-reuse common-source sense, bleed, AUX slices
.subckt umara_gm RFIN XCG XCS IBCG IBCSN IBCSP VCMREF AUX0 AUX1 AUX2 EN VDD VSS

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
XMPXS BN PX VDD VDD sg13_lv_pmos w=112.84u l=1u ng=28 $ 235 uA, the N diode's 200 uA with the N pair at 39% of its tail
XMDN BN BN VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=4 $ 4 fingers as in an N unit, 50 uA each
XMLP IBCSP IBCSP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ 25 uA line diode, keeps the pin above 0.35 V at ss_hot
XMLPX NX IBCSP VDD VDD sg13_lv_pmos w=64u l=1u ng=16 $ 8 x, 200 uA
XMNXD NX NX VSS VSS sg13_lv_nmos w=32u l=1u ng=8 $ 200 uA diode
XMNXS BP NX VSS VSS sg13_lv_nmos w=26.4u l=1u ng=8 $ 165 uA, the P diode's 200 uA with the P pair at 39% of its tail
XMDP BP BP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 $ 4 fingers as in a P unit, 50 uA each

* CS balance servo
* A replica of 8 N and 8 P fingers on BN and BP sits at the main devices' bias. The
* OTA holds its drain RD at VCMREF, the IF common mode the CMFB sets, by moving the two
* diodes' currents in opposite directions through two pairs of limited range. The
* diodes keep their feed-forward currents, so a railed servo leaves each diode between
* 70 and 130% of its 200 uA.
XMRN RD BN VSS VSS sg13_lv_nmos w=14.4u l=0.13u ng=8 $ 8 fingers at the main N density, 400 uA
XMRP RD BP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=8 $ 8 fingers at the main P density

* servo bias line, all from NX so the shifts match
XMSLN SL NX VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 12.5 uA at the NX diode's density
XMSLP SL SL VDD VDD sg13_lv_pmos w=12u l=1u ng=4 $ 12.5 uA diode at half the PX diode's density, for the OTA tail's headroom at ss_hot

* input shifts
* Both OTA inputs sit 0.25 V below RD and VCMREF, as the CMFB compares its own. Each
* shift current is returned at its top node, so neither the replica nor VCMREF is loaded.
XMSSR RD SL VDD VDD sg13_lv_pmos w=12u l=1u ng=4 $ 12.5 uA into RD
XRSHR RD RDS VSS rppd w=0.5u l=39.2u $ 20 kohm, 0.25 V
XMSKR RDS NX VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 12.5 uA
XMSSV VCMREF SL VDD VDD sg13_lv_pmos w=12u l=1u ng=4 $ 12.5 uA into VCMREF
XRSHV VCMREF VRS VSS rppd w=0.5u l=39.2u $ 20 kohm, matched to XRSHR
XMSKV VRS NX VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 12.5 uA, matched to XMSKR

* servo OTA, the CMFB's folded cascode at a fifth of its current
XMSTL ST SL VDD VDD sg13_lv_pmos w=4.8u l=1u ng=2 $ 5 uA tail
XMSA FA VRS ST VDD sg13_lv_pmos w=8u l=1u ng=2 $ 2.5 uA, weak inversion; 8 um2 for its offset
XMSB FB RDS ST VDD sg13_lv_pmos w=8u l=1u ng=2 $ matched to XMSA, the inverting input
XMSFF FD SL VDD VDD sg13_lv_pmos w=3.6u l=1u ng=1 $ 3.75 uA into the fold diode
XMSFD FD FD VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ fold diode, long for the sinks' match
XMSFA FA FD VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ 3.75 uA fold sink
XMSFB FB FD VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ matched to XMSFA
XMSCA XA VMID FA VSS sg13_lv_nmos w=1.2u l=0.5u ng=1 $ 1.25 uA at the VMID diode's density, so the fold nodes sit near 0.25 V
XMSCB SRV VMID FB VSS sg13_lv_nmos w=1.2u l=0.5u ng=1 $ matched to XMSCA
XMSLA XA XA VDD VDD sg13_lv_pmos w=1.6u l=1u ng=1 $ mirror load, long L for the OTA's gain
XMSLB SRV XA VDD VDD sg13_lv_pmos w=1.6u l=1u ng=1 $ matched to XMSLA

* dominant pole
* The capacitor goes to VMID rather than VSS: with the preset the pairs then start
* balanced at wake-up while VMID climbs.
XCSRV SRV VMID cap_cmim w=57.7u l=57.7u $ 5 pF, the servo crossing at 2 to 5 MHz for 60 degrees of margin at ff_hot
XRSRV SRV SRG VSS rppd w=1u l=2u $ 580 ohm link, where the servo deck breaks the loop
XMSPS SRV ENB VMID VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ preset, SRV on VMID in power-down

* mid level of the pairs
XMSMS VMID SL VDD VDD sg13_lv_pmos w=12u l=1u ng=4 $ 12.5 uA
XRMID VMID VMR VSS rppd w=0.5u l=39.2u $ 20 kohm, 0.25 V over the diode for the pairs' tails
XMSMD VMR VMR VSS VSS sg13_lv_nmos w=12u l=0.5u ng=4 $ 12.5 uA at the pairs' density

* correction pairs, 90 uA tails, 35 uA on the SRV side at tt
* The tails mirror a diode of their own at a sixth of the NX density, because at
* the NX density they need 0.27 V at ss_hot and the pairs' drains then leave saturation.
* In power-down the pairs' drains and the P fold lose their supply, because the wide pairs
* and mirrors leak several uA at ff_hot with VDD across them.
XMQHN QVN ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ header for the pairs' VDD-side drains, whose level does not matter
XMQHP QVP ENB VDD VDD sg13_lv_pmos w=14.4u l=0.13u ng=8 $ header for the P fold, about 5 mV at 90 uA
XMQTF TB SL VDD VDD sg13_lv_pmos w=12u l=1u ng=4 $ 12.5 uA
XMQTD TB TB VSS VSS sg13_lv_nmos w=12u l=1u ng=4 $ tail diode, 1.04 uA/um
XMQTN QTN TB VSS VSS sg13_lv_nmos w=86.4u l=1u ng=24 $ 90 uA tail
XMQC BN SRG QTN VSS sg13_lv_nmos w=43.2u l=0.5u ng=12 $ takes 0 to 90 uA from the N diode's feed
XMQD QVN VMID QTN VSS sg13_lv_nmos w=43.2u l=0.5u ng=12 $ matched to XMQC
XMQTP QTP TB VSS VSS sg13_lv_nmos w=86.4u l=1u ng=24 $ 90 uA tail
XMQA QP SRG QTP VSS sg13_lv_nmos w=43.2u l=0.5u ng=12 $ 0 to 90 uA, folded into the P diode's sink
XMQB QVN VMID QTP VSS sg13_lv_nmos w=43.2u l=0.5u ng=12 $ matched to XMQA

* P correction fold
* BP sits at 0.26 V at ss_hot, too low for a pair's drain, so the P correction comes
* through a PMOS and an NMOS mirror and reaches BP from a sink at a sixth of XMNXS's density.
XMQPD QP QP QVP VDD sg13_lv_pmos w=86.4u l=0.5u ng=24 $ 45 uA diode, short and at a quarter of the PX density, so QP keeps XMQA saturated at ss_hot
XMQPM QN QP QVP VDD sg13_lv_pmos w=86.4u l=0.5u ng=24 $ 1:1
XMQND QN QN VSS VSS sg13_lv_nmos w=43.2u l=1u ng=12 $ 45 uA diode at a sixth of the NX density, about 0.4 V
XMQNM QM QN VSS VSS sg13_lv_nmos w=43.2u l=1u ng=12 $ 1:1 into BP, saturated at 0.26 V
XMQSW BP EN QM VSS sg13_lv_nmos w=14.4u l=0.13u ng=8 $ series switch, about 4 mV at 60 uA; in power-down it stacks XMQNM's leakage from BP at VDD

* CS main pair, 13 units of 5 fingers each side
* Fingers of 1.8 and 1.5 um keep the drain stubs, and with them the drawn capacitance at XCS, to
* half of what 0.9 and 0.75 um fingers gave.
* We keep both devices narrow and dense: their gate and overlap capacitance, with the Miller gain
* to XCS, sets S11 at ss_cold, and at a fixed S11 more current buys more than more width.
XCCN RFIN GN cap_cmim w=51u l=51u $ 3.9 pF, keeps 95% of the RF at the gate
XRGN BN GN VSS rppd w=0.5u l=7.5u $ 4 kohm, tau 16 ns with the coupling capacitor
XMCSN XCS GN VSS VSS sg13_lv_nmos w=117u l=0.13u ng=65 $ gm/ID 9.4 at L 0.13 um, tt table (gamma 0.98); 50 uA per 1.8 um finger
XCCP RFIN GP cap_cmim w=51u l=51u $ 3.9 pF, keeps 95% of the RF at the gate
XRGP BP GP VSS rppd w=0.5u l=7.5u $ 4 kohm, tau 16 ns with the coupling capacitor
XMCSP XCS GP VDD VDD sg13_lv_pmos w=97.5u l=0.13u ng=65 $ gm/ID 5.9 at L 0.13 um, tt table (gamma 2.4); no denser, since the bias block's IBCSP sink is already 2% short at ss_hot

* AUX slices: each bit switches an N and a P slice together so the CS stays balanced.
* Each slice has its own coupling capacitor, because a series switch at the gate would add its noise.
* The slice gate resistors are 15 kohm: their noise reaches RFIN through the coupling capacitor, on or off.
XT0NN BN AUX0 SN0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ bias switch, carries no DC
XT0NP BN AUX0B SN0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ bias switch, carries no DC
XT0NO SN0 AUX0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ slice off clamp
XC0N RFIN G0N cap_cmim w=14.2u l=14.2u $ 1/13 of CCN
XR0N SN0 G0N VSS rppd w=0.5u l=29.3u $ 15 kohm, tau 4.5 ns with the coupling capacitor
XM0N XCS G0N VSS VSS sg13_lv_nmos w=9u l=0.13u ng=5 $ one N unit, 6% of g_CS
XT0PN BP AUX0 SP0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ bias switch, carries no DC
XT0PP BP AUX0B SP0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ bias switch, carries no DC
XT0PO SP0 AUX0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ slice off clamp
XC0P RFIN G0P cap_cmim w=14.2u l=14.2u $ 1/13 of CCP
XR0P SP0 G0P VSS rppd w=0.5u l=29.3u $ 15 kohm, tau 4.5 ns with the coupling capacitor
XM0P XCS G0P VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=5 $ one P unit

XT1NN BN AUX1 SN1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ bias switch, carries no DC
XT1NP BN AUX1B SN1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ bias switch, carries no DC
XT1NO SN1 AUX1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ slice off clamp
XC1N RFIN G1N cap_cmim w=20u l=20u $ 2/13 of CCN
XR1N SN1 G1N VSS rppd w=0.5u l=29.3u $ 15 kohm, tau 9 ns with the coupling capacitor
XM1N XCS G1N VSS VSS sg13_lv_nmos w=18u l=0.13u ng=10 $ two N units
XT1PN BP AUX1 SP1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ bias switch, carries no DC
XT1PP BP AUX1B SP1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ bias switch, carries no DC
XT1PO SP1 AUX1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ slice off clamp
XC1P RFIN G1P cap_cmim w=20u l=20u $ 2/13 of CCP
XR1P SP1 G1P VSS rppd w=0.5u l=29.3u $ 15 kohm, tau 9 ns with the coupling capacitor
XM1P XCS G1P VDD VDD sg13_lv_pmos w=15u l=0.13u ng=10 $ two P units

XT2NN BN AUX2 SN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ bias switch, carries no DC
XT2NP BN AUX2B SN2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ bias switch, carries no DC
XT2NO SN2 AUX2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ slice off clamp
XC2N RFIN G2N cap_cmim w=28.3u l=28.3u $ 4/13 of CCN
XR2N SN2 G2N VSS rppd w=0.5u l=29.3u $ 15 kohm, tau 18 ns with the coupling capacitor
XM2N XCS G2N VSS VSS sg13_lv_nmos w=36u l=0.13u ng=20 $ four N units
XT2PN BP AUX2 SP2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ bias switch, carries no DC
XT2PP BP AUX2B SP2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ bias switch, carries no DC
XT2PO SP2 AUX2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ slice off clamp
XC2P RFIN G2P cap_cmim w=28.3u l=28.3u $ 4/13 of CCP
XR2P SP2 G2P VSS rppd w=0.5u l=29.3u $ 15 kohm, tau 18 ns with the coupling capacitor
XM2P XCS G2P VDD VDD sg13_lv_pmos w=30u l=0.13u ng=20 $ four P units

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
XMKSL SL EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ clamp, servo currents off
XMKTB TB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ clamp; a floating TB mirrors its feed's leakage 7 times into the pairs
.ends umara_gm
