"""Reading the logic flow's reports: slack at both corners, route violations, the routed cells."""

import shutil
from pathlib import Path

import pytest

from fll import flow, netlists
from fll.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def section(corner, check, rows):
    lines = [f"Corner: {corner} {check}", "Group                                    Slack", "-" * 46]
    lines += [f"{group:<30}{slack:>16}" for group, slack in rows]
    return "\n".join(["", *lines, ""])


def report(slacks):
    """A corner report with one path group a section, from {(corner, check): slack}."""
    return "".join(section(corner, check, [("ref", slack)]) for (corner, check), slack in slacks.items())


def full(setup_slow=28.5, setup_fast=29.0, hold_slow=0.32, hold_fast=0.13):
    return {("slow", "setup"): setup_slow, ("slow", "hold"): hold_slow,
            ("fast", "setup"): setup_fast, ("fast", "hold"): hold_fast}


def test_known_report_gives_each_section_at_its_worst_group():
    sections = flow.read_corner_slack(case("corner_slack.rpt"))
    assert sections == {("slow", "setup"): 28.5904, ("slow", "hold"): 0.3123,
                        ("fast", "setup"): 29.0834, ("fast", "hold"): 0.1313}
    assert flow.worst_slacks(sections) == {"setup": (28.5904, "slow"), "hold": (0.1313, "fast")}


@pytest.mark.parametrize("slow, fast, worst", [(1.5, 2.5, (1.5, "slow")), (2.5, 1.5, (1.5, "fast"))])
def test_unequal_corners_give_the_worst_in_either_order(slow, fast, worst):
    setup = flow.worst_slacks(flow.read_corner_slack(report(full(setup_slow=slow, setup_fast=fast))))
    hold = flow.worst_slacks(flow.read_corner_slack(report(full(hold_slow=slow, hold_fast=fast))))
    assert setup["setup"] == worst
    assert hold["hold"] == worst


def test_negative_slack_is_kept_with_its_sign():
    worst = flow.worst_slacks(flow.read_corner_slack(report(full(hold_fast=-0.25, setup_slow=-1.75))))
    assert worst == {"setup": (-1.75, "slow"), "hold": (-0.25, "fast")}


def test_worst_group_within_a_section():
    text = section("slow", "setup", [("a", "3.0"), ("b", "-0.5"), ("c", "1.0")])
    text += report({key: value for key, value in full().items() if key != ("slow", "setup")})
    assert flow.read_corner_slack(text)[("slow", "setup")] == -0.5


@pytest.mark.parametrize("dropped", [("fast", "setup"), ("fast", "hold"), ("slow", "setup")])
def test_missing_corner_or_check_fails(dropped):
    slacks = full()
    del slacks[dropped]
    with pytest.raises(FlowError, match=f"no slack for {dropped[0]} {dropped[1]}"):
        flow.read_corner_slack(report(slacks))


def test_missing_fast_corner_fails():
    text = "".join(section("slow", check, [("ref", 1.0)]) for check in ("setup", "hold"))
    with pytest.raises(FlowError, match="no slack for fast setup, fast hold"):
        flow.read_corner_slack(text)


def test_section_without_groups_fails():
    text = report({key: value for key, value in full().items() if key != ("fast", "hold")})
    text += section("fast", "hold", [])
    with pytest.raises(FlowError, match="no slack for fast hold"):
        flow.read_corner_slack(text)


@pytest.mark.parametrize("old, new, message", [
    ("28.5904", "28.59.04", "is not a number"),
    ("28.5904", "nan", "is nan"),
    ("Corner: slow setup", "Corner: typ setup", "unknown section"),
    ("Group                                    Slack\n", "No paths found.\n", "expected the slack table"),
    ("clk_vco                                28.5904", "clk_vco", "unreadable line"),
])
def test_garbled_report_fails(old, new, message):
    text = case("corner_slack.rpt")
    assert old in text
    with pytest.raises(FlowError, match=message):
        flow.read_corner_slack(text.replace(old, new, 1))


