import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cmfb  # noqa: E402
from tools import measure, spice  # noqa: E402

# A loop with the shape of the CMFB loop and a closed-form answer. The forward side
# is a transconductor whose input (the probed gate) has a Miller capacitor to its
# output; the return side is an amplifier with a dominant pole, a zero and a link.
GM_FORWARD, R_DRAIN, C_DRAIN, C_GD, C_GS = 25e-3, 400.0, 20e-12, 0.4e-12, 0.6e-12
GM_RETURN, R_OUT, C_OUT, R_ZERO, C_ZERO, R_LINK = 0.2e-3, 1e6, 0.2e-12, 2e3, 4e-12, 580.0


def known_circuit(forward_sign=1, probe_reversed=False, probe_detached=False):
    """The known loop inside ifload, probed as the bench probes it, or reversed, or off the loop."""
    forward = "drain 0" if forward_sign > 0 else "0 drain"
    gate, link = ("gate", "gate_probe") if probe_reversed else ("gate_probe", "gate")
    if probe_detached:
        link = gate
    return f"""
.subckt ifload vdd
Cgs {gate} 0 {C_GS}
Cgd {gate} drain {C_GD}
Gforward {forward} {gate} 0 {GM_FORWARD}
Rdrain drain 0 {R_DRAIN}
Cdrain drain 0 {C_DRAIN}
Greturn 0 ota drain 0 {GM_RETURN}
Rout ota 0 {R_OUT}
Cout ota 0 {C_OUT}
Rzero ota zero {R_ZERO}
Czero zero 0 {C_ZERO}
Rlink ota {link} {R_LINK}
.ends
"""


def known_loop(frequency):
    """Loop gain of the known circuit, and what a break driving the gate from a source
    and loading the link with a copy of the gate whose drain follows the real one reads."""
    s = 2j * math.pi * np.asarray(frequency)
    drain_admittance = 1 / R_DRAIN + s * C_DRAIN
    drain = (s * C_GD - GM_FORWARD) / (drain_admittance + s * C_GD)
    gate_impedance = 1 / (s * C_GS + s * C_GD * (1 - drain))
    out_impedance = 1 / (1 / R_OUT + s * C_OUT + 1 / (R_ZERO + 1 / (s * C_ZERO)))
    open_return = GM_RETURN * drain * out_impedance
    source_impedance = out_impedance + R_LINK
    loop = -open_return * gate_impedance / (source_impedance + gate_impedance)
    copy_loaded = -(open_return / source_impedance + s * C_GD * drain) / (
        1 / source_impedance + s * C_GS + s * C_GD)
    return loop, copy_loaded


def bench_lines(first, last=None):
    lines = cmfb.DECK.read_text().splitlines()
    start = lines.index(first)
    end = lines.index(last, start) if last is not None else len(lines)
    return "\n".join(lines[start:end])


def run_known(folder, **circuit):
    deck = "\n".join([
        "known loop",
        spice.header("tt"),
        known_circuit(**circuit),
        ".subckt rx vdd",
        "Xifload vdd ifload",
        ".ends",
        "Vsup vdd 0 1.2",
        "Xrx vdd rx",
        "Vlo_gip lo_gip 0 1.2",
        "Vlo_rest lo_rest 0 1.2",
        "Rlo_gip lo_gip 0 1k",
        "Rlo_rest lo_rest 0 1k",
        bench_lines("* loop probe", ""),
        ".control",
        "op",
        "let supply = v(vdd)",
        bench_lines("* loop gain in three LO states"),
    ])
    spice.run(deck, folder, "known")
    return folder


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return run_known(tmp_path_factory.mktemp("known"))


def test_double_injection_known_loop(known):
    frequency, loop = cmfb.loop_gain(known, "low")
    expected, _ = known_loop(frequency)
    assert np.max(np.abs(loop / expected - 1)) < 1e-3


def test_phase_margin_known_loop_every_state(known):
    figures = cmfb.loop_figures(known)
    frequency = np.logspace(3, 10, 7001)
    margin, crossing = measure.phase_margin(frequency, known_loop(frequency)[0])
    for state in cmfb.STATES:
        assert figures[f"phase_margin_{state}_deg"] == pytest.approx(margin, abs=0.2)
        assert figures[f"f_unity_{state}_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["loop_gain_1khz_low_db"] == pytest.approx(20 * math.log10(abs(known_loop([1e3])[0][0])), abs=0.01)


def test_copy_loaded_break_misreads_known_loop(known):
    # the case tells the two methods apart: a gate driven from a source, with the
    # link loaded by a copy whose drain follows the real drain, reads 20 degrees high
    frequency = np.logspace(3, 10, 7001)
    loop, copy_loaded = known_loop(frequency)
    true_margin, _ = measure.phase_margin(frequency, loop)
    copy_margin, _ = measure.phase_margin(frequency, copy_loaded)
    assert copy_margin - true_margin > 15
    assert abs(cmfb.loop_figures(known)["phase_margin_deg"] - copy_margin) > 15


@pytest.mark.parametrize("circuit", [{"forward_sign": -1}, {"probe_reversed": True}, {"probe_detached": True}],
                         ids=["positive loop", "reversed probe", "probe off the loop"])
def test_broken_loop_is_no_margin(tmp_path, circuit):
    run_known(tmp_path, **circuit)
    with pytest.raises(measure.MeasureError):
        cmfb.loop_figures(tmp_path)


def copy_runs(known, folder, pattern="cmfb_*.dat"):
    for path in known.glob(pattern):
        (folder / path.name).write_text(path.read_text())


def test_garbled_injection_file_fails(known, tmp_path):
    copy_runs(known, tmp_path)
    lines = (tmp_path / "cmfb_gip_i.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "cmfb_gip_i.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        cmfb.loop_figures(tmp_path)


def test_missing_injection_run_fails(known, tmp_path):
    copy_runs(known, tmp_path, "cmfb_*_v.dat")
    with pytest.raises(measure.MeasureError):
        cmfb.loop_figures(tmp_path)


def test_injection_runs_must_share_frequencies(known, tmp_path):
    copy_runs(known, tmp_path)
    lines = (tmp_path / "cmfb_high_i.dat").read_text().splitlines()
    (tmp_path / "cmfb_high_i.dat").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(measure.MeasureError):
        cmfb.loop_figures(tmp_path)
