import re

import numpy as np
import pytest

from fll import vco_runs
from fll.block_runs import MeasureError, read_table, set_parameters

VDD = 1.2
# The staircase of benches/model_vco.sp: step edges in ns, ten levels
EDGES = [0, 500, 810, 1120, 1430, 1690, 1930, 2150, 2360, 2560, 2760]
LEVELS = [0.1 * k for k in range(10)]
# A line through 16 MHz at 0.35 V
OFFSET, SLOPE = 9e6, 2e7


def line(vctrl):
    return OFFSET + SLOPE * vctrl


def clock(time, frequency):
    """A clock whose rising crossings of VDD/2 follow the given frequency at each instant."""
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    return VDD / 2 * (1 - np.cos(2 * np.pi * phase))


def staircase(edges=EDGES, levels=LEVELS, step=0.5e-9):
    time = np.arange(0, edges[-1] * 1e-9 + step / 2, step)
    vctrl = np.zeros_like(time)
    for start, level in zip(edges[:-1], levels):
        vctrl[time > start * 1e-9 + 1e-9] = level
    return time, vctrl


def write(path, time, columns):
    with open(path, "w") as out:
        out.write(" time " + " ".join(f"v({name})" for name in columns) + "\n")
        for row in zip(time, *columns.values()):
            out.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def test_the_staircase_gives_each_step_its_frequency():
    time, vctrl = staircase()
    curve, fewest = vco_runs.staircase_curve(time, vctrl, clock(time, line(vctrl)), VDD)
    assert [level for level, _ in curve] == pytest.approx(LEVELS)
    assert [frequency for _, frequency in curve] == pytest.approx([line(level) for level in LEVELS], rel=1e-6)
    assert fewest >= 1


def test_a_clock_twice_as_fast_reads_twice_the_frequency():
    time, vctrl = staircase()
    once, _ = vco_runs.staircase_curve(time, vctrl, clock(time, line(vctrl)), VDD)
    twice, _ = vco_runs.staircase_curve(time, vctrl, clock(time, 2 * line(vctrl)), VDD)
    assert [f for _, f in twice] == pytest.approx([2 * f for _, f in once], rel=1e-5)


def test_short_or_falling_steps_fail():
    time, vctrl = staircase(edges=[0, 500, 550, 600, 650, 700, 750, 800, 850, 900, 1400])
    with pytest.raises(MeasureError, match="steps"):
        vco_runs.staircase_curve(time, vctrl, clock(time, line(vctrl)), VDD)
    time, vctrl = staircase(levels=LEVELS[::-1])
    with pytest.raises(MeasureError, match="does not rise"):
        vco_runs.staircase_curve(time, vctrl, clock(time, line(vctrl)), VDD)


def test_a_step_without_a_whole_period_fails():
    time, vctrl = staircase()
    frequency = np.where(vctrl > 0.45, line(vctrl), 2e6)
    with pytest.raises(MeasureError, match="VCTRL = 0.000 V: no whole clock period"):
        vco_runs.staircase_curve(time, vctrl, clock(time, frequency), VDD)


def test_falling_edges_give_a_period_that_the_rising_ones_miss():
    rising, falling = np.array([10e-9, 110e-9, 210e-9]), np.array([60e-9, 160e-9, 260e-9])
    assert vco_runs.step_frequency(rising, falling, 50e-9, 200e-9) == pytest.approx((1e7, 1))
    assert vco_runs.step_frequency(rising, falling, 0, 250e-9) == pytest.approx((1e7, 2))
    with pytest.raises(MeasureError, match="no whole clock period"):
        vco_runs.step_frequency(rising, falling, 70e-9, 150e-9)


@pytest.mark.parametrize("levels", [LEVELS, [0, 0.05, 0.3, 0.32, 0.5, 0.9, 1.0]])
def test_a_known_line_is_crossed_at_its_point_and_slope(levels):
    vctrl, slope = vco_runs.crossing([(v, line(v)) for v in levels], 16e6)
    assert vctrl == pytest.approx(0.35, abs=1e-9)
    assert slope == pytest.approx(SLOPE, rel=1e-9)


def test_a_knee_stays_within_its_segment():
    curve = [(0.0, 10e6), (0.2, 10e6), (0.4, 10.1e6), (0.6, 14e6), (0.8, 18e6), (1.0, 22e6)]
    vctrl, slope = vco_runs.crossing(curve, 16e6)
    assert 0.6 < vctrl < 0.8
    assert 0 < slope < 3 * 20e6


