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
`.ci/run` on a clean clone of commit a587c78, run with an empty HOME and
CI=true on this machine's 8 cores (production trims applied at every corner).
The switching quads and the transconductor are simulated from their extracted
layouts with capacitance only, with the parallel fingers of each device merged
into one instance (`layout/merge_fingers.py`), and every other block from its
schematic with estimated wire loads, although signoff's status column names the
schematic alone; the model's rows are the receiver model of doc/model.md
against its own receiver transient. In that run:

- `signoff/umara.toml`: SIGNOFF OPEN. The spec check was OPEN, 28 of 34 items
  passed in 795 s, and the six that failed are all in `signoff/pending` with
  their figures. Conversion gain and the noise figure carry out_of_reach in
  the locked limits, and signoff printed for each "there is no file" for its
  records, which name a file and a section (signoff/pending says so). The
  faults check passed 5 of 5 in 202 s: ready_count_early by sequencer_bench
  (19473 failures), rb_width_slip by trim_aux_step (1217% at ff_hot),
  cmfb_pmos_width_slip and rl_length_slip by cmfb_ota_margin (-140.6 and
  -132.9 mV at ss_hot), lobuf_pmos_width_slip by lo_phase_balance (207.4 dB at
  ss_cold).
- `signoff/umara_gm.toml` and `signoff/umara_quad.toml`: SIGNOFF PASS (zero
  DRC errors, LVS match, their own rows met, their LVS fault caught).
- pytest passed 216 tests.
- `.ci/run` exited 0 and printed a wall time of 1164 s (19 minutes) and a CPU
  time of 7107 s (118 CPU-minutes) on 8 cores, against 30 minutes and 200
  CPU-minutes.

