"""Production trim procedure (doc/trim.md): TRIM_BIAS against 25 uA at ITEST, then AUX against the design gain ratio.

Both searches run at 27 C and 1.2 V, as on the tester. Every step simulates the
same circuit text, so a mismatch sample keeps its draw from run to run.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import measure, spice  # noqa: E402

TRIM_TEMP_C = 27.0
TRIM_VDD_V = 1.2
TARGET_UA = 25.0
# the specification's 4% less 1% for the supply range
BIAS_LIMIT_PCT = 3.0
AUX_LIMIT_PCT = 4.0
TRIM_CODES = range(16)
AUX_CODES = range(8)
# IFIN over IFIP in TRIM_STATE at 100 MHz at code 4, from the AUX search of the trim
# bench at tt with the nominal design (ratio_4 in its trim_aux.log), with the quads and
# the transconductor extracted. It moves with R_L, the CS stage, the quads and the drawn
# wiring, so it is taken again after such changes.
DESIGN_RATIO = 2.93
AUX_TONE_HZ = 100e6
# GIP alone high. With GQP high as well the unbled CG current drops across a quarter of
# R_L at IFIP instead of three quarters, but with the folded AUX slices that state fuses
# a code at ss whose gain the model misses by more than its row allows
# (doc/failures/trim-state-headroom.md), so the search stays in this state.
TRIM_STATE = ("loip",)
# R_L as drawn, for reading the CS imbalance from the IFIN drop
RL_NOMINAL = 800.0


class TrimReject(spice.SimError):
    """A part that the tester bins as a reject at one step."""

    def __init__(self, step, reason):
        super().__init__(f"trim step {step} rejects the part: {reason}")
        self.step = step


def at_conditions(header, temp=None, vdd=None):
    """The corner header with its temperature and supply replaced."""
    text = header
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text)
        if count != 1:
            raise spice.SimError("header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text)
        if count != 1:
            raise spice.SimError("header has no single .param vdd line")
    return text


def header_value(header, pattern):
    match = re.search(pattern, header, re.M)
    if not match:
        raise spice.SimError(f"header lacks {pattern}")
    return float(match.group(1))


def bits(code, width):
    return [(code >> k) & 1 for k in range(width)]


def alter_codes(prefix, code, width, vdd):
    return "\n".join(f"alter v{prefix}{k} dc = {bit * vdd:g}" for k, bit in enumerate(bits(code, width)))


def load_context():
    """Header and netlist from signoff, or written here for a corner when run by hand."""
    head, cells = spice.context()
    if head:
        return head.read_text(), cells.read_text(), Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    seed = os.environ.get("SIGNOFF_SEED")
    folder = ROOT / "build" / "bench" / corner
    return (spice.header(corner, int(seed) if seed else None),
            "\n".join((ROOT / "spice" / f"{c}.spice").read_text() for c in spice.CELLS), folder)


def static_deck(title, header, netlist, body, gip_high=True, source_dtemp=0.0, high=None, extra=""):
    """The receiver with the LO static: GIP high alone, all four phases high, or the phases in `high`.

    `extra` holds element and parameter lines that follow the fixture.
    """
    if high is None:
        high = ("loip",) if gip_high else ("loip", "loin", "loqp", "loqn")
    lo = "\n".join(f"R{name} lo_{'on' if name in high else 'off'} {name} 100"
                   for name in ("loip", "loin", "loqp", "loqn"))
    return f"""{title}
{header}
{netlist}
.include benches/rx_fixture.inc
.param source_dtemp={source_dtemp:g}
Vrf src 0 dc 0 ac 1
Vbias_en bias_en 0 {{vdd}}
Vcore_en core_en 0 {{vdd}}
Vlo_on lo_on 0 {{vdd}}
Vlo_off lo_off 0 0
{lo}
{extra}
.control
set num_threads=1
{body}
.endc
.end
"""


def cg_device(netlist):
    """Name of M_CG inside umara_gm, schematic or extracted: the NMOS between XCG and RFIN with its gate on VGC.

    Extraction may write its drain and source either way round, so its V_DS is read as a magnitude.
    """
    for line in spice.cell_lines(netlist, "umara_gm"):
        words = line.lower().split()
        if len(words) > 5 and words[0].startswith("x") and words[2] == "vgc" \
                and {words[1], words[3]} == {"xcg", "rfin"} and words[5] == "sg13_lv_nmos":
            return words[0]
    raise spice.SimError("no M_CG (XCG VGC RFIN sg13_lv_nmos) in umara_gm")


# per LO phase, the IF node that its switch ties to XCS and the other end of that IF pair
CS_SIDE = {"loip": ("ifin", "ifip"), "loin": ("ifip", "ifin"), "loqp": ("ifqn", "ifqp"), "loqn": ("ifqp", "ifqn")}


def cs_side_current(high):
    """ngspice expression for the DC current that the IF nodes tied to XCS by the phases in `high` give it.

    Each node takes its R_L from VL and the 20 kohm load from the other end of its pair.
    """
    terms = [f"(v(xrx.xifload.vl) - v({node})) / {RL_NOMINAL} + (v({other}) - v({node})) / 20e3"
             for node, other in (CS_SIDE[phase] for phase in high)]
    return " + ".join(terms)


def search_trim_bias(header, netlist, folder):
    """ITEST current in uA for every TRIM_BIAS code, at 27 C and 1.2 V."""
    head = at_conditions(header, TRIM_TEMP_C, TRIM_VDD_V)
    steps = []
    for code in TRIM_CODES:
        steps.append(alter_codes("trim", code, 4, TRIM_VDD_V))
        steps.append("op")
        steps.append(f"let itest_ua = abs(i(vitest)) * 1e6\necho \"itest_{code} = $&itest_ua\"")
    values = spice.run(static_deck("trim search: TRIM_BIAS", head, netlist, "\n".join(steps), gip_high=False),
                       folder, "trim_bias")
    currents = {code: values.get(f"itest_{code}") for code in TRIM_CODES}
    code = measure.nearest_code(currents, TARGET_UA)
    return code, currents


def search_aux(header, netlist, folder, trim_code, design_ratio=None):
    """IFIN over IFIP for every AUX code in TRIM_STATE, and the code nearest the design ratio.

    Also returns, per code, the CS imbalance in mA, and V_DS of M_CG and its V_DS minus V_DSsat in mV.
    """
    head = at_conditions(header, TRIM_TEMP_C, TRIM_VDD_V)
    cg = cg_device(netlist)
    steps = [alter_codes("trim", trim_code, 4, TRIM_VDD_V)]
    for code in AUX_CODES:
        steps.append(alter_codes("aux", code, 3, TRIM_VDD_V))
        steps.append("op")
        # DC current the quads carry out of the CS-side IF nodes into XCS: the CS imbalance
        steps.append(f"let cs_imbalance = {cs_side_current(TRIM_STATE)}")
        steps.append(f"let cs_imbalance_ma = cs_imbalance * 1000\necho \"imbalance_{code} = $&cs_imbalance_ma\"")
        steps.append(f"let vds_cg_mv = (v(xrx.xcg) - v(pad)) * 1000\necho \"vds_cg_{code} = $&vds_cg_mv\"")
        steps.append(f"let sat_cg_mv = 1000 * (abs(@n.xrx.xgm.{cg}.nsg13_lv_nmos[vds])"
                     f" - abs(@n.xrx.xgm.{cg}.nsg13_lv_nmos[vdss]))"
                     f"\necho \"sat_cg_{code} = $&sat_cg_mv\"")
        steps.append(f"ac lin 1 {AUX_TONE_HZ:g} {AUX_TONE_HZ:g}")
        steps.append(f"let ratio = mag(v(ifin)) / mag(v(ifip))\necho \"ratio_{code} = $&ratio\"")
    values = spice.run(static_deck("trim search: AUX", head, netlist, "\n".join(steps), high=TRIM_STATE),
                       folder, "trim_aux")
    ratios = {code: values.get(f"ratio_{code}") for code in AUX_CODES}
    imbalance = {code: values.get(f"imbalance_{code}") for code in AUX_CODES}
    headroom = {code: (values.get(f"vds_cg_{code}"), values.get(f"sat_cg_{code}")) for code in AUX_CODES}
    target = design_ratio if design_ratio is not None else DESIGN_RATIO
    if target is None:
        raise spice.SimError("no design ratio for the AUX trim")
    return measure.nearest_code(ratios, target), ratios, imbalance, headroom


def error_percent(value, target):
    return 100.0 * abs(value - target) / target


def bias_error(currents, code):
    """Step 1 error in percent: the chosen code's ITEST current against the target."""
    return error_percent(currents[code], TARGET_UA)


