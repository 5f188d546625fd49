"""Block runs for the model: the IF load, the quad switches, the LO buffers and the transconductor.

umara_bias at the fused TRIM_BIAS code feeds each run that needs a bias line.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
# the package, not benches/model.py: benches/ is not on the path here
from model import switching  # noqa: E402
from trim import procedure  # noqa: E402
from tools import measure, spice  # noqa: E402

RF_HZ = 2.45e9
IF_HZ = 50e6
AUX_CODES = range(8)

# gate nodes of the CS main devices and of the AUX slices, as named in umara_gm
CS_GATES = ("gn", "gp", "g0n", "g0p", "g1n", "g1p", "g2n", "g2p")
# bias lines that a block run does not use end in sources near their diode voltages
LINE_HOLD_V = {"ibcg": 0.45, "ibcsn": 0.45, "ibcsp": 0.7, "ibcm": 0.45}
GATE_SWEEP_V = 0.1
RFIN_SWEEP_V = 0.04
SWEEP_STEP_V = 0.005


def supplies(codes, vdd_param="{vdd}"):
    """Supply, enable, ITEST and both trims at the fused codes."""
    lines = [f"Vsup vdd 0 {vdd_param}", f"Ven en 0 {vdd_param}", "Vitest itest 0 0.6"]
    for bit, value in enumerate(procedure.bits(codes["trim_code"], 4)):
        lines.append(f"Vtrim{bit} trim{bit} 0 {{vdd*{value}}}")
    for bit, value in enumerate(procedure.bits(codes["aux_code"], 3)):
        lines.append(f"Vaux{bit} aux{bit} 0 {{vdd*{value}}}")
    return "\n".join(lines)


def bias_block(used):
    """umara_bias at the fused code; the lines not in `used` end in held sources."""
    lines = ["Xbias en trim0 trim1 trim2 trim3 ibcg ibcsn ibcsp ibcm itest vdd 0 umara_bias"]
    for line, volts in LINE_HOLD_V.items():
        if line not in used:
            lines.append(f"Vhold_{line} {line} 0 {volts}")
    return "\n".join(lines)


def deck(title, header, netlist, body, control):
    return f"""{title}
{header}
{netlist}
{body}
.control
set num_threads=1
{control}
.endc
.end
"""


# IF load

def ifload_deck(header, netlist, codes):
    body = "\n".join([
        supplies(codes),
        bias_block({"ibcm"}),
        "Xif ifip ifin ifqp ifqn ibcm vcmref en vdd 0 umara_ifload",
        "* differential current into the I pair, Q pair idle",
        "Iacp 0 ifip dc 0 ac 1",
        "Iacn 0 ifin dc 0 ac 1 180",
    ])
    control = f"""op
