ipd: supply current in power-down, LO inputs low
.include benches/rx_fixture.inc

Vrf src 0 dc 0

* The sequencer holds BIAS_EN and CORE_EN low in power-down; its output
* buffers are here, its flip-flops are not yet.
Vseq_low seq_low 0 0
Xbuf_bias bias_en seq_low vdd 0 sg13g2_buf_2
Xbuf_core core_en seq_low vdd 0 sg13g2_buf_2

* LO inputs held low through 100 ohm
Vlo lo 0 0
Rloip lo loip 100
Rloin lo loin 100
Rloqp lo loqp 100
Rloqn lo loqn 100

.control
set num_threads=1
save vsup#branch
tran 2n 2u
meas tran isup_avg avg vsup#branch from=1u to=2u
let ipd_ua = -isup_avg * 1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
