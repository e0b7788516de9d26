"""Gaps between the FVC phases, from the phases bench's table."""

import argparse
import sys

import numpy as np

from fll import lock, report, tables
from fll.tables import MeasureError, column_name

CAPACITORS = {
    "A1": ("a_share1", "a_reset1"),
    "A2": ("a_share2", "a_reset2"),
    "B1": ("b_share1", "b_reset1"),
    "B2": ("b_share2", "b_reset2"),
    "R": ("r_share", "r_reset"),
}
SEQUENCERS = {
    "A": ("a_charge1", ("a_share1", "a_share2")),
    "B": ("b_charge1", ("b_share1", "b_share2")),
}
SUPPLY = "vdd"
REQUIRED = (SUPPLY, "a_charge1", "b_charge1") + tuple(line for pair in CAPACITORS.values() for line in pair)
SUPPLY_SPREAD = 0.01


def read_table(path):
    """{name: values} of the phases bench's table, with every line that the figures need."""
    return tables.read_table(path, REQUIRED, "time", fewest=10)


def crossings(time, signal, level):
    """(rising, falling) times at which the signal crosses level, linearly interpolated."""
    return lock.rising_edges(time, signal, level), lock.falling_edges(time, signal, level)


class Line:
    """The edges of one line, and its level at any time."""

    def __init__(self, name, time, signal, level):
        self.name = name
        self.starts_high = bool(signal[0] >= level)
        self.rises, self.falls = crossings(time, signal, level)
        self.end = time[-1]

    def pulses(self):
        """Complete high pulses: rises followed by a fall."""
        return int(np.sum(self.falls > self.rises[0])) if len(self.rises) else 0

    def high_at(self, when):
        """(high, last fall before when or None, next fall after when or the end of the run)."""
        rise = self.rises[self.rises < when]
        fall = self.falls[self.falls < when]
        last_rise = rise[-1] if len(rise) else None
        last_fall = fall[-1] if len(fall) else None
        if last_rise is None and last_fall is None:
            high = self.starts_high
        else:
            high = last_fall is None or (last_rise is not None and last_rise > last_fall)
        later = self.falls[self.falls > when]
        return high, last_fall, later[0] if len(later) else self.end


def gaps_before(rising, other, start):
    """At each rise of line rising (and at start if it starts high), the time since line other
    last fell, or minus the time until it falls if it is still high."""
    moments = list(rising.rises)
    if rising.starts_high:
        moments.insert(0, start)
    gaps = []
    for when in moments:
        high, last_fall, next_fall = other.high_at(when)
        if high:
            gaps.append(when - next_fall)
        elif last_fall is not None:
            gaps.append(when - last_fall)
    return gaps


def toggle_delays(charge, shares):
    """At each rise of a share line, the signed time since the nearest edge of the charge line."""
    toggles = np.sort(np.concatenate([charge.rises, charge.falls]))
    if len(toggles) == 0:
        return []
    delays = []
    for share in shares:
        for when in share.rises:
            nearest = toggles[np.argmin(np.abs(toggles - when))]
            delays.append(when - nearest)
    return delays


def supply_level(table):
    """(supply, index of the first row at it): the median of the supply column that the deck
    wrote beside the lines, which must hold within 1% from the end of its start-up ramp on."""
    supply = table[SUPPLY]
    vdd = float(np.median(supply))
    if not vdd > 0:
        raise MeasureError(f"supply {vdd:g} V is not a voltage")
    steady = np.abs(supply - vdd) <= SUPPLY_SPREAD * vdd
    start = int(np.argmax(steady))
    if not np.all(steady[start:]):
        moved = supply[start:][~steady[start:]]
        raise MeasureError(f"the supply moves to {moved[0]:g} V from {vdd:g} V after it has risen")
    return vdd, start


def figures(table):
    """The gaps in ns, the share pulses seen and the supply. Raises MeasureError where one can't be had."""
    vdd, start = supply_level(table)
    time = table["time"][start:]
    lines = {name: Line(name, time, table[name][start:], vdd / 2) for name in REQUIRED if name != SUPPLY}
    found = {}
    for name in (share for share, _ in CAPACITORS.values()):
        count = lines[name].pulses()
        if count == 0:
            raise MeasureError(f"{name.upper()} never pulses")
        found[f"{name}_pulses"] = count
    share_to_reset, reset_to_share = [], []
    for capacitor, (share, reset) in CAPACITORS.items():
        after_share = gaps_before(lines[reset], lines[share], time[0])
        after_reset = gaps_before(lines[share], lines[reset], time[0])
        if not after_share or not after_reset:
            raise MeasureError(f"capacitor {capacitor}: no reset follows a share or no share follows a reset")
        share_to_reset += after_share
        reset_to_share += after_reset
    toggle_to_share = []
    for sequencer, (charge, shares) in SEQUENCERS.items():
        delays = toggle_delays(lines[charge], [lines[share] for share in shares])
        if not delays:
            raise MeasureError(f"sequencer {sequencer}: {charge.upper()} does not toggle")
        toggle_to_share += delays
    return {
        "share_to_reset_ns": 1e9 * min(share_to_reset),
        "reset_to_share_ns": 1e9 * min(reset_to_share),
        "toggle_to_share_ns": 1e9 * min(toggle_to_share),
        **found,
        "vdd_v": vdd,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase gaps of the logic from the phases bench's table")
    parser.add_argument("table")
    args = parser.parse_args(argv)
    return report.run("phases", lambda: figures(read_table(args.table)), MeasureError)


if __name__ == "__main__":
    sys.exit(main())
