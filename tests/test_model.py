import math

import pytest

from fll import lock, model

GM = 8.3e-6


def ideal(**changes):
    """A loop of ideal blocks: 0.6 V FVCs on the 1/f law, no offsets, a linear VCO with a 4 MHz floor."""
    values = dict(vdd=1.2, fvc_level_v=0.6, fvc_offset_v=0.0, fvc_gain_v_per_hz=-0.6 / 2e6, fvc_update=0.75,
                  buffer_offset_a_v=0.0, buffer_offset_b_v=0.0, amp_offset_v=0.0,
                  amp_curve=[(-0.3, -6e-6), (-0.04, -GM * 0.04), (0.04, GM * 0.04), (0.3, 6e-6)],
                  amp_hold_v=0.6, amp_rout_ohm=1e10, c_int_f=10e-12, r_z_ohm=20e3,
                  vctrl_min_v=0.0, vctrl_max_v=1.2, vco_curve=[(0.0, 4e6), (1.2, 44e6)])
    values.update(changes)
    return model.Parameters(**values)


def test_ideal_loop_locks_at_eight_times_ref():
    found = model.figures(ideal())
    assert found["f_locked_mhz"] == pytest.approx(16.0, rel=2e-4)
    assert found["t_lock_us"] < 10
    assert found["vctrl_locked_v"] == pytest.approx(12e6 / 40e6 * 1.2, rel=1e-3)


@pytest.mark.parametrize("ratio, expected", [(4, 8.0), (16, 32.0)])
def test_divider_ratio_shows_in_the_locked_frequency(ratio, expected):
    assert model.figures(ideal(ratio=ratio))["f_locked_mhz"] == pytest.approx(expected, rel=1e-3)


def shifted(offset):
    """The ideal amplifier's curve with an input offset: zero current at +offset."""
    return [(volts + offset, amps) for volts, amps in ideal().amp_curve]


@pytest.mark.parametrize("offset, expected", [(0.006, -0.990), (-0.006, 1.010)])
def test_amplifier_offset_moves_the_frequency_by_its_share_of_the_level(offset, expected):
    p = ideal(amp_offset_v=offset, amp_curve=shifted(offset))
    assert model.static_error_pct(p) == pytest.approx(expected, abs=1e-3)
    assert 100 * (model.figures(p)["f_locked_mhz"] / 16 - 1) == pytest.approx(expected, abs=0.03)


def test_buffer_offsets_enter_with_opposite_signs():
    a = model.static_error_pct(ideal(buffer_offset_a_v=0.003))
    b = model.static_error_pct(ideal(buffer_offset_b_v=0.003))
    assert a == pytest.approx(-0.4975, abs=1e-3)
    assert b == pytest.approx(0.5025, abs=1e-3)
    assert model.static_error_pct(ideal(buffer_offset_a_v=0.003, buffer_offset_b_v=0.003)) == pytest.approx(0.0, abs=1e-9)


def test_pair_offset_is_a_frequency_error():
    # FVC B 6 mV low at equal frequency: the loop runs B slower, so the clock is 1% slow
    p = ideal(fvc_offset_v=0.006, fvc_gain_v_per_hz=-0.594 / 2e6)
    assert model.static_error_pct(p) == pytest.approx(-1.0, abs=1e-3)
    assert 100 * (model.figures(p)["f_locked_mhz"] / 16 - 1) == pytest.approx(-1.0, abs=0.03)


def test_swapped_amplifier_inputs_do_not_lock():
    swapped = [(-0.3, 6e-6), (-0.04, GM * 0.04), (0.04, -GM * 0.04), (0.3, -6e-6)]
    try:
        found = model.figures(ideal(amp_curve=swapped))
    except model.ModelError:
        return
    assert abs(found["f_locked_mhz"] / 16 - 1) > 0.015


def test_fvc_gain_with_the_wrong_sign_is_refused():
    with pytest.raises(model.ModelError, match="negative"):
        ideal(fvc_gain_v_per_hz=0.6 / 2e6)


@pytest.mark.parametrize("name, value", [("c_int_f", float("nan")), ("r_z_ohm", -1.0), ("fvc_update", 0.0)])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(model.ModelError, match=name):
        ideal(**{name: value})


def test_garbled_curve_fails():
    with pytest.raises(model.ModelError, match="vco_curve"):
        ideal(vco_curve=[(0.0, 1e6)])
    with pytest.raises(model.ModelError, match="vco_curve"):
        ideal(vco_curve=[(0.0, 2e6), (1.0, 1e6)])
    with pytest.raises(model.ModelError, match="amp_curve"):
        ideal(amp_curve=[(0.0, "x"), (1.0, 1e-6)])


