"""Figures of a measurement, printed as signoff reads them."""

import sys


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