def test_section_reported_twice_fails():
    text = case("corner_slack.rpt") + section("fast", "hold", [("ref", 0.2)])
    with pytest.raises(FlowError, match="fast hold is reported twice"):
        flow.read_corner_slack(text)


def test_text_before_any_section_fails():
    with pytest.raises(FlowError, match="outside a section"):
        flow.read_corner_slack("worst slack 1.0\n" + case("corner_slack.rpt"))


def test_empty_report_fails():
    with pytest.raises(FlowError, match="no slack for slow setup"):
        flow.read_corner_slack("")


def test_metrics_and_agreement_with_orfs():
    metrics = flow.read_metrics(case("report.json"), flow.ORFS_WORST.values())
    worst = flow.worst_slacks(flow.read_corner_slack(case("corner_slack.rpt")))
    flow.check_against_orfs(worst, metrics)


def test_worst_that_is_not_orfs_own_fails():
    # A report without the corner where hold is worst
    metrics = flow.read_metrics(case("report.json"), flow.ORFS_WORST.values())
    worst = flow.worst_slacks(flow.read_corner_slack(report(full(setup_slow=28.5904, hold_fast=0.3123,
                                                                 hold_slow=0.3123))))
    with pytest.raises(FlowError, match="worst hold slack 0.3123 ns .* differs from ORFS's 0.131256 ns"):
        flow.check_against_orfs(worst, metrics)


@pytest.mark.parametrize("text, message", [
    ('{"finish__timing__setup__ws": 1.0}', "no metric finish__timing__hold__ws"),
    ('{"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": "N/A"}', "is 'N/A'"),
    ('{"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": ', "not JSON"),
    ("[1, 2]", "not a table"),
])
def test_bad_metrics_fail(text, message):
    with pytest.raises(FlowError, match=message):
        flow.read_metrics(text, flow.ORFS_WORST.values())


def test_route_violations_are_the_final_iteration():
    assert flow.read_route_violations(case("route.log"), 0, "") == 0
    assert flow.read_route_violations(case("route_two.log"), 2, case("route_two_drc.rpt")) == 2


@pytest.mark.parametrize("log, metric, drc, message", [
    ("route.log", 5, "", "gives 0 violations, its metric 5"),
    ("route_two.log", 2, "", "the DRC report lists 0"),
    ("route.log", 0, "route_two_drc.rpt", "the DRC report lists 2"),
])
def test_route_counts_that_disagree_fail(log, metric, drc, message):
    with pytest.raises(FlowError, match=message):
        flow.read_route_violations(case(log), metric, case(drc) if drc else "")


@pytest.mark.parametrize("log, message", [
    ("[INFO DRT-0198] Complete detail routing.\n", "no violation count"),
    ("[INFO DRT-0199]   Number of violations = many.\n", "is not a number"),
    ("[INFO DRT-0199]   Number of violations = 1.5.\n", "is not a count"),
])
def test_garbled_route_log_fails(log, message):
    with pytest.raises(FlowError, match=message):
        flow.read_route_violations(log, 0, "")


def test_supply_pins_all_connected():
    assert flow.check_supply_pins(case("supply_pins.rpt")) == 4876


@pytest.mark.parametrize("text, message", [
    ("supply pins 4876, unconnected 2\n", "2 of 4876 supply pins have no net"),
    ("supply pins 0, unconnected 0\n", "counts no supply pin"),
    ("supply pins 4876\n", "unreadable supply report"),
    ("", "unreadable supply report"),
    ("supply pins 4876, unconnected 0\nsupply pins 10, unconnected 3\n", "unreadable supply report"),
])
def test_open_or_garbled_supply_report_fails(text, message):
    with pytest.raises(FlowError, match=message):
        flow.check_supply_pins(text)


