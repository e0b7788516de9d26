#!/usr/bin/env python3
"""The datasheet's curves from the run folders that signoff leaves (BENCH/CORNER under spec/)."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from fll import block_runs, lock, tables, vco_runs, vco_temp

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}
EXTRACTED = re.compile(r"^\* (\w+), extracted by", re.M)
FVC_PRINTED = block_runs.LEVELS + block_runs.START + block_runs.STEP


class PlotError(RuntimeError):
    """A run folder that can't give its curve."""


def corner_conditions(limits):
    """{corner: (VDD, temperature)} from the corners of the locked limits."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
        return {corner["name"]: (float(corner["vdd"]), float(corner["temp"])) for corner in corners}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{limits}: no corner table ({error})") from None


def run_folder(runs, bench, corner):
    folder = Path(runs) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: the {bench} bench has not run at {corner}")
    return folder


def netlist(folder, blocks):
    """'schematic', or which of the blocks the run's cells.spice holds as extracted."""
    try:
        text = (folder / "cells.spice").read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"can't tell the netlist of {folder}: {error}") from None
    drawn = [name for name in EXTRACTED.findall(text) if name in blocks]
    if not drawn:
        return "schematic"
    return f"extracted {', '.join(drawn)}, other blocks schematic"


def one_netlist(labels):
    if len(set(labels)) != 1:
        raise PlotError(f"the corners ran on different netlists: {sorted(set(labels))}")
    return labels[0]


def title(axis, what, run, label):
    axis.set_title(f"{what}\n{run}, {label}", fontsize=8)


def dress(axis, xlabel, ylabel, legend=7):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3)
    if legend:
        axis.legend(fontsize=legend)


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# Lock transient

def lock_periods(folder, vdd):
    """[(end of period in us, mean frequency in MHz)] and the lock figures of one lock run."""
    try:
        time, clk, ref = lock.read_table(folder / "lock.csv")
        periods = lock.period_means(lock.rising_edges(time, clk, vdd / 2), lock.rising_edges(time, ref, vdd / 2))
        found = lock.figures(time, clk, ref, vdd)
    except lock.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None
    return [(stop * 1e6, f / 1e6) for _, stop, f in periods], found


def plot_lock(runs, run, conditions, out):
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    labels = []
    for corner in CORNERS:
        folder = run_folder(runs, "lock", corner)
        labels.append(netlist(folder, ["fvc_pair"]))
        periods, found = lock_periods(folder, conditions[corner][0])
        ends, means = zip(*periods)
        for axis in (whole, zoom):
            axis.step(ends, means, where="pre", color=COLOURS[corner], linewidth=1,
                      label=f"{corner}: {found['f_locked_mhz']:.3f} MHz, lock {found['t_lock_us']:.1f} us")
    for axis in (whole, zoom):
        axis.axhspan(15.76, 16.24, color="tab:green", alpha=0.1)
    dress(whole, "time (us)", "CLK, mean per REF period (MHz)")
    dress(zoom, "time (us)", "", legend=0)
    zoom.set_xlim(9, 16)
    zoom.set_ylim(15.7, 16.6)
    zoom.set_title("from 9 us, with the +2% REF step at 11 us", fontsize=8)
    title(whole, "Lock bench at the three corners", run, one_netlist(labels))
    finish(figure, out / "lock_corners.png")


# VCO against VCTRL

def vco_curve(folder, vdd):
    try:
        table = tables.read_table(folder / "model_vco.csv", ["vctrl_src", "clk"], "time")
        curve, _ = vco_runs.staircase_curve(table["time"], table["vctrl_src"], table["clk"], vdd)
    except tables.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None
    return curve


