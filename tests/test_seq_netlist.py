import pytest

from tools import seq_netlist

STDCELL = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

VERILOG = """
module umara_seq(clk, pd, bias_en, core_en, ready);
  sg13g2_inv_1 _1_ (
    .A(pd),
    .Y(_00_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(1'b1),
    .Q(count[3]),
    .RESET_B(_00_)
  );
endmodule
"""


def test_convert_orders_ports_as_the_kit():
    text, count = seq_netlist.convert(VERILOG, STDCELL)
    lines = text.splitlines()
    assert count == 2
    assert lines[0] == ".subckt umara_seq_cells clk pd bias_en core_en ready VDD VSS"
    assert lines[1] == "Xn1 n00 pd VDD VSS sg13g2_inv_1"
    assert lines[2] == "Xn2 count_3 clk VDD n00 VDD VSS sg13g2_dfrbpq_1"


def test_convert_unknown_cell():
    with pytest.raises(seq_netlist.NetlistError):
        seq_netlist.convert(VERILOG.replace("sg13g2_inv_1", "sg13g2_inv_9"), STDCELL)


def test_convert_missing_pin():
    with pytest.raises(seq_netlist.NetlistError):
        seq_netlist.convert(VERILOG.replace("    .RESET_B(_00_)\n", "").replace("(count[3]),", "(count[3])"), STDCELL)


def test_convert_empty():
    with pytest.raises(seq_netlist.NetlistError):
        seq_netlist.convert("module m(); endmodule", STDCELL)
