import math
from pathlib import Path

import pytest

from tools import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "gm_alone.sp").read_text()

# R_B and an ideal CG transconductance from RFIN into XCG; the bias lines end in resistors
STUB = """.subckt umara_gm rfin xcg xcs ibcg ibcsn ibcsp vcmref aux0 aux1 aux2 en vdd vss
Rb rfin vss 300
Gcg rfin xcg rfin vss {gm}
Rcg ibcg vss 10k
Rcsn ibcsn vss 10k
Rcsp vdd ibcsp 10k
.ends umara_gm
"""


def run_stub(tmp_path, gm):
    title, body = DECK.split("\n", 1)
    text = f"{title}\n.param vdd=1.2\n{STUB.format(gm=gm)}\n{body}"
    return spice.run(text, tmp_path, "gm_alone")


@pytest.mark.parametrize("gm", [10e-3, 20e-3])
def test_gm_alone_known_transconductance(tmp_path, gm):
    values = run_stub(tmp_path, gm)
    assert values["g_cg_ms"] == pytest.approx(gm * 1e3, rel=1e-3)


def test_gm_alone_match_of_the_stub(tmp_path):
    # 300 ohm, 1/gm and the 0.3 pF pad in parallel, behind the 100 pF DC block, from 50 ohm
    gm, omega = 10e-3, 2 * math.pi * 2.4e9
    load = 1 / (1 / 300 + gm + 1j * omega * 0.3e-12)
    z = load + 1 / (1j * omega * 100e-12)
    expected = 20 * math.log10(abs((z - 50) / (z + 50)))
    values = run_stub(tmp_path, gm)
    assert values["s11_db"] == pytest.approx(expected, abs=0.01)


def test_gm_alone_needs_the_cell(tmp_path):
    title, body = DECK.split("\n", 1)
    with pytest.raises(spice.SimError):
        spice.run(f"{title}\n.param vdd=1.2\n{body}", tmp_path, "gm_alone")
