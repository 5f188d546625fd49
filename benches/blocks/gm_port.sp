gm_port: admittance at XCG and XCS at 2.41 GHz, and the quad switch on-resistance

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
Rsource rfsrc 0 50
Cblock rfsrc rfin 100p
Cpad rfin 0 0.3p

* XCG and XCS held at the IF common mode, one at a time driven with AC.
* The control block moves both to V(RFIN) + 0.23 V, as VCMREF places them.
Vxcg xcg 0 dc 0.5 ac 0
Vxcs xcs 0 dc 0.5 ac 0
Xgm rfin xcg xcs ibcg ibcsn ibcsp xcs aux0 aux1 aux2 en vdd 0 umara_gm

* one switch of each side, gate high, 20 uA through it around the common mode
Vgate gate 0 {vdd}
Vsw_cg swcg_s 0 0.5
Vsw_cs swcs_s 0 0.5
Isw_cg swcg_s swcg_d 20u
Isw_cs swcs_s swcs_d 20u
Xquad swcg_d swcs_d gate 0 0 0 swcg_s swcs_s nc_q1 nc_q2 0 umara_quad
Rnc1 nc_q1 0 1meg
Rnc2 nc_q2 0 1meg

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
alter vsw_cg dc = $vcm
alter vsw_cs dc = $vcm
op
let v_cm_mv = $vcm * 1000
echo "v_cm_mv = $&v_cm_mv"
let r_on_cg_ohm = (v(swcg_d) - v(swcg_s)) / 20e-6
let r_on_cs_ohm = (v(swcs_d) - v(swcs_s)) / 20e-6
echo "r_on_cg_ohm = $&r_on_cg_ohm"
echo "r_on_cs_ohm = $&r_on_cs_ohm"
let i_xcs_dc_ma = -i(vxcs) * 1000
let i_xcg_dc_ma = -i(vxcg) * 1000
echo "i_xcs_dc_ma = $&i_xcs_dc_ma"
echo "i_xcg_dc_ma = $&i_xcg_dc_ma"

* Y into each node with the other held; current into the block is -i(source)
alter vxcg ac = 1
ac lin 1 2.41e9 2.41e9
let y_xcg = -i(vxcg)
let y_xcg_re_ms = real(y_xcg) * 1000
let y_xcg_im_ms = imag(y_xcg) * 1000
let c_xcg_ff = imag(y_xcg) / (2 * pi * 2.41e9) * 1e15
echo "y_xcg_re_ms = $&y_xcg_re_ms"
echo "y_xcg_im_ms = $&y_xcg_im_ms"
echo "c_xcg_ff = $&c_xcg_ff"
alter vxcg ac = 0
alter vxcs ac = 1
ac lin 1 2.41e9 2.41e9
let y_xcs = -i(vxcs)
let y_xcs_re_ms = real(y_xcs) * 1000
let y_xcs_im_ms = imag(y_xcs) * 1000
let c_xcs_ff = imag(y_xcs) / (2 * pi * 2.41e9) * 1e15
let rfin_per_xcs = mag(v(rfin))
echo "y_xcs_re_ms = $&y_xcs_re_ms"
echo "y_xcs_im_ms = $&y_xcs_im_ms"
echo "c_xcs_ff = $&c_xcs_ff"
echo "rfin_per_xcs = $&rfin_per_xcs"
.endc
.end
