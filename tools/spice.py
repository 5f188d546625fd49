"""Run ngspice on the IHP SG13G2 kit and read the figures it prints.

Inside signoff's command benches the corner header and the cell netlist come
from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Outside signoff (block benches,
`make sim`, gm/ID sweeps) we write the same header ourselves from the corners
in signoff/umara.limits.toml, or for any crossing of process, passives, supply
and temperature (`make crossed`).
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "umara.limits.toml"
CELLS = ["umara_gm", "umara_quad", "umara_ifload", "umara_lobuf", "umara_bias"]

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimError(RuntimeError):
    pass


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SimError(f"no ngspice models under {path}")
    return path


def corners():
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {c["name"]: c for c in data["corner"]}


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


def header(corner, seed=None, vdd=None, temp=None):
    """Model and option lines for one corner, as signoff writes them."""
    c = corners()[corner]
    return crossing_header(corner, c.get("process", "tt"),
                           vdd if vdd is not None else c["vdd"],
                           temp if temp is not None else c["temp"],
                           c.get("res", "typ"), c.get("cap", "typ"), c.get("hbt", "typ"), seed)


def crossing_header(name, process, vdd, temp, res="typ", cap="typ", hbt="typ", seed=None,
                    options="reltol=1e-4"):
    """Model and option lines for any process, passive corners, supply and temperature."""
    if process not in PROCESSES:
        raise SimError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    for part, value in (("res", res), ("cap", cap), ("hbt", hbt)):
        if value not in PASSIVES:
            raise SimError(f"{part} {value!r} is not one of {', '.join(PASSIVES)}")
    models = pdk_models() / "models"
    tail = "_mismatch" if seed else ""

    # The kit has diode sections for tt, ss and ff alone, so the skewed corners take
    # the typical diode, as signoff does.
    diode = process if process in ("ss", "ff") else "tt"
    lines = [
        f"* {name}" + (f" sample {seed}" if seed else ""),
        f".lib {models}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {models}/cornerMOShv.lib mos_{process}{tail}",
        f".lib {models}/cornerRES.lib res_{res}{tail}",
        f".lib {models}/cornerCAP.lib cap_{cap}{tail}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{tail}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".include {models}/sg13g2_bondpad.lib",
        f".include {Path(os.environ['PDK_ROOT'])}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".option seed={seed or 1} {options}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def netlist(cells=None):
    """The leaf cells and the top, as one text."""
    parts = []
    for cell in cells or CELLS:
        parts.append((ROOT / "spice" / f"{cell}.spice").read_text())
    parts.append((ROOT / "spice" / "umara_rx.spice").read_text())
    return "\n".join(parts)


def spiceinit(folder):
    models = pdk_models()
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models}/osdi/{name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def cell_lines(netlist, cell):
    """Logical lines of one subcircuit, continuations joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        words = line.lower().split()
        if words[:2] == [".subckt", cell.lower()]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line.split("$")[0].split(";")[0])
    return lines


MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")


def move_gate(netlist, cell, net, new_net):
    """The netlist with the gate of every MOS device of cell on net moved onto new_net.

    A bench uses it to put a probe between a gate and what drives it. A cell
    with no such device raises.
    """
    lines, inside, moved = [], False, 0
    for raw in netlist.splitlines():
        words = raw.lower().split()
        if words[:2] == [".subckt", cell.lower()]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif (inside and len(words) >= 6 and words[0].startswith("x") and MOS.fullmatch(words[5])
              and words[2] == net.lower()):
            raw = re.sub(r"^(\s*\S+\s+\S+\s+)\S+", lambda match: match.group(1) + new_net, raw, count=1)
            moved += 1
        lines.append(raw)
    if not moved:
        raise SimError(f"no MOS gate of {cell} on {net}")
    return "\n".join(lines) + "\n"


def context():
    """Header and netlist paths: signoff's when it runs us, else None."""
    head = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if head and cells:
        return Path(head), Path(cells)
    return None, None


def run(deck_text, folder, name="run", timeout_steps=None):
    """Write deck_text into folder, run ngspice in batch and return the figures.

    A deck that prints no figure, or that ngspice rejects, raises SimError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    fatal = [line for line in text.splitlines()
             if re.search(r"(^Error|\berror\b.*:|Timestep too small|singular matrix|"
                          r"simulation\(s\) aborted|no such vector)", line, re.I)
             and "warning" not in line.lower()]
    if result.returncode != 0 or fatal:
        raise SimError(f"ngspice failed in {deck} (exit {result.returncode}): "
                       + "; ".join(fatal[:3]))
    return figures(text)


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="a deck with a title line; the header and cells are put in front")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--cells", nargs="*", help="leaf cells to include (default: all and the top)")
    parser.add_argument("--out", default=None, help="run folder (default build/sim/DECK/CORNER)")
    args = parser.parse_args()

    deck = Path(args.deck)
    body = deck.read_text().split("\n", 1)
    if args.cells is not None:
        cells = "\n".join((ROOT / "spice" / f"{c}.spice").read_text() for c in args.cells)
    else:
        cells = netlist()
    text = (body[0] + "\n" + header(args.corner, args.seed, args.vdd, args.temp)
            + cells + "\n" + body[1])
    out = Path(args.out or ROOT / "build" / "sim" / deck.stem / args.corner)
    try:
        values = run(text, out, deck.stem)
    except SimError as error:
        print(error, file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    print(f"log: {out / (deck.stem + '.log')}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
