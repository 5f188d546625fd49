Design review
=============

The plan was reviewed twice before and during the first build. Each row is a
failing case that held for the plan, what we changed, and the bench or row that
now covers it. Rows DR1 to DR8 come from the first review, DR9 to DR13 from the
second. Severity is serious where a binding row could pass on a part that fails
in use.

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
     - rows cmfb_pmos_headroom (conv, at least 150 mV) and cmfb_ota_margin
       (cmfb, at least 100 mV)
   * - DR3
     - The conv FFT window fell inside the CS gate settling after an operating
       point taken with the LO low.
     - serious
     - Operating point with all four phases high, CS gate bias tau at most
       20 ns, 400 ns run with the FFT over the last 200 ns.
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
     - wake prints t_ready_us; the sequencer bench is still to come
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
     - Not fixed yet. A larger bias chain or a servo on the P bias is needed.
     - row noise_figure_mismatch, on the pending list

Changes from the plan
---------------------

The first build moved the following away from the operating point of the plan.
They have not been through a review of their own yet.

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
     - 192 um on the XCS side and 48 um on the XCG side, to keep the XCS
       swing and its Miller capacitance at RFIN down
   * - Bleed
     - about 0.8 I_CG
     - 35/36 of the replica current, about 0.9 I_CG, for DR1 at ff_hot
   * - CMFB
     - OTA driving a PMOS into VL
     - folded cascode driving the PMOS gate directly, and a constant sink of
       48 x IBCM from VL (DR10, doc/failures/umara_ifload-cmfb-loop-gain.md)
