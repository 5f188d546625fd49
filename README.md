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
`.ci/run` on a clean clone of commit ff3c072 (production trims applied at every
corner). The switching quads and the transconductor are simulated from their
extracted layouts with capacitance only, and every other block from its
schematic with estimated wire loads, although signoff's status column names the
schematic alone; the model's rows are the receiver model of doc/model.md
against its own receiver transient. In that run the spec check was OPEN (27 of
32 items passed, every failing item listed in `signoff/pending`), and 4 of the
5 planted faults were caught, but the verdict was SIGNOFF FAIL: the run of the
LO buffer fault, which reruns the model bench at every corner in a copy, had
not finished after signoff's 60 minutes, and a time-out is a failure. The
drawn blocks' own configurations, `signoff/umara_quad.toml` and
`signoff/umara_gm.toml`, gave SIGNOFF PASS in the same run (zero DRC errors,
LVS match, their own rows met), and pytest passed 148 tests. `.ci/run` exited
with 1 after 6848 s on 8 cores, far over the 30 minutes we aim at: every finger
of the drawn blocks is a device in the conv transient, the model bench runs its
own receiver transient at every corner, and the fault runs it again.

Commit 0500173 doubles signoff's time-outs for the receiver (`patience = 2` in
`signoff/umara.toml`). No whole CI run has been made on it, so whether the fault
now finishes in time is not known; a `signoff run --only faults` started on it
was stopped, because signoff first reruns the whole spec one bench at a time
for such a run, which would have taken hours. From the times of the run of
ff3c072, a whole CI run with the doubled time-out would take more than two
hours. The commits after it change documents, the reasons in `signoff/pending`
(they name ff3c072 beside 441b70c, with the same figures), the loop in
`benches/model_blocks.py` that finds the switches' operating points, and the
reading of each trim step's error (one function in `trim/procedure.py` for its
limit check and the trim bench), both meant to compute what they did before.
A `signoff sim` of the model bench at ss_hot on 9d6d4e0 printed the same 37
figures as on 977a0f2. Commit 338f238 is checked only by pytest (148 passed)
and by reading that run's saved transient again through the new code, which
gave the same gain and S11; no bench ran on it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input match S11, worst from 0.5 to 2.5 GHz, 0.3 pF pad at RFIN | at most -8 | -6.058 | dB | ss_hot | -8.056 | -6.058 | missed on the schematic |
| Conversion gain, weaker of I and Q, 2.41 GHz RF, 2.4 GHz LO, 10 MHz IF | at least 16 | 9.75 | dB | ss_cold | 9.75 | 12.985 | missed on the schematic |
| Core noise figure at 2.4 GHz after trim, .noise with the quads static | at most 4.5 | 5.78 | dB | ss_hot | 3.898 | 5.78 | missed on the schematic |
| Core noise figure after trim, mismatch samples at typical | at most 4.5 | 4.495 | dB | tt sample 7 | 4.319 | 4.495 | met on the schematic |
| Reference current error after trim at 27 C, every process and supply, mismatch included | at most 4 | 2.1332 | % | ss_cold temp=27 vdd=1.08 sample 4 | 0.0128 | 2.1332 | met on the schematic |
| Bias currents and IF common mode within 1% of final after PD release, LO static | at most 2 | 1.6992 | us | ss_cold | 1.6991 | 1.6992 | met on the schematic |
| Supply current in power-down, LO inputs held low | at most 10 | 9.3842 | uA | ff_hot | 9.3842 | 9.3842 | met on the schematic |
| Supply power with the LO running at 2.4 GHz | at most 20 | 16.943 | mW | tt | 16.943 | 16.943 | met on the schematic |
| Input IP3 from the model | at least -10 | 9.8335 | dBm | ss_cold | 9.8335 | 15.656 | met on the schematic (stretch) |
| Noise figure gained by the auxiliary path, from the model | at least 2 | 3.5792 | dB | ff_hot | 3.5792 | 7.7375 | met on the schematic (stretch) |
| I and Q outputs at 10 MHz in quadrature, typical corner | at most 10 | 0.0022 | deg | tt | 0.0022 | 0.0022 | met on the schematic |
| I and Q outputs at 10 MHz in quadrature, every corner | at most 10 | 1.6308 | deg | ss_hot | 0.0022 | 1.6308 | met on the schematic |
| Phase margin of the IF common-mode feedback loop | at least 45 | 95.494 | deg | ss_cold | 95.494 | 129.63 | met on the schematic |
| Reference start-up from the zero-current state | at most 2 | 0.25427 | us | ss_hot | 0.16583 | 0.25427 | met on the schematic |
| Model conversion gain against the transistors | at most 1 | 0.696 | dB | ss_cold | 0.0598 | 0.696 | met on the schematic |
| Self-checking sequencer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown sequencer outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup and hold slack at the slow corner, 5% derate | at least 0 | 0.2883 | ns | tt | 0.2883 | 0.2883 | met |
| Worst setup and hold slack at the fast corner, 5% derate | at least 0 | 0.1219 | ns | tt | 0.1219 | 0.1219 | met |
| V_DS of M_CG with all four LO phases high | at least 120 | 166.27 | mV | ss_cold | 166.27 | 264.52 | met on the schematic |
| V_DS of M_CG with GIP high, as in the noise run | at least 120 | 145.7 | mV | tt | 145.7 | 216 | met on the schematic |
| V_DS of M_CG at the end of wake-up | at least 120 | 166.27 | mV | ss_cold | 166.27 | 264.52 | met on the schematic |
| VDD minus VL with the LO running | at least 150 | 374.75 | mV | ss_hot | 374.75 | 785.16 | met on the schematic |
| Least V_DS minus V_DSsat of the OTA output cascode XMC2, its load XML2 and the feedback PMOS XMCMFB | at least 50 | 50.705 | mV | ss_hot | 50.705 | 336.52 | met on the schematic |
| CMFB OTA output distance from the nearer rail | at least 100 | 372.06 | mV | ff_hot | 372.06 | 533.51 | met on the schematic |
| CMFB OTA output distance from the nearer rail, mismatch samples | at least 100 | 419.97 | mV | tt sample 6 | 419.97 | 459.24 | met on the schematic |
| Movement of either CS gate over the FFT window | at most 2 | 1.3117 | mV | ss_hot | 0.0144 | 1.3117 | met on the schematic |
| S11 at 2.41 GHz with the LO running at 2.4 GHz, from the conv transient | at most -8 | -5.4116 | dB | ff_hot | -6.2617 | -5.4116 | missed on the schematic |
| READY rises no earlier than bias and IF common mode settle | at least 0 | 0.2782 | us | ss_cold | 0.2782 | 0.5806 | met on the schematic |
| Supply current in power-down at every corner, LO inputs held low | at most 10 | 9.3842 | uA | ff_hot | 0.59682 | 9.3842 | met on the schematic |
| Least V_DS minus V_DSsat of XMC2, XML2 and XMCMFB, mismatch samples | at least 50 | -31.923 | mV | ss_hot sample 8 | -31.923 | 365.05 | missed on the schematic |
| TRIM_BIAS step: ITEST at the chosen code against 25 uA, at 27 C and 1.2 V | at most 3 | 1.3544 | % | ff_hot | 0.0044 | 1.3544 | met on the schematic |
| AUX step: IFIN over IFIP with GIP high at 100 MHz at the chosen code against the design ratio | at most 4 | 1.0566 | % | tt | 0.4987 | 1.0566 | met on the schematic |
| Reference current step per TRIM_BIAS LSB at the chosen code, every corner; a residual of half a step stays under 2% | at most 4 | 3.3192 | % | ss_cold | 2.8316 | 3.3192 | met on the schematic (stretch) |

