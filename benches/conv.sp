conv: conversion gain, quadrature and power with the LO running
.include benches/rx_fixture.inc

* -40 dBm available 10 MHz above the LO, so 6.325 mV peak EMF.
* conv_post.py reads f_lo from the deck that ran.
.param f_lo=2.4e9
Vrf src 0 dc 0 sin(0 6.325m {f_lo+10e6})
Vbias_en bias_en 0 {vdd}
Vcore_en core_en 0 {vdd}

* LO, 25% pulses with 20 ps edges through 100 ohm. Vhold keeps all
* four phases high until 0.5 ns, so the operating point is the running average
* and the CS gates start settled.
.param tlo={1/f_lo} tedge=20p tstart=1n
Vhold hold 0 pulse({vdd} 0 0.5n {tedge} {tedge} 1 2)
Vloip loip_s hold pulse(0 {vdd} {tstart} {tedge} {tedge} {tlo/4-tedge} {tlo})
Vloqp loqp_s hold pulse(0 {vdd} {tstart+tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
Vloin loin_s hold pulse(0 {vdd} {tstart+tlo/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Vloqn loqn_s hold pulse(0 {vdd} {tstart+3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
Rloip loip_s loip 100
Rloin loin_s loin 100
Rloqp loqp_s loqp 100
Rloqn loqn_s loqn 100

* FFT window for every figure, and the run ends with it. conv_post.py reads it
* from the deck that ran. It opens once the CS gates have settled and holds one
* IF period.
.csparam fft_start=40e-9
.csparam fft_stop=140e-9

.option method=gear
.control
set num_threads=1
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(src) v(rfsrc) v(vdd) vsup#branch v(xrx.xgm.gn) v(xrx.xgm.gp) v(xrx.xifload.vl)
tran 5p $&fft_stop 0 5p

* supply power over the FFT window
meas tran isup_avg avg i(vsup) from=$&fft_start to=$&fft_stop
meas tran vsup_avg avg v(vdd) from=$&fft_start to=$&fft_stop
let power_mw = -isup_avg * vsup_avg * 1000
echo "power_mw = $&power_mw"

* headroom of the CMFB PMOS
meas tran vl_avg avg v(xrx.xifload.vl) from=$&fft_start to=$&fft_stop
let vdd_minus_vl_mv = (vsup_avg - vl_avg) * 1000
echo "vdd_minus_vl_mv = $&vdd_minus_vl_mv"

let if_i = v(ifip) - v(ifin)
let if_q = v(ifqp) - v(ifqn)
let i_rf = (v(src) - v(rfsrc)) / 50
wrdata conv.dat if_i if_q v(rfsrc) i_rf v(xrx.xgm.gn) v(xrx.xgm.gp)
.endc
.end
