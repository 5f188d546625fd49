# Production trim

Every part gets two trims at wafer test: TRIM_BIAS, which sets the constant-gm reference,
and AUX, which sets the width of the CS auxiliary stage against the CG stage. Both are
searched on the tester and then fused. The search runs in the order below, because the
AUX ratio depends on the bias current. The code in `trim/procedure.py` implements it, and
every receiver bench runs the same code on its own circuit and mismatch sample before it
measures, so the signed-off figures are those of trimmed parts.

## Conditions

| Condition | Value |
|---|---|
| Temperature | 27 C |
| VDD | 1.2 V |
| ITEST | held at 0.6 V by the tester, current measured |
| PD | low, READY high before the first measurement |
| RFIN | 50 ohm source through the DC block, as in the application |
| IF pins | loaded by the tester with 1 pF per pin and 20 kohm per pair |

## Step 1: TRIM_BIAS

The LO inputs are all held high, which gives the same operating point as the running LO.
The tester applies each of the 16 TRIM_BIAS codes and measures the current into ITEST.
The code whose current is nearest 25 uA is chosen.

The step passes when that current is within 3% of 25 uA. The specification allows 4% at
every supply, and the reference moves by up to 1% from 1.08 to 1.32 V, so 3% is left for
the search. A part inside the trim range lands within half a code step of 25 uA (the iref bench
prints the step at the chosen code as step_pct).

## Step 2: AUX

TRIM_BIAS stays at the code from step 1. GIP is held high and the other three LO inputs
low, so IFIP carries the CG path alone and IFIN the CS path. A 100 MHz tone is applied at
RFIN. For each of the 8 AUX codes the tester reads the IFIN and IFIP amplitudes and their
ratio, and the code whose ratio is nearest the design ratio is chosen. The design ratio
is 2.93. It is IFIN over IFIP at code 4 on the nominal part (tt, 27 C, 1.2 V) with the
quads and the transconductor extracted, and it is set again whenever R_L, the CS stage,
the quads or the drawn wiring change.

The search reads the CG path through M_CG, so M_CG should keep its headroom in every part.
The CMFB holds the mean of the four IF nodes, so the unbled CG current drops across about
three quarters of R_L at IFIP, and where the P half of the CS leads, its surplus drops
across a quarter. In three of the 8 tt mismatch samples V_DS of M_CG in the search is 91
to 103 mV, the CG path reads low and the search fuses codes 0 and 1, and those samples
miss the noise figure row. The nf bench prints V_DS of M_CG in this state at the fused
code (vds_cg_trim_mv), and the own row cg_headroom_trim holds it at 120 mV over the 8 tt
samples; it is on the pending list. Holding GQP high as well takes the CG share down to a
quarter of R_L and met the noise figure row over the samples, but at ss it fuses a code
at which the receiver model misses the transistors' gain at ss_hot by more than its row
allows, so it was not kept (doc/failures/trim-state-headroom.md).

The step passes when the chosen ratio is within 4% of the design ratio. One AUX code moves
the ratio by 2.4 to 4.5% (trim_aux.log of `signoff sim` of nf at tt on commit 57b4670), so a part inside the trim range lands within
half of that, and only a part whose ratio lies outside the range of the 8 codes fails.

We trim to the ratio and not to the lowest noise. The noise factor falls steadily as g_CS
rises, so a search for the lowest noise would always pick the top code and give away the
balance that also cancels the CG distortion.

The tester also reads the DC voltage at IFIN against IFIP at each code. It shows the DC
current that the CS stage pushes through the quad when its N and P halves are unbalanced,
and is logged for process monitoring. It has no limit.

## Fusing and rejects

Both codes are fused after step 2. A part that fails a step is binned as a reject with
that step's number, and nothing is fused. A reject in step 1 usually means a reference
outside the trim range, and one in step 2 a CS to CG ratio outside the AUX range.

## Code

`trim/procedure.py` has the conditions and limits as constants, one search function per
step, and `production_codes`, which runs both steps and raises `TrimReject` with the step
when a limit fails. The receiver benches call it through `benches/trimmed.py`, `benches/nf.py`
and `benches/iref.py`, so a mismatch sample that a tester would reject fails its bench.

`benches/trim_steps.py` (the trim bench) runs both searches as the tester does and prints
each step's error at the code it chose, without stopping at a limit. The rows trim_bias_step
(at most 3%) and trim_aux_step (at most 4%) in signoff/umara.toml hold the steps to the
limits above at tt, ss_cold and ff_hot; ss_hot would repeat ss_cold, because both steps run
at 27 C and 1.2 V. A part that the tester would reject thus fails a row with its figure.
The planted R_B width slip (tests/faults/rb_width_slip.patch) starves the CG path, and its
AUX ratio at the nearest code was 1155% off the design ratio at ff_hot (`signoff sim` of the
trim bench on a patched copy with the layout redrawn), against 0.50% on the intact part.
