import numpy as np
import pytest

from fll import phases

VDD = 1.2
DT = 10e-12
PERIOD = 100e-9
PERIODS = 8
EDGE = 0.4e-9
STOP = 0.1e-6 + (PERIODS + 0.5) * PERIOD

# Delays after each clock edge, as the logic makes them: the toggle, the share
# after the delay cells, the reset after the clock falls and the delay cells.
# Gaps: share to reset 0.9 ns, reset to share 0.75 ns (R), toggle to share 0.7 ns.
DELAYS = {"toggle": 0.3e-9, "share_on": 1.0e-9, "share_off": 0.2e-9, "reset_on": 1.1e-9, "reset_off": 0.25e-9}


def sequencer(prefix, first, delays=None, reference=False):
    """{line: [(rise, fall)]} of one sequencer clocked from first, as rtl/fvc_sequencer.sv makes them.

    Lines high in reset start with a pulse from before time zero. The toggle
    flips at every clock edge, and a capacitor shares in the high half of the
    period after its charging period and is reset in the low half.
    """
    d = dict(DELAYS, **(delays or {}))
    edges = [first + k * PERIOD for k in range(PERIODS + 1)]
    before = -1e-9
    lines = {
        f"{prefix}_charge1": [(edges[k] + d["toggle"], edges[k + 1] + d["toggle"]) for k in range(0, PERIODS, 2)],
        f"{prefix}_share1": [], f"{prefix}_share2": [],
        f"{prefix}_reset1": [(before, edges[0] + d["reset_off"])],
        f"{prefix}_reset2": [(before, edges[0] + d["reset_off"])],
    }
    for k in range(PERIODS):
        share = (edges[k] + d["share_on"], edges[k] + PERIOD / 2 + d["share_off"])
        reset = (edges[k] + PERIOD / 2 + d["reset_on"], edges[k + 1] + d["reset_off"])
        capacitor = "1" if k % 2 else "2"
        if k >= 1:
            lines[f"{prefix}_share{capacitor}"].append(share)
        lines[f"{prefix}_reset{capacitor}"].append(reset)
    if reference:
        lines["r_share"] = [(edges[k] + d["share_on"], edges[k] + PERIOD / 2 + d["share_off"]) for k in range(PERIODS)]
        lines["r_reset"] = [(before, edges[0] + d["reset_off"])] + [
            (edges[k] + PERIOD / 2 + d["reset_on"], edges[k + 1] + d["reset_off"]) for k in range(PERIODS)]
    return lines


def logic(a=None, b=None):
    """Both sequencers: A on REF from 0.1 us with the reference's pair, B on the divided clock 37.5 ns earlier."""
    return {**sequencer("a", 0.1e-6, a, reference=True), **sequencer("b", 0.0625e-6, b)}


def render(lines, vdd=VDD, ramp=10e-9):
    """The table of the lines: the supply rising from zero in ramp, as the deck starts, and each
    pulse at the supply with straight EDGE-long ramps centred on its edges."""
    time = np.arange(0, STOP, DT)
    supply = vdd * np.clip(time / ramp, 0, 1)
    table = {"time": time, "vdd": supply}
    for name, pulses in lines.items():
        level = np.zeros_like(time)
        for rise, fall in pulses:
            level += np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - fall) / EDGE + 0.5, 0, 1)
        table[name] = supply * level
    return table


def measure(lines, vdd=VDD):
    return phases.figures(render(lines, vdd))


def test_known_gaps_are_read_back():
    found = measure(logic())
    assert found["share_to_reset_ns"] == pytest.approx(0.9, abs=1e-3)
    assert found["reset_to_share_ns"] == pytest.approx(0.75, abs=1e-3)
    assert found["toggle_to_share_ns"] == pytest.approx(0.7, abs=1e-3)
    assert found["vdd_v"] == pytest.approx(VDD)


def test_each_share_pulse_is_counted():
    found = measure(logic())
    counts = [found[f"{line}_pulses"] for line in ("a_share1", "a_share2", "b_share1", "b_share2", "r_share")]
    assert counts == [4, 3, 4, 3, 8]


def test_a_and_b_capacitors_wait_a_charging_period_from_reset_to_share():
    # Only R shares right after its reset, so moving R's reset moves the figure; A and B sit a period apart.
    lines = logic()
    early = sequencer("a", 0.1e-6, {"reset_off": -0.5e-9}, reference=True)
    lines["r_reset"] = early["r_reset"]
    assert measure(lines)["reset_to_share_ns"] == pytest.approx(1.5, abs=1e-3)


def test_delays_twice_as_long_read_twice_as_long():
    doubled = {name: 2 * value for name, value in DELAYS.items()}
    found = measure(logic(doubled, doubled))
    assert found["share_to_reset_ns"] == pytest.approx(1.8, abs=1e-3)
    assert found["reset_to_share_ns"] == pytest.approx(1.5, abs=1e-3)
    assert found["toggle_to_share_ns"] == pytest.approx(1.4, abs=1e-3)


def test_the_crossing_is_at_half_the_supply():
    # At 1.08 V the same edges read the same gaps; a fixed threshold would shift them.
    found = measure(logic(), vdd=1.08)
    assert found["share_to_reset_ns"] == pytest.approx(0.9, abs=1e-3)
    assert found["vdd_v"] == pytest.approx(1.08)


def test_a_share_line_rising_where_it_should_fall_is_caught():
    table = render(logic())
    table["a_share1"] = VDD - table["a_share1"]
    found = phases.figures(table)
    assert found["share_to_reset_ns"] < 0


