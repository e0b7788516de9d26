"""Figures of a measurement, printed as signoff reads them."""

import math
import sys


def number(text, what, error):
    """The finite number in text, or raises error naming what it should have been."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{what} is {text}")
    return value


def run(tool, compute, error_types):
    """Prints each figure that compute() returns as name = value, or the error; returns the exit code."""
    try:
        found = compute()
    except error_types as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
