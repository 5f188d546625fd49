"""Run the conv bench with the LO at other frequencies, at one corner, outside signoff.

usage: conv_lo.py F_LO_HZ [F_LO_HZ ...]

Each frequency runs in build/conv_lo/CORNER/F_LO with the production trims, as
conv does at 2.4 GHz, and prints its figures with the frequency in front.
SIGNOFF_CORNER picks the corner (default tt).
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import conv_post  # noqa: E402
import trimmed  # noqa: E402
from trim import procedure  # noqa: E402
from tools import measure, spice  # noqa: E402


def deck_at(text, lo_hz):
    text, count = re.subn(r"(?m)^\.param f_lo=\S+$", f".param f_lo={lo_hz:g}", text)
    if count != 1:
        raise spice.SimError("conv deck has no single .param f_lo line")
    return text


def main(argv):
    if len(argv) < 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    frequencies = [float(value) for value in argv[1:]]
    header, netlist, _ = procedure.load_context()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    deck = (ROOT / "benches" / "conv.sp").read_text()
    for lo_hz in frequencies:
        folder = ROOT / "build" / "conv_lo" / corner / f"{lo_hz:g}"
        trimmed.run_trimmed(deck_at(deck, lo_hz), "conv", header, netlist, folder)
        for name, value in conv_post.run_figures(folder).items():
            print(f"f_lo {lo_hz / 1e9:g} GHz: {name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SimError, measure.MeasureError, ValueError) as error:
        print(f"conv_lo: {error}", file=sys.stderr)
        sys.exit(1)
