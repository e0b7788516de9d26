#!/usr/bin/env python3
"""Integral-gain factors Gm/C_INT * K_VCO * K_FVC at the corners and crossings, normalised to tt.

Runs loop_gain_vco and then loop_gain_amp (with the output held at the VCTRL found for
16 MHz) through signoff sim at each corner, one thread a run, and prints a table.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/loop_gain.toml"
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_cold_bcs", "slow_cold_wcs", "fast_hot_low_bcs", "fast_hot_low_wcs",
           "fast_cold_high_bcs"]
CROSSINGS = CORNERS[3:]
F_CLK = 16e6
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")


def figures(run_dir):
    values = {}
    for log in Path(run_dir).glob("spec/*/*/run.log"):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def simulate(bench, corner, out, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out), *extra]
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return figures(out)


def measure(corner, out_root):
    vco = simulate("loop_gain_vco", corner, out_root / f"vco.{corner}")
    vctrl = f"vctrl_hold={vco['vctrl_16mhz']:.4f}"
    amp = simulate("loop_gain_amp", corner, out_root / f"amp.{corner}", ["--at", vctrl])
    return corner, gain_factors({**vco, **amp})


def gain_factors(row):
    """Adds the integral gain w_I (1/us), K_FVC and the proportional gain K_P to a row of block figures."""
    needed = ["gm_us", "c_int_pf", "r_z_kohm", "kvco_mhz_v", "v_fvc_v"]
    missing = [name for name in needed if name not in row]
    if missing:
        raise ValueError(f"block runs gave no {', '.join(missing)}")
    for name in needed:
        if not row[name] > 0:
            raise ValueError(f"{name} = {row[name]} is not positive")
    row = dict(row)
    # Integral gain in 1/us: (Gm/C_INT) * K_VCO * dV/df_CLK, with dV/df_CLK = V/f_CLK
    kfvc = row["v_fvc_v"] / F_CLK
    row["kfvc_mv_mhz"] = kfvc * 1e9
    row["w_i_per_us"] = row["gm_us"] / row["c_int_pf"] * row["kvco_mhz_v"] * kfvc * 1e6
    # Proportional gain Gm*R_Z*K_VCO*K_FVC, dimensionless
    row["k_p"] = row["gm_us"] * 1e-6 * row["r_z_kohm"] * 1e3 * row["kvco_mhz_v"] * 1e6 * kfvc
    return row


def spread(rows, names):
    values = [rows[name]["w_i_per_us"] for name in names if name in rows]
    return max(values) / min(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/loop_gain", help="folder for the runs")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", type=int, default=2, help="runs side by side")
    args = parser.parse_args()
    out_root = Path(args.out)
    out_root.mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        rows = dict(pool.map(lambda corner: measure(corner, out_root), corners))

    columns = [("ib_ea_ua", "IB_EA uA", 3), ("gm_us", "Gm uS", 2), ("c_int_pf", "C_INT pF", 2),
               ("r_z_kohm", "R_Z k", 1), ("vctrl_16mhz", "VCTRL V", 3), ("kvco_mhz_v", "K_VCO MHz/V", 2),
               ("v_fvc_v", "V_FVC V", 3), ("w_i_per_us", "w_I 1/us", 3), ("f_zero_khz", "zero kHz", 0),
               ("k_p", "K_P", 3)]
    reference = rows.get("tt")
    print("| corner | " + " | ".join(title for _, title, _ in columns) + " | w_I/tt |")
    print("|---" * (len(columns) + 2) + "|")
    for corner in corners:
        row = rows[corner]
        cells = [f"{row[key]:.{digits}f}" for key, _, digits in columns]
        ratio = f"{row['w_i_per_us'] / reference['w_i_per_us']:.3f}" if reference else ""
        print(f"| {corner} | " + " | ".join(cells) + f" | {ratio} |")
    main_corners = [name for name in CORNERS[:3] if name in rows]
    if len(main_corners) > 1:
        print(f"spread over the corners: {spread(rows, main_corners):.2f}")
    crossings = [name for name in CROSSINGS if name in rows]
    if len(crossings) > 1:
        print(f"spread over the crossings: {spread(rows, crossings):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
