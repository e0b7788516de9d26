"""The model bench: block runs at the corner, the model through the lock case, its error budget and noise."""

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fll import block_runs, model, noise, vco_runs
from fll.lock_run import RunError, environment

TYPICAL = "tt"
SEEDS = (1, 2, 3)
DUTIES = (0.3, 0.7)


def ic_scale(fvc):
    """I_C against its settled value while the SC reference settles after reset, from FVC A's
    holds in the block run: each share moves the hold node by the update fraction a towards its
    sample, so sample = previous + (hold - previous)/a. Times are shifted so that REF's first
    edge falls where the lock deck has it, and each scale sits in the middle of its period."""
    holds = [volts for _, volts in fvc["fvc_a_holds"]]
    period, update, level = fvc["fvc_ref_period_s"], fvc["fvc_update_step"], fvc["fvc_level_v"]
    points = []
    for index in range(1, len(holds)):
        sample = holds[index - 1] + (holds[index] - holds[index - 1]) / update
        points.append((model.FIRST_EDGE + (index - 0.5) * period, sample / level))
    return points


def parameters(vdd, blocks):
    """The model's parameters from the block runs' figures. A missing figure fails."""
    needed = ["fvc_level_v", "fvc_offset_v", "fvc_gain_v_per_hz", "fvc_update_step", "fvc_a_holds", "buffer_offset_v",
              "buffer_b_offset_v", "amp_offset_v", "amp_curve", "amp_hold_v", "amp_rout_ohm", "c_int_f", "r_z_ohm",
              "vctrl_min_v", "vctrl_max_v", "vco_curve"]
    if missing := [name for name in needed if name not in blocks]:
        raise RunError(f"the block runs gave no {', '.join(missing)}")
    try:
        return model.Parameters(
            vdd=vdd, fvc_level_v=blocks["fvc_level_v"], fvc_offset_v=blocks["fvc_offset_v"],
            fvc_gain_v_per_hz=blocks["fvc_gain_v_per_hz"], fvc_update=blocks["fvc_update_step"],
            buffer_offset_a_v=blocks["buffer_offset_v"], buffer_offset_b_v=blocks["buffer_b_offset_v"],
            amp_offset_v=blocks["amp_offset_v"], amp_curve=blocks["amp_curve"], amp_hold_v=blocks["amp_hold_v"],
            amp_rout_ohm=blocks["amp_rout_ohm"], c_int_f=blocks["c_int_f"], r_z_ohm=blocks["r_z_ohm"],
            vctrl_min_v=blocks["vctrl_min_v"], vctrl_max_v=blocks["vctrl_max_v"], vco_curve=blocks["vco_curve"],
            ic_scale=ic_scale(blocks))
    except model.ModelError as error:
        raise RunError(f"block runs: {error}") from None


