"""CMFB loop of the receiver at the fused codes: margins, and the loop gain by double injection.

The trims are searched on the receiver as it is. The deck then runs on a copy
of the netlist whose feedback PMOS gate is moved onto gate_probe, so that the
deck's probe sits between the link and the gate.
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import trimmed  # noqa: E402
from trim import procedure  # noqa: E402
from tools import measure, spice  # noqa: E402

DECK = ROOT / "benches" / "cmfb.sp"
# the deck's LO states: all four inputs high, GIP alone high, all four low
STATES = ("high", "gip", "low")
LOW_FREQUENCY_HZ = 1e3


def loop_gain(folder, state):
    """Frequency and loop gain of one LO state from the deck's two injection runs."""
    frequency, return_re, return_im, forward_re, forward_im = measure.read_columns(
        Path(folder) / f"cmfb_{state}_v.dat", 4)
    current_frequency, current_re, current_im = measure.read_columns(Path(folder) / f"cmfb_{state}_i.dat", 2)
    if frequency.shape != current_frequency.shape or not np.allclose(frequency, current_frequency, rtol=1e-9):
        raise measure.MeasureError(f"{state}: the two injection runs have different frequencies")
    loop = measure.double_injection(return_re + 1j * return_im, forward_re + 1j * forward_im,
                                    current_re + 1j * current_im)
    return frequency, loop


def loop_figures(folder):
    figures = {}
    for state in STATES:
        frequency, loop = loop_gain(folder, state)
        if not math.isclose(frequency[0], LOW_FREQUENCY_HZ, rel_tol=1e-6):
            raise measure.MeasureError(f"{state}: the sweep starts at {frequency[0]:g} Hz")
        margin, crossing = measure.phase_margin(frequency, loop)
        figures[f"phase_margin_{state}_deg"] = margin
        figures[f"f_unity_{state}_mhz"] = crossing / 1e6
        figures[f"loop_gain_1khz_{state}_db"] = 20 * math.log10(abs(loop[0]))
    _, figures["phase_margin_deg"] = measure.least({state: figures[f"phase_margin_{state}_deg"]
                                                    for state in STATES})
    return figures


def main():
    header, netlist, folder = procedure.load_context()
    codes = procedure.production_codes(header, netlist, folder)
    probed = spice.move_gate(netlist, "umara_ifload", "gate", "gate_probe")
    values = spice.run(trimmed.trimmed_deck(DECK.read_text(), header, probed, codes), folder, "cmfb")
    values.update(loop_figures(folder))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"trim_code = {codes['trim_code']}")
    print(f"aux_code = {codes['aux_code']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as error:
        print(f"cmfb: {error}", file=sys.stderr)
        sys.exit(1)
