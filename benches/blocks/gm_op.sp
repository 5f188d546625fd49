gm_op: umara_gm and umara_quad operating point and match, all four phases high

Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vaux0 aux0 0 0
Vaux1 aux1 0 0
Vaux2 aux2 0 {vdd}

* bias block stand-ins, scaled in the control block like the constant-gm reference
Ibcg vdd ibcg 25u
Ibcsn vdd ibcsn 25u
Ibcsp ibcsp 0 25u

* all four phases high, the running average
Vlo lo 0 {vdd}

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

* 50 ohm source, DC block, pad
Vrf src 0 dc 0 ac 1
Rsource src rfsrc 50
Cblock rfsrc rfin 100p
Cpad rfin 0 0.3p

Xgm rfin xcg xcs ibcg ibcsn ibcsp xcs aux0 aux1 aux2 en vdd 0 umara_gm
Xquad xcg xcs lo lo lo lo ifip ifin ifqp ifqn 0 umara_quad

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
let i_cg_ma = @n.xgm.xmcg.nsg13_lv_nmos[ids] * 1000
let i_bleed_ma = @n.xgm.xmbl.nsg13_lv_pmos[ids] * 1000
let i_csn_ma = (@n.xgm.xmcsn.nsg13_lv_nmos[ids] + @n.xgm.xm2n.nsg13_lv_nmos[ids]) * 1000
let i_csp_ma = (@n.xgm.xmcsp.nsg13_lv_pmos[ids] + @n.xgm.xm2p.nsg13_lv_pmos[ids]) * 1000
let g_cg_ms = (@n.xgm.xmcg.nsg13_lv_nmos[gm] + @n.xgm.xmcg.nsg13_lv_nmos[gmb]) * 1000
let g_csn_ms = (@n.xgm.xmcsn.nsg13_lv_nmos[gm] + @n.xgm.xm2n.nsg13_lv_nmos[gm]) * 1000
let g_csp_ms = (@n.xgm.xmcsp.nsg13_lv_pmos[gm] + @n.xgm.xm2p.nsg13_lv_pmos[gm]) * 1000
let g_cs_ms = g_csn_ms + g_csp_ms
let v_ibcg_mv = v(ibcg) * 1000
let v_ibcsn_mv = v(ibcsn) * 1000
let v_ibcsp_mv = v(ibcsp) * 1000
let v_vgc_mv = v(xgm.vgc) * 1000
let v_xcs_mv = v(xcs) * 1000
let v_xcg_mv = v(xcg) * 1000
let i_vdd_ma = -i(vsup) * 1000
echo "v_rfin_mv = $&v_rfin_mv"
echo "vds_cg_mv = $&vds_cg_mv"
echo "i_cg_ma = $&i_cg_ma"
echo "i_bleed_ma = $&i_bleed_ma"
echo "i_csn_ma = $&i_csn_ma"
echo "i_csp_ma = $&i_csp_ma"
echo "g_cg_ms = $&g_cg_ms"
echo "g_csn_ms = $&g_csn_ms"
echo "g_csp_ms = $&g_csp_ms"
echo "g_cs_ms = $&g_cs_ms"
echo "v_ibcg_mv = $&v_ibcg_mv"
echo "v_ibcsn_mv = $&v_ibcsn_mv"
echo "v_ibcsp_mv = $&v_ibcsp_mv"
echo "v_cg_gate_mv = $&v_vgc_mv"
echo "v_xcg_mv = $&v_xcg_mv"
echo "v_xcs_mv = $&v_xcs_mv"
echo "i_vdd_ma = $&i_vdd_ma"
let d4 = i_csn_ma - i_csp_ma
echo "cs_imbalance_code4_ma = $&d4"
let supply = v(vdd)
set supply = "$&supply"

* reference plane ahead of the DC block, source EMF 1 V
ac lin 201 0.5e9 2.5e9
let s11 = db(2 * v(rfsrc) - 1)
meas ac s11_max max s11
echo "s11_max_db = $&s11_max"
let zin = v(rfin) / (v(src) - v(rfsrc)) * 50
let y = 1 / zin
let cin = imag(y) / (2 * pi * frequency)
meas ac c_rfin find cin at=2.4e9
let c_macro_ff = c_rfin * 1e15 - 300
echo "c_macro_ff = $&c_macro_ff"

* CS balance at AUX codes 0 and 7 (code 4 above)
alter vaux2 dc = 0
op
let in0 = (@n.xgm.xmcsn.nsg13_lv_nmos[ids]) * 1000
let ip0 = (@n.xgm.xmcsp.nsg13_lv_pmos[ids]) * 1000
let d0 = in0 - ip0
let g0 = (@n.xgm.xmcsn.nsg13_lv_nmos[gm] + @n.xgm.xmcsp.nsg13_lv_pmos[gm]) * 1000
echo "cs_imbalance_code0_ma = $&d0"
echo "g_cs_code0_ms = $&g0"
alter vaux0 dc = $supply
alter vaux1 dc = $supply
alter vaux2 dc = $supply
op
let in7 = (@n.xgm.xmcsn.nsg13_lv_nmos[ids] + @n.xgm.xm0n.nsg13_lv_nmos[ids] + @n.xgm.xm1n.nsg13_lv_nmos[ids] + @n.xgm.xm2n.nsg13_lv_nmos[ids]) * 1000
let ip7 = (@n.xgm.xmcsp.nsg13_lv_pmos[ids] + @n.xgm.xm0p.nsg13_lv_pmos[ids] + @n.xgm.xm1p.nsg13_lv_pmos[ids] + @n.xgm.xm2p.nsg13_lv_pmos[ids]) * 1000
let d7 = in7 - ip7
let gn7 = (@n.xgm.xmcsn.nsg13_lv_nmos[gm] + @n.xgm.xm0n.nsg13_lv_nmos[gm] + @n.xgm.xm1n.nsg13_lv_nmos[gm] + @n.xgm.xm2n.nsg13_lv_nmos[gm]) * 1000
let gp7 = (@n.xgm.xmcsp.nsg13_lv_pmos[gm] + @n.xgm.xm0p.nsg13_lv_pmos[gm] + @n.xgm.xm1p.nsg13_lv_pmos[gm] + @n.xgm.xm2p.nsg13_lv_pmos[gm]) * 1000
let g7 = gn7 + gp7
echo "cs_imbalance_code7_ma = $&d7"
echo "g_cs_code7_ms = $&g7"
.endc
.end
