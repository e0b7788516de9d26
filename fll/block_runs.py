"""Block runs at one corner that give the loop model its parameters."""

import math
import re
from pathlib import Path

from fll.lock_run import RunError, compose, figures, simulate
from fll.tables import MeasureError, read_table

ROOT = Path.cwd()
NAME = re.compile(r"^[a-z_][a-z0-9_]*$")
FVC_DECK = ROOT / "benches" / "model_fvc.sp"
AMP_DECK = ROOT / "benches" / "model_amp.sp"
SEEDS = (1, 2, 3)
DUTIES = (0.3, 0.7)

LEVELS = ["duty", "settled", "ta", "per", "f_ref", "ib_ea", "vb_odd", "vb_even"]
START = ["vb_start", "vb_first", "droop_odd", "droop_even"]
STEP = ["a_step", "fb_step", "vb_step_pre", "vb_step_first", "vb_step_odd", "vb_step_even"]
A_HOLD = re.compile(r"^va_hold_(\d+) = ", re.M)
BUFFERS = ["buffer_a_offset", "buffer_b_offset", "buffer_gain"]
AMPLIFIER = ["hold", "amp_offset", "amp_gm", "c_int", "r_z", "amp_rout"]
RANGE_FILES = {"source": "model_amp_range_source.txt", "sink": "model_amp_range_sink.txt"}
CURVE_FILE = "model_amp_curve.txt"

# Kit model sections that have a mismatch twin, as signoff draws a sample
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?[ \t]*$", re.I | re.M)
SEED = re.compile(r"^(\.option\b.*?\bseed\s*=\s*)\d+", re.I | re.M)


def check_operating_point(text, name):
    """ngspice falls back to a transient when every operating-point method fails, and says so
    only in a note. Such a start is no operating point for .noise or for a VCO run."""
    if re.search(r"(?m)^Note: Transient op started", text):
        raise MeasureError(f"{name}: the operating point failed and ngspice fell back to a transient")


def set_parameters(text, values):
    """The composed deck with .param lines for values placed just before its .end. A later
    .param wins over the deck's own default, as the corner's header does."""
    lines = text.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise MeasureError("the deck does not end in .end")
    added = []
    for name, value in values.items():
        if not NAME.match(name):
            raise MeasureError(f"{name!r} is not a parameter name")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"parameter {name} = {value!r} is not a number")
        if not re.search(rf"(?im)^\.param\s+.*\b{name}\s*=", text):
            raise MeasureError(f"the deck sets no default for parameter {name}")
        added.append(f".param {name}={value:.9g}")
    return "\n".join([*lines[:-1], *added, lines[-1], ""])


def run_deck(deck, name, folder, header, netlist, params):
    folder.mkdir(parents=True, exist_ok=True)
    return simulate(name, set_parameters(compose(deck, header, netlist), params), folder)


def mean(*values):
    return sum(values) / len(values)


def finite(figures_found):
    for name, value in figures_found.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return figures_found


def fraction(before, after, target):
    """How far one share moved a hold node towards its target, as a fraction of the way."""
    if before == target:
        raise MeasureError("the hold node starts at its target, so no update can be read")
    return (before - after) / (before - target)


def a_holds(text):
    """A's hold after each share, in order, from the printed va_hold_0, va_hold_1 and on."""
    indices = [int(index) for index in A_HOLD.findall(text)]
    if not indices:
        raise RunError("the deck printed no va_hold_ values")
    found = figures(text, [f"va_hold_{index}" for index in range(max(indices) + 1)])
    return [found[f"va_hold_{index}"] for index in range(max(indices) + 1)]


def hold_index(values, name, holds):
    """The first of a pair of A's holds that the deck names."""
    index = values[name]
    if index != int(index) or not 0 <= index < len(holds) - 1:
        raise MeasureError(f"{name} = {index:g} names no pair of A's {len(holds)} holds")
    return int(index)


def fvc_levels(values, holds):
    settled = hold_index(values, "settled", holds)
    level_a = mean(holds[settled], holds[settled + 1])
    level_b = mean(values["vb_odd"], values["vb_even"])
    return finite({"fvc_level_v": level_a, "fvc_level_b_v": level_b, "fvc_offset_v": level_a - level_b,
                   "ib_ea_a": values["ib_ea"]})


