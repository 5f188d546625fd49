# CI time

CI has 30 minutes of wall time and 200 CPU-minutes on 8 cores, faults included, so that a
2-core machine still lands inside the 120-minute limit of one CI run (DR40 in
doc/design_review.rst). `.ci/run` prints both at its end: the wall time from its start and
the CPU time of everything it ran and waited for (bash's `times`). The README gives them for
the CI run of the latest commit that had one, beside each bench's minutes per corner from
`tools/bench_minutes.py`, which reads the span of each run folder's files; every run is
single-threaded and signoff runs no more of them at a time than there are cores, so a span
is the run's time on one core.

## Where the time went

Magic's extraction gives every finger of a drawn block its own transistor: 422 transistors
and 634 capacitors for umara_gm against 64 transistors in its schematic, 224 transistors for
umara_quad against 8. Every receiver transient paid for each of them, and the LO buffer fault
reran the whole model bench, with its own receiver transient, at every corner.

| Run | Commit | Wall time | What it printed |
|---|---|---|---|
| CI, clean clone | d7aedd4 | 1599 s | receiver with umara_gm as a schematic; SIGNOFF OPEN |
| CI, clean clone | 441b70c | 3384 s | both drawn blocks extracted finger by finger; SIGNOFF OPEN |
| CI, clean clone | ff3c072 | 6848 s | the model bench and its fault added; the fault's rerun of the model bench had not finished after signoff's 60 minutes, SIGNOFF FAIL, exit 1 |
| CI of the landing | c3d9c85 | 7075 s | signoff's time-outs doubled (`patience = 2`); exit 0, 125 s inside the 7200 s landing limit |
| CI, clean clone, empty HOME | b40b0a3 | 1178 s | fingers merged, the model bench split; 7118 s of CPU time (118 CPU-minutes) on 8 cores; SIGNOFF OPEN, exit 0 |
| CI, clean clone, empty HOME | 32f9835 | 1168 s | no circuit changed, 8 more tests; 7135 s of CPU time (118 CPU-minutes) on 8 cores; SIGNOFF OPEN, exit 0 |
| CI, clean clone, empty HOME | 1b6fb58 | 1263 s | the nf bench's noise figure through a shared helper, same figures; 7623 s of CPU time (127 CPU-minutes) on 8 cores; SIGNOFF OPEN, exit 0 |
| CI, clean clone, empty HOME | d5a3189 | 1091 s | the AUX slices folded onto the CS gate nets, fewer devices in the merged umara_gm; 6670 s of CPU time (111 CPU-minutes) on 8 cores; SIGNOFF OPEN, exit 0 (README, Results) |
| CI, clean clone, empty HOME | 3b02f4b | 1020 s | three mends that leave the rows as they were, same table; 5839 s of CPU time (97 CPU-minutes) on 8 cores; SIGNOFF OPEN, exit 0 |

On a 2-core machine the 97 to 127 CPU-minutes of these runs would take at least 49 to 64
minutes, inside the 120-minute landing limit. The longest single runs are conv's, 9.1 to 10.9
minutes of one core a corner in the run of 1b6fb58.

## Two levers

**Merged fingers.** `make layout` extracts each drawn block with Magic through `signoff
extract` and writes a netlist with the parallel fingers of each device as one instance with
m (`layout/merge_fingers.py`); signoff/umara.toml gives it to signoff through the cells'
`extracted` key, and signoff checks that it matches the schematic and holds at least half of
Magic's capacitance. Every extracted capacitor is kept. Summing the widths into ng instead
lost the kit's outer fringe capacitance (doc/failures/merged-fingers-fringe.md). The drawn
blocks' own configurations keep Magic's netlist.

conv at tt, one `signoff sim signoff/umara.toml conv --corner tt` each on commit 32cbd46,
the finger-by-finger run with the `extracted` keys taken out of a copy of the configuration,
both beside other runs on 8 cores:

| Netlist | Gain (dB) | S11, LO running (dB) | Power (mW) | Quadrature error (deg) | CPU time, trims included |
|---|---|---|---|---|---|
| finger by finger | 12.076 | -5.8011 | 16.943 | 0.0022 | 2486 s (41.4 min) |
| merged | 12.075 | -5.8002 | 16.933 | 0.012 | 686 s (11.4 min) |

The static s11 bench at tt gave -7.611 dB on both, in 2 min 29 s and in 38 s. The merged
devices draw their mismatch once per device, as the schematic does, where the fingers drew it
once per finger; noise_figure_mismatch moved with that (doc/failures/nf-mismatch-merged.md).

**Faults on short benches.** The LO buffer fault used to fail model_agreement, so signoff
reran the model bench with its receiver transient at every corner. The model bench is now two
benches from one script (doc/model.md): `model` with the receiver transient, for
model_agreement and the model's stretch rows, and `model_blocks`, the block runs and the model
alone, about a minute of one core a corner. The fault is caught there by the own row
lo_phase_balance, which reads all four LO phases. Every fault now reruns a bench of at most two
minutes a corner: cmfb, trim, model_blocks or the sequencer bench, and the drawn blocks' LVS
faults only redraw the GDS (`make gds`). With no bench over 15 minutes, `patience` is back at
signoff's default and conv needs no `minutes` of its own.
