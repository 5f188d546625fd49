cmfb: IF common-mode loop gain of the whole receiver, broken at the OTA output
.include benches/rx_fixture.inc

Vrf src 0 dc 0
Vbias_en bias_en 0 {vdd}
Vcore_en core_en 0 {vdd}

* all four phases high, the running average
Vlo lo 0 {vdd}
Rloip lo loip 100
Rloin lo loin 100
Rloqp lo loqp 100
Rloqn lo loqn 100

* loop break
* The link between the OTA output and the feedback PMOS gate is opened with
* m = 1e-9 below. The inductor keeps the DC path and the capacitor drives the
* gate from the AC source. XDUMMY, a copy of XMCMFB (keep the sizes equal)
* whose drain follows VL, gives the OTA back its real load, Miller part
* included (within 1.5 degrees of a two-injection measurement at tt and ff_hot).
LBREAK xrx.xifload.ota xrx.xifload.gate 1e6
CBREAK xrx.xifload.gate inject 1
VINJECT inject 0 dc 0 ac 1
XDUMMY dummy xrx.xifload.ota vdd vdd sg13_lv_pmos w=720u l=0.18u ng=480
EDUMMY dummy 0 xrx.xifload.vl 0 1

.control
* The kit scales resistor mismatch with 1/sqrt(m), so at m = 1e-9 a mismatch
* sample draws a negative length. We switch the link's own mismatch off first.
alter @n.xrx.xifload.xrlink.nr1[sw_mman] = 0
alter @n.xrx.xifload.xrlink.nr1[m] = 1e-9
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

ac dec 40 1k 20g
let loop = -v(xrx.xifload.ota) / v(xrx.xifload.gate)
let mag = abs(loop)
let phase = cph(loop) * 180 / pi
let points = length(mag)
let k = 0
let crossing = -1
while k < points - 1
  if mag[k] >= 1
    if mag[k+1] < 1
      let crossing = k
      break
    end
  end
  let k = k + 1
end

* no crossing means a loop that is railed, open or unstable, so no figure is printed
if crossing < 0
  let low_gain = mag[0]
  echo "Error: the CMFB loop gain never crosses 0 dB (gain $&low_gain at 1 kHz)"
else
  let share = ln(mag[crossing]) / (ln(mag[crossing]) - ln(mag[crossing+1]))
  let f_unity = exp(ln(frequency[crossing]) + share * (ln(frequency[crossing+1]) - ln(frequency[crossing])))
  let phase_unity = phase[crossing] + share * (phase[crossing+1] - phase[crossing])
  let phase_margin_deg = 180 + phase_unity
  let f_unity_mhz = real(f_unity) / 1e6
  let loop_gain_1khz_db = db(mag[0])
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "f_unity_mhz = $&f_unity_mhz"
  echo "loop_gain_1khz_db = $&loop_gain_1khz_db"
end
.endc

.end