def measure(folder, header, netlist, vdd, temp):
    """Runs the blocks at the corner, two at a time; returns the model's parameters and every block figure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=1) as pool:
        vco = pool.submit(vco_runs.vco, folder, header, netlist, vdd, temp)
        fvc = block_runs.fvc(folder, header, netlist)
        amp = block_runs.amplifier(folder, header, netlist, fvc["ib_ea_a"], fvc["fvc_level_v"])
        buffers = block_runs.buffers(folder, header, netlist, fvc["fvc_level_v"])
        vco = vco.result()
    cpu = sum(part.pop("cpu_s", 0.0) for part in (fvc, amp, buffers)) + vco.get("vco_cpu_s", 0.0)
    blocks = {**fvc, **amp, **buffers, **vco, "blocks_cpu_s": cpu}
    return parameters(vdd, blocks), blocks


def offset_error_pct(p, **offsets):
    """Locked-frequency error of the named offsets alone, every other offset at zero."""
    zero = dict(fvc_offset_v=0.0, buffer_offset_a_v=0.0, buffer_offset_b_v=0.0, amp_offset_v=0.0)
    unknown = set(offsets) - set(zero)
    if unknown:
        raise ValueError(f"no offset {', '.join(sorted(unknown))}")
    trial = dataclasses.replace(p, **{**zero, **offsets})
    return model.static_error_pct(trial)


def input_offset_of_gain(p, vctrl):
    """The input difference that the amplifier's finite gain needs to hold VCTRL away from the
    voltage where its curve was taken: Gm v = (VCTRL - V_hold)/R_out."""
    return (vctrl - p.amp_hold_v) / (model.gm(p) * p.amp_rout_ohm)


def budget(p, blocks, vctrl, samples=None, duties=None):
    """The untrimmed errors of the locked frequency in %, each with its source: [(name, %, tag)]."""
    rows = [("pair_offset", offset_error_pct(p, fvc_offset_v=p.fvc_offset_v), "extracted"),
            ("amplifier_offset", offset_error_pct(p, amp_offset_v=p.amp_offset_v), "schematic"),
            ("buffer_offsets", offset_error_pct(p, buffer_offset_a_v=p.buffer_offset_a_v,
                                                buffer_offset_b_v=p.buffer_offset_b_v), "schematic"),
            ("finite_gain", offset_error_pct(p, amp_offset_v=input_offset_of_gain(p, vctrl)), "schematic")]
    systematic = sum(value for _, value, _ in rows)

    # Droop of each hold node over half a period, before the two FVCs cancel it
    droop = blocks["fvc_droop_v_per_s"] / model.F_REF / 2
    rows.append(("leakage", 100 * droop / p.fvc_level_v, "extracted"))

    # The free-running drift that the integrator removes, left through the finite gain
    k_vco = model.kvco(p, vctrl)
    shifts = [(blocks["vco_f_27_hz"] - blocks[name]) / k_vco for name in ("vco_f_m40_hz", "vco_f_125_hz")]
    worst = max(shifts, key=abs)
    rows.append(("temperature", offset_error_pct(p, amp_offset_v=worst / (model.gm(p) * p.amp_rout_ohm)), "schematic"))

    for duty, offset in sorted((duties or {}).items()):
        rows.append((f"ref_duty_{round(100 * duty)}", offset_error_pct(p, fvc_offset_v=offset) - rows[0][1], "extracted"))
    rows.append(("systematic", systematic, "model"))
    if samples:
        if len(samples) < 2:
            raise RunError("a spread needs at least two mismatch samples")
        sigma = float(np.std([sample["total_pct"] for sample in samples], ddof=1))
        rows.append(("mismatch_3sigma", 3 * sigma, "extracted"))
        rows.append(("total", abs(systematic) + 3 * sigma, "model"))
    return rows


def input_noise(blocks, temp):
    """Voltage noise density at the amplifier's input, an estimate: its own, both buffers', and
    both FVCs' sampled noise, uncorrelated. Returns [(frequency, V/rtHz)]."""
    sampled = noise.sampled_noise(blocks["fvc_current_noise"], blocks["fvc_c1_f"], blocks["fvc_c2_f"], model.F_REF, temp)
    tables = [noise.check_table(blocks[name], name) for name in ("amp_noise", "buffer_noise")]
    tables.append(noise.check_table(sampled, "fvc sampled noise"))
    grid = tables[0][0]
    for frequency, _ in tables[1:]:
        if len(frequency) != len(grid) or not np.allclose(frequency, grid, rtol=1e-9):
            raise RunError("the noise tables are not on one grid")
    amp, buffer, fvc = (density for _, density in tables)
    return list(zip(grid, np.sqrt(amp**2 + 2 * buffer**2 + 2 * fvc**2)))


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
    typical = environment("SIGNOFF_CORNER") == TYPICAL

    p, blocks = measure(folder, header, netlist, vdd, temp)
    found = model.figures(p)
    blocks |= noise.noise(folder, header, netlist, blocks["ib_ea_a"], blocks["ib_ea_a"] / 2, blocks["fvc_level_v"])

    # REF's duty and mismatch at the typical corner only, where their rows and the budget stand
    duties = samples = None
    if typical:
        with ThreadPoolExecutor(max_workers=2) as pool:
            duty_runs = {duty: pool.submit(block_runs.fvc, folder, header, netlist, duty) for duty in DUTIES}
            sample_runs = [pool.submit(block_runs.mismatch, folder, header, netlist, [seed], blocks["fvc_gain_v_per_hz"])
                           for seed in SEEDS]
            duties = {duty: run.result()["fvc_offset_v"] for duty, run in duty_runs.items()}
            samples = [sample for run in sample_runs for sample in run.result()]
    rows = budget(p, blocks, found["vctrl_locked_v"], samples, duties)

    transfer = model.noise_transfer(p, found["f_locked_mhz"] * 1e6, found["vctrl_locked_v"])
    found["f_noise_rms_hz"] = noise.frequency_noise(input_noise(blocks, temp), transfer)
    found["static_error_pct"] = model.static_error_pct(p)
    found |= {f"budget_{name}_pct": value for name, value, _ in rows}
    scalars = ["fvc_level_v", "fvc_offset_v", "fvc_gain_v_per_hz", "fvc_update_step", "ib_ea_a", "amp_offset_v",
               "amp_gm_s", "c_int_f", "r_z_ohm", "amp_rout_ohm", "vctrl_min_v", "vctrl_max_v", "buffer_offset_v",
               "vco_vctrl_16mhz_v", "vco_kvco_hz_per_v", "vco_f_m40_hz", "vco_f_27_hz", "vco_f_125_hz",
               "fvc_c1_f", "fvc_c2_f", "blocks_cpu_s"]
    found |= {name: blocks[name] for name in scalars}
    return found, rows


def main():
    try:
        found, rows = run()
    except (RunError, model.ModelError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print("Budget of the locked frequency's untrimmed offsets, in %, with each figure's source:")
    for name, value, tag in rows:
        print(f"  {name:18s} {value:+.4f}  {tag}")
    print("The noise figure is an estimate: .noise at operating points through the model's loop, "
          "because ngspice has no periodic noise analysis and its devices are silent in transient.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
