#!/usr/bin/env python3
"""Corner names of the crossings configuration, and doc/crossings.rst from the logs of make crossings."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

BENCHES = ["buffer_loop", "startup", "vco_temp", "bias_loops", "mismatch", "lock"]

NUMBER = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER}(?:\.\.{NUMBER})?(?:\(sigma {NUMBER}\))?)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
MORE = re.compile(r"^(.*) and (\d+) more$")
COMMAND_FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
EXTRACTED = re.compile(r"^\* (\w+), extracted by", re.MULTILINE)


@dataclass
class Run:
    bench: str
    crossing: str
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    netlist: str = ""
    problems: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.problems)

    @property
    def misses(self):
        return [row for row in self.rows if row[1].startswith("missed")]


def crossings(config):
    """The configuration's own corners, in file order (not those of the files it includes)."""
    table = tomllib.loads(Path(config).read_text())
    corners = table.get("corner", [])
    if not corners:
        raise ValueError(f"{config}: no [[corner]] entries")
    for corner in corners:
        missing = {"name", "process", "vdd", "temp"} - corner.keys()
        if missing:
            raise ValueError(f"{config}: corner {corner.get('name', '?')} lacks {', '.join(sorted(missing))}")
    return corners


def read_run(runs, bench, crossing):
    """One job of make crossings: signoff sim's output in BENCH.CROSSING.log, its exit status beside it."""
    run = Run(bench, crossing)
    log = Path(runs) / f"{bench}.{crossing}.log"
    status = Path(runs) / f"{bench}.{crossing}.status"
    if not log.exists():
        run.problems.append("not run (no log)")
        return run
    text = log.read_text(errors="replace")
    if not status.exists():
        run.problems.append("stopped before it finished (no exit status)")
    else:
        code = status.read_text().strip()
        if code not in ("0", "1"):
            run.problems.append(f"signoff sim exited with status {code or 'nothing'}")

    head = re.compile(rf"^{re.escape(bench)} {re.escape(crossing)}(?: \w+)?: (.*)$")
    for line in text.splitlines():
        line = line.strip()
        match = head.match(line)
        if match:
            summary, left_out = match[1], 0
            more = MORE.match(summary)
            if more:
                summary, left_out = more[1], int(more[2])
            parsed = [FIGURE.match(item) for item in summary.split(", ")]
            if all(parsed):
                run.figures.update((item[1], item[2]) for item in parsed)
                if left_out:
                    run.figures.update(left_out_figures(runs, run, left_out))
            else:
                run.problems.append(match[1])
            continue
        match = ROW.match(line)
        if match:
            run.rows.append((match[1], match[2], match[3]))
            where = re.search(r" on the (\w+)", match[2])
            if where:
                run.netlist = where[1]
            if match[2].startswith("not measured"):
                run.problems.append(f"row {match[1]} not measured")
            continue
        if line.startswith("Not a sign-off.") and not run.netlist:
            run.netlist = "extracted" if "xtracted" in line else "schematic" if "chematic" in line else ""
        if line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            run.problems.append(line)

    # signoff's row lines say "on the schematic" even where a drawn block was
    # simulated from its extraction, so the run's own cell file decides that.
    extracted = sorted({match[1] for cells in (Path(runs) / f"{bench}.{crossing}").glob("**/cells.spice")
                        for match in EXTRACTED.finditer(cells.read_text(errors="replace"))})
    if extracted and run.netlist:
        run.netlist = f"{run.netlist}, extracted {', '.join(extracted)}"

    if not run.figures and not run.problems:
        run.problems.append("no figures in the log")
    if status.exists() and status.read_text().strip() == "1" and not run.misses and not run.problems:
        run.problems.append("exit status 1 with no missed row")
    if run.figures and not run.netlist:
        run.problems.append("the log does not say which netlist was simulated")
    return run


def left_out_figures(runs, run, count):
    """The figures that signoff sim's summary line left out ("and N more"), from the command
    bench's own log in the run folder. Anything but exactly N new figures is a problem of the run."""
    log = Path(runs) / f"{run.bench}.{run.crossing}" / "spec" / run.bench / run.crossing / "command.log"
    if not log.exists():
        run.problems.append(f"signoff sim left out {count} figures and there is no {log}")
        return {}
    found = {name: value for name, value in COMMAND_FIGURE.findall(log.read_text(errors="replace"))
             if name not in run.figures}
    if len(found) != count:
        run.problems.append(f"signoff sim left out {count} figures and {log} holds {len(found)} others")
        return {}
    return found