def aux_error(ratios, code, design_ratio=None):
    """Step 2 error in percent: the chosen code's CS to CG ratio against the design ratio."""
    return error_percent(ratios[code], design_ratio if design_ratio is not None else DESIGN_RATIO)


def check_bias(currents, code):
    """Step 1 limit: the chosen code's ITEST current within BIAS_LIMIT_PCT of the target."""
    error = bias_error(currents, code)
    if error > BIAS_LIMIT_PCT:
        raise TrimReject(1, f"ITEST {currents[code]:.3f} uA at code {code} is {error:.2f}% from {TARGET_UA:g} uA")


def check_aux(ratios, code, design_ratio=None):
    """Step 2 limit: the chosen code's CS to CG ratio within AUX_LIMIT_PCT of the design ratio."""
    error = aux_error(ratios, code, design_ratio)
    if error > AUX_LIMIT_PCT:
        target = design_ratio if design_ratio is not None else DESIGN_RATIO
        raise TrimReject(2, f"ratio {ratios[code]:.4f} at code {code} is {error:.2f}% from {target:g}")


def production_codes(header, netlist, folder):
    trim_code, currents = search_trim_bias(header, netlist, folder)
    check_bias(currents, trim_code)
    aux_code, ratios, imbalance, headroom = search_aux(header, netlist, folder, trim_code)
    check_aux(ratios, aux_code)
    return {"trim_code": trim_code, "aux_code": aux_code, "currents": currents,
            "ratios": ratios, "imbalance": imbalance, "headroom": headroom}
