from pathlib import Path

import pytest

import importlib.util

CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("logic_spice", Path(__file__).parents[1] / "scripts" / "logic_spice.py")
logic_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_spice)


def finish(tmp_path, spice="cells.spice", raw="demo.raw.sp"):
    return logic_spice.finish(CASES / raw, CASES / "demo.v", CASES / "cells.v", CASES / spice, tmp_path / "out.sp")


def test_supplies_are_added_and_ports_follow_the_verilog_header(tmp_path):
    lines = finish(tmp_path).split("\n")
    assert lines[1] == ".SUBCKT demo OUT IN_A IN_B VDD VSS"
    assert "X0 n_1 IN_A IN_B VDD VSS demo_nand2_1" in lines
    assert "X1 OUT n_1 VDD VSS demo_inv_1" in lines


def test_a_jumper_merges_its_two_nets(tmp_path):
    text = finish(tmp_path)
    assert "n_2" not in text
    assert not any(line.startswith("V") for line in text.split("\n"))


def test_swapped_kit_pins_fail_the_build(tmp_path):
    with pytest.raises(ValueError, match="demo_nand2_1"):
        finish(tmp_path, spice="cells_swapped.spice")


def test_a_cell_that_is_not_in_the_kit_fails(tmp_path):
    raw = tmp_path / "other.raw.sp"
    raw.write_text((CASES / "demo.raw.sp").read_text().replace("demo_inv_1", "other_inv_1"))
    with pytest.raises(ValueError, match="not a kit cell"):
        logic_spice.finish(raw, CASES / "demo.v", CASES / "cells.v", CASES / "cells.spice", tmp_path / "out.sp")


def test_a_missing_netlist_fails():
    assert logic_spice.main(["finish", "--raw", str(CASES / "absent.sp"), "--netlist", str(CASES / "demo.v"),
                             "--verilog", str(CASES / "cells.v"), "--spice", str(CASES / "cells.spice"),
                             "--out", "/dev/null"]) == 1


def test_stubs_keep_the_verilog_port_order(tmp_path):
    logic_spice.write_stubs(CASES / "cells.v", tmp_path / "stubs.v")
    text = (tmp_path / "stubs.v").read_text()
    assert "module demo_nand2_1 (Y, A, B);" in text
    assert "    output Y;" in text


def finish_with_top(tmp_path, instance):
    """The demo netlist with a top module that places demo once."""
    raw = tmp_path / "top.raw.sp"
    raw.write_text((CASES / "demo.raw.sp").read_text() + f".SUBCKT top A B Y\n{instance}\n.ENDS top\n")
    netlist = tmp_path / "top.v"
    netlist.write_text((CASES / "demo.v").read_text() + "module top(Y, A, B);\nendmodule\n")
    return logic_spice.finish(raw, netlist, CASES / "cells.v", CASES / "cells.spice", tmp_path / "out.sp").split("\n")


def test_an_instance_of_an_own_module_follows_its_header_order_and_gets_supplies(tmp_path):
    lines = finish_with_top(tmp_path, "X9 A B Y demo")
    assert ".SUBCKT top Y A B VDD VSS" in lines
    assert "X9 Y A B VDD VSS demo" in lines


def test_an_own_module_placed_with_too_few_nets_fails(tmp_path):
    with pytest.raises(ValueError, match="ports of demo"):
        finish_with_top(tmp_path, "X9 A B demo")


def test_nets_that_differ_only_in_case_fail(tmp_path):
    raw = tmp_path / "case.raw.sp"
    raw.write_text((CASES / "demo.raw.sp").read_text().replace("X1 OUT n.2 demo_inv_1", "X1 OUT out demo_inv_1"))
    with pytest.raises(ValueError, match="only in case"):
        logic_spice.finish(raw, CASES / "demo.v", CASES / "cells.v", CASES / "cells.spice", tmp_path / "out.sp")
