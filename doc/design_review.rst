Design review
=============

The plan was reviewed twice before and during the first build. Each row is a
failing case that held for the plan, what we changed, and the bench or row that
now covers it. Rows DR1 to DR8 come from the first review, DR9 to DR13 from the
second, DR14 to DR20 from the review of the first build, DR21 to DR27 from the
review of the proposed transconductor isolation, and DR28 to DR34 from the
review of the proposed replica servo for the CS P bias. Neither proposal was
built. DR35 to DR42 come from the review of the second interface. Its short
runs found no way that clears the bar to build, so none was built, and those
rows are covered by the runs and tables in
doc/failures/transconductor-isolation.md (`make interface` on commit 00220eb).
DR43, DR44, DR46 and DR47 come from a review of the as-built receiver and of the
records of its missed rows. SA1 to SA4 come from the review of a balance servo
sensed at the IF loads, which was not built (doc/failures/cs-balance-servo.md),
and SR1 to SR5 from the review of the replica servo on the CS bias diodes, which
was built on a branch with their fixes and then not kept, for the failing case
in SR6 that its runs found (doc/failures/cs-balance.md).
Severity is serious where a binding row could pass on a part that fails in
use.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With one LO phase held high, all of I_CG flows in one 800 ohm load, so
       M_CG drops into triode and the static benches see a different circuit.
     - serious
     - PMOS bleed of about 0.8 I_CG into XCG. s11 and wake hold all four phases
       high, nf holds GIP high.
     - rows cg_headroom_s11, cg_headroom_nf and cg_headroom_wake
       (vds_cg_mv at least 120) at every corner
   * - DR2
     - I x R scaling pushes VL into VDD at ss_hot and rails the CMFB PMOS.
     - serious
     - VCMREF is a V(RFIN) replica plus a switch-replica drop, and the bleed
       cuts the load drop.
     - rows cmfb_pmos_headroom (conv, at least 150 mV), cmfb_ota_margin
       (cmfb, V_DS minus V_DSsat of XMC2, XML2 and XMCMFB at least 50 mV) and
       cmfb_ota_rail_distance (the OTA output at least 100 mV from either
       rail)
   * - DR3
     - The conv FFT window fell inside the CS gate settling after an operating
       point taken with the LO low.
     - serious
     - Operating point with all four phases high, CS gate bias tau at most
       20 ns. The run holds the settling time plus one 10 MHz period (DR20).
     - row cs_gate_settled (at most 2 mV over the window); CI prints its wall
       time
   * - DR4
     - A 3.5% resistor step leaves up to 3.9% after trim, plus supply error.
     - serious
     - At most 2.2% of R per TRIM_BIAS LSB and a reference that moves at most
       1% over supply.
     - row reference_current; iref prints step_pct
   * - DR5
     - AUX slices on M_CSN alone move DC current into the quads, and a
       lowest-noise search always picks the top code.
     - serious
     - Each AUX bit switches an N and a P slice. The trim sets the ratio of the
       CS and CG path gains to its design value.
     - nf prints aux_code and the CS imbalance at codes 0, 4 and 7
   * - DR6
     - The noise budget did not add up and left out the rise of F - 1 with
       temperature.
     - serious
     - g_CS near 40 mS, gamma from our own tables, source held at 290 K.
     - rows noise_figure and noise_figure_mismatch
   * - DR7
     - The sequencer clock runs in power-down, and a co-simulated model draws
       no current in ipd.
     - moderate
     - The clock is gated in power-down except for the synchronizer.
     - row power_down_current, with the synthesised sequencer as sg13g2 cells
       at transistor level and CLK running in the ipd bench
   * - DR8
     - READY came 30 cycles after release, not 28.
     - minor
     - READY 18 cycles after CORE_EN.
     - wake prints t_ready_us, and row sequencer_bench checks every edge
   * - DR9
     - The s11 deck holds all phases high, so XCS does not swing and the Miller
       capacitance of the CS stage with the LO running is missed.
     - serious
     - S11 at 2.41 GHz is also read from the conv transient, with the LO
       running at 2.4 GHz.
     - row s11_lo_running; other LO frequencies are not run yet (pending)
   * - DR10
     - The CMFB PMOS can only source, and ordinary CS mismatch asks it to sink,
       so the loop opens.
     - serious
     - A constant sink from VL, mirrored from IBCM, larger than the worst CS
       and bleed mismatch.
     - row cmfb_ota_margin, also over 8 mismatch samples (cmfb_ota_margin_mismatch)
   * - DR11
     - RFIN needs a DC block that nobody defines, and its value sets wake-up.
     - serious
     - The DC block is external, 100 pF to 1 nF. Benches use 100 pF, and wake
       uses 1 nF, the slow end.
     - wake row; the datasheet states the range
   * - DR12
     - Match, gain and wake-up are judged at nominal codes, which a trimmed
       part does not use.
     - serious
     - s11, conv, nf, wake and cmfb first run the production trim search at
       27 C and 1.2 V on the same circuit and mismatch sample, then run at the
       corner with the fused codes.
     - every row of those benches; they print trim_code and aux_code
   * - DR13
     - The wake row passes when READY rises before the receiver settles, or
       never rises.
     - serious
     - wake prints t_ready_us and ready_margin_us, and t_wake_us is the later
       of settling and READY. A missing READY leaves no figure, which fails.
     - rows wake_up and ready_after_settling
   * - DR14
     - Found in the first build: the CS bias diodes are single fingers
       mirrored 130 times, so mismatch unbalances M_CSN and M_CSP by up to
       0.25 mA. With GIP high this lands on one IF node, M_CG drops to 96 mV
       and the noise figure of one sample reaches 8.2 dB.
     - serious
     - Each CS gate now takes its bias from a diode of 8 fingers at 200 uA,
       fed through 1:8 mirrors at L 1 um from the 25 uA lines.
     - row noise_figure_mismatch; nf prints the CS imbalance and vds_cg_mv in
       every sample
   * - DR15
     - Found in the first build: the gain budget treated the quads as ideal
       commutators. With no DC through them they are transparent, XCS and XCG
       swing several times the pad voltage, and the admittance there takes
       the signal current.
     - serious
     - The gain is budgeted in Y and R_on. The interface is unchanged (DR16).
     - benches/blocks/gm_port.sp prints Y at XCG and XCS and R_on per corner;
       row conversion_gain, on the pending list
   * - DR16
     - Shorter switches and longer transconductors cannot reach 17.5 dB; the
       CS drains alone are half of Y at XCS.
     - serious
     - Two ways of isolating the drains were tried and a third was reviewed
       (DR21 to DR27), none fits 1.08 V. Switches go to L 0.18 um for the slow
       corners.
     - doc/failures/transconductor-isolation.md; rows conversion_gain and
       s11_lo_running, on the pending list
   * - DR17
     - S11 with the LO running gets worse as the gain rises, through the CS
       gate-drain capacitance and the XCS swing. The static s11 bench cannot
       see it.
     - serious
     - Not fixed; it needs the isolation of DR16.
     - row s11_lo_running at a 2.4 GHz LO; 0.5 and 1.5 GHz not run yet
       (pending)
   * - DR18
     - The CMFB margin row measured the OTA output against the rail. At
       ss_hot the output cascode and the feedback PMOS were in triode while
       the row read 395 mV.
     - serious
     - The row reads V_DS minus V_DSsat of XMC2, XML2 and XMCMFB. The feedback
       PMOS is 720 um wide and VCMREF 0.05 V lower at tt (0.07 V at ss_hot),
       so VL has room at ss_hot. A 40 x VL sink opened the loop in one ss_cold
       mismatch sample, so it stays at 48 x IBCM.
     - rows cmfb_ota_margin (every corner) and cmfb_ota_margin_mismatch (8
       samples at tt, ss_cold and ss_hot), at least 50 mV; at ss_hot some
       samples leave saturation (pending)
   * - DR19
     - Long switches load the LO buffers. At L 0.35 um the edges take the
       whole pulse and power and leakage break their budgets.
     - moderate
     - Switches at L 0.18 um, 48 and 144 um wide, so each phase sees 192 um
       of gate against 240 um before.
     - benches/blocks/lobuf.sp with the quads as load prints the on-time
       above V_S + V_th; rows active_power and power_down_current
   * - DR20
     - conv took 15 minutes of one core per corner.
     - moderate
     - conv runs its settling time plus one 10 MHz period. The model bench's
       receiver transient runs at a 50 MHz IF over 80 ns with reltol 1e-3
       (benches/model_rx.sp), about 11 minutes at tt with the drawn blocks.
     - CI prints its wall time: 6848 s in the CI run of ff3c072, where the
       LO buffer fault's rerun of the model bench timed out; with the merged
       fingers of DR40, see there
   * - DR21
     - Review of the proposed isolation: a cascode on M_CG raises the quad
       common mode by 0.1 to 0.19 V, and at ss_hot and ss_cold the switches
       then lose more than the cascodes gain.
     - serious
     - Proposal not built. The next interface keeps the common mode.
     - doc/failures/transconductor-isolation.md
   * - DR22
     - Review: with I x R offsets that scale by 1.35 at 105 C, the CG stack,
       the P stack, the bleed and the CMFB PMOS do not fit in 1.08 V at
       ss_hot, and M_CSN falls into triode at ss_cold.
     - serious
     - Proposal not built. A new stack must be written out as a table of
       V_DSsat plus 30 mV per device at ss_hot before it is sized.
     - doc/failures/transconductor-isolation.md
   * - DR23
     - Review: with cascoded transconductors and a servo nulling the R_L
       current, the CMFB plant becomes an integrator and the loop has about
       no phase margin.
     - serious
     - Proposal not built.
     - a future interface runs the cmfb bench with every loop closed
   * - DR24
     - Review: a servo that starts from VDD in power-down slews for 0.9 to
       2.2 us and overruns the wake-up row.
     - serious
     - Proposal not built. A servo would need a feed-forward bias and only a
       limited correction.
     - a future interface runs wake at ss_cold and ss_hot
   * - DR25
     - Review: the cascodes add about 0.12 to F at 27 C (XMCP 0.24 of its
       own noise through its source capacitance).
     - moderate
     - Proposal not built.
     - row noise_figure
   * - DR26
     - Review: with GIP high a servo leaves 2 x I_XCG x R_L plus 4 x its
       offset between IFIP and IFIN.
     - minor
     - Proposal not built.
     - nf prints vds_cg_mv
   * - DR27
     - Review: a 1.4 times larger gate load would take the power to 16.8 to
       18.9 mW against the 17 mW target.
     - minor
     - The switches were made smaller as they became longer, so the gate load
       per phase fell.
     - row active_power
   * - DR28
     - Review of the proposed replica servo for the CS P bias: behind the
       4 kohm gate resistors the coupling capacitors give no dominant pole,
       so the inner loop crosses unity at 1.4 to 4.4 GHz with 11 to 44
       degrees.
     - serious
     - Servo not built. It needs 2 to 5 pF from BP to VDD.
     - a future servo bench sweeps to 20 GHz at AUX codes 0 and 7
   * - DR29
     - Review: a loop break at the replica node leaves the positive outer
       loop through XCS closed, so the printed margin proves nothing.
     - serious
     - Servo not built. Break at BP with a double injection.
     - a future servo bench
   * - DR30
     - Review: at ss_hot the servo pair's input range tops out at 0.43 to
       0.53 V against a 0.55 V common mode; its tail starves and the P half
       turns off.
     - serious
     - Servo not built. Wider pair, low-V_DSsat tail or shifted inputs.
     - a future servo bench prints the pair and tail margins
   * - DR31
     - Review: from the pair cut-off state only 1 uA lifts BP, so recovery
       takes 1.5 to 4.6 us.
     - moderate
     - Servo not built. Hold BP at VDD until the bias line is live.
     - startup and wake with the servo
   * - DR32
     - Review: the operating point needed source stepping everywhere, a sign
       of a second DC state; taking the reference from XCS makes the outer
       loop positive.
     - moderate
     - Servo not built. Reference it to VCMREF, not to XCS.
     - operating points from both rails; wake end state
   * - DR33
     - Review: with GIP high the outer loop gain reaches 0.57.
     - minor
     - Servo not built.
     - the future servo bench with GIP high
   * - DR34
     - Review: the replica at 0.2 mA does not see the source-rail drop of the
       main devices at 4 mA; 1 ohm gives 0.1 mA of imbalance.
     - minor
     - Servo not built. Kelvin-connect the replica sources.
     - extracted umara_gm, when drawn
   * - DR35
     - Review of the second interface: way A's R_L range left out the CMFB
       PMOS in series and ff_hot, where V_th is lowest; the switches stay
       saturated only while I_avg R_L is below V_GS - V_DSsat of the switch,
       30 mV and the PMOS's V_DSsat + 30 mV.
     - serious
     - Not built: no variant of way A clears the bar. The stack table holds
       the PMOS and every corner. With the PMOS no R_L fits at ff_hot (the
       110 ohm variant leaves the PMOS in triode there), without it 266 ohm
       fits, and a lowered LO rail allows 500 ohm. The gain still falls to
       0.7, 9.1 and 6.6 dB at ss_cold, because XCG sags between the 25%
       pulses.
     - stack table and runs of way_a_pmos, way_a_direct and way_a_rail at
       tt, ss_cold, ss_hot and ff_hot in
       doc/failures/transconductor-isolation.md
   * - DR36
     - Review: under way A, with GIP high alone, all of a side's switch DC
       enters one IF node, so the static benches and the AUX trim would see
       another circuit.
     - serious
     - In the way A variants the static runs hold GIP and GQP high, and the CG
       and CS switch DC are made equal (no bleed, CS P diode 12% wider). The IF
       nodes then sit within 70 mV of their running averages (130 mV with
       the lowered LO rail), but XCG sits 70 to 210 mV above its own, because
       the 25% pulses leave moments with no switch fully on. No static state reproduces that sag. The noise
       figure in that state is read on the sum of I and Q, because on one pair
       the two on switches of a side add noise that no running state has.
     - static against running node voltages, per variant and corner, in
       doc/failures/transconductor-isolation.md
   * - DR37
     - Review: way B's OTA inputs sit at V(XCG), where a tailed PMOS pair has
       no room at ss_hot and an NMOS pair leaves the switches below
       threshold.
     - serious
     - Way B dropped. V(XCG) must reach 502 mV at ss_hot, a PMOS pair takes
       at most 468 mV there, and an NMOS pair leaves the switches 384 mV of
       V_GS at ss_cold. Only a tail-less inverter fits, and its current then
       varies 36 times over the corners.
     - benches/blocks/inverter_trip.sp at the four corners and the base static
       run; window table in doc/failures/transconductor-isolation.md
   * - DR38
     - Review: the noise budget failed at ss_hot on the first cut's own
       figures once the baseband resistor takes its 17.5 dB value.
     - serious
     - The noise table is written at ss_hot per variant from the noise
       summary. F - 1 is 2.15 to 3.16 against 1.82. The CS halves, their gate
       resistors, R_B and M_CG alone take 1.5 to 1.6, so no IF interface meets
       the row without a quieter CS.
     - noise table at ss_hot in doc/failures/transconductor-isolation.md,
       beside the static noise figure of each variant at ss_hot
   * - DR39
     - Review: at 17.5 dB, way B's OTA input noise needs 35 to 100 mS per
       device, 11 to 33 mW for two OTAs, over the 20 mW row.
     - serious
     - Way B dropped. With the inverter OTA of DR37, a 0.15 share at ss_hot
       needs 90 to 130 mS per inverter, so four inverters draw 46 to 66 mW at
       tt, beside the 16.5 mW of the rest.
     - way B's power line in doc/failures/transconductor-isolation.md
   * - DR40
     - Review of the second interface: a 40-minute CI on 8 cores is up to
       320 CPU-minutes, 160 minutes on a 2-core machine, past the 120-minute
       landing limit, and the model fault reran the model bench's receiver
       transient at every corner.
     - moderate
     - The drawn blocks are simulated with their parallel fingers merged into
       one instance with m (layout/merge_fingers.py through the cells'
       `extracted` key; w and ng summed lost the kit's fringe capacitance,
       doc/failures/merged-fingers-fringe.md). The model bench is split: the
       model_blocks bench runs the block runs and the model alone, and the LO
       buffer fault is caught there by the own row lo_phase_balance.
     - `.ci/run` prints its wall and CPU time against 30 minutes and 200
       CPU-minutes: 1178 s and 118 CPU-minutes on 8 cores in the CI run of
       b40b0a3; the README's per-bench table; doc/ci-time.md
   * - DR41
     - Review: under way A the AUX slices carry net CS DC, so the trim range
       moves the IF nodes by more than the 30 mV saturation margin.
     - moderate
     - The way A stack must hold codes 0 and 7. In way_a_direct at ff_hot
       the static state at code 7 takes the CS switch to -9 mV of margin (19
       mV at code 4). With the LO running IFIN moves a third as much, because
       every IF node then averages both sides, so the DR36 balance holds at
       the design code only. M_CG's V_DS does not move with the code.
     - static runs and LO-running transients at AUX codes 0, 4 and 7 per
       variant and corner in doc/failures/transconductor-isolation.md
   * - DR42
     - Review: way B's Q OTA is least stable with only GIP high, where its
       inputs see only off switches.
     - moderate
     - Not run: way B was dropped at DR37 and DR39, before an OTA was
       designed. The loop bench with GIP high alone comes with that OTA if
       way B is taken up again.
     - none; way B not built
   * - DR43
     - Review: the AUX search holds GIP high alone, so the unbled CG current
       drops across three quarters of R_L at IFIP and the CS imbalance across
       a quarter; a sample with little V_DS of M_CG reads the CG path low and
       fuses a low code.
     - serious
     - Open. Holding GQP high as well cuts the CG share to a quarter of
       R_L and met the noise figure row, and the replica servo took the
       imbalance down, but the first moved the ss code to where the model
       misses its row and the second took the gain at ss_hot (SR6), so
       neither was kept and the search holds GIP alone.
     - own row cg_headroom_trim (V_DS of M_CG in the search's state at the
       fused code, at least 120 mV over 8 tt samples, pending) and
       noise_figure_mismatch; doc/failures/trim-state-headroom.md
   * - DR44
     - Review: PD alone clears the sequencer, so a power-up with PD low can
       leave READY high with the core off.
     - serious
     - The datasheet requires PD high while VDD comes up. No power-on clear
       is built.
     - none; the bench from every register state is not built
   * - DR46
     - Review: with the CG matched, the channel noise gives F - 1 of gamma
       T/T0 whatever the CS to CG ratio, and the passive quads cap the gain
       near 2.2 g/Y.
     - analysis
     - conversion_gain and noise_figure carry out_of_reach in the locked
       limits and are printed unmet; the datasheet and README state both
       with their best figures and what a later change may trade.
     - the two rows in every CI run; doc/datasheet.md, Rows out of reach
   * - DR47
     - Review: S11 misses at three corners, and four levers named in the
       records were never tried.
     - serious
     - A breakdown of the capacitance at RFIN per contributor, then each
       lever on short runs with its cost. The slices folded onto the CS
       gate nets and a wider switch replica are kept: -6.90 dB at ss_hot
       and -7.36 dB at ss_cold, met at tt and ff_hot. No further lever
       reaches -8 dB at ss_hot without a series inductance at the input
       (doc/failures/s11-input-capacitance.md).
     - s11 at every corner on the extracted transconductor (pending)
   * - SA1
     - Review: the servo's OTA as drawn closes a positive loop, and a
       cmfb-style deck would print a margin near 250 degrees for it.
     - serious
     - Not built. The servo that was built prints its loop phase at low
       frequency beside its margin.
     - none for this servo; SR rows for the one built
   * - SA2
     - Review: the servo's output starts at VDD and must fall 0.4 V before
       the correction conducts, so a part needing little correction at
       ss_hot settles 2.25 us after PD release.
     - serious
     - Not built.
     - none; not built
   * - SA3
     - Review: the servo nulls all of the current drawn from R_L, which
       holds the unbled CG current (0.31 mA at ss_hot) beside the CS
       imbalance, so it would unbalance the CS and take M_CG's headroom with
       GIP high at ss_hot.
     - serious
     - Not built. A servo sensed at the loads needs the bleed to carry I_CG
       to within about 0.05 mA first.
     - none; not built
   * - SA4
     - Review: with the LO held low the servo senses only its level shift,
       so its offset may drive the correction to its limit before the LO
       starts.
     - moderate
     - Not built.
     - none; not built
   * - SR1
     - Review: the preset holds the servo output at 0 V in power-down while
       its reference climbs at wake-up, so the pairs start at full
       correction the wrong way.
     - serious
     - The dominant-pole capacitor returns to VMID, so the pairs start
       balanced.
     - on the branch: wake at every corner, CS halves within 0.112% of
       final at READY
   * - SR2
     - Review: the P correction pair drains into BP at 0.26 V at ss_hot and
       runs in triode where the correction is needed.
     - moderate
     - The P correction folds through an NMOS diode near 0.4 V, mirrored
       1:1 into BP.
     - on the branch: pair and tail saturation margin in the servo deck,
       57.7 mV least of 8 at ss_hot
   * - SR3
     - Review: balancing at VCMREF needs 8 to 9% per half at ss_hot, and
       three sigma of mismatch reaches the 15% end stop.
     - moderate
     - 90 uA tails, and a row holding each pair's share to 20 to 80%.
     - on the branch: shares 52.6 to 74.2% over 8 ss_hot samples
   * - SR4
     - Review: the OTA's offset and two separately fed level shifts leave
       about 55 uA of imbalance.
     - minor
     - VCMREF itself is brought in and both inputs are shifted inside
       umara_gm from one line.
     - on the branch: nominal imbalance at most 0.016 mA at every corner
   * - SR5
     - Review: the plan states no CPU time for its deck.
     - minor
     - One servo AC deck a corner at the fused code.
     - on the branch: 1.2 to 2.1 CPU-minutes a corner
   * - SR6
     - Build: with the halves balanced at VCMREF, XCS no longer sags under
       the N half's surplus at ss_hot, and the CS-side switches, whose gates
       see 1.08 V against a 0.6 V common mode, stay nearly off.
     - serious
     - The servo was not kept. The CMFB margin rows are met without it
       after the input-match change (DR47).
     - conv at ss_hot on a trial merge: 5.41 dB against 13.16 dB without
       the servo
   * - CM1
     - With every LO input low the IF common mode lags VL at crossover:
       24 to 30 degrees, which a copy-loaded break missed.
     - serious
     - 0.6 pF from VL to VCM; reviewed once.
     - cmfb_stability, least of three LO states