@pytest.mark.parametrize("curve, message", [
    ([(0.0, 9e6), (0.5, 12e6), (1.0, 15e6)], "not once through"),
    ([(0.0, 9e6), (0.5, 17e6), (0.8, 15e6), (1.0, 18e6)], "falls through"),
    ([(0.0, 9e6), (0.5, float("nan")), (1.0, 18e6)], "not numbers"),
    ([(0.0, 9e6), (0.0, 12e6), (1.0, 18e6)], "does not rise"),
    ([(0.0, 9e6), (1.0, 18e6)], "2 points"),
])
def test_a_curve_without_one_rising_crossing_fails(curve, message):
    with pytest.raises(MeasureError, match=message):
        vco_runs.crossing(curve, 16e6)


def test_the_hold_frequency_counts_whole_periods():
    time = np.arange(0, 550e-9, 0.5e-9)
    assert vco_runs.hold_frequency(time, clock(time, np.full_like(time, 16e6)), VDD) == pytest.approx(16e6, rel=1e-6)
    with pytest.raises(MeasureError, match="whole"):
        vco_runs.hold_frequency(time, clock(time, np.full_like(time, 5e6)), VDD)


def fake_vco(tmp_path, monkeypatch, temp, factors):
    """vco() with the staircase and hold tables written in place of ngspice's."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")

    def simulate(name, text, folder):
        if name == "model_vco":
            time, vctrl = staircase()
            write(folder / "model_vco.csv", time, {"vctrl_src": vctrl, "clk": clock(time, line(vctrl))})
        else:
            hold = float(re.findall(r"(?m)^\.param vctrl_hold=(\S+)$", text)[-1])
            time = np.arange(0, 550e-9, 0.5e-9)
            for t, factor in factors.items():
                write(folder / f"model_vco_hold_{t}.csv", time, {"clk": clock(time, np.full_like(time, factor * line(hold)))})
        return "", 10.0

    monkeypatch.setattr(vco_runs, "simulate", simulate)
    return vco_runs.vco(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD, temp)


def test_vco_gives_the_point_its_slope_and_the_drift(tmp_path, monkeypatch):
    found = fake_vco(tmp_path, monkeypatch, 27, {-40: 0.98, 27: 1.0, 125: 1.03})
    assert found["vco_vctrl_16mhz_v"] == pytest.approx(0.35, abs=1e-6)
    assert found["vco_kvco_hz_per_v"] == pytest.approx(SLOPE, rel=1e-4)
    assert (found["vco_f_m40_hz"], found["vco_f_27_hz"], found["vco_f_125_hz"]) == pytest.approx((15.68e6, 16e6, 16.48e6), rel=1e-5)
    assert len(found["vco_curve"]) == 10


def test_the_hold_is_checked_at_the_corners_temperature(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="from the curve's"):
        fake_vco(tmp_path, monkeypatch, -40, {-40: 0.98, 27: 1.0, 125: 1.03})


def test_a_missing_hold_table_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="model_vco_hold_125.csv"):
        fake_vco(tmp_path, monkeypatch, 27, {-40: 0.98, 27: 1.0})


def test_a_corner_between_the_hold_temperatures_fails(tmp_path):
    with pytest.raises(MeasureError, match="hold temperatures"):
        vco_runs.vco(tmp_path, "header", "cells", VDD, 85)


def test_parameters_go_last_and_need_a_default():
    deck = "* title\n.param vin=0.6\nv1 a 0 {vin}\n.end\n"
    lines = set_parameters(deck, {"vin": 0.55}).split("\n")
    assert lines[-3:] == [".param vin=0.55", ".end", ""]
    with pytest.raises(MeasureError, match="no default"):
        set_parameters(deck, {"vctrl": 0.5})
    with pytest.raises(MeasureError, match="not a number"):
        set_parameters(deck, {"vin": float("nan")})
    with pytest.raises(MeasureError, match=".end"):
        set_parameters(deck.replace(".end", ""), {"vin": 0.5})


def test_a_garbled_or_short_table_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(" time v(clk)\n 0 0\n 1e-9 0.6\n 2e-9 O.6\n")
    with pytest.raises(MeasureError, match="line 4"):
        read_table(path, ["clk"], "time")
    path.write_text(" time v(clk)\n 0 0\n 1e-9 0.6\n")
    with pytest.raises(MeasureError, match="no column vctrl_src"):
        read_table(path, ["vctrl_src"], "time")
    with pytest.raises(MeasureError, match="starts with frequency"):
        read_table(path, ["clk"], "frequency")
    with pytest.raises(MeasureError, match="can't read"):
        read_table(tmp_path / "none.csv", ["clk"], "time")
