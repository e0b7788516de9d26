"""The logic bench's reader, and each of its checks firing on a broken copy of the logic."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fll import logic_bench
from fll.logic_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
BENCHES = {"bench": ROOT / "benches" / "logic_bench.sv", "reset_test": ROOT / "benches" / "logic_reset.sv"}
CLEAN_COVERAGE = {"ref_period_ps": 500000, "ref_high_ps": 150000, "vco_period_ps": 62380, "samples": 946,
                  "resets": 4, "ref_periods": 46, "vco_periods": 365, "divided_periods": 46,
                  "ratio_intervals": 42, "shares": 84}


def bench_text(failed=None, checked=None, details=(), end=True, tag="logic_bench"):
    """Output of a bench run: its fail lines, coverage, counts and end marker."""
    counts = {check: 0 for check in logic_bench.CHECKS} if tag == "logic_bench" else {"unknown_outputs": 0}
    counts.update(failed or {})
    coverage = dict(CLEAN_COVERAGE if tag == "logic_bench" else
                    {"resets": 2, "samples_in_reset": 52, "samples_after_release": 218}, **(checked or {}))
    lines = [f"{tag}: fail {check} at {time} ns: {detail}" for check, time, detail in details]
    lines += [f"{tag}: checked {item} {value}" for item, value in coverage.items()]
    lines += [f"{tag}: failed {check} {value}" for check, value in counts.items()]
    if end:
        lines.append(f"{tag}: end")
    lines.append("benches/logic_bench.sv:305: $finish called at 26000000 (1ps)")
    return "\n".join(lines) + "\n"


def read(text, tag="logic_bench"):
    if tag == "logic_bench":
        return logic_bench.read_run(text, tag, logic_bench.CHECKS, logic_bench.BENCH_COVERAGE)
    return logic_bench.read_run(text, tag, ("unknown_outputs",), logic_bench.RESET_COVERAGE)


# Reader

def test_a_clean_run_counts_nothing():
    run = read(bench_text())
    assert run.total() == 0
    assert run.checked["shares"] == 84
    assert run.details == []


def test_a_count_of_two_is_read_as_two():
    details = [("model_mismatch", "1445.971", "B_RESET2 is 1, the model gives 0"),
               ("model_mismatch", "1695.491", "B_SHARE1 is 1, the model gives 0")]
    run = read(bench_text({"model_mismatch": 2}, details=details))
    assert run.failed["model_mismatch"] == 2
    assert run.total() == 2
    assert run.details[1] == ("model_mismatch", 1695.491, "B_SHARE1 is 1, the model gives 0")


def test_counts_of_several_checks_add_up():
    run = read(bench_text({"divide_ratio": 51, "early_share": 3}))
    assert run.total() == 54


def test_missing_output_fails():
    with pytest.raises(BenchError, match="printed nothing"):
        read("")


def test_missing_end_marker_fails():
    with pytest.raises(BenchError, match="end marker"):
        read(bench_text(end=False))


def test_a_garbled_line_fails():
    text = bench_text().replace("failed early_share 0", "failed early_share two")
    with pytest.raises(BenchError, match="not a count"):
        read(text)
    with pytest.raises(BenchError, match="garbled"):
        read(bench_text().replace("checked shares 84", "checked shares"))
    with pytest.raises(BenchError, match="garbled"):
        read(bench_text().replace("logic_bench: failed early_share", "logic_bench:failed early_share"))
    details = [("early_share", "12.5.1", "A1 shares without a whole period of charge")]
    with pytest.raises(BenchError, match="garbled"):
        read(bench_text({"early_share": 1}, details=details))


def test_a_missing_count_fails():
    text = bench_text().replace("logic_bench: failed divide_ratio 0\n", "")
    with pytest.raises(BenchError, match="no count for divide_ratio"):
        read(text)


def test_a_count_printed_twice_fails():
    text = bench_text().replace("logic_bench: end", "logic_bench: failed divide_ratio 0\nlogic_bench: end")
    with pytest.raises(BenchError, match="twice"):
        read(text)


def test_a_line_after_the_end_marker_fails():
    with pytest.raises(BenchError, match="after the end marker"):
        read(bench_text() + "logic_bench: failed model_mismatch 1\n")


def test_an_unknown_check_fails():
    with pytest.raises(BenchError, match="unknown check"):
        read(bench_text().replace("failed early_share", "failed late_share"))


def test_a_failure_shown_under_a_zero_count_fails():
    with pytest.raises(BenchError, match="fired but counts 0"):
        read(bench_text(details=[("early_share", "12.5", "A1 shares without a whole period of charge")]))


def test_too_little_stimulus_fails():
    with pytest.raises(BenchError, match="3 resets checked"):
        read(bench_text(checked={"resets": 3}))
    with pytest.raises(BenchError, match="how many divided_periods"):
        read(bench_text().replace("logic_bench: checked divided_periods 46\n", ""))


def test_a_simulator_message_voids_the_run():
    with pytest.raises(BenchError, match="the run says"):
        read("VVP error: out of memory\n" + bench_text())


def test_the_reset_test_reads_its_unknown_outputs():
    details = [("unknown_outputs", "600.006", "A_CHARGE1 is x in reset"),
               ("unknown_outputs", "600.006", "A_CHARGE2 is x in reset"),
               ("unknown_outputs", "2287.011", "A_RESET1 is z after release")]
    run = read(bench_text({"unknown_outputs": 3}, details=details, tag="logic_reset"), "logic_reset")
    assert run.failed == {"unknown_outputs": 3}
    with pytest.raises(BenchError, match="end marker"):
        read(bench_text(end=False, tag="logic_reset"), "logic_reset")


def test_stimulus_other_than_the_case_fails():
    run = read(bench_text())
    logic_bench.check_stimulus(run, "duty30")
    with pytest.raises(BenchError, match="ref_high_ps 150000, not 350000"):
        logic_bench.check_stimulus(run, "duty70")


# Figures

def runs_with(rtl_failures, netlist_failures):
    runs = {}
    for view, count in (("rtl", rtl_failures), ("netlist", netlist_failures)):
        for case in logic_bench.CASES:
            failed = {"model_mismatch": count} if case == "duty70" else {}
            runs[view, case] = read(bench_text(failed))
    return runs


def test_figures_add_up_over_views_and_cases():
    reset = read(bench_text(tag="logic_reset"), "logic_reset")
    for rtl, netlist in ((2, 0), (0, 2)):
        found = logic_bench.figures(runs_with(rtl, netlist), reset)
        assert found["failures"] == 2
        assert found["failures_rtl"] == rtl
        assert found["failures_netlist"] == netlist
        assert found["failures_model_mismatch"] == 2
        assert found["unknown_outputs"] == 0


def test_figures_need_every_run():
    runs = runs_with(0, 0)
    del runs["netlist", "ref_step"]
    with pytest.raises(BenchError, match="no run for netlist ref_step"):
        logic_bench.figures(runs, read(bench_text(tag="logic_reset"), "logic_reset"))


# The command

def spice_view(folder):
    """The built cell netlist's own transistor view, which matches it."""
    built = ROOT / "build" / "logic" / "fll_logic_transistor.sp"
    assert built.is_file(), "run make logic first"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    view = folder / "fll_logic.spice"
    view.write_text(kit.read_text() + built.read_text())
    return view


