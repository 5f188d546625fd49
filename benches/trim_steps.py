"""trim: the production trim of doc/trim.md on this corner's process, as the tester runs it.

Both steps run at 27 C and 1.2 V (trim/procedure.py). The bench prints the error of
each step at the code the step chooses, for the rows that hold each step to its
limit, and the codes. A part that the tester would reject is printed as measured,
so that its row fails where a bench that stopped would measure nothing.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from trim import procedure  # noqa: E402
from tools import measure, spice  # noqa: E402


def step_errors(currents, trim_code, ratios, aux_code, design_ratio=None):
    """Error in percent of each step at its chosen code, as the procedure's limits read it."""
    return {
        "bias_error_pct": procedure.bias_error(currents, trim_code),
        "aux_error_pct": procedure.aux_error(ratios, aux_code, design_ratio),
    }


def main():
    header, netlist, folder = procedure.load_context()
    trim_code, currents = procedure.search_trim_bias(header, netlist, folder)
    aux_code, ratios, _, _ = procedure.search_aux(header, netlist, folder, trim_code)
    for name, value in step_errors(currents, trim_code, ratios, aux_code).items():
        print(f"{name} = {value:.4f}")
    print(f"itest_ua = {currents[trim_code]:.4f}")
    print(f"aux_ratio = {ratios[aux_code]:.4f}")
    print(f"trim_code = {trim_code}")
    print(f"aux_code = {aux_code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
