# The R_B fault did not reach the receiver benches

The planted R_B width slip (tests/faults/rb_width_slip.patch) patches spice/umara_gm.spice.
Since signoff/umara.toml keys umara_gm to its drawn layout, every receiver bench simulates
the netlist extracted from build/layout/umara_gm.gds, and the fault had no `build` key, so
the fault's copy kept the layout drawn from the intact netlist. The patch changed nothing
that a receiver bench simulates. Earlier, the patch had also stopped applying after a
change of the CS bias lines, and neither was visible while the s11 row failed anyway.

## Cause

A fault in a drawn block's netlist must redraw the layout before it can be simulated, as
the layout faults of signoff/umara_quad.toml and signoff/umara_gm.toml do.

## Fix

The fault now has `build = "make layout"`. Redrawn, R_B of 3 kohm starves the CG path, and
the AUX step of the production trim rejects the part: the nearest ratio was 1155% off the
design ratio at ff_hot (`signoff sim` of the trim bench on a patched copy with the layout
redrawn), so the s11 bench stopped at the trim and measured nothing. The trim bench
(benches/trim_steps.py) prints each step's error without stopping, and the fault now fails
its row trim_aux_step, which the intact part meets with 0.50% at ff_hot.
