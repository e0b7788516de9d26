"""The lock bench as one command: the loop's lock run, the logic core's own current, the figures."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fll import lock, sequence

ROOT = Path.cwd()
LOCK_DECK = ROOT / "benches" / "lock.sp"
LOGIC_DECK = ROOT / "benches" / "phases.sp"
EVENTS = ROOT / "build" / "logic" / "fll_logic_events.vvp"
SDF = ROOT / "build" / "logic" / "fll_logic_core.{}.sdf"

# The Liberty corner whose delays the core's events take, by process
SDF_CORNERS = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C"}

# Lines of an ngspice log that void its results. The co-simulation ones say that the
# events fell out of step with the analog solver, which can drop or move a phase edge.
FAILURES = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!: time reversal)|^error:|[Tt]imestep too small|"
                      r"simulation\(s\) aborted|SDF ERROR|impossible delay|in the past|"
                      r"Unable to open|Cannot open|no such vector|failed to load", re.M)
# Icarus can't step back when the analog solver rejects a step that it has already run
# through, and d_cosim then finds the analog time behind its own. The run goes on, and
# the phase lines show whether an edge was lost.
REVERSAL = re.compile(r"^Error: time reversal \(.*\) in Icarus Shim VPI!$|Message: XSPICE time is behind vtime:$", re.M)
PHASES = ["ref", "rst_n", "clk_vco", *sequence.LINES]
# The kit's cell netlist, which a hand-run deck finds on ngspice's source path
KIT_CELLS = re.compile(r"(^|/)sg13g2_stdcell\.spice$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SIMULATOR = ["ngspice", "-b"]
RUSAGE = {"Transient timepoints": "time_points", "Rejected timepoints": "rejected_points",
          "Transient iterations": "iterations"}


class RunError(RuntimeError):
    """A run that can't give its figures."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"${name} is not set: run this through signoff")
    return value


def subcircuits(path):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(path).read_text(errors="replace"))}


