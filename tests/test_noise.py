import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from fll import lock_run, noise
from fll.block_runs import MeasureError

CASES = Path(__file__).parent / "cases" / "model_noise"


def grid(per_decade=20, low=1e3, high=1e6):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def white(level, frequencies=None):
    return [(f, level) for f in (grid() if frequencies is None else frequencies)]


def low_pass(gain, corner):
    return lambda f: gain / (1 + 1j * f / corner)


# White noise through a first-order low-pass: the power is S*K^2*fc*(atan(f_hi/fc) - atan(f_lo/fc))
def closed_form(level, gain, corner, f_lo, f_hi):
    return level * gain * math.sqrt(corner * (math.atan(f_hi / corner) - math.atan(f_lo / corner)))


def test_white_noise_through_a_low_pass_integrates_to_its_closed_form():
    found = noise.frequency_noise(white(2e-7), low_pass(1e6, 3e4))
    assert found == pytest.approx(closed_form(2e-7, 1e6, 3e4, 1e3, 1e6), rel=2e-3)


def test_a_band_inside_the_grid_is_cut_at_its_ends():
    found = noise.frequency_noise(white(2e-7, grid(50)), low_pass(1e6, 3e4), f_lo=2e3, f_hi=2e5)
    assert found == pytest.approx(closed_form(2e-7, 1e6, 3e4, 2e3, 2e5), rel=1e-3)


def test_a_flat_density_gives_its_bandwidth():
    assert noise.frequency_noise(white(1.0), lambda f: 1.0) == pytest.approx(math.sqrt(1e6 - 1e3), rel=1e-3)


def test_a_factor_of_two_in_the_density_or_the_transfer_shows():
    once = noise.frequency_noise(white(2e-7), low_pass(1e6, 3e4))
    assert noise.frequency_noise(white(4e-7), low_pass(1e6, 3e4)) == pytest.approx(2 * once, rel=1e-12)
    assert noise.frequency_noise(white(2e-7), low_pass(2e6, 3e4)) == pytest.approx(2 * once, rel=1e-12)


def test_a_grid_that_misses_the_band_fails():
    with pytest.raises(MeasureError, match="grid spans"):
        noise.frequency_noise(white(1.0, grid(low=1e4)), lambda f: 1.0)


@pytest.mark.parametrize("table, message", [
    ([(1e3, 1.0), (1e3, 1.0), (1e6, 1.0)], "do not rise"),
    ([(1e3, 1.0), (1e4, -1.0), (1e6, 1.0)], "negative"),
    ([(1e3, 1.0), (1e4, float("nan")), (1e6, 1.0)], "not numbers"),
    ([(1e3, 1.0, 2.0), (1e6, 1.0, 2.0)], "pairs"),
    ([(1e3, 1.0)], "1 points"),
])
def test_a_garbled_table_fails(table, message):
    with pytest.raises(MeasureError, match=message):
        noise.frequency_noise(table, lambda f: 1.0)


def test_a_transfer_that_is_not_finite_fails():
    with pytest.raises(MeasureError, match="not finite"):
        noise.frequency_noise(white(1.0), lambda f: float("inf") if f > 1e5 else 1.0)


# 1 pA/rtHz, C1 = 1.2 pF, C2 = 0.4 pF, 2 MHz, 27 C, worked by hand:
# (1e-12 * 5e-7 / 1.2e-12)**2 = 1.7361e-13, and Cs = 0.3 pF gives
# 2 * 5e-7 * 4.1440e-21 * (1/1.2e-12 + 1/0.3e-12) = 1.7267e-14, so sqrt(1.9088e-13) = 4.369e-7
def test_sampled_noise_against_a_hand_value():
    found = noise.sampled_noise(white(1e-12), 1.2e-12, 0.4e-12, 2e6, 27)
    assert all(density == pytest.approx(4.369e-7, rel=1e-3) for _, density in found)


def test_the_switches_alone_use_the_series_capacitance_of_the_share():
    found = noise.sampled_noise(white(0.0), 1.2e-12, 0.4e-12, 2e6, 27)
    assert found[0][1] == pytest.approx(math.sqrt(1.7267e-14), rel=1e-3)


