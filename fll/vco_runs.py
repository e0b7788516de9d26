"""VCO block runs for the loop model: tuning curve, 16 MHz point and free-running drift."""

from pathlib import Path

import numpy as np

from fll import lock
from fll.model import F_REF, RATIO
from fll.block_runs import MeasureError, check_operating_point, read_table, set_parameters
from fll.lock_run import compose, simulate

ROOT = Path.cwd()
CURVE_DECK = ROOT / "benches" / "model_vco.sp"
HOLD_DECK = ROOT / "benches" / "model_vco_hold.sp"

TARGET = RATIO * F_REF
HOLD_TEMPERATURES = (-40, 27, 125)
FEWEST_POINTS = 8
SHORTEST_STEP = 100e-9
# A VCTRL step takes about 100 ns to bring the VCO's current within 0.1% (longer at the knee,
# where the VCTRL path starts to conduct, doc/design_notes.rst). After RST_N
# (20 ns) the first period is long, because C_OSC starts near VDD, and the frequency
# goes on settling for about 350 ns. A hold run read from 360 ns is about 0.07% low at
# tt, alike at the three temperatures, so the drift keeps little of it.
SETTLE = 100e-9
START = 300e-9
HOLD_START = 360e-9
# The hold runs sit at the interpolated point; further off than this, the curve is not trusted
HOLD_TOLERANCE = 0.01


def plateaus(time, level):
    """[(level, start, stop)] of every stretch where the staircase source stays put."""
    tolerance = 1e-9 * max(1.0, float(np.max(np.abs(level))))
    flat = np.abs(np.diff(level)) <= tolerance
    found = []
    index = 0
    while index < len(flat):
        if not flat[index]:
            index += 1
            continue
        end = index
        while end < len(flat) and flat[end]:
            end += 1
        if time[end] - time[index] >= SHORTEST_STEP:
            found.append((float(level[index]), float(time[index]), float(time[end])))
        index = end
    return found