let if_cm_mv = (v(ifip) + v(ifin) + v(ifqp) + v(ifqn)) / 4 * 1000
echo "if_cm_mv = $&if_cm_mv"
ac lin 1 {IF_HZ:g} {IF_HZ:g}
let y_node = 1 / v(ifip)
let g_node_ms = real(y_node) * 1000
let c_node_pf = imag(y_node) / (2 * pi * {IF_HZ:g}) * 1e12
echo "g_node_ms = $&g_node_ms"
echo "c_node_pf = $&c_node_pf"
"""
    return deck("model: umara_ifload node admittance at the IF", header, netlist, body, control)


def ifload_values(values):
    need(values, ("if_cm_mv", "g_node_ms", "c_node_pf"), "umara_ifload")
    if not values["g_node_ms"] > 0 or not values["c_node_pf"] > 0:
        raise spice.SimError(f"umara_ifload: node admittance {values['g_node_ms']} mS, {values['c_node_pf']} pF")
    return {"if_cm": values["if_cm_mv"] / 1000, "r_l": 1e3 / values["g_node_ms"],
            "c_l": values["c_node_pf"] * 1e-12}


# quad switches

GATE_STEP_V = 0.01
# the switch gates ring a little past both rails
GATE_MARGIN_V = 0.2
CAP_STEP_V = 0.025
# the CS halves' DC imbalance flows through the CS-side switches and sets V_D; at ss_hot
# the receiver holds XCS about 190 mV below the IF nodes
DRAIN_SPAN_V = 0.3
DRAIN_STEP_V = 0.005


def gate_axis(vdd):
    return -GATE_MARGIN_V + GATE_STEP_V * np.arange(int(round((vdd + 2 * GATE_MARGIN_V) / GATE_STEP_V)) + 1)


def drain_axis():
    return -DRAIN_SPAN_V + DRAIN_STEP_V * np.arange(int(round(2 * DRAIN_SPAN_V / DRAIN_STEP_V)) + 1)


def capacitance_axis(vdd):
    return -GATE_MARGIN_V + CAP_STEP_V * np.arange(int(math.floor((vdd + 2 * GATE_MARGIN_V) / CAP_STEP_V + 1e-6)) + 1)


def quad_deck(header, netlist, common_mode, vdd):
    """One CG-side and one CS-side switch (GIP) against its gate and drain voltages, IF side at the
    common mode, and the capacitance that XCG and XCS see with the other three switches off."""
    gates, drains = gate_axis(vdd), drain_axis()
    body = "\n".join([
        "Vsup vdd 0 {vdd}",
        "Xquad xcg xcs gip gin gqp gqn ifip ifin ifqp ifqn 0 umara_quad",
        "Vgip gip 0 {vdd}",
        "Vgin gin 0 0",
        "Vgqp gqp 0 0",
        "Vgqn gqn 0 0",
        f"Vcm cm 0 {common_mode:.6f}",
        "* V_D = V(XCG) - V(IFIP) = V(XCS) - V(IFIN)",
        "Vdrain drain cm 0",
        "Vcg xcg drain dc 0 ac 0",
        "Vcs xcs drain dc 0 ac 0",
        "Vifip ifip cm 0",
        "Vifin ifin cm 0",
        "Vifqp ifqp cm 0",
        "Vifqn ifqn cm 0",
    ])
    steps = [
        "alter vdrain dc = 2e-3",
        "op",
        "let r_on_cg_ohm = -2e-3 / vcg#branch",
        "let r_on_cs_ohm = -2e-3 / vcs#branch",
        'echo "r_on_cg_ohm = $&r_on_cg_ohm"',
        'echo "r_on_cs_ohm = $&r_on_cs_ohm"',
        f"dc vgip {gates[0]:.4f} {gates[-1] + GATE_STEP_V / 4:.4f} {GATE_STEP_V:g} "
        f"vdrain {drains[0]:.4f} {drains[-1] + DRAIN_STEP_V / 4:.4f} {DRAIN_STEP_V:g}",
        "let i_cg = -i(vcg)",
        "let i_cs = -i(vcs)",
        "wrdata switch_iv.dat i_cg i_cs",
        "alter vdrain dc = 0",
    ]
    omega = 2 * math.pi * RF_HZ
    for gate in capacitance_axis(vdd):
        steps.append(f"alter vgip dc = {gate:.4f}")
        for side in ("cg", "cs"):
            steps.append(f"alter v{side} ac = 1")
            steps.append(f"ac lin 1 {RF_HZ:g} {RF_HZ:g}")
            steps.append(f"let y_{side} = -i(v{side})")
            steps.append(f"let c_{side} = imag(y_{side}) / {omega:.9e}")
            steps.append(f'set c_{side} = "$&c_{side}"')
            steps.append(f"alter v{side} ac = 0")
        steps.append(f'echo "switch_c {gate:.4f} $c_cg $c_cs"')
    return deck("model: umara_quad switch current and capacitance against the gate",
                header, netlist, body, "\n".join(steps))


SWITCH_C = re.compile(r"^switch_c\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def quad_values(values, folder, vdd):
    names = ("r_on_cg_ohm", "r_on_cs_ohm")
    need(values, names, "umara_quad")
    for name in names:
        if not values[name] > 0:
            raise spice.SimError(f"umara_quad: {name} = {values[name]}")
    gates, drains = gate_axis(vdd), drain_axis()
    sweep, i_cg, i_cs = columns(Path(folder) / "switch_iv.dat", 2, len(gates) * len(drains))
    # the gate is the inner sweep, so every block of rows repeats the gate axis
    if not np.allclose(sweep, np.tile(gates, len(drains)), atol=1e-6):
        raise spice.SimError("umara_quad: the switch sweep is not on the expected gate axis")
    shape = (len(drains), len(gates))

    log = (Path(folder) / "model_quad.log").read_text(errors="replace")
    try:
        rows = np.array([[float(x) for x in match] for match in SWITCH_C.findall(log)])
    except ValueError as error:
        raise spice.SimError(f"umara_quad: garbled capacitance line: {error}") from error
    expected = len(capacitance_axis(vdd))
    if rows.shape != (expected, 3) or not np.all(np.isfinite(rows)) or np.any(rows[:, 1:] <= 0):
        raise spice.SimError(f"umara_quad: {len(rows)} capacitance points, expected {expected}")
    # one switch's share: the other three of its side sit at their off value
    c_cg = rows[:, 1] - 0.75 * np.interp(0.0, rows[:, 0], rows[:, 1])
    c_cs = rows[:, 2] - 0.75 * np.interp(0.0, rows[:, 0], rows[:, 2])
    return {"r_on_cg": values["r_on_cg_ohm"], "r_on_cs": values["r_on_cs_ohm"],
            "switch_gate": gates, "switch_drain": drains,
            "switch_i_cg": i_cg.reshape(shape).T, "switch_i_cs": i_cs.reshape(shape).T,
            "switch_c_gate": rows[:, 0], "switch_c_cg": c_cg, "switch_c_cs": c_cs}


# LO buffers into the quads

LO_HZ = 2.4e9
LO_PERIODS = 4
# the model solves the quads with GIP's waveform for every phase; the other three check that
PHASES = ("gip", "gin", "gqp", "gqn")


def lobuf_deck(header, netlist, common_mode, gate_wire):
    """umara_lobuf driving the quads from the benches' 25% pulses; the last LO period of each phase is kept."""
    period = 1 / LO_HZ
    wires = "\n".join(f"Cwire_{gate} {gate} 0 {gate_wire[gate]:g}" for gate in PHASES)
    body = f"""Vsup vdd 0 {{vdd}}
Ven en 0 {{vdd}}
.param tlo={period:.6e} tedge=20p
Vloip loip_s 0 pulse(0 {{vdd}} 0 {{tedge}} {{tedge}} {{tlo/4-tedge}} {{tlo}})
Vloqp loqp_s 0 pulse(0 {{vdd}} {{tlo/4}} {{tedge}} {{tedge}} {{tlo/4-tedge}} {{tlo}})
Vloin loin_s 0 pulse(0 {{vdd}} {{tlo/2}} {{tedge}} {{tedge}} {{tlo/4-tedge}} {{tlo}})
Vloqn loqn_s 0 pulse(0 {{vdd}} {{3*tlo/4}} {{tedge}} {{tedge}} {{tlo/4-tedge}} {{tlo}})
Rloip loip_s loip 100
Rloin loin_s loin 100
Rloqp loqp_s loqp 100
Rloqn loqn_s loqn 100
Xlo loip loin loqp loqn gip gin gqp gqn en vdd 0 umara_lobuf
Vcm cm 0 {common_mode:.6f}
Xquad cm cm gip gin gqp gqn cm cm cm cm 0 umara_quad
{wires}
.option method=gear"""
    start = (LO_PERIODS - 1) * period
    stop = LO_PERIODS * period + 20e-12
    control = f"""tran 0.5p {stop:.6e} {start:.6e} 0.5p
wrdata lo_gate.dat {' '.join(f"v({gate})" for gate in PHASES)}
echo "lo_done = 1"
"""
    return deck("model: umara_lobuf gate waveforms into the quads", header, netlist, body, control)