def test_cells_are_flattened_like_the_layout():
    synthesized = flow.read_cells(case("synthesized.v"))
    assert synthesized == {"pin_buffer": "sg13g2_buf_2", "core/delay_first": "sg13g2_dlygate4sd3_1",
                           "core/_3_": "sg13g2_inv_1"}
    assert flow.read_cells(case("routed.v")) == synthesized
    assert flow.compare_cells(synthesized, flow.read_cells(case("routed.v"))) == []


PIN_BUFFER = " sg13g2_buf_2 pin_buffer (.A(A),\n    .X(n1));\n"


def routed(old, new):
    text = case("routed.v")
    assert old in text
    return flow.read_cells(text.replace(old, new))


def test_added_cell_is_listed():
    added = routed(PIN_BUFFER, PIN_BUFFER + " sg13g2_buf_1 hold1 (.A(n2),\n    .X(n1));\n")
    assert flow.compare_cells(flow.read_cells(case("synthesized.v")), added) == ["hold1"]


@pytest.mark.parametrize("old, new, message", [
    (PIN_BUFFER, "", "lost 1 and changed 0 synthesized cells: pin_buffer"),
    ("sg13g2_dlygate4sd3_1", "sg13g2_buf_1",
     r"changed 1 .*core/delay_first \(sg13g2_dlygate4sd3_1 became sg13g2_buf_1\)"),
])
def test_lost_or_resized_cell_fails(old, new, message):
    with pytest.raises(FlowError, match=message):
        flow.compare_cells(flow.read_cells(case("synthesized.v")), routed(old, new))


