servo: CS balance servo loop gain, broken between the OTA and the correction pairs' gates
.include benches/rx_fixture.inc

Vrf src 0 dc 0
Vbias_en bias_en 0 {vdd}
Vcore_en core_en 0 {vdd}

* all four phases high, the running average
Vlo lo 0 {vdd}
Rloip lo loip 100
Rloin lo loin 100
Rloqp lo loqp 100
Rloqn lo loqn 100

* loop break
* The link from SRV to the pairs' gates SRG is opened with m = 1e-9 below, the inductor
* keeps the DC path and the capacitor drives SRG from the AC source. XDUMMYA and XDUMMYC,
* copies of the SRV-side devices of both pairs (keep the sizes equal), give the OTA back
* its load, with their drains and sources following the real ones.
LBREAK xrx.xgm.srv xrx.xgm.srg 1e6
CBREAK xrx.xgm.srg inject 1
VINJECT inject 0 dc 0 ac 1
XDUMMYA dummy_qp xrx.xgm.srv dummy_qtp 0 sg13_lv_nmos w=43.2u l=0.5u ng=12
EDUMMYA dummy_qp 0 xrx.xgm.qp 0 1
ETAILA dummy_qtp 0 xrx.xgm.qtp 0 1
XDUMMYC dummy_bn xrx.xgm.srv dummy_qtn 0 sg13_lv_nmos w=43.2u l=0.5u ng=12
EDUMMYC dummy_bn 0 xrx.xgm.bn 0 1
ETAILC dummy_qtn 0 xrx.xgm.qtn 0 1

.control
set num_threads=1
* the link's own mismatch goes first, as in the cmfb deck
alter $DEV(xrx.xgm umara_gm srv srg)[sw_mman] = 0
alter $DEV(xrx.xgm umara_gm srv srg)[m] = 1e-9
op

* replica against VCMREF and the correction
let v_replica_error_mv = 1000 * (v(xrx.xgm.rd) - v(xrx.vcmref))
let v_srv_vmid_mv = 1000 * (v(xrx.xgm.srv) - v(xrx.xgm.vmid))
let share_n_pct = 100 * $IDS(xrx.xgm umara_gm bn srg) / $IDS(xrx.xgm umara_gm qtn tb)
let share_p_pct = 100 * $IDS(xrx.xgm umara_gm qp srg) / $IDS(xrx.xgm umara_gm qtp tb)
let cs_imbalance_ma = 1000 * ($IDS(xrx.xgm umara_gm xcs gn g0n g1n g2n) - $IDS(xrx.xgm umara_gm xcs gp g0p g1p g2p))
echo "v_replica_error_mv = $&v_replica_error_mv"
echo "v_srv_vmid_mv = $&v_srv_vmid_mv"
echo "share_n_pct = $&share_n_pct"
echo "share_p_pct = $&share_p_pct"
echo "cs_imbalance_ma = $&cs_imbalance_ma"

