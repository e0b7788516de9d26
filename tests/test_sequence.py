import numpy as np
import pytest

from fll import sequence

VDD = 1.2
STEP = 0.1e-9
DELAY = 1e-9


def ideal_run(ratio=8, stop=6e-6, release=100e-9):
    """Phase lines of the logic written out edge by edge, each 1 ns after its clock edge."""
    time = np.arange(0, stop, STEP)
    ref = (time >= 0.5e-6) & ((time - 0.5e-6) % 500e-9 < 250e-9)
    clk_vco = (time >= 0.2e-6) & ((time - 0.2e-6) % 62.5e-9 < 31.25e-9)
    lines = {name: np.zeros(len(time), dtype=bool) for name in sequence.LINES}

    def edges(signal):
        index = np.nonzero(signal[1:] != signal[:-1])[0] + 1
        return [(time[i], bool(signal[i])) for i in index if time[i] > release]

    divided, count = [], 0
    for moment, up in edges(clk_vco):
        if up:
            count += 1
            if count % ratio == ratio // 2:
                divided.append((moment, True))
            elif count % ratio == 0:
                divided.append((moment, False))
    for prefix, clock in (("a", edges(ref)), ("b", divided)):
        state = {"toggle": False, "started": False, "valid": False, "high": False}
        marks = [(0.0, dict(state))]
        for moment, up in clock:
            if up:
                state["valid"], state["started"], state["toggle"] = state["started"], True, not state["toggle"]
            state["high"] = up
            marks.append((moment + DELAY, dict(state)))
        for start, (moment, now) in enumerate(marks):
            window = time >= moment
            t, s, v, h = now["toggle"], now["started"], now["valid"], now["high"]
            values = {"charge1": t, "charge2": not t, "share1": not t and v and h, "share2": t and v and h,
                      "reset1": (not t and not h) or not s, "reset2": (t and not h) or not s}
            for function, value in values.items():
                lines[f"{prefix}_{function}"][window] = value
            if prefix == "a":
                lines["r_share"][window], lines["r_reset"][window] = h, not h
    columns = {name: VDD * value.astype(float) for name, value in lines.items()}
    columns["ref"], columns["clk_vco"] = VDD * ref.astype(float), VDD * clk_vco.astype(float)
    columns["rst_n"] = VDD * (time > release).astype(float)
    return time, columns


def errors(time, columns):
    return sequence.phase_errors(time, columns, VDD, sequence.release_time(time, columns["rst_n"], VDD))


def test_a_clean_run_has_no_errors():
    assert errors(*ideal_run()) == 0


def test_a_lost_toggle_is_caught():
    time, columns = ideal_run()
    columns["a_charge1"] = np.where((time > 2.5e-6) & (time < 3.0e-6), VDD - columns["a_charge1"], columns["a_charge1"])
    assert errors(time, columns) >= 1


def test_swapped_share_lines_are_caught():
    time, columns = ideal_run()
    columns["b_share1"], columns["b_share2"] = columns["b_share2"], columns["b_share1"]
    assert errors(time, columns) >= 2


def test_a_divide_by_4_is_caught():
    assert errors(*ideal_run(ratio=4)) > 0


def test_half_the_supply_is_the_threshold():
    time, columns = ideal_run()
    weak = {name: 0.6 * value for name, value in columns.items()}
    assert sequence.phase_errors(time, weak, VDD, 100e-9) == 0
    assert sequence.phase_errors(time, {name: 0.4 * value for name, value in columns.items()}
                                 | {"ref": columns["ref"], "clk_vco": columns["clk_vco"]}, VDD, 100e-9) > 0


def test_a_missing_line_fails():
    time, columns = ideal_run()
    del columns["r_reset"]
    with pytest.raises(sequence.MeasureError, match="r_reset"):
        errors(time, columns)


def test_a_short_run_fails():
    with pytest.raises(sequence.MeasureError, match="too few"):
        errors(*ideal_run(stop=1.2e-6))


def test_rst_n_that_never_rises_fails():
    time, columns = ideal_run()
    with pytest.raises(sequence.MeasureError, match="RST_N"):
        sequence.release_time(time, np.zeros(len(time)), VDD)


def test_wrdata_pairs_are_read_and_garbled_files_fail(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("0 0.1 0 1.2\n1e-9 0.2 1e-9 1.1\n2e-9 0.3 2e-9 1.0\n")
    time, columns = sequence.read_lines(good, ["x", "y"])
    assert list(columns["y"]) == [1.2, 1.1, 1.0]
    with pytest.raises(sequence.MeasureError, match="columns"):
        sequence.read_lines(good, ["x"])
    bad = tmp_path / "bad.csv"
    bad.write_text("0 0.1 0 1.2\n1e-9 oops 1e-9 1.1\n")
    with pytest.raises(sequence.MeasureError):
        sequence.read_lines(bad, ["x", "y"])
    with pytest.raises(sequence.MeasureError):
        sequence.read_lines(tmp_path / "absent.csv", ["x", "y"])
