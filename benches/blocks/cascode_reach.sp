cascode_reach: can a cascode hold a CS bias diode's drain at the IF common mode (0.59 V at ss_hot)
* Source held at the common mode, gate at the rail that favours it, drain where the diode's gate would be.
Vsrc src 0 0.59
Vdd vdd 0 {vdd}
Vdn dn 0 0.75
Vdp dp 0 0.25

* NMOS, gate at VDD
XMN16 dn vdd src 0 sg13_lv_nmos w=28.8u l=0.13u ng=16
XMN64 dn vdd src 0 sg13_lv_nmos w=115.2u l=0.13u ng=64

* PMOS, gate at VSS, bulk at VDD as in the bias row
XMP16 dp 0 src vdd sg13_lv_pmos w=24u l=0.13u ng=16
XMP64 dp 0 src vdd sg13_lv_pmos w=96u l=0.13u ng=64

.control
set num_threads=1
op
let n16_ua = abs(@n.xmn16.nsg13_lv_nmos[ids]) * 1e6
let n64_ua = abs(@n.xmn64.nsg13_lv_nmos[ids]) * 1e6
let p16_ua = abs(@n.xmp16.nsg13_lv_pmos[ids]) * 1e6
let p64_ua = abs(@n.xmp64.nsg13_lv_pmos[ids]) * 1e6
echo "nmos_16_fingers_ua = $&n16_ua"
echo "nmos_64_fingers_ua = $&n64_ua"
echo "pmos_16_fingers_ua = $&p16_ua"
echo "pmos_64_fingers_ua = $&p64_ua"
.endc
.end
