#!/usr/bin/env python3
"""Plot of the lock run: mean CLK frequency per reference period against time."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from fll import lock


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="lock.csv written by benches/lock.sp")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", required=True, help="names the run, e.g. 'lock bench, tt, schematic'")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        time, clk, ref = lock.read_table(args.table)
        clk_edges = lock.rising_edges(time, clk, args.vdd / 2)
        ref_edges = lock.rising_edges(time, ref, args.vdd / 2)
        periods = lock.period_means(clk_edges, ref_edges)
        found = lock.figures(time, clk, ref, args.vdd)
    except lock.MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.step([stop * 1e6 for _, stop, _ in periods], [f / 1e6 for _, _, f in periods], where="pre", color="tab:blue")
    axis.axhspan(15.76, 16.24, color="tab:green", alpha=0.12, label="16 MHz ±1.5%")
    axis.axvline(found["t_lock_us"], color="tab:gray", linestyle="--", label=f"lock {found['t_lock_us']:.1f} us")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mean per REF period (MHz)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