def plot_vco(runs, run, conditions, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    labels = []
    for corner in CORNERS:
        folder = run_folder(runs, "model", corner)
        labels.append(netlist(folder, ["vco", "fll_ref"]))
        vdd, temperature = conditions[corner]
        volts, hertz = zip(*vco_curve(folder, vdd))
        axis.plot(volts, np.array(hertz) / 1e6, "o-", color=COLOURS[corner], markersize=3, linewidth=1,
                  label=f"{corner} ({vdd:g} V, {temperature:g} C)")
    axis.axhline(16, color="tab:gray", linestyle="--", linewidth=0.8)
    dress(axis, "VCTRL (V)", "free-running CLK (MHz)")
    title(axis, "VCO against VCTRL, model bench's VCO block run", run, one_netlist(labels))
    finish(figure, out / "vco_tuning.png")


# VCO against temperature

def vco_temperatures(folder):
    try:
        return vco_temp.read_log(vco_temp.read_lines(folder / "run.log"))
    except vco_temp.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None


def vco_holds(folder, vdd):
    """{temperature: MHz} of the model bench's hold runs at the corner's 16 MHz point."""
    held = {}
    for temperature in vco_runs.HOLD_TEMPERATURES:
        try:
            table = tables.read_table(folder / f"model_vco_hold_{temperature}.csv", ["clk"], "time")
            held[temperature] = vco_runs.hold_frequency(table["time"], table["clk"], vdd) / 1e6
        except tables.MeasureError as error:
            raise PlotError(f"{folder}: {error}") from None
    return held


def plot_vco_temp(runs, run, conditions, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    folder = run_folder(runs, "vco_temp", "tt")
    labels = [netlist(folder, ["vco", "fll_ref"])]
    points = vco_temperatures(folder)
    temperatures = sorted(points)
    reference = points[vco_temp.REFERENCE][0]
    axis.plot(temperatures, [100 * (points[t][0] / reference - 1) for t in temperatures], "o-", color=COLOURS["tt"],
              markersize=3, linewidth=1.2, label=f"vco_temp bench, tt, {reference:.3f} MHz at 27 C")

    # The model bench's three hold temperatures at each corner's process and supply, at the
    # control voltage for 16 MHz at the corner's own temperature
    for corner in CORNERS:
        folder = run_folder(runs, "model", corner)
        labels.append(netlist(folder, ["vco", "fll_ref"]))
        held = vco_holds(folder, conditions[corner][0])
        temperatures = sorted(held)
        axis.plot(temperatures, [100 * (held[t] / held[27] - 1) for t in temperatures], "s--", color=COLOURS[corner],
                  markersize=3, linewidth=0.8, label=f"model bench, {corner}, 16 MHz at {conditions[corner][1]:g} C")
    axis.axhspan(-4, 4, color="tab:green", alpha=0.1)
    dress(axis, "temperature (C)", "drift against 27 C (%)", legend=6)
    title(axis, "Free-running VCO against temperature at a fixed VCTRL", run, one_netlist(labels))
    finish(figure, out / "vco_temperature.png")


# FVC against frequency

def fvc_points(folder):
    """FVC B's settled output at 2 MHz and after its step, and the model's V = a/f + b through
    them, from the model bench's FVC block run."""
    try:
        text = (folder / "model_fvc.log").read_text(errors="replace")
        values = block_runs.figures(text, FVC_PRINTED)
        found = block_runs.fvc_figures(values, block_runs.a_holds(text))
    except (OSError, block_runs.RunError, tables.MeasureError) as error:
        raise PlotError(f"{folder}: {error}") from None
    step = block_runs.mean(values["vb_step_odd"], values["vb_step_even"])
    return {"f_ref": values["f_ref"], "f_step": values["fb_step"], "level": found["fvc_level_b_v"], "step": step,
            "gain": found["fvc_gain_v_per_hz"]}


def fvc_line(points, frequency):
    """The model's curve: the level at f_ref plus a (1/f - 1/f_ref), with a from its gain."""
    coefficient = -points["gain"] * points["f_ref"] ** 2
    return points["level"] + coefficient * (1 / frequency - 1 / points["f_ref"])


SWEEP_RUN = re.compile(r"^(tt|slow_cold|fast_hot)_perb_([0-9.]+)([pnu]?)$")
SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def fvc_sweep(folder):
    """{corner: [(frequency, VB)]} from the fvc bench's runs across FVC B's period (make fvc-curve)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: run make fvc-curve first")
    found = {}
    for run in sorted(folder.iterdir()):
        match = SWEEP_RUN.match(run.name)
        if not match:
            raise PlotError(f"{run} is not a run of the period sweep")
        try:
            text = (run / "run.log").read_text(errors="replace")
        except OSError as error:
            raise PlotError(f"{run}: {error}") from None
        values = re.findall(r"^vb_mean\s*=\s*(\S+)", text, re.M)
        if len(values) != 1:
            raise PlotError(f"{run}/run.log holds {len(values)} lines vb_mean, not one")
        try:
            vb = float(values[0])
        except ValueError:
            raise PlotError(f"{run}/run.log: vb_mean = {values[0]} is not a number") from None
        period = float(match[2]) * SCALE[match[3]]
        found.setdefault(match[1], []).append((1 / period, vb))
    for corner in CORNERS:
        if len(found.get(corner, [])) < 3:
            raise PlotError(f"{folder}: {len(found.get(corner, []))} runs at {corner}, and a curve needs three")
    return {corner: sorted(points) for corner, points in found.items()}


def plot_fvc(runs, run, out, sweep, sweep_run):
    figure, axis = plt.subplots(figsize=(5.8, 3.4), dpi=100)
    labels = []
    curves = fvc_sweep(sweep)
    for corner in CORNERS:
        folder = run_folder(runs, "model", corner)
        labels.append(netlist(folder, ["fvc_pair", "fvc_reference", "fll_ref", "buffer", "error_amp"]))
        points = fvc_points(folder)
        measured = np.array(curves[corner])
        frequency = np.linspace(measured[0, 0], measured[-1, 0], 60)
        axis.plot(frequency / 1e6, fvc_line(points, frequency), color=COLOURS[corner], linewidth=1,
                  label=f"{corner}: {points['gain'] * 1e6 * 1e3:.0f} mV/MHz at 2 MHz")
        axis.plot(measured[:, 0] / 1e6, measured[:, 1], "o", color=COLOURS[corner], markersize=4)
    dress(axis, "FVC B input frequency (MHz)", "FVC B output VB (V)")
    title(axis, "FVC B output, I_C from REF at 2 MHz: fvc bench (dots), model's a/f + b (lines)",
          f"{sweep_run} and {run}", one_netlist(labels))
    finish(figure, out / "fvc_transfer.png")


PLOTS = ("lock", "vco", "vco_temp", "fvc")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's curves from signoff's run folders")
    parser.add_argument("--runs", required=True, help="the spec/ folder of a signoff run, e.g. build/signoff/fll/spec")
    parser.add_argument("--run", required=True, help="names the run in each title")
    parser.add_argument("--limits", default="signoff/fll.limits.toml")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--fvc-sweep", default="build/fvc_curve/spec/fvc", help="the fvc bench's runs of make fvc-curve")
    parser.add_argument("--fvc-run", default="make fvc-curve", help="names the sweep in the FVC plot's title")
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOTS)}; all by default")
    args = parser.parse_args(argv)
    if unknown := [name for name in args.plots if name not in PLOTS]:
        parser.error(f"no plot {', '.join(unknown)}")
    out = Path(args.out)
    failed = []
    for name in args.plots or PLOTS:
        try:
            if name == "lock":
                plot_lock(args.runs, args.run, corner_conditions(args.limits), out)
            elif name == "vco":
                plot_vco(args.runs, args.run, corner_conditions(args.limits), out)
            elif name == "vco_temp":
                plot_vco_temp(args.runs, args.run, corner_conditions(args.limits), out)
            else:
                plot_fvc(args.runs, args.run, out, args.fvc_sweep, args.fvc_run)
        except PlotError as error:
            failed.append(f"{name}: {error}")
    for line in failed:
        print(f"plot_datasheet: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
