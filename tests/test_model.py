import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from model import baseband, conversion, linearity, match, noise, switching  # noqa: E402
from tools import measure, spice  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import model_blocks  # noqa: E402

# the bench script shares its name with the package, so it is loaded under another
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

K = noise.BOLTZMANN


# IF node impedance

def test_z_bb_resistors_in_parallel():
    # 1 kohm beside a 1 kohm next stage, no capacitance: 500 ohm
    assert baseband.z_bb(1e3, 0, 50e6, r_next=1e3, c_next=0) == pytest.approx(500)


def test_z_bb_pole():
    # omega R C = 1 at 1 MHz with 1 kohm alone: 1000 / (1 + j) = 500 - 500j
    c = 1 / (2 * math.pi * 1e6 * 1e3)
    assert baseband.z_bb(1e3, c, 1e6, r_next=1e18, c_next=0) == pytest.approx(500 - 500j)
    # a negative frequency is the conjugate
    assert baseband.z_bb(1e3, c, -1e6, r_next=1e18, c_next=0) == pytest.approx(500 + 500j)


# switching

def test_transparent_gain_by_hand():
    # 0.450158 x 1000 x 0.01 / (1 + 0.202642 x 1000 x 0.005) = 4.50158 / 2.01321 = 2.23602
    assert switching.transparent_gain(1000, 0.01, 0.005) == pytest.approx(2.23602, rel=1e-5)


def test_fourier_of_ideal_switch():
    # 1/R_on for a quarter period: gamma_0 = 0.25 / R_on, |gamma_1| = sin(pi/4) / pi / R_on = 0.225079 / R_on
    gamma = switching.fourier(switching.pulse_waveform(50.0))
    assert gamma(0) == pytest.approx(0.25 / 50)
    assert abs(gamma(1)) == pytest.approx(0.225079 / 50, rel=1e-3)
    assert abs(gamma(-1)) == pytest.approx(abs(gamma(1)))
    # the fourth harmonic of a 25% pulse is zero
    assert abs(gamma(4)) < 1e-6 / 50


def test_over_period_reads_the_table():
    # a table C = 2 V_G: the waveform is twice the gate
    gate = np.linspace(0, 1, 101)
    values = switching.over_period(gate, np.array([0.0, 1.0]), np.array([0.0, 2.0]))
    assert values[50] == pytest.approx(1.0)
    with pytest.raises(switching.ModelError):
        switching.over_period(np.full(5, 1.5), np.array([0.0, 1.0]), np.array([0.0, 1.0]))
    with pytest.raises(switching.ModelError):
        switching.over_period(gate, np.array([1.0, 0.0]), np.array([0.0, 1.0]))


