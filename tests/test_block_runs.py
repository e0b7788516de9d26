from pathlib import Path

import pytest

from fll import block_runs, lock_run

CASES = Path(__file__).parent / "cases" / "block_runs"
FVC_NAMES = block_runs.LEVELS + block_runs.START + block_runs.STEP


def fvc_values():
    text = (CASES / "model_fvc.log").read_text()
    return lock_run.figures(text, FVC_NAMES), block_runs.a_holds(text)


def test_fvc_figures_known_answers():
    found = block_runs.fvc_figures(*fvc_values())
    assert found["fvc_level_v"] == pytest.approx(0.6, abs=1e-12)
    assert found["fvc_level_b_v"] == pytest.approx(0.599, abs=1e-12)
    assert found["fvc_offset_v"] == pytest.approx(1e-3, abs=1e-12)
    # VB = K/f + 5 mV with K = 0.594 V x 2 MHz, so dV/df = -K/f^2 at 2 MHz
    assert found["fvc_gain_v_per_hz"] == pytest.approx(-0.594 / 2e6, rel=1e-8)
    assert found["fvc_gain_ratio"] == pytest.approx(0.594 / 0.599, rel=1e-8)
    assert found["fvc_update"] == pytest.approx(0.75, rel=1e-8)
    assert found["fvc_update_step"] == pytest.approx(0.75, rel=1e-8)
    assert found["fvc_droop_v_per_s"] == pytest.approx(2e3)
    assert found["ib_ea_a"] == pytest.approx(3.3e-6)
    assert found["fvc_a_holds"][1] == pytest.approx((1.05e-6, 0.75))
    assert len(found["fvc_a_holds"]) == 6


def test_fvc_gain_is_read_against_the_level_of_a_beside_the_step():
    values, holds = fvc_values()
    holds[4] = holds[5] = 1.2
    found = block_runs.fvc_figures(values, holds)
    # A at twice its level beside the step halves B/A there
    ratio_step = (0.594 / 1.04 + 0.005) / 1.2
    expected = -0.6 * (ratio_step - 0.599 / 0.6) / (1 / 2.08e6 - 1 / 2e6) / 4e12
    assert found["fvc_gain_v_per_hz"] == pytest.approx(expected, rel=1e-8)


def test_a_gain_of_the_wrong_sign_fails():
    values, holds = fvc_values()
    values["fb_step"] = 1.92e6
    with pytest.raises(block_runs.MeasureError, match="not negative"):
        block_runs.fvc_figures(values, holds)


def test_hold_indices_outside_the_holds_fail():
    values, holds = fvc_values()
    values["a_step"] = 5.0
    with pytest.raises(block_runs.MeasureError, match="a_step"):
        block_runs.fvc_figures(values, holds)
    values["a_step"], values["settled"] = 4.0, 2.5
    with pytest.raises(block_runs.MeasureError, match="settled"):
        block_runs.fvc_figures(values, holds)


def test_a_missing_fvc_figure_or_hold_fails():
    text = (CASES / "model_fvc.log").read_text()
    with pytest.raises(lock_run.RunError, match="vb_step_odd"):
        lock_run.figures(text.replace("vb_step_odd =", "vb_step_odd:"), FVC_NAMES)
    with pytest.raises(lock_run.RunError, match="va_hold_3"):
        block_runs.a_holds(text.replace("va_hold_3 =", "va_hold_3:"))
    with pytest.raises(lock_run.RunError, match="va_hold"):
        block_runs.a_holds("duty = 0.5\n")


def test_a_garbled_or_nan_fvc_figure_fails():
    text = (CASES / "model_fvc.log").read_text()
    with pytest.raises(lock_run.RunError, match="not a number"):
        lock_run.figures(text.replace("vb_odd = 5.", "vb_odd = 5x."), FVC_NAMES)
    values = lock_run.figures(text.replace("droop_odd = 1.0000000000e+03", "droop_odd = nan"), FVC_NAMES)
    with pytest.raises(block_runs.MeasureError, match="droop"):
        block_runs.fvc_figures(values, block_runs.a_holds(text))


def test_a_run_at_another_duty_fails():
    values, _ = fvc_values()
    block_runs.checked_duty(values, 0.5)
    with pytest.raises(lock_run.RunError, match="duty 0.5, not 0.3"):
        block_runs.checked_duty(values, 0.3)


def test_an_update_without_a_step_fails():
    with pytest.raises(block_runs.MeasureError, match="target"):
        block_runs.fraction(0.6, 0.6, 0.6)
    assert block_runs.fraction(1.2, 0.75, 0.6) == pytest.approx(0.75)
    assert block_runs.fraction(0.5, 0.575, 0.6) == pytest.approx(0.75)


def test_read_columns_by_name():
    columns = block_runs.read_table(CASES / "curve.txt", ["differential", "i(vout)"], "v-sweep")
    assert columns["differential"] == pytest.approx([-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3])
    assert columns["i(vout)"][0] == pytest.approx(-3e-6)


@pytest.mark.parametrize("name, message", [("curve_garbled.txt", "not a row of numbers"), ("curve_short_row.txt", "2 fields, expected 3")])
def test_a_garbled_column_file_fails(name, message):
    with pytest.raises(block_runs.MeasureError, match=message):
        block_runs.read_table(CASES / name, ["differential", "i(vout)"], "v-sweep")


