gm_alone: umara_gm by itself, CG transconductance and input match at 2.4 GHz

Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vaux0 aux0 0 0
Vaux1 aux1 0 0
Vaux2 aux2 0 {vdd}

* bias block stand-ins, scaled in the control block like the constant-gm reference
Ibcg vdd ibcg 25u
Ibcsn vdd ibcsn 25u
Ibcsp ibcsp 0 25u

* 50 ohm source, DC block, pad
Vrf src 0 dc 0 ac 1
Rsource src rfsrc 50
Cblock rfsrc rfin 100p
Cpad rfin 0 0.3p

* XCG and XCS held at the IF common mode, V(RFIN) + 0.23 V as in the receiver
Vxcg xcg 0 0.5
Vxcs xcs 0 0.5
Xgm rfin xcg xcs ibcg ibcsn ibcsp xcs aux0 aux1 aux2 en vdd 0 umara_gm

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
let vcm = v(rfin) + 0.23
set vcm = "$&vcm"
alter vxcg dc = $vcm
alter vxcs dc = $vcm
op
let v_rfin_mv = v(rfin) * 1000
let i_xcg_dc_ma = -i(vxcg) * 1000
echo "v_rfin_mv = $&v_rfin_mv"
echo "i_xcg_dc_ma = $&i_xcg_dc_ma"

* signal current that the CG drain takes from its held node, per volt at RFIN
ac lin 1 2.4e9 2.4e9
let g_cg = mag(i(vxcg) / v(rfin))
let g_cg_ms = g_cg * 1000
* S11 at the reference plane ahead of the DC block, source EMF 1 V
let s11_db = db(2 * v(rfsrc) - 1)
echo "g_cg_ms = $&g_cg_ms"
echo "s11_db = $&s11_db"
.endc
.end
