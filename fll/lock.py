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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock figures from the lock bench's table")
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    return report.run("lock", lambda: figures(*read_table(args.table), vdd), MeasureError)


if __name__ == "__main__":
    sys.exit(main())
