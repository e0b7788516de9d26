import pytest

from fll import vco_temp

OTHERS = (-40, -20, 0, 50, 75, 100, 125)


def log(frequencies=None, undershoot=None, reference=16.0):
    frequencies = frequencies or {}
    undershoot = undershoot or {}
    lines = ["step vctrl = 0.5 f_mhz = 15.1", f"at 27 C: {reference} MHz, undershoot {undershoot.get(27, 10.0)} mV"]
    lines += [f"at {t} C: {frequencies.get(t, 16.0)} MHz, undershoot {undershoot.get(t, 10.0)} mV" for t in OTHERS]
    return lines + ["vctrl_16mhz = 0.55"]


def run(lines):
    return vco_temp.figures(vco_temp.read_log(lines))


def test_flat_vco_has_no_drift():
    found = run(log())
    assert found["drift_pct"] == 0
    assert found["temperatures"] == 8
    assert (found["temp_min_c"], found["temp_max_c"]) == (-40, 125)


def test_drift_between_the_ends_is_found():
    found = run(log({75: 16.8}))
    assert found["drift_pct"] == pytest.approx(5.0)
    assert found["drift_worst_temp_c"] == 75


def test_factor_of_two():
    assert run(log({-40: 8.0}))["drift_pct"] == pytest.approx(-50.0)


def test_sign_follows_the_frequency():
    assert run(log({125: 15.2}))["drift_pct"] == pytest.approx(-5.0)


@pytest.mark.parametrize("low, high", [(15.0, 16.5), (16.5, 15.0)])
def test_worst_drift_in_both_orders(low, high):
    expected = 100 * (min(low, high) / 16 - 1)
    assert run(log({-40: low, 125: high}))["drift_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("cold, hot", [(12.0, 18.0), (18.0, 12.0)])
def test_largest_undershoot_in_both_orders(cold, hot):
    assert run(log(undershoot={-40: cold, 125: hot}))["undershoot_mv"] == 18.0


def test_reference_is_27_c():
    assert run(log(reference=8.0))["drift_pct"] == pytest.approx(100.0)


def garbled(old, new):
    return [line.replace(old, new, 1) for line in log()]


@pytest.mark.parametrize(
    "lines",
    [
        [],
        log()[:1] + log()[2:],
        log()[:-2],
        [line for line in log() if not line.startswith(("at 0 C", "at 50 C"))],
        log() + ["at 50 C: 16.1 MHz, undershoot 10 mV"],
        garbled("at 50 C: 16.0 MHz", "at 50 C: nan MHz"),
        garbled("at 27 C: 16.0 MHz", "at 27 C: 0 MHz"),
        garbled("at 0 C: 16.0 MHz", "at 0 C: garbled MHz"),
        garbled("at 100 C: 16.0 MHz, undershoot 10.0 mV", "at 100 C: 16.0 MHz"),
    ],
    ids=["empty", "no_reference", "no_125", "six_points", "repeated", "nan", "zero_reference", "garbled", "cut_line"],
)
def test_missing_or_garbled_log_fails(lines):
    with pytest.raises(vco_temp.MeasureError):
        run(lines)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert vco_temp.main([str(tmp_path / "none.log")]) == 1
    assert "can't read" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text("\n".join(log()) + "\n")
    assert vco_temp.main([str(path)]) == 0
    assert "drift_pct = 0" in capsys.readouterr().out


def test_seven_temperatures_are_enough():
    lines = [line for line in log() if not line.startswith("at 50 C")]
    assert run(lines)["temperatures"] == 7
