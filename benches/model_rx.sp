model_rx: the receiver's conversion gain at a 50 MHz IF, for the model's comparison
.include benches/rx_fixture.inc

* -40 dBm available 50 MHz above the LO, so 6.325 mV peak EMF.
* model.py reads f_lo and the window from the deck that ran.
.param f_lo=2.4e9
Vrf src 0 dc 0 sin(0 6.325m {f_lo+50e6})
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

* two IF periods after the CS gates have settled
.csparam fft_start=40e-9
.csparam fft_stop=80e-9

* reltol 1e-3 halves the run against the header's 1e-4 (11 against 20 minutes at tt
* with the drawn blocks) and moved the gain by 0.015 dB there
.option method=gear reltol=1e-3
.control
set num_threads=1
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(src) v(rfsrc) v(xrx.xgm.gn) v(xrx.xgm.gp) v(xrx.xcg) v(xrx.xcs)
tran 5p $&fft_stop 0 5p
let if_i = v(ifip) - v(ifin)
let if_q = v(ifqp) - v(ifqn)
let i_rf = (v(src) - v(rfsrc)) / 50
wrdata model_rx.dat if_i if_q v(rfsrc) i_rf v(xrx.xgm.gn) v(xrx.xgm.gp)
* the DC at XCG and XCS against the IF common mode over the window, beside the model's offsets
meas tran xcg_avg avg v(xrx.xcg) from=$&fft_start to=$&fft_stop
meas tran xcs_avg avg v(xrx.xcs) from=$&fft_start to=$&fft_stop
meas tran ifip_avg avg v(ifip) from=$&fft_start to=$&fft_stop
meas tran ifin_avg avg v(ifin) from=$&fft_start to=$&fft_stop
meas tran ifqp_avg avg v(ifqp) from=$&fft_start to=$&fft_stop
meas tran ifqn_avg avg v(ifqn) from=$&fft_start to=$&fft_stop
let if_cm_mv = (ifip_avg + ifin_avg + ifqp_avg + ifqn_avg) / 4 * 1000
let rx_xcg_offset_mv = xcg_avg * 1000 - if_cm_mv
let rx_xcs_offset_mv = xcs_avg * 1000 - if_cm_mv
echo "rx_if_cm_mv = $&if_cm_mv"
echo "rx_xcg_offset_mv = $&rx_xcg_offset_mv"
echo "rx_xcs_offset_mv = $&rx_xcs_offset_mv"
echo "rx_done = 1"
.endc
.end
