"""The receiver from its block parameters: gain, match, noise and IIP3 at one AUX setting."""

import dataclasses

import numpy as np

from . import baseband, conversion, linearity, match, noise, switching

# unit currents at the fundamental; the CG channel current leaves XCG and enters the pad
INJECTIONS = {
    "pad": {"pad": 1},
    "xcg": {"xcg": 1},
    "xcs": {"xcs": 1},
    "cg": {"xcg": -1, "pad": 1},
    "if": {"if": 1},
}


def network(blocks, y):
    y_s = lambda f: 1 / match.source_impedance(f)  # noqa: E731
    c_rfin = match.C_PAD + blocks.c_wire["rfin"]
    shunt = {
        "pad": lambda f: y_s(f) + conversion.capacitor(c_rfin)(f),
        "xcg": conversion.capacitor(blocks.c_wire["xcg"]),
        "xcs": conversion.capacitor(blocks.c_wire["xcs"]),
    }
    return conversion.Network(
        y_gm=conversion.scaled_admittance(y, blocks.f_rf), y_shunt=shunt,
        gamma_cg=switching.fourier(blocks.g_switch_cg), gamma_cs=switching.fourier(blocks.g_switch_cs),
        c_cg=switching.fourier(blocks.c_switch_cg), c_cs=switching.fourier(blocks.c_switch_cs),
        z_if=lambda f: baseband.z_bb(blocks.r_l, blocks.c_l, f), f_lo=blocks.f_lo, f_if=blocks.f_if)


def evaluate(blocks, y=None, cs_scale=1.0, aux_off=False):
    """Every model figure for the transconductor matrix y (default: the fused code).

    cs_scale moves g_CS and its channel noise off the trimmed point; aux_off removes the CS path.
    """
    y = np.array(blocks.y if y is None else y, dtype=complex)
    y[2, 0] *= 0.0 if aux_off else cs_scale
    g_cg, g_cs = -y[1, 0], y[2, 0]
    # the CS channel noise follows g_CS at a fixed gamma
    cs_noise = blocks.noise["cs"] * abs(g_cs) / abs(blocks.y[2][0])
    f_rf = blocks.f_rf

    circuit = network(blocks, y)
    y_s = 1 / match.source_impedance(f_rf)
    # the source as a Norton current for 1 V of EMF
    injections = dict(INJECTIONS, emf={"pad": y_s})
    response = conversion.solve_converged(circuit, injections)
    gain = conversion.conversion_gain(response["emf"]["v_b"])
    v_pad = response["emf"]["pad"]

    # the four switches' mean capacitance at each RF node
    y_xcg = y[1, 1] + circuit.y_shunt["xcg"](f_rf) + conversion.capacitor(4 * np.mean(blocks.c_switch_cg))(f_rf)
    y_xcs = y[2, 2] + circuit.y_shunt["xcs"](f_rf) + conversion.capacitor(4 * np.mean(blocks.c_switch_cs))(f_rf)
    y_in_static = y[0, 0] + circuit.y_shunt["pad"](f_rf) - y_s
    kelvin = blocks.kelvin
    sources = noise.Sources(
        s_cg=blocks.noise["cg"],
        s_cs=cs_noise,
        s_bleed=blocks.noise["bleed"] + blocks.noise["xcg_other"],
        s_cs_gate=0.0 if aux_off else blocks.noise["xcs_other"],
        s_rb=blocks.noise["rb"],
        s_if=noise.thermal_current(1 / blocks.r_l + 1 / baseband.R_NEXT, kelvin),
        # the switch that GIP holds on, at the DC it carries in the noise run
        e_cg=noise.thermal_voltage(blocks.r_static_cg, kelvin),
        e_cs=noise.thermal_voltage(blocks.r_static_cs, kelvin),
    )
    static = noise.static_contributors(sources, g_cg, g_cs, y_s, y_in_static, y_xcg, y_xcs)
    transfer = {name: response[name]["v_b"] for name in ("pad", "xcg", "xcs", "cg", "if")}
    # with the LO running, the switches at the offset that the four of them carry
    running_sources = dataclasses.replace(sources, e_cg=noise.thermal_voltage(blocks.r_running_cg, kelvin),
                                          e_cs=noise.thermal_voltage(blocks.r_running_cs, kelvin))
    running = noise.running_contributors(running_sources, transfer, y_s, y_xcg, y_xcs)

    z_bb = baseband.z_bb(blocks.r_l, blocks.c_l, blocks.f_if)
    leading = switching.transparent_gain(z_bb, g_cg + g_cs, y_xcg + y_xcs) * match.pad_over_available(v_pad)
    figures = {
        "gain_db": conversion.db(gain),
        "leading_gain_db": conversion.db(abs(leading)),
        "pad_over_available": abs(match.pad_over_available(v_pad)),
        "s11_lo_db": match.s11_db(v_pad, f_rf),
        "xcg_swing": abs(response["emf"]["xcg"] / v_pad),
        "xcs_swing": abs(response["emf"]["xcs"] / v_pad),
        "nf_db": noise.noise_figure_db(static),
        "nf_running_estimate_db": noise.noise_figure_db(running),
        "static": static,
        "running": running,
        "g_cs_cancel": noise.cancellation_g_cs(g_cg, y_s, y_in_static),
    }
    # the CS polynomial belongs to the fused code
    if not aux_off and y_code_is_fused(blocks, y, cs_scale):
        figures["iip3_dbm"] = iip3_dbm(blocks, y, circuit, response, cs_scale)
    return figures


def y_code_is_fused(blocks, y, cs_scale):
    fused = np.array(blocks.y, dtype=complex)
    fused[2, 0] *= cs_scale
    return np.allclose(y, fused)


def iip3_dbm(blocks, y, circuit, response, cs_scale):
    """IIP3 with the IM3 current drawn at XCS, against the fundamental at V_B."""
    gm, gm2, gm3 = (c * cs_scale for c in blocks.cs_poly)
    k = y[2, 0] / gm
    f_2 = 2 * blocks.f_rf
    y_pad_2f = circuit.y_gm(f_2)[0, 0] + circuit.y_shunt["pad"](f_2)
    epsilon = linearity.second_order_pad(blocks.cg_poly[1], y_pad_2f)
    v_pad = response["emf"]["pad"]
    fundamental = response["emf"]["v_b"] / v_pad
    im3 = -response["xcs"]["v_b"] * linearity.im3_current(gm2, gm3, k, epsilon)
    return linearity.available_dbm(linearity.iip3_pad_volts(fundamental, im3), match.pad_over_available(v_pad))


def nf_aux_benefit_db(blocks):
    """Static noise figure with the AUX path off (g_CS = 0, same CG) minus the trimmed one."""
    return evaluate(blocks, aux_off=True)["nf_db"] - evaluate(blocks)["nf_db"]
