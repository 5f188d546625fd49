* umara_ifload: IF loads, common-mode sense and feedback
.subckt umara_ifload IFIP IFIN IFQP IFQN IBCM EN VDD VSS

* enable inverter
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u    ; logic, minimum
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; logic, minimum

* loads
XRLIP VL IFIP VSS rppd w=4u l=12.1u     ; R_L 800 ohm, 3 squares of 260 ohm plus ends; 1.6 kohm gave 1 dB more gain but railed the CMFB PMOS at ss_hot
XRLIN VL IFIN VSS rppd w=4u l=12.1u     ; R_L 800 ohm
XRLQP VL IFQP VSS rppd w=4u l=12.1u     ; R_L 800 ohm
XRLQN VL IFQN VSS rppd w=4u l=12.1u     ; R_L 800 ohm
XCLIP IFIP VSS cap_cmim w=58u l=58u     ; C_L 5 pF, IF pole near 35 MHz with R_L and the external 1 pF
XCLIN IFIN VSS cap_cmim w=58u l=58u     ; C_L 5 pF
XCLQP IFQP VSS cap_cmim w=58u l=58u     ; C_L 5 pF
XCLQN IFQN VSS cap_cmim w=58u l=58u     ; C_L 5 pF

* common-mode sense
XRSIP IFIP VCM VSS rppd w=0.5u l=157u   ; 80 kohm, 160 kohm across a pair costs 0.1 dB beside R_L
XRSIN IFIN VCM VSS rppd w=0.5u l=157u   ; 80 kohm
XRSQP IFQP VCM VSS rppd w=0.5u l=157u   ; 80 kohm
XRSQN IFQN VCM VSS rppd w=0.5u l=157u   ; 80 kohm
XCSIP IFIP VCM cap_cmim w=7u l=7u       ; 75 fF, keeps the sense node from adding a pole
XCSIN IFIN VCM cap_cmim w=7u l=7u       ; 75 fF
XCSQP IFQP VCM cap_cmim w=7u l=7u       ; 75 fF
XCSQN IFQN VCM cap_cmim w=7u l=7u       ; 75 fF

* VCM follows the IF nodes below about 9 MHz and VL above it. With every LO
* input low the IF common mode lags VL by the pole of R_L/4 with the IF
* capacitance (about 33 MHz), which falls at the loop's crossover. The bottom
* plate's substrate capacitance sits on VL rather than on the sense node.
XCFV VCM VL cap_cmim w=20u l=20u        ; 0.6 pF, 9 MHz with the sense resistors' 20 kohm; a larger one slows the common mode's tail after the LO starts

* bias mirrors from IBCM
XMBIAS IBCM IBCM VSS VSS sg13_lv_nmos w=4u l=1u ng=2      ; 25 uA diode, gm/ID 9 at L 1 um, tt table; pin at 0.44 V
XMSINK VL IBCM VSS VSS sg13_lv_nmos w=192u l=1u ng=96     ; 1.2 mA sink, 48 x the diode; the CS P half runs 0.43 mA above the N half at ss_cold, and at 40 x one mismatch sample there opened the loop
XMSHS VCM IBCM VSS VSS sg13_lv_nmos w=2u l=1u ng=1        ; 12.5 uA level shift of the sense node
XMSHR VREFS IBCM VSS VSS sg13_lv_nmos w=2u l=1u ng=1      ; 12.5 uA level shift of the reference
XMPB PBIAS IBCM VSS VSS sg13_lv_nmos w=2u l=1u ng=1       ; 12.5 uA into the PMOS diode
XMPD PBIAS PBIAS VDD VDD sg13_lv_pmos w=8u l=1u ng=4      ; gm/ID 10 at L 1 um, tt table, so the tail stays saturated at 0.25 V
XMTAIL TAIL PBIAS VDD VDD sg13_lv_pmos w=16u l=1u ng=8    ; 25 uA tail, 2 x the diode
XMFP FBIAS PBIAS VDD VDD sg13_lv_pmos w=8u l=1u ng=4      ; 12.5 uA into the fold sink diode
XMCP CBIAS PBIAS VDD VDD sg13_lv_pmos w=8u l=1u ng=4      ; 12.5 uA into the cascode bias
XMREF VCMREF PBIAS VDD VDD sg13_lv_pmos w=16u l=1u ng=8   ; 25 uA, replica 12.5 plus shift 12.5