# A staircase read at ff, 1.32 V, -40 C: a flat floor whose second point reads 0.014% lower
NOISY_FLOOR = [(0.0, 12.1300e6), (0.13, 12.1283e6), (0.26, 12.590e6), (0.39, 16.670e6), (0.52, 20.886e6),
               (0.65, 24.9e6), (0.78, 28.7e6), (0.91, 32.2e6), (1.04, 35.0e6), (1.17, 36.3e6)]


@pytest.mark.parametrize("scale", [1, 2])
def test_a_noisy_flat_floor_is_read_as_flat(scale):
    curve = [(volts, scale * hertz) for volts, hertz in NOISY_FLOOR]
    volts, hertz = model.vco_table(curve)
    assert list(volts) == [point[0] for point in curve]
    assert hertz[:2] == pytest.approx([scale * 12.12915e6] * 2, rel=1e-9)
    assert list(hertz[2:]) == [point[1] for point in curve[2:]]
    p = ideal(vco_curve=curve)
    assert model.Loop(p).frequency(0.05) == pytest.approx(scale * 12.12915e6, rel=1e-9)


def test_a_noisy_flat_floor_locks():
    assert model.figures(ideal(vco_curve=NOISY_FLOOR))["f_locked_mhz"] == pytest.approx(16.0, rel=2e-4)


def test_a_floor_that_settles_upwards_is_one_floor():
    # The first step reads low while the VCO settles after RST_N (slow_cold)
    curve = [(0.0, 7.9485e6), (0.103, 7.9701e6), (0.207, 7.9708e6), (0.31, 8.2773e6), (0.413, 10.764e6), (0.9, 20e6)]
    assert model.vco_table(curve)[1][:3] == pytest.approx([7.96313e6] * 3, rel=1e-6)


def test_a_curve_rising_from_its_first_point_is_unchanged():
    curve = [(0.0, 11.5631e6), (0.13, 11.7184e6), (0.26, 13.8996e6), (0.39, 17.1036e6)]
    assert list(model.vco_table(curve)[1]) == [hertz for _, hertz in curve]


@pytest.mark.parametrize("curve, message", [
    # falls through 16 MHz above the floor
    ([(0.0, 12e6), (0.2, 12e6), (0.4, 17e6), (0.6, 15e6), (0.8, 20e6)], "above its floor"),
    # flat where the loop locks
    ([(0.0, 12e6), (0.2, 12.01e6), (0.4, 14e6), (0.6, 17e6), (0.8, 17e6)], "above its floor"),
    # falls from the first point by more than the floor's band
    ([(0.0, 12e6), (0.2, 11.9e6), (0.4, 14e6), (0.6, 17e6)], "above its floor"),
    # the knee dips below the floor
    ([(0.0, 12e6), (0.2, 12.03e6), (0.4, 11.5e6), (0.6, 17e6)], "above its floor"),
    ([(0.0, 12e6), (0.5, 12.01e6), (1.0, 11.99e6)], "whole range"),
    ([(0.0, -12e6), (0.5, 12e6), (1.0, 20e6)], "not positive"),
    ([(0.0, 12e6), (0.5, float("nan")), (1.0, 20e6)], "not numbers"),
])
def test_a_curve_the_loop_cannot_use_is_refused(curve, message):
    with pytest.raises(model.ModelError, match=message):
        model.vco_table(curve)
    with pytest.raises(model.ModelError, match="vco_curve"):
        ideal(vco_curve=curve)


def test_step_is_two_percent_and_measured_as_the_bench_does():
    periods, _ = model.run(ideal(), step=False)
    assert abs(periods[-1][2] / periods[20][2] - 1) < 1e-3
    assert model.figures(ideal())["step_pct"] == pytest.approx(2.0, abs=0.05)
    edges = model.ref_edges()
    assert edges[0] == pytest.approx(0.5e-6) and edges[21] == pytest.approx(11e-6)
    assert edges[22] - edges[21] == pytest.approx(1 / 2.04e6, rel=1e-5)


def test_noise_transfer_at_low_frequency_is_the_inverse_fvc_gain():
    p = ideal()
    transfer = model.noise_transfer(p, 16e6, 0.48)
    assert transfer(100.0) == pytest.approx(16e6 / 0.6, rel=1e-3)
    # far above the loop's bandwidth the loop no longer holds the input
    assert transfer(1e6) < transfer(100.0)


def test_slopes_of_the_curves():
    p = ideal()
    assert model.kvco(p, 0.5) == pytest.approx(40e6 / 1.2)
    assert model.gm(p) == pytest.approx(GM)
    assert not math.isnan(model.noise_transfer(p, 16e6, 0.5)(1e4))
