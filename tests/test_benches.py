import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import conv_post  # noqa: E402
import nf  # noqa: E402
import s11_post  # noqa: E402
import trim_steps  # noqa: E402
from trim import procedure  # noqa: E402
from tools import gmid, measure, spice  # noqa: E402

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1 reltol=1e-4
.temp 105
.param vdd=1.08
"""


# corner header handling

def test_at_conditions_replaces_temp_and_supply():
    text = procedure.at_conditions(HEADER, 27, 1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 105" not in text and "vdd=1.08" not in text


def test_at_conditions_needs_lines():
    with pytest.raises(spice.SimError):
        procedure.at_conditions("* empty\n", 27, 1.2)


def test_header_value():
    assert procedure.header_value(HEADER, r"^\.temp\s+(\S+)\s*$") == 105.0
    with pytest.raises(spice.SimError):
        procedure.header_value("* none\n", r"^\.temp\s+(\S+)\s*$")


def test_alter_codes_lsb_first():
    lines = procedure.alter_codes("trim", 8, 4, 1.2).splitlines()
    assert lines == ["alter vtrim0 dc = 0", "alter vtrim1 dc = 0", "alter vtrim2 dc = 0", "alter vtrim3 dc = 1.2"]
    assert procedure.alter_codes("aux", 1, 3, 1.0).splitlines()[0] == "alter vaux0 dc = 1"


def test_bias_step_limit_both_sides():
    # 3% of 25 uA is 0.75 uA: 25.7 and 24.3 pass, 25.8 and 24.2 are 3.2% off
    procedure.check_bias({3: 25.7, 4: 24.3}, 3)
    procedure.check_bias({3: 25.7, 4: 24.3}, 4)
    for current in (25.8, 24.2):
        with pytest.raises(procedure.TrimReject) as reject:
            procedure.check_bias({5: current, 6: 25.0}, 5)
        assert reject.value.step == 1


def test_aux_step_limit_both_sides():
    # 4% of 3.0 is 0.12: 3.11 and 2.89 pass, 3.13 and 2.87 are 4.3% off
    ratios = {0: 3.11, 1: 2.89, 2: 3.13, 3: 2.87}
    procedure.check_aux(ratios, 0, design_ratio=3.0)
    procedure.check_aux(ratios, 1, design_ratio=3.0)
    for code in (2, 3):
        with pytest.raises(procedure.TrimReject) as reject:
            procedure.check_aux(ratios, code, design_ratio=3.0)
        assert reject.value.step == 2


def test_trim_step_errors_at_the_chosen_codes():
    # ITEST 26 uA is 4% off 25 uA; a ratio of 2.7 against 3.0 is 10% off, 3.3 is 10% off the other way
    currents = {7: 26.0, 8: 24.5}
    ratios = {3: 2.7, 4: 3.3}
    errors = trim_steps.step_errors(currents, 7, ratios, 3, design_ratio=3.0)
    assert errors == {"bias_error_pct": pytest.approx(4.0), "aux_error_pct": pytest.approx(10.0)}
    errors = trim_steps.step_errors(currents, 8, ratios, 4, design_ratio=3.0)
    assert errors == {"bias_error_pct": pytest.approx(2.0), "aux_error_pct": pytest.approx(10.0)}
    # a code the search did not measure is an error, not a zero
    with pytest.raises(KeyError):
        trim_steps.step_errors(currents, 9, ratios, 3, design_ratio=3.0)


def test_trim_rows_hold_the_procedure_limits():
    import tomllib
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "umara.toml").read_text())["spec"]}
    assert rows["trim_bias_step"]["max"] == procedure.BIAS_LIMIT_PCT
    assert rows["trim_aux_step"]["max"] == procedure.AUX_LIMIT_PCT


def test_cs_side_current_follows_the_phases_held_high():
    # VL 0.5 V; IFIN 0.42 V takes 0.1 mA from its R_L and 1 uA from IFIP at 0.44 V, IFQN 0.46 V
    # takes 0.05 mA and -1 uA from IFQP at 0.44 V
    volts = {"xrx.xifload.vl": 0.5, "ifip": 0.44, "ifin": 0.42, "ifqp": 0.44, "ifqn": 0.46}

    def evaluate(expression):
        return eval(re.sub(r"v\(([\w.]+)\)", lambda m: repr(volts[m.group(1)]), expression))

    assert evaluate(procedure.cs_side_current(("loip",))) == pytest.approx(0.101e-3)
    assert evaluate(procedure.cs_side_current(("loip", "loqp"))) == pytest.approx(0.150e-3)
    # GIN ties XCS to IFIP instead: 0.075 mA from R_L and -1 uA towards IFIN
    assert evaluate(procedure.cs_side_current(("loin",))) == pytest.approx(0.074e-3)
    with pytest.raises(KeyError):
        procedure.cs_side_current(("lo",))


def test_cg_device_schematic_and_extracted():
    schematic = """.subckt umara_quad XCG XCS