* saturation margins: the pairs, their tails, the P fold's sink, the OTA's pair and tail
* The OTA's pair is found by its drain and tail, so a netlist with its inputs swapped still runs.
let sat_qc_mv = 1000 * (abs($DEV(xrx.xgm umara_gm bn srg)[vds]) - abs($DEV(xrx.xgm umara_gm bn srg)[vdss]))
let sat_qd_mv = 1000 * (abs($DEV(xrx.xgm umara_gm qvn vmid qtn)[vds]) - abs($DEV(xrx.xgm umara_gm qvn vmid qtn)[vdss]))
let sat_qtn_mv = 1000 * (abs($DEV(xrx.xgm umara_gm qtn tb)[vds]) - abs($DEV(xrx.xgm umara_gm qtn tb)[vdss]))
let sat_qa_mv = 1000 * (abs($DEV(xrx.xgm umara_gm qp srg)[vds]) - abs($DEV(xrx.xgm umara_gm qp srg)[vdss]))
let sat_qb_mv = 1000 * (abs($DEV(xrx.xgm umara_gm qvn vmid qtp)[vds]) - abs($DEV(xrx.xgm umara_gm qvn vmid qtp)[vdss]))
let sat_qtp_mv = 1000 * (abs($DEV(xrx.xgm umara_gm qtp tb)[vds]) - abs($DEV(xrx.xgm umara_gm qtp tb)[vdss]))
let sat_qnm_mv = 1000 * (abs($DEV(xrx.xgm umara_gm qm qn)[vds]) - abs($DEV(xrx.xgm umara_gm qm qn)[vdss]))
let sat_ota_a_mv = 1000 * (abs($DEV(xrx.xgm umara_gm fa * st)[vds]) - abs($DEV(xrx.xgm umara_gm fa * st)[vdss]))
let sat_ota_b_mv = 1000 * (abs($DEV(xrx.xgm umara_gm fb * st)[vds]) - abs($DEV(xrx.xgm umara_gm fb * st)[vdss]))
let sat_ota_tail_mv = 1000 * (abs($DEV(xrx.xgm umara_gm st sl)[vds]) - abs($DEV(xrx.xgm umara_gm st sl)[vdss]))
let sat_ota_out_n_mv = 1000 * (abs($DEV(xrx.xgm umara_gm srv vmid)[vds]) - abs($DEV(xrx.xgm umara_gm srv vmid)[vdss]))
let sat_ota_out_p_mv = 1000 * (abs($DEV(xrx.xgm umara_gm srv xa)[vds]) - abs($DEV(xrx.xgm umara_gm srv xa)[vdss]))
echo "sat_qc_mv = $&sat_qc_mv"
echo "sat_qd_mv = $&sat_qd_mv"
echo "sat_qtn_mv = $&sat_qtn_mv"
echo "sat_qa_mv = $&sat_qa_mv"
echo "sat_qb_mv = $&sat_qb_mv"
echo "sat_qtp_mv = $&sat_qtp_mv"
echo "sat_qnm_mv = $&sat_qnm_mv"
echo "sat_ota_a_mv = $&sat_ota_a_mv"
echo "sat_ota_b_mv = $&sat_ota_b_mv"
echo "sat_ota_tail_mv = $&sat_ota_tail_mv"
echo "sat_ota_out_n_mv = $&sat_ota_out_n_mv"
echo "sat_ota_out_p_mv = $&sat_ota_out_p_mv"
let servo_sat_margin_mv = sat_qc_mv
foreach margin sat_qd_mv sat_qtn_mv sat_qa_mv sat_qb_mv sat_qtp_mv sat_qnm_mv
  if $margin < servo_sat_margin_mv
    let servo_sat_margin_mv = $margin
  end
end
let ota_sat_margin_mv = sat_ota_a_mv
foreach margin sat_ota_b_mv sat_ota_tail_mv sat_ota_out_n_mv sat_ota_out_p_mv
  if $margin < ota_sat_margin_mv
    let ota_sat_margin_mv = $margin
  end
end
echo "servo_sat_margin_mv = $&servo_sat_margin_mv"
echo "ota_sat_margin_mv = $&ota_sat_margin_mv"

ac dec 40 1k 20g
* The pairs answer to SRG - VMID and the capacitor holds SRV - VMID, so the loop is taken
* between those two differences. VMID carries the OTA's current through its own resistance
* as a common-mode move of the pairs, which the return ratio at SRV alone would count as gain.
let loop = -(v(xrx.xgm.srv) - v(xrx.xgm.vmid)) / (v(xrx.xgm.srg) - v(xrx.xgm.vmid))
let mag = abs(loop)
let phase = cph(loop) * 180 / pi
let points = length(mag)
let k = 0
let crossing = -1
while k < points - 1
  if mag[k] >= 1
    if mag[k+1] < 1
      let crossing = k
      break
    end
  end
  let k = k + 1
end

* The phase at 1 kHz tells a negative loop (near 0) from one with its inputs swapped
* (near 180 degrees), which can show a margin near 250 degrees at the crossing.
let servo_phase_1khz_deg = phase[0]
let servo_loop_gain_1khz_db = db(mag[0])
echo "servo_phase_1khz_deg = $&servo_phase_1khz_deg"
echo "servo_loop_gain_1khz_db = $&servo_loop_gain_1khz_db"
* With no crossing the margin is left unprinted, and its row fails, but the phase at 1 kHz
* is still printed, so a loop railed by swapped inputs shows on the sense row.
if crossing < 0
  echo "no crossing: the servo loop gain stays below 0 dB"
else
  let share = ln(mag[crossing]) / (ln(mag[crossing]) - ln(mag[crossing+1]))
  let f_unity = exp(ln(frequency[crossing]) + share * (ln(frequency[crossing+1]) - ln(frequency[crossing])))
  let phase_unity = phase[crossing] + share * (phase[crossing+1] - phase[crossing])
  let servo_phase_margin_deg = 180 + phase_unity
  let servo_f_unity_mhz = real(f_unity) / 1e6
  echo "servo_phase_margin_deg = $&servo_phase_margin_deg"
  echo "servo_f_unity_mhz = $&servo_f_unity_mhz"
end
.endc

.end