def compose(deck, header, netlist, temperature=None):
    """The deck's own lines with its models and blocks taken from signoff's header and netlist.
    A .include that defines a block of the netlist is dropped (an extracted block comes flat,
    without the subcircuits of its schematic), any other gets a whole path. The header comes
    after the deck's own .param lines, so the corner's values win. A temperature goes after
    the header, whose own .temp it overrides."""
    given = subcircuits(netlist)
    lines = deck.read_text().split("\n")[1:]
    kept = []
    for line in lines:
        match = re.match(r"""\s*\.(lib|include|inc)\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            kept.append(line)
            continue
        if match[1].lower() == "lib":
            continue
        if KIT_CELLS.search(match[2]):
            continue
        path = (deck.parent / match[2]).resolve()
        if not path.exists():
            raise RunError(f"{deck}: '{line.strip()}' names no file")
        if not subcircuits(path) & given:
            kept.append(f".include {path}")
    body = [line for line in kept if line.strip().lower() != ".end"]
    temperature = [] if temperature is None else [f".temp {temperature:g}"]
    return "\n".join([f"* {deck.stem} through signoff's header and netlist", *body,
                      f".include {header}", *temperature, f".include {netlist}", ".end", ""])


def start(name, text, folder):
    """Writes the deck into the folder and starts ngspice on it, its log beside it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as out:
        return subprocess.Popen([*SIMULATOR, deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)


def finish(name, process, folder):
    """Waits for a run from start(); returns its log and its CPU seconds. Any failure line raises."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = code = os.waitstatus_to_exitcode(status)
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace")
    failed = [line.strip() for line in text.split("\n") if FAILURES.search(line)]
    if code or failed:
        raise RunError(f"{name}: ngspice {'exit ' + str(code) if code else 'log'}: "
                       f"{'; '.join(failed[:3]) or 'no message'}; see {log}")
    return text, usage.ru_utime + usage.ru_stime


def simulate(name, text, folder):
    """Runs one deck with ngspice in the folder; returns its log and CPU seconds."""
    return finish(name, start(name, text, folder), folder)


def figures(text, names):
    """The named figures that a deck echoed, each exactly once and a number."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise RunError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise RunError(f"{name} = {value} is not a number") from None
    if missing := [name for name in names if name not in found]:
        raise RunError(f"the deck printed no {', '.join(missing)}")
    return found


def rusage(text):
    found = {}
    for label, name in RUSAGE.items():
        match = re.search(rf"^{label}\s*=\s*(\d+)\s*$", text, re.M)
        if not match:
            raise RunError(f"the lock run's log has no '{label}'")
        found[name] = int(match[1])
    return found


def prepare_events(folder, process):
    """Links the core's events and its delays at the corner into the run folder, where the
    netlist's d_cosim model looks for them."""
    if process not in SDF_CORNERS:
        raise RunError(f"no Liberty corner for process {process}")
    for source, name in ((EVENTS, EVENTS.name), (Path(str(SDF).format(SDF_CORNERS[process])), "fll_logic_core.sdf")):
        if not source.exists():
            raise RunError(f"{source} is missing: run make logic")
        link = folder / name
        link.unlink(missing_ok=True)
        link.symlink_to(source)


def measure(folder, text, vdd):
    """The lock figures, CLK's duty and edges, the phase-line check and the step counts of a
    lock run in the folder."""
    try:
        time, clk, ref = lock.read_table(folder / "lock.csv")
        shown = lock.figures(time, clk, ref, vdd) | lock.clock_figures(time, clk, vdd)
    except lock.MeasureError as error:
        raise RunError(f"lock.csv: {error}") from None
    try:
        time, columns = sequence.read_lines(folder / "lock_phases.csv", PHASES)
        shown["phase_errors"] = sequence.phase_errors(time, columns, vdd, sequence.release_time(time, columns["rst_n"], vdd))
    except sequence.MeasureError as error:
        raise RunError(f"lock_phases.csv: {error}") from None
    shown["event_reversals"] = len(REVERSAL.findall(text))
    return shown | rusage(text)


def run():
    # The model's block runs take this module's runners, so the model comes in here
    from fll import model, model_bench

    folder, header, netlist = Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
    events = "d_cosim" in Path(netlist).read_text(errors="replace")
    if events:
        prepare_events(folder, environment("SIGNOFF_PROCESS"))

    with ThreadPoolExecutor(max_workers=1) as pool:
        # The model's block runs beside the loop, in a folder of their own
        blocks = pool.submit(model_bench.measure, folder / "model", header, netlist, vdd, temp)

        # The loop
        text, cpu = simulate("lock", compose(LOCK_DECK, header, netlist), folder)
        shown = figures(text, ["idd_loop_ua", "supply_start_ua", "vx_start_v", "vctrl_locked_v", "va_locked_v", "vb_locked_v",
                               "t_vctrl_rise_us", "ib_ea_ua", "vctrl_headroom_v"])
        shown |= measure(folder, text, vdd) | {"cpu_min": cpu / 60}

        # The core's current, which its events do not draw
        if events:
            logic, _ = simulate("logic_current", compose(LOGIC_DECK, header, netlist), folder)
            shown["idd_events_ua"] = figures(logic, ["idd_core_ua"])["idd_core_ua"]
        else:
            shown["idd_events_ua"] = 0.0
        shown["idd_ua"] = shown["idd_loop_ua"] + shown["idd_events_ua"]
        parameters, parts = blocks.result()

    # The model through the same case, against the loop's 10 to 11 us mean
    predicted = model.figures(parameters)
    shown |= {f"model_{name}": predicted[name] for name in ("f_locked_mhz", "t_lock_us", "overshoot_pct", "vctrl_locked_v")}
    shown["model_error_pct"] = 100 * (predicted["f_locked_mhz"] / shown["f_locked_mhz"] - 1)
    shown["model_cpu_min"] = parts["blocks_cpu_s"] / 60
    return shown


def main():
    try:
        found = run()
    except (RunError, ValueError, OSError) as error:
        print(f"lock_run: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