@pytest.mark.parametrize("text, message", [
    ("", "holds no module"),
    ("module other(a);\n  sg13g2_inv_1 x (.A(a));\nendmodule\n", "no module fll_logic"),
    ("module fll_logic(a);\n  sg13g2_inv_1 x (.A(a));\n", "has no end"),
    ("module fll_logic(a);\n  input a;\nendmodule\n", "holds no cell"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(FlowError, match=message):
        flow.read_cells(text)


def finished_run(folder, **replace):
    """A work folder as ORFS leaves it, from the cases, with some files swapped or left out (None)."""
    files = {"reports/6_corner_slack.rpt": "corner_slack.rpt", "logs/6_report.json": "report.json",
             "logs/5_2_route.json": "route.json", "logs/5_2_route.log": "route.log",
             "reports/5_route_drc.rpt": "", "results/6_final.v": "routed.v",
             "reports/6_supply_pins.rpt": "supply_pins.rpt"}
    files.update(replace)
    for name, source in files.items():
        if source is None:
            continue
        kind, file_name = name.split("/")
        target = folder / kind / flow.RUN_PATH / file_name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source:
            shutil.copy(CASES / source, target)
        else:
            target.write_text("")
    return folder


def test_figures_of_a_finished_run(tmp_path):
    found = flow.figures(finished_run(tmp_path), CASES / "synthesized.v")
    assert found == {"setup_slack_ns": 28.5904, "hold_slack_ns": 0.1313,
                     "setup_slack_slow_ns": 28.5904, "hold_slack_slow_ns": 0.3123,
                     "setup_slack_fast_ns": 29.0834, "hold_slack_fast_ns": 0.1313,
                     "route_violations": 0, "added_cells": 0}


@pytest.mark.parametrize("missing", ["reports/6_corner_slack.rpt", "logs/6_report.json", "logs/5_2_route.json",
                                     "logs/5_2_route.log", "reports/5_route_drc.rpt", "results/6_final.v",
                                     "reports/6_supply_pins.rpt"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(FlowError, match="can't read"):
        flow.figures(finished_run(tmp_path, **{missing: None}), CASES / "synthesized.v")


def simulated_view(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "view.sp"))
    monkeypatch.setattr(flow, "KIT_SPICE", CASES / "kit.spice")


def test_main_prints_figures_from_reports(tmp_path, monkeypatch, capsys):
    finished_run(tmp_path)
    simulated_view(monkeypatch)
    monkeypatch.setattr(flow, "NETLIST", CASES / "synthesized.v")
    assert flow.main(["--work", str(tmp_path), "--reports-only"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 28.5904" in out
    assert "hold_slack_ns = 0.1313" in out
    assert "route_violations = 0" in out


def test_main_prints_no_figure_when_a_report_is_garbled(tmp_path, monkeypatch, capsys):
    finished_run(tmp_path)
    simulated_view(monkeypatch)
    monkeypatch.setattr(flow, "NETLIST", CASES / "synthesized.v")
    slack = tmp_path / "reports" / flow.RUN_PATH / "6_corner_slack.rpt"
    slack.write_text(slack.read_text().replace("0.1313", "0.13x"))
    assert flow.main(["--work", str(tmp_path), "--reports-only"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "is not a number" in captured.err


def fake_orfs(tmp_path, monkeypatch, recipe):
    """An ORFS stand-in whose finish target runs recipe."""
    stage = tmp_path / "orfs"
    stage.mkdir()
    (stage / "Makefile").write_text(f"finish:\n\t@{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(stage))
    simulated_view(monkeypatch)
    monkeypatch.setattr(flow, "NETLIST", CASES / "synthesized.v")


def test_failed_flow_step_prints_no_figure(tmp_path, monkeypatch, capsys):
    fake_orfs(tmp_path, monkeypatch, "echo '[ERROR DRT-0001] routing failed'; exit 2")
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "exit code 2" in captured.err
    assert "routing failed" in captured.err


def test_stale_reports_are_cleared_before_a_run(tmp_path, monkeypatch, capsys):
    fake_orfs(tmp_path, monkeypatch, "true")
    work = finished_run(tmp_path / "work")
    assert flow.main(["--work", str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "can't read" in captured.err


def check_view(view):
    return flow.check_simulated_view(CASES / "synthesized.v", view, CASES / "kit.spice")


def test_simulated_view_holds_the_netlists_cells(tmp_path):
    # The pin buffer and the core as one d_cosim instance
    assert check_view(CASES / "view.sp") == 2


@pytest.mark.parametrize("old, new, message", [
    ("X0 n1 A VDD", "X0 A n1 VDD", "differs"),
    ("+ VSS sg13g2_buf_2", "+ VSS sg13g2_inv_1", "differs"),
    ("a_core", "X1 n2 n1 VDD VSS sg13g2_buf_2\na_core", "differs"),
    ("X0 n1 A VDD\n+ VSS sg13g2_buf_2\n", "", "differs"),
    ("sg13g2_buf_2\na_core", "sg13g2_buf_8\na_core", "does not define sg13g2_buf_8"),
    ("X0 n1 A VDD", "X0 n1 VDD", "connects 3 nets to the 4 pins of sg13g2_buf_2"),
    (".SUBCKT fll_logic", ".SUBCKT other", "no subcircuit fll_logic"),
])
def test_simulated_view_that_differs_or_is_unreadable_fails(tmp_path, old, new, message):
    text = case("view.sp")
    assert old in text
    view = tmp_path / "view.sp"
    view.write_text(text.replace(old, new))
    with pytest.raises(netlists.NetlistError, match=message):
        check_view(view)


def test_simulated_view_is_checked_before_the_flow_runs(tmp_path, monkeypatch, capsys):
    view = tmp_path / "cells.spice"
    view.write_text(case("view.sp").replace("X0 n1 A VDD", "X0 A n1 VDD"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(view))
    monkeypatch.setattr(flow, "NETLIST", CASES / "synthesized.v")
    monkeypatch.setattr(flow, "KIT_SPICE", CASES / "kit.spice")
    monkeypatch.setattr(flow, "run_flow", lambda work, cores: pytest.fail("the flow ran"))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""
