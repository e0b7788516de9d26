import importlib.util
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "crossings"
spec = importlib.util.spec_from_file_location("crossings", Path(__file__).parents[1] / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_the_corners_are_the_files_own_in_order():
    names = [corner["name"] for corner in crossings.crossings(CASES / "crossings.toml")]
    assert names == ["slow_cold_bcs", "fast_hot_low_wcs"]


def test_a_corner_without_a_supply_fails(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text((CASES / "crossings.toml").read_text().replace("vdd = 1.08\n", "", 1))
    with pytest.raises(ValueError, match="slow_cold_bcs lacks vdd"):
        crossings.crossings(config)


def test_a_configuration_with_no_corners_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('include = "signoff/fll.toml"\n')
    with pytest.raises(ValueError, match="no"):
        crossings.crossings(config)


def test_a_met_run_keeps_every_figure_as_printed():
    run = crossings.read_run(CASES, "buffer_loop", "slow_cold_bcs")
    assert not run.failed
    assert run.figures == {"ugf_hz": "1.8281e+06", "ph_ugf": "-98.313", "phase_margin_deg": "81.687",
                           "dc_gain_db": "64.761"}
    assert run.netlist == "schematic"
    assert run.rows == [("buffer_phase_margin", "met on the schematic",
                         "81.6874 deg (at least 60) at slow_cold_bcs")]
    assert run.misses == []


def test_a_missed_row_is_a_miss_and_not_a_failure():
    run = crossings.read_run(CASES, "buffer_loop", "fast_hot_low_wcs")
    assert not run.failed
    assert [row[0] for row in run.misses] == ["buffer_phase_margin"]
    assert run.figures["phase_margin_deg"] == "54.5"


def test_sample_ranges_are_read_as_one_figure():
    run = crossings.read_run(CASES, "mismatch", "slow_cold_bcs")
    assert not run.failed
    assert run.figures["f_error_pct"] == "0.0095706..0.49387(sigma 0.342)"
    assert run.figures["amp_os_mv"] == "-0.7488..-0.0439(sigma 0.498)"


def test_a_figure_printed_more_than_once_is_read_as_its_range():
    run = crossings.read_run(CASES, "vco_temp", "fast_hot_low_wcs")
    assert not run.failed
    assert run.figures["tp"] == "6.2265e-07..1.2846e-06"
    assert run.figures["f27_mhz"] == "16"


def test_failed_simulations_are_failures():
    run = crossings.read_run(CASES, "mismatch", "fast_hot_low_wcs")
    assert run.failed
    assert any("3 of 3 runs failed" in problem for problem in run.problems)
    assert "row mismatch_error not measured" in run.problems


def test_a_garbled_figure_fails_the_run():
    run = crossings.read_run(CASES, "startup", "slow_cold_bcs")
    assert run.failed
    assert "vx_v=0.5l2" in run.problems[0]


def test_a_run_without_exit_status_stopped():
    run = crossings.read_run(CASES, "startup", "fast_hot_low_wcs")
    assert run.failed
    assert "stopped before it finished (no exit status)" in run.problems


def test_a_missing_log_is_a_run_that_was_not_made():
    run = crossings.read_run(CASES, "vco_temp", "slow_cold_bcs")
    assert run.failed
    assert run.problems == ["not run (no log)"]


def test_exit_status_1_without_a_miss_fails(tmp_path):
    for suffix in ("log", "status"):
        shutil.copy(CASES / f"buffer_loop.slow_cold_bcs.{suffix}", tmp_path / f"buffer_loop.slow_cold_bcs.{suffix}")
    (tmp_path / "buffer_loop.slow_cold_bcs.status").write_text("1\n")
    run = crossings.read_run(tmp_path, "buffer_loop", "slow_cold_bcs")
    assert run.problems == ["exit status 1 with no missed row"]


def test_an_empty_log_fails(tmp_path):
    (tmp_path / "lock.slow_cold_bcs.log").write_text("")
    (tmp_path / "lock.slow_cold_bcs.status").write_text("0\n")
    assert crossings.read_run(tmp_path, "lock", "slow_cold_bcs").problems == ["no figures in the log"]


def test_the_page_lists_misses_and_failures_and_the_command_fails(tmp_path):
    out = tmp_path / "crossings.rst"
    code = crossings.main(["report", "--config", str(CASES / "crossings.toml"), "--runs", str(CASES),
                           "--benches", "buffer_loop mismatch startup vco_temp", "--out", str(out)])
    text = out.read_text()
    assert code == 1
    misses = text.split("These rows were missed:")[1].split("These runs failed")[0]
    assert "buffer_phase_margin" in misses and "fast_hot_low_wcs" in misses and "54.5 deg" in misses
    assert "mismatch_error" not in misses
    failures = text.split("These runs failed")[1].split("Figures")[0]
    for bench in ("mismatch", "startup", "vco_temp"):
        assert f"   * - {bench}" in failures
    assert "   * - buffer_loop" not in failures
    figures = text.split("Figures\n-------")[1]
    assert "     - 81.687\n     - 54.5" in figures


def test_a_clean_set_of_runs_passes(tmp_path):
    out = tmp_path / "crossings.rst"
    config = tmp_path / "one.toml"
    config.write_text((CASES / "crossings.toml").read_text().split("[[corner]]\nname = \"fast_hot_low_wcs\"")[0])
    code = crossings.main(["report", "--config", str(config), "--runs", str(CASES), "--benches", "buffer_loop",
                           "--out", str(out)])
    assert code == 0
    assert "Every run finished and every row was met." in out.read_text()


def copy_run(tmp_path, bench, crossing):
    for suffix in ("log", "status"):
        shutil.copy(CASES / f"{bench}.{crossing}.{suffix}", tmp_path / f"{bench}.{crossing}.{suffix}")
    cells = tmp_path / f"{bench}.{crossing}" / "spec" / bench / crossing / "cells.spice"
    cells.parent.mkdir(parents=True)
    return cells


def test_an_extracted_block_is_named_in_the_netlist(tmp_path):
    cells = copy_run(tmp_path, "buffer_loop", "slow_cold_bcs")
    cells.write_text("* The cells of bench buffer_loop\n* fvc_pair, extracted by Magic\n.subckt fvc_pair VDD VSS\n")
    assert crossings.read_run(tmp_path, "buffer_loop", "slow_cold_bcs").netlist == "schematic, extracted fvc_pair"


def test_a_cell_file_without_extraction_leaves_the_schematic(tmp_path):
    cells = copy_run(tmp_path, "buffer_loop", "slow_cold_bcs")
    cells.write_text("* The cells of bench buffer_loop\n.subckt buffer VDD VSS IN OUT IB\n")
    assert crossings.read_run(tmp_path, "buffer_loop", "slow_cold_bcs").netlist == "schematic"


def test_figures_left_out_of_the_summary_come_from_the_command_log():
    run = crossings.read_run(CASES, "lock", "fast_cold_high_bcs")
    assert not run.failed
    assert run.figures == {"f_locked_mhz": "16.002", "t_lock_us": "4.0001", "overshoot_pct": "10.567",
                           "model_f_locked_mhz": "15.9989", "model_error_pct": "-0.0161394"}


def copy_lock_run(tmp_path):
    shutil.copytree(CASES / "lock.fast_cold_high_bcs", tmp_path / "lock.fast_cold_high_bcs")
    for suffix in ("log", "status"):
        shutil.copy(CASES / f"lock.fast_cold_high_bcs.{suffix}", tmp_path / f"lock.fast_cold_high_bcs.{suffix}")
    return tmp_path / "lock.fast_cold_high_bcs" / "spec" / "lock" / "fast_cold_high_bcs" / "command.log"


def test_left_out_figures_without_the_command_log_fail(tmp_path):
    copy_lock_run(tmp_path).unlink()
    run = crossings.read_run(tmp_path, "lock", "fast_cold_high_bcs")
    assert run.failed
    assert "left out 2 figures and there is no" in run.problems[0]


SUMMARY_FIGURES = "f_locked_mhz = 16.0015\nt_lock_us = 4.0001\novershoot_pct = 10.5674\n"


@pytest.mark.parametrize("others", [
    "",
    "model_error_pct = -0.0161394\n",
    "model_f_locked_mhz = 15.9989\nmodel_error_pct = -0.0161394\nvctrl_locked_v = 0.36882\n",
])
def test_left_out_figures_must_match_the_count(tmp_path, others):
    copy_lock_run(tmp_path).write_text(SUMMARY_FIGURES + others)
    run = crossings.read_run(tmp_path, "lock", "fast_cold_high_bcs")
    assert run.failed
    assert "left out 2 figures" in run.problems[0]


def test_a_garbled_count_fails(tmp_path):
    copy_lock_run(tmp_path)
    summary = tmp_path / "lock.fast_cold_high_bcs.log"
    summary.write_text(summary.read_text().replace("and 2 more", "and two more"))
    assert crossings.read_run(tmp_path, "lock", "fast_cold_high_bcs").failed
