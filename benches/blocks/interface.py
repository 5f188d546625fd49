"""Short runs of a transconductor-to-quad interface: the static state, then one run with the LO running."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import conv_post  # noqa: E402
import nf  # noqa: E402
from tools import spice  # noqa: E402
from trim import procedure  # noqa: E402

VARIANTS = ROOT / "benches" / "blocks" / "interface"
# the LO-running run drives the receiver as conv does, with conv's RF, LO and window
CONV_DECK = ROOT / "benches" / "conv.sp"
RF_HZ = conv_post.deck_rf_hz(CONV_DECK)
WINDOW_S = conv_post.deck_window(CONV_DECK)

# way_a_rail feeds the LO buffers from an ideal rail this far below VDD, for diagnosis only.
# Each drop is M_CG's V_DS margin over 30 mV in the way_a_direct static run at that corner.
RAIL_DROP_V = {"tt": 0.25, "ss_cold": 0.23, "ss_hot": 0.084, "ff_hot": 0.21}

# noise factor groups: a device's total line in ngspice's noise summary, by instance path
NOISE_GROUPS = {
    "cs_n": r"xgm\.xm(csn|\dn)\.nsg13_lv_nmos",
    "cs_p": r"xgm\.xm(csp|\dp)\.nsg13_lv_pmos",
    "cs_gate_resistors": r"xgm\.xr(gn|gp|\dn|\dp)\.nr1",
    "cg": r"xgm\.xmcg\.nsg13_lv_nmos",
    "r_b": r"xgm\.xrb\.nr1",
    "bleed": r"xgm\.x(mbl\.nsg13_lv_pmos|rbl\.nr1)",
    "switches": r"xquad\.\w+\.nsg13_lv_nmos",
    "if_load": r"xifload\.\w+\.(nr1|nsg13_lv_[np]mos)",
}
NOISE_LINE = re.compile(r"^onoise_(\S+)\s*=\s*(\S+)\s*$")

STATES = {"ip": ("loip",), "ip_qp": ("loip", "loqp")}
PROBES = {
    "mip1": ("xquad.xmip1", "nmos"), "mip2": ("xquad.xmip2", "nmos"),
    "mcg": ("xgm.xmcg", "nmos"), "mcsn": ("xgm.xmcsn", "nmos"), "mcsp": ("xgm.xmcsp", "pmos"),
    "mcmfb": ("xifload.xmcmfb", "pmos"),
}
NODES = ("pad", "xrx.xcg", "xrx.xcs", "ifip", "ifin", "ifqp", "ifqn", "xrx.xifload.vl")


def cells(variant, folder):
    """The leaf cells and the top, patched for the variant in a copy under folder."""
    tree = Path(folder) / "spice"
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(ROOT / "spice", tree)
    if variant != "base":
        patch = VARIANTS / f"{variant}.patch"
        if not patch.is_file():
            raise spice.SimError(f"no variant {variant} in {VARIANTS}")
        result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=folder,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise spice.SimError(f"{patch.name} does not apply: {result.stdout.strip()}")
    parts = [(tree / f"{cell}.spice").read_text() for cell in spice.CELLS + ["umara_rx"]]
    return "\n".join(parts)


def simulate(deck, folder, name):
    """Run a deck with the receiver fixture inlined, without its include of the top, which the variant carries."""
    fixture = (ROOT / "benches" / "rx_fixture.inc").read_text()
    include = ".include spice/umara_rx.spice\n"
    if include not in fixture:
        raise spice.SimError("rx_fixture.inc no longer includes the top as expected")
    return spice.run(deck.replace(".include benches/rx_fixture.inc", fixture.replace(include, "")), folder, name)


def conv_elements():
    """conv.sp's fixture, RF source, LO and window lines: all between its title and its options."""
    text = CONV_DECK.read_text()
    elements, options, _ = text.partition("\n.option method=gear\n")
    if not options:
        raise spice.SimError(f"{CONV_DECK.name} no longer sets its options as expected")
    return elements.split("\n", 1)[1]