def lobuf_values(values, folder):
    need(values, ["lo_done"], "umara_lobuf")
    time, *gates = columns(Path(folder) / "lo_gate.dat", len(PHASES), None)
    return {"lo_time": time, "lo_gate": gates[0], "lo_gates": dict(zip(PHASES, gates)), "lo_period": 1 / LO_HZ}


def wire_loads(top_text):
    """The estimated wire capacitors of umara_rx, by net."""
    loads = {}
    for match in re.finditer(r"(?mi)^Cwire_\w+\s+(\w+)\s+vss\s+(\S+)\s*$", top_text):
        loads[match.group(1).lower()] = spice_number(match.group(2))
    for net in ("rfin", "xcg", "xcs", "gip", "gin", "gqp", "gqn"):
        loads.setdefault(net, 0.0)
    return loads


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise spice.SimError(f"not a number: {text}")
    unit = match.group(2).lower()
    scale = 1e6 if unit.startswith("meg") else SUFFIXES.get(unit[:1], 1.0) if unit else 1.0
    return float(match.group(1)) * scale


def columns(path, count, expected):
    try:
        data = measure.read_columns(path, count)
    except measure.MeasureError as error:
        raise spice.SimError(str(error)) from error
    if expected is not None and len(data[0]) != expected:
        raise spice.SimError(f"{path}: {len(data[0])} points, expected {expected}")
    return [np.asarray(column) for column in data]


