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
