from pathlib import Path

import pytest

from tools import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "quad_ron.sp").read_text()

# resistors in place of the switches that GIP turns on
STUB = """.subckt umara_quad xcg xcs gip gin gqp gqn ifip ifin ifqp ifqn vss
{cg}
{cs}
.ends umara_quad
"""


def run_stub(tmp_path, cg="Rcg xcg ifip 50", cs="Rcs xcs ifin 20"):
    title, body = DECK.split("\n", 1)
    text = f"{title}\n.param vdd=1.2\n{STUB.format(cg=cg, cs=cs)}\n{body}"
    return spice.run(text, tmp_path, "quad_ron")


def test_quad_ron_known_resistors(tmp_path):
    values = run_stub(tmp_path)
    assert values["r_on_cg_ohm"] == pytest.approx(50, rel=1e-3)
    assert values["r_on_cs_ohm"] == pytest.approx(20, rel=1e-3)


def test_quad_ron_open_switch_fails(tmp_path):
    with pytest.raises(spice.SimError):
        run_stub(tmp_path, cs="")


def test_quad_ron_needs_the_cell(tmp_path):
    title, body = DECK.split("\n", 1)
    with pytest.raises(spice.SimError):
        spice.run(f"{title}\n.param vdd=1.2\n{body}", tmp_path, "quad_ron")