def test_the_fall_of_the_share_line_is_taken_not_its_rise():
    # The share rises 50.1 ns before its reset: a rise taken for the fall would read that.
    found = measure(logic({"share_off": 0.6e-9}))
    assert found["share_to_reset_ns"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.6e-9, 1.4e-9), (1.4e-9, 0.6e-9)])
def test_the_smallest_gap_is_picked_in_either_order(first, second):
    found = measure(logic({"reset_on": 0.2e-9 + first}, {"reset_on": 0.2e-9 + second}))
    assert found["share_to_reset_ns"] == pytest.approx(min(first, second) * 1e9, abs=1e-3)


@pytest.mark.parametrize("early, late", [(0.4e-9, 0.8e-9), (0.8e-9, 0.4e-9)])
def test_the_smallest_gap_is_picked_early_or_late_in_the_run(early, late):
    lines = logic()
    resets = lines["b_reset1"]
    # First and last reset of B1 after a share (periods 1 and 7)
    for index, gap in ((1, early), (-1, late)):
        rise, fall = resets[index]
        resets[index] = (rise - 0.9e-9 + gap, fall)
    assert measure(lines)["share_to_reset_ns"] == pytest.approx(min(early, late) * 1e9, abs=1e-3)


def test_an_overlap_reads_negative():
    found = measure(logic(b={"share_off": 0.5e-9, "reset_on": 0.2e-9}))
    assert found["share_to_reset_ns"] == pytest.approx(-0.3, abs=1e-3)


def test_a_reset_still_high_when_its_share_rises_reads_negative():
    found = measure(logic(a={"reset_off": 1.3e-9}))
    assert found["reset_to_share_ns"] == pytest.approx(-0.3, abs=1e-3)


def test_a_share_before_its_toggle_reads_negative():
    found = measure(logic(b={"toggle": 1.2e-9}))
    assert found["toggle_to_share_ns"] == pytest.approx(-0.2, abs=1e-3)


def test_a_stuck_share_line_fails():
    table = render(logic())
    table["b_share2"] = np.zeros_like(table["time"])
    with pytest.raises(phases.MeasureError, match="B_SHARE2 never pulses"):
        phases.figures(table)


def test_a_stuck_toggle_fails():
    table = render(logic())
    table["a_charge1"] = np.zeros_like(table["time"])
    with pytest.raises(phases.MeasureError, match="A_CHARGE1 does not toggle"):
        phases.figures(table)


def test_a_stuck_reset_line_fails():
    table = render(logic())
    table["r_reset"] = np.full_like(table["time"], VDD)
    with pytest.raises(phases.MeasureError, match="capacitor R"):
        phases.figures(table)


def test_lines_that_rise_with_the_supply_are_not_edges():
    # Reset lines high in reset come up with the supply; the run counts from the supply's rise.
    found = phases.figures(render(logic(), ramp=50e-9))
    assert found["share_to_reset_ns"] == pytest.approx(0.9, abs=1e-3)
    assert found["reset_to_share_ns"] == pytest.approx(0.75, abs=1e-3)


def test_a_supply_that_dips_after_it_has_risen_fails():
    table = render(logic())
    table["vdd"][20000:20100] *= 0.9
    with pytest.raises(phases.MeasureError, match="supply moves"):
        phases.figures(table)


def test_a_dead_supply_fails():
    table = render(logic())
    table["vdd"] = np.zeros_like(table["time"])
    with pytest.raises(phases.MeasureError, match="supply"):
        phases.figures(table)


def write(path, table, header=None, rows=None):
    """The table as wrdata writes it, one time column and a header of vector names."""
    names = list(table)
    with open(path, "w") as handle:
        handle.write(header if header is not None else " ".join("time" if n == "time" else f"v({n})" for n in names))
        handle.write("\n")
        data = np.column_stack([table[n] for n in names])[::rows or 1]
        np.savetxt(handle, data, fmt="%.10e")
    return path


def test_the_table_is_read_and_printed(tmp_path, capsys):
    path = write(tmp_path / "phases.csv", render(logic()))
    assert phases.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["share_to_reset_ns"]) == pytest.approx(0.9, abs=2e-3)
    assert float(printed["reset_to_share_ns"]) == pytest.approx(0.75, abs=2e-3)
    assert float(printed["toggle_to_share_ns"]) == pytest.approx(0.7, abs=2e-3)
    assert printed["r_share_pulses"] == "8"


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(phases.MeasureError, match="can't read"):
        phases.read_table(tmp_path / "absent.csv")
    assert phases.main([str(tmp_path / "absent.csv")]) == 1


def test_a_garbled_row_fails(tmp_path):
    path = write(tmp_path / "phases.csv", render(logic()), rows=50)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(phases.MeasureError, match="line 41"):
        phases.read_table(path)


def test_a_short_row_fails(tmp_path):
    path = write(tmp_path / "phases.csv", render(logic()), rows=50)
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(phases.MeasureError, match="fields"):
        phases.read_table(path)


def test_a_value_that_is_not_a_number_fails(tmp_path):
    table = render(logic())
    table["vdd"][500] = np.nan
    with pytest.raises(phases.MeasureError, match="not a number"):
        phases.read_table(write(tmp_path / "phases.csv", table))


@pytest.mark.parametrize("column", ["v(a_reset2)", "v(vdd)", "v(b_charge1)"])
def test_a_missing_column_fails(tmp_path, column):
    table = render(logic())
    del table[phases.column_name(column)]
    with pytest.raises(phases.MeasureError, match=f"no column {phases.column_name(column)}"):
        phases.read_table(write(tmp_path / "phases.csv", table, rows=50))


def test_a_table_without_a_header_fails(tmp_path):
    table = render(logic())
    path = write(tmp_path / "phases.csv", table, rows=50)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(phases.MeasureError, match="header"):
        phases.read_table(path)
