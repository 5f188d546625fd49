# umara-frontend

umara-frontend is a hard receiver macro for IHP SG13G2. It takes a single-ended
50 ohm input from 0.5 to 2.5 GHz with no external balun or matching network and
gives differential I and Q at the IF. A common-gate (CG) transistor sets the
input match, and a current-reuse common-source (CS) stage senses the same
input. Both drain currents go straight into two double-balanced NMOS quads
driven by a 25% four-phase LO, so the CG channel noise lands in phase on both
ends of each IF pair and cancels. A constant-gm reference with a 4-bit trim
biases everything, a 3-bit AUX trim sets the CS to CG gain ratio, and a small
sequencer brings the macro out of power-down.

```
                      umara_ifload: VL ── R_L ×4 ── IFIP IFIN IFQP IFQN (C_L ×4), CMFB drives VL
 RFIN ──┬── M_CG ──┬── XCG ──┐
 (pad   │   bleed ─┘         ├── umara_quad: 8 NMOS switches ── IF nodes
 0.3 pF)├── R_B to VSS       │        ▲ GIP GIN GQP GQN
        └── M_CSN + M_CSP ── XCS      umara_lobuf ◄── LOIP LOIN LOQP LOQN (25% pulses)
            umara_gm
 umara_bias: beta multiplier, start-up, TRIM_BIAS[3:0] ── IBCG IBCSN IBCSP IBCM ITEST
 umara_seq (SystemVerilog): PD, CLK ──► BIAS_EN, CORE_EN, READY
```

## Results

The table is signoff's `spec/table.md` from `signoff run signoff/umara.toml` in
`.ci/run` on a clean clone of commit d5a3189, run with an empty HOME and
CI=true on this machine's 8 cores (production trims applied at every corner).
The switching quads and the transconductor are simulated from their extracted
layouts with capacitance only, with the parallel fingers of each device merged
into one instance (`layout/merge_fingers.py`), and every other block from its
schematic with estimated wire loads, although signoff's status column names the
schematic alone; the model's rows are the receiver model of doc/model.md
against its own receiver transient. In that run:

- `signoff/umara.toml`: SIGNOFF OPEN. The spec check was OPEN, 28 of 34 items
  passed in 774 s, and the six that failed are all in `signoff/pending` with
  their figures. Conversion gain and the noise figure carry out_of_reach in
  the locked limits, and signoff printed for each "there is no file" for its
  records, which name a file and a section (signoff/pending says so). The
  faults check passed 5 of 5 in 176 s: ready_count_early by sequencer_bench
  (19473 failures), rb_width_slip by trim_aux_step (1203% at ff_hot),
  cmfb_pmos_width_slip and rl_length_slip by cmfb_ota_margin (-129.7 and
  -132.9 mV at ss_hot), lobuf_pmos_width_slip by lo_phase_balance (207.4 dB at
  ss_cold).
- `signoff/umara_gm.toml` and `signoff/umara_quad.toml`: SIGNOFF PASS (zero
  DRC errors, LVS match, their own rows met, their LVS fault caught).
- pytest passed 194 tests.
- `.ci/run` exited 0 and printed a wall time of 1091 s (18 minutes) and a CPU
  time of 6670 s (111 CPU-minutes) on 8 cores, against 30 minutes and 200
  CPU-minutes.

