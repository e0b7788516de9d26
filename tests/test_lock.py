import numpy as np
import pytest

from fll import lock

VDD = 1.2
DT = 0.25e-9
STOP = 16e-6


def reference_edges(step_at=11e-6, step=1.02, duty=0.5):
    """Rising and falling REF edges: 2 MHz from 0.5 us, +2% from step_at."""
    rising, t = [], 0.5e-6
    while t < STOP:
        rising.append(t)
        t += 0.5e-6 if t < step_at - 1e-12 else 0.5e-6 / step
    rising = np.array(rising)
    period = np.diff(np.append(rising, rising[-1] + 0.5e-6))
    return rising, rising + duty * period


def square(time, rising, falling):
    """A waveform at VDD between each rising edge and the next falling edge, with 200 ps ramps centred on them."""
    level = np.zeros_like(time)
    for up, down in zip(rising, falling):
        level += np.clip((time - up) / 200e-12 + 0.5, 0, 1) - np.clip((time - down) / 200e-12 + 0.5, 0, 1)
    return VDD * level


def clock(time, frequency):
    """A clock whose instantaneous frequency follows the array, as a sine around VDD/2."""
    phase = np.concatenate([[0], np.cumsum(frequency[:-1] * np.diff(time))])
    return VDD / 2 + VDD / 2 * np.sin(2 * np.pi * phase)


def stepped_clock(time, rising, values):
    """A clock that runs at values[k] through reference period k, with its phase exact at every sample."""
    starts = np.concatenate([[0.0], rising[1:]])
    values = np.asarray(values)
    start_phase = np.concatenate([[0.0], np.cumsum(values[:-1] * np.diff(starts))])
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(values) - 1)
    phase = start_phase[index] + values[index] * (time - starts[index])
    return VDD / 2 + VDD / 2 * np.sin(2 * np.pi * phase)


# Between two clock edges the phase is interpolated linearly, so a frequency that
# steps inside a clock cycle is read with an error of a fraction of that cycle
# over the eight cycles of a reference period; the tolerances below allow it.
MHZ = 2e-3


def waves(frequency_of_period=None, frequency=None, duty=0.5):
    time = np.arange(0, STOP, DT)
    rising, falling = reference_edges(duty=duty)
    if frequency is None:
        clk = stepped_clock(time, rising, [frequency_of_period(k, start) for k, start in enumerate(rising)])
    else:
        clk = clock(time, frequency)
    return time, clk, square(time, rising, falling)


def settled(k, start):
    return 16e6 if start < 11e-6 - 1e-12 else 16.32e6


def test_mean_frequency_of_a_clean_clock_is_exact():
    edges = np.arange(0, 1e-6, 1 / 16e6)
    assert lock.mean_frequency(edges, 0.1e-6, 0.6e-6) == pytest.approx(16e6, rel=1e-9)


def test_a_window_that_ends_between_edges_counts_part_of_a_cycle():
    edges = np.arange(0, 1e-6, 1 / 16e6)
    assert lock.mean_frequency(edges, 0, 0.5e-6 + 0.5 / 16e6) == pytest.approx(16e6, rel=1e-9)


def test_clean_step_reads_sixteen_megahertz_and_no_overshoot():
    found = lock.figures(*waves(settled), VDD)
    assert found["f_locked_mhz"] == pytest.approx(16.0, abs=1e-4)
    assert found["f_end_mhz"] == pytest.approx(16.32, abs=1e-4)
    assert found["step_pct"] == pytest.approx(2.0, abs=0.01)
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=0.05)
    assert found["baseline_spread_pct"] == pytest.approx(0.0, abs=0.01)


def test_frequency_is_not_read_as_the_divided_clock_or_twice_it():
    found = lock.figures(*waves(settled), VDD)
    assert found["f_locked_mhz"] != pytest.approx(2.0, abs=0.5)
    assert found["f_locked_mhz"] != pytest.approx(32.0, abs=1)


def test_underdamped_step_reads_its_overshoot():
    def ringing(k, start):
        if start < 11e-6 - 1e-12:
            return 16e6
        return [16.40e6, 16.36e6, 16.30e6][k - 21] if k - 21 < 3 else 16.32e6
    found = lock.figures(*waves(ringing), VDD)
    assert found["overshoot_pct"] == pytest.approx(25.0, abs=1.0)


def test_overshoot_takes_the_highest_period_in_either_order():
    def first_high(k, start):
        return 16e6 if start < 11e-6 - 1e-12 else {21: 16.40e6, 22: 16.36e6}.get(k, 16.32e6)

    def second_high(k, start):
        return 16e6 if start < 11e-6 - 1e-12 else {21: 16.36e6, 22: 16.40e6}.get(k, 16.32e6)
    one, other = lock.figures(*waves(first_high), VDD), lock.figures(*waves(second_high), VDD)
    assert one["overshoot_pct"] == pytest.approx(25.0, abs=1.0)
    assert other["overshoot_pct"] == pytest.approx(25.0, abs=1.0)