# transconductor: operating point, port admittances and noise

PORTS = ("rfin", "xcg", "xcs")


def gm_body(codes, v_xcg, v_xcs):
    # RFIN finds its own DC through R_B; the 1 F capacitor holds it at AC only
    return "\n".join([
        supplies(codes),
        bias_block({"ibcg", "ibcsn", "ibcsp"}),
        "Xgm rfin xcg xcs ibcg ibcsn ibcsp xcs aux0 aux1 aux2 en vdd 0 umara_gm",
        "Vrfin rfin_ac 0 dc 0 ac 0",
        "Crfin rfin_ac rfin 1",
        f"Vxcg xcg 0 dc {v_xcg:.6f} ac 0",
        f"Vxcs xcs 0 dc {v_xcs:.6f} ac 0",
        "* port currents as voltages, for .noise",
        "Hrfin out_rfin 0 vrfin 1",
        "Hxcg out_xcg 0 vxcg 1",
        "Hxcs out_xcs 0 vxcs 1",
    ])


def admittance_steps(tag):
    """Three AC runs, each driving one port with the other two held: Y[i][j] into port i per volt at j."""
    steps = []
    for column, driven in enumerate(PORTS):
        steps.append(f"alter v{driven} ac = 1")
        steps.append(f"ac lin 1 {RF_HZ:g} {RF_HZ:g}")
        for row, port in enumerate(PORTS):
            steps.append(f"let y = -i(v{port})")
            steps.append(f"let re_{row}{column} = real(y)")
            steps.append(f"let im_{row}{column} = imag(y)")
            steps.append(f'echo "y{tag}_{row}{column}_re = $&re_{row}{column}"')
            steps.append(f'echo "y{tag}_{row}{column}_im = $&im_{row}{column}"')
        steps.append(f"alter v{driven} ac = 0")
    return steps


def port_deck(header, netlist, codes, common_mode):
    """The DC current umara_gm draws from XCG and from XCS against each node, the other at the IF common mode."""
    drains = drain_axis()
    low, high = common_mode + drains[0], common_mode + drains[-1] + DRAIN_STEP_V / 4
    steps = [
        f"dc vxcg {low:.6f} {high:.6f} {DRAIN_STEP_V:g}",
        "let i_xcg = -i(vxcg)",
        "wrdata port_xcg.dat i_xcg",
        f"dc vxcs {low:.6f} {high:.6f} {DRAIN_STEP_V:g}",
        "let i_xcs = -i(vxcs)",
        "wrdata port_xcs.dat i_xcs",
        'echo "ports_done = 1"',
    ]
    return deck("model: umara_gm DC current against XCG and XCS", header, netlist,
                gm_body(codes, common_mode, common_mode), "\n".join(steps))


