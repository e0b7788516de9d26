"""fll_logic through the kit's ORFS flow: worst slack of both corners and detailed route's violations."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from fll import netlists, report

ROOT = Path.cwd()
CONFIG = ROOT / "flow" / "config.mk"
NETLIST = ROOT / "build" / "logic" / "fll_logic.v"
# The loop's own view of the logic, read when signoff hands over none
LOOP_VIEW = ROOT / "build" / "logic" / "fll_logic_cosim.sp"
KIT_SPICE = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
RUN_PATH = Path("ihp-sg13g2") / "fll_logic" / "base"
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
MAX_CORES = 2

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ORFS_WORST = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
ROUTE_METRIC = "detailedroute__route__drc_errors"
# The corner report has four digits, ORFS's metrics six
AGREEMENT_NS = 1e-4

SECTION = re.compile(r"^Corner: (\S+) (\S+)$")
TABLE_HEAD = re.compile(r"^Group\s+Slack$")
TABLE_RULE = re.compile(r"^-+$")
GROUP = re.compile(r"^(\S+)\s+(\S+)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
SUPPLY_PINS = re.compile(r"^supply pins (\d+), unconnected (\d+)$")
MODULE = re.compile(r"^\s*module\s+([A-Za-z_]\w*)\s*\(", re.M)
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


class FlowError(ValueError):
    """The flow failed, or its reports can't give the figures."""


def number(text, what):
    return report.number(text, what, FlowError)


def read_corner_slack(text):
    """{(corner, check): worst slack in ns} from the corner report, each section's groups at its worst."""
    sections = {}
    current = None
    state = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            if state == "rows":
                current = None
            continue
        found = SECTION.match(line)
        if found:
            corner, check = found.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise FlowError(f"unknown section '{line}'")
            current = (corner, check)
            if current in sections:
                raise FlowError(f"{corner} {check} is reported twice")
            sections[current] = []
            state = "head"
            continue
        if current is None:
            raise FlowError(f"line outside a section: '{line}'")
        if state == "head":
            if not TABLE_HEAD.match(line):
                raise FlowError(f"{current[0]} {current[1]}: expected the slack table, read '{line}'")
            state = "rule"
        elif state == "rule":
            if not TABLE_RULE.match(line):
                raise FlowError(f"{current[0]} {current[1]}: expected the table's rule, read '{line}'")
            state = "rows"
        else:
            found = GROUP.match(line)
            if not found:
                raise FlowError(f"{current[0]} {current[1]}: unreadable line '{line}'")
            sections[current].append(number(found.group(2), f"{current[0]} {current[1]} slack of {found.group(1)}"))
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if not sections.get((corner, check))]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return {key: min(values) for key, values in sections.items()}


def worst_slacks(sections):
    """{check: (worst slack over both corners, its corner)}."""
    worst = {}
    for check in CHECKS:
        corner = min(CORNERS, key=lambda name: sections[(name, check)])
        worst[check] = (sections[(corner, check)], corner)
    return worst


def read_metrics(text, keys):
    """{key: number} from an ORFS metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("metrics are not a table")
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"no metric {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"metric {key} is {value!r}")
        values[key] = number(str(value), f"metric {key}")
    return values


def check_against_orfs(worst, metrics):
    """Raises unless the corners' worst slacks are ORFS's own worst over all corners."""
    for check, key in ORFS_WORST.items():
        ours, corner = worst[check]
        if abs(ours - metrics[key]) > AGREEMENT_NS + 1e-9:
            raise FlowError(f"worst {check} slack {ours:g} ns ({corner}) differs from ORFS's {metrics[key]:g} ns")


def read_route_violations(log_text, metric, drc_text):
    """Detailed route's final violation count, which its metric and its DRC report must confirm."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    final = number(counts[-1], "violation count")
    if final < 0 or final != int(final):
        raise FlowError(f"violation count {counts[-1]} is not a count")
    final = int(final)
    if metric != final:
        raise FlowError(f"the route log gives {final} violations, its metric {metric:g}")
    listed = len(DRC_ENTRY.findall(drc_text))
    if listed != final:
        raise FlowError(f"the route log gives {final} violations, the DRC report lists {listed}")
    return final


