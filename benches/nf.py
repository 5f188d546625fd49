"""nf: core noise figure at 2.4 GHz after the production trims, quads static with GIP high."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from trim import procedure  # noqa: E402
from tools import measure, spice  # noqa: E402

BOLTZMANN = 1.380649e-23
T0_K = 290.0
SOURCE_OHM = 50.0
NOISE_HZ = 2.4e9
QUAD_DEVICE = re.compile(r"^onoise_n\.xrx\.xquad\.\S+\.nsg13_lv_nmos\s*=\s*(\S+)\s*$")


def quad_share(log_text):
    """Fraction of the output noise power from the quad switches, from ngspice's per-device summary."""
    total = None
    quad = []
    for line in log_text.splitlines():
        if line.startswith("onoise_spectrum"):
            total = float(line.split("=")[1])
        match = QUAD_DEVICE.match(line)
        if match:
            quad.append(float(match.group(1)))
    if total is None or not quad:
        raise spice.SimError("no per-device noise summary for the quads")
    return sum(v * v for v in quad) / (total * total)


def noise_figures(input_density, log_text):
    """Noise figure, the quads' share of the output noise, and the noise figure without that share."""
    nf_db = measure.noise_figure_db(input_density, 4 * BOLTZMANN * T0_K * SOURCE_OHM)
    # the switches' share is an estimate: the quads are static in this run
    share = quad_share(log_text)
    without_quads = 10 * math.log10(10 ** (nf_db / 10) * (1 - share))
    return nf_db, share, without_quads


def main():
    header, netlist, folder = procedure.load_context()
    codes = procedure.production_codes(header, netlist, folder)
    temp = procedure.header_value(header, r"^\.temp\s+(\S+)\s*$")
    vdd = procedure.header_value(header, r"^\.param\s+vdd\s*=\s*(\S+)\s*$")

    body = "\n".join([
        procedure.alter_codes("trim", codes["trim_code"], 4, vdd),
        procedure.alter_codes("aux", codes["aux_code"], 3, vdd),
        "op",
        "let v_rfin_mv = v(pad) * 1000",
        "let vds_cg_mv = (v(xrx.xcg) - v(pad)) * 1000",
        'echo "v_rfin_mv = $&v_rfin_mv"',
        'echo "vds_cg_mv = $&vds_cg_mv"',
        f"noise v(ifip, ifin) vrf lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
        "setplot noise1",
        "let input_density = inoise_spectrum^2",
        'echo "input_density = $&input_density"',
        "print all",
    ])
    # The source resistor is held at 290 K. ngspice's instance 'temp' on a
    # resistor did not give 290 K here, so the offset goes through dtemp.
    deck = procedure.static_deck("nf: noise at 2.4 GHz, GIP high", header, netlist, body,
                             gip_high=True, source_dtemp=T0_K - 273.15 - temp)
    values = spice.run(deck, folder, "noise")
    log = (Path(folder) / "noise.log").read_text()

    nf_db, _, without_quads = noise_figures(values["input_density"], log)

    print(f"nf_db = {nf_db:.3f}")
    print(f"nf_mixer_estimate_db = {nf_db - without_quads:.3f}")
    print(f"aux_code = {codes['aux_code']}")
    print(f"trim_code = {codes['trim_code']}")
    print(f"v_rfin_mv = {values['v_rfin_mv']:.1f}")
    print(f"vds_cg_mv = {values['vds_cg_mv']:.1f}")
    for code in (0, 4, 7):
        print(f"cs_imbalance_code{code}_ma = {codes['imbalance'][code]:.4f}")

    # M_CG in the AUX search's own state, at 27 C and 1.2 V and the fused code
    vds_trim, sat_trim = codes["headroom"][codes["aux_code"]]
    print(f"cs_imbalance_trim_ma = {codes['imbalance'][codes['aux_code']]:.4f}")
    print(f"vds_cg_trim_mv = {vds_trim:.1f}")
    print(f"sat_cg_trim_mv = {sat_trim:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, KeyError) as error:
        print(f"nf: {error}", file=sys.stderr)
        sys.exit(1)
