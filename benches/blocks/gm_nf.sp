gm_nf: umara_gm and umara_quad noise figure at 2.4 GHz, GIP high only

Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vaux0 aux0 0 0
Vaux1 aux1 0 0
Vaux2 aux2 0 {vdd}

* bias block stand-ins, scaled in the control block like the constant-gm reference
Ibcg vdd ibcg 25u
Ibcsn vdd ibcsn 25u
Ibcsp ibcsp 0 25u

* GIP high, the other phases low
Vgip gip 0 {vdd}
Vgin gin 0 0
Vgqp gqp 0 0
Vgqn gqn 0 0

* IF load stand-ins; the control block sets VL as the CMFB would,
* V(RFIN) + 0.23 V switch replica + (I_CG - I_bleed) / 4 x R_L
Vl vl 0 0.55
Rlip vl ifip 800
Rlin vl ifin 800
Rlqp vl ifqp 800
Rlqn vl ifqn 800
Clip ifip 0 5p
Clin ifin 0 5p
Clqp ifqp 0 5p
Clqn ifqn 0 5p

* next stage: 1 pF per pin, 20 kohm per pair
Cifip ifip 0 1p
Cifin ifin 0 1p
Cifqp ifqp 0 1p
Cifqn ifqn 0 1p
Rifi ifip ifin 20k
Rifq ifqp ifqn 20k

* 50 ohm source, DC block, pad; the control block holds Rsource at 290 K
Vrf src 0 dc 0 ac 1
Rsource src rfsrc 50
Cblock rfsrc rfin 100p
Cpad rfin 0 0.3p

Xgm rfin xcg xcs ibcg ibcsn ibcsp xcs aux0 aux1 aux2 en vdd 0 umara_gm
Xquad xcg xcs gip gin gqp gqn ifip ifin ifqp ifqn 0 umara_quad

.control
set num_threads=1

* 25 uA at 27 C, 0.75 times at -40 C and 1.35 times at 105 C.
* An instance reads its temperature only after the first analysis.
op
let tcircuit = @rsource[temp]
set tcircuit = "$&tcircuit"
if tcircuit > 27
  let ibias = 25e-6 * (1 + 0.35 * (tcircuit - 27) / 78)
else
  let ibias = 25e-6 * (1 - 0.25 * (27 - tcircuit) / 67)
end
set ibias = "$&ibias"
alter ibcg dc = $ibias
alter ibcsn dc = $ibias
alter ibcsp dc = $ibias
op
let vl_track = v(rfin) + 0.23 + (@n.xgm.xmcg.nsg13_lv_nmos[ids] - @n.xgm.xmbl.nsg13_lv_pmos[ids]) * 200
set vl_track = "$&vl_track"
alter vl dc = $vl_track
op
let vdd_minus_vl_mv = (v(vdd) - v(vl)) * 1000
echo "vdd_minus_vl_mv = $&vdd_minus_vl_mv"
let v_rfin_mv = v(rfin) * 1000
let vds_cg_mv = (v(xcg) - v(rfin)) * 1000
let v_ifin_mv = v(ifin) * 1000
echo "v_rfin_mv = $&v_rfin_mv"
echo "vds_cg_mv = $&vds_cg_mv"
echo "v_ifin_mv = $&v_ifin_mv"

* CS over CG path gain, the AUX trim reading
ac lin 1 100e6 100e6
let cs_cg_ratio = mag(v(ifin) - v(vl)) / mag(v(ifip) - v(vl))
echo "cs_cg_ratio = $&cs_cg_ratio"

* The instance temp parameter of a resistor does not set its noise temperature in
* ngspice 45 (it reads as temp + tnom), so we offset dtemp from the circuit temperature.
alter @rsource[dtemp] = 16.85 - $tcircuit
noise v(ifip, ifin) vrf lin 1 2.4e9 2.4e9
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
echo "nf_db = $&nf_db"
.endc
.end