XM1 XCG VGC RFIN VSS sg13_lv_nmos w=1u l=0.13u
.ends umara_quad
.subckt umara_gm RFIN XCG XCS
XMR VGR VGR RS VSS sg13_lv_nmos w=5.1u l=0.13u
XMCG XCG VGC RFIN VSS sg13_lv_nmos w=183.6u l=0.13u ng=36
.ends umara_gm
"""
    assert procedure.cg_device(schematic) == "xmcg"
    extracted = ".subckt umara_gm RFIN XCG XCS\nX13 XCG pb bls VDD sg13_lv_pmos w=2.8e-06\n" \
                "X11 XCG vgc RFIN VSS sg13_lv_nmos w=5.1e-06 m=36\n.ends\n"
    assert procedure.cg_device(extracted) == "x11"


def test_cg_device_either_way_round():
    assert procedure.cg_device(".subckt umara_gm A\nX10 RFIN vgc XCG VSS sg13_lv_nmos\n.ends\n") == "x10"


def test_cg_device_missing_fails():
    # a PMOS, a device with its gate elsewhere, and the device outside umara_gm are none of them M_CG
    for text in (".subckt umara_gm A\nXMCG XCG RFIN VGC VSS sg13_lv_nmos\n.ends\n",
                 ".subckt umara_gm A\nXMCG XCG VGC RFIN VSS sg13_lv_pmos\n.ends\n",
                 "XMCG XCG VGC RFIN VSS sg13_lv_nmos\n", ""):
        with pytest.raises(spice.SimError):
            procedure.cg_device(text)


# gm/ID table

def test_gmid_rows_known_point():
    kelvin = 300.0
    gm = 1e-3
    sid = 4 * gmid.BOLTZMANN * kelvin * gm * 0.8
    cgg = gm / (2 * math.pi * 50e9)
    row = gmid.table_rows([[0.5, 100e-6, gm, cgg, 0.4, 5e-5, sid]], 0.13, kelvin - 273.15)[0]
    assert row["gm_id"] == pytest.approx(10.0)
    assert row["id_per_w_ua_um"] == pytest.approx(100.0 / gmid.WIDTH_UM)
    assert row["ft_ghz"] == pytest.approx(50.0)
    assert row["gamma"] == pytest.approx(0.8)
    assert row["gds_id"] == pytest.approx(0.5)


def test_gmid_rejects_garbled_sweep():
    with pytest.raises(spice.SimError):
        gmid.parse_points("point 0.5 1e-4 1e-3\n")
    with pytest.raises(spice.SimError):
        gmid.table_rows([[0.5, 0.0, 1e-3, 1e-15, 0.4, 1e-5, 1e-23]], 0.13, 27)


# noise summary

def test_quad_share_from_summary():
    log = "\n".join([
        "onoise_spectrum = 2.0e-8",
        "onoise_n.xrx.xquad.xm1.nsg13_lv_nmos = 6.0e-9",
        "onoise_n.xrx.xquad.xm1.nsg13_lv_nmos_idid = 5.0e-9",
        "onoise_n.xrx.xquad.xm2.nsg13_lv_nmos = 8.0e-9",
        "onoise_n.xrx.xgm.xmcg.nsg13_lv_nmos = 1.0e-8",
    ])
    assert nf.quad_share(log) == pytest.approx((36 + 64) / 400)


def test_quad_share_missing_summary():
    with pytest.raises(spice.SimError):
        nf.quad_share("onoise_spectrum = 2.0e-8\n")


# post scripts on a known waveform

CONV_DECK = ROOT / "benches" / "conv.sp"


def conv_output(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def write_conv(folder, gain_db, q_offset_deg, reflection, lo_hz=2.4e9):
    """The deck and its data, with every signal off its final value until just before the window."""
    start, stop = conv_post.deck_window(CONV_DECK)
    time = np.linspace(0, stop, int(round(stop / 2.5e-12)) + 1)
    settling = time < 0.9 * start
    amplitude = conv_post.RF_PEAK_V * 10 ** (gain_db / 20) * np.where(settling, 3.0, 1.0)
    if_i = amplitude * np.cos(2 * math.pi * 10e6 * time + 0.3)
    if_q = 0.9 * amplitude * np.cos(2 * math.pi * 10e6 * time + 0.3 + math.radians(q_offset_deg))
    incident = np.cos(2 * math.pi * (lo_hz + 10e6) * time)
    reflected = np.where(settling, 0.9, reflection) * incident
    voltage = incident + reflected
    current = (incident - reflected) / 50

    # 0.25 mV and 1 mV between the window halves, and a 50 mV step before it
    ramp = (time - start) / (stop - start)
    gate_n = 0.6 + 0.5e-3 * ramp + np.where(settling, 0.05, 0.0)
    gate_p = 0.7 - 2e-3 * ramp - np.where(settling, 0.05, 0.0)

    columns = [if_i, if_q, voltage, current, gate_n, gate_p]
    rows = np.column_stack([c for column in columns for c in (time, column)])
    np.savetxt(folder / "conv.dat", rows)
    deck = re.sub(r"(?m)^\.param f_lo=\S+$", f".param f_lo={lo_hz:g}", CONV_DECK.read_text())
    (folder / "conv.sp").write_text(deck)


def test_conv_post_known_answer(tmp_path, capsys):
    write_conv(tmp_path, 23.0, 90.0, 0.25)
    conv_post.main(tmp_path)
    values = conv_output(capsys)
    assert values["gain_i_db"] == pytest.approx(23.0, abs=0.02)
    assert values["gain_db"] == pytest.approx(23.0 + 20 * math.log10(0.9), abs=0.02)
    assert values["quadrature_error_deg"] == pytest.approx(0.0, abs=0.1)
    assert values["s11_lo_db"] == pytest.approx(20 * math.log10(0.25), abs=0.05)
    assert values["cs_gate_drift_mv"] == pytest.approx(1.0, abs=0.02)


def test_conv_post_reads_the_lo_of_its_deck(tmp_path, capsys):
    # S11 at 0.51 GHz: a fit at 2.41 GHz would see no incident wave
    write_conv(tmp_path, 18.0, 90.0, 0.5, lo_hz=0.5e9)
    conv_post.main(tmp_path)
    values = conv_output(capsys)
    assert values["s11_lo_db"] == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert values["gain_i_db"] == pytest.approx(18.0, abs=0.02)
    assert conv_post.deck_rf_hz(tmp_path / "conv.sp") == pytest.approx(0.51e9)


def test_conv_post_swapped_quadrature(tmp_path, capsys):
    write_conv(tmp_path, 20.0, -90.0, 0.1)
    conv_post.main(tmp_path)
    assert conv_output(capsys)["quadrature_error_deg"] == pytest.approx(180.0, abs=0.1)


def test_conv_post_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        conv_post.main(tmp_path)
    write_conv(tmp_path, 20.0, 90.0, 0.1)
    (tmp_path / "conv.sp").unlink()
    with pytest.raises(measure.MeasureError):
        conv_post.main(tmp_path)


@pytest.mark.parametrize("line, garbled", [
    (".csparam fft_stop", "* fft_stop"),
    (".csparam fft_start=40e-9", ".csparam fft_start=40n"),
    (".param f_lo=", ".param flo="),
    (".param f_lo=2.4e+09", ".param f_lo=2.4GHz"),
])
def test_conv_post_deck_lines_missing_or_garbled(tmp_path, line, garbled):
    write_conv(tmp_path, 20.0, 90.0, 0.1)
    deck = tmp_path / "conv.sp"
    assert line in deck.read_text()
    deck.write_text(deck.read_text().replace(line, garbled))
    with pytest.raises(measure.MeasureError):
        conv_post.main(tmp_path)


def test_conv_deck_runs_and_averages_over_its_window():
    start, stop = conv_post.deck_window(CONV_DECK)
    for frequency in (conv_post.IF_HZ, conv_post.RF_HZ):
        periods = (stop - start) * frequency
        assert periods >= 1 and periods == pytest.approx(round(periods), abs=1e-6)
    lines = [line.strip() for line in CONV_DECK.read_text().splitlines()]
    assert [line for line in lines if line.startswith("tran ")] == ["tran 5p $&fft_stop 0 5p"]
    averages = [line for line in lines if line.startswith("meas ")]
    assert len(averages) == 3
    assert all(line.endswith(" from=$&fft_start to=$&fft_stop") for line in averages)


def test_s11_post(tmp_path, capsys):
    freqs = np.linspace(0.5e9, 2.5e9, 21)
    s11 = -20 + 10 * (freqs / 2.5e9)
    np.savetxt(tmp_path / "s11.dat", np.column_stack([freqs, s11]))
    s11_post.main(tmp_path)
    assert capsys.readouterr().out.strip() == "s11_max_db = -10.000"


# wake-up

import wake_post  # noqa: E402


def write_wake(path, tau, ready_at):
    time = np.linspace(0, 6e-6, 12001)
    rise = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / tau))
    ready = np.where(time > ready_at, 1.2, 0.0) if ready_at else np.zeros_like(time)
    columns = [25e-6 * rise, 0.5 * rise, 0.27 * rise, 0.6 + 0 * rise, 0.7 * rise, ready]
    np.savetxt(path, np.column_stack([c for column in columns for c in (time, column)]))


def test_wake_ready_after_settling(tmp_path):
    write_wake(tmp_path / "wake.dat", 100e-9, 2.7e-6)
    values = wake_post.figures(tmp_path / "wake.dat", 1.2)
    assert values["t_settle_us"] == pytest.approx(0.1 * math.log(100), rel=0.02)
    assert values["t_ready_us"] == pytest.approx(1.7, abs=1e-3)
    assert values["t_wake_us"] == pytest.approx(1.7, abs=1e-3)
    assert values["ready_margin_us"] > 1.0


def test_wake_ready_before_settling(tmp_path):
    write_wake(tmp_path / "wake.dat", 450e-9, 1.5e-6)
    values = wake_post.figures(tmp_path / "wake.dat", 1.2)
    assert values["t_wake_us"] == pytest.approx(0.45 * math.log(100), rel=0.02)
    assert values["ready_margin_us"] < 0


def test_wake_without_ready_fails(tmp_path):
    write_wake(tmp_path / "wake.dat", 100e-9, None)
    with pytest.raises(measure.MeasureError):
        wake_post.figures(tmp_path / "wake.dat", 1.2)


# reference trim

import iref  # noqa: E402


def test_iref_step_percent_picks_larger_neighbour_both_orders():
    rising = {7: 24.0, 8: 25.0, 9: 26.5}
    assert iref.step_percent(rising, 8) == pytest.approx(6.0)
    falling = {7: 26.5, 8: 25.0, 9: 24.0}
    assert iref.step_percent(falling, 8) == pytest.approx(6.0)
    assert iref.step_percent({0: 20.0, 1: 21.0}, 0) == pytest.approx(5.0)


def test_iref_error_percent():
    assert procedure.error_percent(26.0, 25.0) == pytest.approx(4.0)
    assert procedure.error_percent(24.0, 25.0) == pytest.approx(4.0)


def test_iref_currents_missing_code():
    values = {f"search_{code}": 25e-6 for code in range(15)}
    with pytest.raises(KeyError):
        iref.currents(values, "search")
    values["search_15"] = 26e-6
    assert iref.currents(values, "search")[15] == pytest.approx(26.0)


# fused codes in a deck

import trimmed  # noqa: E402


def test_trimmed_deck_sets_codes_after_fixture():
    deck = "title\n.include benches/rx_fixture.inc\n.model m d_cosim simulation=\"$ROOT/x.so\"\n.end\n"
    text = trimmed.trimmed_deck(deck, "* header", "* cells", {"trim_code": 12, "aux_code": 3})
    lines = text.splitlines()
    assert lines[0] == "title"
    fixture = lines.index(".include benches/rx_fixture.inc")
    assert lines[fixture + 1] == ".param trim_code=12 aux_code=3"
    assert lines.index("* header") < fixture and lines.index("* cells") < fixture
    assert "$ROOT" not in text and str(trimmed.ROOT) + "/x.so" in text


def test_trimmed_deck_needs_fixture():
    with pytest.raises(spice.SimError):
        trimmed.trimmed_deck("title\nR1 a 0 1k\n.end\n", "* h", "* c", {"trim_code": 8, "aux_code": 4})


def test_summed_current_finds_devices_by_nets():
    cells = """.subckt umara_gm XCS VDD VSS
