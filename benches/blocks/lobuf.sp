* umara_lobuf at 2.4 GHz: duty, overlap, edges, power and power-down current
.option method=gear
.param period=416.667p edge=20p
.param width={period/4-edge}

VDD vdd 0 {vdd}
VEN en 0 {vdd}
XLO loip loin loqp loqn gip gin gqp gqn en vdd 0 umara_lobuf

* LO phases, 25 % at the 50 % level, through 100 ohm
VLOIP srcip 0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})
VLOQP srcqp 0 pulse(0 {vdd} {period/4} {edge} {edge} {width} {period})
VLOIN srcin 0 pulse(0 {vdd} {period/2} {edge} {edge} {width} {period})
VLOQN srcqn 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {width} {period})
RLOIP srcip loip 100
RLOQP srcqp loqp 100
RLOIN srcin loin 100
RLOQN srcqn loqn 100

* power-down copy, EN and LO low
VDDPD vddpd 0 {vdd}
XPD 0 0 0 0 pdip pdin pdqp pdqn 0 vddpd 0 umara_lobuf

.control
* V_th of a switch at the common mode, for the on-time below
op
let vth_op = @n.xquad.xmip1.nsg13_lv_nmos[vth]
let von_op = v(cm) + vth_op
let vth_op_mv = 1000 * vth_op
set von = "$&von_op"
set vth_mv = "$&vth_op_mv"

tran 0.5p 3.5n
let supply = v(vdd)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let period = 416.667e-12

* 50 % crossings of the sixth pulse of every phase, and the seventh of GIP
meas tran up_ip when v(gip)=$&half rise=6
meas tran down_ip when v(gip)=$&half fall=6
meas tran up_qp when v(gqp)=$&half rise=6
meas tran down_qp when v(gqp)=$&half fall=6
meas tran up_in when v(gin)=$&half rise=6
meas tran down_in when v(gin)=$&half fall=6
meas tran up_qn when v(gqn)=$&half rise=6
meas tran down_qn when v(gqn)=$&half fall=6
meas tran next_ip when v(gip)=$&half rise=7

let duty_ip = 100 * (down_ip - up_ip) / period
let duty_qp = 100 * (down_qp - up_qp) / period
let duty_in = 100 * (down_in - up_in) / period
let duty_qn = 100 * (down_qn - up_qn) / period
let duty_pct = duty_ip
if abs(duty_qp - 25) > abs(duty_pct - 25)
  let duty_pct = duty_qp
end
if abs(duty_in - 25) > abs(duty_pct - 25)
  let duty_pct = duty_in
end
if abs(duty_qn - 25) > abs(duty_pct - 25)
  let duty_pct = duty_qn
end

* overlap of each phase with the next one, positive when both are above 50 %
let overlap_ps = 1e12 * (down_ip - up_qp)
if 1e12 * (down_qp - up_in) > overlap_ps
  let overlap_ps = 1e12 * (down_qp - up_in)
end
if 1e12 * (down_in - up_qn) > overlap_ps
  let overlap_ps = 1e12 * (down_in - up_qn)
end
if 1e12 * (down_qn - next_ip) > overlap_ps
  let overlap_ps = 1e12 * (down_qn - next_ip)
end

* 10 to 90 % edges at the switch gates, slowest of the four
meas tran rise_ip trig v(gip) val=$&low rise=6 targ v(gip) val=$&high rise=6
meas tran fall_ip trig v(gip) val=$&high fall=6 targ v(gip) val=$&low fall=6
meas tran rise_qp trig v(gqp) val=$&low rise=6 targ v(gqp) val=$&high rise=6
meas tran fall_qp trig v(gqp) val=$&high fall=6 targ v(gqp) val=$&low fall=6
meas tran rise_in trig v(gin) val=$&low rise=6 targ v(gin) val=$&high rise=6
meas tran fall_in trig v(gin) val=$&high fall=6 targ v(gin) val=$&low fall=6
meas tran rise_qn trig v(gqn) val=$&low rise=6 targ v(gqn) val=$&high rise=6
meas tran fall_qn trig v(gqn) val=$&high fall=6 targ v(gqn) val=$&low fall=6
let rise_ps = 1e12 * max(max(rise_ip, rise_qp), max(rise_in, rise_qn))
let fall_ps = 1e12 * max(max(fall_ip, fall_qp), max(fall_in, fall_qn))

* supply over the last three LO cycles
meas tran supply_current avg i(vdd) from=2.25n to=3.5n
meas tran idle_current avg i(vddpd) from=2.25n to=3.5n
let power_mw = -1000 * supply * supply_current
let ipd_ua = -1e6 * idle_current

* time each GIP pulse keeps the switch above V_S + V_th
meas tran on_up when v(gip)=$von rise=6
meas tran on_down when v(gip)=$von fall=6
let on_time_ps = 1e12 * (on_down - on_up)
let on_share_pct = 100 * (on_down - on_up) / period
echo "vth_mv = $vth_mv"
echo "on_time_ps = $&on_time_ps"
echo "on_share_pct = $&on_share_pct"
echo "duty_pct = $&duty_pct"
echo "overlap_ps = $&overlap_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power_mw"
echo "ipd_ua = $&ipd_ua"
echo "duty_ip_pct = $&duty_ip"
echo "duty_qp_pct = $&duty_qp"
echo "duty_in_pct = $&duty_in"
echo "duty_qn_pct = $&duty_qn"
.endc

* the quads as load, RF and IF nodes held at the common mode, plus 13 fF of wire per gate
.param vcm=0.5
VCM cm 0 {vcm}
XQUAD cm cm gip gin gqp gqn cm cm cm cm 0 umara_quad
CWIP gip 0 13f
CWQP gqp 0 13f
CWIN gin 0 13f
CWQN gqn 0 13f

.end