def test_a_missing_compiler_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "COMPILER", "nokit-iverilog")
    assert logic_bench.main(["--out", str(tmp_path), "--spice", str(spice_view(tmp_path))]) == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "nokit-iverilog is not on PATH" in err


def test_a_failed_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "SIMULATOR", "false")
    assert logic_bench.main(["--out", str(tmp_path), "--spice", str(spice_view(tmp_path))]) == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "exit 1" in err


def test_a_run_without_end_marker_prints_no_figure(tmp_path, monkeypatch, capsys):
    simulator = tmp_path / "short_vvp"
    simulator.write_text("#!/bin/sh\necho 'logic_bench: checked samples 944'\n")
    simulator.chmod(0o755)
    monkeypatch.setattr(logic_bench, "SIMULATOR", str(simulator))
    assert logic_bench.main(["--out", str(tmp_path / "run"), "--spice", str(spice_view(tmp_path))]) == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "end marker" in err


def test_a_clean_command_prints_its_figures(tmp_path, capsys):
    assert logic_bench.main(["--out", str(tmp_path / "run"), "--spice", str(spice_view(tmp_path))]) == 0
    out, _ = capsys.readouterr()
    assert "failures = 0\n" in out
    assert "unknown_outputs = 0\n" in out
    assert "fll_logic of the SPICE netlist: 19 instances as in the cell netlist" in out


