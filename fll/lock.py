"""Per-reference-period frequency of the lock run, and the lock figures.

The lock bench writes time, CLK and REF to a table. Frequency is taken from the
CLK phase: cycles are counted at the rising crossings of half the supply and
interpolated linearly between them, so a window that ends between two edges is
measured without a quantisation error of one cycle.
"""

import argparse
import os
import sys

import numpy as np

from fll import report

STEP_TIME = 11e-6
BASELINE = (10e-6, 11e-6)
LOCK_BAND = 0.01
EDGE_LOW, EDGE_HIGH = 0.1, 0.9
FEWEST_EDGE_POINTS = 4


class MeasureError(ValueError):
    """The waveform or its file can't give the figure."""


def read_table(path):
    """Columns time, clk, ref from ngspice wrdata (pairs of time and value), or a plain three-column table."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[0] < 10:
        raise MeasureError(f"{path} holds {data.shape[0]} rows, too few for a lock run")
    if data.shape[1] == 3:
        time, clk, ref = data.T
    elif data.shape[1] >= 4 and data.shape[1] % 2 == 0:
        time, clk, ref = data[:, 0], data[:, 1], data[:, 3]
        if not np.allclose(data[:, 2], time):
            raise MeasureError(f"{path}: the columns do not share one time axis")
    else:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected time, clk and ref")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, clk, ref


def rising_edges(time, signal, level):
    """Times at which the signal rises through level, linearly interpolated."""
    below = signal < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, level):
    return rising_edges(time, -signal, -level)


def mean_frequency(edges, start, stop):
    """Mean frequency over [start, stop] from the clock's phase, interpolated between its edges."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if len(edges) < 2 or start < edges[0] or stop > edges[-1]:
        raise MeasureError(f"the clock has no edges around {start:g} to {stop:g} s")
    phase = np.interp([start, stop], edges, np.arange(len(edges)))
    return (phase[1] - phase[0]) / (stop - start)


def period_means(clk_edges, ref_edges):
    """[(start, end, mean frequency)] for each reference period that the clock covers."""
    periods = []
    for start, stop in zip(ref_edges[:-1], ref_edges[1:]):
        if start >= clk_edges[0] and stop <= clk_edges[-1]:
            periods.append((start, stop, mean_frequency(clk_edges, start, stop)))
    return periods


