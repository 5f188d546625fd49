import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import s11_breakdown  # noqa: E402

CELL = """* header
.subckt umara_gm RFIN XCG XCS VDD VSS
X1 XCG vgc RFIN VSS sg13_lv_nmos w=5.1e-06 l=1.3e-07 m=36
X2 RFIN gn cap_cmim l=51u w=51u
X3 XCS gn VSS VSS sg13_lv_nmos w=1.8e-06 l=1.3e-07 m=65 $ main
Cw1 RFIN VSS 4.5e-14
Cw2 RFIN gn 4.9e-15
Cw3 gn XCS 2e-15
XRB RFIN VSS VSS rppd w=6u l=6.65u
.ends umara_gm
.subckt other RFIN
C1 RFIN 0 1p
.ends other
"""


def test_probes_every_branch_but_the_coupling_path():
    text, probes = s11_breakdown.probed_gm(CELL)
    assert set(probes) == {("rfin", "mcg_s"), ("rfin", "cc_gn"), ("gn", "mos_g"), ("rfin", "w_supply"),
                           ("gn", "w_xcs"), ("rfin", "rb")}
    lines = text.splitlines()
    assert "X1 XCG vgc rfin__mcg_s VSS sg13_lv_nmos w=5.1e-06 l=1.3e-07 m=36" in lines
    assert "X3 XCS gn__mos_g VSS VSS sg13_lv_nmos w=1.8e-06 l=1.3e-07 m=65 $ main" in lines
    # a wire from RFIN to a gate net is in parallel with the coupling capacitor, so it stays unprobed
    assert "Cw2 RFIN gn 4.9e-15" in lines
    assert "vp__gn__w_xcs gn gn__w_xcs 0" in lines
    # cells other than umara_gm are left alone
    assert "C1 RFIN 0 1p" in lines


def test_needs_the_cell():
    with pytest.raises(s11_breakdown.spice.SimError):
        s11_breakdown.probed_gm(".subckt other A\n.ends other\n")


def test_allowed_capacitance_at_the_limit():
    omega = 2 * math.pi * 2.5e9
    farads = s11_breakdown.allowed_capacitance(0.02, omega)
    admittance = 0.02 + 1j * omega * farads
    gamma = abs((0.02 - admittance) / (0.02 + admittance))
    assert 20 * math.log10(gamma) == pytest.approx(-8.0, abs=1e-9)
    assert farads == pytest.approx(1.10e-12, rel=0.01)
