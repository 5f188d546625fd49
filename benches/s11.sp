s11: input match, all four LO phases high
.include benches/rx_fixture.inc

Vrf src 0 dc 0 ac 1
Vbias_en bias_en 0 {vdd}
Vcore_en core_en 0 {vdd}

* all four phases high, the running average
Vlo lo 0 {vdd}
Rloip lo loip 100
Rloin lo loin 100
Rloqp lo loqp 100
Rloqn lo loqn 100

.control
set num_threads=1
op
let v_rfin_mv = v(pad) * 1000
let vds_cg_mv = (v(xrx.xcg) - v(pad)) * 1000
echo "v_rfin_mv = $&v_rfin_mv"
echo "vds_cg_mv = $&vds_cg_mv"

* reference plane ahead of the DC block, source EMF 1 V
ac lin 201 0.5e9 2.5e9
let s11 = db(2 * v(rfsrc) - 1)
wrdata s11.dat s11
.endc
.end
