* umara_ifload operating point
.option method=gear

VDD vdd 0 {vdd}
VEN en 0 {vdd}
XIF ifip ifin ifqp ifqn ibcm vcmref en vdd 0 umara_ifload

.control
op
let vl = v(xif.vl)
let vcmref = v(xif.vcmref)
let ifcm = (v(ifip) + v(ifin) + v(ifqp) + v(ifqn)) / 4
let ota = v(xif.ota)
let supply = v(vdd)
let ota_margin = ota
if supply - ota < ota_margin
  let ota_margin = supply - ota
end
let vl_mv = 1000 * vl
let vcmref_mv = 1000 * vcmref
let if_cm_mv = 1000 * ifcm
let vdd_minus_vl_mv = 1000 * (supply - vl)
let ota_margin_mv = 1000 * ota_margin
let i_pmos_ma = 1000 * abs(@n.xif.xmcmfb.nsg13_lv_pmos[ids])
let i_sink_ma = 1000 * abs(@n.xif.xmsink.nsg13_lv_nmos[ids])
let i_vdd_ma = -1000 * i(vdd)
let v_ibcm_mv = 1000 * v(ibcm)
echo "vl_mv = $&vl_mv"
echo "vcmref_mv = $&vcmref_mv"
echo "if_cm_mv = $&if_cm_mv"
echo "vdd_minus_vl_mv = $&vdd_minus_vl_mv"
echo "ota_margin_mv = $&ota_margin_mv"
echo "i_pmos_ma = $&i_pmos_ma"
echo "i_sink_ma = $&i_sink_ma"
echo "i_vdd_ma = $&i_vdd_ma"
echo "v_ibcm_mv = $&v_ibcm_mv"
.endc

* stand-ins for the quads, the IF pins and the bias block
.param iquad=45u
IQIP ifip 0 {iquad}
IQIN ifin 0 {iquad}
IQQP ifqp 0 {iquad}
IQQN ifqn 0 {iquad}
CPIP ifip 0 1p
CPIN ifin 0 1p
CPQP ifqp 0 1p
CPQN ifqn 0 1p
RPI ifip ifin 20k
RPQ ifqp ifqn 20k
IBCM vdd ibcm 25u

.end