Changes from the plan
---------------------

The first and second builds moved the following away from the operating point
of the plan. They are sizings within the planned blocks and have not been
through a review of their own.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Plan
     - As built, and why
   * - CS current
     - about 2.1 mA, g_CS about 40 mS
     - about 4.2 mA at code 4, for the noise figure (doc/failures/gm-noise-figure.md)
   * - Quad switches
     - eight equal switches
     - L 0.18 um, 144 um on the XCS side and 48 um on the XCG side, to keep
       the XCS swing and its Miller capacitance at RFIN down while the LO
       buffers still open them at ss_cold
   * - Bleed
     - about 0.8 I_CG
     - 35/36 of the replica current, about 0.9 I_CG, for DR1 at ff_hot
   * - CMFB
     - OTA driving a PMOS into VL
     - folded cascode driving the PMOS gate directly, and a constant sink of
       48 x IBCM from VL (DR10, doc/failures/umara_ifload-cmfb-loop-gain.md)
   * - CMFB feedback PMOS and VCMREF
     - PMOS sized for the nominal load, VCMREF a V(RFIN) replica plus a switch
       drop
     - 720 um PMOS and a 28 kohm replica (0.44 V at tt), so the PMOS stays
       saturated at ss_hot, by 0.7 mV over the row with the drawn
       transconductor (DR18, doc/failures/cmfb-saturation-margin.md)
   * - CS bias
     - diodes of many fingers at up to 200 uA, mirror ratios near 10
     - 7.2 and 6 um diodes (4 fingers as in the CS units) at 200 uA, ratio about 21 at code 4, fed through 1:8
       mirrors at L 1 um from the 25 uA lines (DR14)