X5 VSS gn XCS VSS sg13_lv_nmos w=1.8e-06 l=1.3e-07 m=65
X16 VDD gp XCS VDD sg13_lv_pmos w=1.5e-06 l=1.3e-07 m=65
X45 XCS g0n VSS VSS sg13_lv_nmos w=1.8e-06
+ l=1.3e-07 m=5
X63 XCS g1n cap_cmim l=20u w=20u
.ends
"""
    deck = "title\n.include benches/rx_fixture.inc\nlet i = $IDS(xrx.xgm umara_gm xcs gn g0n)\n.end\n"
    text = trimmed.trimmed_deck(deck, "* h", cells, {"trim_code": 8, "aux_code": 4})
    assert ("let i = (abs(@n.xrx.xgm.x5.nsg13_lv_nmos[ids]) + abs(@n.xrx.xgm.x45.nsg13_lv_nmos[ids]))"
            in text)
    with pytest.raises(spice.SimError):
        trimmed.summed_current(cells, "xrx.xgm umara_gm xcs g2n")


def test_move_gate_moves_only_the_cell_gates_on_the_net():
    cells = """.subckt other VL GATE VDD
XMA VL GATE VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt umara_ifload VL GATE OTA VDD VSS
XRLINK OTA GATE VSS rppd w=1u l=2u
XMCMFB VL GATE VDD VDD sg13_lv_pmos w=720u l=0.18u ng=480  ; wide
XMGATE GATE OTA VDD VDD sg13_lv_pmos w=1u l=1u
.ends
"""
    moved = spice.move_gate(cells, "umara_ifload", "gate", "gate_probe")
    assert "XMCMFB VL gate_probe VDD VDD sg13_lv_pmos w=720u l=0.18u ng=480  ; wide" in moved
    assert "XMA VL GATE VDD VDD" in moved
    assert "XRLINK OTA GATE VSS" in moved
    assert "XMGATE GATE OTA VDD" in moved
    with pytest.raises(spice.SimError):
        spice.move_gate(cells, "umara_ifload", "vl", "vl_probe")
    with pytest.raises(spice.SimError):
        spice.move_gate(cells, "umara_bias", "gate", "gate_probe")


def test_wake_main_needs_supply(tmp_path, monkeypatch):
    write_wake(tmp_path / "wake.dat", 100e-9, 2.7e-6)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(measure.MeasureError):
        wake_post.main(tmp_path)


# CMFB saturation margins, the cmfb deck's own lines on three known devices

def margin_lines():
    lines = (ROOT / "benches" / "cmfb.sp").read_text().splitlines()
    start = lines.index("* saturation margins of the OTA output and the feedback PMOS")
    end = lines.index("", start)
    return "\n".join(lines[start:end])


def margin_figures(folder, vds_xmc2, vsd_cmfb, devices=("xmc2", "xml2", "xmcmfb")):
    cells = {
        "xmc2": f"Vdc2 dc2 0 {vds_xmc2}\nXMC2 dc2 gn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
        "xml2": "Vdl2 dl2 0 0.9\nXML2 dl2 gp vdd vdd sg13_lv_pmos w=8u l=1u ng=4",
        "xmcmfb": f"Vdfb dfb 0 {1.2 - vsd_cmfb}\nXMCMFB dfb gp vdd vdd sg13_lv_pmos w=216u l=0.18u ng=144",
    }
    deck = "\n".join([
        "cmfb margin lines",
        spice.header("tt"),
        ".subckt ifload vdd",
        "Vgn gn 0 0.37",
        "Vgp gp 0 0.72",
        *(cells[name] for name in devices),
        ".ends",
        ".subckt rx vdd",
        "Xifload vdd ifload",
        ".ends",
        "Vsup vdd 0 1.2",
        "Xrx vdd rx",
        ".control",
        "op",
        margin_lines(),
        ".endc",
        ".end",
    ])
    return spice.run(deck, folder, "margins")


def test_cmfb_margins_known_devices(tmp_path):
    high = margin_figures(tmp_path / "high", 0.6, 0.05)
    low = margin_figures(tmp_path / "low", 0.4, 0.05)

    # V_DSsat barely moves with V_DS, so the margin follows the drain 1:1, in mV
    assert high["sat_margin_xmc2_mv"] - low["sat_margin_xmc2_mv"] == pytest.approx(200, abs=5)

    # moderate inversion: V_DSsat between 4 U_T and 0.25 V
    assert 350 < high["sat_margin_xmc2_mv"] < 500
    assert 300 - 250 < high["sat_margin_xml2_mv"] < 300 - 100
    assert high["sat_margin_cmfb_mv"] < 0
    assert high["ota_sat_margin_mv"] == high["sat_margin_cmfb_mv"]


def test_cmfb_margins_need_every_device(tmp_path):
    with pytest.raises(spice.SimError):
        margin_figures(tmp_path, 0.6, 0.05, devices=("xmc2", "xml2"))


def test_conv_fast_post_known_answer(tmp_path):
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import conv_fast_post

    time = np.linspace(0, 80e-9, 32001)
    amplitude = conv_post.RF_PEAK_V * 10 ** (15.0 / 20)
    if_i = amplitude * np.cos(2 * math.pi * 50e6 * time)
    if_q = 0.5 * amplitude * np.sin(2 * math.pi * 50e6 * time)
    incident = np.cos(2 * math.pi * 2.45e9 * time)
    voltage = 1.2 * incident
    current = 0.8 * incident / 50
    gates = np.full_like(time, 0.6)
    columns = [if_i, if_q, voltage, current, gates, gates]
    np.savetxt(tmp_path / "conv_fast.dat", np.column_stack([c for column in columns for c in (time, column)]))
    values = conv_fast_post.figures(tmp_path / "conv_fast.dat")
    assert values["gain_i_db"] == pytest.approx(15.0, abs=0.02)
    assert values["gain_db"] == pytest.approx(15.0 + 20 * math.log10(0.5), abs=0.02)
    assert values["s11_lo_db"] == pytest.approx(20 * math.log10(0.2), abs=0.05)
    with pytest.raises(measure.MeasureError):
        conv_fast_post.figures(tmp_path / "missing.dat")
