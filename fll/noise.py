"""Block noise for the loop model, an estimate: ngspice has no periodic noise analysis and its devices are silent in transient."""

import math
from pathlib import Path

import numpy as np

from fll.block_runs import MeasureError, check_operating_point, read_table, set_parameters
from fll.lock_run import compose, figures, simulate

ROOT = Path.cwd()
DECK = ROOT / "benches" / "model_noise.sp"
BOLTZMANN = 1.380649e-23
LOWEST, HIGHEST, PER_DECADE = 1e3, 1e6, 10
# I_C in the noise deck follows the copy's width ratio, so it lands near the asked value only
CURRENT_TOLERANCE = 0.05
# Taking the copy's share out of the whole can round a hair below zero
ROUNDING = 1e-6


def check_table(table, what):
    """The table as two arrays, frequency and density, after checks."""
    try:
        data = np.array(table, dtype=float)
    except (TypeError, ValueError):
        data = None
    if data is None or data.ndim != 2 or data.shape[1] != 2:
        raise MeasureError(f"{what}: not a table of (frequency, density) pairs")
    frequency, density = data.T
    if len(frequency) < 2:
        raise MeasureError(f"{what}: {len(frequency)} points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError(f"{what}: values that are not numbers")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: the frequencies do not rise from above zero")
    if np.any(density < 0):
        raise MeasureError(f"{what}: a negative density")
    return frequency, density


def check_grid(frequency, what):
    """The noise grid must span 1 kHz to 1 MHz with at least 10 points a decade."""
    if not (math.isclose(frequency[0], LOWEST, rel_tol=1e-6) and math.isclose(frequency[-1], HIGHEST, rel_tol=1e-6)):
        raise MeasureError(f"{what}: the grid runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not 1 kHz to 1 MHz")
    if len(frequency) < PER_DECADE * math.log10(HIGHEST / LOWEST) + 1:
        raise MeasureError(f"{what}: {len(frequency)} points, fewer than {PER_DECADE} a decade")


def pairs(frequency, density):
    return [(float(f), float(d)) for f, d in zip(frequency, density)]


def own_noise(total, shared):
    """Density left when a share that adds in power is taken out of the whole."""
    rest = total**2 - shared**2
    if np.any(rest < -ROUNDING * total**2):
        raise MeasureError("a device's share is larger than the whole output noise")
    return np.sqrt(np.maximum(rest, 0.0))


def noise(folder, header, netlist, ib_ea_a, i_c_a, v_in):
    """One-sided densities from 1 kHz to 1 MHz at one corner, in SI units:
    buffer_noise (V/rtHz at the output of one buffer, input held at v_in), amp_noise (V/rtHz,
    the error amplifier's input-referred noise), fvc_current_noise (A/rtHz, one FVC's I_C output
    device alone at i_c_a), and C1 and C2 of FVC A (fvc_c1_f, fvc_c2_f). C2 is the whole hold node
    as the loop sees it, with the buffer's input and the wiring."""
    folder = Path(folder)
    outputs = {name: folder / f"model_noise_{name}.csv" for name in ("buffer", "amp", "fvc")}
    for path in outputs.values():
        path.unlink(missing_ok=True)
    deck = set_parameters(compose(DECK, header, netlist), {"vin": v_in, "ib_ea": ib_ea_a, "i_c": i_c_a})
    text, cpu = simulate("model_noise", deck, folder)
    check_operating_point(text, "model_noise")
    shown = figures(text, ["fvc_ic_a", "fvc_c_hold_f", "fvc_c_share_f"])

    if not abs(shown["fvc_ic_a"] / i_c_a - 1) <= CURRENT_TOLERANCE:
        raise MeasureError(f"I_C at the operating point is {shown['fvc_ic_a']:.4g} A, not near {i_c_a:.4g} A")
    c2 = shown["fvc_c_hold_f"]
    c1 = shown["fvc_c_share_f"] - c2
    if not (c2 > 0 and c1 > 0):
        raise MeasureError(f"C1 = {c1:.4g} F and C2 = {c2:.4g} F are not capacitances")

    found = {}
    for name, column, key in (("buffer", "onoise_spectrum", "buffer_noise"), ("amp", "inoise_spectrum", "amp_noise")):
        table = read_table(outputs[name], [column], "frequency")
        check_grid(table["frequency"], key)
        found[key] = pairs(table["frequency"], table[column])
    table = read_table(outputs["fvc"], ["onoise_spectrum", "copy_share"], "frequency")
    check_grid(table["frequency"], "fvc_current_noise")
    found["fvc_current_noise"] = pairs(table["frequency"], own_noise(table["onoise_spectrum"], table["copy_share"]))
    return found | {"fvc_c1_f": c1, "fvc_c2_f": c2, "fvc_ic_a": shown["fvc_ic_a"], "noise_cpu_s": cpu}


def sampled_noise(current_noise, c1, c2, f_clock, temperature_c):
    """Output noise of one FVC's updates as a one-sided density table (V/rtHz), up to f_clock/2.

    Each update integrates I_C over one period T = 1/f_clock onto C1, which leaves a charge
    variance S_I*T/2 for a white one-sided S_I and moves the sample by I*T/C1 for a slow current.
    Reset leaves kT/C1 on C1. The share leaves a*kT/C2 on C2, which the update
    y = a*x + (1 - a)*y_prev with a = C1/(C1 + C2) carries to low frequencies with a gain of 1/a,
    so it counts as kT/Cs with Cs = C1*C2/(C1 + C2). The sample is held for one period, so its
    variance spreads evenly up to f_clock/2:

        S_V(f) = S_I(f)*(T/C1)**2 + 2*T*k*T_K*(1/C1 + 1/Cs)
    """
    frequency, density = check_table(current_noise, "current noise")
    for name, value in (("C1", c1), ("C2", c2), ("clock", f_clock)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} = {value!r} is not a positive value")
    kelvin = temperature_c + 273.15
    if not kelvin > 0:
        raise MeasureError(f"{temperature_c!r} C is below absolute zero")
    if frequency[-1] > f_clock / 2 * (1 + 1e-9):
        raise MeasureError(f"the grid reaches {frequency[-1]:g} Hz, above half the {f_clock:g} Hz clock")
    period = 1 / f_clock
    series = c1 * c2 / (c1 + c2)
    switches = 2 * period * BOLTZMANN * kelvin * (1 / c1 + 1 / series)
    return pairs(frequency, np.sqrt(density**2 * (period / c1) ** 2 + switches))


def frequency_noise(densities, transfer, f_lo=1e3, f_hi=1e6):
    """RMS of transfer(f) * density(f) from f_lo to f_hi, by the trapezoid rule in log f on the
    densities' grid. With a transfer in Hz per unit of the density this is the rms frequency noise."""
    frequency, density = check_table(densities, "densities")
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"the band {f_lo:g} to {f_hi:g} Hz is empty")
    if f_lo < frequency[0] * (1 - 1e-9) or f_hi > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the grid spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {f_lo:g} to {f_hi:g} Hz")
    gains = np.array([abs(complex(transfer(float(f)))) for f in frequency])
    if not np.all(np.isfinite(gains)):
        raise MeasureError("the transfer function is not finite on the grid")

    # integrand of d(ln f), cut at the band's ends
    logs = np.log(frequency)
    integrand = gains**2 * density**2 * frequency
    ends = np.log([f_lo, f_hi])
    inside = (logs > ends[0]) & (logs < ends[1])
    points = np.concatenate([[ends[0]], logs[inside], [ends[1]]])
    values = np.interp(points, logs, integrand)
    return float(math.sqrt(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2))