The commits after d5a3189 change records, the design review and the layout
plot, and three mends that leave the rows as they were: the AUX search sums the
CS imbalance over the nodes its state ties to XCS (a printed figure moves by
0.003 mA), the layout script loses its empty slice-capacitor code (the GDS is
identical), and the cmfb deck reads the CS halves on GN and GP alone. A second
clean-clone CI run, of 3b02f4b, exited 0 with the same table in 1020 s and 97
CPU-minutes (SIGNOFF OPEN, the drawn blocks PASS, pytest 195 passed).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input match S11, worst from 0.5 to 2.5 GHz, 0.3 pF pad at RFIN | at most -8 | -6.9 | dB | ss_hot | -8.665 | -6.9 | missed on the schematic |
| Conversion gain, weaker of I and Q, 2.41 GHz RF, 2.4 GHz LO, 10 MHz IF | at least 16 | 9.8689 | dB | ss_cold | 9.8689 | 13.159 | missed on the schematic |
| Core noise figure at 2.4 GHz after trim, .noise with the quads static | at most 4.5 | 5.72 | dB | ss_hot | 3.897 | 5.72 | missed on the schematic |
| Core noise figure after trim, mismatch samples at typical | at most 4.5 | 4.755 | dB | tt sample 5 | 4.288 | 4.755 | missed on the schematic |
| Reference current error after trim at 27 C, every process and supply, mismatch included | at most 4 | 2.1332 | % | ss_cold temp=27 vdd=1.08 sample 4 | 0.0128 | 2.1332 | met on the schematic |
| Bias currents and IF common mode within 1% of final after PD release, LO static | at most 2 | 1.6992 | us | ss_cold | 1.6991 | 1.6992 | met on the schematic |
| Supply current in power-down, LO inputs held low | at most 10 | 9.4321 | uA | ff_hot | 9.4321 | 9.4321 | met on the schematic |
| Supply power with the LO running at 2.4 GHz | at most 20 | 16.847 | mW | tt | 16.847 | 16.847 | met on the schematic |
| Input IP3 from the model | at least -10 | 9.6285 | dBm | ss_cold | 9.6285 | 15.406 | met on the schematic (stretch) |
| Noise figure gained by the auxiliary path, from the model | at least 2 | 3.3713 | dB | ff_hot | 3.3713 | 7.0931 | met on the schematic (stretch) |
| I and Q outputs at 10 MHz in quadrature, typical corner | at most 10 | 0.0142 | deg | tt | 0.0142 | 0.0142 | met on the schematic |
| I and Q outputs at 10 MHz in quadrature, every corner | at most 10 | 0.9859 | deg | ss_hot | 0.0029 | 0.9859 | met on the schematic |
| Phase margin of the IF common-mode feedback loop | at least 45 | 106.71 | deg | tt | 106.71 | 136.24 | met on the schematic |
| Reference start-up from the zero-current state | at most 2 | 0.25427 | us | ss_hot | 0.16583 | 0.25427 | met on the schematic |
| Model conversion gain against the transistors | at most 1 | 0.9919 | dB | ss_hot | 0.0572 | 0.9919 | met on the schematic |
| Self-checking sequencer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown sequencer outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup and hold slack at the slow corner, 5% derate | at least 0 | 0.2883 | ns | tt | 0.2883 | 0.2883 | met |
| Worst setup and hold slack at the fast corner, 5% derate | at least 0 | 0.1219 | ns | tt | 0.1219 | 0.1219 | met |
| V_DS of M_CG with all four LO phases high | at least 120 | 161.8 | mV | ss_cold | 161.8 | 243.21 | met on the schematic |
| V_DS of M_CG with GIP high, as in the noise run | at least 120 | 141.7 | mV | ff_hot | 141.7 | 199.4 | met on the schematic |
| V_DS of M_CG at the end of wake-up | at least 120 | 161.8 | mV | ss_cold | 161.8 | 243.21 | met on the schematic |
| V_DS of M_CG in the AUX search's state at the fused code, mismatch samples | at least 120 | 91 | mV | tt sample 3 | 91 | 182.3 | missed on the schematic |
| VDD minus VL with the LO running | at least 150 | 402.6 | mV | ss_hot | 402.6 | 778.51 | met on the schematic |
| Least V_DS minus V_DSsat of the OTA output cascode XMC2, its load XML2 and the feedback PMOS XMCMFB | at least 50 | 99.625 | mV | ss_hot | 99.625 | 330.1 | met on the schematic |
| CMFB OTA output distance from the nearer rail | at least 100 | 370.95 | mV | ff_hot | 370.95 | 528.33 | met on the schematic |
| CMFB OTA output distance from the nearer rail, mismatch samples | at least 100 | 409.98 | mV | tt sample 4 | 409.98 | 447.91 | met on the schematic |
| Largest difference of one LO phase's first-harmonic switch conductance from GIP's, model block runs | at most 0.5 | 0.2902 | dB | ss_hot | 0.0285 | 0.2902 | met on the schematic |
| Movement of either CS gate over the FFT window | at most 2 | 1.2723 | mV | ss_hot | 0.0174 | 1.2723 | met on the schematic |
| S11 at 2.41 GHz with the LO running at 2.4 GHz, from the conv transient | at most -8 | -5.8039 | dB | ff_hot | -6.7487 | -5.8039 | missed on the schematic |
| READY rises no earlier than bias and IF common mode settle | at least 0 | 0.2762 | us | ss_cold | 0.2762 | 0.5806 | met on the schematic |
| Supply current in power-down at every corner, LO inputs held low | at most 10 | 9.4321 | uA | ff_hot | 0.59797 | 9.4321 | met on the schematic |
| Least V_DS minus V_DSsat of XMC2, XML2 and XMCMFB, mismatch samples | at least 50 | 81.046 | mV | ss_hot sample 6 | 81.046 | 360.03 | met on the schematic |
| TRIM_BIAS step: ITEST at the chosen code against 25 uA, at 27 C and 1.2 V | at most 3 | 1.3544 | % | ff_hot | 0.0044 | 1.3544 | met on the schematic |
| AUX step: IFIN over IFIP with GIP high at 100 MHz at the chosen code against the design ratio | at most 4 | 1.0249 | % | tt | 0.0577 | 1.0249 | met on the schematic |
| Reference current step per TRIM_BIAS LSB at the chosen code, every corner; a residual of half a step stays under 2% | at most 4 | 3.3192 | % | ss_cold | 2.8316 | 3.3192 | met on the schematic (stretch) |