def fvc_figures(values, holds):
    """The FVC figures from what model_fvc.sp prints: its scalar values and A's holds."""
    found = fvc_levels(values, holds)
    level_a, level_b = found["fvc_level_v"], found["fvc_level_b_v"]

    # Gain from B at 2 MHz and at the step, each against A's level beside it. A share
    # carries I_C/f plus a fixed charge (switch injection), so V = a/f + b, and the slope
    # at 2 MHz follows from the two levels.
    step = hold_index(values, "a_step", holds)
    level_step = mean(values["vb_step_odd"], values["vb_step_even"])
    ratio = level_b / level_a
    ratio_step = level_step / mean(holds[step], holds[step + 1])
    f_ref, f_step = values["f_ref"], values["fb_step"]
    if f_step == f_ref:
        raise MeasureError(f"B's step frequency {f_step} Hz equals f_ref")
    coefficient = level_a * (ratio_step - ratio) / (1 / f_step - 1 / f_ref)
    gain = -coefficient / f_ref ** 2
    if not gain < 0:
        raise MeasureError(f"FVC gain {gain:.4g} V/Hz is not negative")
    found["fvc_gain_v_per_hz"] = gain
    found["fvc_gain_ratio"] = gain / (-level_b / f_ref)

    # Update fraction, from reset and from the frequency step
    found["fvc_update"] = mean(fraction(holds[0], holds[1], level_a), fraction(values["vb_start"], values["vb_first"], level_b))
    found["fvc_update_step"] = fraction(values["vb_step_pre"], values["vb_step_first"], level_step)

    found["fvc_droop_v_per_s"] = mean(values["droop_odd"], values["droop_even"])
    found = finite(found)
    found["fvc_a_holds"] = [(values["ta"] + (index + values["duty"]) * values["per"], volts) for index, volts in enumerate(holds)]
    found["fvc_ref_start_s"], found["fvc_ref_period_s"] = values["ta"], values["per"]
    return found


def checked_duty(values, duty):
    if abs(values["duty"] - duty) > 1e-9:
        raise RunError(f"model_fvc ran at duty {values['duty']}, not {duty}")


def fvc(folder, header, netlist, duty=0.5):
    folder = Path(folder)
    name = "model_fvc" if duty == 0.5 else f"model_fvc_duty{round(100 * duty)}"
    text, cpu = run_deck(FVC_DECK, name, folder, header, netlist, {"duty": duty})
    values = figures(text, LEVELS + START + STEP)
    checked_duty(values, duty)
    return fvc_figures(values, a_holds(text)) | {"cpu_s": cpu}


