* startup: umara_bias start from all nodes at 0 V
* Reference A sees EN step at 11 us, after the 10 us VDD ramp, so its time counts from the EN step.
* Reference B has EN tied to VDD through the ramp, so its time counts from VDD reaching its final value.
* t_start_us is the later of the two, measured until ITEST stays within 1% of its final value.

.param ten=11u tstop=17u

* supply and enable
VDD vdd 0 pwl(0 0 10u {vdd})
VEN ena 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})

* reference A, EN step
XA ena 0 0 0 vdd gaa sna spa maa ita vdd 0 umara_bias
VITA ita 0 0.6
XLGA gaa gaa 0 0 sg13_lv_nmos w=4u l=0.5u
XLSA sna sna 0 0 sg13_lv_nmos w=4u l=0.5u
XLMA maa maa 0 0 sg13_lv_nmos w=4u l=0.5u
XLPA spa spa vdd vdd sg13_lv_pmos w=8u l=0.5u

* reference B, EN tied to VDD
XB vdd 0 0 0 vdd gab snb spb mab itb vdd 0 umara_bias
VITB itb 0 0.6
XLGB gab gab 0 0 sg13_lv_nmos w=4u l=0.5u
XLSB snb snb 0 0 sg13_lv_nmos w=4u l=0.5u
XLMB mab mab 0 0 sg13_lv_nmos w=4u l=0.5u
XLPB spb spb vdd vdd sg13_lv_pmos w=8u l=0.5u

.option method=gear
.control
set num_threads=1
save vdd i(VITA) i(VITB)
tran 2n 17u 0 5n uic

* final values and the last time outside the 1% band
let ia = i(VITA)
let ib = i(VITB)
let na = length(ia)
let finala = ia[na - 1]
let finalb = ib[na - 1]
let bada = abs(ia - finala) gt 0.01 * abs(finala)
let badb = abs(ib - finalb) gt 0.01 * abs(finalb)
let lasta = vecmax(time * bada)
let lastb = vecmax(time * badb)
let starta = (lasta - 11u) * 1e6
let startb = (lastb - 10u) * 1e6
if startb < 0
  let startb = 0
end

* A reference that never started has no final current, so its time is set far past the limit.
if finala < 10u
  let starta = 1000
end
if finalb < 10u
  let startb = 1000
end
let start = starta
if startb > starta
  let start = startb
end
let fa = finala * 1e6
let fb = finalb * 1e6
echo "itest_final_a_ua = $&fa"
echo "itest_final_b_ua = $&fb"
echo "t_start_en_us = $&starta"
echo "t_start_ramp_us = $&startb"
echo "t_start_us = $&start"
.endc
.end
