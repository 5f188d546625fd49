# AUX search with M_CG starved in some mismatch samples

The AUX search reads IFIN over IFIP at 100 MHz with the LO static, so IFIP carries
the CG path. In two of the 8 tt mismatch samples of the nf bench, M_CG sat at 93
and 105 mV of V_DS in that state, the CG path read low, and the search fused AUX
codes 1 and 2 where the nominal part takes 4. Those two samples missed
noise_figure_mismatch (4.757 and 4.697 dB against 4.5).

## Cause

The CMFB holds the mean of the four IF nodes at VCMREF. With only GIP high, IFIP
takes the unbled CG current alone and IFIN the CS N to P imbalance alone, so

    V(IFIP) = VCMREF - R_L (3 I_cgu - I_imb) / 4

where I_imb is the N half's current less the P half's, the DC that the quads carry
out of the CS-side IF nodes, as the search prints it. With GIP
and GQP high the CG current splits over IFIP and IFQP, and the CS current over IFIN
and IFQN, so

    V(IFIP) = VCMREF - R_L (I_cgu - I_imb) / 4

The second state takes two thirds of the CG term away, but where the P half leads
(I_imb negative) the imbalance is the larger term. The imbalance comes from the CS bias mirrors: each main device is one
instance and so is its bias diode, and the kit draws a width and length shift for
each instance whatever its size. In sample 2 the N half ran 3.5% under its nominal
mirror ratio and the P half 2.5% over it (operating point of the trim deck at code
4), which is 0.34 mA of P over N out of 3.2 mA.

## Attempts

`signoff sim signoff/umara.toml nf --corner tt --samples 8` on the branch named in
each row. V_DS of M_CG and the imbalance are in the AUX search's state at the fused
code, the noise figure is the nf bench's (GIP high, at the corner).

| Sample | 1: GIP high, code | V_DS (mV) | I_imb (mA) | NF (dB) | 2: GIP and GQP high, code | V_DS (mV) | I_imb (mA) | NF (dB) |
|---|---|---|---|---|---|---|---|---|
| 1 | 3 | 225.5 | 0.036 | 4.409 | 3 | 247.8 | 0.073 | 4.409 |
| 2 | 2 | 105.4 | -0.218 | 4.697 | 3 | 91.0 | -0.422 | 4.618 |
| 3 | 1 | 93.1 | -0.149 | 4.757 | 4 | 82.4 | -0.303 | 4.489 |
| 4 | 4 | 145.3 | 0.033 | 4.296 | 4 | 172.2 | 0.071 | 4.296 |
| 5 | 4 | 170.8 | -0.025 | 4.332 | 4 | 173.2 | -0.046 | 4.332 |
| 6 | 4 | 173.7 | -0.095 | 4.397 | 3 | 183.6 | -0.145 | 4.491 |
| 7 | 5 | 187.5 | -0.042 | 4.317 | 4 | 195.0 | -0.077 | 4.390 |
| 8 | 4 | 134.5 | 0.011 | 4.311 | 4 | 157.7 | 0.028 | 4.311 |

Attempt 1 is the procedure as built (main at c4c759f). Attempt 2 holds GIP and GQP
high in the AUX search and takes the design ratio again, 3.89 at code 4 for the
nominal part (branch trim at e55666e). The imbalance is larger in attempt 2 because XCS now
sits on two loads in parallel: it moves half as far with the imbalance, so the
output conductance of the CS halves takes back less of it.

Attempt 2 holds the noise figure row in seven samples, and misses in sample 2 by
0.12 dB. Sample 2 is not short of noise figure, only of code: the same noise deck
forced to codes 3, 4, 5 and 7 gives 4.618, 4.469, 4.403 and 4.280 dB, with V_DS of
M_CG in the noise run at 105 to 108 mV. In sample 3 the search now picks the
nominal code, although its V_DS in the search state fell to 82 mV.

PSP puts V_DSsat of M_CG at about 150 mV at its density, so V_DS minus V_DSsat in
the search state is 1 mV for the nominal part at code 4 and -73 mV in sample 3.
The nf bench prints it as sat_cg_trim_mv. The own row cg_headroom_trim holds V_DS
at 120 mV, as the other M_CG rows do.

## Later attempts

The input-match change (doc/failures/s11-input-capacitance.md) folds the AUX slices
onto the CS gate nets, which moves the trim's ratios and the CS balance, so the
samples below are new draws and only the worst figures compare.

| # | State of the search, circuit | Design ratio | Worst V_DS in the search (mV) | Worst NF over 8 tt samples (dB) | Other rows | Kept |
|---|---|---|---|---|---|---|
| 3 | GIP and GQP high, folded slices and the replica servo of doc/failures/cs-balance.md (trial merge, see there) | 3.81 | 151.8 | 4.563 (sample 5, code 3) | conv at ss_hot 5.41 dB against 13.16 | no, the servo takes the gain at ss_hot |
| 4 | GIP and GQP high, folded slices | 3.79 | 83.7 (sample 5) | 4.484 (met) | model_agreement 1.085 dB at ss_hot against 1 dB | no |
| 5 | GIP alone high, folded slices | 2.93 | 91.0 (sample 3) | 4.755 (sample 5, code 0) | every row met before still met | yes |

Attempt 4 is `signoff run signoff/umara.toml --only spec` on ff8910b, the merge of
the input-match change with the design ratio 3.79. It met the noise
figure row and the CMFB mismatch row, and missed cg_headroom_trim in two samples. At
ss the search then fuses code 5, where with GIP alone it fuses 4, and at code 5 the
model's gain at ss_hot is 1.085 dB under the transistors' (0.99 dB at code 4). The
model's miss at ss_hot came with the folded slices and its cause was not found, so
attempt 4 could not be kept without a model row that was met before failing.
Attempt 5 is the same run on 227c13c.

Per sample in attempt 5 (GIP alone, AUX search at 27 C and 1.2 V, imbalance N less P):

| Sample | Code | V_DS (mV) | I_imb (mA) | NF (dB) |
|---|---|---|---|---|
| 1 | 4 | 182.3 | -0.092 | 4.348 |
| 2 | 1 | 103.0 | -0.107 | 4.671 |
| 3 | 0 | 91.0 | -0.180 | 4.745 |
| 4 | 6 | 158.1 | -0.166 | 4.324 |
| 5 | 0 | 94.6 | -0.190 | 4.755 |
| 6 | 4 | 151.9 | -0.021 | 4.288 |
| 7 | 3 | 140.0 | -0.037 | 4.372 |
| 8 | 4 | 180.4 | -0.135 | 4.333 |

The imbalance column of attempt 5 was read by the search's CS-side sum of attempts 2 to 4,
which also counted IFQN. With GIP alone IFQN carries only the current that the CMFB sense
draws, so each figure is about 0.003 mA above what the search now reads from IFIN alone (at tt
on the nominal part -0.0570 mA before, -0.0598 mA after, `signoff sim` of trim at tt); the
codes, the ratios and V_DS of M_CG did not move.

## Status

Not fixed. noise_figure_mismatch and cg_headroom_trim stand on the pending list with
the figures of attempt 5. What holds M_CG's headroom in the search is a CS balance
that follows mismatch (attempt 3 showed it) without holding XCS at VCMREF at ss_hot,
or the search state of attempt 4 with a model that follows the folded slices at
ss_hot.