def interpolate(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if min(x0, x1) <= x <= max(x0, x1) and x1 != x0:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise MeasureError(f"{x} V is outside the sweep")


def half_current(volts, amps, hold, upward):
    """Where the output current, walking from the held output towards one rail, first falls to
    half of its value at the held output; None if it never does within the sweep."""
    middle = interpolate(volts, amps, hold)
    points = sorted(zip(volts, amps), reverse=not upward)
    points = [(volt, amp / middle) for volt, amp in points if (volt > hold if upward else volt < hold)]
    previous = (hold, 1.0)
    for volt, share in points:
        if share <= 0.5:
            return previous[0] + (volt - previous[0]) * (previous[1] - 0.5) / (previous[1] - share)
        previous = (volt, share)
    return None


def output_range(source, sink, hold):
    """Lowest and highest held output at which both the sourcing and the sinking current keep
    half their mid-range value. source and sink are (volts, amps) at each sign of overdrive."""
    for label, (volts, amps), sign in (("source", source, 1), ("sink", sink, -1)):
        if not sign * interpolate(volts, amps, hold) > 0:
            raise MeasureError(f"the {label} current at the held output has the wrong sign")
    tops = [edge for edge in (half_current(*curve, hold, True) for curve in (source, sink)) if edge is not None]
    bottoms = [edge for edge in (half_current(*curve, hold, False) for curve in (source, sink)) if edge is not None]
    if not tops or not bottoms:
        raise MeasureError(f"the output current keeps half its value up to the {'top' if not tops else 'bottom'} of the sweep")
    return max(bottoms), min(tops)


def amplifier_figures(values, source, sink, curve):
    found = {"amp_offset_v": values["amp_offset"], "amp_hold_v": values["hold"], "amp_gm_s": values["amp_gm"],
             "c_int_f": values["c_int"], "r_z_ohm": values["r_z"], "amp_rout_ohm": values["amp_rout"]}
    if not found["amp_gm_s"] > 0 or not found["amp_rout_ohm"] > 0:
        raise MeasureError(f"Gm {found['amp_gm_s']:.4g} S and Rout {found['amp_rout_ohm']:.4g} ohm must both be positive")
    found["amp_gain"] = found["amp_gm_s"] * found["amp_rout_ohm"]
    found["vctrl_min_v"], found["vctrl_max_v"] = output_range(source, sink, values["hold"])
    found = finite(found)
    found["amp_curve"] = list(zip(curve[0], curve[1]))
    return found


def amplifier(folder, header, netlist, ib_ea_a, v_in):
    folder = Path(folder)
    for name in [*RANGE_FILES.values(), CURVE_FILE]:
        (folder / name).unlink(missing_ok=True)
    text, cpu = run_deck(AMP_DECK, "model_amp", folder, header, netlist, {"vin": v_in, "ib_ea": ib_ea_a, "buffers": 0})
    values = figures(text, AMPLIFIER)
    ranges = {}
    for label, name in RANGE_FILES.items():
        columns = read_table(folder / name, ["i(vout)"], "v-sweep")
        ranges[label] = (list(columns["v-sweep"]), list(columns["i(vout)"]))
    columns = read_table(folder / CURVE_FILE, ["differential", "i(vout)"], "v-sweep")
    curve = (list(columns["differential"]), list(columns["i(vout)"]))
    return amplifier_figures(values, ranges["source"], ranges["sink"], curve) | {"cpu_s": cpu}


def buffer_figures(values):
    return finite({"buffer_offset_v": values["buffer_a_offset"], "buffer_b_offset_v": values["buffer_b_offset"],
                   "buffer_gain": values["buffer_gain"]})


def buffers(folder, header, netlist, v_in):
    text, cpu = run_deck(AMP_DECK, "model_buffers", Path(folder), header, netlist, {"vin": v_in, "amplifier": 0})
    return buffer_figures(figures(text, BUFFERS)) | {"cpu_s": cpu}


def mismatch_header(text, seed):
    """A corner's header turned into one mismatch sample's, as signoff makes it: the kit's
    MOS, resistor, capacitor and HBT sections take their _mismatch twins, and the seed is set."""
    if not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed {seed!r} must be a whole number from 1")
    if not re.search(r"corner(MOSlv)\.lib", text, re.I):
        raise RunError("the header loads no cornerMOSlv.lib section, so no mismatch sample can be drawn from it")
    if not SEED.search(text):
        raise RunError("the header sets no .option seed")
    sample = MISMATCH_SECTION.sub(lambda match: f"{match[1]}{match[2]}_mismatch", text)
    return SEED.sub(lambda match: f"{match[1]}{seed}", sample)


def refer(pair_offset_v, buffer_difference_v, amp_offset_v, gain_v_per_hz, f_ref_hz):
    """Each offset as the error of the locked frequency in percent. At lock VB + the offset of
    buffer B - VA - that of buffer A equals the amplifier's input offset, and VB moves with B's
    frequency by the FVC gain."""
    if not gain_v_per_hz < 0 or not f_ref_hz > 0:
        raise MeasureError(f"gain {gain_v_per_hz} V/Hz and f_ref {f_ref_hz} Hz can't refer an offset")
    percent_per_volt = 100 / (gain_v_per_hz * f_ref_hz)
    found = {"pair_pct": percent_per_volt * pair_offset_v, "buffers_pct": -percent_per_volt * buffer_difference_v,
             "amp_pct": percent_per_volt * amp_offset_v}
    found["total_pct"] = sum(found.values())
    return found


def mismatch(folder, header, netlist, seeds, fvc_gain_v_per_hz=None):
    """One sample a seed of the pair's offset at equal 2 MHz (the FVC run without its frequency
    steps), the buffers' offset difference and the amplifier's offset, each referred to the
    locked frequency. Without a gain, the nominal FVC run gives it."""
    folder = Path(folder)
    if fvc_gain_v_per_hz is None:
        fvc_gain_v_per_hz = fvc(folder, header, netlist)["fvc_gain_v_per_hz"]
    text = Path(header).read_text()
    samples = []
    for seed in seeds:
        run = folder / f"mismatch_seed{seed}"
        run.mkdir(parents=True, exist_ok=True)
        sample_header = run / "header.spice"
        sample_header.write_text(mismatch_header(text, seed))

        pair_text, pair_cpu = run_deck(FVC_DECK, "model_fvc", run, sample_header, netlist, {"gain": 0})
        levels = figures(pair_text, LEVELS)
        pair = fvc_levels(levels, a_holds(pair_text))
        amp_text, amp_cpu = run_deck(AMP_DECK, "model_amp", run, sample_header, netlist,
                                     {"vin": pair["fvc_level_v"], "ib_ea": pair["ib_ea_a"]})
        values = figures(amp_text, BUFFERS + ["amp_offset"])

        sample = {"seed": seed, "pair_offset_v": pair["fvc_offset_v"],
                  "buffer_difference_v": values["buffer_b_offset"] - values["buffer_a_offset"],
                  "amp_offset_v": values["amp_offset"]}
        sample |= refer(sample["pair_offset_v"], sample["buffer_difference_v"], sample["amp_offset_v"],
                        fvc_gain_v_per_hz, levels["f_ref"])
        samples.append(finite(sample) | {"cpu_s": pair_cpu + amp_cpu})
    return samples
