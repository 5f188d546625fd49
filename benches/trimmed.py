"""Run a receiver deck at the codes that production trim fuses for this part.

usage: trimmed.py DECK [POST_MODULE]

The trims are searched at 27 C and 1.2 V on the same circuit, mismatch sample
included, and the deck then runs at the corner with those codes. POST_MODULE is
a bench post script in benches/ whose main(folder) reads what the deck wrote.
"""

import importlib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from trim import procedure  # noqa: E402
from tools import measure, spice  # noqa: E402


# $IDS(path cell net gate ...) in a deck: the summed drain current of the cell's MOS devices
# with drain or source on net and gate on one of the listed nets. Merged extraction renames
# the devices, so they are found by their nets in whichever netlist runs.
SUMMED_CURRENT = re.compile(r"\$IDS\(([^)]*)\)")


def summed_current(netlist, argument):
    path, cell, net, *gates = argument.lower().split()
    terms = []
    for line in spice.cell_lines(netlist, cell):
        words = line.lower().split()
        if len(words) < 6 or not spice.MOS.fullmatch(words[5]):
            continue
        name, drain, gate, source = words[:4]
        if net in (drain, source) and gate in gates:
            terms.append(f"abs(@n.{path}.{name}.n{words[5]}[ids])")
    if not terms:
        raise spice.SimError(f"no device of {cell} on {net} with its gate on {' '.join(gates)}")
    return "(" + " + ".join(terms) + ")"


def trimmed_deck(deck_text, header, netlist, codes):
    title, body = deck_text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    body = SUMMED_CURRENT.sub(lambda match: summed_current(netlist, match.group(1)), body)
    fused = f".param trim_code={codes['trim_code']} aux_code={codes['aux_code']}"
    if "\n.include benches/rx_fixture.inc\n" not in "\n" + body:
        raise spice.SimError("deck does not include the receiver fixture")
    body = body.replace(".include benches/rx_fixture.inc", ".include benches/rx_fixture.inc\n" + fused, 1)
    return f"{title}\n{header}\n{netlist}\n{body}"


def run_trimmed(deck_text, name, header, netlist, folder):
    """Search the production codes in folder, then run deck_text there with them."""
    codes = procedure.production_codes(header, netlist, folder)
    return spice.run(trimmed_deck(deck_text, header, netlist, codes), folder, name), codes


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    deck = Path(argv[1])
    header, netlist, folder = procedure.load_context()
    values, codes = run_trimmed(deck.read_text(), deck.stem, header, netlist, folder)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"trim_code = {codes['trim_code']}")
    print(f"aux_code = {codes['aux_code']}")
    if len(argv) == 3:
        post = importlib.import_module(Path(argv[2]).stem)
        post.main(folder)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SimError, measure.MeasureError) as error:
        print(f"{Path(sys.argv[1]).stem if len(sys.argv) > 1 else 'trimmed'}: {error}", file=sys.stderr)
        sys.exit(1)