def figures(time, clk, ref, vdd, step_time=STEP_TIME, baseline=BASELINE):
    """The lock figures from the waveforms. Raises MeasureError where one can't be had."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd!r} is not a voltage")
    level = vdd / 2
    clk_edges = rising_edges(time, clk, level)
    ref_edges = rising_edges(time, ref, level)
    if len(ref_edges) < 4:
        raise MeasureError(f"REF has {len(ref_edges)} rising edges")
    if len(clk_edges) < 4:
        raise MeasureError(f"CLK has {len(clk_edges)} rising edges: the VCO does not run")
    return period_figures(period_means(clk_edges, ref_edges), step_time, baseline)


def period_figures(periods, step_time=STEP_TIME, baseline=BASELINE):
    """The lock figures from [(start, end, mean frequency)] of the reference periods, as the
    lock bench and the model both give them."""
    if not periods:
        raise MeasureError("no reference periods")
    tolerance = 1e-9
    pre = [f for start, stop, f in periods if start >= baseline[0] - tolerance and stop <= baseline[1] + tolerance]
    if len(pre) != 2:
        raise MeasureError(f"{len(pre)} reference periods between {baseline[0]:g} and {baseline[1]:g} s, expected 2")
    end = [f for start, stop, f in periods if start >= step_time][-2:]
    after = [f for start, stop, f in periods if start >= step_time - tolerance]
    if len(end) != 2 or len(after) < 4:
        raise MeasureError("too few reference periods after the step")
    f_pre = sum(pre) / 2
    f_end = sum(end) / 2
    outside = [stop for start, stop, f in periods if stop <= step_time + tolerance and abs(f / f_pre - 1) > LOCK_BAND]
    t_lock = outside[-1] if outside else periods[0][0]
    rise = f_end - f_pre
    if rise <= 0:
        raise MeasureError(f"the step moved the frequency by {rise:g} Hz, not up")
    return {
        "f_locked_mhz": f_pre / 1e6,
        "t_lock_us": t_lock * 1e6,
        "overshoot_pct": 100 * (max(after) - f_end) / rise,
        "f_end_mhz": f_end / 1e6,
        "step_pct": 100 * rise / f_pre,
        "baseline_spread_pct": 100 * abs(pre[1] - pre[0]) / f_pre,
    }


def edge_times(time, signal, vdd, window, rising):
    """[(start, end, points inside)] of each edge of one direction whose 50%
    crossing falls in the window. Each edge is bounded by the last crossing of its start level
    before its 50% crossing and the first crossing of its end level after it."""
    start_level, end_level = (EDGE_LOW * vdd, EDGE_HIGH * vdd) if rising else (EDGE_HIGH * vdd, EDGE_LOW * vdd)
    cross, other = (rising_edges, falling_edges) if rising else (falling_edges, rising_edges)
    starts, ends = cross(time, signal, start_level), cross(time, signal, end_level)
    opposite = other(time, signal, vdd / 2)
    edges = []
    for middle in cross(time, signal, vdd / 2):
        if not window[0] <= middle <= window[1]:
            continue
        earliest = opposite[opposite < middle][-1] if np.any(opposite < middle) else time[0]
        latest = opposite[opposite > middle][0] if np.any(opposite > middle) else time[-1]
        before = starts[(starts <= middle) & (starts > earliest)]
        after = ends[(ends >= middle) & (ends < latest)]
        if not len(before) or not len(after):
            raise MeasureError(f"the CLK edge at {middle * 1e6:.4f} us does not reach 10 and 90% of the supply")
        first, last = before[-1], after[0]
        inside = int(np.count_nonzero((time > first) & (time < last)))
        edges.append((first, last, inside))
    return edges


def clock_figures(time, clk, vdd, window=BASELINE):
    """CLK's duty cycle and its 10 to 90% edges over the locked window. Duty is the high time
    over the period between 50% crossings: the mean over the whole periods in the window, and
    the lowest and highest. Rise and fall are the slowest edges in the window. Each edge must
    hold at least FEWEST_EDGE_POINTS time points between its 10 and 90% crossings, since a
    straight line between two points would read as an edge of their spacing."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd!r} is not a voltage")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(clk))):
        raise MeasureError("CLK holds values that are not numbers")
    up = rising_edges(time, clk, vdd / 2)
    down = falling_edges(time, clk, vdd / 2)
    up = up[(up >= window[0]) & (up <= window[1])]
    if len(up) < 2:
        raise MeasureError(f"CLK has {len(up)} rising edges between {window[0]:g} and {window[1]:g} s")
    duties = []
    for start, stop in zip(up[:-1], up[1:]):
        fall = down[(down > start) & (down < stop)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling CLK edges between {start * 1e6:.4f} and {stop * 1e6:.4f} us")
        duties.append((fall[0] - start) / (stop - start))

    rises = edge_times(time, clk, vdd, window, rising=True)
    falls = edge_times(time, clk, vdd, window, rising=False)
    if not rises or not falls:
        raise MeasureError("CLK has no whole edge in the window")
    fewest = min(inside for _, _, inside in rises + falls)
    if fewest < FEWEST_EDGE_POINTS:
        raise MeasureError(f"a CLK edge holds {fewest} time points between 10 and 90%, "
                           f"at least {FEWEST_EDGE_POINTS} are needed to resolve it")
    return {
        "clk_duty_pct": 100 * float(np.mean(duties)),
        "clk_duty_min_pct": 100 * min(duties),
        "clk_duty_max_pct": 100 * max(duties),
        "clk_rise_ns": 1e9 * max(last - first for first, last, _ in rises),
        "clk_fall_ns": 1e9 * max(last - first for first, last, _ in falls),
        "clk_edge_points": fewest,
        "clk_periods": len(duties),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock figures from the lock bench's table")
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))

    def measure():
        time, clk, ref = read_table(args.table)
        return figures(time, clk, ref, vdd) | clock_figures(time, clk, vdd)
    return report.run("lock", measure, MeasureError)


if __name__ == "__main__":
    sys.exit(main())
