"""The logic's self-checking bench and reset test in Icarus, on the RTL and on the cell netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from fll.netlists import TOP, NetlistError, same_top

ROOT = Path.cwd()
BENCH = ROOT / "benches" / "logic_bench.sv"
RESET_TEST = ROOT / "benches" / "logic_reset.sv"
RTL = ROOT / "rtl"
NETLIST = ROOT / "build" / "logic" / "fll_logic.v"
RTL_FILES = ["fvc_sequencer.sv", "fll_logic_core.sv", "fll_logic.sv"]
KIT_MODELS = ["sg13g2_udp.v", "sg13g2_stdcell.v"]
COMPILER = "iverilog"
SIMULATOR = "vvp"
TIMEOUT = 300

# Stimulus of each run in ps, on the bench's 10 ps grid: (REF period, REF high, CLK_VCO period)
CASES = {
    "duty30": (500000, 150000, 62380),
    "duty50": (500000, 250000, 62380),
    "duty70": (500000, 350000, 62380),
    "ref_step": (490200, 245100, 61280),
}
CASE_TITLES = {
    "duty30": "REF 2 MHz at 30% duty",
    "duty50": "REF 2 MHz at 50% duty",
    "duty70": "REF 2 MHz at 70% duty",
    "ref_step": "REF 2.04 MHz (+2%) at 50% duty",
}
VIEWS = ("rtl", "netlist")
CHECKS = ("divide_ratio", "share_reset_overlap", "charging_capacitors", "early_share", "model_mismatch")

# The least stimulus that a run must have seen, so that a broken bench can't pass by checking nothing
BENCH_COVERAGE = {"samples": 500, "resets": 4, "ref_periods": 40, "vco_periods": 300, "divided_periods": 40}
RESET_COVERAGE = {"resets": 2, "samples_in_reset": 20, "samples_after_release": 100}

LINE = re.compile(r"^(?:checked (?P<item>\w+) (?P<covered>\S+)|failed (?P<check>\w+) (?P<count>\S+)|"
                  r"fail (?P<fired>\w+) at (?P<time>\d+(?:\.\d+)?) ns: (?P<detail>.+)|(?P<end>end))$")
# Messages of Icarus that void a run: our own lines never hold these words
ALARM = re.compile(r"\b(error|fatal|assertion)\b", re.I)


class BenchError(RuntimeError):
    """A compile or a run that can't give its counts."""


@dataclass
class Run:
    failed: dict
    checked: dict
    details: list

    def total(self):
        return sum(self.failed.values())


def number(text, what):
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{what} '{text}' is not a count")
    return int(text)


