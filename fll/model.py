"""Loop model of the FLL, stepped through the lock bench's case with parameters from block runs."""

import cmath
import math
from dataclasses import dataclass

import numpy as np

from fll import lock

F_REF = 2e6
RATIO = 8
RELEASE = 100e-9
FIRST_EDGE = 0.5e-6
END = 16e-6
# The deck's REF after the +2% step, 2.04 MHz rounded as the deck writes it
STEPPED_PERIOD = 490.196e-9
SUBSTEPS = 64
# The staircase reads the VCO's floor to within 0.3% (its first step is still settling after
# RST_N), and the knee's first step rises by 1.3% or more. The floor is taken as flat within
# this band, so the model sets aside at most 0.5% of shape where the loop only passes in pull-in.
FLOOR_BAND = 0.005


class ModelError(ValueError):
    """Parameters that can't make a loop, or a run that gives no figure."""


@dataclass
class Parameters:
    """The loop's blocks at one corner, in SI units, as the block runs give them."""

    vdd: float
    fvc_level_v: float
    fvc_offset_v: float
    fvc_gain_v_per_hz: float
    fvc_update: float
    buffer_offset_a_v: float
    buffer_offset_b_v: float
    amp_offset_v: float
    amp_curve: list
    amp_hold_v: float
    amp_rout_ohm: float
    c_int_f: float
    r_z_ohm: float
    vctrl_min_v: float
    vctrl_max_v: float
    vco_curve: list
    ratio: int = RATIO
    ic_scale: list = None

    def __post_init__(self):
        for name in ("vdd", "fvc_level_v", "fvc_update", "amp_rout_ohm", "c_int_f", "r_z_ohm"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} = {value!r} must be a positive number")
        if not self.fvc_update <= 1:
            raise ModelError(f"fvc_update = {self.fvc_update} moves the hold node past its sample")
        if not self.fvc_gain_v_per_hz < 0:
            raise ModelError(f"fvc_gain_v_per_hz = {self.fvc_gain_v_per_hz} must be negative: the output falls as frequency rises")
        if not self.vctrl_min_v < self.vctrl_max_v:
            raise ModelError(f"VCTRL range {self.vctrl_min_v} to {self.vctrl_max_v} V is empty")
        self.amp_table = table(self.amp_curve, "amp_curve")
        self.vco_table = vco_table(self.vco_curve)
        self.ic_table = table(self.ic_scale, "ic_scale") if self.ic_scale is not None else None
        if not self.ratio >= 1:
            raise ModelError(f"divider ratio {self.ratio}")

    @property
    def law(self):
        """Exponent n of V = level * (f0/f)^n, 1 for an ideal V = I_C/(C1 f)."""
        return -self.fvc_gain_v_per_hz * F_REF / (self.fvc_level_v - self.fvc_offset_v)