def port_values(values, folder, common_mode):
    """Each node's DC curve as the current it pushes into the quads against V_D = V_X - V_IF."""
    need(values, ["ports_done"], "umara_gm DC curves")
    drains = drain_axis()
    curves = {}
    for side in ("cg", "cs"):
        sweep, drawn = columns(Path(folder) / f"port_x{side}.dat", 1, len(drains))
        if not np.allclose(sweep, common_mode + drains, atol=1e-6):
            raise spice.SimError(f"umara_gm: the X{side.upper()} sweep is not on the expected axis")
        curves[f"push_x{side}"] = -drawn
    return curves


def gm_deck(header, netlist, codes, v_xcg, v_xcs):
    vdd = procedure.header_value(header, r"^\.param\s+vdd\s*=\s*(\S+)\s*$")
    steps = [
        "op",
        "let v_rfin_mv = v(rfin) * 1000",
        "let i_xcg_dc_ma = -i(vxcg) * 1000",
        "let i_xcs_dc_ma = -i(vxcs) * 1000",
        'echo "v_rfin_mv = $&v_rfin_mv"',
        'echo "i_xcg_dc_ma = $&i_xcg_dc_ma"',
        'echo "i_xcs_dc_ma = $&i_xcs_dc_ma"',
    ]
    for gate in CS_GATES:
        steps.append(f"let gate = v(xgm.{gate}) * 1000")
        steps.append(f'echo "v_{gate}_mv = $&gate"')
    steps += admittance_steps("")

    # noise current into each held port, RFIN held too
    steps.append("alter vrfin ac = 1")
    for port in PORTS:
        steps.append(f"noise v(out_{port}) vrfin lin 1 {RF_HZ:g} {RF_HZ:g} 1")
        steps.append("print all")
        steps.append(f'echo "noise_end_{port} = 1"')
        steps.append("destroy all")
    steps.append("alter vrfin ac = 0")

    # port admittances at every AUX code, for the trim sweep
    for code in AUX_CODES:
        steps.append(procedure.alter_codes("aux", code, 3, vdd))
        steps += admittance_steps(f"_code{code}")
    return deck("model: umara_gm operating point, port admittances and noise", header, netlist,
                gm_body(codes, v_xcg, v_xcs), "\n".join(steps))


def sweep_deck(header, netlist, codes, v_xcg, v_xcs, v_rfin, gates):
    """DC sweeps of the CS devices at their bias (gates forced about their own voltages) and of the CG (RFIN)."""
    lines = [supplies(codes), bias_block({"ibcg", "ibcsn", "ibcsp"}),
             "Xgm rfin xcg xcs ibcg ibcsn ibcsp xcs aux0 aux1 aux2 en vdd 0 umara_gm",
             f"Vrfin rfin 0 {v_rfin:.6f}",
             f"Vxcg xcg 0 {v_xcg:.6f}",
             f"Vxcs xcs 0 {v_xcs:.6f}",
             "Vdelta delta 0 0"]
    # the CS gates follow RFIN through their coupling capacitors, so they move together
    for gate in CS_GATES:
        lines.append(f"Bforce_{gate} xgm.{gate} 0 V = v(delta) + {gates[gate]:.6f}")
    steps = [
        f"dc vdelta {-GATE_SWEEP_V:g} {GATE_SWEEP_V + SWEEP_STEP_V / 2:g} {SWEEP_STEP_V:g}",
        "let i_cs = -i(vxcs)",
        "wrdata sweep_cs.dat i_cs",
        f"dc vrfin {v_rfin - RFIN_SWEEP_V:.6f} {v_rfin + RFIN_SWEEP_V + SWEEP_STEP_V / 4:.6f} {SWEEP_STEP_V / 2:g}",
        "let i_cg = -i(vxcg)",
        "wrdata sweep_cg.dat i_cg",
        'echo "sweeps_done = 1"',
    ]
    return deck("model: umara_gm DC sweeps of the CS and CG devices", header, netlist, "\n".join(lines),
                "\n".join(steps))


def need(values, names, block):
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimError(f"{block}: no {', '.join(missing)} in the log")
    for name in names:
        if not math.isfinite(values[name]):
            raise spice.SimError(f"{block}: {name} = {values[name]}")


# reading the transconductor runs