def whole_periods(edges, start, stop):
    """(frequency, periods) from the rising edges between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise MeasureError(f"no whole clock period between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0]), len(inside) - 1


def step_frequency(rising, falling, start, stop):
    """(frequency, periods) from whichever edges give more whole periods in the window. Falling
    edges count as well, so a window of one and a half periods always holds a whole one."""
    found = []
    for edges in (rising, falling):
        try:
            found.append(whole_periods(edges, start, stop))
        except MeasureError:
            pass
    if not found:
        raise MeasureError(f"no whole clock period between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return max(found, key=lambda result: result[1])


def staircase_curve(time, vctrl, clk, vdd):
    """[(VCTRL, frequency)] with the frequency of the whole periods on each step after it settles,
    and the fewest periods that a step gave."""
    steps = plateaus(time, vctrl)
    if len(steps) < FEWEST_POINTS:
        raise MeasureError(f"the staircase has {len(steps)} steps, expected at least {FEWEST_POINTS}")
    levels = [level for level, _, _ in steps]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasureError("the staircase does not rise step by step")
    rising, falling = lock.rising_edges(time, clk, vdd / 2), lock.rising_edges(time, -clk, -vdd / 2)
    curve, fewest = [], None
    for level, start, stop in steps:
        try:
            frequency, periods = step_frequency(rising, falling, max(start + SETTLE, START), stop)
        except MeasureError as error:
            raise MeasureError(f"VCTRL = {level:.3f} V: {error}") from None
        curve.append((level, frequency))
        fewest = periods if fewest is None else min(fewest, periods)
    return curve, fewest


def pchip_slopes(x, y):
    """Slopes of the monotone piecewise-cubic interpolant (Fritsch and Butland)."""
    h, delta = np.diff(x), np.diff(y) / np.diff(x)
    slopes = np.zeros(len(x))
    if len(x) == 2:
        return np.full(2, delta[0])
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    for end, (h0, h1, d0, d1) in ((0, (h[0], h[1], delta[0], delta[1])), (-1, (h[-1], h[-2], delta[-1], delta[-2]))):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if np.sign(slope) != np.sign(d0):
            slope = 0.0
        elif np.sign(d0) != np.sign(d1) and abs(slope) > 3 * abs(d0):
            slope = 3 * d0
        slopes[end] = slope
    return slopes


def hermite(t, h, y0, y1, d0, d1):
    """Value and slope of one cubic Hermite segment at t in [0, 1] of a step h."""
    value = (2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * h * d0 + (3 * t**2 - 2 * t**3) * y1 + (t**3 - t**2) * h * d1
    slope = ((6 * t**2 - 6 * t) * (y0 - y1) + (3 * t**2 - 4 * t + 1) * h * d0 + (3 * t**2 - 2 * t) * h * d1) / h
    return value, slope


def crossing(curve, target):
    """(VCTRL, slope) where the curve rises through target, on its monotone cubic interpolant."""
    if len(curve) < 3:
        raise MeasureError(f"a curve of {len(curve)} points")
    x, y = np.array(curve, dtype=float).T
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("the curve holds values that are not numbers")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the curve's VCTRL does not rise")
    rising = [k for k in range(len(x) - 1) if y[k] < target <= y[k + 1]]
    falling = [k for k in range(len(x) - 1) if y[k] >= target > y[k + 1]]
    if falling:
        raise MeasureError(f"the frequency falls through {target / 1e6:g} MHz near {x[falling[0]]:.3f} V")
    if len(rising) != 1:
        raise MeasureError(f"the curve spans {y.min() / 1e6:.3f} to {y.max() / 1e6:.3f} MHz, "
                           f"not once through {target / 1e6:g} MHz")
    k = rising[0]
    slopes = pchip_slopes(x, y)
    h = x[k + 1] - x[k]
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if hermite(middle, h, y[k], y[k + 1], slopes[k], slopes[k + 1])[0] < target:
            low = middle
        else:
            high = middle
    t = (low + high) / 2
    return float(x[k] + t * h), float(hermite(t, h, y[k], y[k + 1], slopes[k], slopes[k + 1])[1])


def hold_frequency(time, clk, vdd):
    edges = lock.rising_edges(time, clk, vdd / 2)
    frequency, periods = whole_periods(edges, HOLD_START, time[-1])
    if periods < 2:
        raise MeasureError(f"{periods} whole period after {HOLD_START * 1e9:.0f} ns, expected at least 2")
    return frequency


def vco(folder, header, netlist, vdd, temp):
    """VCO figures at one corner in SI units: the tuning curve at the corner's temperature, the
    16 MHz point and K_VCO there, and the free-running frequency at that point at -40, 27 and 125 C."""
    folder = Path(folder)
    if temp not in HOLD_TEMPERATURES:
        raise MeasureError(f"the corner's {temp:g} C is not one of the hold temperatures {HOLD_TEMPERATURES}")
    holds = {t: folder / f"model_vco_hold_{t}.csv" for t in HOLD_TEMPERATURES}
    for path in [folder / "model_vco.csv", *holds.values()]:
        path.unlink(missing_ok=True)

    # Staircase at the corner's temperature
    text, curve_cpu = simulate("model_vco", compose(CURVE_DECK, header, netlist), folder)
    check_operating_point(text, "model_vco")
    table = read_table(folder / "model_vco.csv", ["vctrl_src", "clk"], "time")
    curve, fewest = staircase_curve(table["time"], table["vctrl_src"], table["clk"], vdd)
    vctrl, slope = crossing(curve, TARGET)

    # Free-running at that VCTRL
    deck = set_parameters(compose(HOLD_DECK, header, netlist), {"vctrl_hold": vctrl})
    text, hold_cpu = simulate("model_vco_hold", deck, folder)
    check_operating_point(text, "model_vco_hold")
    held = {}
    for t, path in holds.items():
        table = read_table(path, ["clk"], "time")
        held[t] = hold_frequency(table["time"], table["clk"], vdd)
    miss = held[temp] / TARGET - 1
    if abs(miss) > HOLD_TOLERANCE:
        raise MeasureError(f"at the interpolated {vctrl:.4f} V the VCO runs at {held[temp] / 1e6:.4f} MHz, "
                           f"{100 * miss:+.2f}% from the curve's {TARGET / 1e6:g} MHz")

    return {
        "vco_curve": curve,
        "vco_vctrl_16mhz_v": vctrl,
        "vco_kvco_hz_per_v": slope,
        "vco_f_m40_hz": held[-40],
        "vco_f_27_hz": held[27],
        "vco_f_125_hz": held[125],
        "vco_hold_error_pct": 100 * miss,
        "vco_curve_periods_min": fewest,
        "vco_cpu_s": curve_cpu + hold_cpu,
    }
