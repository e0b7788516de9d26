import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("logic_events", Path(__file__).parents[1] / "scripts" / "logic_events.py")
logic_events = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_events)

PORTS = [("out_n", "output"), ("clk", "input"), ("rst_n", "input")]


def test_ports_keep_the_header_order_and_directions():
    assert logic_events.module_ports(CASES / "split.v", "demo_core") == PORTS


def test_a_port_with_no_direction_fails(tmp_path):
    netlist = tmp_path / "bad.v"
    netlist.write_text((CASES / "split.v").read_text().replace("  input rst_n;\n", ""))
    with pytest.raises(ValueError, match="rst_n"):
        logic_events.module_ports(netlist, "demo_core")


def test_a_missing_module_fails():
    with pytest.raises(ValueError, match="absent_core"):
        logic_events.module_ports(CASES / "split.v", "absent_core")


def test_cosim_view_keeps_the_pin_cells_and_bridges_each_core_pin():
    text = logic_events.cosim_view((CASES / "split.sp").read_text(), PORTS, top="demo_top", core="demo_core")
    lines = text.split("\n")
    assert "X0 clk_buffered CLK VDD VSS demo_buf_1" in lines
    assert "X2 OUT out_n VDD VSS demo_inv_1" in lines
    assert not any(line.endswith("demo_core") for line in lines)
    assert "a_in_clk_buffered [clk_buffered] [clk_buffered_d] fll_logic_events_in" in lines
    assert "a_in_RST_N [RST_N] [RST_N_d] fll_logic_events_in" in lines
    assert "a_core [clk_buffered_d RST_N_d] [out_n_d] null fll_logic_events" in lines
    assert "a_out_out_n [out_n_d] [out_n] fll_logic_events_out" in lines


def test_one_bridge_threshold_at_half_the_supply():
    assert "in_low={vdd/2} in_high={vdd/2}" in logic_events.BRIDGE_MODELS
    assert "out_high={vdd}" in logic_events.BRIDGE_MODELS


def test_cosim_view_fails_on_a_port_count_that_differs():
    with pytest.raises(ValueError, match="2 ports"):
        logic_events.cosim_view((CASES / "split.sp").read_text(), PORTS[:2], top="demo_top", core="demo_core")


def test_metered_view_moves_only_the_core_to_its_own_supply():
    text = logic_events.metered_view((CASES / "split.sp").read_text(), top="demo_top", core="demo_core")
    lines = text.split("\n")
    assert ".SUBCKT demo_top_metered OUT CLK RST_N VDD VSS VDD_CORE" in lines
    assert "X1 out_n clk_buffered RST_N VDD_CORE VSS demo_core" in lines
    assert "X2 OUT out_n VDD VSS demo_inv_1" in lines
    assert ".SUBCKT demo_core out_n clk rst_n VDD VSS" in lines


def test_two_core_instances_fail():
    text = (CASES / "split.sp").read_text().replace("X2 OUT out_n VDD VSS demo_inv_1", "X2 a b c VDD VSS demo_core")
    with pytest.raises(ValueError, match="2 instances"):
        logic_events.metered_view(text, top="demo_top", core="demo_core")


def test_clean_sdf_keeps_the_delays_and_drops_what_icarus_cannot_read():
    text = logic_events.clean_sdf((CASES / "core.raw.sdf").read_text())
    assert "(IOPATH A Y (0.0400:0.0500:0.0600) (0.0300:0.0350:0.0400))" in text
    assert "(IOPATH CLK Q (0.2000:0.2100:0.2200) (0.1900:0.2000:0.2100))" in text
    assert "INTERCONNECT" not in text and "TIMINGCHECK" not in text and "VOLTAGE" not in text
    assert '(CELLTYPE "demo_core")' not in text
    assert text.count("(") == text.count(")")


def test_sdf_without_typical_values_fails():
    raw = (CASES / "core.raw.sdf").read_text().replace("0.0400:0.0500:0.0600", "0.0400::0.0600")
    with pytest.raises(ValueError, match="typical"):
        logic_events.clean_sdf(raw)


def test_garbled_sdf_fails():
    with pytest.raises(ValueError):
        logic_events.clean_sdf("(DELAYFILE\n garbled\n")


def test_events_top_names_every_core_port_and_stops_without_its_sdf():
    text = logic_events.events_top(PORTS, core="demo_core")
    assert "input  clk" in text and "output out_n" in text
    assert "demo_core core (.out_n(out_n), .clk(clk), .rst_n(rst_n));" in text
    assert "$fatal" in text and '$sdf_annotate("demo_core.sdf", core);' in text
