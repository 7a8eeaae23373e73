#!/usr/bin/env python3
# ==============================================================================
# cv.py    Layout of the C/V converter, drawn into build/gds/cv.gds
# ==============================================================================

from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "cv.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
}
LABEL = (69, 5)

# cut: size, lower layer and pad, upper layer and pad
VIAS = {
    "mcon": (0.17, "li", 0.33, "met1", 0.32),
    "via1": (0.15, "met1", 0.32, "met2", 0.32),
    "via2": (0.20, "met2", 0.37, "met3", 0.50),
    "via3": (0.20, "met3", 0.50, "met4", 0.50),
}

SD = 0.29        # source or drain strip between gates
STUB = 0.26      # met1 from a terminal to its track
TRACK = 0.36     # met2 track
RISER = 0.50     # met3 between tracks
PITCH = 0.70     # track pitch

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cv")


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x0, y0, x1, y1):
    box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, x0, y0, x1, y1, width):
    rect(layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2, max(x0, x1) + width / 2, max(y0, y1) + width / 2)


def cut_row(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, on the 5 nm grid."""
    count = max(1, int((stop - start - size) / (size + space) + 1e-6) + 1)
    first = nm((start + stop) / 2 - ((count - 1) * (size + space)) / 2) / 1000
    return [first + k * (size + space) for k in range(count)]


def via(x, y, *cuts):
    for name in cuts:
        size, lower, lower_pad, upper, upper_pad = VIAS[name]
        square(name, x, y, size)
        square(lower, x, y, lower_pad)
        square(upper, x, y, upper_pad)


# ------------------------------------------------------------------------------
# Tracks, stubs and risers
# ------------------------------------------------------------------------------
tracks = {}
reaches = defaultdict(list)


def channel(name, bottom, nets):
    for index, net in enumerate(nets):
        tracks[(name, net)] = bottom + index * PITCH


def drop(x, name, net, *cuts):
    """Cuts onto the met2 track of net in channel name, which is drawn out to x."""
    via(x, tracks[(name, net)], *cuts)
    reaches[(name, net)].append(x)
    return tracks[(name, net)]


def route(terminal, name):
    """A met1 stub from a device terminal to its net's track."""
    net, x, low, high = terminal
    wire("met1", x, (low + high) / 2, x, drop(x, name, net, "via1"), STUB)


def riser(x, net, *names):
    """A met3 line joining the tracks of one net."""
    ys = [drop(x, name, net, "via2") for name in names]
    wire("met3", x, min(ys), x, max(ys), RISER)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def mosfet(x0, y0, kind, w, l, sd, gates, flip=False, ties=()):
    """Fingers in one diffusion; gate contacts above it (below with flip). Returns the terminals."""
    nf, pitch = len(gates), l + SD
    length = nf * l + (nf + 1) * SD

    def y(local):
        return y0 + w - local if flip else y0 + local

    def box(layer, a, b, c, d):
        rect(layer, x0 + a, y(b), x0 + c, y(d))

    box("diff", 0, 0, length, w)
    if kind.endswith("lvt"):
        box("lvtn", -0.18, -0.18, length + 0.18, w + 0.18)
    terminals = []

    # source and drain strips
    for index, net in enumerate(sd):
        centre = index * pitch + SD / 2
        licons = cut_row(0.08, w - 0.08, 0.17, 0.17)
        for ly in licons:
            box("licon", centre - 0.085, ly - 0.085, centre + 0.085, ly + 0.085)
        low, high = licons[0] - 0.165, licons[-1] + 0.165
        box("li", centre - 0.085, low, centre + 0.085, high)
        mcons = cut_row(low, high, 0.17, 0.19)
        for ly in mcons:
            box("mcon", centre - 0.085, ly - 0.085, centre + 0.085, ly + 0.085)
        box("met1", centre - STUB / 2, mcons[0] - 0.145, centre + STUB / 2, mcons[-1] + 0.145)
        ends = sorted((y(mcons[0] - 0.145), y(mcons[-1] + 0.145)))
        terminals.append((net, x0 + centre, *ends))

    # gates, with one shared bar for short channels and a head on each long one
    if l < 1:
        assert len(set(gates)) == 1
        last = SD + (nf - 1) * pitch + l
        for index in range(nf):
            gx = SD + index * pitch
            box("poly", gx, -0.15, gx + l, w + 0.50)
        box("poly", -0.65, w + 0.17, last, w + 0.50)
        box("licon", -0.53, w + 0.25, -0.36, w + 0.42)
        box("npc", -0.63, w + 0.15, -0.26, w + 0.52)
        box("li", -0.61, w + 0.20, -0.28, w + 0.47)
        box("mcon", -0.53, w + 0.25, -0.36, w + 0.42)
        box("met1", -0.605, w + 0.175, -0.285, w + 0.495)
        terminals.append((gates[0], x0 - 0.445, y(w + 0.335), y(w + 0.335)))
    else:
        box("npc", SD, w + 0.15, length - SD, w + 0.62)
        for index, net in enumerate(gates):
            gx = SD + index * pitch
            box("poly", gx, -0.15, gx + l, w + 0.55)
            for lx in cut_row(gx + 0.28, gx + l - 0.28, 0.17, 0.17):
                box("licon", lx - 0.085, w + 0.25, lx + 0.085, w + 0.42)
            box("li", gx + 0.2, w + 0.25, gx + l - 0.2, w + 0.42)
            for lx in cut_row(gx + 0.3, gx + l - 0.3, 0.17, 0.19):
                box("mcon", lx - 0.085, w + 0.25, lx + 0.085, w + 0.42)
            box("met1", gx + 0.2, w + 0.19, gx + l - 0.2, w + 0.48)
            terminals.append((net, x0 + gx + l / 2, y(w + 0.335), y(w + 0.335)))

    # end dummies tied to their outer strip
    for gate, strip in ties:
        gx = SD + gate * pitch
        centre = strip * pitch + SD / 2
        box("met1", centre - STUB / 2, w / 2, centre + STUB / 2, w + 0.48)
        box("met1", min(centre, gx + 0.2), w + 0.19, max(centre, gx + l - 0.2), w + 0.48)
    return terminals


def tap_strip(x0, x1, y, implant, net):
    """Substrate or well tap, contacted to li along its length. Returns the terminal at its left end."""
    rect("tap", x0, y, x1, y + 0.41)
    rect(implant, x0 - 0.15, y - 0.15, x1 + 0.15, y + 0.56)
    for x in cut_row(x0 + 0.12, x1 - 0.12, 0.17, 0.17):
        square("licon", x, y + 0.205, 0.17)
    rect("li", x0 + 0.04, y + 0.12, x1 - 0.04, y + 0.29)
    via(x0 + 0.3, y + 0.205, "mcon")
    return net, x0 + 0.3, y + 0.205, y + 0.205


def resistor(x, y, w, length):
    """One straight res_high_po segment, body from y to y + length."""
    rect("poly", x, y - 2.08, x + w, y + length + 2.08)
    rect("polyres", x, y, x + w, y + length)
    for head in (y - 2.0, y + length):
        for cx in cut_row(x + 0.08, x + w - 0.08, 0.19, 0.17):
            rect("licon", cx - 0.095, head, cx + 0.095, head + 2.0)
        rect("li", x, head - 0.08, x + w, head + 2.08)


def resistor_chain(x, y, w, length, count, space, ends):
    """Segments joined in li at alternate ends; both ends of the chain are at the top."""
    step = w + space
    for k in range(count):
        resistor(x + k * step, y, w, length)
    for k in range(count - 1):
        head = y - 2.08 if k % 2 == 0 else y + length - 0.08
        rect("li", x + k * step, head, x + (k + 1) * step + w, head + 2.16)
    for k in (0, count - 1):
        centre = x + k * step + w / 2
        for cy in cut_row(y + length + 0.1, y + length + 1.9, 0.17, 0.19):
            square("mcon", centre, cy, 0.17)
        rect("met1", centre - 0.13, y + length + 0.04, centre + 0.13, y + length + 1.96)
    return [(net, x + k * step + w / 2, y + length + 1.0, y + length + 1.0) for net, k in zip(ends, (0, count - 1))]


def mim(x0, y0, x1, y1, via_pitch=2.0):
    """cap_mim_m3_1: capm on its met3 bottom plate, met4 top plate through via3."""
    rect("capm", x0, y0, x1, y1)
    rect("met3", x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
    rect("met4", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    for cx in cut_row(x0 + 0.4, x1 - 0.4, 0.2, via_pitch - 0.2):
        for cy in cut_row(y0 + 0.4, y1 - 0.4, 0.2, via_pitch - 0.2):
            square("via3", cx, cy, 0.2)


# ==============================================================================
# Floor plan
# ==============================================================================
# Bands from the bottom: Cf with Rf and Rz under it, the bias mirror, the input
# pair with the n-switches, and the p-devices in their nwell. Every channel has
# one set of tracks for the band below it and one for the band above, so stubs
# from the two sides never cross. Met3 risers right of the bands join the two
# tracks of a net.
channel("c0", 53.6, ["nz", "VCV", "E1", "VSS"])
channel("c12_low", 69.3, ["IB", "tail", "VCV"])
channel("c12_high", 71.4, ["tail", "IB", "VSS", "TOT", "C1", "PARK", "PD"])
channel("cpn_low", 82.1, ["n1", "mir", "VCM", "E1", "E2", "VCV"])
channel("cpn_high", 86.3, ["VCV", "E2", "E1", "VCM", "n1", "mir"])
channel("ctop", 102.2, ["VDDA", "PDB", "TOTB", "C1B", "PARKB"])

BIAS_Y = 57.0       # bottom of the bias band's diffusion
PAIR_Y = 76.8       # bottom of the pair band's diffusion
PMOS_Y = 100.9      # top of the p-device band's diffusion

# ------------------------------------------------------------------------------
# Feedback capacitor and resistors
# ------------------------------------------------------------------------------
mim(1.5, 1.5, 51.5, 51.5)
mim(54.0, 1.5, 104.0, 51.5)
rect("met3", 51.5, 1.36, 54.0, 51.64)
rect("met4", 51.3, 25.0, 54.2, 27.0)

# Rf is 80 segments of 41.35 um (four times 827 um), Rz four of 25 um
ends = resistor_chain(3.0, 4.0, 0.35, 41.35, 80, 0.21, ["E1", "VCV"])
ends += resistor_chain(49.0, 4.0, 1.0, 25.0, 4, 0.5, ["VCV", "nz"])
rect("psdm", 2.89, 1.81, 54.61, 47.54)
rect("npc", 2.905, 1.825, 54.595, 47.525)
rect("rpm", 2.8, 1.72, 54.7, 47.63)
for terminal in ends:
    route(terminal, "c0")

# Bottom plate up to its track, top plate through a met3 landing clear of the plate
rect("met3", 29.75, 51.64, 30.25, drop(30.0, "c0", "VCV", "via2"))
rect("met4", 19.75, 51.0, 20.25, drop(20.0, "c0", "E1", "via3", "via2"))

# ------------------------------------------------------------------------------
# Bias band: IB diode with the tail, and the output sink
# ------------------------------------------------------------------------------
bias = mosfet(3.0, BIAS_Y, "nfet", 4, 8, ["IB", "VSS", "tail", "VSS", "tail"], ["IB"] * 4)
sink = mosfet(38.0, BIAS_Y, "nfet", 11, 8, ["VSS", "VCV", "VSS", "VCV", "VSS"], ["IB"] * 4)
for terminal in bias + sink:
    route(terminal, "c0" if terminal[0] == "VSS" else "c12_low")
rect("nsdm", 2.0, BIAS_Y - 0.15, 71.75, BIAS_Y + 11.7)
route(tap_strip(1.0, 71.6, BIAS_Y - 0.71, "psdm", "VSS"), "c0")

# ------------------------------------------------------------------------------
# Pair band: input pair in common centroid, n-switches, bias power-down
# ------------------------------------------------------------------------------
# ABBA in pairs of fingers, with a dummy at each end tied to the tail
pair = mosfet(3.0, PAIR_Y, "nfet_lvt", 3.5, 5,
              ["tail", "tail", "n1", "tail", "mir", "tail", "mir", "tail", "n1", "tail", "tail"],
              ["tail", "VCM", "VCM", "E1", "E1", "E1", "E1", "VCM", "VCM", "tail"], ties=[(0, 0), (9, 10)])
for terminal in pair:
    route(terminal, "c12_high" if terminal[0] == "tail" else "cpn_low")

switches = [
    mosfet(58.5, PAIR_Y, "nfet_lvt", 4, 0.15, ["E2", "E1", "E2", "E1", "E2", "E1"], ["TOT"] * 5),
    mosfet(62.8, PAIR_Y, "nfet_lvt", 3, 0.15, ["VCM", "E2", "VCM"], ["C1"] * 2),
    mosfet(65.8, PAIR_Y, "nfet_lvt", 2, 0.15, ["E1", "VCM", "VCV", "VCM", "VCV"], ["PARK"] * 4),
]
for terminal in sum(switches, []):
    route(terminal, "c12_high" if ("c12_high", terminal[0]) in tracks else "cpn_low")
for terminal in mosfet(69.9, PAIR_Y, "nfet", 1, 0.15, ["IB", "VSS"], ["PD"]):
    route(terminal, "c12_high")
rect("nsdm", 2.0, PAIR_Y - 0.15, 70.9, PAIR_Y + 4.7)
route(tap_strip(1.0, 70.8, PAIR_Y - 0.71, "psdm", "VSS"), "c12_high")

# ------------------------------------------------------------------------------
# P-device band, flipped so that its gate contacts face the pair band
# ------------------------------------------------------------------------------
pmos = [
    mosfet(3.5, PMOS_Y - 1, "pfet", 1, 0.15, ["mir", "VDDA", "n1"], ["PDB"] * 2, flip=True),
    # ABBA in pairs of fingers, with a dummy at each end tied to VDDA
    mosfet(6.5, PMOS_Y - 10, "pfet_lvt", 10, 4,
           ["VDDA", "VDDA", "mir", "VDDA", "n1", "VDDA", "n1", "VDDA", "mir", "VDDA", "VDDA"],
           ["VDDA"] + ["mir"] * 8 + ["VDDA"], flip=True, ties=[(0, 0), (9, 10)]),
    mosfet(51.5, PMOS_Y - 10, "pfet", 10, 0.5, ["VDDA", "VCV"] * 5 + ["VDDA"], ["n1"] * 10, flip=True),
    mosfet(61.5, PMOS_Y - 4, "pfet_lvt", 4, 0.35, ["E2", "E1"] * 3 + ["E2"], ["TOTB"] * 6, flip=True),
    mosfet(67.5, PMOS_Y - 4, "pfet_lvt", 4, 0.35, ["VCM", "E2", "VCM"], ["C1B"] * 2, flip=True),
    mosfet(71.0, PMOS_Y - 4, "pfet_lvt", 4, 0.35, ["E1", "VCM", "VCV", "VCM", "VCV"], ["PARKB"] * 4, flip=True),
]
for terminal in sum(pmos, []):
    route(terminal, "ctop" if ("ctop", terminal[0]) in tracks else "cpn_high")
rect("psdm", 2.0, PMOS_Y - 10.85, 74.2, PMOS_Y + 0.15)
rect("nwell", 0.6, PMOS_Y - 10.4, 74.6, PMOS_Y + 1.2)
route(tap_strip(1.0, 74.0, PMOS_Y + 0.3, "nsdm", "VDDA"), "ctop")

# ------------------------------------------------------------------------------
# Compensation capacitor, top plate on n1
# ------------------------------------------------------------------------------
mim(84.5, 84.0, 103.5, 103.0)

# Bottom plate down to the nz track
rect("met3", 99.75, drop(100.0, "c0", "nz", "via2"), 100.25, 83.86)

# ------------------------------------------------------------------------------
# Risers and pins
# ------------------------------------------------------------------------------
riser(75.5, "VSS", "c0", "c12_high")
riser(76.3, "VCV", "c0", "c12_low", "cpn_low", "cpn_high")
riser(77.1, "E1", "c0", "cpn_low", "cpn_high")
riser(77.9, "IB", "c12_low", "c12_high")
riser(78.7, "tail", "c12_low", "c12_high")
riser(79.5, "mir", "cpn_low", "cpn_high")
riser(80.3, "n1", "cpn_low", "cpn_high")
riser(81.1, "VCM", "cpn_low", "cpn_high")
riser(81.9, "E2", "cpn_low", "cpn_high")

# Cc top plate onto the n1 riser
rect("met4", 80.05, 88.0, 84.9, 88.5)
via(80.3, 88.25, "via3")

# Pins on the left edge
PINS = {
    "c0": ["VSS"], "c12_high": ["IB", "TOT", "C1", "PARK", "PD"], "cpn_low": ["VCM", "E1", "E2", "VCV"],
    "ctop": ["VDDA", "PDB", "TOTB", "C1B", "PARKB"],
}
for name, nets in PINS.items():
    for net in nets:
        reaches[(name, net)].append(0.4)
        text = db.Text(net, db.Trans(db.Point(nm(0.4), nm(tracks[(name, net)]))))
        top.shapes(layout.layer(*LABEL)).insert(text)

# ------------------------------------------------------------------------------
# Tracks and output
# ------------------------------------------------------------------------------
for track, xs in reaches.items():
    wire("met2", min(xs) - 0.1, tracks[track], max(xs) + 0.1, tracks[track], TRACK)
rect("boundary", 0, 0, 104.5, 106.0)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
