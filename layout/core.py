import os

import pya

# devices: kind, w, l, ng, gate, a (even strips), b (odd strips); sizes as in the leaf schematics
DEVICES = {
    # input pairs, each device in two halves placed mirror-wise about the axis
    "M1a": ("nmos", "7.5u", "0.2u", 3, "INP", "TAIL", "P"),
    "M1b": ("nmos", "7.5u", "0.2u", 3, "INP", "TAIL", "P"),
    "M2a": ("nmos", "7.5u", "0.2u", 3, "INN", "TAIL", "Q"),
    "M2b": ("nmos", "7.5u", "0.2u", 3, "INN", "TAIL", "Q"),
    "M8a": ("nmos", "7.5u", "0.2u", 3, "RFN", "TAIL", "P"),
    "M8b": ("nmos", "7.5u", "0.2u", 3, "RFN", "TAIL", "P"),
    "M9a": ("nmos", "7.5u", "0.2u", 3, "RFP", "TAIL", "Q"),
    "M9b": ("nmos", "7.5u", "0.2u", 3, "RFP", "TAIL", "Q"),
    "M7": ("nmos", "26u", "0.13u", 13, "CK", "TAIL", "VSS"),
    # gate capacitors, all four alike, each in two halves placed like the input pairs, above them
    "G1a": ("nmos", "1.5u", "2u", 1, "INP", "VSS", "VSS"),
    "G1b": ("nmos", "1.5u", "2u", 1, "INP", "VSS", "VSS"),
    "G2a": ("nmos", "1.5u", "2u", 1, "INN", "VSS", "VSS"),
    "G2b": ("nmos", "1.5u", "2u", 1, "INN", "VSS", "VSS"),
    "G3a": ("nmos", "1.5u", "2u", 1, "RFP", "VSS", "VSS"),
    "G3b": ("nmos", "1.5u", "2u", 1, "RFP", "VSS", "VSS"),
    "G4a": ("nmos", "1.5u", "2u", 1, "RFN", "VSS", "VSS"),
    "G4b": ("nmos", "1.5u", "2u", 1, "RFN", "VSS", "VSS"),
    # regeneration and precharge
    "M3": ("nmos", "10u", "0.2u", 4, "Y", "P", "X"),
    "M4": ("nmos", "10u", "0.2u", 4, "X", "Q", "Y"),
    "M5": ("pmos", "6u", "0.13u", 4, "Y", "VDD", "X"),
    "M6": ("pmos", "6u", "0.13u", 4, "X", "VDD", "Y"),
    "M10": ("pmos", "5u", "0.13u", 2, "CK", "VDD", "P"),
    "M11": ("pmos", "5u", "0.13u", 2, "CK", "VDD", "Q"),
    "M12": ("pmos", "6u", "0.13u", 2, "CK", "VDD", "X"),
    "M13": ("pmos", "6u", "0.13u", 2, "CK", "VDD", "Y"),
    # trim capacitors on P and Q, binary weighted: bits 2 to 5 of fingers four units wide, bits 0 and 1
    # and the half step of single units, bit 5 in two halves, with dummy poly at the row ends; four
    # rows a side keep the arrays no wider than the latch
    "CP5a": ("nmos", "2.4u", "0.17u", 4, "P", "TP5", "TP5"),
    "CP5b": ("nmos", "2.4u", "0.17u", 4, "P", "TP5", "TP5"),
    "CP4": ("nmos", "2.4u", "0.17u", 4, "P", "TP4", "TP4"),
    "CP3": ("nmos", "1.2u", "0.17u", 2, "P", "TP3", "TP3"),
    "CP2": ("nmos", "0.6u", "0.17u", 1, "P", "TP2", "TP2"),
    "CP1": ("nmos", "0.3u", "0.17u", 2, "P", "TP1", "TP1"),
    "CP0": ("nmos", "0.15u", "0.17u", 1, "P", "TP0", "TP0"),
    "CPH": ("nmos", "0.15u", "0.17u", 1, "P", "TPH", "TPH"),
    "CQ5a": ("nmos", "2.4u", "0.17u", 4, "Q", "TQ5", "TQ5"),
    "CQ5b": ("nmos", "2.4u", "0.17u", 4, "Q", "TQ5", "TQ5"),
    "CQ4": ("nmos", "2.4u", "0.17u", 4, "Q", "TQ4", "TQ4"),
    "CQ3": ("nmos", "1.2u", "0.17u", 2, "Q", "TQ3", "TQ3"),
    "CQ2": ("nmos", "0.6u", "0.17u", 1, "Q", "TQ2", "TQ2"),
    "CQ1": ("nmos", "0.3u", "0.17u", 2, "Q", "TQ1", "TQ1"),
    "CQ0": ("nmos", "0.15u", "0.17u", 1, "Q", "TQ0", "TQ0"),
    "CQH": ("nmos", "0.15u", "0.17u", 1, "Q", "VDD", "VDD"),
    # dummies: the poly of a device about as tall as its neighbour (at least 0.3 um, for the least
    # poly area), drawn without its diffusion
    **{f"D{side}{k}": ("nmos", "0.3u" if k in (4, 6) else "0.6u", "0.17u", 1, "VSS", "VSS", "VSS")
       for side in "PQ" for k in range(8)},
    # set-reset latch, set side left and reset side right
    "L1": ("pmos", "2.5u", "0.13u", 1, "X", "VDD", "SI"),
    "L2": ("nmos", "0.375u", "0.13u", 1, "X", "VSS", "SI"),
    "L3": ("pmos", "2.5u", "0.13u", 1, "Y", "VDD", "RI"),
    "L4": ("nmos", "0.375u", "0.13u", 1, "Y", "VSS", "RI"),
    "L5": ("pmos", "3u", "0.13u", 2, "X", "VDD", "D"),
    "L6": ("nmos", "3u", "0.13u", 3, "RI", "VSS", "D"),
    "L7": ("pmos", "3u", "0.13u", 2, "Y", "VDD", "DB"),
    "L8": ("nmos", "3u", "0.13u", 3, "SI", "VSS", "DB"),
    "L9": ("pmos", "1u", "0.13u", 1, "D", "VDD", "DB"),
    "L10": ("nmos", "0.5u", "0.13u", 1, "D", "KNB", "DB"),
    "L11": ("pmos", "1u", "0.13u", 1, "DB", "VDD", "D"),
    "L12": ("nmos", "0.5u", "0.13u", 1, "DB", "KN", "D"),
    "L13": ("pmos", "0.75u", "0.13u", 1, "X", "DB", "DB"),
    "L14": ("pmos", "0.75u", "0.13u", 1, "Y", "D", "D"),
    # the keeper's pull-downs reach VSS through enables on Y and X, which cut them as a decision starts
    "L16": ("nmos", "0.5u", "0.13u", 1, "Y", "KNB", "VSS"),
    "L18": ("nmos", "0.5u", "0.13u", 1, "X", "KN", "VSS"),
}

