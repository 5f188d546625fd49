* umara_ifload: IF loads, common-mode sense and feedback
.subckt umara_ifload IFIP IFIN IFQP IFQN IBCM EN VDD VSS

* enable inverter
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u    ; logic, minimum
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; logic, minimum

* loads
XRLIP VL IFIP VSS rppd w=4u l=12.1u     ; R_L 800 ohm, 3 squares of 260 ohm plus ends
XRLIN VL IFIN VSS rppd w=4u l=12.1u     ; R_L 800 ohm
XRLQP VL IFQP VSS rppd w=4u l=12.1u     ; R_L 800 ohm
XRLQN VL IFQN VSS rppd w=4u l=12.1u     ; R_L 800 ohm
XCLIP IFIP VSS cap_cmim w=58u l=58u     ; C_L 5 pF, IF pole near 35 MHz with the external 1 pF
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

* bias mirrors from IBCM
XMBIAS IBCM IBCM VSS VSS sg13_lv_nmos w=4u l=1u ng=2      ; 25 uA diode, gm/ID 9 at L 1 um, tt table; pin at 0.44 V
XMSINK VL IBCM VSS VSS sg13_lv_nmos w=96u l=1u ng=48      ; 0.6 mA sink, 24 x the diode, above the worst CS surplus
XMSHS VCM IBCM VSS VSS sg13_lv_nmos w=2u l=1u ng=1        ; 12.5 uA level shift of the sense node
XMSHR VREFS IBCM VSS VSS sg13_lv_nmos w=2u l=1u ng=1      ; 12.5 uA level shift of the reference
XMPB PBIAS IBCM VSS VSS sg13_lv_nmos w=2u l=1u ng=1       ; 12.5 uA into the PMOS diode
XMPD PBIAS PBIAS VDD VDD sg13_lv_pmos w=8u l=1u ng=4      ; gm/ID 10 at L 1 um, tt table, so the tail stays saturated at 0.25 V
XMTAIL TAIL PBIAS VDD VDD sg13_lv_pmos w=32u l=1u ng=16   ; 50 uA tail, 4 x the diode
XMREF VCMREF PBIAS VDD VDD sg13_lv_pmos w=16u l=1u ng=8   ; 25 uA, replica 12.5 plus shift 12.5

* VCMREF replica
* XRREP copies V(RFIN), the constant-gm current times rppd, scaled up to 0.49 V
* at tt, so VCMREF also holds M_CG's V_DS margin and moves with I x R like the
* core. A 0.13 um switch replica turned off at 1.08 V and 105 C once its source
* rose to 0.6 V and railed VCMREF, so the replica is long and wide.
XMSW VCMREF VDD VRB VSS sg13_lv_nmos w=8u l=1u ng=4       ; switch replica, gate at VDD, 13 mV at tt, 29 mV at ss_hot
XRREP VRB VSS VSS rppd w=1u l=124u                         ; 32 kohm, 0.49 V at tt
XRSR1 VCMREF VREFS VSS rppd w=0.5u l=157u                  ; 4 x 80 kohm in parallel, the 0.25 V shift of VCM
XRSR2 VCMREF VREFS VSS rppd w=0.5u l=157u
XRSR3 VCMREF VREFS VSS rppd w=0.5u l=157u
XRSR4 VCMREF VREFS VSS rppd w=0.5u l=157u

* error amplifier
* We compare both inputs 0.25 V below the IF common mode, because a PMOS pair
* at 0.5 to 0.7 V would leave its tail no headroom at 1.08 V.
XM1 D1 VREFS TAIL TAIL sg13_lv_pmos w=10u l=0.5u ng=2     ; gm/ID 10 at L 0.5 um, tt table, own well; wider costs phase margin
XM2 D2 VCM TAIL TAIL sg13_lv_pmos w=10u l=0.5u ng=2       ; 25 uA, matched to XM1
XMD1 D1 D1 VSS VSS sg13_lv_nmos w=6u l=0.25u ng=3          ; diode load, gm/ID 18 at L 0.25 um, tt table; short L for the D-node pole
XMD2 D2 D2 VSS VSS sg13_lv_nmos w=6u l=0.25u ng=3          ; diode load
XMX1 D1 D2 VSS VSS sg13_lv_nmos w=4u l=0.25u ng=2          ; cross-coupled at 2/3 of the diode, triples the gain
XMX2 D2 D1 VSS VSS sg13_lv_nmos w=4u l=0.25u ng=2          ; cross-coupled
XMOUT OTA D2 VSS VSS sg13_lv_nmos w=10u l=0.25u ng=5        ; 5/3 x the diode share, a copy of the XM2 current
XMPO OTA OTA VDD VDD sg13_lv_pmos w=3u l=0.18u ng=2        ; output diode; L 0.18 um keeps the OTA-node pole near 230 MHz

* feedback PMOS
* The cmfb bench opens the loop here by scaling the link's m to 1e-9.
XRLINK OTA GATE VSS rppd w=1u l=2u                         ; 580 ohm link
XMCMFB VL GATE VDD VDD sg13_lv_pmos w=72u l=0.18u ng=48    ; 24 x XMPO, 0.6 mA balanced, gm/ID 9.5 at L 0.18 um, tt table

* power-down
XMOFFB IBCM ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; bias diode to VSS
XMOFFP PBIAS EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; PMOS mirrors off
XMOFFO OTA EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u          ; feedback PMOS off
XMPDIP IFIP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u          ; IF pull-down
XMPDIN IFIN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u          ; IF pull-down
XMPDQP IFQP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u          ; IF pull-down
XMPDQN IFQN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u          ; IF pull-down

.ends umara_ifload
