ipd: supply current in power-down, LO inputs low
.include benches/rx_fixture.inc

Vrf src 0 dc 0

* synthesised sequencer as sg13g2 cells, CLK running at 16 MHz, PD high
.include build/seq/umara_seq_cells.spice
Vclk clk_s 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
Rclk clk_s clk 100
Vpd pd_s 0 {vdd}
Rpd pd_s pd 100
Xseq clk pd bias_q core_q ready_q vdd 0 umara_seq_cells
Xbuf_bias bias_en bias_q vdd 0 sg13g2_buf_2
Xbuf_core core_en core_q vdd 0 sg13g2_buf_2
Xbuf_ready ready ready_q vdd 0 sg13g2_buf_2
Cready ready 0 50f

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
* sixteen whole clock periods
meas tran isup_avg avg vsup#branch from=1u to=2u
let ipd_ua = -isup_avg * 1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
