import pytest

from fll import netlists
from fll.netlists import NetlistError

VERILOG_TOP = """module fll_logic(REF, RST_N, A_CHARGE1, A_CHARGE2);
  input REF;
  wire REF;
  sg13g2_buf_1 a_charge1_driver (
    .A(core_a_charge1),
    .X(A_CHARGE1)
  );
  sg13g2_inv_1 a_charge2_driver (
    .A(core_a_charge1),
    .Y(A_CHARGE2)
  );
  fll_logic_core core (
    .ref_clk(REF),
    .rst_n(RST_N),
    .a_charge1(core_a_charge1)
  );
endmodule
"""
KIT_CELLS = """.subckt sg13g2_buf_1 X A VDD VSS
.ends sg13g2_buf_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
"""
EVENTS_TOP = KIT_CELLS + """.subckt fll_logic REF RST_N A_CHARGE1 A_CHARGE2 VDD VSS
.model fll_logic_events d_cosim(simulation="ivlng" sim_args=["fll_logic_events.vvp"] delay=10e-12)
X0 A_CHARGE2 core_a_charge1 VDD VSS sg13g2_inv_1
X1 A_CHARGE1 core_a_charge1 VDD VSS sg13g2_buf_1
a_core [ref_d rst_n_d] [core_a_charge1_d] null fll_logic_events
.ends fll_logic
"""
TRANSISTOR_TOP = KIT_CELLS + """.SUBCKT fll_logic_core ref_clk rst_n a_charge1 VDD VSS
.ends
.SUBCKT fll_logic REF RST_N A_CHARGE1 A_CHARGE2 VDD VSS
X4 REF RST_N core_a_charge1 VDD VSS fll_logic_core
X0 A_CHARGE2 core_a_charge1 VDD VSS sg13g2_inv_1
X1 A_CHARGE1
+ core_a_charge1 VDD VSS sg13g2_buf_1 m=1
.ends
"""


def test_both_spice_views_match_the_cell_netlist():
    assert netlists.same_top(VERILOG_TOP, EVENTS_TOP) == 3
    assert netlists.same_top(VERILOG_TOP, TRANSISTOR_TOP) == 3


def test_a_different_pin_cell_fails():
    swapped = EVENTS_TOP.replace("X0 A_CHARGE2 core_a_charge1 VDD VSS sg13g2_inv_1",
                                 "X0 A_CHARGE2 core_a_charge1 VDD VSS sg13g2_buf_1")
    with pytest.raises(NetlistError, match="differs"):
        netlists.same_top(VERILOG_TOP, swapped)


def test_a_different_net_fails_in_either_netlist():
    with pytest.raises(NetlistError, match="differs"):
        netlists.same_top(VERILOG_TOP, TRANSISTOR_TOP.replace("X4 REF RST_N", "X4 RST_N REF"))
    with pytest.raises(NetlistError, match="differs"):
        netlists.same_top(VERILOG_TOP.replace(".A(core_a_charge1),\n    .Y", ".A(A_CHARGE1),\n    .Y"), EVENTS_TOP)


def test_a_missing_or_doubled_core_fails():
    with pytest.raises(NetlistError, match="differs"):
        netlists.same_top(VERILOG_TOP, EVENTS_TOP.replace("a_core", "* a_core"))
    doubled = EVENTS_TOP.replace(".ends fll_logic", "a_other [ref_d] [x_d] null fll_logic_events\n.ends fll_logic")
    with pytest.raises(NetlistError, match="2 d_cosim"):
        netlists.same_top(VERILOG_TOP, doubled)


def test_a_netlist_without_the_top_or_its_cells_fails():
    with pytest.raises(NetlistError, match="no subcircuit fll_logic"):
        netlists.same_top(VERILOG_TOP, KIT_CELLS)
    with pytest.raises(NetlistError, match="no module fll_logic"):
        netlists.same_top("module other();\nendmodule\n", EVENTS_TOP)
    with pytest.raises(NetlistError, match="does not define sg13g2_buf_1"):
        netlists.same_top(VERILOG_TOP, EVENTS_TOP.replace(".subckt sg13g2_buf_1 X A VDD VSS\n", ""))


def test_pin_orders_may_come_from_a_library():
    top = EVENTS_TOP.replace(KIT_CELLS, "")
    assert netlists.same_top(VERILOG_TOP, top, library=KIT_CELLS) == 3
    with pytest.raises(NetlistError, match="does not define sg13g2_inv_1"):
        netlists.same_top(VERILOG_TOP, top, library=KIT_CELLS.replace(".subckt sg13g2_inv_1 Y A VDD VSS\n", ""))