def nodes(netlist):
    """The probed nodes that the variant has: VL goes where R_L returns to VDD."""
    has_vl = re.search(r"(?mi)^x\w+ vl\s", netlist)
    return [node for node in NODES if has_vl or not node.endswith(".vl")]


def short_name(node):
    return node.split(".")[-1]


def static_deck(header, netlist, state, aux_code, rail_drop, source_dtemp, output="v(ifip, ifin)"):
    lines = ["op", "let power_static_mw = -i(vsup) * v(vdd) * 1000", 'echo "power_static_mw = $&power_static_mw"']
    for name, (path, kind) in PROBES.items():
        if not re.search(rf"(?mi)^x{path.split('.x')[-1]}\s", netlist):
            continue
        device = f"@n.xrx.{path}.nsg13_lv_{kind}"
        lines += [f"let {name}_margin_mv = (abs({device}[vds]) - abs({device}[vdss])) * 1000",
                  f"let {name}_id_ma = abs({device}[ids]) * 1000",
                  f'echo "{name}_margin_mv = $&{name}_margin_mv"', f'echo "{name}_id_ma = $&{name}_id_ma"']
    lines += [f"ac lin 1 {RF_HZ:g} {RF_HZ:g}",
              "let s11_static_db = db(((v(rfsrc) / ((v(src) - v(rfsrc)) / 50)) - 50)"
              " / ((v(rfsrc) / ((v(src) - v(rfsrc)) / 50)) + 50))",
              "let xcs_per_pad = mag(v(xrx.xcs) / v(pad))", "let xcg_per_pad = mag(v(xrx.xcg) / v(pad))",
              'echo "s11_static_db = $&s11_static_db"', 'echo "xcs_per_pad = $&xcs_per_pad"',
              'echo "xcg_per_pad = $&xcg_per_pad"', "setplot op1"]
    for node in nodes(netlist):
        lines += [f"let v_{short_name(node)}_mv = v({node}) * 1000",
                  f'echo "v_{short_name(node)}_mv = $&v_{short_name(node)}_mv"']
    lines += [f"noise {output} vrf lin 1 {nf.NOISE_HZ:g} {nf.NOISE_HZ:g} 1", "setplot noise1",
              "let input_density = inoise_spectrum^2", 'echo "input_density = $&input_density"', "print all"]
    # I and Q summed, for the noise with GIP and GQP high, where each pair carries half the current
    extra = (f".param aux_code={aux_code} lo_rail_drop={rail_drop:g}\n"
             "Bsum iq_sum 0 v=v(ifip)+v(ifqp)-v(ifin)-v(ifqn)")
    return procedure.static_deck(f"interface: static, {state} high", header, netlist, "\n".join(lines),
                                 source_dtemp=source_dtemp, high=STATES[state], extra=extra)


def running_deck(header, netlist, aux_code, rail_drop):
    start, stop = WINDOW_S
    means = "\n".join(
        f"meas tran mean_{short_name(node)} avg v({node}) from={start:g} to={stop:g}\n"
        f"let run_v_{short_name(node)}_mv = mean_{short_name(node)} * 1000\n"
        f'echo "run_v_{short_name(node)}_mv = $&run_v_{short_name(node)}_mv"' for node in nodes(netlist))
    probes = " ".join(f"v({node})" for node in nodes(netlist))
    # the ideal LO rail of way_a_rail is inside the top, so its power is added
    rail = ("v.xrx.vlorail#branch" if re.search(r"(?mi)^vlorail\s", netlist) else None)
    if rail:
        probes += f" {rail} v(xrx.vlo)"
        rail_power = (f"meas tran irail_avg avg i(v.xrx.vlorail) from={start:g} to={stop:g}\n"
                      f"meas tran vrail_avg avg v(xrx.vlo) from={start:g} to={stop:g}\n"
                      "let power_mw = power_mw - irail_avg * vrail_avg * 1000")
    else:
        rail_power = ""
    return f"""interface: LO running, RF {RF_HZ:g} Hz at -40 dBm
{header}
{netlist}
{conv_elements()}
.param aux_code={aux_code} lo_rail_drop={rail_drop:g}
.option method=gear
.control
set num_threads=1
save v(src) v(rfsrc) v(vdd) vsup#branch v(xrx.xgm.gn) v(xrx.xgm.gp) {probes}
tran 5p {stop:g} 0 5p
meas tran isup_avg avg i(vsup) from={start:g} to={stop:g}
meas tran vsup_avg avg v(vdd) from={start:g} to={stop:g}
let power_mw = -isup_avg * vsup_avg * 1000
{rail_power}
echo "power_mw = $&power_mw"
{means}
let if_i = v(ifip) - v(ifin)
let if_q = v(ifqp) - v(ifqn)
let i_rf = (v(src) - v(rfsrc)) / 50
wrdata running.dat if_i if_q v(rfsrc) i_rf v(xrx.xgm.gn) v(xrx.xgm.gp)
.endc
.end
"""