At tt the receiver converts 2.41 GHz to I and Q at 10 MHz with 12.1 dB of gain
and 0.014 degrees of quadrature error, a noise figure of 4.34 dB after trim,
S11 of -8.22 dB and 16.8 mW. Conversion gain and the noise figure at 105 C are
out of reach (below). Static S11 at ss_hot and ss_cold, S11 with the LO
running, the noise figure in three of the 8 tt mismatch samples and V_DS of
M_CG in the AUX search's state in the same three samples are not met. The
receiver model's gain agrees with the transistors to within 0.99 dB at every
corner, which holds its 1 dB row by 0.008 dB at ss_hot, and its IIP3 of 9.7
dBm or more lies far above a transistor two-tone run, and it gives 3.4 dB or
more of noise figure gained by the AUX path. The datasheet explains the misses
under Known limitations.

Against the table of the CI run of 1b6fb58 (the README of 0acff7f), the input
match change folded the six AUX slices onto the CS gate nets, switched at
their sources, with 6 pF coupling capacitors, and widened the VCMREF switch
replica (doc/failures/s11-input-capacitance.md). Every row met there is still
met. What moved:

- S11: -6.90 dB at ss_hot (was -6.06), -7.36 at ss_cold (-6.77), -8.22 at tt
  (-7.61) and -8.67 at ff_hot (-8.06).
- The CMFB saturation margin: 99.6 mV at ss_hot (50.7) and 81.0 mV in the
  worst of 8 ss_hot samples (-32.7), so cmfb_ota_margin_mismatch is met.
- Conversion gain: 9.87 dB at ss_cold (9.76), 12.08 at tt (12.07), 13.16 at
  ss_hot (12.99) and 12.26 at ff_hot (12.55). At ff_hot the AUX trim fuses code
  2 where it fused 3, and the 0.29 dB is inside the 0.3 dB that a change may
  trade.
- The noise figure: 4.34 dB at tt (4.38), 5.72 at ss_hot (5.78); over the 8 tt
  samples 4.755 dB at worst (4.757), in new draws.
