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

RESULTS_TABLE

## Use

Simulate the receiver at the typical corner and print its gain, quadrature
error and power (the production trim search, then a 400 ns transient with the
LO running, about 15 minutes of one core):

    make sim

Run the tests:

    make test

The project needs `signoff`, the sign-off command installed on the design
machines, with ngspice 45, Verilator, Yosys and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff run signoff/umara.toml` runs every bench at every corner
and judges it against the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is
listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the top `umara_rx` that only wires them |
| `benches/` | ngspice decks and command benches, one per figure group |
| `rtl/` | the wake-up sequencer and its d_cosim wrapper |
| `tools/` | gm/ID tables (`make gmid`), the ngspice runner and the measurements |
| `tests/` | pytest for every measurement, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and notes on design failures |