def table(header, rows):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + (row[0] or " "))
        lines.extend("     - " + (cell or " ") for cell in row[1:])
    return "\n".join(lines) + "\n"


def report(corners, runs):
    names = [corner["name"] for corner in corners]
    by_key = {(run.bench, run.crossing): run for run in runs}
    benches = list(dict.fromkeys(run.bench for run in runs))
    out = []

    out.append("""Crossings
=========

The three corners of CI move process, supply, temperature and passives
together. The specification's ranges also allow the crossings below, where
the transistors and the supply sit at one end of the range and the passives
at either end. ``make crossings`` runs the shortest bench of each block, the
mismatch bench with a few samples and the lock deck at each crossing, with
``signoff sim`` on ``crossings/fll_crossings.toml``, which adds these corners
to ``signoff/fll.toml``. The runs share the cores, one thread each, and
``scripts/crossings.py`` writes this page from their logs. Every row that a
bench prints is judged at each crossing, although the rows only bind at the
corners of CI.

Some benches can be run again on their own, for example
``make crossings CROSSING_BENCHES=lock``. The page is then written again from
the newest log of every bench, and a bench that has no log is listed as a
failure.

The vco_temp bench sets its own temperatures, so at a crossing it takes only
process, supply and passives from it. With so few samples the mismatch row
only shows that the bench works at a crossing. slow_cold_wcs is the slow_cold
corner of CI, run again beside the others. fast_cold_high_bcs puts fast
transistors and bcs passives at the top of the supply and cold, where the
loop's integral gain peaks. signoff sim prints only the first figures of the
lock command, and the rest are read from the command's log in its run folder.
""")

    out.append("Crossings run\n-------------\n")
    out.append(table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "res, cap, hbt"],
                     [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
                       ", ".join(str(c.get(key, "typ")) for key in ("res", "cap", "hbt"))] for c in corners]))

    misses = [(run, row) for run in runs for row in run.misses]
    failures = [run for run in runs if run.failed]
    out.append("\nMisses and failures\n-------------------\n")
    if not misses and not failures:
        out.append("Every run finished and every row was met.\n")
    if misses:
        out.append("These rows were missed:\n")
        out.append(table(["Row", "Bench", "Crossing", "Netlist", "Result"],
                         [[row[0], run.bench, run.crossing, run.netlist, row[2]] for run, row in misses]))
    if failures:
        out.append("\nThese runs failed or gave no result, and count as failures:\n")
        out.append(table(["Bench", "Crossing", "What happened"],
                         [[run.bench, run.crossing, "; ".join(run.problems)] for run in failures]))

    out.append("\nFigures\n-------\n")
    out.append("Each table holds what one bench printed at each crossing, as signoff sim\n"
               "read it. A range with a sigma is the spread over the mismatch samples.\n")
    for bench in benches:
        columns = [by_key.get((bench, name)) for name in names]
        figures = list(dict.fromkeys(key for run in columns if run for key in run.figures))
        rows = [["netlist"] + [(run.netlist or "failed") if run else "" for run in columns]]
        rows += [[figure] + [run.figures.get(figure, "") if run else "" for run in columns] for figure in figures]
        out.append(f"\n{bench}\n{'~' * len(bench)}\n\n")
        out.append(table(["Figure"] + names, rows))
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    corners_command = commands.add_parser("corners", help="print the crossing names")
    corners_command.add_argument("config")
    report_command = commands.add_parser("report", help="write the crossings page")
    report_command.add_argument("--config", required=True)
    report_command.add_argument("--runs", required=True, help="folder with BENCH.CROSSING.log and .status")
    report_command.add_argument("--benches", default=" ".join(BENCHES), help="benches expected at every crossing")
    report_command.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    corners = crossings(args.config)
    if args.command == "corners":
        print(" ".join(corner["name"] for corner in corners))
        return 0

    runs = [read_run(args.runs, bench, corner["name"]) for bench in args.benches.split() for corner in corners]
    Path(args.out).write_text(report(corners, runs))
    failed = [run for run in runs if run.failed]
    for run in failed:
        print(f"crossings: {run.bench} at {run.crossing}: {'; '.join(run.problems)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