- cg_headroom_trim is a new row of our own (doc/trim.md), and model_agreement
  reads 0.992 dB at ss_hot (0.34).

Minutes of each bench per corner in that run, from `tools/bench_minutes.py`
on its run folder: the span of each run folder's files, a run's time on one
core (every run is single-threaded, and signoff ran eight at a time on eight
cores). A cell with runs sums the run at the corner and its mismatch samples
or supply points. The spans add up to a little more than the CPU time that
`.ci/run` printed less the build, pytest and the drawn blocks' own
configurations.

| Bench | tt | ss_cold | ss_hot | ff_hot | All runs |
|---|---|---|---|---|---|
| cmfb | 0.5; 5.2 in 9 runs | 0.6; 5.2 in 9 runs | 0.6; 4.4 in 9 runs | 0.4 | 15.2 |
| conv | 10.3 | 8.3 | 8.0 | 9.8 | 36.4 |
| ipd | 1.6 | 2.0 | 1.4 | 1.8 | 6.8 |
| iref | 0.1; 2.6 in 25 runs | 0.1; 2.7 in 25 runs | 0.1 | 0.1; 1.8 in 25 runs | 7.2 |
| model | 3.6 | 3.5 | 3.4 | 3.6 | 14.0 |
| model_blocks | 1.1 | 1.3 | 1.2 | 1.0 | 4.6 |
| nf | 0.6; 5.1 in 9 runs | 0.7 | 0.7 | 0.5 | 6.9 |
| s11 | 0.4 | 0.5 | 0.5 | 0.3 | 1.7 |
| seq_flow | 2.3 |  |  |  | 2.3 |
| seq_tb | 0.4 |  |  |  | 0.4 |
| startup | 0.2 | 0.1 | 0.1 | 0.2 | 0.6 |
| trim | 0.4 | 0.5 |  | 0.3 | 1.3 |
| wake | 0.9 | 1.0 | 1.1 | 0.9 | 3.9 |
| all benches |  |  |  |  | 101.3 |

The planted faults rerun short benches in a copy:

| Bench | tt | ss_cold | ss_hot | ff_hot | All runs |
|---|---|---|---|---|---|
| fault cmfb_pmos_width_slip, cmfb | 0.3 | 0.7 | 0.8 | 0.7 | 2.4 |
| fault lobuf_pmos_width_slip, model_blocks | 1.5 | 0.8 | 1.3 | 1.4 | 5.0 |
| fault rb_width_slip, trim | 0.3 | 0.8 |  | 0.8 | 2.0 |
| fault ready_count_early, seq_tb | 0.2 |  |  |  | 0.2 |
| fault rl_length_slip, cmfb | 0.4 | 0.8 | 0.9 | 0.7 | 2.8 |
| all faults |  |  |  |  | 12.5 |

doc/ci-time.md has the earlier CI runs and their times, and the comparison of
the merged netlist with the finger-by-finger one.

## Rows out of reach

Conversion gain (at least 16 dB; 9.87 dB at ss_cold as built, 15.2 dB at tt at
best on the schematic) and the noise figure at 105 C (at most 4.5 dB; 5.72 dB at
ss_hot as built, 4.90 dB at best on the schematic) cannot be met by this topology
at 1.08 V, and the locked limits mark both out of reach with their records. With
almost no DC through them the passive quads pass the IF voltage back to XCG and
XCS, so the gain saturates near 2.2 g/Y, and no cascode fits under 1.08 V. With
the CG matched, the cancellation leaves the channel noise at F - 1 = gamma T/T0
whatever the CS to CG ratio, and the CS halves alone spend most of the row at
105 C. Both rows are still simulated and printed unmet in every run. A later
change may trade at most 0.3 dB of gain at any corner, and tt noise figure only
as far as the mismatch row still holds. doc/datasheet.md (Rows out of reach) has
the reasoning and the records.

## Use

