"""Tables that ngspice's wrdata writes with wr_vecnames and wr_singlescale."""

import math

import numpy as np


class MeasureError(ValueError):
    """A run's output can't give the figure."""


def column_name(text):
    """v(clk) and CLK both name the column clk."""
    name = text.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_table(path, names=(), scale="time", fewest=2):
    """{column: values} of every column. The first column is the scale (time or frequency),
    which must rise, and each of names must be there."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [column_name(field) for field in lines[0].split()]
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: the first line is not a header that starts with {scale}")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: a column is named twice in the header")
    if missing := [name for name in names if name not in header]:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: {line.strip()!r} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: {line.strip()!r} holds a value that is not a number")
        rows.append(values)
    if len(rows) < fewest:
        raise MeasureError(f"{path} holds {len(rows)} rows, fewer than {fewest}")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not rise")
    return {name: data[:, index] for index, name in enumerate(header)}
