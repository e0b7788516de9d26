"""Layout of the matched FVC pair, drawn from the SG13G2 PCells."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/layout/fvc_pair.gds", type=Path)
parser.add_argument("--png", type=Path, help="also write a picture of the layout")
args = parser.parse_args()

LAYER = {"activ": 1, "poly": 5, "cont": 6, "m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126,
         "via1": 19, "via2": 29, "via3": 49, "via4": 66, "topvia1": 125, "nwell": 31, "psd": 14}
VIA = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42, "cont": 0.16}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("fvc_pair")
variants = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(LAYER[layer], 0)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size=None):
    half = (size or VIA[layer]) / 2
    box(layer, x - half, y - half, x + half, y + half)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYER[layer], 25)).insert(db.DText(text, x, y))


def pcell(name, x, y, mirror=False, **params):
    key = (name, *sorted(params.items()))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(variants[key].cell_index(), db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))))
    return variants[key]


def stack(x, y, low, high):
    """Vias from metal low up to metal high, with 0.4 um pads on the metals between."""
    for level in range(low, high):
        square(f"via{level}", x, y)
        if level > low:
            square(f"m{level}", x, y, 0.4)


# Capacitor array
# Six by six units with a ring of dummies. A fills the lower left and upper right
# quadrants and B the other two, each group made of point-symmetric pairs. B is A
# mirrored about the array's axis, and so is all of B's wiring. Top row first.
PATTERN = """
B1 B2 B1 A1 A2 A1
B2 B1 B2 A2 A1 A2
B2 B1 B3 A3 A1 A2
A2 A1 A3 B3 B1 B2
A2 A1 A2 B2 B1 B2
A1 A2 A1 B1 B2 B1
"""
GROUP_NET = {"1": "c1a", "2": "c1b", "3": "OUT"}
groups = [row.split() for row in PATTERN.split("\n") if row][::-1]

# Metal4 tracks in the channels above rows 1, 3 and 5, left and right half, top
# track first. A and B never share a half of a channel without the VSS track
# between them, so no tab of one FVC crosses a track of the other. A track of A
# and its mirror track of B reach the same columns.
CHANNELS = {1: ("A1 A2", "B1 B2"), 3: ("B2 B1 B3 VSS A3 A1 A2", "A2 A1 A3 VSS B3 B1 B2"), 5: ("B2 B1", "A2 A1")}
UNIT, PITCH, GAP, TRACK = 10.0, 11.8, 1.8, 1.0
CENTRE_GAP = 5.0  # room for the TopMetal1 shield between the halves

# A tab that reaches the far track of its channel still keeps the TopMetal1 space
# (1.64 um) to the plate across the channel.
channel = {row: 2 * ((len(tracks[0].split()) - 1) * TRACK / 2 + 0.63 + 1.64 + 0.04) + 0.06 for row, tracks in CHANNELS.items()}
row_y, y = [], 0.0
for row in range(8):
    row_y.append(y)
    y += UNIT + channel.get(row, GAP)
row_y = [y - (row_y[-1] + UNIT) / 2 for y in row_y]
col_x = [CENTRE_GAP / 2 + (col - 4) * PITCH - (CENTRE_GAP - GAP) * (col < 4) for col in range(8)]

# Trunks carry each group to its FVC: A's up, B's down. On the left both pass the
# same rows, so a VSS trunk separates them; on the right A and B share a place.
LEFT_X = {("A", "OUT"): -51.6, ("A", "c1b"): -52.8, ("A", "c1a"): -54.0, "VSS": -55.2,
          ("B", "c1a"): -56.4, ("B", "c1b"): -57.6, ("B", "OUT"): -58.8}
RIGHT_X = {"OUT": 51.6, "c1b": 52.8, "c1a": 54.0}
frame = (LEFT_X["B", "OUT"] - 0.7, row_y[0] - 2.6, col_x[7] + UNIT + 2.6, row_y[7] + UNIT + 2.6)

for row in range(8):
    for col in range(8):
        pcell("cmim", col_x[col], row_y[row], w="10u", l="10u")

# Bottom plates and the frame are one VSS sheet of Metal5, open only in the channels.
# Over the VSS track of the middle channel the sheet stays, to close the shield.
sheet = db.Region(db.Box(*[round(v * 1000) for v in frame]))
for row, halves in CHANNELS.items():
    y1, y2 = row_y[row] + UNIT + 0.6, row_y[row + 1] - 0.6
    middle = (y1 + y2) / 2
    for low, high in [(y1, middle - 0.45), (middle + 0.45, y2)] if "VSS" in halves[0] else [(y1, y2)]:
        sheet -= db.Region(db.Box(round((col_x[1] - 0.9) * 1000), round(low * 1000), round((col_x[6] + UNIT + 0.9) * 1000), round(high * 1000)))
top.shapes(layout.layer(LAYER["m5"], 0)).insert(sheet)

# dummy ring, top plates to the sheet
for row in range(8):
    for col in range(8):
        if 0 < row < 7 and 0 < col < 7:
            continue
        x, y = col_x[col] + UNIT / 2, row_y[row] + UNIT / 2
        dx, dy = (0, -1) if row == 0 else (0, 1) if row == 7 else (-1, 0) if col == 0 else (1, 0)
        if dx:
            box("tm1", x + dx * 4, y - 0.82, x + dx * 7.2, y + 0.82)
        else:
            box("tm1", x - 0.82, y + dy * 4, x + 0.82, y + dy * 7.2)
        square("topvia1", x + dx * 6.5, y + dy * 6.5)

# TopMetal1 shield between the halves, tied to the sheet in every row
box("tm1", -0.82, row_y[0], 0.82, row_y[7] + UNIT)
for row in range(8):
    square("topvia1", 0, row_y[row] + UNIT / 2)

trunk_ends = {}
for lower, halves in CHANNELS.items():
    middle = (row_y[lower] + UNIT + row_y[lower + 1]) / 2
    for side, tracks in zip(("left", "right"), halves):
        tracks = tracks.split()
        for k, group in enumerate(tracks):
            y = middle + ((len(tracks) - 1) / 2 - k) * TRACK
            if group == "VSS":
                if side == "left":
                    box("m4", col_x[0] + 1.0, y - 0.2, col_x[7] + UNIT - 1.0, y + 0.2)
                    square("via4", col_x[0] + 1.5, y)
                    square("via4", col_x[7] + UNIT - 1.5, y)
                continue
            fvc, net = group[0], GROUP_NET[group[1]]
            trunk = LEFT_X[fvc, net] if side == "left" else RIGHT_X[net]
            cols = [col for col in ((1, 2, 3) if side == "left" else (4, 5, 6))
                    if group in (groups[lower - 1][col - 1], groups[lower][col - 1])]
            if side == "left":
                box("m4", min(LEFT_X.values()) - 0.3, y - 0.2, col_x[max(cols)] + 8.0, y + 0.2)
            else:
                box("m4", col_x[min(cols)] + 2.0, y - 0.2, trunk + 0.3, y + 0.2)
            stack(trunk, y, 2, 4)
            trunk_ends.setdefault((fvc, net, side), []).append(y)
            for row, dx, sign in ((lower, 7.7, 1), (lower + 1, 2.3, -1)):
                for col in (1, 2, 3) if side == "left" else (4, 5, 6):
                    if groups[row - 1][col - 1] != group:
                        continue
                    x, plate = col_x[col] + dx, row_y[row] + (UNIT if sign > 0 else 0)
                    box("tm1", x - 0.82, plate - sign * 0.5, x + 0.82, y + sign * 0.63)
                    square("topvia1", x, y)
                    square("m5", x, y, 0.62)
                    square("via4", x, y)

# VSS trunk between A's and B's on the left, tied to the sheet above it
box("m2", LEFT_X["VSS"] - 0.25, row_y[0], LEFT_X["VSS"] + 0.25, row_y[7] + UNIT)
for row in range(8):
    stack(LEFT_X["VSS"], row_y[row] + UNIT / 2, 2, 5)


# Switch rows
# A's row is drawn above the array and B's is its mirror image below. Sources and
# drains drop to the tracks on the array side, gates rise to the tracks beyond.
SD_TRACKS = ["c1a", "VSS", "c1b", "share1_n", "share2_n", "charge", "VDD", "OUT"]
GATE_TRACKS = ["CHARGE1", "CHARGE2", "RESET1", "RESET2", "SHARE1", "SHARE2", "share1_n", "share2_n", "RST_N"]
SD_Y, DEVICE_Y, GATE_Y, TRACK_PITCH = 59.6, 65.0, 67.4, 0.6

# name, kind, w, l, left, gate, right
SWITCHES = [
    ("mc1n", "nmos", 0.5, 0.13, "charge", "CHARGE1", "c1a"),
    ("mc2n", "nmos", 0.5, 0.13, "c1b", "CHARGE2", "charge"),
    ("mr1a", "nmos", 0.5, 0.13, "c1a", "RESET1", "r1mid"),
    ("mr1b", "nmos", 0.5, 0.13, "r1mid", "RESET1", "VSS"),
    ("mr2a", "nmos", 0.5, 0.13, "c1b", "RESET2", "r2mid"),
    ("mr2b", "nmos", 0.5, 0.13, "r2mid", "RESET2", "VSS"),
    ("ms1n", "nmos", 0.5, 0.13, "c1a", "SHARE1", "s1mid"),
    ("ms1m", "nmos", 0.5, 0.13, "s1mid", "SHARE1", "OUT"),
    ("ms2n", "nmos", 0.5, 0.13, "c1b", "SHARE2", "s2mid"),
    ("ms2m", "nmos", 0.5, 0.13, "s2mid", "SHARE2", "OUT"),
    ("mi1n", "nmos", 0.3, 0.13, "share1_n", "SHARE1", "VSS"),
    ("mi2n", "nmos", 0.3, 0.13, "share2_n", "SHARE2", "VSS"),
    ("mi1p", "pmos", 0.6, 0.13, "share1_n", "SHARE1", "VDD"),
    ("mi2p", "pmos", 0.6, 0.13, "share2_n", "SHARE2", "VDD"),
    ("ms1p", "pmos", 1.0, 0.3, "c1a", "share1_n", "OUT"),
    ("ms2p", "pmos", 1.0, 0.3, "c1b", "share2_n", "OUT"),
    ("mc1p", "pmos", 1.0, 0.3, "charge", "CHARGE2", "c1a"),
    ("mc2p", "pmos", 1.0, 0.3, "charge", "CHARGE1", "c1b"),
    ("mpre", "pmos", 0.3, 1.0, "OUT", "RST_N", "VDD"),
]
NMOS_X, PMOS_X, THROUGH_X = -20.0, 3.0, {"share1_n": 1.0, "share2_n": 1.6}
BLOCK_X = -80.5
CHARGE_X = {"A": BLOCK_X + 17.6, "B": BLOCK_X - 1.0}
SUPPLY_X = {"VDD": BLOCK_X - 2.5, "VSS": 56.0}
RST_X = 57.4


def switch_row(fvc):
    s = 1 if fvc == "A" else -1

    def sbox(layer, x1, y1, x2, y2):
        box(layer, x1, s * y1, x2, s * y2)

    def ssquare(layer, x, y, size=None):
        square(layer, x, s * y, size)

    sd_y = {net: SD_Y + k * TRACK_PITCH for k, net in enumerate(SD_TRACKS)}
    gate_y = {net: GATE_Y + k * TRACK_PITCH for k, net in enumerate(GATE_TRACKS)}
    sd_x = {net: [] for net in SD_TRACKS}
    gate_x = {net: [] for net in GATE_TRACKS}

    def drop(net, x):
        """Source or drain pad below the device, Metal2 down to its track."""
        sbox("m1", x - 0.08, DEVICE_Y - 0.2, x + 0.08, DEVICE_Y + 0.1)
        sbox("m1", x - 0.13, DEVICE_Y - 0.56, x + 0.13, DEVICE_Y - 0.2)
        if net in sd_y:
            ssquare("via1", x, DEVICE_Y - 0.38)
            sbox("m2", x - 0.1, DEVICE_Y - 0.23, x + 0.1, sd_y[net] - 0.15)
            ssquare("via2", x, sd_y[net])
            sd_x[net].append(x)

    # devices
    x, pads = NMOS_X, {}
    for name, kind, w, l, left, gate, right in SWITCHES:
        if kind == "pmos" and x < PMOS_X:
            x = PMOS_X
        cell = pcell(kind, x, s * DEVICE_Y, mirror=s < 0, w=f"{w}u", l=f"{l}u", ng="1")
        width = cell.dbbox_per_layer(layout.layer(LAYER["activ"], 0)).width()
        for net, xt in ((left, x + 0.15), (right, x + width - 0.15)):
            drop(net, xt)
            if net.endswith("mid"):
                pads.setdefault(net, []).append(xt)
        gx, head = x + 0.34 + l / 2, DEVICE_Y + w
        sbox("poly", gx - max(l, 0.3) / 2, head + 0.18, gx + max(l, 0.3) / 2, head + 0.53)
        sbox("poly", gx - l / 2, head, gx + l / 2, head + 0.2)
        ssquare("cont", gx, head + 0.38)
        sbox("m1", gx - 0.15, head + 0.2, gx + 0.15, head + 0.56)
        ssquare("via1", gx, head + 0.38)
        sbox("m2", gx - 0.1, head + 0.23, gx + 0.1, gate_y[gate] + 0.15)
        ssquare("via2", gx, gate_y[gate])
        gate_x[gate].append(gx)
        x += width + (1.0 if kind == "pmos" else 1.6 - width)

    # series stacks joined on Metal1
    for a, b in pads.values():
        sbox("m1", a - 0.13, DEVICE_Y - 0.56, b + 0.13, DEVICE_Y - 0.3)

    # body ties: a ptap at each end of the NMOS, an ntap right of the PMOS
    for xt in (NMOS_X - 1.4, PMOS_X - 3.6):
        pcell("ptap1", xt, s * DEVICE_Y, mirror=s < 0, w="0.78u", l="0.78u")
        ssquare("via1", xt + 0.39, DEVICE_Y + 0.39)
        sbox("m2", xt + 0.29, DEVICE_Y + 0.54, xt + 0.49, sd_y["VSS"] - 0.15)
        ssquare("via2", xt + 0.39, sd_y["VSS"])
        sd_x["VSS"].append(xt + 0.39)
    ntap = x + 0.2
    pcell("ntap1", ntap, s * DEVICE_Y, mirror=s < 0, w="1u", l="0.78u")
    ssquare("via1", ntap + 0.5, DEVICE_Y + 0.39)
    sbox("m2", ntap + 0.4, DEVICE_Y + 0.54, ntap + 0.6, sd_y["VDD"] - 0.15)
    ssquare("via2", ntap + 0.5, sd_y["VDD"])
    sd_x["VDD"].append(ntap + 0.5)
    sbox("nwell", PMOS_X - 0.5, DEVICE_Y - 0.6, ntap + 1.5, DEVICE_Y + 1.6)

    # share_n passes the device row between NMOS and PMOS
    for net, xt in THROUGH_X.items():
        sbox("m2", xt - 0.1, sd_y[net] - 0.15, xt + 0.1, gate_y[net] + 0.15)
        ssquare("via2", xt, sd_y[net])
        ssquare("via2", xt, gate_y[net])
        sd_x[net].append(xt)
        gate_x[net].append(xt)

    # connections out of the row; the cap tracks of A and B end at the same places
    ends = {"charge": [CHARGE_X[fvc]], "VDD": [SUPPLY_X["VDD"]], "VSS": [SUPPLY_X["VSS"]]}
    for net in ("c1a", "c1b", "OUT"):
        ends[net] = [LEFT_X[fvc, net], RIGHT_X[net]]
        sd_x[net] += [LEFT_X["A", net], LEFT_X["B", net]]
    for net, xs in ends.items():
        for xt in xs:
            ssquare("via2", xt, sd_y[net])
            sd_x[net].append(xt)
    gate_x["RST_N"].append(RST_X)
    ssquare("via2", RST_X, gate_y["RST_N"])

    for tracks, xs in ((sd_y, sd_x), (gate_y, gate_x)):
        for net, yt in tracks.items():
            sbox("m3", min(xs[net]) - 0.3, yt - 0.15, max(xs[net]) + 0.3, yt + 0.15)
    for net in GATE_TRACKS:
        if net.isupper() and net != "RST_N":
            label("m3", f"{fvc}_{net}", min(gate_x[net]) - 0.1, s * gate_y[net])
    label("m3", "V" + fvc, RIGHT_X["OUT"], s * sd_y["OUT"])

    # trunks from the array
    for net in ("c1a", "c1b", "OUT"):
        for side, xt in (("left", LEFT_X[fvc, net]), ("right", RIGHT_X[net])):
            ys = trunk_ends[fvc, net, side] + [s * sd_y[net]]
            box("m2", xt - 0.25, min(ys) - 0.3, xt + 0.25, max(ys) + 0.3)
    return sd_y, gate_y


rows = {fvc: switch_row(fvc) for fvc in "AB"}


# I_C outputs
# Ten 2.5 um fingers stacked in y: A and B interdigitated ABBA, a dummy at each end.
# A's drains leave on the right and B's on the left, with VDD on both sides, so
# the two charge nodes never run side by side.
FINGERS = "DABBAABBAD"
FINGER_PITCH, W_FINGER = 3.5, 2.5
VDD_RIGHT = BLOCK_X + 19.0
bottom = -(len(FINGERS) * FINGER_PITCH - (FINGER_PITCH - W_FINGER)) / 2
top_finger = bottom + (len(FINGERS) - 1) * FINGER_PITCH
for i, role in enumerate(FINGERS):
    y = bottom + i * FINGER_PITCH
    pcell("pmos", BLOCK_X, y, w="2.5u", l="16u", ng="1")
    head = y + W_FINGER
    box("poly", BLOCK_X + 1.0, head, BLOCK_X + 15.68, head + 0.53)
    for k in range(29):
        square("cont", BLOCK_X + 1.2 + k * 0.5, head + 0.38)
    if role == "D":
        # dummy: source, gate and drain all on VDD
        box("m1", BLOCK_X + 0.07, head + 0.25, BLOCK_X + 16.61, head + 0.51)
        box("m1", BLOCK_X + 0.07, head - 0.1, BLOCK_X + 0.23, head + 0.51)
        box("m1", BLOCK_X + 16.45, head - 0.1, BLOCK_X + 16.61, head + 0.51)
    else:
        box("m1", BLOCK_X + 1.0, head + 0.25, BLOCK_X + 15.68, head + 0.51)
        square("via1", BLOCK_X + 8.34, head + 0.38)
    left, right = {"A": (SUPPLY_X["VDD"], CHARGE_X["A"]), "B": (CHARGE_X["B"], VDD_RIGHT)}.get(role, (SUPPLY_X["VDD"], VDD_RIGHT))
    box("m1", left - 0.25, y + 0.5, BLOCK_X + 0.23, y + 2.0)
    box("m1", BLOCK_X + 16.45, y + 0.5, right + 0.25, y + 2.0)
    for xt in (left, right):
        square("via1", xt, y + 0.85)
        square("via1", xt, y + 1.65)
box("psd", BLOCK_X - 0.18, bottom - 0.3, BLOCK_X + 16.86, top_finger + W_FINGER + 0.3)
box("nwell", SUPPLY_X["VDD"] - 0.9, bottom - 0.6, VDD_RIGHT + 0.9, top_finger + W_FINGER + 0.9)
for xt in (SUPPLY_X["VDD"], VDD_RIGHT):
    pcell("ntap1", xt - 0.5, bottom, w="1u", l=f"{top_finger + W_FINGER - bottom:.2f}u")
    box("m2", xt - 0.5, bottom - 1.0, xt + 0.5, top_finger + W_FINGER + 1.0)
# the right VDD bus joins the left one on Metal3, over the drain buses
for yt in (bottom - 0.6, top_finger + W_FINGER + 0.6):
    box("m3", SUPPLY_X["VDD"] - 0.3, yt - 0.3, VDD_RIGHT + 0.3, yt + 0.3)
    square("via2", SUPPLY_X["VDD"], yt)
    square("via2", VDD_RIGHT, yt)
mirror_y = (bottom + FINGER_PITCH + W_FINGER + 0.38, top_finger - FINGER_PITCH + W_FINGER + 0.38)
box("m2", BLOCK_X + 8.09, mirror_y[0] - 0.3, BLOCK_X + 8.59, mirror_y[1] + 0.3)
label("m2", "MIRROR", BLOCK_X + 8.34, 0)

# drain buses to the charge tracks
for fvc, s in (("A", 1), ("B", -1)):
    end = s * rows[fvc][0]["charge"]
    box("m2", CHARGE_X[fvc] - 0.25, min(end - 0.3, bottom), CHARGE_X[fvc] + 0.25, max(end + 0.3, top_finger + W_FINGER))


# Supplies and RST_N
vdd_end = rows["A"][0]["VDD"]
box("m2", SUPPLY_X["VDD"] - 0.5, -vdd_end - 0.3, SUPPLY_X["VDD"] + 0.5, vdd_end + 0.3)
label("m2", "VDD", SUPPLY_X["VDD"], 0)
vss_end = rows["A"][0]["VSS"]
box("m2", SUPPLY_X["VSS"] - 0.5, -vss_end - 0.3, SUPPLY_X["VSS"] + 0.5, vss_end + 0.3)
box("m5", frame[2] - 0.1, -1.0, SUPPLY_X["VSS"] + 0.5, 1.0)
stack(SUPPLY_X["VSS"], 0, 2, 5)
label("m2", "VSS", SUPPLY_X["VSS"], 0)
rst_end = rows["A"][1]["RST_N"]
box("m2", RST_X - 0.15, -rst_end - 0.3, RST_X + 0.15, rst_end + 0.3)
label("m2", "RST_N", RST_X, 0)

args.gds.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(args.gds))
print(f"wrote {args.gds}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

if args.png:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(args.png), 960, 1000)
    print(f"wrote {args.png}")
