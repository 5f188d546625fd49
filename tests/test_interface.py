import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import interface  # noqa: E402
from tools import spice  # noqa: E402

SUMMARY = """
onoise_spectrum = 4.0e-08
onoise_rsource = 2.0e-08
onoise_n.xrx.xgm.xmcsn.nsg13_lv_nmos = 1.0e-08
onoise_n.xrx.xgm.xmcsn.nsg13_lv_nmos_idid = 9.0e-09
onoise_n.xrx.xgm.xm2n.nsg13_lv_nmos = 1.0e-08
onoise_n.xrx.xgm.xmcsp.nsg13_lv_pmos = 2.0e-08
onoise_n.xrx.xgm.xrb.nr1 = 1.0e-08
onoise_n.xrx.xgm.xrb.nr1_body thermal noise = 9.0e-09
onoise_n.xrx.xquad.xmip2.nsg13_lv_nmos = 4.0e-09
onoise_n.xrx.xbias.xrb.nr1 = 2.0e-09
"""


def test_noise_shares_known_answer():
    shares = interface.noise_shares(SUMMARY)
    # (1e-8)^2 + (1e-8)^2 over (2e-8)^2
    assert shares["cs_n"] == pytest.approx(0.5)
    assert shares["cs_p"] == pytest.approx(1.0)
    assert shares["r_b"] == pytest.approx(0.25)
    assert shares["switches"] == pytest.approx(0.04)
    # the bias block's R_B is another resistor of the same name
    assert shares["other"] == pytest.approx(0.01)
    assert shares["cg"] == 0.0


def test_noise_shares_needs_source_and_devices():
    with pytest.raises(spice.SimError):
        interface.noise_shares(SUMMARY.replace("onoise_rsource", "onoise_other"))
    with pytest.raises(spice.SimError):
        interface.noise_shares("onoise_rsource = 2.0e-08\n")


def test_static_figures_without_quads():
    values = {"input_density": 4 * interface.nf.BOLTZMANN * interface.nf.T0_K * interface.nf.SOURCE_OHM * 2.0,
              "v_ifip_mv": 900.0, "onoise_spectrum": 1.0}
    log = "onoise_spectrum = 4.0e-08\n" + SUMMARY.replace("onoise_spectrum = 4.0e-08\n", "")
    figures = interface.static_figures(values, log)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2.0))
    # the quads hold (4e-9 / 4e-8)^2 of the output noise
    assert figures["quad_share"] == pytest.approx(0.01)
    assert figures["nf_without_quads_db"] == pytest.approx(10 * math.log10(2.0 * 0.99))
    assert "onoise_spectrum" not in figures and figures["v_ifip_mv"] == 900.0


def test_simulate_inlines_the_fixture_without_the_top(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(interface.spice, "run", lambda deck, folder, name: seen.update(deck=deck) or {})
    interface.simulate("title\n.include benches/rx_fixture.inc\n.end\n", tmp_path, "run")
    assert "umara_rx.spice" not in seen["deck"] and "rx_fixture" not in seen["deck"]
    assert "Xrx pad" in seen["deck"]


def test_conv_elements_are_conv_deck_sources_and_window():
    text = interface.conv_elements()
    assert text.startswith(".include benches/rx_fixture.inc")
    assert "Vloqn loqn_s hold" in text and ".csparam fft_stop=140e-9" in text
    assert ".control" not in text and "conv: " not in text
    assert interface.RF_HZ == pytest.approx(2.41e9)
    assert interface.WINDOW_S == pytest.approx((40e-9, 140e-9))


def test_nodes_skip_vl_without_it():
    assert "xrx.xifload.vl" in interface.nodes("XRLIP VL IFIP VSS rppd w=4u l=12.1u\n")
    assert "xrx.xifload.vl" not in interface.nodes("XRLIP VDD IFIP VSS rppd w=4u l=4.1u\n*XMCMFB VL GATE\n")


def test_cells_base_and_variants(tmp_path):
    base = interface.cells("base", tmp_path / "base")
    assert ".subckt umara_rx" in base and "XMBL XCG PB BLS VDD" in base
    patched = interface.cells("way_a_direct", tmp_path / "direct")
    assert "XMBL XCG" not in patched
    assert "XRLIP VDD IFIP" in patched
    with pytest.raises(spice.SimError):
        interface.cells("nokit_variant", tmp_path / "missing")


def test_cells_patch_that_does_not_apply(tmp_path, monkeypatch):
    folder = tmp_path / "variants"
    folder.mkdir()
    (folder / "stale.patch").write_text(
        "--- a/spice/umara_quad.spice\n+++ b/spice/umara_quad.spice\n@@ -1,1 +1,1 @@\n-no such line\n+another\n")
    monkeypatch.setattr(interface, "VARIANTS", folder)
    with pytest.raises(spice.SimError):
        interface.cells("stale", tmp_path / "run")