def check_supply_pins(text):
    """Raises unless the supply report counts supply pins and finds every one connected."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    found = SUPPLY_PINS.match(lines[0]) if len(lines) == 1 else None
    if not found:
        raise FlowError(f"unreadable supply report: {text.strip()[:80]!r}")
    pins, open_pins = (int(group) for group in found.groups())
    if pins == 0:
        raise FlowError("the supply report counts no supply pin")
    if open_pins:
        raise FlowError(f"{open_pins} of {pins} supply pins have no net")
    return pins


def read_cells(text, top="fll_logic"):
    """{flat instance name: cell} of a Verilog netlist, submodules flattened with '/'."""
    modules = {}
    starts = list(MODULE.finditer(text))
    if not starts:
        raise FlowError("the netlist holds no module")
    for index, start in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        body = text[start.end():end]
        if "endmodule" not in body:
            raise FlowError(f"module {start.group(1)} has no end")
        instances = []
        for found in INSTANCE.finditer(body.split("endmodule")[0]):
            cell, name = found.groups()
            if cell not in KEYWORDS:
                instances.append((name.lstrip("\\"), cell))
        modules[start.group(1)] = instances
    if top not in modules:
        raise FlowError(f"the netlist has no module {top}")

    cells = {}

    def flatten(module, prefix, depth):
        if depth > len(modules):
            raise FlowError(f"module {module} contains itself")
        for name, cell in modules[module]:
            if cell in modules:
                flatten(cell, f"{prefix}{name}/", depth + 1)
            elif f"{prefix}{name}" in cells:
                raise FlowError(f"instance {prefix}{name} appears twice")
            else:
                cells[f"{prefix}{name}"] = cell

    flatten(top, "", 0)
    if not cells:
        raise FlowError("the netlist holds no cell")
    return cells


def compare_cells(synthesized, routed):
    """Cells that the routed netlist added, and raises if it lost or changed any synthesized one."""
    lost = sorted(set(synthesized) - set(routed))
    changed = sorted(name for name in set(synthesized) & set(routed) if synthesized[name] != routed[name])
    if lost or changed:
        shown = lost[:5] + [f"{name} ({synthesized[name]} became {routed[name]})" for name in changed[:5]]
        raise FlowError(f"the routed netlist lost {len(lost)} and changed {len(changed)} synthesized cells: "
                        + ", ".join(shown))
    return sorted(set(routed) - set(synthesized))


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def figures(work, netlist=None):
    """The bench's figures from a finished flow in work, against the synthesized netlist."""
    logs, reports, results = (work / folder / RUN_PATH for folder in ("logs", "reports", "results"))
    synthesized = read(netlist or NETLIST)
    sections = read_corner_slack(read(reports / "6_corner_slack.rpt"))
    worst = worst_slacks(sections)
    check_against_orfs(worst, read_metrics(read(logs / "6_report.json"), ORFS_WORST.values()))
    metric = read_metrics(read(logs / "5_2_route.json"), [ROUTE_METRIC])[ROUTE_METRIC]
    violations = read_route_violations(read(logs / "5_2_route.log"), metric, read(reports / "5_route_drc.rpt"))
    check_supply_pins(read(reports / "6_supply_pins.rpt"))
    added = compare_cells(read_cells(synthesized), read_cells(read(results / "6_final.v")))
    if added:
        print(f"flow: the layout adds {len(added)} cells to the synthesized netlist: {', '.join(added)}", file=sys.stderr)

    found = {"setup_slack_ns": worst["setup"][0], "hold_slack_ns": worst["hold"][0]}
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = sections[(corner, check)]
    found["route_violations"] = violations
    found["added_cells"] = len(added)
    return found


def check_simulated_view(netlist, view, kit):
    """Raises unless the view of the logic that the loop simulates holds the netlist's cells."""
    return netlists.same_top(read(netlist), read(view), read(kit))


def run_flow(work, cores):
    """Runs ORFS to its final report in work, from a clean start."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name ORFS's flow folder")
    work.mkdir(parents=True, exist_ok=True)
    # Reports of an earlier run must not stand in for a step that fails
    for folder in ORFS_FOLDERS:
        if (work / folder).exists():
            shutil.rmtree(work / folder)
    log = work / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    start = time.monotonic()
    with log.open("w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    usage = os.times()
    print(f"flow: {time.monotonic() - start:.0f} s wall, "
          f"{usage.children_user + usage.children_system:.0f} s CPU, {cores} cores", file=sys.stderr)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"ORFS stopped with exit code {done.returncode} (log {log}):\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description="fll_logic through ORFS, and its slack and route figures")
    parser.add_argument("--work", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of a finished run")
    args = parser.parse_args(argv)
    work = (args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")).resolve()
    cores = min(len(os.sched_getaffinity(0)), MAX_CORES)

    def compute():
        if not NETLIST.is_file():
            raise FlowError(f"no netlist {NETLIST}: run make logic")
        view = Path(os.environ.get("SIGNOFF_NETLIST") or LOOP_VIEW)
        check_simulated_view(NETLIST, view, Path(os.environ.get("PDK_ROOT", "")) / KIT_SPICE)
        if not args.reports_only:
            run_flow(work, cores)
        return figures(work)

    return report.run("flow", compute, (FlowError, netlists.NetlistError, OSError))


if __name__ == "__main__":
    sys.exit(main())