def admittance_matrix(values, tag=""):
    """The 3 x 3 port admittance matrix (siemens) printed by admittance_steps."""
    matrix = np.zeros((3, 3), dtype=complex)
    for row in range(3):
        for column in range(3):
            names = (f"y{tag}_{row}{column}_re", f"y{tag}_{row}{column}_im")
            need(values, names, "umara_gm")
            matrix[row, column] = complex(values[names[0]], values[names[1]])
    return matrix


NOISE_LINE = re.compile(r"^onoise_(?:n\.)?xgm\.([^.\s=]+)\.(\S[^=]*?)\s*=\s*(\S+)\s*$")
NOISE_END = re.compile(r"^noise_end_(\w+)\s*=")


def noise_by_instance(log_text):
    """Per-port noise density (A^2/Hz) of each umara_gm instance, from the noise summaries.

    Each instance's total is its shortest entry; the others are its parts.
    """
    ports = {}
    current = {}
    for line in log_text.splitlines():
        end = NOISE_END.match(line)
        if end:
            ports[end.group(1)] = current
            current = {}
            continue
        match = NOISE_LINE.match(line)
        if not match:
            continue
        instance, part, value = match.group(1).lower(), match.group(2), float(match.group(3))
        if not math.isfinite(value) or value < 0:
            raise spice.SimError(f"umara_gm noise: {instance}.{part} = {value}")
        if instance not in current or len(part) < len(current[instance][0]):
            current[instance] = (part, value)
    missing = [port for port in PORTS if not ports.get(port)]
    if missing:
        raise spice.SimError(f"umara_gm: no noise summary for {', '.join(missing)}")
    return {port: {name: value ** 2 for name, (_, value) in table.items()} for port, table in ports.items()}


MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