In short, at tt the receiver converts 2.41 GHz to I and Q at 10 MHz with
12.1 dB of gain and 0.0022 degrees of quadrature error, a noise figure of
4.38 dB after trim, S11 of -7.6 dB and 16.9 mW. Conversion gain, static S11
except at ff_hot, S11 with the LO running, the noise figure at 105 C and the
CMFB saturation margin in three ss_hot mismatch samples are not met. The noise
figure over 8 tt mismatch samples and the CMFB margin at ss_hot are met with
little room (signoff/pending lists both). The receiver model's gain agrees
with the transistors to within 0.70 dB at every corner, and it gives an IIP3 of
9.8 dBm or more (an estimate) and 3.6 dB or more of noise figure gained by the
AUX path. The datasheet explains the misses under Known limitations.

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
tt: the production trim search and a 140 ns transient with the LO running, 11
to 12 minutes of one core. On a fresh clone with an empty HOME and a new Python
environment with none of the packages, `make sim` took 678 s (11.3 minutes), pip included, on commit ea05c19. `signoff sim`
exits with status 1 when any row misses its limit, whether or not it is
pending, so make ends with "Error 1" as long as the conversion gain and S11
with the LO running are missed at tt.

Run the tests:

    make test

On a fresh clone with an empty HOME and a new Python environment, it took 94 s,
pip included, and pytest passed 174 tests in 59 s (the tests of the commit
before the per-bench timing tool, which adds 4).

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

Two longer runs stay outside CI. `make -j2 s11-lo` runs conv at tt with the LO
at 0.5 and 1.5 GHz, for S11 with the LO running across the band, and
`make crossed` runs the shortest bench of each block at crossings of process,
passives, supply and temperature that the locked corners leave out
(doc/crossed-corners.md).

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
| `layout/` | gdstk layout scripts for the drawn blocks, with the kit's transistor PCells |
| `model/` | the receiver model: gain, match, noise and IIP3 from block runs, fed by `benches/model.py` |
| `tools/` | gm/ID tables (`make gmid`), the ngspice runner and the measurements |
| `tests/` | pytest for every measurement, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and notes on design failures |
