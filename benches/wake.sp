wake: power-down release to a settled receiver, sequencer in the loop
.include benches/rx_fixture.inc

* slow end of the external DC block range
.param cblock=1n

Vrf src 0 dc 0

* all four phases high, the running average
Vlo lo 0 {vdd}
Rloip lo loip 100
Rloin lo loin 100
Rloqp lo loqp 100
Rloqn lo loqn 100

* CLK at 16 MHz and PD released at 1 us, both through 100 ohm with 0.5 ns edges
Vclk clk_s 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
Rclk clk_s clk 100
Vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)
Rpd pd_s pd 100

* sequencer RTL through d_cosim; its outputs reach the macro through sg13g2 buffers
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
.model sequencer d_cosim simulation="$ROOT/build/seq/umara_seq_cosim.so"
abridge_in [ clk pd ] [ clk_d pd_d ] to_digital
aseq [ pd_d clk_d ] [ ready_d core_d bias_d ] sequencer
abridge_out [ bias_d core_d ready_d ] [ bias_q core_q ready_q ] to_analog
Xbuf_bias bias_en bias_q vdd 0 sg13g2_buf_2
Xbuf_core core_en core_q vdd 0 sg13g2_buf_2
Xbuf_ready ready ready_q vdd 0 sg13g2_buf_2
Cready ready 0 50f

.control
set num_threads=1
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(pad) v(ready) vitest#branch v(xrx.xcg) v(xrx.xgm.gn) v(xrx.xgm.gp)
save v(xrx.xgm.srv) v(xrx.xgm.vmid) $SAVE(xrx.xgm umara_gm xcs gn g0n g1n g2n) $SAVE(xrx.xgm umara_gm xcs gp g0p g1p g2p)
tran 1n 6u
meas tran vcg_end avg v(xrx.xcg) from=5.5u to=6u
meas tran vrfin_end avg v(pad) from=5.5u to=6u
let v_rfin_mv = vrfin_end * 1000
let vds_cg_mv = (vcg_end - vrfin_end) * 1000
echo "v_rfin_mv = $&v_rfin_mv"
echo "vds_cg_mv = $&vds_cg_mv"
let if_cm = (v(ifip) + v(ifin) + v(ifqp) + v(ifqn)) / 4
wrdata wake.dat vitest#branch if_cm v(pad) v(xrx.xgm.gn) v(xrx.xgm.gp) v(ready)
* CS halves and the servo's correction, for their state at READY
let i_csn = $IDS(xrx.xgm umara_gm xcs gn g0n g1n g2n)
let i_csp = $IDS(xrx.xgm umara_gm xcs gp g0p g1p g2p)
let srv_vmid = v(xrx.xgm.srv) - v(xrx.xgm.vmid)
wrdata wake_servo.dat i_csn i_csp srv_vmid
.endc
.end
