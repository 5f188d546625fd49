inverter_trip: self-biased inverter OTA input for a transimpedance IF stage, trip point, current and gm
* Input and output shorted, as R_F holds them at DC. Three P to N width ratios.
XMN1 x1 x1 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
XMP1 x1 x1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=8
XMN2 x2 x2 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
XMP2 x2 x2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
XMN3 x3 x3 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
XMP3 x3 x3 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
Vdd vdd 0 {vdd}
.control
set num_threads=1
op
let vtrip = v(x1)
let i_ma = abs(@n.xmn1.nsg13_lv_nmos[ids]) * 1000
let gm_ms = (@n.xmn1.nsg13_lv_nmos[gm] + @n.xmp1.nsg13_lv_pmos[gm]) * 1000
let vth_n = @n.xmn1.nsg13_lv_nmos[vth]
let vth_p = abs(@n.xmp1.nsg13_lv_pmos[vth])
echo "vtrip_1 = $&vtrip"
echo "i_ma_1 = $&i_ma"
echo "gm_ms_1 = $&gm_ms"
echo "vth_n_1 = $&vth_n"
echo "vth_p_1 = $&vth_p"
let vtrip = v(x2)
let i_ma = abs(@n.xmn2.nsg13_lv_nmos[ids]) * 1000
let gm_ms = (@n.xmn2.nsg13_lv_nmos[gm] + @n.xmp2.nsg13_lv_pmos[gm]) * 1000
let vth_n = @n.xmn2.nsg13_lv_nmos[vth]
let vth_p = abs(@n.xmp2.nsg13_lv_pmos[vth])
echo "vtrip_2 = $&vtrip"
echo "i_ma_2 = $&i_ma"
echo "gm_ms_2 = $&gm_ms"
echo "vth_n_2 = $&vth_n"
echo "vth_p_2 = $&vth_p"
let vtrip = v(x3)
let i_ma = abs(@n.xmn3.nsg13_lv_nmos[ids]) * 1000
let gm_ms = (@n.xmn3.nsg13_lv_nmos[gm] + @n.xmp3.nsg13_lv_pmos[gm]) * 1000
let vth_n = @n.xmn3.nsg13_lv_nmos[vth]
let vth_p = abs(@n.xmp3.nsg13_lv_pmos[vth])
echo "vtrip_3 = $&vtrip"
echo "i_ma_3 = $&i_ma"
echo "gm_ms_3 = $&gm_ms"
echo "vth_n_3 = $&vth_n"
echo "vth_p_3 = $&vth_p"
.endc
.end
