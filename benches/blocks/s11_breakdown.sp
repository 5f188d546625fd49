s11_breakdown: admittance at RFIN by branch at one frequency, all four LO phases high
.include benches/rx_fixture.inc

Vrf src 0 dc 0 ac 1
Vbias_en bias_en 0 {vdd}
Vcore_en core_en 0 {vdd}

Vlo lo 0 {vdd}
Rloip lo loip 100
Rloin lo loin 100
Rloqp lo loqp 100
Rloqn lo loqn 100

.control
set num_threads=1
op
ac lin 1 $FREQ $FREQ
* PRINT as built
alter @c.xrx.xgm.cxcs_short[capacitance] = 1
ac lin 1 $FREQ $FREQ
* PRINT with XCS held at AC ground
.endc
.end