def test_on_grid_needs_a_whole_period():
    with pytest.raises(switching.ModelError):
        switching.on_grid(np.linspace(0, 0.5e-9, 51), np.zeros(51), 1e-9)
    gate = switching.on_grid(np.linspace(0, 1e-9, 51), np.linspace(0, 1, 51), 1e-9)
    assert len(gate) == switching.SAMPLES and gate[switching.SAMPLES // 2] == pytest.approx(0.5)


# a switch of I = 0.01 V_G V_D, swept over V_G 0 to 1.2 V and V_D -80 to 80 mV
GATES = np.linspace(0, 1.2, 13)
DRAINS = np.linspace(-0.08, 0.08, 41)
TABLE = 0.01 * np.outer(GATES, DRAINS)


# a node that pushes 1 mA into the quads at V_D = 0 and 10 mS less per volt above it
NODE = np.linspace(-0.08, 0.08, 33)


def linear_node(current, conductance):
    return current - conductance * NODE


def test_dc_offset_by_hand():
    # gate at 1 V throughout: 4 x 0.01 V_D = 1 mA - 0.01 V_D, so V_D = 1e-3 / 0.05 = 20 mV
    gate = np.ones(switching.SAMPLES)
    assert switching.dc_offset(gate, GATES, DRAINS, TABLE, NODE, linear_node(1e-3, 0.01)) == pytest.approx(0.02, abs=1e-6)
    # the other way round, current drawn from the IF side
    assert switching.dc_offset(gate, GATES, DRAINS, TABLE, NODE, linear_node(-1e-3, 0.01)) == pytest.approx(-0.02, abs=1e-6)
    # half the gate drive needs twice the offset: 4 x 0.005 V_D = 1 mA - 0.01 V_D, V_D = 33.3 mV
    assert switching.dc_offset(0.5 * gate, GATES, DRAINS, TABLE, NODE, linear_node(1e-3, 0.01)) == pytest.approx(1 / 30, abs=1e-5)


def test_dc_offset_follows_a_bent_node_curve():
    # the node pushes 1 mA up to 10 mV and nothing from 30 mV: 0.04 V_D = 1 mA - 0.05 (V_D - 0.01) A/V
    # between, so V_D = 1.5e-3 / 0.09 = 16.7 mV; a straight line through V_D = 0 would give 25 mV
    push = np.interp(NODE, [-0.08, 0.01, 0.03, 0.08], [1e-3, 1e-3, 0.0, 0.0])
    gate = np.ones(switching.SAMPLES)
    assert switching.dc_offset(gate, GATES, DRAINS, TABLE, NODE, push) == pytest.approx(1.5e-3 / 0.09, abs=1e-5)


def test_dc_offset_outside_the_sweep_fails():
    with pytest.raises(switching.ModelError):
        switching.dc_offset(np.ones(switching.SAMPLES), GATES, DRAINS, TABLE, NODE, linear_node(10e-3, 0.0))
    # a node curve that is not on an increasing axis, or is one point, is refused
    with pytest.raises(switching.ModelError):
        switching.dc_offset(np.ones(switching.SAMPLES), GATES, DRAINS, TABLE, NODE[::-1], linear_node(1e-3, 0.01))
    with pytest.raises(switching.ModelError):
        switching.dc_offset(np.ones(switching.SAMPLES), GATES, DRAINS, TABLE, NODE[:1], linear_node(1e-3, 0.01)[:1])


def test_static_offset_through_one_switch():
    # GIP high alone at 1 V: 0.01 V_D = 1 mA - 0.01 V_D, so V_D = 50 mV, against 20 mV with four switches on
    gate = switching.static_gate(1.0)
    assert list(gate) == [1.0, 0.0, 0.0, 0.0]
    assert switching.dc_offset(gate, GATES, DRAINS, TABLE, NODE, linear_node(1e-3, 0.01)) == pytest.approx(0.05, abs=1e-6)


def test_on_resistance_by_hand():
    # dI/dV_D = 0.01 V_G: 100 ohm at 1 V, 200 ohm at 0.5 V
    assert switching.on_resistance(1.0, 0.02, GATES, DRAINS, TABLE) == pytest.approx(100)
    assert switching.on_resistance(0.5, -0.02, GATES, DRAINS, TABLE) == pytest.approx(200)
    # a switch that does not conduct has no on-resistance
    with pytest.raises(switching.ModelError):
        switching.on_resistance(0.0, 0.0, GATES, DRAINS, TABLE)


def test_conductance_along_the_gate():
    # dI/dV_D = 0.01 V_G whatever the offset
    gate = np.array([0.0, 0.6, 1.2])
    assert switching.conductance_along(gate, 0.02, GATES, DRAINS, TABLE) == pytest.approx([0, 0.006, 0.012])


def pulse(duty, high=1.2, start=0.0):
    """A gate waveform on the model's grid: high for `duty` of the period from `start` (a fraction)."""
    phase = (np.arange(switching.SAMPLES) / switching.SAMPLES - start) % 1.0
    return np.where(phase < duty, high, 0.0)


def test_phase_imbalance_by_hand():
    # g = 0.01 V_G, so |gamma_1| goes as the gate's high level and as sin(pi duty):
    # a 3/16 phase is 20 log10(sin 0.1875 pi / sin 0.25 pi) = -2.094 dB from a 25% one,
    # a phase at half the gate voltage -6.021 dB, and a 5/16 phase +1.407 dB
    equal = {name: pulse(0.25, start=k / 4) for k, name in enumerate(("gip", "gin", "gqp", "gqn"))}
    assert switching.phase_imbalance_db(equal, 0.02, GATES, DRAINS, TABLE) == pytest.approx(0, abs=1e-9)
    short = dict(equal, gqn=pulse(0.1875, start=0.75))
    assert switching.phase_imbalance_db(short, 0.02, GATES, DRAINS, TABLE) == pytest.approx(2.094, abs=1e-3)
    low = dict(equal, gin=pulse(0.25, high=0.6, start=0.5))
    assert switching.phase_imbalance_db(low, 0.02, GATES, DRAINS, TABLE) == pytest.approx(6.021, abs=1e-3)
    wide = dict(equal, gqp=pulse(0.3125, start=0.25))
    assert switching.phase_imbalance_db(wide, 0.02, GATES, DRAINS, TABLE) == pytest.approx(1.407, abs=1e-3)


def test_phase_imbalance_takes_the_worst_either_way():
    equal = {name: pulse(0.25) for name in ("gip", "gin", "gqp", "gqn")}
    one = dict(equal, gin=pulse(0.1875), gqn=pulse(0.25, high=0.6))
    other = dict(equal, gin=pulse(0.25, high=0.6), gqn=pulse(0.1875))
    for gates in (one, other):
        assert switching.phase_imbalance_db(gates, 0.02, GATES, DRAINS, TABLE) == pytest.approx(6.021, abs=1e-3)
    # GIP itself off from the other three counts as well
    assert switching.phase_imbalance_db(dict(equal, gip=pulse(0.1875)), 0.02, GATES, DRAINS, TABLE) \
        == pytest.approx(2.094, abs=1e-3)


def test_phase_imbalance_needs_four_live_phases():
    equal = {name: pulse(0.25) for name in ("gip", "gin", "gqp", "gqn")}
    with pytest.raises(switching.ModelError):
        switching.phase_imbalance_db({"gip": equal["gip"]}, 0.02, GATES, DRAINS, TABLE)
    with pytest.raises(switching.ModelError):
        switching.phase_imbalance_db(dict(equal, gqp=np.zeros(switching.SAMPLES)), 0.02, GATES, DRAINS, TABLE)
    without_gip = {name: equal["gin"] for name in ("gin", "gqp", "gqn", "gxx")}
    with pytest.raises(switching.ModelError):
        switching.phase_imbalance_db(without_gip, 0.02, GATES, DRAINS, TABLE)


# quads over the LO harmonics

F_LO, F_IF = 2.4e9, 50e6


def cosine_network(z, g0=0.01, g1=0.01):
    """Switch conductance g0 + g1 cos(omega t), current drive with no shunt, IF nodes grounded at the RF."""
    waveform = g0 + g1 * np.cos(2 * math.pi * np.arange(switching.SAMPLES) / switching.SAMPLES)
    gamma = switching.fourier(waveform)
    nothing = switching.fourier(np.zeros(switching.SAMPLES))
    return conversion.Network(y_gm=lambda f: np.zeros((3, 3), dtype=complex),
                              y_shunt={"pad": lambda f: 1.0, "xcg": lambda f: 0, "xcs": lambda f: 0},
                              gamma_cg=gamma, gamma_cs=gamma, c_cg=nothing, c_cs=nothing,
                              z_if=lambda f: z if abs(f - F_IF) < 1 else 1e-9, f_lo=F_LO, f_if=F_IF)


def test_solve_by_hand_with_a_cosine_switch():
    # gamma_0 = g0, gamma_1 = g1 / 2, and the four phases sum to 4 g0. With 1 A into XCG:
    # V_XCG = (1 + 4 gamma_1 V_B) / (4 g0), V_XCS = -gamma_1 V_B / g0, and at the IF node
    # V_B (1 / Z + 2 g0 - g1^2 / (2 g0)) = g1 / (8 g0), so V_B = 0.125 / 0.016 = 7.8125 V with Z = 1 kohm
    result = conversion.solve(cosine_network(1000.0), {"xcg": {"xcg": 1}, "xcs": {"xcs": 1}})
    assert result["xcg"]["v_b"] == pytest.approx(7.8125, rel=1e-6)
    assert result["xcg"]["xcg"] == pytest.approx((1 + 4 * 0.005 * 7.8125) / 0.04, rel=1e-6)
    assert result["xcg"]["xcs"] == pytest.approx(-0.005 * 7.8125 / 0.01, rel=1e-6)
    # XCS reaches each IF node two phases later, so its current gives V_B of the other sign
    assert result["xcs"]["v_b"] == pytest.approx(-7.8125, rel=1e-6)


def test_solve_if_impedance_with_the_quads_on():
    # a current into the IF pattern: V_B (1 / Z + 2 g0 - g1^2 / (2 g0)) = 1, so 62.5 ohm
    result = conversion.solve(cosine_network(1000.0), {"if": {"if": 1}})
    assert result["if"]["v_b"] == pytest.approx(62.5, rel=1e-6)


def test_sharp_switches_are_not_converged():
    # an ideal 25% switch of 10 ohm needs far more harmonics than the solver takes, so it must fail
    circuit = cosine_network(1000.0)
    circuit.gamma_cg = circuit.gamma_cs = switching.fourier(switching.pulse_waveform(10.0))
    with pytest.raises(switching.ModelError):
        conversion.solve_converged(circuit, {"xcg": {"xcg": 1}})
    assert conversion.solve_converged(cosine_network(1000.0), {"xcg": {"xcg": 1}})["xcg"]["v_b"] == pytest.approx(7.8125)


def test_conversion_gain_is_against_half_the_emf():
    # I pair swing 2 V_B = 2 V per volt of EMF, available voltage 0.5 V: G = 4
    assert conversion.conversion_gain(1.0) == pytest.approx(4.0)
    assert conversion.db(10.0) == pytest.approx(20.0)


def test_scaled_admittance():
    # 2 mS + j 3 mS at 1 GHz: a conductance and a capacitance, so j 6 mS at 2 GHz and -j 3 mS at -1 GHz
    y = conversion.scaled_admittance(np.array([[0.002 + 0.003j]]), 1e9)
    assert y(2e9)[0, 0] == pytest.approx(0.002 + 0.006j)
    assert y(-1e9)[0, 0] == pytest.approx(0.002 - 0.003j)


# match

def test_pad_over_available():
    assert match.pad_over_available(0.5) == pytest.approx(1.0)
    assert match.pad_over_available(0.25) == pytest.approx(0.5)


def test_s11_of_a_25_ohm_load():
    # 25 ohm behind a 50 ohm source: V_pad = 1/3, S11 = -1/3, -9.542 dB
    assert match.s11_db(1 / 3, 1e9, c_block=1.0) == pytest.approx(-9.542, abs=1e-3)


# noise

G_S, G_B, G_CG, G_CS = 0.02, 0.005, 0.02, 0.04


def test_static_contributors_by_hand():
    # Y_in = G_B + g_CG = 25 mS, T_in = -(20 + 40) / (20 + 25) = -4/3, all at T0 with gamma 1
    sources = noise.Sources(s_cg=4 * K * noise.T0 * G_CG, s_cs=4 * K * noise.T0 * G_CS, s_bleed=0,
                            s_cs_gate=0, s_rb=4 * K * noise.T0 * G_B, s_if=0, e_cg=0, e_cs=0)
    shares = noise.static_contributors(sources, G_CG, G_CS, G_S, G_B + G_CG, 0, 0)
    # R_B: G_B / G_S = 0.25
    assert shares["rb"] == pytest.approx(0.25)
    # CS: 0.04 / (0.02 x 16/9) = 1.125
    assert shares["cs"] == pytest.approx(1.125)
    # CG residue: 0.02 x (1/9) / (0.02 x 16/9) = 1/16
    assert shares["cg_residue"] == pytest.approx(0.0625)
    # cancellation at G_S + Y_in - g_CG = 25 mS
    assert noise.cancellation_g_cs(G_CG, G_S, G_B + G_CG) == pytest.approx(0.025)


def test_cg_residue_vanishes_at_cancellation():
    sources = noise.Sources(s_cg=1e-21, s_cs=0, s_bleed=0, s_cs_gate=0, s_rb=0, s_if=0, e_cg=0, e_cs=0)
    at_balance = noise.static_contributors(sources, G_CG, 0.025, G_S, G_B + G_CG, 0, 0)
    assert at_balance["cg_residue"] == pytest.approx(0, abs=1e-12)
    # the residue grows on either side of the balance
    below = noise.static_contributors(sources, G_CG, 0.015, G_S, G_B + G_CG, 0, 0)["cg_residue"]
    above = noise.static_contributors(sources, G_CG, 0.035, G_S, G_B + G_CG, 0, 0)["cg_residue"]
    assert below > 0 and above > 0


def test_noise_figure_db():
    assert noise.noise_figure_db({"a": 0.5, "b": 0.5}) == pytest.approx(3.0103, abs=1e-4)
    assert noise.thermal_current(1e-3, 300) == pytest.approx(4 * K * 300 * 1e-3)


def test_running_if_share_is_halved():
    # IF node impedance 100 ohm against a pad transfer of 100 V/A: S_IF x 2500 / (4 k T0 G_S x 10000)
    sources = noise.Sources(s_cg=0, s_cs=0, s_bleed=0, s_cs_gate=0, s_rb=0, s_if=4 * K * noise.T0 * 0.02,
                            e_cg=0, e_cs=0)
    transfer = {"pad": 100.0, "xcg": 0, "xcs": 0, "cg": 0, "if": 100.0}
    assert noise.running_contributors(sources, transfer, G_S, 0, 0)["if_load"] == pytest.approx(0.25)


# linearity

def test_im3_current_by_hand():
    # (3/4) x 4/3 = 1 from gm3 alone; gm2 = 1, k = 1, epsilon = 2 adds 1 x 2 / 2 = 1
    assert linearity.im3_current(0, 4 / 3, 1, 0) == pytest.approx(1.0)
    assert linearity.im3_current(1, 4 / 3, 1, 2) == pytest.approx(2.0)
    # of opposite sign the two cancel
    assert linearity.im3_current(1, -4 / 3, 1, 2) == pytest.approx(0.0)
    # the gate sees k V: k = 0.5 gives (3/4) gm3 / 8
    assert linearity.im3_current(0, 4 / 3, 0.5, 0) == pytest.approx(0.125)


def test_iip3_available_power():
    # A^2 = |fund| / |im3| = 4, A = 2 V at the pad; V_avail = 2 / 2 = 1 V; 1 / 100 W = 10 mW, 10 dBm
    volts = linearity.iip3_pad_volts(0.08, 0.02)
    assert volts == pytest.approx(2.0)
    assert linearity.available_dbm(volts, 2.0) == pytest.approx(10.0)
    assert linearity.second_order_pad(0.1, 0.05) == pytest.approx(2.0)


# the bench's own figures

def test_gain_error_is_a_magnitude_either_way():
    assert model_bench.gain_error_db(13.0, 12.5) == pytest.approx(0.5)
    assert model_bench.gain_error_db(12.5, 13.0) == pytest.approx(0.5)


def test_finite_rejects_nan():
    with pytest.raises(measure.MeasureError):
        model_bench.finite({"model_gain_db": float("nan")})


# block runs: reading their logs

def test_noise_groups_from_a_summary():
    log = (CASES / "model_gm_noise.log").read_text()
    netlist = (CASES / "model_gm_netlist.spice").read_text()
    groups = model_blocks.noise_groups(log, netlist)
    assert groups["rb"] == pytest.approx(9e-24)
    assert groups["cg"] == pytest.approx(2e-22)
    assert groups["bleed"] == pytest.approx(2.5e-23)
    assert groups["xcg_other"] == pytest.approx(4e-24)
    assert groups["cs"] == pytest.approx(2.5e-21)
    assert groups["xcs_other"] == pytest.approx(1e-24)


def test_device_group_either_way_round():
    assert model_blocks.device_group("sg13_lv_nmos", ["xcg", "vgc", "rfin", "vss"]) == "cg"
    assert model_blocks.device_group("sg13_lv_nmos", ["rfin", "vgc", "xcg", "vss"]) == "cg"
    assert model_blocks.device_group("sg13_lv_pmos", ["vdd", "gp", "xcs", "vdd"]) == "cs"
    assert model_blocks.device_group("sg13_lv_pmos", ["xcg", "pb", "bls", "vdd"]) == "bleed"
    assert model_blocks.device_group("rppd", ["vss", "rfin", "vss"]) == "rb"
    assert model_blocks.device_group("rppd", ["bn", "gn", "vss"]) == "other"


def test_noise_summary_missing_a_port_fails():
    log = (CASES / "model_gm_noise.log").read_text()
    netlist = (CASES / "model_gm_netlist.spice").read_text()
    with pytest.raises(spice.SimError):
        model_blocks.noise_groups(log.replace("noise_end_xcs = 1", ""), netlist)


def test_noise_summary_naming_an_unknown_device_fails():
    log = (CASES / "model_gm_noise.log").read_text()
    netlist = (CASES / "model_gm_netlist.spice").read_text()
    with pytest.raises(spice.SimError):
        model_blocks.noise_groups(log.replace("xgm.x4.", "xgm.x99."), netlist)


def test_silent_r_b_fails():
    log = (CASES / "model_gm_noise.log").read_text()
    netlist = (CASES / "model_gm_netlist.spice").read_text()
    silent = log.replace("onoise_n.xgm.x5.nr1 = 3.0e-12", "onoise_n.xgm.x5.nr1 = 0.0")
    with pytest.raises(spice.SimError):
        model_blocks.noise_groups(silent, netlist)


def test_garbled_noise_value_fails():
    log = (CASES / "model_gm_noise.log").read_text()
    netlist = (CASES / "model_gm_netlist.spice").read_text()
    with pytest.raises((spice.SimError, ValueError)):
        model_blocks.noise_groups(log.replace("= 5.0e-12", "= 5.0e-1x"), netlist)


def test_subckt_instances_joins_continuations():
    instances = model_blocks.subckt_instances((CASES / "model_gm_netlist.spice").read_text(), "umara_gm")
    assert instances["x7"] == ("rppd", ["vdd", "bls", "vss"])
    with pytest.raises(spice.SimError):
        model_blocks.subckt_instances("* nothing\n", "umara_gm")


def test_missing_block_figure_fails():
    with pytest.raises(spice.SimError):
        model_blocks.ifload_values({"if_cm_mv": 455.0, "g_node_ms": 1.26})
    with pytest.raises(spice.SimError):
        model_blocks.ifload_values({"if_cm_mv": 455.0, "g_node_ms": float("nan"), "c_node_pf": 5.1})


def test_ifload_values_by_hand():
    # 1.25 mS is 800 ohm, 5.1 pF
    values = model_blocks.ifload_values({"if_cm_mv": 455.0, "g_node_ms": 1.25, "c_node_pf": 5.1})
    assert values["r_l"] == pytest.approx(800.0)
    assert values["c_l"] == pytest.approx(5.1e-12)
    assert values["if_cm"] == pytest.approx(0.455)


def test_admittance_matrix_needs_every_entry():
    values = {f"y_{i}{j}_{part}": float(i + j) for i in range(3) for j in range(3) for part in ("re", "im")}
    matrix = model_blocks.admittance_matrix(values)
    assert matrix[1, 2] == pytest.approx(3 + 3j)
    del values["y_21_im"]
    with pytest.raises(spice.SimError):
        model_blocks.admittance_matrix(values)


def test_polynomial_of_a_known_cubic(tmp_path):
    # i = 0.06 v + 0.07 v^2 - 0.04 v^3 about the middle of the sweep
    sweep = np.linspace(-0.1, 0.1, 41)
    current = 1e-3 + 0.06 * sweep + 0.07 * sweep ** 2 - 0.04 * sweep ** 3
    path = tmp_path / "sweep.dat"
    path.write_text("".join(f" {v:.10e}  {i:.10e}\n" for v, i in zip(sweep, current)))
    assert model_blocks.polynomial(path, 5, 41) == pytest.approx([0.06, 0.07, -0.04], rel=1e-6)
    with pytest.raises(spice.SimError):
        model_blocks.polynomial(path, 5, 40)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 0.0 1.0\n" * 20 + " 0.1 oops\n")
    with pytest.raises(spice.SimError):
        model_blocks.polynomial(path, 5, 21)


def write_quad_run(folder, vdd, garble=False, drop=False):
    gates, drains = model_blocks.gate_axis(vdd), model_blocks.drain_axis()
    rows = [f" {g:.6e} {0.01 * g * d:.6e} {g:.6e} {0.03 * g * d:.6e}\n" for d in drains for g in gates]
    (folder / "switch_iv.dat").write_text("".join(rows))
    lines = [f"switch_c {g:.4f} 1.1E-13 3.3E-13\n" for g in model_blocks.capacitance_axis(vdd)]
    if garble:
        lines[3] = lines[3].replace("3.3E-13", "3.3E-1x")
    if drop:
        lines = lines[1:]
    (folder / "model_quad.log").write_text("".join(lines))


def test_quad_values_by_hand(tmp_path):
    vdd = 1.2
    write_quad_run(tmp_path, vdd)
    values = model_blocks.quad_values({"r_on_cg_ohm": 45.0, "r_on_cs_ohm": 15.0}, tmp_path, vdd)
    # one switch's share with three others off at the same value: 110 - 0.75 x 110 = 27.5 fF
    assert values["switch_c_cg"][0] == pytest.approx(27.5e-15)
    # the table comes back as [gate][drain]: I = 0.03 V_G V_D on the CS side
    gate, drain = values["switch_gate"][-1], values["switch_drain"][0]
    assert values["switch_i_cs"][-1, 0] == pytest.approx(0.03 * gate * drain, rel=1e-5)


def test_quad_values_garbled_or_short_fail(tmp_path):
    vdd = 1.2
    for garble, drop in ((True, False), (False, True)):
        write_quad_run(tmp_path, vdd, garble=garble, drop=drop)
        with pytest.raises(spice.SimError):
            model_blocks.quad_values({"r_on_cg_ohm": 45.0, "r_on_cs_ohm": 15.0}, tmp_path, vdd)
    write_quad_run(tmp_path, vdd)
    text = (tmp_path / "switch_iv.dat").read_text().splitlines(True)
    (tmp_path / "switch_iv.dat").write_text("".join(text[:-1]))
    with pytest.raises(spice.SimError):
        model_blocks.quad_values({"r_on_cg_ohm": 45.0, "r_on_cs_ohm": 15.0}, tmp_path, vdd)


def write_port_run(folder, common_mode, shift=0.0, drop=False):
    """XCG draws 0.2 mA, XCS pushes 0.9 mA out and 5 mS less per volt above the common mode."""
    drains = model_blocks.drain_axis()
    for side, drawn in (("cg", lambda d: 0.2e-3 + 0 * d), ("cs", lambda d: -0.9e-3 + 5e-3 * d)):
        rows = [f" {common_mode + d + shift:.6e} {drawn(d):.6e}\n" for d in drains]
        if drop:
            rows = rows[:-1]
        (folder / f"port_x{side}.dat").write_text("".join(rows))


def test_port_values_by_hand(tmp_path):
    write_port_run(tmp_path, 0.45)
    curves = model_blocks.port_values({"ports_done": 1}, tmp_path, 0.45)
    drains = model_blocks.drain_axis()
    middle = len(drains) // 2
    assert drains[middle] == pytest.approx(0.0)
    # the push into the quads is what the block draws, with the sign turned
    assert curves["push_xcg"][middle] == pytest.approx(-0.2e-3)
    assert curves["push_xcs"][middle] == pytest.approx(0.9e-3)
    assert curves["push_xcs"][-1] == pytest.approx(0.9e-3 - 5e-3 * drains[-1])


def test_port_values_off_axis_short_or_unfinished_fail(tmp_path):
    write_port_run(tmp_path, 0.45, shift=0.01)
    with pytest.raises(spice.SimError):
        model_blocks.port_values({"ports_done": 1}, tmp_path, 0.45)
    write_port_run(tmp_path, 0.45, drop=True)
    with pytest.raises(spice.SimError):
        model_blocks.port_values({"ports_done": 1}, tmp_path, 0.45)
    write_port_run(tmp_path, 0.45)
    with pytest.raises(spice.SimError):
        model_blocks.port_values({}, tmp_path, 0.45)


def test_lobuf_values_read_the_four_phases(tmp_path):
    time = np.linspace(0, 1e-9, 40)
    rows = [[x, 1.0, x, 2.0, x, 3.0, x, 4.0] for x in time]
    (tmp_path / "lo_gate.dat").write_text("\n".join(" ".join(f"{v:g}" for v in row) for row in rows) + "\n")
    values = model_blocks.lobuf_values({"lo_done": 1}, tmp_path)
    assert [values["lo_gates"][name][0] for name in model_blocks.PHASES] == [1.0, 2.0, 3.0, 4.0]
    assert values["lo_gate"][5] == 1.0
    # a run that saved GIP alone, or did not finish, fails
    (tmp_path / "lo_gate.dat").write_text("\n".join(f"{x:g} 1.0" for x in time) + "\n")
    with pytest.raises(spice.SimError):
        model_blocks.lobuf_values({"lo_done": 1}, tmp_path)
    with pytest.raises(spice.SimError):
        model_blocks.lobuf_values({}, tmp_path)


def test_model_bench_takes_one_mode_alone():
    with pytest.raises(ValueError):
        model_bench.main(["--block"])
    with pytest.raises(ValueError):
        model_bench.main(["--blocks", "--blocks"])


def test_wire_loads_from_the_top():
    loads = model_blocks.wire_loads("Cwire_xcg XCG VSS 16f\nCwire_rfin RFIN VSS 0.02p\n")
    assert loads["xcg"] == pytest.approx(16e-15)
    assert loads["rfin"] == pytest.approx(20e-15)
    assert loads["xcs"] == 0.0


# the plot tool's reading of the bench's printed figures

plot_spec = importlib.util.spec_from_file_location("model_plot", ROOT / "tools" / "model_plot.py")
model_plot = importlib.util.module_from_spec(plot_spec)
plot_spec.loader.exec_module(model_plot)


def test_printed_reads_one_figure(tmp_path):
    (tmp_path / "command.log").write_text("model_gain_db = 10.8700\ntransistor_gain_db = 10.7500\n")
    assert model_plot.printed(tmp_path, "transistor_gain_db") == pytest.approx(10.75)
    assert model_plot.printed(tmp_path, "model_gain_db") == pytest.approx(10.87)


def test_printed_refuses_a_missing_or_doubled_figure(tmp_path):
    (tmp_path / "command.log").write_text("transistor_gain_db = 10.75\ntransistor_gain_db = 9.1\n")
    with pytest.raises(SystemExit):
        model_plot.printed(tmp_path, "transistor_gain_db")
    with pytest.raises(SystemExit):
        model_plot.printed(tmp_path, "model_gain_db")
    with pytest.raises(FileNotFoundError):
        model_plot.printed(tmp_path / "nothing", "model_gain_db")