# rows: activ bottom y, gate side, gap, centre device, then the devices from the axis outward on the
# left and their mirror images on the right; a number is a space in um; a name after + shares the
# gate strap of the device before it, a name after ^ that of the pmos 0.9 um above it.
# each gate capacitor sits over the input half of its net, so the two share a drop; the precharge
# of Q is on the left and that of P on the right, so P's and Q's far tracks end alike
ROWS = [
    (2.0, "up", 0.6, None, ["DP0", "CP5a", "DP1"], ["DQ0", "CQ5a", "DQ1"]),
    (4.3, "down", 0.6, None, ["DP2", "CP5b", "DP3"], ["DQ2", "CQ5b", "DQ3"]),
    (7.8, "up", 0.6, None, ["DP4", "CP0", "CP4", "DP5"], ["DQ4", "CQ0", "CQ4", "DQ5"]),
    (10.1, "down", 0.6, None, ["DP6", "CPH", "CP1", "CP2", "CP3", "DP7"],
     ["DQ6", "CQH", "CQ1", "CQ2", "CQ3", "DQ7"]),
    (14.6, "up", 0.6, "M7", ["M8a", "M9a", "M2a", "M1a"], ["M8b", "M9b", "M2b", "M1b"]),
    (22.75, "up", 0.6, None, ["M3"], ["M4"]),
    (22.75, "down", 0.26, None, [3.77, "G4a", "G3a", "G2a", "G1a"], [3.77, "G4b", "G3b", "G2b", "G1b"]),
    (32.5, "down", 0.6, None, ["M5", "M12", "L1", "+L13", "+L5", "L11", 2.475, "M11"],
     ["M6", "M13", "L3", "+L14", "+L7", "L9", 2.475, "M10"]),
    # inverter nmos under their pmos; the pull-downs under none, each beside the inverter that
    # drives it (L8 by SI's on the set side, L6 by RI's on the reset side), so SI and RI stay short
    (31.225, "up", 0.6, None, [4.86, "^L2"], [4.86, "^L4"]),
    (31.1, "up", 0.6, None, [8.2, "^L18", "^L12"], [8.2, "^L16", "^L10"]),
    (30.6, "up", 0.6, None, [11.3, "L8"], [11.3, "L6"]),
]