def read_run(text, tag, checks, coverage):
    """The counts of one run's output, whose own lines start with 'tag: '. Raises on a garbled or
    repeated line, a missing count, too little stimulus, or no end marker."""
    failed, checked, details, ended = {}, {}, [], False
    for line in text.splitlines():
        if not line.startswith(tag):
            if ALARM.search(line):
                raise BenchError(f"{tag}: the run says '{line.strip()}'")
            continue
        if ended:
            raise BenchError(f"{tag}: '{line}' after the end marker")
        match = line.startswith(f"{tag}: ") and LINE.match(line[len(tag) + 2:])
        if not match:
            raise BenchError(f"{tag}: garbled line '{line}'")
        if match["end"]:
            ended = True
        elif match["item"]:
            if match["item"] in checked:
                raise BenchError(f"{tag}: '{match['item']}' is checked twice")
            checked[match["item"]] = number(match["covered"], match["item"])
        elif match["check"]:
            if match["check"] not in checks:
                raise BenchError(f"{tag}: unknown check '{match['check']}'")
            if match["check"] in failed:
                raise BenchError(f"{tag}: '{match['check']}' is counted twice")
            failed[match["check"]] = number(match["count"], match["check"])
        else:
            if match["fired"] not in checks:
                raise BenchError(f"{tag}: unknown check '{match['fired']}'")
            details.append((match["fired"], float(match["time"]), match["detail"]))
    if not text.strip():
        raise BenchError(f"{tag}: the run printed nothing")
    if not ended:
        raise BenchError(f"{tag}: the run did not reach its end marker")
    if missing := [check for check in checks if check not in failed]:
        raise BenchError(f"{tag}: no count for {', '.join(missing)}")
    for item, least in coverage.items():
        if item not in checked:
            raise BenchError(f"{tag}: the run does not say how many {item} it checked")
        if checked[item] < least:
            raise BenchError(f"{tag}: {checked[item]} {item} checked, fewer than {least}")
    if silent := sorted({check for check, _, _ in details if failed[check] == 0}):
        raise BenchError(f"{tag}: {', '.join(silent)} fired but counts 0")
    return Run(failed, checked, details)


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("$PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / name for name in KIT_MODELS]


def tool(name):
    found = shutil.which(name)
    if not found:
        raise BenchError(f"{name} is not on PATH")
    return found


def existing(paths):
    if missing := [str(path) for path in paths if not Path(path).is_file()]:
        raise BenchError(f"no file {', '.join(missing)}")
    return [str(path) for path in paths]


def execute(command, log, folder):
    """Runs the command in the folder with its output in log; returns that output, or raises."""
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran past {TIMEOUT} s; see {log}") from None
    log.write_text(result.stdout)
    if result.returncode:
        raise BenchError(f"{Path(command[0]).name} exit {result.returncode}; see {log}")
    return result.stdout


def build(name, top, sources, folder):
    """Compiles the sources with the kit's models into NAME.vvp in the folder. The bench,
    last of the sources, finds its includes beside it."""
    program = folder / f"{name}.vvp"
    command = [tool(COMPILER), "-g2012", "-I", str(Path(sources[-1]).parent), "-s", top, "-o", program.name,
               *existing(kit_models() + sources)]
    execute(command, folder / f"{name}.compile.log", folder)
    return program


def simulate(name, program, arguments, folder):
    return execute([tool(SIMULATOR), "-n", program.name, *arguments], folder / f"{name}.log", folder)


def stimulus(case):
    ref_period, ref_high, vco_period = CASES[case]
    return [f"+ref_period_ps={ref_period}", f"+ref_high_ps={ref_high}", f"+vco_period_ps={vco_period}"]


def check_stimulus(run, case):
    """Raises unless the run says that it had the case's clocks."""
    for item, wanted in zip(("ref_period_ps", "ref_high_ps", "vco_period_ps"), CASES[case]):
        if run.checked.get(item) != wanted:
            raise BenchError(f"logic_bench: {case} ran with {item} {run.checked.get(item)}, not {wanted}")


def run_all(folder, rtl=RTL, netlist=NETLIST, bench=BENCH, reset_test=RESET_TEST):
    """Every case on the RTL and on the netlist, and the reset test on the netlist.
    Returns ({(view, case): Run}, reset Run)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl, netlist = Path(rtl).resolve(), Path(netlist).resolve()
    bench, reset_test = Path(bench).resolve(), Path(reset_test).resolve()
    designs = {"rtl": [rtl / name for name in RTL_FILES], "netlist": [netlist]}
    runs = {}
    for view in VIEWS:
        program = build(f"bench_{view}", "fll_logic_bench", [*designs[view], bench], folder)
        for case in CASES:
            text = simulate(f"bench_{view}_{case}", program, stimulus(case), folder)
            runs[view, case] = run = read_run(text, "logic_bench", CHECKS, BENCH_COVERAGE)
            check_stimulus(run, case)
    program = build("reset_netlist", "fll_logic_reset", [*designs["netlist"], reset_test], folder)
    text = simulate("reset_netlist", program, [], folder)
    reset = read_run(text, "logic_reset", ("unknown_outputs",), RESET_COVERAGE)
    return runs, reset


def figures(runs, reset):
    """Failed checks over every run, each view's share, and the reset test's unknown outputs."""
    if missing := [f"{view} {case}" for view in VIEWS for case in CASES if (view, case) not in runs]:
        raise BenchError(f"no run for {', '.join(missing)}")
    found = {"failures": sum(run.total() for run in runs.values()), "unknown_outputs": reset.failed["unknown_outputs"]}
    for view in VIEWS:
        found[f"failures_{view}"] = sum(runs[view, case].total() for case in CASES)
    for check in CHECKS:
        found[f"failures_{check}"] = sum(run.failed[check] for run in runs.values())
    return found


def describe(runs, reset):
    """A line for each run on what it checked and what failed, with the first failures under it."""
    text = []
    for (view, case), run in runs.items():
        seen = run.checked
        text.append(f"{view}, {CASE_TITLES[case]}: {seen['samples']} samples, {seen['resets']} resets, "
                    f"{seen['ref_periods']} REF and {seen['divided_periods']} divided periods, "
                    f"{seen.get('ratio_intervals', 0)} divide intervals, {seen.get('shares', 0)} shares; failed: "
                    + ", ".join(f"{check} {count}" for check, count in run.failed.items()))
        text += [f"    {check} at {time:.3f} ns: {detail}" for check, time, detail in run.details]
    seen = reset.checked
    text.append(f"netlist, reset test: {seen['resets']} resets, {seen['samples_in_reset']} samples in reset and "
                f"{seen['samples_after_release']} after release; unknown outputs {reset.failed['unknown_outputs']}")
    text += [f"    at {time:.3f} ns: {detail}" for _, time, detail in reset.details]
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench and reset test of fll_logic in Icarus")
    parser.add_argument("--rtl", default=RTL, type=Path)
    parser.add_argument("--netlist", default=NETLIST, type=Path)
    parser.add_argument("--spice", type=Path, help="SPICE netlist with fll_logic (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.out or os.environ.get("SIGNOFF_DIR")
        spice = args.spice or os.environ.get("SIGNOFF_NETLIST")
        if not folder or not spice:
            raise BenchError("no run folder or SPICE netlist: give --out and --spice, or run through signoff")
        # The figures belong to the circuit that the analog benches simulate only if
        # its fll_logic was made from the netlist simulated here
        matched = same_top(Path(args.netlist).read_text(), Path(spice).read_text())
        runs, reset = run_all(folder, args.rtl, args.netlist)
        found = figures(runs, reset)
    except (BenchError, NetlistError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"{TOP} of the SPICE netlist: {matched} instances as in the cell netlist")
    for line in describe(runs, reset):
        print(line)
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
