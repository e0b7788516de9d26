import pytest

from fll import model, model_bench
from fll.lock_run import RunError

from test_model import ideal


def blocks(**changes):
    """Block-run figures of an ideal loop, as model_bench.parameters reads them."""
    p = ideal()
    values = dict(fvc_level_v=0.6, fvc_offset_v=0.0, fvc_gain_v_per_hz=-0.3e-6, fvc_update_step=0.75,
                  fvc_a_holds=[(0.55e-6, 1.2), (1.05e-6, 0.75), (1.55e-6, 0.6375), (2.05e-6, 0.609375)],
                  fvc_ref_period_s=0.5e-6, buffer_offset_v=0.0, buffer_b_offset_v=0.0, amp_offset_v=0.0,
                  amp_curve=p.amp_curve, amp_hold_v=0.6, amp_rout_ohm=1e10, c_int_f=10e-12, r_z_ohm=20e3,
                  vctrl_min_v=0.0, vctrl_max_v=1.2, vco_curve=p.vco_curve, fvc_droop_v_per_s=0.0,
                  vco_f_m40_hz=16e6, vco_f_27_hz=16e6, vco_f_125_hz=16e6)
    values.update(changes)
    return values


def test_settled_current_scale_is_one():
    scale = model_bench.ic_scale(blocks())
    assert [round(value, 9) for _, value in scale] == [1.0, 1.0, 1.0]
    assert scale[0][0] == pytest.approx(model.FIRST_EDGE + 0.25e-6)


def test_current_twice_as_large_shows_in_the_scale():
    # a first sample of 1.2 V where 0.6 V is settled: I_C twice its final value
    holds = [(0.55e-6, 1.2), (1.05e-6, 1.2)]
    assert model_bench.ic_scale(blocks(fvc_a_holds=holds))[0][1] == pytest.approx(2.0)


def test_missing_block_figure_fails():
    figures = blocks()
    del figures["vco_curve"]
    with pytest.raises(RunError, match="vco_curve"):
        model_bench.parameters(1.2, figures)


def test_garbled_block_figure_fails():
    with pytest.raises(RunError, match="c_int_f"):
        model_bench.parameters(1.2, blocks(c_int_f=float("nan")))


@pytest.mark.parametrize("cold, hot, expected", [(15.9e6, 16.05e6, 15.9e6), (16.05e6, 15.9e6, 15.9e6), (16.1e6, 16.05e6, 16.1e6)])
def test_temperature_line_takes_the_larger_shift(cold, hot, expected):
    figures = blocks(vco_f_m40_hz=cold, vco_f_125_hz=hot, amp_rout_ohm=1e7)
    p = model_bench.parameters(1.2, figures)
    rows = dict((name, value) for name, value, _ in model_bench.budget(p, figures, 0.6))
    worst = blocks(vco_f_m40_hz=expected, vco_f_125_hz=16e6, amp_rout_ohm=1e7)
    assert rows["temperature"] == pytest.approx(dict((name, value) for name, value, _ in model_bench.budget(p, worst, 0.6))["temperature"])
    assert rows["temperature"] != 0


def test_offsets_in_the_budget_have_their_signs():
    figures = blocks(fvc_offset_v=0.006, amp_offset_v=-0.006)
    p = model_bench.parameters(1.2, figures)
    rows = dict((name, value) for name, value, _ in model_bench.budget(p, figures, 0.6))
    assert rows["pair_offset"] == pytest.approx(-1.0, abs=0.01)
    assert rows["amplifier_offset"] == pytest.approx(1.0, abs=0.02)
    assert rows["finite_gain"] == pytest.approx(0.0, abs=1e-6)


def test_mismatch_needs_two_samples_and_gives_three_sigma():
    figures = blocks()
    p = model_bench.parameters(1.2, figures)
    with pytest.raises(RunError, match="two"):
        model_bench.budget(p, figures, 0.6, samples=[{"total_pct": 0.1}])
    rows = dict((name, value) for name, value, _ in model_bench.budget(p, figures, 0.6, samples=[{"total_pct": 0.1}, {"total_pct": -0.1}]))
    assert rows["mismatch_3sigma"] == pytest.approx(3 * 0.1414214, rel=1e-5)


def test_noise_tables_on_different_grids_fail():
    grid = [(1e3 * 10 ** (k / 10), 1e-7) for k in range(31)]
    figures = blocks(amp_noise=grid, buffer_noise=grid[:-1] + [(2e6, 1e-7)],
                     fvc_current_noise=[(f, 1e-12) for f, _ in grid], fvc_c1_f=1.3e-12, fvc_c2_f=0.5e-12)
    with pytest.raises(RunError, match="grid"):
        model_bench.input_noise(figures, 27)