# horizontal Metal4 tracks: net, y and the half it serves, if only one. A net may have several,
# joined by the links below. The two nets of a pair swap heights at the axis (twists), so each sees
# what the other sees in the mirror. A comb whose net has no track is joined to its row's other combs.
# in the latch channel a pair's tracks lie 0.7 um apart or either side of VSS or CK: side coupling
# between nets that switch against each other costs the most. SI and RI keep to their own halves, on
# tracks just under the pmos row, so that their drops stay short (about 4 ps of clock to D at ss_cold)
TRACKS = [
    ("VSS", 0.5), ("TP5", 1.1), ("TQ5", 1.1), ("P", 3.3, "left"), ("Q", 3.3, "right"),
    ("VSS", 5.5), ("TP5", 6.0), ("TQ5", 6.0), ("TP4", 6.5), ("TQ4", 6.5), ("TP0", 7.0), ("TQ0", 7.0),
    ("P", 9.1, "left"), ("Q", 9.1, "right"),
    ("TPH", 11.3), ("VDD", 11.3), ("TP1", 11.8), ("TQ1", 11.8), ("TP2", 12.3), ("TQ2", 12.3),
    ("TP3", 12.8), ("TQ3", 12.8), ("VSS", 13.3),
    ("INP", 17.7, "left"), ("INN", 17.7, "right"), ("INN", 18.15, "left"), ("INP", 18.15, "right"),
    ("RFP", 19.05, "left"), ("RFN", 19.05, "right"), ("RFN", 19.5, "left"), ("RFP", 19.5, "right"),
    ("P", 20.4, "left"), ("Q", 20.4, "right"), ("Q", 21.8, "left"), ("P", 21.8, "right"),
    ("VSS", 22.65),
    ("CK", 25.8), ("X", 26.9, "left"), ("Y", 26.9, "right"), ("Y", 27.6, "left"), ("X", 27.6, "right"),
    ("VSS", 29.2),
    ("D", 30.0, "left"), ("DB", 30.0, "right"), ("CK", 30.8), ("DB", 31.6, "left"), ("D", 31.6, "right"),
    ("SI", 32.45, "left"), ("RI", 32.45, "right"),
    ("VDD", 37.2), ("VSS", 39.4),
]
# stubs: a pair's tracks end at the same distance from the axis, though one net's farthest drop
# lies nearer: net, y, x
STUBS = [("INN", 18.15, -14.06), ("INN", 17.7, 14.06), ("RFN", 19.5, -8.18), ("RFN", 19.05, 8.18)]
# vertical Metal3 joining the tracks of a net at x, over the whole height or between two heights.
# P and Q climb from the trim arrays between the two outer input devices. CK has no track by the
# input row: the tail's gate climbs the axis to the latch's lower CK track, as far from P's drop of M3
# as from Q's of M4, and ends 1.1 um below the twist of X and Y
LINKS = [("VSS", -16.6), ("VSS", 16.6), ("VDD", 17.4), ("P", -11.68), ("Q", 11.68),
         ("TP5", -5.0, 1.0, 6.2), ("TQ5", 5.0, 1.0, 6.2),
         ("CK", -3.9, 25.7, 30.9), ("CK", 3.9, 25.7, 30.9)]
# twists: the first net climbs from its lower left track to its upper right one on Metal3 at x - 0.3,
# the second goes over it on Metal5, from its upper left track down to its lower right one at x + 0.3;
# below the latch they sit 0.5 um left of the axis, clear of CK; in the latch 0.2 um right of it,
# where X and Y come out even
TWISTS = [("INP", "INN", -0.5, 17.7, 18.15), ("RFP", "RFN", -0.5, 19.05, 19.5), ("P", "Q", -0.5, 20.4, 21.8),
          ("X", "Y", 0.2, 26.9, 27.6), ("D", "DB", 0.2, 30.0, 31.6)]

