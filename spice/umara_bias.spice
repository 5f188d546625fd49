* umara_bias: constant-gm reference with start-up, 4-bit trim and bias line mirrors
.subckt umara_bias EN TRIM0 TRIM1 TRIM2 TRIM3 IBCG IBCSN IBCSP IBCM ITEST VDD VSS

* enable inverter
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u     ; minimum logic inverter
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; minimum logic inverter

* beta multiplier
XMP1 D1 VP VDD VDD sg13_lv_pmos w=24u l=1u ng=4     ; gm/ID 11 at 25 uA (tt operating point), same cell as every PMOS output
XMPC1 VN VPC D1 VDD sg13_lv_pmos w=32u l=1u ng=4    ; cascode holds the drain of XMP1 against VDD
XMNC1 VN VNC E1 VSS sg13_lv_nmos w=20u l=1u ng=2    ; low-voltage cascode diode, so XMN1, XMN2 and XMNP see the same drain voltage
XMN1 E1 VN VSS VSS sg13_lv_nmos w=14u l=2u ng=2     ; gm/ID 12 at 25 uA (tt operating point), moderate inversion keeps m near 1.5
XMP2 D2 VP VDD VDD sg13_lv_pmos w=24u l=1u ng=4     ; matches XMP1
XMPC2 VP VPC D2 VDD sg13_lv_pmos w=32u l=1u ng=4    ; low-voltage cascode diode, VP taken from its drain
XMNC2 C2 VNC E2 VSS sg13_lv_nmos w=40u l=2u ng=4    ; long cascode, halo NMOS drain conductance is 0.2/V without it
XMN2 E2 VN S VSS sg13_lv_nmos w=56u l=2u ng=8       ; four times XMN1, gm/ID 19
XMSW2 VP EN C2 VSS sg13_lv_nmos w=8u l=0.13u ng=2   ; cuts the 0.4 uA leak of XMN2 at ff_hot in power-down; long NMOS leak more here (Vth 0.13 V at L 2 um)

* trimmed resistor
* Each bit switch is scaled with its segment (Ron 2.6 ohm per unit), so the code steps stay equal.
XRB S T3 VSS rppd w=1u l=10.38u                     ; sets 25 uA at code 8 with the segments below
XR30 T3 R31 VSS rppd w=4u l=0.76u                   ; trim unit, 64 ohm, 2.0% of R at code 8
XR31 R31 R32 VSS rppd w=4u l=0.76u                  ; trim unit
XR32 R32 R33 VSS rppd w=4u l=0.76u                  ; trim unit
XR33 R33 R34 VSS rppd w=4u l=0.76u                  ; trim unit
XR34 R34 R35 VSS rppd w=4u l=0.76u                  ; trim unit
XR35 R35 R36 VSS rppd w=4u l=0.76u                  ; trim unit
XR36 R36 R37 VSS rppd w=4u l=0.76u                  ; trim unit
XR37 R37 T2 VSS rppd w=4u l=0.76u                   ; trim unit
XR20 T2 R21 VSS rppd w=4u l=0.76u                   ; trim unit
XR21 R21 R22 VSS rppd w=4u l=0.76u                  ; trim unit
XR22 R22 R23 VSS rppd w=4u l=0.76u                  ; trim unit
XR23 R23 T1 VSS rppd w=4u l=0.76u                   ; trim unit
XR10 T1 R11 VSS rppd w=4u l=0.76u                   ; trim unit
XR11 R11 T0 VSS rppd w=4u l=0.76u                   ; trim unit
XR00 T0 VSS VSS rppd w=4u l=0.76u                   ; trim unit
XMT3 T3 TRIM3 T2 VSS sg13_lv_nmos w=32u l=0.13u ng=8    ; one eighth of XMT0
XMT2 T2 TRIM2 T1 VSS sg13_lv_nmos w=64u l=0.13u ng=16   ; one quarter of XMT0
XMT1 T1 TRIM1 T0 VSS sg13_lv_nmos w=128u l=0.13u ng=32  ; one half of XMT0
XMT0 T0 TRIM0 VSS VSS sg13_lv_nmos w=256u l=0.13u ng=64 ; Ron 2.6 ohm, so its drift with VDD moves the current by 0.2% at code 8

* cascode gate bias
XMPBN VNC VP VDD VDD sg13_lv_pmos w=6u l=1u         ; a quarter of the core current
XMNB VNC VNC VSS VSS sg13_lv_nmos w=1.5u l=4u       ; VNC near 0.54 V splits the headroom of XMN2 and XMNC2 from ss -40 C to ss 105 C
XMPB VPC VPC VDD VDD sg13_lv_pmos w=2u l=4u         ; VPC about 0.79 V below VDD, leaves 0.26 V across the PMOS mirrors
XRPB VPC PB VSS rppd w=0.5u l=190u                  ; about 4 uA
XMPBS PB EN VSS VSS sg13_lv_nmos w=1u l=0.13u       ; opens the branch in power-down

* start-up
* X is precharged high in power-down and held there by XCS while VDD ramps, so XMS3 pulls VP
* down once EN rises. XMS2 empties X as soon as VN comes up, and nothing draws current after that.
XMSP X EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u        ; precharge, weak
XCS VDD X cap_cmim w=8u l=8u                        ; about 0.1 pF, ten times the rest of X
XMS2 X VN VSS VSS sg13_lv_nmos w=1u l=1u            ; discharges X once the core runs; long for its low Vth at ss -40 C, 20 nA leak at ff_hot
XMS3 VP X SE VSS sg13_lv_nmos w=2u l=0.5u           ; start-up kick into VP
XMSE SE EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; no kick in power-down, minimum size because X stays high there

* power-down clamps
XMU1 VP EN VDD VDD sg13_lv_pmos w=1u l=0.13u        ; PMOS gates to VDD
XMU2 VPC EN VDD VDD sg13_lv_pmos w=1u l=0.13u       ; PMOS cascode gates to VDD
XMD1 VN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u       ; NMOS gates to VSS
XMD2 VNC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u      ; NMOS cascode gates to VSS

* outputs
XMPG DG VP VDD VDD sg13_lv_pmos w=24u l=1u ng=4     ; 1:1 with XMP2
XMPCG IBCG VPC DG VDD sg13_lv_pmos w=32u l=1u ng=4  ; cascode, pin at 0.4 to 0.6 V
XMPS DS VP VDD VDD sg13_lv_pmos w=24u l=1u ng=4     ; 1:1 with XMP2
XMPCS IBCSN VPC DS VDD sg13_lv_pmos w=32u l=1u ng=4 ; cascode
XMPM DM VP VDD VDD sg13_lv_pmos w=24u l=1u ng=4     ; 1:1 with XMP2
XMPCM IBCM VPC DM VDD sg13_lv_pmos w=32u l=1u ng=4  ; cascode
XMPT DT VP VDD VDD sg13_lv_pmos w=24u l=1u ng=4     ; 1:1 with XMP2
XMPCT ITEST VPC DT VDD sg13_lv_pmos w=32u l=1u ng=4 ; cascode, pin held at 0.6 V
XMNP DP VN VSS VSS sg13_lv_nmos w=14u l=2u ng=2     ; 1:1 with XMN1
XMNCP CP VNC DP VSS sg13_lv_nmos w=20u l=1u ng=2   ; matches XMNC1, pin near VDD - 0.5 V
XMSWP IBCSP EN CP VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; keeps the gm block's PMOS diode from leaking through XMNP in power-down
.ends umara_bias
