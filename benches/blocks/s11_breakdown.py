"""Admittance at RFIN by branch, at one frequency with all four LO phases high.

usage: s11_breakdown.py CORNER [--gm schematic|extracted] [--spice DIR] [--merged DIR] [--freq HZ] [--out DIR]

Every branch that leaves RFIN, and every branch on a CS gate net behind its coupling
capacitor, gets a 0 V probe in umara_gm, and the deck reads I/V(RFIN) for each. A
second AC run holds XCS at AC ground, so the difference on the gate branches is the
Miller term through the XCS impedance. About 40 s of one core, the trim search included.
"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from tools import spice  # noqa: E402
from trim import procedure  # noqa: E402
import trimmed  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
GATE_NETS = ["gn", "gp", "g0n", "g0p", "g1n", "g1p", "g2n", "g2p"]
PROBED = set(GATE_NETS) | {"rfin"}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
MOS_ROLES = "dgsb"
# the fixture's pad and the wire estimate that umara_rx still adds at RFIN
PAD_F, RX_WIRE_F = 0.3e-12, 20e-15
Z0 = 50.0


def other_group(net):
    if net in ("vss", "vdd"):
        return "supply"
    if net in ("xcs", "xcg"):
        return net
    if net in GATE_NETS:
        return "gates"
    return "other"


def branch_key(net, model, role, other):
    """The probe a terminal on a probed net goes through, or None for the coupling path."""
    if model == "cap_cmim":
        return f"cc_{other}" if net == "rfin" else None
    if model == "rppd":
        return "rb" if net == "rfin" else "res"
    if model == "c":
        if net == "rfin" and other in GATE_NETS or net in GATE_NETS and other == "rfin":
            return None
        return f"w_{other_group(other)}"
    if net == "rfin":
        return f"mcg_{role}"
    return f"mos_{role}"


def probed_gm(text):
    """umara_gm with a 0 V source in series with each branch on RFIN and the gate nets."""
    out, probes, inside = [], {}, False
    for line in text.splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt" and line.split()[1] == "umara_gm":
            inside = True
            out.append(line)
            continue
        if inside and head == ".ends":
            out.append("Cxcs_short XCS VSS 1e-24")
            out += [f"{name} {net} {net}__{key} 0" for (net, key), name in probes.items()]
            out.append(line)
            inside = False
            continue
        fields = line.split("$")[0].split(";")[0].split()
        if not inside or not fields or fields[0][0].upper() not in "XC":
            out.append(line)
            continue
        if fields[0][0].upper() == "X":
            index = next(i for i, field in enumerate(fields) if field in MODELS)
            model, terminals = fields[index], fields[1:index]
        else:
            index, model, terminals = 3, "c", fields[1:3]
        lowered = [t.lower() for t in terminals]
        for k, net in enumerate(lowered):
            if net not in PROBED:
                continue
            others = [t for j, t in enumerate(lowered) if j != k]
            role = MOS_ROLES[k] if model.startswith("sg13") else ""
            key = branch_key(net, model, role, others[0] if others else "")
            if key is None:
                continue
            probes.setdefault((net, key), f"vp__{net}__{key}")
            terminals[k] = f"{net}__{key}"
        rest = " ".join(fields[index:])
        comment = line[len(line.split("$")[0]):]
        out.append(" ".join([fields[0]] + terminals + [rest]) + (" " + comment if comment else ""))
    if not probes:
        raise spice.SimError("no umara_gm subcircuit to probe")
    return "\n".join(out) + "\n", probes


def print_lines(probes, tag):
    lines = [f"let yin_{tag} = ((v(src) - v(rfsrc)) / {Z0:g}) / v(pad)",
             f"let s11_{tag} = db(2 * v(rfsrc) - 1)",
             f"let xcs_{tag} = v(xrx.xcs) / v(pad)",
             f"let gn_{tag} = v(xrx.xgm.gn) / v(pad)",
             f"let gp_{tag} = v(xrx.xgm.gp) / v(pad)"]
    echo = [f"s11_db_{tag}", f"xcs_{tag}", f"gn_{tag}", f"gp_{tag}", f"yin_{tag}"]
    for (net, key), name in probes.items():
        lines.append(f"let y_{net}__{key}_{tag} = i(v.xrx.xgm.{name}) / v(pad)")
        echo.append(f"y_{net}__{key}_{tag}")
    prints = []
    for vector in echo:
        if vector.startswith("s11"):
            lines.append(f"let {vector} = real(s11_{tag})")
            prints.append(f'echo "{vector} = $&{vector}"')
            continue
        lines.append(f"let re_{vector} = real({vector})")
        lines.append(f"let im_{vector} = imag({vector})")
        prints.append(f'echo "re_{vector} = $&re_{vector}"')
        prints.append(f'echo "im_{vector} = $&im_{vector}"')
    return "\n".join(lines), "\n".join(prints)


def netlist_text(gm, spice_dir, merged):
    parts = []
    for cell in spice.CELLS:
        if cell == "umara_quad":
            path = Path(merged) / "umara_quad.spice"
        elif cell == "umara_gm" and gm == "extracted":
            path = Path(merged) / "umara_gm.spice"
        else:
            path = Path(spice_dir) / f"{cell}.spice"
        parts.append(path.read_text())
    return "\n".join(parts)


def admittance(values, name):
    return complex(values[f"re_{name}"], values[f"im_{name}"])


def allowed_capacitance(conductance, omega, limit_db=-8.0):
    """Largest shunt capacitance that keeps |S11| at limit_db with this real part."""
    gamma = 10 ** (limit_db / 20)
    y0 = 1 / Z0
    # |y0 - G - jB| = gamma |y0 + G + jB|, solved for B
    a = 1 - gamma ** 2
    c = (y0 - conductance) ** 2 - gamma ** 2 * (y0 + conductance) ** 2
    return math.sqrt(max(-c / a, 0)) / omega


def table(values, omega):
    rows = []

    def add(label, y_built, y_grounded=None):
        rows.append((label, y_built, y_grounded))

    def y(net, key, tag):
        name = f"y_{net}__{key}_{tag}"
        return admittance(values, name) if f"re_{name}" in values else 0j

    add("pad (fixture)", 1j * omega * PAD_F)
    add("wire estimate in umara_rx", 1j * omega * RX_WIRE_F)
    # Magic may name either diffusion of M_CG its drain
    add("M_CG (source)", y("rfin", "mcg_s", "built") + y("rfin", "mcg_d", "built"))
    add("R_B", y("rfin", "rb", "built"))
    for group in ("supply", "xcg", "xcs", "other"):
        add(f"RFIN wiring to {group}", y("rfin", f"w_{group}", "built"))
    for label, nets in (("CS N main", ["gn"]), ("CS P main", ["gp"]),
                        ("AUX slices N", ["g0n", "g1n", "g2n"]), ("AUX slices P", ["g0p", "g1p", "g2p"])):
        add(f"{label} gate", sum(y(n, "mos_g", "built") for n in nets), sum(y(n, "mos_g", "grounded") for n in nets))
        add(f"{label} gate resistors", sum(y(n, "res", "built") for n in nets))
        for group in ("supply", "xcs", "xcg", "gates", "other"):
            built = sum(y(n, f"w_{group}", "built") for n in nets)
            if built:
                add(f"{label} gate wiring to {group}", built, sum(y(n, f"w_{group}", "grounded") for n in nets))
    return rows


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--gm", choices=["extracted", "schematic"], default="extracted")
    parser.add_argument("--spice", default=str(ROOT / "spice"), help="folder of the schematic cells")
    parser.add_argument("--merged", default=str(ROOT / "build" / "merged"), help="folder of the drawn blocks' netlists")
    parser.add_argument("--freq", type=float, default=2.5e9)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    folder = Path(args.out or ROOT / "build" / "s11_breakdown" / f"{args.gm}-{args.corner}")

    header = spice.header(args.corner)
    netlist, probes = probed_gm(netlist_text(args.gm, args.spice, args.merged))
    codes = procedure.production_codes(header, netlist, folder)
    deck = DECK.read_text().replace("$FREQ", f"{args.freq:g}")
    built, built_prints = print_lines(probes, "built")
    grounded, grounded_prints = print_lines(probes, "grounded")
    deck = deck.replace("* PRINT as built", built)
    deck = deck.replace("* PRINT with XCS held at AC ground", grounded + "\n" + grounded_prints
                        + "\nsetplot ac1\n" + built_prints)
    values = spice.run(trimmed.trimmed_deck(deck, header, netlist, codes), folder, "s11_breakdown")

    omega = 2 * math.pi * args.freq
    rows = table(values, omega)
    y_in = admittance(values, "yin_built")
    print(f"{args.gm} umara_gm at {args.corner}, {args.freq / 1e9:g} GHz, trim {codes['trim_code']}, "
          f"AUX {codes['aux_code']}: S11 {values['s11_db_built']:.2f} dB, "
          f"{values['s11_db_grounded']:.2f} dB with XCS at AC ground")
    xcs = admittance(values, "xcs_built")
    print(f"V(XCS)/V(RFIN) {abs(xcs):.3f} at {math.degrees(math.atan2(xcs.imag, xcs.real)):.0f} degrees, "
          f"V(GN)/V(RFIN) {abs(admittance(values, 'gn_built')):.3f}, "
          f"V(GP)/V(RFIN) {abs(admittance(values, 'gp_built')):.3f}")
    print()
    print("| Contributor | G, mS | C, fF | of which Miller, fF |")
    print("|---|---|---|---|")
    total = 0j
    for label, built, grounded in rows:
        total += built
        miller = "" if grounded is None else f"{(built - grounded).imag / omega * 1e15:.1f}"
        print(f"| {label} | {built.real * 1e3:.2f} | {built.imag / omega * 1e15:.1f} | {miller} |")
    print(f"| Sum of branches | {total.real * 1e3:.2f} | {total.imag / omega * 1e15:.1f} | |")
    print(f"| Input admittance at the pad | {y_in.real * 1e3:.2f} | {y_in.imag / omega * 1e15:.1f} | |")
    print(f"| 1/50 ohm, and the C that -8 dB allows with this G | {1e3 / Z0:.2f} | "
          f"{allowed_capacitance(y_in.real, omega) * 1e15:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
