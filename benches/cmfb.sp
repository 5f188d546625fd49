cmfb: IF common-mode loop of the whole receiver, margins and loop gain by double injection
.include benches/rx_fixture.inc

Vrf src 0 dc 0
Vbias_en bias_en 0 {vdd}
Vcore_en core_en 0 {vdd}

* LO inputs, GIP's and the other three; all four high for the operating point
Vlo_gip lo_gip 0 {vdd}
Vlo_rest lo_rest 0 {vdd}
Rloip lo_gip loip 100
Rloin lo_rest loin 100
Rloqp lo_rest loqp 100
Rloqn lo_rest loqn 100

* loop probe
* benches/cmfb.py moves the feedback PMOS gate onto gate_probe, so the probe
* sits between the link (the loop's return) and the gate (its input).
Vprobe xrx.xifload.gate xrx.xifload.gate_probe dc 0 ac 0
Iprobe 0 xrx.xifload.gate dc 0 ac 0

.control
op

* OTA output distance from the nearer rail
let supply = v(vdd)
let ota = v(xrx.xifload.ota)
let ota_margin = ota
if supply - ota < ota_margin
  let ota_margin = supply - ota
end
let ota_margin_mv = 1000 * ota_margin
let vdd_minus_vl_mv = 1000 * (supply - v(xrx.xifload.vl))
echo "ota_margin_mv = $&ota_margin_mv"
echo "vdd_minus_vl_mv = $&vdd_minus_vl_mv"

* saturation margins of the OTA output and the feedback PMOS
* PSP gives a PMOS its vds and vdss as source-drain values, so we take both as
* magnitudes. A negative margin means the device is in triode.
let sat_margin_xmc2_mv = 1000 * (abs(@n.xrx.xifload.xmc2.nsg13_lv_nmos[vds]) - abs(@n.xrx.xifload.xmc2.nsg13_lv_nmos[vdss]))
let sat_margin_xml2_mv = 1000 * (abs(@n.xrx.xifload.xml2.nsg13_lv_pmos[vds]) - abs(@n.xrx.xifload.xml2.nsg13_lv_pmos[vdss]))
let sat_margin_cmfb_mv = 1000 * (abs(@n.xrx.xifload.xmcmfb.nsg13_lv_pmos[vds]) - abs(@n.xrx.xifload.xmcmfb.nsg13_lv_pmos[vdss]))
let ota_sat_margin_mv = sat_margin_xmc2_mv
if sat_margin_xml2_mv < ota_sat_margin_mv
  let ota_sat_margin_mv = sat_margin_xml2_mv
end
if sat_margin_cmfb_mv < ota_sat_margin_mv
  let ota_sat_margin_mv = sat_margin_cmfb_mv
end
echo "sat_margin_xmc2_mv = $&sat_margin_xmc2_mv"
echo "sat_margin_xml2_mv = $&sat_margin_xml2_mv"
echo "sat_margin_cmfb_mv = $&sat_margin_cmfb_mv"
echo "ota_sat_margin_mv = $&ota_sat_margin_mv"

* CS balance and the currents at VL
let i_csn_ma = 1000 * $IDS(xrx.xgm umara_gm xcs gn)
let i_csp_ma = 1000 * $IDS(xrx.xgm umara_gm xcs gp)
let cs_imbalance_ma = i_csn_ma - i_csp_ma
let i_cmfb_ma = 1000 * abs(@n.xrx.xifload.xmcmfb.nsg13_lv_pmos[ids])
let i_sink_ma = 1000 * abs(@n.xrx.xifload.xmsink.nsg13_lv_nmos[ids])
echo "i_csn_ma = $&i_csn_ma"
echo "i_csp_ma = $&i_csp_ma"
echo "cs_imbalance_ma = $&cs_imbalance_ma"
echo "i_cmfb_ma = $&i_cmfb_ma"
echo "i_sink_ma = $&i_sink_ma"
let v_ifcm_mv = 250 * (v(ifip) + v(ifin) + v(ifqp) + v(ifqn))
let v_xcs_mv = 1000 * v(xrx.xcs)
let v_cmref_mv = 1000 * v(xrx.xifload.vcmref)
echo "v_ifcm_mv = $&v_ifcm_mv"
echo "v_xcs_mv = $&v_xcs_mv"
echo "v_cmref_mv = $&v_cmref_mv"

* loop gain in three LO states
* A voltage injection, then a current injection at the probe; benches/cmfb.py
* combines the two. The LO inputs stay low at every wake-up until the LO starts,
* and with every switch open the IF common mode loses the transconductor's low
* impedance, so that state has the most loop gain.
set supply = "$&supply"
set states = ( high gip low )
set gip_levels = ( $supply $supply 0 )
set rest_levels = ( $supply 0 0 )
foreach k 1 2 3
  set state = $states[$k]
  alter @vlo_gip[dc] = $gip_levels[$k]
  alter @vlo_rest[dc] = $rest_levels[$k]
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 10g
  wrdata cmfb_{$state}_v.dat real(v(xrx.xifload.gate)) imag(v(xrx.xifload.gate)) real(v(xrx.xifload.gate_probe)) imag(v(xrx.xifload.gate_probe))
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 10g
  wrdata cmfb_{$state}_i.dat real(vprobe#branch) imag(vprobe#branch)
end
.endc

.end
