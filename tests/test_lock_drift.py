import shutil
import sys
from pathlib import Path

import pytest

from fll import lock_drift, lock_run

CASES = Path(__file__).parent / "cases" / "lock_drift"


# Drift arithmetic
@pytest.mark.parametrize("cold, hot, worst", [
    (15.92, 16.16, 1.0),
    (16.16, 15.92, 1.0),
    (15.84, 16.08, -1.0),
    (16.08, 15.84, -1.0),
])
def test_the_drift_furthest_from_zero_is_taken_with_its_sign(cold, hot, worst):
    found = lock_drift.drifts({"m40": cold, "27": 16.0, "125": hot})
    assert found["drift_pct"] == pytest.approx(worst, abs=1e-9)
    assert found["drift_m40_pct"] == pytest.approx(100 * (cold / 16 - 1), abs=1e-9)
    assert found["drift_125_pct"] == pytest.approx(100 * (hot / 16 - 1), abs=1e-9)


def test_a_drift_is_a_percentage_of_the_room_frequency():
    found = lock_drift.drifts({"m40": 16.0, "27": 16.0, "125": 16.08})
    assert found["drift_125_pct"] == pytest.approx(0.5, abs=1e-9)
    assert found["drift_m40_pct"] == 0
    assert found["drift_pct"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("frequencies", [
    {"m40": 16.0, "125": 16.0},
    {"m40": 16.0, "27": 0.0, "125": 16.0},
    {"m40": float("nan"), "27": 16.0, "125": 16.0},
])
def test_a_missing_or_unusable_frequency_fails(frequencies):
    with pytest.raises(lock_run.RunError):
        lock_drift.drifts(frequencies)


# Temperature of each run
def test_a_log_at_its_own_temperature_passes():
    lock_drift.check_temperature((CASES / "lock_m40.log").read_text(), -40)


def test_a_log_at_the_wrong_temperature_fails():
    with pytest.raises(lock_run.RunError, match="-40 C, not 27 C"):
        lock_drift.check_temperature((CASES / "lock_m40.log").read_text(), 27)


def test_a_second_analysis_at_another_temperature_fails():
    text = (CASES / "lock_m40.log").read_text() + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    with pytest.raises(lock_run.RunError, match="27 C, not -40 C"):
        lock_drift.check_temperature(text, -40)


@pytest.mark.parametrize("text", ["Circuit: * lock\n", "Doing analysis at TEMP = cold and TNOM = 27.000000\n"])
def test_a_log_without_a_readable_temperature_fails(text):
    with pytest.raises(lock_run.RunError, match="temperature"):
        lock_drift.check_temperature(text, -40)


def test_the_temperature_goes_after_the_header(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.param vdd=1.2\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt block A\n.ends\n")
    lines = lock_run.compose(deck, "header.spice", netlist, -40).split("\n")
    assert lines.index(".include header.spice") < lines.index(".temp -40")
    assert ".temp" not in lock_run.compose(deck, "header.spice", netlist)


# Runs side by side, through a stand-in for ngspice
@pytest.fixture
def fake_simulator(monkeypatch):
    monkeypatch.setattr(lock_run, "SIMULATOR", [sys.executable, str(CASES / "fake_ngspice.py")])


def folders(tmp_path, decks):
    runs = {}
    for label, deck in decks.items():
        (tmp_path / label).mkdir()
        runs[label] = (tmp_path / label, f"* lock\n{deck}\n")
    return runs


def test_every_run_is_waited_for(tmp_path, fake_simulator):
    runs = folders(tmp_path, {"m40": "* wait 0.3\n* say done m40", "27": "* say done 27", "125": "* wait 0.1\n* say done 125"})
    logs = lock_drift.side_by_side(runs)
    assert [logs[label][0].strip() for label in runs] == ["done m40", "done 27", "done 125"]


def test_a_failed_run_fails_after_the_others_end(tmp_path, fake_simulator):
    runs = folders(tmp_path, {"m40": "* exit 3", "27": "* wait 0.3\n* say done 27", "125": "* say done 125"})
    with pytest.raises(lock_run.RunError, match="m40: lock: ngspice exit 3") as error:
        lock_drift.side_by_side(runs)
    assert "27" not in str(error.value)
    assert (tmp_path / "27" / "lock.log").read_text().strip() == "done 27"


def test_a_run_whose_log_holds_a_failure_fails(tmp_path, fake_simulator):
    runs = folders(tmp_path, {"m40": "* say ok", "27": "* say ok", "125": "* say doAnalyses: TRAN:  Timestep too small"})
    with pytest.raises(lock_run.RunError, match="125: .*Timestep too small"):
        lock_drift.side_by_side(runs)


# Missing or garbled results
def results_folders(tmp_path):
    places = {label: tmp_path / label for label in lock_drift.TEMPERATURES}
    for place in places.values():
        place.mkdir()
    text = (CASES / "lock_m40.log").read_text()
    logs = {label: (text.replace("TEMP = -40.000000", f"TEMP = {temperature}.000000"), 60.0)
            for label, temperature in lock_drift.TEMPERATURES.items()}
    return places, logs


def test_a_run_without_its_table_fails(tmp_path):
    places, logs = results_folders(tmp_path)
    with pytest.raises(lock_run.RunError, match="m40: lock.csv"):
        lock_drift.collect(places, logs, 1.2)


def test_a_garbled_table_fails(tmp_path):
    places, logs = results_folders(tmp_path)
    for place in places.values():
        shutil.copy(CASES / "garbled_lock.csv", place / "lock.csv")
    with pytest.raises(lock_run.RunError, match="125: lock.csv"):
        lock_drift.collect(places, logs, 1.2)


def test_a_missing_run_fails(tmp_path):
    places, logs = results_folders(tmp_path)
    del logs["125"]
    with pytest.raises(lock_run.RunError, match="125: no run"):
        lock_drift.collect(places, logs, 1.2)


def test_a_run_at_the_wrong_temperature_is_named(tmp_path):
    places, logs = results_folders(tmp_path)
    logs["125"] = logs["27"]
    with pytest.raises(lock_run.RunError, match="125: the analysis ran at 27 C, not 125 C"):
        lock_drift.collect(places, logs, 1.2)