def subckt_instances(netlist, name):
    """Instance name and its nets for every device of one subcircuit of the netlist."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", text)
    if not match:
        raise spice.SimError(f"netlist has no subcircuit {name}")
    instances = {}
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "xX":
            continue
        lowered = [field.lower() for field in fields]
        models = [k for k, field in enumerate(lowered) if field in MODELS]
        if not models:
            continue
        instances[lowered[0]] = (lowered[models[0]], lowered[1:models[0]])
    if not instances:
        raise spice.SimError(f"subcircuit {name} has no devices")
    return instances


def device_group(model, nets):
    """The noise group of one umara_gm device, from what it connects."""
    if model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nets) == 4:
        channel = {nets[0], nets[2]}
        if channel == {"xcg", "rfin"}:
            return "cg"
        if "xcs" in channel:
            return "cs"
        if "xcg" in channel:
            return "bleed"
    if model == "rppd" and set(nets[:2]) == {"rfin", "vss"}:
        return "rb"
    return "other"


def noise_groups(log_text, netlist):
    """Noise current densities (A^2/Hz) by group: CG and CS channels, bleed, R_B, and the rest at each port."""
    densities = noise_by_instance(log_text)
    instances = subckt_instances(netlist, "umara_gm")
    groups = {"cg": 0.0, "cs": 0.0, "bleed": 0.0, "rb": 0.0, "xcg_other": 0.0, "xcs_other": 0.0}
    unknown = set()
    for port, table in densities.items():
        for instance, density in table.items():
            if instance not in instances:
                unknown.add(instance)
                continue
            group = device_group(*instances[instance])
            if port == "xcg" and group in ("cg", "bleed"):
                groups[group] += density
            elif port == "xcg" and group != "cs":
                groups["xcg_other"] += density
            elif port == "xcs" and group == "cs":
                groups["cs"] += density
            elif port == "xcs" and group not in ("cg", "bleed"):
                groups["xcs_other"] += density
            elif port == "rfin" and group == "rb":
                groups["rb"] += density
    if unknown:
        raise spice.SimError(f"umara_gm noise names no netlist device: {', '.join(sorted(unknown)[:3])}")
    for group in ("cg", "cs", "bleed", "rb"):
        if not groups[group] > 0:
            raise spice.SimError(f"umara_gm: no noise from the {group} devices")
    return groups


def polynomial(path, order, count):
    """Taylor coefficients a1, a2, a3 of a DC sweep written by wrdata, about its middle point."""
    sweep, current = columns(path, 1, count)
    middle = sweep[len(sweep) // 2]
    coefficients = np.polynomial.polynomial.polyfit(sweep - middle, current, order)
    return [float(c) for c in coefficients[1:4]]


def gate_sweep_count():
    return int(round(2 * GATE_SWEEP_V / SWEEP_STEP_V)) + 1


def rfin_sweep_count():
    return int(round(2 * RFIN_SWEEP_V / (SWEEP_STEP_V / 2))) + 1


def run_blocks(header, netlist, top_text, folder, codes):
    """Every block run at the corner, and the parameters they give."""
    folder = Path(folder)
    vdd = procedure.header_value(header, r"^\.param\s+vdd\s*=\s*(\S+)\s*$")
    parameters = {"c_wire": wire_loads(top_text)}
    parameters.update(ifload_values(spice.run(ifload_deck(header, netlist, codes), folder, "model_ifload")))
    common_mode = parameters["if_cm"]
    values = spice.run(quad_deck(header, netlist, common_mode, vdd), folder, "model_quad")
    parameters.update(quad_values(values, folder, vdd))
    values = spice.run(lobuf_deck(header, netlist, common_mode, parameters["c_wire"]), folder, "model_lobuf")
    parameters.update(lobuf_values(values, folder))

    # the DC that umara_gm leaves at XCG and XCS flows through the switches, which the LO barely
    # turns on at 1.08 V and 105 C: its operating point comes from the node curves and the switch sweep
    values = spice.run(port_deck(header, netlist, codes, common_mode), folder, "model_ports")
    parameters.update(port_values(values, folder, common_mode))
    parameters["lo_phase_grids"] = {phase: switching.on_grid(parameters["lo_time"], gate, parameters["lo_period"])
                                    for phase, gate in parameters["lo_gates"].items()}
    parameters["lo_grid"] = parameters["lo_phase_grids"]["gip"]
    # with the LO running all four switches share the DC; the noise run holds GIP high, so one carries it
    points = (("offset", "r_running", parameters["lo_grid"]), ("offset_static", "r_static", switching.static_gate(vdd)))
    for side in ("cg", "cs"):
        sweep = (parameters["switch_gate"], parameters["switch_drain"], parameters[f"switch_i_{side}"])
        for offset_name, resistance_name, gate in points:
            offset = switching.dc_offset(gate, *sweep, parameters["switch_drain"], parameters[f"push_x{side}"])
            parameters[f"{offset_name}_{side}"] = offset
            parameters[f"{resistance_name}_{side}"] = switching.on_resistance(vdd, offset, *sweep)
    v_xcg = common_mode + parameters["offset_cg"]
    v_xcs = common_mode + parameters["offset_cs"]

    values = spice.run(gm_deck(header, netlist, codes, v_xcg, v_xcs), folder, "model_gm")
    names = ["v_rfin_mv", "i_xcg_dc_ma", "i_xcs_dc_ma"] + [f"v_{gate}_mv" for gate in CS_GATES]
    need(values, names, "umara_gm")
    parameters["v_rfin"] = values["v_rfin_mv"] / 1000
    parameters["i_xcg_dc"] = values["i_xcg_dc_ma"] / 1000
    parameters["i_xcs_dc"] = values["i_xcs_dc_ma"] / 1000
    parameters["y"] = admittance_matrix(values)
    parameters["y_code"] = [admittance_matrix(values, f"_code{code}") for code in AUX_CODES]
    parameters["noise"] = noise_groups((folder / "model_gm.log").read_text(errors="replace"), netlist)

    gates = {gate: values[f"v_{gate}_mv"] / 1000 for gate in CS_GATES}
    values = spice.run(sweep_deck(header, netlist, codes, v_xcg, v_xcs, parameters["v_rfin"], gates),
                       folder, "model_sweep")
    need(values, ["sweeps_done"], "umara_gm sweeps")
    parameters["cs_poly"] = polynomial(folder / "sweep_cs.dat", 5, gate_sweep_count())
    parameters["cg_poly"] = polynomial(folder / "sweep_cg.dat", 4, rfin_sweep_count())
    return parameters
