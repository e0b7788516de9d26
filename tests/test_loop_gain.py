import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("loop_gain", Path(__file__).parents[1] / "scripts" / "loop_gain.py")
loop_gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_gain)

# 10 uS into 10 pF, 20 MHz/V, 0.6 V at 16 MHz: (1e6 /s) * 20e6 * 0.6/16e6 = 0.75 /us
TYPICAL = {"gm_us": 10.0, "c_int_pf": 10.0, "r_z_kohm": 20.0, "kvco_mhz_v": 20.0, "v_fvc_v": 0.6}


def test_known_integral_and_proportional_gain():
    row = loop_gain.gain_factors(TYPICAL)
    assert row["w_i_per_us"] == pytest.approx(0.75)
    assert row["k_p"] == pytest.approx(10e-6 * 20e3 * 20e6 * 0.6 / 16e6)


def test_factor_of_two_in_gm_and_in_c_int():
    assert loop_gain.gain_factors({**TYPICAL, "gm_us": 20.0})["w_i_per_us"] == pytest.approx(1.5)
    assert loop_gain.gain_factors({**TYPICAL, "c_int_pf": 20.0})["w_i_per_us"] == pytest.approx(0.375)


@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 0.5)])
def test_spread_in_both_orders(first, second):
    rows = {"a": {"w_i_per_us": first}, "b": {"w_i_per_us": second}, "c": {"w_i_per_us": 1.0}}
    assert loop_gain.spread(rows, ["a", "b", "c"]) == pytest.approx(3.0)


@pytest.mark.parametrize("name", sorted(TYPICAL))
def test_missing_figure_fails(name):
    row = {key: value for key, value in TYPICAL.items() if key != name}
    with pytest.raises(ValueError):
        loop_gain.gain_factors(row)


@pytest.mark.parametrize("value", [0.0, -3.0, float("nan")])
def test_figure_that_is_not_positive_fails(value):
    with pytest.raises(ValueError):
        loop_gain.gain_factors({**TYPICAL, "kvco_mhz_v": value})