# substrate and well ties: kind, net, x, y, length along x, drops
TAPS = [
    ("ptap1", "VSS", -17.4, 0.0, 34.8, [-16.6, -9.5, 9.5, 16.6]),
    ("ptap1", "VSS", -17.4, 38.9, 34.8, [-16.6, -10.0, 0.0, 10.0, 16.6]),
    ("ptap1", "VSS", -17.2, 15.8, 1.2, [-16.6]),
    ("ptap1", "VSS", 16.0, 15.8, 1.2, [16.6]),
    ("ntap1", "VDD", -15.0, 36.7, 30.0, [-14.0, -7.0, 0.0, 7.0, 14.0]),
]
NWELL = (-16.0, 32.15, 16.0, 38.1)

# drops set by hand, in um toward the axis from the device's centre (gate, comb, bar; None leaves the
# script's choice), named by the left device and mirrored: a gate's line and the line of the drain it
# drives switch against each other, so they keep apart. The precharge drains drop outside the
# gate capacitors, away from INP's
DROPS = {
    "M11": (0.0, None, -0.7),
    "M3": (0.31, None, -1.59), "M5": (0.17, None, -1.73),
    "L1": (-2.115, None, 0.0), "L2": (None, -0.705, 0.0), "L13": (None, 0.0, None), "L5": (None, None, 0.0),
    "L11": (0.705, None, 0.0), "L12": (None, -0.595, 0.0), "L18": (None, None, 0.7), "L8": (-0.55, -0.1, 0.4),
}

PORTS = ["VDD", "VSS", "CK", "INP", "INN", "RFP", "RFN", "TP5", "TP4", "TP3", "TP2", "TP1", "TP0", "TPH",
         "TQ5", "TQ4", "TQ3", "TQ2", "TQ1", "TQ0", "D", "DB"]

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
          "metal4": (50, 0), "metal4_pin": (50, 2), "via4": (66, 0), "metal5": (67, 0), "nwell": (31, 0)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def via(layer, x, y):
    rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(name):
    kind, w, l, ng, *_ = DEVICES[name]
    return layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})


def boxes(cell, layer, trans):
    region = pya.Region(cell.shapes(layout.layer(*LAYERS[layer]))).merged()
    return [polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()]


# a terminal's strap: its layer, box, net, and the way its drop leaves (+1 up, -1 down, 0 either)
class Strap:
    def __init__(self, layer, box, net, way, x=None, role=""):
        self.layer, self.box, self.net, self.way, self.role = layer, box, net, way, role
        self.x = snap(box.center().x if x is None else x)
        self.fixed = False


def place(name, x, y, side, mirror, key):
    kind, w, l, ng, gate, a, b = DEVICES[name]
    cell = pcell(name)
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    activ = pya.DBox()
    for box in boxes(cell, "activ", trans):
        activ += box

    # a dummy keeps the array's poly pitch at the row's end; without its diffusion it is no device,
    # which spares the simulation sixteen instances a core
    if gate == a == b == "VSS":
        for box in boxes(cell, "poly", trans):
            rect("poly", box.left, box.bottom, box.right, box.top)
        return [], activ
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    low, high = activ.bottom, activ.top
    strips = sorted(boxes(cell, "metal1", trans), key=lambda box: box.center().x, reverse=mirror)
    fingers = sorted(box.center().x for box in boxes(cell, "poly", trans))
    way = 1 if side == "up" else -1
    if kind == "pmos":
        rect("psd", activ.left - 0.31, low - 0.5, activ.right + 0.31, high + 0.5)

    # gate: poly strap clear of the diffusion, a contact over every finger, Metal1 over them
    edge = high if way > 0 else low
    rect("poly", fingers[0] - 0.15, edge + way * 0.07, fingers[-1] + 0.15, edge + way * 0.41)
    for finger in fingers:
        rect("cont", finger - 0.08, edge + way * 0.18, finger + 0.08, edge + way * 0.34)
    gate_box = pya.DBox(fingers[0] - 0.13, edge + way * 0.18, fingers[-1] + 0.13, edge + way * 0.48)
    rect("metal1", gate_box.left, gate_box.bottom, gate_box.right, gate_box.top)
    straps = [Strap("metal1", gate_box, gate, way)]

    # even strips: a Metal1 comb on the far side; odd strips too where both are one net
    far = low if way > 0 else high
    combed = strips if a == b else strips[0::2]
    for strip in combed:
        rect("metal1", strip.left, strip.center().y, strip.right, far - way * 0.18)
    comb = pya.DBox(min(s.left for s in combed), far - way * 0.18, max(s.right for s in combed), far - way * 0.48)
    rect("metal1", comb.left, comb.bottom, comb.right, comb.top)
    straps.append(Strap("metal1", comb, a, -way if a != b else 0, role="comb"))

    # odd strips: a via on each and a Metal2 bar across the device
    if a != b:
        middle = (low + high) / 2
        centres = [strip.center().x for strip in strips[1::2]]
        for centre in centres:
            rect("metal1", centre - 0.16, middle - 0.145, centre + 0.16, middle + 0.145)
            via("via1", centre, middle)
        left, right = min(centres) - 0.145, max(centres) + 0.145
        if right - left < 0.62:
            left, right = (left + right) / 2 - 0.31, (left + right) / 2 + 0.31
        bar = pya.DBox(left, middle - 0.12, right, middle + 0.12)
        rect("metal2", bar.left, bar.bottom, bar.right, bar.top)
        straps.append(Strap("metal2", bar, b, 0))

    # a grounded dummy: gate strap and comb joined on the outer side, one drop from the comb
    if gate == a:
        outer = activ.left - 0.40 if not mirror else activ.right + 0.24
        rect("metal1", outer, gate_box.center().y, outer + 0.16, comb.center().y)
        for box in (gate_box, comb):
            rect("metal1", outer, box.bottom, box.left if not mirror else box.right, box.top)
            rect("metal1", outer, box.bottom, outer + 0.16, box.top)
        straps = straps[1:]
    for strap, offset in zip(straps, DROPS.get(key, ())):
        if offset is not None:
            strap.x, strap.fixed = snap(activ.center().x + (-offset if mirror else offset)), True
    return straps, activ


