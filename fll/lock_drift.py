"""Locked frequency at -40 and 125 C against 27 C: the lock deck at three temperatures, side by side."""

import math
import re
import sys
import time
from pathlib import Path

from fll import lock_run, report
from fll.lock_run import RunError

# Labels as they appear in the figure names
TEMPERATURES = {"m40": -40, "27": 27, "125": 125}
ROOM = "27"
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


def check_temperature(text, temperature):
    """Raises unless the log shows an analysis, and every one at the temperature."""
    found = ANALYSIS.findall(text)
    if not found:
        raise RunError("the log shows no analysis temperature")
    for value in found:
        try:
            used = float(value)
        except ValueError:
            raise RunError(f"analysis temperature '{value}' is not a number") from None
        if abs(used - temperature) > 0.01:
            raise RunError(f"the analysis ran at {used:g} C, not {temperature:g} C")


def drifts(frequencies):
    """Each temperature's drift against 27 C in percent, and the one furthest from zero as drift_pct."""
    if set(frequencies) != set(TEMPERATURES):
        raise RunError(f"locked frequencies for {', '.join(frequencies) or 'none'}, expected {', '.join(TEMPERATURES)}")
    if bad := [label for label, value in frequencies.items() if not (math.isfinite(value) and value > 0)]:
        raise RunError(f"locked frequency at {', '.join(bad)} is not a frequency")
    room = frequencies[ROOM]
    shown = {f"drift_{label}_pct": 100 * (value / room - 1) for label, value in frequencies.items() if label != ROOM}
    shown["drift_pct"] = max(shown.values(), key=abs)
    return shown


def side_by_side(runs):
    """Starts ngspice on every (folder, deck) of runs at once and waits for all. Returns
    {label: (log, CPU seconds)}, or raises with every run that failed."""
    processes, done, failed = {}, {}, []
    try:
        for label, (folder, text) in runs.items():
            processes[label] = lock_run.start("lock", text, folder)
        for label, process in processes.items():
            try:
                done[label] = lock_run.finish("lock", process, runs[label][0])
            except RunError as error:
                failed.append(f"{label}: {error}")
    finally:
        for process in processes.values():
            if process.returncode is None:
                process.kill()
                process.wait()
    if failed:
        raise RunError("; ".join(failed))
    return done


def collect(places, logs, vdd):
    """The lock figures of each run, once its log shows its own temperature."""
    results, failed = {}, []
    for label, temperature in TEMPERATURES.items():
        try:
            if label not in logs:
                raise RunError("no run")
            text, cpu = logs[label]
            check_temperature(text, temperature)
            results[label] = lock_run.measure(places[label], text, vdd) | {"cpu_min": cpu / 60}
        except RunError as error:
            failed.append(f"{label}: {error}")
    if failed:
        raise RunError("; ".join(failed))
    return results


def summary(results):
    shown = {}
    for key, name in (("f_locked_mhz", "f_{}_mhz"), ("t_lock_us", "t_lock_{}_us"), ("phase_errors", "phase_errors_{}")):
        shown |= {name.format(label): results[label][key] for label in TEMPERATURES}
    shown |= drifts({label: results[label]["f_locked_mhz"] for label in TEMPERATURES})
    for key in ("cpu_min", "time_points"):
        shown |= {f"{key}_{label}": results[label][key] for label in TEMPERATURES}
    return shown


def run():
    folder = Path(lock_run.environment("SIGNOFF_DIR"))
    header, netlist = lock_run.environment("SIGNOFF_HEADER"), lock_run.environment("SIGNOFF_NETLIST")
    vdd, process = float(lock_run.environment("SIGNOFF_VDD")), lock_run.environment("SIGNOFF_PROCESS")
    events = "d_cosim" in Path(netlist).read_text(errors="replace")

    # One folder and deck per temperature
    places, runs = {}, {}
    for label, temperature in TEMPERATURES.items():
        places[label] = place = folder / f"temp_{label}"
        place.mkdir(exist_ok=True)
        # The tt process has only the typ Liberty corner (25 C), so all three runs take its delays.
        if events:
            lock_run.prepare_events(place, process)
        runs[label] = (place, lock_run.compose(lock_run.LOCK_DECK, header, netlist, temperature))

    began = time.monotonic()
    logs = side_by_side(runs)
    wall = time.monotonic() - began
    return summary(collect(places, logs, vdd)) | {"wall_min": wall / 60}


def main():
    return report.run("lock_drift", run, (RunError, OSError))


if __name__ == "__main__":
    sys.exit(main())
