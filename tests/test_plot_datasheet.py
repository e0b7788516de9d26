import importlib.util
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "scripts" / "plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)

EXTRACTED_CELLS = "* The cells of bench model\n* fvc_pair, extracted by Magic\n.subckt fvc_pair A\n.ends\n* vco\n"
SCHEMATIC_CELLS = "* The cells of bench vco_temp\n* fll_ref\n* vco\n"


def model_runs(tmp_path, cells=EXTRACTED_CELLS):
    for corner in plot_datasheet.CORNERS:
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "block_runs" / "model_fvc.log", folder)
        (folder / "cells.spice").write_text(cells)
    return tmp_path


def test_the_fvc_curve_follows_the_known_case():
    # The case has VB = K/f + 5 mV with K = 0.594 V x 2 MHz, and A flat at 0.6 V
    points = plot_datasheet.fvc_points(CASES / "block_runs")
    assert points["level"] == pytest.approx(0.599, abs=1e-9)
    assert points["f_step"] == pytest.approx(2.08e6)
    for frequency in (1.9e6, 2e6, 2.08e6):
        assert plot_datasheet.fvc_line(points, frequency) == pytest.approx(0.594 * 2e6 / frequency + 0.005, abs=1e-9)
    assert plot_datasheet.fvc_line(points, 1.9e6) > plot_datasheet.fvc_line(points, 2.08e6)


def test_the_netlist_names_only_the_plots_own_extracted_blocks(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_CELLS)
    assert plot_datasheet.netlist(tmp_path, ["fvc_pair", "buffer"]) == "extracted fvc_pair, other blocks schematic"
    assert plot_datasheet.netlist(tmp_path, ["vco", "fll_ref"]) == "schematic"
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CELLS)
    assert plot_datasheet.netlist(tmp_path, ["fvc_pair"]) == "schematic"


def test_a_run_without_its_cells_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="netlist"):
        plot_datasheet.netlist(tmp_path, ["fvc_pair"])


def test_corners_on_different_netlists_fail():
    with pytest.raises(plot_datasheet.PlotError, match="different netlists"):
        plot_datasheet.one_netlist(["schematic", "extracted fvc_pair, other blocks schematic"])


def test_the_conditions_are_the_locked_corners():
    assert plot_datasheet.corner_conditions(ROOT / "signoff" / "fll.limits.toml") == {
        "tt": (1.2, 27), "slow_cold": (1.08, -40), "fast_hot": (1.32, 125)}


def test_a_limits_file_without_corners_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "x"\n')
    with pytest.raises(plot_datasheet.PlotError, match="corner"):
        plot_datasheet.corner_conditions(tmp_path / "limits.toml")


def sweep_runs(folder, periods=("400n", "500n", "625n")):
    # VB = 1.2 V / (f in MHz), so 0.48, 0.6 and 0.75 V
    for corner in plot_datasheet.CORNERS:
        for period in periods:
            run = folder / f"{corner}_perb_{period}"
            run.mkdir(parents=True)
            frequency = 1 / (float(period[:-1]) * 1e-9)
            (run / "run.log").write_text(f"va_mean = 6.0e-01\nvb_mean             =  {1.2e6 / frequency:.6e} from=  5.5e-06\n")
    return folder


def test_the_sweep_gives_each_corner_its_curve(tmp_path):
    curves = plot_datasheet.fvc_sweep(sweep_runs(tmp_path / "fvc"))
    assert set(curves) == set(plot_datasheet.CORNERS)
    assert curves["tt"] == [pytest.approx((1.6e6, 0.75)), pytest.approx((2e6, 0.6)), pytest.approx((2.5e6, 0.48))]


def test_a_sweep_run_with_two_outputs_or_garbled_fails(tmp_path):
    folder = sweep_runs(tmp_path / "fvc")
    log = folder / "tt_perb_500n" / "run.log"
    log.write_text(log.read_text() + "vb_mean = 0.6\n")
    with pytest.raises(plot_datasheet.PlotError, match="2 lines vb_mean"):
        plot_datasheet.fvc_sweep(folder)
    log.write_text("vb_mean = 0.6V\n")
    with pytest.raises(plot_datasheet.PlotError, match="not a number"):
        plot_datasheet.fvc_sweep(folder)


def test_a_sweep_short_of_a_corner_fails(tmp_path):
    folder = sweep_runs(tmp_path / "fvc")
    shutil.rmtree(folder / "slow_cold_perb_625n")
    with pytest.raises(plot_datasheet.PlotError, match="2 runs at slow_cold"):
        plot_datasheet.fvc_sweep(folder)
    with pytest.raises(plot_datasheet.PlotError, match="make fvc-curve"):
        plot_datasheet.fvc_sweep(tmp_path / "none")


def test_the_fvc_plot_is_written_from_the_run_folders(tmp_path):
    runs = model_runs(tmp_path / "spec")
    sweep = sweep_runs(tmp_path / "fvc")
    assert plot_datasheet.main(["--runs", str(runs), "--run", "test run", "--out", str(tmp_path),
                                "--fvc-sweep", str(sweep), "fvc"]) == 0
    assert (tmp_path / "fvc_transfer.png").stat().st_size > 1000


def test_a_missing_corner_fails_its_plot(tmp_path, capsys):
    runs = model_runs(tmp_path / "spec")
    shutil.rmtree(runs / "model" / "fast_hot")
    sweep = sweep_runs(tmp_path / "fvc")
    assert plot_datasheet.main(["--runs", str(runs), "--run", "test run", "--out", str(tmp_path),
                                "--fvc-sweep", str(sweep), "fvc"]) == 1
    assert "fast_hot" in capsys.readouterr().err
    assert not (tmp_path / "fvc_transfer.png").exists()


def test_a_garbled_fvc_log_fails(tmp_path):
    runs = model_runs(tmp_path / "spec")
    log = runs / "model" / "tt" / "model_fvc.log"
    log.write_text(log.read_text().replace("fb_step = 2.0800000000e+06", "fb_step = 2.08e+06x"))
    with pytest.raises(plot_datasheet.PlotError, match="fb_step"):
        plot_datasheet.fvc_points(log.parent)


def test_a_lock_run_without_its_table_fails(tmp_path):
    (tmp_path / "lock" / "tt").mkdir(parents=True)
    with pytest.raises(plot_datasheet.PlotError, match="lock.csv"):
        plot_datasheet.lock_periods(tmp_path / "lock" / "tt", 1.2)


def test_an_unknown_plot_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        plot_datasheet.main(["--runs", str(tmp_path), "--run", "test run", "noise"])