# placement: rows from the axis outward, the right half the mirror image of the left
devices = []
for y, side, gap, centre, left, right in ROWS:
    row = []
    start = gap / 2
    if centre:
        half = snap(pcell(centre).dbbox().width() / 2)
        row.append((place(centre, -half, y, side, False, centre)[0], False))
        start = half + gap
    for names, mirror in ((left, False), (right, True)):
        x = start
        for name, key in zip(names, left):
            if not isinstance(name, str):
                x += name
                continue
            width = pya.DBox()
            for box in boxes(pcell(name.lstrip("+^")), "activ", pya.DTrans()):
                width += box
            width = width.width()
            origin = snap(x + width) if mirror else snap(-x - width)
            straps = place(name.lstrip("+^"), origin, y, side, mirror, key.lstrip("+^"))[0]
            if not straps:
                x += width + gap
                continue
            # a joined gate has no drop: Metal1 to the strap before it (+), poly up to the pmos strap (^)
            gate = straps[0].box
            if name[0] in "+^":
                straps[0].role = "joined"
            if name.startswith("^"):
                rect("poly", gate.left - 0.02, gate.bottom - 0.11, gate.right + 0.02, gate.bottom + 0.42)
            if name.startswith("+"):
                before = row[-1][0][0].box
                rect("metal1", min(gate.left, before.left), gate.bottom, max(gate.right, before.right), gate.top)
            row.append((straps, mirror))
            x += width + gap

    # combs of a net with no track are joined along the row
    combs = [strap for straps, _ in row for strap in straps if strap.role == "comb"]
    for net in {comb.net for comb in combs} - {entry[0] for entry in TRACKS}:
        joined = [comb.box for comb in combs if comb.net == net]
        rect("metal1", min(b.left for b in joined), joined[0].bottom, max(b.right for b in joined), joined[0].top)
    devices += [([strap for strap in straps if strap.net in {entry[0] for entry in TRACKS}], mirror) for straps, mirror in row]