def table(points, name):
    """(x, y) arrays from [(x, y), ...], x rising."""
    try:
        data = np.array(points, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a table of number pairs") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2:
        raise ModelError(f"{name} needs at least two (x, y) pairs")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{name} holds values that are not numbers")
    data = data[np.argsort(data[:, 0])]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{name} repeats an x value")
    return data[:, 0], data[:, 1]


def vco_table(points):
    """The VCO's curve as (VCTRL, Hz) arrays, its floor taken as flat. The leading points within
    FLOOR_BAND of the first are the floor, where only I_FLOOR flows, and read as their mean.
    From the floor on, the frequency must rise at every step."""
    volts, hertz = table(points, "vco_curve")
    if not np.all(hertz > 0):
        raise ModelError("vco_curve holds a frequency that is not positive")
    floor = 1
    while floor < len(hertz) and abs(hertz[floor] / hertz[0] - 1) <= FLOOR_BAND:
        floor += 1
    if floor == len(hertz):
        raise ModelError(f"vco_curve stays within {100 * FLOOR_BAND:g}% of its floor over the whole range")
    hertz = hertz.copy()
    hertz[:floor] = hertz[:floor].mean()
    if np.any(np.diff(hertz[floor - 1:]) <= 0):
        raise ModelError("vco_curve: above its floor the frequency must rise with VCTRL")
    return volts, hertz


def ref_edges(step=True):
    """REF's rising edges as the lock deck makes them: 2 MHz from 0.5 us, 2.04 MHz from 11 us."""
    edges = list(FIRST_EDGE + np.arange(21) / F_REF)
    if step:
        edges += list(lock.STEP_TIME + STEPPED_PERIOD * np.arange(int((END - lock.STEP_TIME) / STEPPED_PERIOD) + 1))
    else:
        edges += list(lock.STEP_TIME + np.arange(int((END - lock.STEP_TIME) * F_REF) + 1) / F_REF)
    return np.array(sorted(set(edges)))


class Loop:
    """The loop's state and its equations."""

    def __init__(self, p):
        self.p = p
        self.level_a = p.fvc_level_v
        self.level_b = p.fvc_level_v - p.fvc_offset_v
        self.v_a = self.v_b = p.vdd       # both C2 preset to VDD in reset
        self.v_int = 0.0                  # C_INT, clamped to VSS in reset
        self.vctrl = 0.0
        self.phase = 0.0                  # VCO cycles since RST_N's release
        self.last_divided = None          # start of FVC B's charge period
        self.last_ref = None              # start of FVC A's charge period

    def sample(self, level, period, end):
        """C1's voltage after the charge period that ends at end: V = I_C/(C1 f), here
        level * (f0 T)^n, with I_C scaled as it settles after reset, and at most VDD."""
        scale = 1.0
        if self.p.ic_table is not None:
            scale = float(np.interp(end - period / 2, *self.p.ic_table))
        return min(scale * level * (F_REF * period) ** self.p.law, self.p.vdd)

    def share(self, held, sampled):
        return held + self.p.fvc_update * (sampled - held)

    def frequency(self, vctrl):
        volts, hertz = self.p.vco_table
        return float(np.interp(vctrl, volts, hertz))

    def amplifier(self, v_plus, v_minus):
        """Output current into VCTRL: the measured curve at the input difference, less the output
        conductance. The curve holds the amplifier's own offset, so amp_offset_v is not added here."""
        volts, amps = self.p.amp_table
        current = float(np.interp(v_plus - v_minus, volts, amps))
        return current - (self.vctrl - self.p.amp_hold_v) / self.p.amp_rout_ohm

    def integrate(self, dt):
        """One step of the integrator C_INT with R_Z, within the amplifier's output range."""
        v_m1 = self.v_a + self.p.buffer_offset_a_v
        v_m2 = self.v_b + self.p.buffer_offset_b_v
        current = self.amplifier(v_m2, v_m1)
        low, high = self.p.vctrl_min_v, self.p.vctrl_max_v
        vctrl = self.v_int + current * self.p.r_z_ohm
        if vctrl > high or vctrl < low:
            vctrl = min(max(vctrl, low), high)
            current = (vctrl - self.v_int) / self.p.r_z_ohm
        self.v_int += current * dt / self.p.c_int_f
        self.vctrl = vctrl

    def advance(self, start, dt):
        """VCO phase over one step, with FVC B's shares at the divided clock's rising edges."""
        before = self.phase
        self.phase += self.frequency(self.vctrl) * dt
        ratio = self.p.ratio
        for count in range(int(before // ratio) + 1, int(self.phase // ratio) + 1):
            edge = start + dt * (count * ratio - before) / (self.phase - before)
            if self.last_divided is not None:
                self.v_b = self.share(self.v_b, self.sample(self.level_b, edge - self.last_divided, edge))
            self.last_divided = edge

    def ref_edge(self, time):
        """FVC A shares the charge of the REF period that ends here."""
        if self.last_ref is not None:
            self.v_a = self.share(self.v_a, self.sample(self.level_a, time - self.last_ref, time))
        self.last_ref = time


def run(p, step=True, substeps=SUBSTEPS):
    """The lock case: grounded VCTRL, RST_N released at 100 ns, REF stepped at 11 us.
    Returns the per-period means [(start, end, f)] and the VCTRL trace [(t, VCTRL)]."""
    loop = Loop(p)
    edges = ref_edges(step)
    marks = [RELEASE, *edges]
    trace, phases = [], {}
    for start, stop in zip(marks[:-1], marks[1:]):
        dt = (stop - start) / substeps
        for k in range(substeps):
            loop.integrate(dt)
            loop.advance(start + k * dt, dt)
            trace.append((start + (k + 1) * dt, loop.vctrl))
        loop.ref_edge(stop)
        phases[stop] = loop.phase
    periods = [(t0, t1, (phases[t1] - phases[t0]) / (t1 - t0)) for t0, t1 in zip(edges[:-1], edges[1:])]
    return periods, trace


def figures(p):
    """The model's lock figures, measured by the lock bench's own code, and its locked VCTRL."""
    periods, trace = run(p)
    try:
        found = lock.period_figures(periods)
    except lock.MeasureError as error:
        raise ModelError(f"the model's lock run: {error}") from None
    window = [v for t, v in trace if 10e-6 <= t <= 11e-6]
    found["vctrl_locked_v"] = sum(window) / len(window)
    return {name: float(value) for name, value in found.items()}


def kvco(p, vctrl):
    """Slope of the VCO's curve at vctrl, Hz/V, from its two nearest points."""
    volts, hertz = p.vco_table
    index = int(np.clip(np.searchsorted(volts, vctrl), 1, len(volts) - 1))
    return (hertz[index] - hertz[index - 1]) / (volts[index] - volts[index - 1])


def gm(p):
    """Small-signal Gm of the amplifier at zero input difference, S."""
    volts, amps = p.amp_table
    index = int(np.clip(np.searchsorted(volts, p.amp_offset_v), 1, len(volts) - 1))
    return (amps[index] - amps[index - 1]) / (volts[index] - volts[index - 1])


def noise_transfer(p, f_locked, vctrl):
    """|f_CLK / v_n|(frequency) in Hz/V, for a voltage noise at the amplifier's input, through the
    closed loop: forward path Gm (R_Z + 1/sC_INT) K_VCO, feedback through FVC B, whose sample
    of one divided period T moves the hold node by a fraction a: a e^-sT / (1 - (1 - a) e^-sT)."""
    k_vco, g = kvco(p, vctrl), gm(p)
    k_fvc = p.law * (p.fvc_level_v - p.fvc_offset_v) / f_locked
    period = p.ratio / f_locked
    a = p.fvc_update

    def transfer(frequency):
        s = 2j * math.pi * frequency
        delay = cmath.exp(-s * period)
        forward = g * (p.r_z_ohm + 1 / (s * p.c_int_f)) * k_vco
        feedback = k_fvc * a * delay / (1 - (1 - a) * delay)
        return abs(forward / (1 + forward * feedback))

    return transfer


def static_error_pct(p):
    """Locked-frequency error of the offsets alone, from f = 8 f_REF ((level_B)/(level_A + V_os))^(1/n),
    with V_os the offset that the loop must cancel at the amplifier's input."""
    offset = p.buffer_offset_a_v - p.buffer_offset_b_v + p.amp_offset_v
    ratio = (p.fvc_level_v - p.fvc_offset_v) / (p.fvc_level_v + offset)
    return 100 * (ratio ** (1 / p.law) - 1)
