from pathlib import Path

import pytest

from fll import lock_run


def deck_and_netlist(tmp_path):
    (tmp_path / "block.sp").write_text(".subckt block_core A\n.ends\n.subckt block A B\nx1 A block_core\n.ends\n")
    (tmp_path / "top.sp").write_text(".subckt top A\nx1 A 0 block\n.ends\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.lib models.lib mos_tt\n.include block.sp\n.include top.sp\n.include sg13g2_stdcell.spice\n"
                    ".param duty=0.5\nx1 a top\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt block A B\n.ends\n")
    return deck, netlist


def test_compose_takes_blocks_from_the_netlist_and_puts_the_header_last(tmp_path):
    deck, netlist = deck_and_netlist(tmp_path)
    lines = lock_run.compose(deck, "header.spice", netlist).split("\n")
    assert f".include {tmp_path / 'top.sp'}" in lines
    assert not any("block.sp" in line or ".lib" in line or "stdcell" in line for line in lines)
    assert lines.index(".param duty=0.5") < lines.index(".include header.spice") < lines.index(f".include {netlist}")
    assert lines[0].startswith("*") and lines[-2] == ".end"


def test_figures_reads_each_named_value():
    assert lock_run.figures("a = 1.5\nb = -2e-3\nc = 7\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}


def test_a_missing_figure_fails():
    with pytest.raises(lock_run.RunError, match="b"):
        lock_run.figures("a = 1.5\n", ["a", "b"])


def test_a_figure_printed_twice_fails():
    with pytest.raises(lock_run.RunError, match="twice"):
        lock_run.figures("a = 1.5\na = 1.6\n", ["a"])


def test_a_garbled_figure_fails():
    with pytest.raises(lock_run.RunError, match="not a number"):
        lock_run.figures("a = 1.5x\n", ["a"])


def test_rusage_reads_the_step_counts_and_fails_without_them():
    text = "Transient timepoints = 120\nAccepted timepoints = 100\nRejected timepoints = 20\nTransient iterations = 300\n"
    assert lock_run.rusage(text) == {"time_points": 120, "rejected_points": 20, "iterations": 300}
    with pytest.raises(lock_run.RunError, match="Rejected"):
        lock_run.rusage(text.replace("Rejected", "Dropped"))


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 3e-07",
                                  "Instance: a.xdut.xlogic.a_core   Message: WARNING: output scheduled with impossible delay",
                                  "SDF ERROR: core.sdf:8: Chosen value not defined."])
def test_failure_lines_are_caught(line):
    assert lock_run.FAILURES.search(line)


def test_a_reversal_is_counted_and_not_taken_for_a_failure():
    line = "Error: time reversal (4.7425e-07->4.741812e-07) in Icarus Shim VPI!"
    assert not lock_run.FAILURES.search(line)
    behind = "Instance: a.xdut.xlogic.a_core   Message: XSPICE time is behind vtime:"
    assert not lock_run.FAILURES.search(behind)
    assert len(lock_run.REVERSAL.findall(f"{line}\nx = 1\n{line}\n{behind}\n")) == 3
    assert lock_run.FAILURES.search("Error: unknown subckt: x1 a b c")


def test_harmless_lines_pass():
    for line in ["Override trtol to 7 for xspice 'A' devices", "idd_loop_ua = 170.2", "Note: Starting dynamic gmin stepping"]:
        assert not lock_run.FAILURES.search(line)


def test_events_without_a_liberty_corner_fail(tmp_path):
    with pytest.raises(lock_run.RunError, match="sf"):
        lock_run.prepare_events(tmp_path, "sf")


def test_events_link_the_corner_delays(tmp_path, monkeypatch):
    events, sdf = tmp_path / "events.vvp", tmp_path / "core.{}.sdf"
    events.write_text("vvp")
    Path(str(sdf).format("slow_1p08V_125C")).write_text("slow")
    monkeypatch.setattr(lock_run, "EVENTS", events)
    monkeypatch.setattr(lock_run, "SDF", sdf)
    folder = tmp_path / "run"
    folder.mkdir()
    lock_run.prepare_events(folder, "ss")
    assert (folder / "fll_logic_core.sdf").read_text() == "slow"
    assert (folder / "events.vvp").read_text() == "vvp"
    with pytest.raises(lock_run.RunError, match="missing"):
        lock_run.prepare_events(folder, "ff")


def test_a_deck_that_includes_a_missing_file_fails(tmp_path):
    deck, netlist = deck_and_netlist(tmp_path)
    deck.write_text(deck.read_text().replace(".include top.sp", ".include absent.sp"))
    with pytest.raises(lock_run.RunError, match="absent.sp"):
        lock_run.compose(deck, "header.spice", netlist)