# ties: horizontal strips 1 um high, the kit's tap cells turned on their side
for kind, net, x, y, length, drops in TAPS:
    cell = layout.create_cell(kind, "SG13_dev", {"w": "1u", "l": f"{length}u"})
    trans = pya.DTrans(pya.DTrans.R90, pya.DVector(x + length, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    metal = boxes(cell, "metal1", trans)[0]
    devices.append(([Strap("metal1", metal, net, 0, drop) for drop in drops], False))
rect("nwell", *NWELL)

# wiring: from every strap a drop on Metal3 to the nearest track of its net, the way it leaves;
# two drops of one device that run side by side keep 0.5 um apart, for less coupling
STEP = 0.7
tracks = {entry[:2]: [] for entry in TRACKS}
halves = {entry[:2]: entry[2] for entry in TRACKS if len(entry) > 2}


# a link may reach a half's track from just across the axis, a drop may not
def serves(net, y, x, reach=0.0):
    half = halves.get((net, y))
    return half is None or (x < reach if half == "left" else x > -reach)


# the nearest track the way the strap faces, or the other way where none lies ahead
def nearest(net, y, way, x):
    for ahead in (way, -way):
        found = [ty for n, ty in tracks if n == net and (ahead == 0 or (ty - y) * ahead > 0) and serves(n, ty, x)]
        if found:
            return min(found, key=lambda ty: abs(ty - y))
    raise ValueError(f"no track of {net} for the strap at y = {y:.2f}")


def drop(strap, x, y_track):
    box, y = strap.box, strap.box.center().y
    # drops of one net close together on one track share their column
    for other in tracks[(strap.net, y_track)]:
        if 0 < abs(other - x) < 0.45:
            x = other
    if x - 0.15 < box.left or x + 0.15 > box.right:
        rect(strap.layer, min(box.left, x - 0.15), box.bottom, max(box.right, x + 0.15), box.top)
    if strap.layer == "metal1":
        via("via1", x, y)
        rect("metal2", x - 0.31, y - 0.12, x + 0.31, y + 0.12)
    via("via2", x, y)
    # at least the least Metal3 area where the drop is short
    low, high = min(y, y_track) - 0.15, max(y, y_track) + 0.15
    if high - low < 0.75:
        low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
    rect("metal3", x - 0.1, low, x + 0.1, high)
    via("via3", x, y_track)
    tracks[(strap.net, y_track)].append(x)


for (straps, mirror) in devices:
    for strap in straps:
        if strap.role == "joined":
            continue
        y = strap.box.center().y
        y_track = nearest(strap.net, y, strap.way, strap.x)
        way = 1 if y_track > y else -1
        # a drop leaving the same way as one already made from this device steps aside
        x = strap.x
        for other in straps[:straps.index(strap)] if not strap.fixed else []:
            if other.way == way and abs(other.x - x) < STEP:
                x = snap(other.x + (-STEP if mirror else STEP))
        strap.way, strap.x = way, x
        drop(strap, x, y_track)

for net, x, *span in LINKS:
    low, high = span or (-1e9, 1e9)
    levels = [y for n, y in tracks if n == net and low <= y <= high and serves(n, y, x, 1.0)]
    rect("metal3", x - 0.1, min(levels) - 0.15, x + 0.1, max(levels) + 0.15)
    for y in levels:
        via("via3", x, y)
        tracks[(net, y)].append(x)

for climber, crosser, x, low, high in TWISTS:
    rect("metal3", x - 0.4, low - 0.15, x - 0.2, high + 0.15)
    for y in (low, high):
        via("via3", x - 0.3, y)
        tracks[(climber, y)].append(x - 0.3)
    rect("metal5", x - 1.05, high - 0.12, x + 0.42, high + 0.12)
    rect("metal5", x + 0.18, low - 0.15, x + 0.42, high + 0.12)
    via("via4", x - 0.9, high)
    via("via4", x + 0.3, low)
    tracks[(crosser, high)].append(x - 0.9)
    tracks[(crosser, low)].append(x + 0.3)

for net, y, x in STUBS:
    tracks[(net, y)].append(x)

# tracks, each port labelled at the outer end of its first one
labelled = set()
for (net, y), xs in tracks.items():
    if not xs:
        raise ValueError(f"track {net} at y = {y} joins nothing")
    left, right = min(xs) - 0.15, max(xs) + 0.15
    # a short track is lengthened outward, for the least Metal4 area and room for a label
    if right - left < 1.0:
        left, right = (left, left + 1.0) if left + right > 0 else (right - 1.0, right)
    rect("metal4", left, y - 0.12, right, y + 0.12)
    if net in PORTS and net not in labelled:
        labelled.add(net)
        end = left + 0.25 if left + right < 0 else right - 0.25
        rect("metal4_pin", end - 0.25, y - 0.12, end + 0.25, y + 0.12)
        top.shapes(layout.layer(*LAYERS["metal4_pin"])).insert(pya.DText(net, pya.DTrans(pya.DVector(end, y))))
if set(PORTS) - labelled:
    raise ValueError(f"ports without a track: {', '.join(sorted(set(PORTS) - labelled))}")

gds = globals().get("gds", "build/layout/core.gds")
png = globals().get("png", "build/layout/core_layout.png")
os.makedirs(os.path.dirname(gds), exist_ok=True)
layout.write(gds)

# a picture of the layout for the datasheet
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 520, 600)
