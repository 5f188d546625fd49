import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402
from tools import spice  # noqa: E402

# Three fingers of one device, the middle one drawn the other way round, with unequal
# areas on the two sides so that a swapped side shows; a capacitor, a float resistor
# and a resistor device that stay as they are.
FINGERS = """* t, extracted by Magic
.subckt t A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.18u pre_layout=0
C0 A B 1.5f
X1 B G A VSS sg13_lv_nmos ad=0.5p pd=3u as=0.7p ps=5u w=4u l=0.18u pre_layout=0
Rfloat0 n1 0 1e15
X2 A G B VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X3 A VSS VSS rppd l=30.7u w=1u b=0
C1 G VSS 2.25e-16
.ends t
"""

# by hand: A gets 0.76 + 0.7 + 1.36 = 2.82 pF um^2... over three copies 0.94p, and B
# 1.36 + 0.5 + 0.76 = 2.62p, so 0.873333p; perimeters A 4.38 + 5 + 8.68 = 18.06u, so
# 6.02u, and B 8.68 + 3 + 4.38 = 16.06u, so 5.35333u
MERGED = """.subckt t A B G VSS
X0 A G B VSS sg13_lv_nmos w=4e-06 l=1.8e-07 m=3 ad=9.4e-13 as=8.73333333e-13 pd=6.02e-06 ps=5.35333333e-06 pre_layout=0
C0 A B 1.5f
Rfloat0 n1 0 1e15
X3 A VSS VSS rppd l=30.7u w=1u b=0
C1 G VSS 2.25e-16
.ends t
"""


def body(text):
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith("*"))


def test_merge_known_netlist():
    assert body(merge_fingers.merge_text(FINGERS)) == MERGED


def test_merge_keeps_totals():
    (device,) = merge_fingers.merge(merge_fingers.parse(FINGERS)[3])
    values = device[3]
    assert values["m"] == 3
    assert values["m"] * values["ad"] == pytest.approx(2.82e-12)
    assert values["m"] * values["as"] == pytest.approx(2.62e-12)
    assert values["m"] * values["pd"] == pytest.approx(18.06e-6)
    assert values["m"] * values["ps"] == pytest.approx(16.06e-6)


@pytest.mark.parametrize("finger", [
    "X9 A G B VDD sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0",   # bulk
    "X9 A VSS B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0",  # gate
    "X9 A G VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0",  # source
    "X9 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0",   # length
    "X9 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.18u pre_layout=0",   # width
    "X9 A G B VSS sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0",   # model
])
def test_fingers_that_differ_do_not_merge(finger):
    text = FINGERS.replace(".ends t", finger + "\n.ends t")
    merged = merge_fingers.merge_text(text)
    assert "X9 " in merged
    assert "m=3 " in merged


def test_kit_computed_areas_stay_apart():
    # a finger with as = 0 has its areas computed by the kit, so it is not averaged in
    finger = "X9 A G B VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=4u l=0.18u pre_layout=0"
    merged = merge_fingers.merge_text(FINGERS.replace(".ends t", finger + "\n.ends t"))
    assert "X9 A G B VSS sg13_lv_nmos w=4e-06 l=1.8e-07 m=1 ad=0 as=0" in merged


@pytest.mark.parametrize("line", [
    "X9 A G",                                                       # no model
    "X9 A G B",                                                     # a model that is no device
    "X9 A G B sg13_lv_nmos w=4u l=0.18u",                           # three nets on a MOS
    "X9 A G B VSS sg13_lv_nmos w=4x l=0.18u",                       # not a number
    "X9 A G B VSS sg13_lv_nmos w=4u",                               # no length
    "X9 A G B VSS sg13_lv_nmos w=4u l=0.18u VSS",                   # a net after the parameters
    "C9 A B",                                                       # a capacitor with no value
    "Q9 A B C npn13G2",                                             # not in an extracted netlist
    "+ w=4u",                                                       # continuation after a comment
])
def test_garbled_line_fails(line):
    text = FINGERS.replace("C1 G VSS", "* comment\n" + line + "\nC1 G VSS") if line.startswith("+") \
        else FINGERS.replace(".ends t", line + "\n.ends t")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_text(text)


def test_unfinished_netlist_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_text(FINGERS.replace(".ends t\n", ""))


def test_command_fails_on_garbled_input_and_writes_nothing(tmp_path):
    source = tmp_path / "t.spice"
    source.write_text(FINGERS.replace(".ends t", "X9 A G\n.ends t"))
    target = tmp_path / "merged" / "t.spice"
    assert merge_fingers.main(["merge_fingers.py", str(source), str(target)]) == 1
    assert not target.exists()
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "missing.spice"), str(target)]) == 1


DRAIN = """drain capacitance
{header}
Vd d 0 0.6
Vg g 0 0.7
Vac d dut dc 0 ac 1
{devices}
.control
ac lin 1 2.4e9 2.4e9
let c_ff = imag(i(vac)) / (2 * pi * 2.4e9) * -1e15
echo "c_ff = $&c_ff"
.endc
.end
"""


def drain_capacitance(tmp_path, devices, name):
    deck = DRAIN.format(header=spice.header("tt"), devices=devices)
    return spice.run(deck, tmp_path, name)["c_ff"]


def test_merged_device_simulates_as_its_fingers(tmp_path):
    # twelve 4 um fingers against their merged line, in the kit's models at tt; w and ng
    # summed would lose the kit's outer fringe (cfrw / ng), about 9 fF here
    fingers = "\n".join(f"X{k} dut g 0 0 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.18u pre_layout=0"
                        for k in range(12))
    text = f".subckt f dut g vss\n{fingers}\n.ends f\n"
    merged = "\n".join(line for line in merge_fingers.merge_text(text).splitlines() if line.startswith("X"))
    summed = "X0 dut g 0 0 sg13_lv_nmos ad=9.12p pd=52.56u as=16.32p ps=104.16u w=48u l=0.18u ng=12 pre_layout=0"
    c_fingers = drain_capacitance(tmp_path, fingers, "fingers")
    c_merged = drain_capacitance(tmp_path, merged, "merged")
    c_summed = drain_capacitance(tmp_path, summed, "summed")
    assert c_fingers > 20
    assert c_merged == pytest.approx(c_fingers, rel=1e-4)
    assert c_fingers - c_summed > 5