The commits after a587c78 change documents and records only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input match S11, worst from 0.5 to 2.5 GHz, 0.3 pF pad at RFIN | at most -8 | -6.9 | dB | ss_hot | -8.665 | -6.9 | missed on the schematic |
| Conversion gain, weaker of I and Q, 2.41 GHz RF, 2.4 GHz LO, 10 MHz IF | at least 16 | 9.8851 | dB | ss_cold | 9.8851 | 13.071 | missed on the schematic |
| Core noise figure at 2.4 GHz after trim, .noise with the quads static | at most 4.5 | 5.72 | dB | ss_hot | 3.897 | 5.72 | missed on the schematic |
| Core noise figure after trim, mismatch samples at typical | at most 4.5 | 4.769 | dB | tt sample 2 | 4.257 | 4.769 | missed on the schematic |
| Reference current error after trim at 27 C, every process and supply, mismatch included | at most 4 | 2.1332 | % | ss_cold temp=27 vdd=1.08 sample 4 | 0.0128 | 2.1332 | met on the schematic |
| Bias currents and IF common mode within 1% of final after PD release, LO static | at most 2 | 1.6992 | us | ss_cold | 1.6991 | 1.6992 | met on the schematic |
| Supply current in power-down, LO inputs held low | at most 10 | 9.4322 | uA | ff_hot | 9.4322 | 9.4322 | met on the schematic |
| Supply power with the LO running at 2.4 GHz | at most 20 | 16.848 | mW | tt | 16.848 | 16.848 | met on the schematic |
| Input IP3 from the model | at least -10 | 9.6285 | dBm | ss_cold | 9.6285 | 15.406 | met on the schematic (stretch) |
| Noise figure gained by the auxiliary path, from the model | at least 2 | 3.3713 | dB | ff_hot | 3.3713 | 7.0931 | met on the schematic (stretch) |
| I and Q outputs at 10 MHz in quadrature, typical corner | at most 10 | 0.0063 | deg | tt | 0.0063 | 0.0063 | met on the schematic |
| I and Q outputs at 10 MHz in quadrature, every corner | at most 10 | 0.2056 | deg | ss_hot | 0.0063 | 0.2056 | met on the schematic |
| Phase margin of the IF common-mode feedback loop | at least 45 | 58.01 | deg | ff_hot | 58.01 | 64.491 | met on the schematic |
| Reference start-up from the zero-current state | at most 2 | 0.25427 | us | ss_hot | 0.16583 | 0.25427 | met on the schematic |
| Model conversion gain against the transistors | at most 1 | 0.919 | dB | ss_hot | 0.0558 | 0.919 | met on the schematic |
| Self-checking sequencer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown sequencer outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup and hold slack at the slow corner, 5% derate | at least 0 | 0.2883 | ns | tt | 0.2883 | 0.2883 | met |
| Worst setup and hold slack at the fast corner, 5% derate | at least 0 | 0.1219 | ns | tt | 0.1219 | 0.1219 | met |
| V_DS of M_CG with all four LO phases high | at least 120 | 161.8 | mV | ss_cold | 161.8 | 243.21 | met on the schematic |
| V_DS of M_CG with GIP high, as in the noise run | at least 120 | 141.7 | mV | ff_hot | 141.7 | 199.4 | met on the schematic |
| V_DS of M_CG at the end of wake-up | at least 120 | 161.8 | mV | ss_cold | 161.8 | 243.21 | met on the schematic |
| V_DS of M_CG in the AUX search's state at the fused code, mismatch samples | at least 120 | 93.6 | mV | tt sample 2 | 93.6 | 200.1 | missed on the schematic |
| VDD minus VL with the LO running | at least 150 | 406.67 | mV | ss_hot | 406.67 | 779.46 | met on the schematic |
| Least V_DS minus V_DSsat of the OTA output cascode XMC2, its load XML2 and the feedback PMOS XMCMFB | at least 50 | 99.623 | mV | ss_hot | 99.623 | 330.1 | met on the schematic |
| CMFB OTA output distance from the nearer rail | at least 100 | 370.95 | mV | ff_hot | 370.95 | 528.33 | met on the schematic |
| CMFB OTA output distance from the nearer rail, mismatch samples | at least 100 | 417.56 | mV | tt sample 4 | 417.56 | 443.77 | met on the schematic |
| Largest difference of one LO phase's first-harmonic switch conductance from GIP's, model block runs | at most 0.5 | 0.2902 | dB | ss_hot | 0.0285 | 0.2902 | met on the schematic |
| Movement of either CS gate over the FFT window | at most 2 | 1.389 | mV | ss_hot | 0.0067 | 1.389 | met on the schematic |
| S11 at 2.41 GHz with the LO running at 2.4 GHz, from the conv transient | at most -8 | -5.8019 | dB | ff_hot | -6.7446 | -5.8019 | missed on the schematic |
| READY rises no earlier than bias and IF common mode settle | at least 0 | 0.2824 | us | ss_cold | 0.2824 | 0.5886 | met on the schematic |
| Supply current in power-down at every corner, LO inputs held low | at most 10 | 9.4322 | uA | ff_hot | 0.59797 | 9.4322 | met on the schematic |
| Least V_DS minus V_DSsat of XMC2, XML2 and XMCMFB, mismatch samples | at least 50 | 88.025 | mV | ss_hot sample 6 | 88.025 | 364.06 | met on the schematic |
| TRIM_BIAS step: ITEST at the chosen code against 25 uA, at 27 C and 1.2 V | at most 3 | 1.3544 | % | ff_hot | 0.0044 | 1.3544 | met on the schematic |
| AUX step: IFIN over IFIP with GIP high at 100 MHz at the chosen code against the design ratio | at most 4 | 1.0512 | % | ss_cold | 0.2867 | 1.0512 | met on the schematic |
| Reference current step per TRIM_BIAS LSB at the chosen code, every corner; a residual of half a step stays under 2% | at most 4 | 3.3192 | % | ss_cold | 2.8316 | 3.3192 | met on the schematic (stretch) |

At tt the receiver converts 2.41 GHz to I and Q at 10 MHz with 12.1 dB of gain
and 0.006 degrees of quadrature error, a noise figure of 4.34 dB after trim,
S11 of -8.22 dB and 16.8 mW. Conversion gain and the noise figure at 105 C are
out of reach (below). Static S11 at ss_hot and ss_cold, S11 with the LO
running, the noise figure in two of the 8 tt mismatch samples and V_DS of M_CG
in the AUX search's state in the same two samples are not met. The IF
common-mode loop keeps 58.0 degrees of phase margin or more at every corner,
the least over all four LO inputs high, GIP alone high and all four low. The
receiver model's gain agrees with the transistors to within 0.92 dB at every
corner, its IIP3 of 9.6 dBm or more lies far above a transistor two-tone run,
and it gives 3.4 dB or more of noise figure gained by the AUX path. The
datasheet explains the misses under Known limitations.

Against the table of the CI run of d5a3189 (the README of f19b1ad), a 0.6 pF
capacitor from VL to the CMFB sense node now holds the loop's phase margin
with the LO inputs low, and the cmfb bench measures the loop by double
injection at the feedback PMOS gate in three LO states
(doc/failures/cmfb-lo-low-phase-margin.md). Every row met there is still met.
What moved:

