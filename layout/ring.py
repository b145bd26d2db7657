# Purtick ring oscillator with its band bank, drawn on sky130 layers (run with $PYTHON_EXE)

import os
import sys

import klayout.db as db

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds"

# sky130 drawing layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
PIN = {MET1: (68, 16), MET2: (69, 16)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring")


def grid(value):
    return round(value / 0.005) * 5


def box(layer, x1, y1, x2, y2):
    shape = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(shape)


def square(layer, xc, yc, size):
    box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def row_of_cuts(layer, x1, x2, yc, size, pitch):
    # as many cuts as fit between x1 and x2, centred
    count = int((x2 - x1 - size) / pitch + 1e-6) + 1
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        square(layer, start + i * pitch, yc, size)


def column_of_cuts(layer, xc, y1, y2, size, pitch):
    count = int((y2 - y1 - size) / pitch + 1e-6) + 1
    start = (y1 + y2) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        square(layer, xc, start + i * pitch, size)


def port(layer, text, x, y):
    square(PIN[layer], x, y, 0.14)
    top.shapes(layout.layer(*PIN[layer])).insert(db.Text(text, db.Trans(grid(x), grid(y))))


# vias between metals, each with its own landing pads
def via1(x, y):
    square(VIA1, x, y, 0.15)
    square(MET1, x, y, 0.32)
    square(MET2, x, y, 0.32)


def via2(x, y):
    square(VIA2, x, y, 0.2)
    square(MET2, x, y, 0.37)
    square(MET3, x, y, 0.5)


def via3(x, y):
    square(VIA3, x, y, 0.2)
    square(MET3, x, y, 0.5)
    square(MET4, x, y, 0.5)


# transistor arrays
SD = 0.29       # source and drain strip, one contact and its spacing to both gates
OVERHANG = 0.13


class Mos:
    """Fingers side by side, every strip contacted to its own li strip; gates joined by the caller."""

    def __init__(self, x, y, w, l, fingers, kind, gate_side, gate_reach):
        self.x, self.y, self.w, self.l, self.fingers = x, y, w, l, fingers
        self.length = fingers * (SD + l) + SD
        box(DIFF, x, y, x + self.length, y + w)
        box(NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, x + self.length + 0.125, y + w + 0.125)
        for j in range(fingers):
            gx = x + SD + j * (SD + l)
            if gate_side == "top":
                box(POLY, gx, y - OVERHANG, gx + l, y + w + gate_reach)
            else:
                box(POLY, gx, y - gate_reach, gx + l, y + w + OVERHANG)
        for i in range(fingers + 1):
            xc = self.strip(i)
            column_of_cuts(LICON, xc, y + 0.06, y + w - 0.06, 0.17, 0.34)
            box(LI, xc - 0.085, y - 0.02, xc + 0.085, y + w + 0.02)

    def strip(self, i):
        return self.x + i * (SD + self.l) + SD / 2

    def gate(self, j):
        return self.x + SD + j * (SD + self.l)

    def li_to(self, i, y_end):
        xc = self.strip(i)
        box(LI, xc - 0.085, min(self.y, y_end), xc + 0.085, max(self.y + self.w, y_end))

    def metal(self, i, y1=None, y2=None):
        # mcons and a met1 strip on one source or drain
        xc = self.strip(i)
        y1 = self.y + 0.08 if y1 is None else y1
        y2 = self.y + self.w - 0.08 if y2 is None else y2
        if y2 - y1 < 0.17:
            y1, y2 = (y1 + y2) / 2 - 0.085, (y1 + y2) / 2 + 0.085
        column_of_cuts(MCON, xc, y1, y2, 0.17, 0.36)
        box(MET1, xc - 0.115, y1 - 0.06, xc + 0.115, y2 + 0.06)


def gate_bar(x1, x2, y1, y2, contact_x1=None, contact_x2=None):
    # poly bar joining fingers, contacted along [contact_x1, contact_x2] at its middle
    box(POLY, x1, y1, x2, y2)
    yc = (y1 + y2) / 2
    cx1 = x1 if contact_x1 is None else contact_x1
    cx2 = x2 if contact_x2 is None else contact_x2
    row_of_cuts(LICON, cx1 + 0.08, cx2 - 0.08, yc, 0.17, 0.34)
    box(NPC, cx1 - 0.02, yc - 0.185, cx2 + 0.02, yc + 0.185)
    return yc


def tap_rail(kind, x1, x2, y):
    # substrate or well tap under a met1 rail, 0.41 um tall
    box(TAP, x1, y, x2, y + 0.41)
    box(PSDM if kind == "p" else NSDM, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
    row_of_cuts(LICON, x1 + 0.12, x2 - 0.12, y + 0.205, 0.17, 0.34)
    box(LI, x1 + 0.04, y + 0.04, x2 - 0.04, y + 0.37)
    row_of_cuts(MCON, x1 + 0.2, x2 - 0.2, y + 0.205, 0.17, 0.36)
    box(MET1, x1, y, x2, y + 0.41)


# floorplan (um)
# The stages' NMOS sit on y = 0 to 8 and their PMOS on 9 to 17, with the poly joined in between.
# The input mirror hangs below, the switches and the MIM bank sit above.
Y_PMOS = 9.0
GAP_BAR = (8.17, 8.83)
TRACK = {"n1": 11.0, "n2": 13.0, "n3": 15.0}
Y_NTAP1 = 17.45
BAND_LINE = {3: 18.575, 2: 19.275, 1: 19.975, 0: 20.675}
Y_SWITCH = 21.7
Y_NTAP2 = 24.24
Y_BANK = 25.5
# MIM units of 2.7 um at 4.3 um, so that plates of different bits stay 1.32 um apart and each MIM
# 1.46 um from the next plate (Magic wants 1.34 um from a MIM to unrelated met3)
PITCH_UNIT = 4.3
UNIT = 2.7
COLUMN = [2.0, 24.5, 47.0]
RIGHT = 75.5


def inverter(x, w_n, w_p, fingers_p, input_y, output_y):
    """PMOS at x with its drain strips 1, 3, ...; one NMOS finger at x + 0.44, its drain under PMOS strip 1.

    The NMOS top is at y = 8 and the PMOS bottom at y = 9, their gates joined by one poly bar and
    contacted left of the PMOS, where a met1 riser takes the input up to its track.
    """
    nmos = Mos(x + 0.44, 8.0 - w_n, w_n, 0.15, 1, "n", "top", GAP_BAR[0] - 8.0 + 0.01)
    pmos = Mos(x, Y_PMOS, w_p, 0.15, fingers_p, "p", "bottom", Y_PMOS - GAP_BAR[1] + 0.01)

    # gates
    yc = gate_bar(x - 0.68, max(pmos.gate(fingers_p - 1), nmos.gate(0)) + 0.15, *GAP_BAR,
                  contact_x1=x - 0.68, contact_x2=x - 0.35)
    box(LI, x - 0.68, yc - 0.165, x - 0.35, yc + 0.165)
    square(MCON, x - 0.515, yc, 0.17)
    if input_y is None:
        box(MET1, x - 0.66, yc - 0.145, x - 0.37, yc + 0.145)
    else:
        box(MET1, x - 0.66, yc - 0.145, x - 0.37, input_y + 0.16)
        via1(x - 0.515, input_y)
        via2(x - 0.515, input_y)

    # output, NMOS drain straight up into PMOS strip 1
    nmos.metal(0)
    pmos.metal(1)
    box(MET1, nmos.strip(0) - 0.115, nmos.y + 0.02, nmos.strip(0) + 0.115, Y_PMOS + w_p - 0.02)
    drains = list(range(1, fingers_p + 1, 2))
    for i in drains[1:]:
        pmos.metal(i)
    if output_y is not None:
        for i in drains:
            via1(pmos.strip(i), output_y)
        box(MET2, pmos.strip(1) - 0.16, output_y - 0.185, pmos.strip(drains[-1]) + 0.16, output_y + 0.185)

    # PMOS sources up to the well tap
    for i in range(0, fingers_p + 1, 2):
        pmos.li_to(i, Y_NTAP1 + 0.2)
    return nmos, pmos


# ring stages
stage_x = [c + 2.0 for c in COLUMN]
stage_inputs = ["n3", "n1", "n2"]
stage_outputs = ["n1", "n2", "n3"]
stages = []
for k in range(3):
    nmos, pmos = inverter(stage_x[k], 8.0, 8.0, 4, TRACK[stage_inputs[k]], TRACK[stage_outputs[k]])
    via2((pmos.strip(1) + pmos.strip(3)) / 2, TRACK[stage_outputs[k]])
    stages.append((nmos, pmos))
for nmos, pmos in stages[1:]:
    nmos.li_to(1, -0.77)

# enable, xen below and xhold above on one gate
enable_x = stage_x[0] + 3.3
xen = Mos(enable_x, 0.0, 8.0, 0.15, 2, "n", "top", GAP_BAR[0] - 8.0 + 0.01)
xhold = Mos(enable_x, Y_PMOS, 0.42, 0.15, 1, "p", "bottom", Y_PMOS - GAP_BAR[1] + 0.01)
yc = gate_bar(enable_x - 0.68, xen.gate(1) + 0.15, *GAP_BAR, contact_x1=enable_x - 0.68,
              contact_x2=enable_x - 0.35)
box(LI, enable_x - 0.68, yc - 0.165, enable_x - 0.35, yc + 0.165)
square(MCON, enable_x - 0.515, yc, 0.17)
via1(enable_x - 0.515, yc)
box(MET2, 0.0, yc - 0.16, enable_x - 0.355, yc + 0.16)
port(MET2, "en", 0.2, yc)
xen.li_to(0, -0.77)
xen.li_to(2, -0.77)
xhold.li_to(0, Y_NTAP1 + 0.2)

# foot1 in met1, across xen's li source strip
xn1 = stages[0][0]
xn1.metal(1, 3.6, 4.4)
xen.metal(1, 3.6, 4.4)
box(MET1, xn1.strip(1) - 0.115, 3.9, xen.strip(1) + 0.115, 4.1)

# xhold drain to n1
xhold.metal(1, Y_PMOS + 0.125, Y_PMOS + 0.295)
box(MET1, xhold.strip(1) - 0.115, Y_PMOS + 0.06, xhold.strip(1) + 0.115, TRACK["n1"] + 0.16)
via1(xhold.strip(1), TRACK["n1"])
box(MET2, stages[0][1].strip(3), TRACK["n1"] - 0.185, xhold.strip(1) + 0.16, TRACK["n1"] + 0.185)

# sharpener
sharp1_x = 70.0
sharp2_x = 72.6
sh1n, sh1p = inverter(sharp1_x, 1.5, 4.0, 1, TRACK["n2"], None)
y_vco = TRACK["n1"]
sh2n, sh2p = inverter(sharp2_x, 6.0, 4.0, 3, None, y_vco)
box(MET1, sh1n.strip(0), GAP_BAR[0] + 0.23, sharp2_x - 0.5, GAP_BAR[1] - 0.23)
box(MET2, sh2p.strip(3), y_vco - 0.185, RIGHT, y_vco + 0.185)
port(MET2, "vco", RIGHT - 0.2, y_vco)
sh1n.li_to(1, -0.77)
sh2n.li_to(1, -0.77)
box(LI, sh1n.strip(1) - 0.085, -0.95, sh2n.strip(1) + 0.085, -0.6)
row_of_cuts(MCON, sh1n.strip(1) - 0.085, sh2n.strip(1) + 0.085, -0.775, 0.17, 0.36)
box(MET1, sh1n.strip(1) - 0.115, -2.0, sh2n.strip(1) + 0.115, -0.55)

# ring tracks in met3 over the PMOS, risers to the banks in met4
box(MET3, COLUMN[0] + 0.35, TRACK["n1"] - 0.25, stage_x[1] - 0.265, TRACK["n1"] + 0.25)
box(MET3, COLUMN[1] + 0.35, TRACK["n2"] - 0.25, sharp1_x - 0.265, TRACK["n2"] + 0.25)
box(MET3, stage_x[0] - 0.765, TRACK["n3"] - 0.25, stages[2][1].strip(2) + 0.25, TRACK["n3"] + 0.25)

# vgnd rail under the stage NMOS
box(LI, xen.strip(0) - 0.085, -0.95, stages[2][0].strip(1) + 0.085, -0.6)
row_of_cuts(MCON, xen.strip(0) - 0.085, stages[2][0].strip(1) + 0.085, -0.775, 0.17, 0.36)
box(MET1, 1.0, -1.0, stages[2][0].strip(1) + 0.5, -0.55)

# wells
box(NWELL, 0.3, Y_PMOS - 0.18, RIGHT, Y_NTAP2 + 0.59)
tap_rail("n", 0.6, RIGHT - 0.2, Y_NTAP1)
tap_rail("n", 0.6, COLUMN[2] + 20.0, Y_NTAP2)
box(MET1, 0.6, Y_NTAP1, 1.0, Y_NTAP2 + 0.41)
port(MET1, "vdd", 0.8, Y_NTAP1 + 0.205)

# band lines
for bit, y in BAND_LINE.items():
    box(MET2, 0.0, y - 0.175, COLUMN[2] + 19.6, y + 0.175)
    port(MET2, "band%d" % bit, 0.2, y)

# band bank and switches, one column a stage
GROUPS = {
    3: [(c, r) for c in (0, 1) for r in range(4)],
    2: [(2, r) for r in range(4)],
    1: [(3, 0), (3, 1)],
    0: [(4, 0)],
}
SWITCH = {3: (8, 1.6), 2: (4, 8.965), 1: (2, 13.665), 0: (1, 18.185)}
BANK_WIDTH = 4 * PITCH_UNIT + UNIT
BANK_HEIGHT = 3 * PITCH_UNIT + UNIT
for k in range(3):
    cx = COLUMN[k]
    for bit, units in GROUPS.items():
        for c, r in units:
            x1 = cx + c * PITCH_UNIT
            y1 = Y_BANK + r * PITCH_UNIT
            box(CAPM, x1, y1, x1 + UNIT, y1 + UNIT)
            for i in range(6):
                for j in range(6):
                    square(VIA3, x1 + 0.35 + 0.4 * i, y1 + 0.35 + 0.4 * j, 0.2)
        columns = [c for c, r in units]
        rows = [r for c, r in units]
        plate_x1 = cx + min(columns) * PITCH_UNIT - 0.14
        plate_x2 = cx + max(columns) * PITCH_UNIT + UNIT + 0.14
        box(MET3, plate_x1, Y_BANK - 0.14, plate_x2, Y_BANK + max(rows) * PITCH_UNIT + UNIT + 0.14)

        # switch under its group, drains in met2 and up to the plate in met3
        fingers, offset = SWITCH[bit]
        switch = Mos(cx + offset, Y_SWITCH, 2.0, 0.15, fingers, "p", "bottom", 0.18)
        centre = switch.x + switch.length / 2
        bar_x1 = min(switch.gate(0), centre - 0.165)
        bar_x2 = max(switch.gate(fingers - 1) + 0.15, centre + 0.165)
        yc = gate_bar(bar_x1, bar_x2, Y_SWITCH - 0.5, Y_SWITCH - 0.17, centre - 0.165, centre + 0.165)
        box(LI, centre - 0.205, yc - 0.085, centre + 0.205, yc + 0.085)
        square(MCON, centre, yc, 0.17)
        box(MET1, centre - 0.145, BAND_LINE[bit] - 0.16, centre + 0.145, yc + 0.115)
        via1(centre, BAND_LINE[bit])

        drains = list(range(1, fingers + 1, 2))
        for i in drains:
            switch.metal(i)
            via1(switch.strip(i), Y_SWITCH + 1.0)
            via2(switch.strip(i) + 0.44, Y_SWITCH + 1.0)
        strap_x2 = switch.strip(drains[-1]) + 0.44 + 0.185
        box(MET2, switch.strip(1) - 0.16, Y_SWITCH + 0.815, strap_x2, Y_SWITCH + 1.185)
        tab_x1 = max(plate_x1 + 0.14, switch.strip(1) + 0.44 - 0.5)
        tab_x2 = min(plate_x2 - 0.14, strap_x2 + 0.3)
        box(MET3, tab_x1, Y_SWITCH + 0.75, tab_x2, Y_BANK)
        for i in range(0, fingers + 1, 2):
            switch.li_to(i, Y_NTAP2 + 0.2)

        # keeper right of the switch, its gate turned down and contacted under its drain
        keeper = Mos(switch.x + switch.length + 0.3, Y_SWITCH, 0.42, 0.15, 1, "p", "bottom", 0.18)
        keeper.li_to(0, Y_NTAP2 + 0.2)
        box(PSDM, switch.x + switch.length, Y_SWITCH - 0.125, keeper.x, Y_SWITCH + 0.545)
        drain_x = keeper.strip(1)
        keeper.metal(1)
        box(MET1, drain_x - 0.115, Y_SWITCH + 0.02, drain_x + 0.115, Y_SWITCH + 1.16)
        via1(drain_x, Y_SWITCH + 1.0)
        box(MET2, strap_x2 - 0.2, Y_SWITCH + 0.815, drain_x + 0.16, Y_SWITCH + 1.185)
        box(POLY, keeper.gate(0), Y_SWITCH - 0.7, keeper.gate(0) + 0.15, Y_SWITCH)
        box(POLY, keeper.gate(0), Y_SWITCH - 0.7, drain_x + 0.2, Y_SWITCH - 0.37)
        square(LICON, drain_x, Y_SWITCH - 0.535, 0.17)
        box(NPC, keeper.gate(0) - 0.1, Y_SWITCH - 0.72, drain_x + 0.22, Y_SWITCH - 0.35)
        box(LI, drain_x - 0.085, Y_SWITCH - 0.7, drain_x + 0.085, Y_SWITCH)

    # top plates in met4, fed from the stage's track
    box(MET4, cx, Y_BANK, cx + BANK_WIDTH, Y_BANK + BANK_HEIGHT)
    track_y = TRACK[stage_outputs[k]]
    via3(cx + 0.6, track_y)
    box(MET4, cx + 0.35, track_y - 0.25, cx + 0.85, Y_BANK + 0.5)

# input mirror: diode 48 and sink 34 fingers at L = 4 um in ten rows, two rows a tap
# The fingers go in drain pairs, DSSD along the rows and DDDD in the middle two, whose odd fingers
# are the sink's at opposite ends. The rows of eight sit half a finger in, so both devices share
# the centre of the array and gradients in x and y move the mirror ratio as little as they can.
SINK_X = 2.0
SPINE_VGND = 46.15
PAIR_PITCH = 18.49
ROW_FINGERS = [8, 8, 8, 8, 9, 9, 8, 8, 8, 8]
TAPS = [-2.05 - PAIR_PITCH * k for k in range(len(ROW_FINGERS) // 2 + 1)]


def mirror_rows():
    """Drain strips of every row with their net; a row with its odd finger first has drains on even strips."""
    rows = []
    for index, fingers in enumerate(ROW_FINGERS):
        pairs = "DDDD" if fingers == 9 else "DSSD"
        first_single = fingers == 9 and index % 2 == 1
        drains = {}
        offset = 1 if first_single else 0
        if first_single:
            drains[0] = "vgnd"
        for k, kind in enumerate(pairs):
            drains[offset + 2 * k + 1] = "ictl" if kind == "D" else "vgnd"
        if fingers == 9 and not first_single:
            drains[fingers] = "vgnd"
        rows.append((fingers, first_single, drains))
    return rows


for k, y in enumerate(TAPS):
    reach = RIGHT if k == 0 else 72.0 if k == 2 else SPINE_VGND - 0.5
    tap_rail("p", 0.0, reach, y)
box(MET1, 0.0, TAPS[-1], 0.4, TAPS[0] + 0.41)
port(MET1, "vss", 0.2, TAPS[0] + 0.205)

mirror = []
ictl_tracks = []
for index, (fingers, first_single, drains) in enumerate(mirror_rows()):
    pair, lower = divmod(index, 2)
    y = -10.59 - PAIR_PITCH * pair - 9.0 * lower
    shift = (max(ROW_FINGERS) - fingers) * (SD + 4.0) / 2
    row = Mos(SINK_X + shift, y, 8.0, 4.0, fingers, "n", "top" if lower else "bottom", 0.18)
    tap_y = TAPS[pair + lower]
    for i in range(fingers + 1):
        if i not in drains:
            row.li_to(i, tap_y + 0.2)
    middle = row.y + row.w / 2
    track = {"ictl": middle + 1.5, "vgnd": middle - 1.5}
    for i, net in drains.items():
        row.metal(i)
        via1(row.strip(i), track[net])
    diode = [row.strip(i) for i, net in drains.items() if net == "ictl"]
    sink = [row.strip(i) for i, net in drains.items() if net == "vgnd"]
    box(MET2, SINK_X - 1.2, track["ictl"] - 0.185, max(diode) + 0.16, track["ictl"] + 0.185)
    box(MET2, min(sink) - 0.16, track["vgnd"] - 0.185, SPINE_VGND + 0.25, track["vgnd"] + 0.185)
    mirror.append(row)
    ictl_tracks.append(track["ictl"])

# gates of each pair of rows, contacted along the bar between them
gate_rows = []
for upper, lower in zip(mirror[0::2], mirror[1::2]):
    y1 = lower.y + lower.w + 0.17
    y2 = upper.y - 0.17
    yc = gate_bar(upper.gate(0), upper.gate(upper.fingers - 1) + upper.l, y1, y2)
    box(LI, upper.gate(0), yc - 0.085, upper.gate(upper.fingers - 1) + upper.l, yc + 0.085)
    row_of_cuts(MCON, upper.gate(0) + 0.06, upper.gate(upper.fingers - 1) + upper.l - 0.06, yc, 0.17, 0.36)
    box(MET1, SINK_X - 1.16, yc - 0.115, upper.gate(upper.fingers - 1) + upper.l, yc + 0.115)
    via1(SINK_X - 1.0, yc)
    gate_rows.append(yc)

# ictl and vgnd spines
box(MET2, SINK_X - 1.2, min(ictl_tracks) - 0.185, SINK_X - 0.8, max(ictl_tracks) + 0.185)
port(MET2, "ictl", SINK_X - 1.0, gate_rows[0])
box(MET2, SPINE_VGND - 0.25, mirror[-1].y + mirror[-1].w / 2 - 1.685, SPINE_VGND + 0.25, -0.55)
via1(SPINE_VGND, -0.775)

# decoupling cap on vgnd, vss below
DECAP = (49.0, -30.0, 71.0, -8.0)
box(CAPM, *DECAP)
box(MET3, DECAP[0] - 0.14, DECAP[1] - 0.14, DECAP[2] + 0.14, DECAP[3] + 0.14)
box(MET4, *DECAP)
count = int((DECAP[2] - DECAP[0] - 0.5 - 0.2) / 0.4) + 1
for i in range(count):
    for j in range(count):
        square(VIA3, DECAP[0] + 0.35 + 0.4 * i, DECAP[1] + 0.35 + 0.4 * j, 0.2)
box(MET4, SPINE_VGND - 0.3, -10.2, DECAP[0] + 0.2, -9.4)
box(MET3, SPINE_VGND - 0.3, -11.0, SPINE_VGND + 0.5, -9.4)
via3(SPINE_VGND + 0.1, -9.8)
via2(SPINE_VGND, -10.7)
box(MET3, 59.5, -38.4, 60.5, DECAP[1])
via2(60.0, -38.0)
box(MET2, 59.815, -38.9, 60.185, -37.8)
via1(60.0, TAPS[2] + 0.205)

# no timestamps, so the same script always writes the same file
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT, options)