def test_rising_baseline_is_not_read_as_overshoot():
    # Still 0.3% low and rising at 10 to 11 us, with no real overshoot after the step.
    def creeping(k, start):
        if start < 11e-6 - 1e-12:
            return 16e6 * (1 - 0.003 * (21 - k) / 2)
        return 16.32e6
    found = lock.figures(*waves(creeping), VDD)
    assert found["f_locked_mhz"] == pytest.approx(16 * (1 - 0.00225), abs=MHZ)
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=0.05)
    assert found["baseline_spread_pct"] == pytest.approx(0.15, abs=0.02)


def test_baseline_spread_is_the_same_in_both_orders():
    def rising_pair(k, start):
        return {19: 16.00e6, 20: 16.04e6}.get(k, 16e6) if start < 11e-6 - 1e-12 else 16.32e6

    def falling_pair(k, start):
        return {19: 16.04e6, 20: 16.00e6}.get(k, 16e6) if start < 11e-6 - 1e-12 else 16.32e6
    one, other = lock.figures(*waves(rising_pair), VDD), lock.figures(*waves(falling_pair), VDD)
    assert one["baseline_spread_pct"] == pytest.approx(other["baseline_spread_pct"], abs=0.02)
    assert one["baseline_spread_pct"] == pytest.approx(100 * 0.04 / 16.02, abs=0.02)


def test_lock_time_is_the_end_of_the_last_period_outside_one_percent():
    time = np.arange(0, STOP, DT)
    frequency = np.where(time < 11e-6, 16e6 * (1 - 0.5 * np.exp(-time / 1e-6)), 16.32e6)
    found = lock.figures(*waves(frequency=frequency), VDD)
    assert found["t_lock_us"] == pytest.approx(4.0, abs=1e-3)


def test_falling_reference_edges_are_not_taken_for_rising_ones():
    # At 30% duty the falling edges sit 150 ns into each period, so a swapped edge shifts every window.
    def stepped(k, start):
        return 16e6 if k < 19 else (16.16e6 if start < 11e-6 - 1e-12 else 16.32e6)
    found = lock.figures(*waves(stepped, duty=0.3), VDD)
    assert found["f_locked_mhz"] == pytest.approx(16.16, abs=MHZ)


def test_a_downward_step_fails():
    def down(k, start):
        return 16e6 if start < 11e-6 - 1e-12 else 15.68e6
    with pytest.raises(lock.MeasureError, match="not up"):
        lock.figures(*waves(down), VDD)


def test_a_dead_vco_fails():
    time, clk, ref = waves(settled)
    with pytest.raises(lock.MeasureError, match="does not run"):
        lock.figures(time, np.zeros_like(clk), ref, VDD)


def test_a_missing_supply_fails():
    with pytest.raises(lock.MeasureError, match="supply"):
        lock.figures(*waves(settled), float("nan"))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(lock.MeasureError, match="can't read"):
        lock.read_table(tmp_path / "absent.csv")
    assert lock.main([str(tmp_path / "absent.csv"), "--vdd", "1.2"]) == 1


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "lock.csv"
    path.write_text("0 0 0\n1e-9 0.1 oops\n" * 20)
    with pytest.raises(lock.MeasureError):
        lock.read_table(path)


def test_a_short_file_fails(tmp_path):
    path = tmp_path / "lock.csv"
    path.write_text("0 0 0\n1e-9 0.1 0\n")
    with pytest.raises(lock.MeasureError, match="too few"):
        lock.read_table(path)