On a fresh machine these two commands do all the set-up. Each first makes sure
that `python3` can import the packages the project imports (numpy, scipy,
matplotlib, pytest, gdstk and klayout) and installs them with pip if it cannot:
38 s on this machine into a new Python environment, 3 s when they are there.
The EDA tools, the kit and `signoff` are the machine's (below).

Simulate the receiver at the typical corner and print its gain, quadrature
error and power:

    make sim

It draws both drawn blocks into `build/layout/`, extracts them with Magic
through `signoff extract` and merges the parallel fingers of each device into
one instance (`build/merged/`, about 10 s), then runs `signoff sim` of conv at
tt: the production trim search and a 140 ns transient with the LO running, 10
to 12 minutes of one core. On a fresh clone of commit 3b02f4b with an empty
HOME and a new Python environment with none of the packages, `make sim` took
607 s, after `make test` had installed them, and printed 12.075 dB of gain,
0.0142 degrees of quadrature error and 16.847 mW. `signoff sim` exits with status 1 when any row
misses its limit, whether or not it is pending, so make ends with "Error 1" as
long as the conversion gain and S11 with the LO running are missed at tt. The
kit's PCell library warns there that the Python package psutil is missing; it
asks only for process names, and the merged netlists came out byte for byte as
on a machine with psutil.

Run the tests:

    make test

On a fresh clone of commit 3b02f4b with an empty HOME and a new Python
environment, it took 76 s, pip included, and pytest passed 195 tests in 48 s.

Draw the switching quads and the transconductor into `build/layout/` (`make
gds`), and with `make layout` extract and merge them for the receiver benches;
check them on their own (DRC, LVS and one row each after extraction with wire
resistance, on Magic's own netlists):

    make layout
    signoff run signoff/umara_quad.toml
    signoff run signoff/umara_gm.toml

Take the sequencer through the stock OpenROAD flow in `build/flow/` and print
its routing violations and its worst slack at the slow and fast corners, with
5% derates (about 2 minutes on two cores):

    make flow

Draw the model's plots (gain and noise figure against the AUX trim, conversion
gain against IF) from the model and conv run folders of a signoff run, by
default the last `signoff run signoff/umara.toml` in `build/signoff/`:

    make model-plot

Some longer runs stay outside CI. `make -j2 s11-lo` runs conv at tt with the LO
at 0.5 and 1.5 GHz, for S11 with the LO running across the band,
`make crossed` runs the shortest bench of each block at crossings of process,
passives, supply and temperature that the locked corners leave out
(doc/crossed-corners.md), and `make -j8 interface` runs the variants of the
transconductor-to-quad interface at the four corners, about 15 minutes on 8
cores (doc/failures/transconductor-isolation.md). `python3
benches/blocks/s11_breakdown.py CORNER` breaks the input capacitance at 2.5 GHz
into its contributors, about 45 s of one core a corner
(doc/failures/s11-input-capacitance.md).

The project needs `signoff`, the sign-off command installed on the design
machines, with ngspice 45, Verilator, Icarus Verilog, Yosys, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`. `signoff run signoff/umara.toml` runs every bench at every corner
and judges it against the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is
listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the top `umara_rx` that only wires them |
| `benches/` | ngspice decks and command benches, one per figure group |
| `rtl/` | the wake-up sequencer and its d_cosim wrapper |
| `tb/` | the sequencer testbench in Verilator and its reset test in Icarus |
| `flow/` | the sequencer's configuration and constraints for the OpenROAD flow, and its run script |
| `trim/` | the production trim procedure (doc/trim.md), which the receiver benches run before they measure |
| `layout/` | gdstk layout scripts for the drawn blocks, with the kit's transistor PCells, and the finger merge of their extracted netlists for the receiver benches |
| `model/` | the receiver model: gain, match, noise and IIP3 from block runs, fed by `benches/model.py` |
| `tools/` | gm/ID tables (`make gmid`), the ngspice runner, the measurements, the datasheet plots and the per-bench minutes of a signoff run |
| `tests/` | pytest for every measurement, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and notes on design failures |