def noise_shares(log_text):
    """F - 1 by group from ngspice's noise summary: each device's output noise power over the source's."""
    source = None
    devices = {}
    for line in log_text.splitlines():
        match = NOISE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name == "rsource":
            source = float(value) ** 2
        elif name.startswith("n.xrx.") and re.search(r"\.(nr1|nsg13_lv_[np]mos)$", name):
            devices[name[len("n.xrx."):]] = float(value) ** 2
    if not source or not devices:
        raise spice.SimError("no noise summary for the source and the devices")
    shares = dict.fromkeys(NOISE_GROUPS, 0.0)
    shares["other"] = 0.0
    for name, power in devices.items():
        group = next((key for key, pattern in NOISE_GROUPS.items() if re.fullmatch(pattern, name)), "other")
        shares[group] += power / source
    return shares


def static_figures(values, log_text):
    figures = {k: v for k, v in values.items()
               if not k.startswith(("onoise", "inoise", "frequency", "input_density"))}
    figures["nf_db"], figures["quad_share"], figures["nf_without_quads_db"] = nf.noise_figures(
        values["input_density"], log_text)
    for group, value in noise_shares(log_text).items():
        figures[f"share_{group}"] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variant", help="base, or a patch in benches/blocks/interface")
    parser.add_argument("corner")
    parser.add_argument("--state", choices=sorted(STATES), default="ip_qp")
    parser.add_argument("--aux", type=int, default=4)
    parser.add_argument("--static-only", action="store_true")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    folder = Path(args.out or ROOT / "build" / "interface" / args.variant / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = cells(args.variant, folder)
    rail_drop = RAIL_DROP_V[args.corner] if "lo_rail_drop" in netlist else 0.0
    header = spice.header(args.corner)
    temp = float(re.search(r"(?m)^\.temp\s+(\S+)", header).group(1))

    source_dtemp = nf.T0_K - 273.15 - temp
    deck = static_deck(header, netlist, args.state, args.aux, rail_drop, source_dtemp)
    run = folder / f"static_{args.state}_aux{args.aux}"
    values = simulate(deck, run, "static")
    figures = static_figures(values, (run / "static.log").read_text())
    if args.state == "ip_qp":
        deck = static_deck(header, netlist, args.state, args.aux, rail_drop, source_dtemp, "v(iq_sum)")
        values = simulate(deck, run, "static_sum")
        summed = static_figures(values, (run / "static_sum.log").read_text())
        figures.update({f"sum_{name}": summed[name] for name in summed
                        if name == "nf_db" or name.startswith(("share_", "quad_share"))})
    for name in sorted(figures):
        print(f"static_{args.state}_aux{args.aux}.{name} = {figures[name]:.4f}")
    if args.static_only:
        return 0

    deck = running_deck(header, netlist, args.aux, rail_drop)
    run = folder / f"running_aux{args.aux}"
    values = simulate(deck, run, "running")
    for name in sorted(values):
        print(f"running_aux{args.aux}.{name} = {values[name]:.4f}")
    for name, value in conv_post.figures(run / "running.dat", WINDOW_S, rf_hz=RF_HZ).items():
        print(f"running_aux{args.aux}.{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