def test_a_factor_of_two_in_the_current_noise_shows():
    quiet = noise.sampled_noise(white(0.0), 1.2e-12, 0.4e-12, 2e6, 27)[0][1]
    once = noise.sampled_noise(white(1e-12), 1.2e-12, 0.4e-12, 2e6, 27)[0][1]
    twice = noise.sampled_noise(white(2e-12), 1.2e-12, 0.4e-12, 2e6, 27)[0][1]
    assert twice**2 - quiet**2 == pytest.approx(4 * (once**2 - quiet**2), rel=1e-9)


def test_the_current_noise_keeps_its_shape():
    flicker = [(f, 1e-12 * math.sqrt(1e4 / f)) for f in grid()]
    found = noise.sampled_noise(flicker, 1.2e-12, 0.4e-12, 2e6, 27)
    switches = 1.7267e-14
    assert found[0][1] ** 2 - switches == pytest.approx(10 * 1.7361e-13, rel=1e-3)


@pytest.mark.parametrize("c1, c2, clock, message", [
    (-1.2e-12, 0.4e-12, 2e6, "C1"), (1.2e-12, 0.0, 2e6, "C2"), (1.2e-12, 0.4e-12, 1e6, "above half"),
])
def test_sampled_noise_refuses_bad_inputs(c1, c2, clock, message):
    with pytest.raises(MeasureError, match=message):
        noise.sampled_noise(white(1e-12), c1, c2, clock, 27)


def test_the_copy_share_comes_out_in_power():
    assert noise.own_noise(np.array([5.0]), np.array([3.0]))[0] == pytest.approx(4.0)
    with pytest.raises(MeasureError, match="larger"):
        noise.own_noise(np.array([3.0]), np.array([5.0]))


def test_the_grid_must_span_the_band_at_ten_points_a_decade():
    noise.check_grid(grid(10), "table")
    with pytest.raises(MeasureError, match="a decade"):
        noise.check_grid(grid(5), "table")
    with pytest.raises(MeasureError, match="not 1 kHz to 1 MHz"):
        noise.check_grid(grid(high=5e5), "table")


def fake_run(tmp_path, monkeypatch, fvc="model_noise_fvc.csv", log="model_noise.log"):
    """noise() on tables and a log from tests/cases, in place of ngspice."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")

    def simulate(name, text, folder):
        for table in ("buffer", "amp"):
            shutil.copy(CASES / f"model_noise_{table}.csv", folder / f"model_noise_{table}.csv")
        shutil.copy(CASES / fvc, folder / "model_noise_fvc.csv")
        simulate.deck = text
        return (CASES / log).read_text(), 1.0

    monkeypatch.setattr(noise, "simulate", simulate)
    found = noise.noise(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 3.3e-6, 1.65e-6, 0.6)
    return found, simulate.deck


def test_noise_reads_its_tables_and_capacitances(tmp_path, monkeypatch):
    found, deck = fake_run(tmp_path, monkeypatch)
    assert ".param i_c=1.65e-06" in deck.split("\n")
    assert found["fvc_c2_f"] == pytest.approx(4.8e-13)
    assert found["fvc_c1_f"] == pytest.approx(1.7e-12 - 4.8e-13)
    assert all(density == pytest.approx(4e-13) for _, density in found["fvc_current_noise"])
    assert found["amp_noise"][0] == pytest.approx((1e3, 1.3e-7))
    assert len(found["buffer_noise"]) == 31


def test_a_garbled_table_from_the_deck_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="line 12"):
        fake_run(tmp_path, monkeypatch, fvc="model_noise_fvc_garbled.csv")


def test_a_missing_or_garbled_figure_fails(tmp_path, monkeypatch):
    text = (CASES / "model_noise.log").read_text()
    (tmp_path / "short.log").write_text(text.replace("fvc_c_share_f", "fvc_c_shared"))
    (tmp_path / "nan.log").write_text(text.replace("4.8e-13", "nan"))
    with pytest.raises(lock_run.RunError, match="fvc_c_share_f"):
        fake_run(tmp_path, monkeypatch, log=tmp_path / "short.log")
    with pytest.raises(MeasureError, match="not capacitances"):
        fake_run(tmp_path, monkeypatch, log=tmp_path / "nan.log")


def test_an_operating_point_from_a_transient_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="fell back to a transient"):
        fake_run(tmp_path, monkeypatch, log="model_noise_transient_op.log")