* VCMREF replica
* XRREP copies V(RFIN), the constant-gm current times rppd, scaled up to 0.44 V
* at tt, so VCMREF also holds M_CG's V_DS margin and moves with I x R like the
* core. A 0.13 um switch replica turned off at 1.08 V and 105 C once its source
* rose to 0.6 V and railed VCMREF, so the replica is long and wide.
XMSW VCMREF VDD VRB VSS sg13_lv_nmos w=32u l=1u ng=16    ; switch replica, gate at VDD; at 8 um its 29 mV at ss_hot left the CMFB PMOS 40 mV of margin, at 32 um it drops about 8 mV there and VCMREF sits 21 mV lower
XRREP VRB VSS VSS rppd w=1u l=110u                         ; 28 kohm, 0.44 V at tt; at 32 kohm the common mode left the feedback PMOS in triode at ss_hot
XRSR1 VCMREF VREFS VSS rppd w=0.5u l=157u                  ; 4 x 80 kohm in parallel, the 0.25 V shift of VCM
XRSR2 VCMREF VREFS VSS rppd w=0.5u l=157u
XRSR3 VCMREF VREFS VSS rppd w=0.5u l=157u
XRSR4 VCMREF VREFS VSS rppd w=0.5u l=157u

* error amplifier
* We compare both inputs 0.25 V below the IF common mode, because a PMOS pair
* at 0.5 to 0.7 V would leave its tail no headroom at 1.08 V.
* The IF common mode sees only 100 to 250 ohm (the CS output through the
* quads), so the loop gain has to come from the OTA: a folded cascode whose
* high-impedance output drives the feedback PMOS gate directly.
XM1 F1 VCM TAIL TAIL sg13_lv_pmos w=20u l=0.5u ng=4       ; 12.5 uA, gm/ID 17 at L 0.5 um, tt table, own well
XM2 F2 VREFS TAIL TAIL sg13_lv_pmos w=20u l=0.5u ng=4     ; matched to XM1

* fold sinks and cascodes
* XMCB copies the cascode V_GS above XRCB, so the fold nodes sit at about
* 12.5 uA x 12 kohm, 0.15 to 0.23 V over the corners, and the output can
* still go down to 0.35 V.
XMFD FBIAS FBIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=4      ; 12.5 uA, gm/ID 16 at L 1 um, tt table; saturated at 0.1 V
XMF1 F1 FBIAS VSS VSS sg13_lv_nmos w=12u l=1u ng=6        ; 18.75 uA, 1.5 x the diode
XMF2 F2 FBIAS VSS VSS sg13_lv_nmos w=12u l=1u ng=6        ; 18.75 uA
XMCB CBIAS CBIAS CSRC VSS sg13_lv_nmos w=4u l=0.5u ng=2   ; 12.5 uA at the cascodes' density, gm/ID 15 at L 0.5 um, tt table
XRCB CSRC VSS VSS rppd w=0.5u l=23u                        ; 12 kohm
XMC1 X1 CBIAS F1 VSS sg13_lv_nmos w=2u l=0.5u ng=1        ; 6.25 uA, gm/ID 15 at L 0.5 um, tt table
XMC2 OTA CBIAS F2 VSS sg13_lv_nmos w=2u l=0.5u ng=1       ; 6.25 uA
XML1 X1 X1 VDD VDD sg13_lv_pmos w=8u l=1u ng=4            ; mirror load, gm/ID 12.5 at L 1 um, tt table (gds/ID 0.075)
XML2 OTA X1 VDD VDD sg13_lv_pmos w=8u l=1u ng=4           ; long L, its gds sets the OTA gain, 43 to 48 dB

* compensation
* The OTA output is the dominant pole, and XRZ puts a zero near 10 MHz. Above
* it the loop sees VL through XCFV, so it crosses over at 25 to 36 MHz with
* 58 degrees or more in every LO state.
XCC OTA CZ cap_cmim w=36.6u l=36.6u                        ; 2 pF
XRZ CZ VDD VSS rppd w=0.5u l=15.5u                         ; 8 kohm

* feedback PMOS
* The cmfb bench probes the loop between the link and the gate.
XRLINK OTA GATE VSS rppd w=1u l=2u                         ; 580 ohm link
XMCMFB VL GATE VDD VDD sg13_lv_pmos w=720u l=0.18u ng=480  ; wide for its V_DSsat: at ss_hot it carries about 2 mA with 0.26 V across it, where 576 um left 49 mV of margin

* power-down
XMOFFB IBCM ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; bias diode to VSS
XMOFFP PBIAS EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; PMOS mirrors off
XMOFFO OTA EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u          ; feedback PMOS off
XMPDIP IFIP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u          ; IF pull-down
XMPDIN IFIN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u          ; IF pull-down
XMPDQP IFQP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u          ; IF pull-down
XMPDQN IFQN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u          ; IF pull-down

* Estimated wire loads of the loop until the layout exists, 2 um Metal3 at
* 0.13 fF/um as in umara_rx: VL 200 um across the feedback PMOS, the loads and
* the sink, VCM 120 um over the sense network, GATE 100 um along the feedback
* PMOS, OTA 60 um
Cwire_vl VL VSS 26f
Cwire_vcm VCM VSS 16f
Cwire_gate GATE VSS 13f
Cwire_ota OTA VSS 8f

.ends umara_ifload
