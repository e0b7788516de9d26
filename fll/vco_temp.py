"""Worst free-running drift of the VCO over temperature, from the vco_temp bench's log.

The deck prints one line for each temperature (at T C: F MHz, undershoot U mV),
27 C first, at the control voltage that gives 16 MHz at 27 C. The worst drift
is the one furthest from zero, with its sign, and the undershoot is the
largest dip of the ramp below VREF1.
"""

import argparse
import re
import sys

from fll import report

POINT = re.compile(r"^at (\S+) C: (\S+) MHz, undershoot (\S+) mV$")
REFERENCE = 27.0
REQUIRED = 7
COLDEST = -40.0
HOTTEST = 125.0


class MeasureError(ValueError):
    """The log can't give the figure."""


def number(text, what):
    return report.number(text, what, MeasureError)


def read_log(lines):
    """{temperature: (frequency in MHz, undershoot in mV)} from the bench's output lines."""
    points = {}
    for line in lines:
        found = POINT.match(line.strip())
        if found:
            temperature = number(found.group(1), "temperature")
            if temperature in points:
                raise MeasureError(f"{temperature:g} C is printed twice")
            frequency = number(found.group(2), f"frequency at {temperature:g} C")
            if not frequency > 0:
                raise MeasureError(f"{frequency:g} MHz at {temperature:g} C is not a frequency")
            points[temperature] = (frequency, number(found.group(3), f"undershoot at {temperature:g} C"))
        elif line.startswith("at "):
            raise MeasureError(f"unreadable line {line.strip()!r}")
    if REFERENCE not in points:
        raise MeasureError("no line at 27 C")
    if len(points) < REQUIRED:
        raise MeasureError(f"{len(points)} temperatures, expected at least {REQUIRED}")
    if min(points) > COLDEST or max(points) < HOTTEST:
        raise MeasureError(f"the temperatures span {min(points):g} to {max(points):g} C, not {COLDEST:g} to {HOTTEST:g} C")
    return points


def figures(points):
    """Worst signed drift in percent against 27 C with its temperature, the largest undershoot, and the range run."""
    reference = points[REFERENCE][0]
    drift = {t: 100 * (f / reference - 1) for t, (f, _) in points.items()}
    worst = max(drift, key=lambda t: (abs(drift[t]), -t))
    return {
        "f27_mhz": reference,
        "drift_pct": drift[worst],
        "drift_worst_temp_c": worst,
        "undershoot_mv": max(u for _, u in points.values()),
        "temperatures": len(points),
        "temp_min_c": min(points),
        "temp_max_c": max(points),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst VCO drift from the vco_temp bench's log")
    parser.add_argument("log")
    args = parser.parse_args(argv)
    return report.run("vco_temp", lambda: figures(read_log(read_lines(args.log))), MeasureError)


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.readlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
