"""Phase lines of a loop run against the logic's function, sampled in the middle of each phase."""

import numpy as np

from fll import lock

LINES = ["a_charge1", "a_charge2", "a_share1", "a_share2", "a_reset1", "a_reset2",
         "b_charge1", "b_charge2", "b_share1", "b_share2", "b_reset1", "b_reset2", "r_share", "r_reset"]


class MeasureError(ValueError):
    """The waveforms can't be checked."""


def crossings(time, signal, level):
    """(times, rising) of every crossing of level in time order, linearly interpolated."""
    up, down = lock.rising_edges(time, signal, level), lock.falling_edges(time, signal, level)
    times = np.concatenate([up, down])
    order = np.argsort(times, kind="stable")
    return times[order], np.concatenate([np.ones(len(up), bool), np.zeros(len(down), bool)])[order]


def sequencer(clock_edges, samples):
    """Expected lines of one sequencer at the sample times, from its clock's (time, rising) edges."""
    times = np.array([time for time, _ in clock_edges])
    rising = np.array([up for _, up in clock_edges], dtype=bool)
    expected = {}
    for name in ("charge1", "charge2", "share1", "share2", "reset1", "reset2", "share_window", "reset_window"):
        expected[name] = np.zeros(len(samples), dtype=bool)
    for index, sample in enumerate(samples):
        before = times < sample
        count = int(np.count_nonzero(rising & before))
        high = bool(before.any() and rising[before][-1])
        toggle, started, valid = count % 2 == 1, count >= 1, count >= 2
        expected["charge1"][index], expected["charge2"][index] = toggle, not toggle
        expected["share1"][index] = not toggle and valid and high
        expected["share2"][index] = toggle and valid and high
        expected["reset1"][index] = (not toggle and not high) or not started
        expected["reset2"][index] = (toggle and not high) or not started
        expected["share_window"][index], expected["reset_window"][index] = high, not high
    return expected


def midpoints(edges):
    times = np.array([time for time, _ in edges])
    return (times[:-1] + times[1:]) / 2


def phase_errors(time, columns, vdd, release):
    """Samples at which a phase line differs from the logic's function, stepped with no delays
    through the run's own REF and CLK_VCO edges. A line that missed or gained an edge is wrong
    for a whole phase. columns holds ref, clk_vco and every name in LINES; release is the
    time at which RST_N rises."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd!r} is not a voltage")
    if missing := [name for name in ("ref", "clk_vco", *LINES) if name not in columns]:
        raise MeasureError(f"no column {', '.join(missing)}")
    level = vdd / 2
    ref_times, ref_up = crossings(time, columns["ref"], level)
    ref_edges = [(t, up) for t, up in zip(ref_times, ref_up) if t > release]
    clk_times, clk_up = crossings(time, columns["clk_vco"], level)
    clk_rises = [t for t, up in zip(clk_times, clk_up) if up and t > release]
    if len(ref_edges) < 4 or len(clk_rises) < 16:
        raise MeasureError(f"{len(ref_edges)} REF and {len(clk_rises)} CLK_VCO edges after reset, too few to check")

    # Divide by 8: the divided clock rises at the 4th, 12th, ... edge and falls at the 8th, 16th, ...
    divided = [(clk_rises[n - 1], n % 8 == 4) for n in range(4, len(clk_rises) + 1, 4)]

    errors = 0
    for prefix, edges in (("a", ref_edges), ("b", divided)):
        samples = midpoints(edges)
        expected = sequencer(edges, samples)
        names = [line for line in LINES if line.startswith(prefix + "_")]
        if prefix == "a":
            names += ["r_share", "r_reset"]
        for name in names:
            function = name.split("_", 1)[1]
            wanted = expected[{"share": "share_window", "reset": "reset_window"}.get(function, function)]
            seen = np.interp(samples, time, columns[name]) > level
            errors += int(np.count_nonzero(seen != wanted))
    return errors


def read_lines(path, names):
    """time and {name: column} from ngspice wrdata of the named vectors, in that order."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for the {len(names)} vectors {', '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not numbers")
    time = data[:, 0]
    if any(not np.array_equal(data[:, 2 * index], time) for index in range(len(names))):
        raise MeasureError(f"{path}: the vectors do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def release_time(time, rst_n, vdd):
    """When RST_N first rises through half the supply."""
    times, rising = crossings(time, rst_n, vdd / 2)
    if not rising.any():
        raise MeasureError("RST_N never rises")
    return float(times[rising][0])
