import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import crossed, spice  # noqa: E402


@pytest.fixture
def kit(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


# crossing header

def test_crossing_header_known_text(kit):
    models = kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    text = spice.crossing_header("sf_cold", "sf", 1.08, -40, "bcs", "bcs", "typ",
                                 options="method=gear reltol=1e-4")
    assert text == "\n".join([
        "* sf_cold",
        f".lib {models}/cornerMOSlv.lib mos_sf",
        f".lib {models}/cornerMOShv.lib mos_sf",
        f".lib {models}/cornerRES.lib res_bcs",
        f".lib {models}/cornerCAP.lib cap_bcs",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        f".include {kit}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".option seed=1 method=gear reltol=1e-4",
        ".temp -40",
        ".param vdd=1.08",
    ]) + "\n"


def test_locked_corner_header_unchanged(kit):
    text = spice.header("ss_cold", vdd=1.32)
    assert "mos_ss\n" in text and "res_wcs\n" in text and "dio_ss\n" in text
    assert ".option seed=1 reltol=1e-4\n" in text and ".temp -40\n" in text and ".param vdd=1.32\n" in text


def test_crossing_header_rejects_unknown_corners(kit):
    with pytest.raises(spice.SimError):
        spice.crossing_header("bad", "nokit", 1.2, 27)
    with pytest.raises(spice.SimError):
        spice.crossing_header("bad", "ss", 1.2, 27, res="nominal")


# signoff sim summary

def test_parse_signoff_known_lines():
    text = "\n".join([
        "s11 ss_cold temp=-40.0 vdd=1.32: v_rfin_mv=227.76, vds_cg_mv=174.57, s11_max_db=-9.51",
        "cmfb ss_cold temp=-40.0 vdd=1.32: ngspice failed at ss_cold: Error: singular matrix; see log",
        "startup ss_cold temp=-40.0 vdd=1.32: t_start_us=none",
        "row s11, met on the schematic: -9.51 dB (at most -8) at ss_cold temp=-40.0 vdd=1.32",
    ])
    results = crossed.parse_signoff(text, ["s11", "cmfb", "startup", "iref"], silent="nothing")
    assert results["s11"] == {"v_rfin_mv": 227.76, "vds_cg_mv": 174.57, "s11_max_db": -9.51}
    assert results["cmfb"].startswith("ngspice failed")
    assert math.isnan(results["startup"]["t_start_us"])
    assert results["iref"] == "nothing"


def test_judge_flags_each_side():
    crossing = crossed.Crossing("x", "ss", 1.08, 105, "bcs")
    limits = [{"name": "s11", "figure": "s11.s11_max_db", "max": -8},
              {"name": "cg", "figure": "s11.vds_cg_mv", "min": 120}]
    assert crossed.judge(crossing, "s11", {"s11_max_db": -9.0, "vds_cg_mv": 130.0}, limits) == []
    missed = crossed.judge(crossing, "s11", {"s11_max_db": -7.0, "vds_cg_mv": 110.0}, limits)
    assert len(missed) == 2 and "at most -8" in missed[0] and "at least 120" in missed[1]
    assert "not printed" in crossed.judge(crossing, "s11", {"s11_max_db": -9.0}, limits)[0]