- CMFB phase margin: 59.3 degrees at tt, 59.5 at ss_cold, 64.5 at ss_hot and
  58.0 at ff_hot, each the least over the three LO states. The bench of
  d5a3189 read 107, 107, 136 and 112 with all four LO inputs high through a
  break loaded by a copy of the feedback PMOS; double injection on that
  circuit reads 24.9, 23.6, 29.9 and 25.1 with all four low.
- The AUX search reads single-ended IF amplitudes at 100 MHz, so the faster
  common mode moves its ratio: 2.938 at tt at code 4 (2.960), with the nominal
  codes unchanged. In the two tt samples where M_CG is starved in the search's
  state the ratio moved by +4% and -9%, and over the 8 samples the noise figure
  is 4.769 dB at worst and misses in two (4.755 dB, three), cg_headroom_trim
  reads 93.6 mV (91.0), and the CMFB saturation margin over the ss_hot samples
  88.0 mV (81.0).
- model_agreement: 0.919 dB at ss_hot (0.992) and 0.509 at ss_cold (0.53).
- Conversion gain: 12.07 dB at tt (12.08), 9.89 at ss_cold (9.87), 13.07 at
  ss_hot (13.16) and 12.25 at ff_hot (12.26). At ss_hot the conv bench read
  13.27 dB in I and 13.07 in Q, and the 0.09 dB that the weaker lost is inside
  the 0.3 dB that a change may trade.

Minutes of each bench per corner in that run, from `tools/bench_minutes.py`
on its run folder: the span of each run folder's files, a run's time on one
core (every run is single-threaded, and signoff ran eight at a time on eight
cores). A cell with runs sums the run at the corner and its mismatch samples
or supply points. The spans add up to a little more than the CPU time that
`.ci/run` printed less the build, pytest and the drawn blocks' own
configurations.

| Bench | tt | ss_cold | ss_hot | ff_hot | All runs |
|---|---|---|---|---|---|
| cmfb | 0.5; 5.4 in 9 runs | 0.8; 6.3 in 9 runs | 0.7; 5.7 in 9 runs | 0.5 | 18.0 |
| conv | 10.2 | 9.2 | 8.1 | 10.4 | 37.9 |
| ipd | 1.5 | 1.9 | 1.3 | 1.6 | 6.3 |
| iref | 0.1; 2.3 in 25 runs | 0.1; 2.8 in 25 runs | 0.1 | 0.1; 2.4 in 25 runs | 7.6 |
| model | 2.9 | 3.2 | 2.9 | 3.5 | 12.5 |
| model_blocks | 0.9 | 1.1 | 1.0 | 0.8 | 3.9 |
| nf | 0.5; 5.0 in 9 runs | 0.7 | 0.7 | 0.4 | 6.9 |
| s11 | 0.5 | 0.7 | 0.7 | 0.4 | 2.4 |
| seq_flow | 1.8 |  |  |  | 1.8 |
| seq_tb | 0.4 |  |  |  | 0.4 |
| startup | 0.2 | 0.2 | 0.1 | 0.2 | 0.6 |
| trim | 0.4 | 0.5 |  | 0.4 | 1.3 |
| wake | 1.3 | 1.4 | 1.2 | 1.2 | 5.1 |
| all benches |  |  |  |  | 104.7 |

The cmfb bench runs a voltage and a current injection in each of three LO
states after the trim search, 0.5 to 0.8 minutes of one core per corner
(0.4 to 0.6 with its one break before), most of it the trim search.

The planted faults rerun short benches in a copy:

| Bench | tt | ss_cold | ss_hot | ff_hot | All runs |
|---|---|---|---|---|---|
| fault cmfb_pmos_width_slip, cmfb | 1.0 | 0.5 | 0.9 | 0.9 | 3.2 |
| fault lobuf_pmos_width_slip, model_blocks | 0.7 | 1.8 | 1.9 | 1.4 | 5.9 |
| fault rb_width_slip, trim | 1.0 | 0.5 |  | 0.8 | 2.3 |
| fault ready_count_early, seq_tb | 0.3 |  |  |  | 0.3 |
| fault rl_length_slip, cmfb | 0.5 | 1.3 | 1.4 | 1.2 | 4.5 |
| all faults |  |  |  |  | 16.2 |

doc/ci-time.md has the earlier CI runs and their times, and the comparison of
the merged netlist with the finger-by-finger one.

## Rows out of reach

Conversion gain (at least 16 dB; 9.89 dB at ss_cold as built, 15.2 dB at tt at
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