def test_a_command_without_its_spice_netlist_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert logic_bench.main(["--out", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "no run folder or SPICE netlist" in err


# Each check fires on a broken copy of the logic

def kit_verilog():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"


def broken_copy(folder, patch=None):
    """rtl/ copied into the folder, patched, and synthesized there as make logic does."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=folder, check=True)
    logic = folder / "build" / "logic"
    logic.mkdir(parents=True)
    subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_spice.py"), "stubs", "--verilog",
                    str(kit_verilog() / "sg13g2_stdcell.v"), "--out", str(logic / "cell_stubs.v")], check=True)
    subprocess.run(["yosys", "-q", "-c", "rtl/synth.tcl", "-l", "build/logic/synth.log"], cwd=folder, check=True)
    return folder / "rtl", logic / "fll_logic.v"


def bench_runs(tmp_path, patch=None):
    rtl, netlist = broken_copy(tmp_path / "copy", patch)
    return logic_bench.run_all(tmp_path / "run", rtl, netlist, **BENCHES)


def bench_counts(tmp_path, patch=None):
    """{view: {check: failures over the cases}}, with the reset test's count under netlist."""
    runs, reset = bench_runs(tmp_path, patch)
    counts = {view: {check: sum(runs[view, case].failed[check] for case in logic_bench.CASES)
                     for check in logic_bench.CHECKS} for view in logic_bench.VIEWS}
    counts["netlist"]["unknown_outputs"] = reset.failed["unknown_outputs"]
    print(patch, counts)
    return counts


def test_a_clean_copy_passes(tmp_path):
    counts = bench_counts(tmp_path)
    assert all(count == 0 for view in counts.values() for count in view.values())


@pytest.mark.parametrize("patch, check", [
    ("divide_by_seven.patch", "divide_ratio"),
    ("reset_in_share_window.patch", "share_reset_overlap"),
    ("charge2_buffer.patch", "charging_capacitors"),
    ("share_after_start.patch", "early_share"),
    ("reference_from_b.patch", "model_mismatch"),
])
def test_each_check_fires_on_rtl_and_netlist(tmp_path, patch, check):
    counts = bench_counts(tmp_path, patch)
    assert counts["rtl"][check] > 0
    assert counts["netlist"][check] > 0


def test_the_reset_test_fires_on_a_flip_flop_without_reset(tmp_path):
    counts = bench_counts(tmp_path, "toggle_without_reset.patch")
    assert counts["netlist"]["unknown_outputs"] > 0


def test_a_flip_flop_without_reset_that_clocks_define_is_caught_in_every_case(tmp_path):
    # A listed miss of the reset test, which sees no x here; the bench's fourth
    # reset falls in REF high at every duty, so every case finds the share in reset
    runs, reset = bench_runs(tmp_path, "valid_without_reset.patch")
    assert reset.failed["unknown_outputs"] == 0
    for run in runs.values():
        assert run.failed["share_reset_overlap"] > 0