def test_wrdata_pairs_are_read_and_printed(tmp_path, capsys):
    time, clk, ref = waves(settled)
    path = tmp_path / "lock.csv"
    np.savetxt(path, np.column_stack([time, clk, time, ref])[::2])
    assert lock.main([str(path), "--vdd", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["f_locked_mhz"]) == pytest.approx(16.0, abs=1e-3)


# CLK duty and edges

def trapezoid(time, period, duty, rise, fall, first=0.0):
    """A clock with linear 10 to 90% ramps from first on: rise and fall are its 10 to 90% times,
    and duty is taken between its 50% crossings. Each may be a list, one value a period, repeated."""
    count = int(np.ceil((time[-1] - first) / period)) + 1
    rise, fall, duty = (np.resize(np.asarray(value, dtype=float), count) for value in (rise, fall, duty))
    level = np.zeros_like(time)
    for k in range(count):
        up, down = first + k * period, first + (k + duty[k]) * period
        full_rise, full_fall = rise[k] / 0.8, fall[k] / 0.8
        level += np.clip((time - up) / full_rise + 0.5, 0, 1) - np.clip((time - down) / full_fall + 0.5, 0, 1)
    return VDD * level


CLOCK_TIME = np.arange(9.9e-6, 11.1e-6, 2e-12)
CLOCK_PERIOD = 1 / 16e6


def clock_found(duty=0.5, rise=100e-12, fall=100e-12, time=CLOCK_TIME):
    return lock.clock_figures(time, trapezoid(time, CLOCK_PERIOD, duty, rise, fall, first=time[0] + 3e-9), VDD)


def test_clock_duty_and_edges_of_a_known_clock():
    found = clock_found(duty=0.4, rise=100e-12, fall=200e-12)
    assert found["clk_duty_pct"] == pytest.approx(40.0, abs=0.01)
    assert found["clk_duty_min_pct"] == pytest.approx(40.0, abs=0.01)
    assert found["clk_duty_max_pct"] == pytest.approx(40.0, abs=0.01)
    assert found["clk_rise_ns"] == pytest.approx(0.100, abs=0.002)
    assert found["clk_fall_ns"] == pytest.approx(0.200, abs=0.002)
    assert found["clk_periods"] == 15
    assert found["clk_edge_points"] >= 49


def test_clock_edges_are_not_swapped_or_halved():
    found = clock_found(rise=250e-12, fall=120e-12)
    assert found["clk_rise_ns"] == pytest.approx(0.250, abs=0.002)
    assert found["clk_fall_ns"] == pytest.approx(0.120, abs=0.002)


def test_an_inverted_clock_reads_the_other_duty():
    time = CLOCK_TIME
    clk = VDD - trapezoid(time, CLOCK_PERIOD, 0.4, 100e-12, 200e-12, first=CLOCK_TIME[0] + 3e-9)
    found = lock.clock_figures(time, clk, VDD)
    assert found["clk_duty_pct"] == pytest.approx(60.0, abs=0.01)
    assert found["clk_rise_ns"] == pytest.approx(0.200, abs=0.002)
    assert found["clk_fall_ns"] == pytest.approx(0.100, abs=0.002)


@pytest.mark.parametrize("order", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_the_slowest_edge_is_taken_in_either_order(order):
    found = clock_found(rise=order, fall=order[::-1])
    assert found["clk_rise_ns"] == pytest.approx(0.150, abs=0.002)
    assert found["clk_fall_ns"] == pytest.approx(0.150, abs=0.002)


@pytest.mark.parametrize("order", [(0.45, 0.55), (0.55, 0.45)])
def test_duty_spread_is_the_same_in_either_order(order):
    found = clock_found(duty=order)
    assert found["clk_duty_min_pct"] == pytest.approx(45.0, abs=0.01)
    assert found["clk_duty_max_pct"] == pytest.approx(55.0, abs=0.01)
    assert found["clk_duty_pct"] == pytest.approx(50.0, abs=0.4)


def test_an_edge_that_the_time_points_do_not_resolve_fails():
    # 0.5 ns steps, the deck's step limit, across a 0.1 ns edge
    time = np.arange(9.9e-6, 11.1e-6, 0.5e-9)
    with pytest.raises(lock.MeasureError, match="resolve"):
        clock_found(time=time)


def test_the_window_is_the_locked_one():
    # 30% duty before 10 us and after 11 us, 50% inside
    time = CLOCK_TIME
    starts = time[0] + 3e-9 + np.arange(21) * CLOCK_PERIOD
    duty = np.where((starts > 10e-6 - CLOCK_PERIOD) & (starts < 11e-6), 0.5, 0.3)
    clk = trapezoid(time, CLOCK_PERIOD, duty, 100e-12, 100e-12, first=time[0] + 3e-9)
    found = lock.clock_figures(time, clk, VDD)
    assert found["clk_duty_min_pct"] == pytest.approx(50.0, abs=0.01)


def test_a_clock_that_stops_short_of_ninety_percent_fails():
    time = CLOCK_TIME
    clk = 0.85 * trapezoid(time, CLOCK_PERIOD, 0.5, 100e-12, 100e-12, first=CLOCK_TIME[0] + 3e-9)
    with pytest.raises(lock.MeasureError, match="10 and 90%"):
        lock.clock_figures(time, clk, VDD)


def test_a_clock_without_edges_in_the_window_fails():
    with pytest.raises(lock.MeasureError, match="rising edges"):
        lock.clock_figures(CLOCK_TIME, np.zeros_like(CLOCK_TIME), VDD)


def test_a_clock_figure_without_a_supply_or_with_a_garbled_value_fails():
    time = CLOCK_TIME
    clk = trapezoid(time, CLOCK_PERIOD, 0.5, 100e-12, 100e-12, first=CLOCK_TIME[0] + 3e-9)
    with pytest.raises(lock.MeasureError, match="supply"):
        lock.clock_figures(time, clk, float("nan"))
    clk[len(clk) // 2] = np.nan
    with pytest.raises(lock.MeasureError, match="not numbers"):
        lock.clock_figures(time, clk, VDD)


def test_one_short_pulse_in_the_window_fails():
    time = CLOCK_TIME
    clk = trapezoid(time, CLOCK_PERIOD, 0.5, 100e-12, 100e-12, first=time[0] + 3e-9)
    short = (time > 10.5e-6) & (time < 10.5e-6 + CLOCK_PERIOD)
    clk[short] = np.minimum(clk[short], 0.85 * VDD)
    with pytest.raises(lock.MeasureError, match="10 and 90%"):
        lock.clock_figures(time, clk, VDD)