def test_a_missing_column_file_fails(tmp_path):
    with pytest.raises(block_runs.MeasureError, match="can't read"):
        block_runs.read_table(tmp_path / "absent.txt", ["differential", "i(vout)"], "v-sweep")


def range_curves():
    source = block_runs.read_table(CASES / "range_source.txt", ["i(vout)"], "v-sweep")
    sink = block_runs.read_table(CASES / "range_sink.txt", ["i(vout)"], "v-sweep")
    return (list(source["v-sweep"]), list(source["i(vout)"])), (list(sink["v-sweep"]), list(sink["i(vout)"]))


def test_output_range_known_answer():
    source, sink = range_curves()
    assert block_runs.output_range(source, sink, 0.6) == pytest.approx((0.15, 1.05))


def test_output_range_takes_the_inner_edge_in_either_order():
    source, sink = range_curves()
    # the sink current also halves at 1.02 V and the source current at 0.3 V
    early_top = (sink[0], [amp if volt < 1.0 else amp * (1 - (volt - 1.0) / 0.04) for volt, amp in zip(*sink)])
    early_bottom = (source[0], [amp if volt > 0.4 else amp * (1 - (0.4 - volt) / 0.2) for volt, amp in zip(*source)])
    assert block_runs.output_range(source, early_top, 0.6) == pytest.approx((0.15, 1.02))
    assert block_runs.output_range(early_bottom, sink, 0.6) == pytest.approx((0.3, 1.05))
    assert block_runs.output_range(early_bottom, early_top, 0.6) == pytest.approx((0.3, 1.02))


def test_output_range_fails_on_a_wrong_sign_or_no_edge():
    source, sink = range_curves()
    with pytest.raises(block_runs.MeasureError, match="wrong sign"):
        block_runs.output_range(sink, source, 0.6)
    flat = (source[0], [100e-9] * len(source[0]))
    with pytest.raises(block_runs.MeasureError, match="top"):
        block_runs.output_range(flat, (sink[0], [-100e-9 if volt > 0.15 else -10e-9 for volt in sink[0]]), 0.6)


def test_amplifier_figures_known_answers():
    source, sink = range_curves()
    curve = block_runs.read_table(CASES / "curve.txt", ["differential", "i(vout)"], "v-sweep")
    values = {"hold": 0.6, "amp_offset": -1e-3, "amp_gm": 8e-6, "c_int": 1e-11, "r_z": 2e4, "amp_rout": 5e7}
    found = block_runs.amplifier_figures(values, source, sink, (curve["differential"], curve["i(vout)"]))
    assert found["amp_gain"] == pytest.approx(400)
    assert found["amp_offset_v"] == -1e-3
    assert (found["vctrl_min_v"], found["vctrl_max_v"]) == pytest.approx((0.15, 1.05))
    assert found["amp_curve"][4] == pytest.approx((0.1, 1e-6))
    values["amp_rout"] = -5e7
    with pytest.raises(block_runs.MeasureError, match="positive"):
        block_runs.amplifier_figures(values, source, sink, (curve["differential"], curve["i(vout)"]))


def test_mismatch_header_takes_the_mismatch_sections_and_the_seed():
    text = block_runs.mismatch_header((CASES / "header_tt.spice").read_text(), 3)
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in text
    assert text.count("cornerMOShv.lib mos_tt_mismatch\n") == 1
    assert "dio_tt\n" in text and "dio_tt_mismatch" not in text
    assert ".option seed=3 method=gear reltol=1e-4" in text
    assert text.count("\n") == (CASES / "header_tt.spice").read_text().count("\n")
    assert block_runs.mismatch_header(text, 3) == text


def test_a_header_without_the_kit_or_a_seed_fails():
    with pytest.raises(lock_run.RunError, match="cornerMOSlv"):
        block_runs.mismatch_header((CASES / "header_nokit.spice").read_text(), 1)
    without_seed = (CASES / "header_tt.spice").read_text().replace("seed=1 ", "")
    with pytest.raises(lock_run.RunError, match="seed"):
        block_runs.mismatch_header(without_seed, 1)
    with pytest.raises(ValueError, match="seed"):
        block_runs.mismatch_header((CASES / "header_tt.spice").read_text(), 0)


def test_refer_known_answers_and_signs():
    # gain * f = -0.6 V, so each millivolt is 1/6 %
    found = block_runs.refer(1e-3, 1e-3, 1e-3, -3e-7, 2e6)
    assert found["pair_pct"] == pytest.approx(-1 / 6)
    assert found["buffers_pct"] == pytest.approx(1 / 6)
    assert found["amp_pct"] == pytest.approx(-1 / 6)
    assert found["total_pct"] == pytest.approx(-1 / 6)
    doubled = block_runs.refer(1e-3, -2e-3, 0.5e-3, -6e-7, 2e6)
    assert (doubled["pair_pct"], doubled["buffers_pct"], doubled["amp_pct"]) == pytest.approx((-1 / 12, -1 / 6, -1 / 24))
    with pytest.raises(block_runs.MeasureError, match="gain"):
        block_runs.refer(1e-3, 0, 0, 3e-7, 2e6)
