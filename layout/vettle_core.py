# Vettle sensing core layout

import os
import sys

import klayout.db as db

# Load the kit's PCells with klayout.db standing in for pya
sys.modules["pya"] = db
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vettle_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = db.Layout()
layout.dbu = 0.001
pcells = {}


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose if purpose is not None else datatype)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(parent, child, x, y, mirror_x=False, mirror_y=False):
    # mirror_x reflects about the y axis, mirror_y about the x axis
    if mirror_x and mirror_y:
        trans = db.DTrans(db.DTrans.R180, db.DVector(x, y))
    elif mirror_x:
        trans = db.DTrans(db.DTrans.M90, db.DVector(x, y))
    elif mirror_y:
        trans = db.DTrans(db.DTrans.M0, db.DVector(x, y))
    else:
        trans = db.DTrans(db.DVector(x, y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, name, points, width=0.3):
    # Manhattan wire with square ends, so that two wires meeting at a corner overlap fully
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y, bottom, top, columns=1, rows=1, pad=0.0):
    stack = pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    place(cell, stack, x, y)

    # Square pads on the inner metals meet the minimum area where a stack stands alone
    if pad:
        first = METALS.index(bottom) + 1 if bottom in METALS else 0
        for metal in METALS[first:METALS.index(top)]:
            box(cell, metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def label(cell, metal, text, x, y, size=0.4):
    box(cell, metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cell.shapes(layout.layer(LAYERS[metal][0], 2)).insert(
        db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    cell.shapes(layout.layer(LAYERS[metal][0], 2)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    cell.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def tap_ring(cell, kind, x1, y1, x2, y2, width):
    # Four bars with a gap at each corner, so that their contacts keep their spacing,
    # and a Metal1 frame over them
    gap = 0.3
    bar = pcell(kind, w=f"{x2 - x1:.3f}u", l=f"{width:.3f}u")
    side = pcell(kind, w=f"{width:.3f}u", l=f"{y2 - y1 - 2 * (width + gap):.3f}u")
    place(cell, bar, x1, y1)
    place(cell, bar, x1, y2 - width)
    place(cell, side, x1, y1 + width + gap)
    place(cell, side, x2 - width, y1 + width + gap)
    if kind == "ptap1":
        for x_a, y_a, x_b, y_b in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                                   (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            box(cell, "pSD", x_a - 0.03, y_a - 0.03, x_b + 0.03, y_b + 0.03)
    inset = 0.14 if kind == "ptap1" else 0.11
    box(cell, "Metal1", x1 + inset, y1 + inset, x2 - inset, y1 + width - inset)
    box(cell, "Metal1", x1 + inset, y2 - width + inset, x2 - inset, y2 - inset)
    box(cell, "Metal1", x1 + inset, y1 + inset, x1 + width - inset, y2 - inset)
    box(cell, "Metal1", x2 - width + inset, y1 + inset, x2 - inset, y2 - inset)


def ptap_ring(cell, x1, y1, x2, y2):
    tap_ring(cell, "ptap1", x1, y1, x2, y2, 0.78)


def ntap_ring(cell, x1, y1, x2, y2):
    # ntap1 must be 1 um wide for its buried layer
    tap_ring(cell, "ntap1", x1, y1, x2, y2, 1.0)


# Bridge segment: 1 MOhm of rhigh, 14 legs, both contacts at the origin edge
SEGMENT = dict(w="0.5u", l="21.425u", b=13)
SEGMENT_WIDTH = 9.34
PAD_LEFT = (0.25, -0.28)
PAD_RIGHT = (9.09, -0.35)
PITCH = 11.0

core = layout.create_cell("vettle_core")
segment = pcell("rhigh", **SEGMENT)


def segment_center(position):
    # Position 0 and 9 are the dummies, 1 to 8 the active segments
    return (position - 4.5) * PITCH


def place_segment(position, side, upper, base):
    # side +1 draws a p segment, -1 its mirror image as the n segment at position 9 - position
    center = side * segment_center(position)
    origin = center - side * SEGMENT_WIDTH / 2
    place(core, segment, origin, base, mirror_x=side < 0, mirror_y=upper)


def pad(position, side, which, upper, base):
    # Centre of the left or right contact of a p segment, reflected for the n side
    center = segment_center(position)
    dx, dy = PAD_LEFT if which == "L" else PAD_RIGHT
    x = center - SEGMENT_WIDTH / 2 + dx
    y = base - dy if upper else base + dy
    return side * x, y


def mos(cell, kind, w, l, x, y, mirror=False):
    # Active corner at (x, y); a mirrored device has its source strip on the right
    device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=1)
    width = l + 0.68
    place(cell, device, x + width if mirror else x, y, mirror_x=mirror)
    left, right = x + 0.15, x + width - 0.15
    source, drain = (right, left) if mirror else (left, right)
    return dict(S=source, D=drain, G=x + width / 2, bottom=y, top=y + w)


def gate_pad(cell, device, above, dx=0.0):
    # Contact on the gate's own end extension, 0.3 um clear of the active
    x = device["G"] + dx
    y = device["top"] + 0.3 if above else device["bottom"] - 0.3
    via(cell, x, y, "GatPoly", "Metal1")
    box(cell, "Metal1", x - 0.3, y - 0.08, x + 0.3, y + 0.08)
    return x, y


def strip(cell, x, y1, y2):
    # Extend a source or drain strip in Metal1
    wire(cell, "Metal1", [(x, y1), (x, y2)], 0.16)


def tap(cell, x, y, top="Metal2"):
    via(cell, x, y, "Metal1", top)


# Bridge wiring
LOWER = 0.0
UPPER = 46.44
TRACK = 0.7
TAP_X = 55.5
BRIDGE_RING = (-57.4, -5.4, 57.4, UPPER + 6.1)


def track(upper, index):
    return UPPER + 1.6 + index * TRACK if upper else LOWER - 1.6 - index * TRACK


def link(side, upper, first, second, index):
    # Join two contacts through Metal1 drops and a Metal2 track
    base = UPPER if upper else LOWER
    y = track(upper, index)
    ends = []
    for position, which in (first, second):
        x, pad_y = pad(position, side, which, upper, base)
        wire(core, "Metal1", [(x, pad_y), (x, y)])
        tap(core, x, y)
        ends.append(x)
    wire(core, "Metal2", [(ends[0], y), (ends[1], y)])


def hop(side, upper):
    # The two 2-pitch links are mirror images that cross the axis on one track, so one of
    # them must leave it. This one runs in Metal3 over the other link's end and drops back to
    # Metal2, p in the upper row and n in the lower row, so each side hops once.
    base = UPPER if upper else LOWER
    y_near, y = track(upper, 1), track(upper, 2)
    x, pad_y = pad(4, side, "R", upper, base)
    x_end, end_y = pad(6, side, "L", upper, base)
    x_hop = -x + side * 0.7
    wire(core, "Metal1", [(x, pad_y), (x, y_near)])
    via(core, x, y_near, "Metal1", "Metal3", pad=0.4)
    wire(core, "Metal3", [(x, y_near), (x, y), (x_hop, y)])
    via(core, x_hop, y, "Metal2", "Metal3")
    wire(core, "Metal1", [(x_end, end_y), (x_end, y)])
    tap(core, x_end, y)
    wire(core, "Metal2", [(x_hop, y), (x_end, y)])


for upper, base in ((False, LOWER), (True, UPPER)):
    for side in (1, -1):
        for position in (1, 4, 6, 7, 0):
            place_segment(position, side, upper, base)

        # Series links of 3, 2 and 1 pitches
        link(side, upper, (1, "R"), (4, "L"), 1)
        link(side, upper, (6, "R"), (7, "L"), 0)
        if (side > 0) != upper:
            link(side, upper, (4, "R"), (6, "L"), 2)
        else:
            hop(side, upper)

        # Tap at the outer end of the row
        x, pad_y = pad(1, side, "L", upper, base)
        y = track(upper, 0)
        wire(core, "Metal1", [(x, pad_y), (x, y)])
        tap(core, x, y)
        wire(core, "Metal2", [(x, y), (side * -TAP_X, y)])
        via(core, side * -TAP_X, y, "Metal2", "Metal3")

        # Dummy contacts to the ring
        ring_y = BRIDGE_RING[3] - 0.39 if upper else BRIDGE_RING[1] + 0.39
        for which in ("L", "R"):
            x, pad_y = pad(0, side, which, upper, base)
            wire(core, "Metal1", [(x, pad_y), (x, ring_y)])

# Tap runs along the outer edges
for side in (1, -1):
    wire(core, "Metal3", [(side * -TAP_X, track(False, 0)), (side * -TAP_X, track(True, 0))])

# Far ends of both bridges to the top rail
TOP_Y = track(True, 4.2)
for side in (1, -1):
    x, pad_y = pad(7, side, "R", True, UPPER)
    wire(core, "Metal1", [(x, pad_y), (x, TOP_Y)])
    tap(core, x, TOP_Y)
wire(core, "Metal2", [(-31.92, TOP_Y), (31.92, TOP_Y)], 0.5)

ptap_ring(core, *BRIDGE_RING)
print("vettle_core: bridges drawn")

# Comparator with its vref filter, drawn for comp_p right of the axis
half = layout.create_cell("vettle_core_half")
QX = 31.92
NRING = (19.4, -28.0, 55.0, -6.0)
PRING = (19.4, -39.0, 55.0, -29.2)
COLUMN = dict(ib=21.0, stage1=37.4, mirror=38.2, tail=39.0, copy=45.34, out2=49.53, outb=52.805,
              out=53.8, vref_p=15.0, vssa=17.5)

# Input quad, A B over B A, drains facing each other
col0, col1 = QX - 0.9 - 3.68, QX + 0.9
a1 = mos(half, "nmos", 6, 3, col0, -14.0)
b1 = mos(half, "nmos", 6, 3, col1, -14.0, mirror=True)
b2 = mos(half, "nmos", 6, 3, col0, -22.4)
a2 = mos(half, "nmos", 6, 3, col1, -22.4, mirror=True)
rows = [
    ((a1, b1), dict(tail=-13.0, mirror=-11.0, stage1=-9.0)),
    ((b2, a2), dict(tail=-17.4, mirror=-19.4, stage1=-21.4)),
]
for (left, right), lines in rows:
    for device, drain in ((left, "mirror" if left in (a1, a2) else "stage1"),
                          (right, "mirror" if right in (a1, a2) else "stage1")):
        tap(half, device["S"], lines["tail"])
        tap(half, device["D"], lines[drain])
    for net, y in lines.items():
        wire(half, "Metal2", [(col0 + 0.15, y), (COLUMN[net], y)], 0.24)
        via(half, COLUMN[net], y, "Metal2", "Metal3")

# Gate lines between the quad rows
REF_Y, IN_Y = -14.9, -15.5
for device, above, dx, y in ((a1, False, -0.7, REF_Y), (b1, False, -0.7, IN_Y),
                             (b2, True, 0.7, IN_Y), (a2, True, 0.7, REF_Y)):
    x, pad_y = gate_pad(half, device, above, dx)
    wire(half, "Metal1", [(x, pad_y), (x, y)], 0.26)
    tap(half, x, y)
wire(half, "Metal2", [(COLUMN["vref_p"], REF_Y), (a2["G"] + 0.7, REF_Y)], 0.24)
wire(half, "Metal2", [(b2["G"] + 0.7, IN_Y), (b1["G"] - 0.7, IN_Y)], 0.24)
via(half, QX, IN_Y, "Metal2", "Metal3")

# Tail mirror
NB = -26.4
xmb = mos(half, "nmos", 2, 4, 21.5, NB)
xmt = mos(half, "nmos", 2, 4, 27.0, NB)
for device in (xmb, xmt):
    gate_pad(half, device, True)
    strip(half, device["S"], NB, NRING[1] + 0.39)
box(half, "Metal1", COLUMN["ib"] - 0.15, NB + 2.22, xmt["G"] + 0.3, NB + 2.38)
strip(half, xmb["D"], NB + 1.0, NB + 2.38)
via(half, COLUMN["ib"], NB + 2.3, "Metal1", "Metal3", pad=0.4)
tap(half, xmt["D"], -25.0)
wire(half, "Metal2", [(xmt["D"], -25.0), (COLUMN["tail"], -25.0)], 0.24)
via(half, COLUMN["tail"], -25.0, "Metal2", "Metal3")

# Pull-down pair, XM11 in the middle of the six XM12 fingers
COPY_X = 41.0
pull_down = []
for index in range(7):
    top = -9.0 - 2.0 * index
    device = mos(half, "nmos", 1, 8, COPY_X, top - 1.0)
    pad_x, pad_y = gate_pad(half, device, True)
    if index == 3:
        strip(half, device["D"], top - 0.5, pad_y + 0.08)
        box(half, "Metal1", pad_x, pad_y - 0.08, device["D"] + 0.08, pad_y + 0.08)
    else:
        via(half, device["D"], top - 0.5, "Metal1", "Metal3", pad=0.4)
    pull_down.append((device, pad_y))
strip(half, pull_down[0][0]["S"], NRING[3] - 0.39, NRING[1] + 0.39)
wire(half, "Metal1", [(COLUMN["copy"], pull_down[0][1]), (COLUMN["copy"], pull_down[-1][1])], 0.3)
via(half, COLUMN["copy"], pull_down[-1][1], "Metal1", "Metal3", pad=0.4)

# Output inverters, NMOS side
xm7 = mos(half, "nmos", 0.5, 0.13, 50.8, NB)
xm9 = mos(half, "nmos", 1, 0.13, COLUMN["outb"] - 0.405, NB)
for device in (xm7, xm9):
    strip(half, device["S"], NB, NRING[1] + 0.39)
x7, y7 = gate_pad(half, xm7, True)
x9, y9 = gate_pad(half, xm9, True)
tap(half, x7, y7)
wire(half, "Metal2", [(COLUMN["out2"], y7), (x7, y7)], 0.24)
via(half, COLUMN["out2"], y7, "Metal2", "Metal3")
via(half, x9, y9, "Metal1", "Metal3", pad=0.4)
tap(half, xm7["D"], -26.25)
wire(half, "Metal2", [(xm7["D"], -26.25), (COLUMN["outb"], -26.25)], 0.24)
via(half, COLUMN["outb"], -26.25, "Metal2", "Metal3")
tap(half, xm9["D"], -25.75)
wire(half, "Metal2", [(xm9["D"], -25.75), (COLUMN["out"], -25.75)], 0.24)
via(half, COLUMN["out"], -25.75, "Metal2", "Metal3")

ptap_ring(half, *NRING)

# Mirror load
P1 = -33.0
xm3 = mos(half, "pmos", 2, 10, 21.2, P1)
xm4 = mos(half, "pmos", 2, 10, 32.6, P1, mirror=True)
gate_pad(half, xm3, False)
gate_pad(half, xm4, False)
box(half, "Metal1", xm3["G"], P1 - 0.38, COLUMN["mirror"] + 0.15, P1 - 0.22)
strip(half, xm3["D"], P1 + 1.0, P1 - 0.3)
via(half, COLUMN["mirror"], P1 - 0.3, "Metal1", "Metal3", pad=0.4)
wire(half, "Metal1", [(PRING[0] + 0.5, P1 + 1.0), (xm3["S"], P1 + 1.0)], 0.3)
wire(half, "Metal1", [(xm4["S"], P1 + 1.0), (PRING[2] - 0.5, P1 + 1.0)], 0.3)
tap(half, xm4["D"], P1 + 1.0)
wire(half, "Metal2", [(xm4["D"], P1 + 1.0), (COLUMN["stage1"], P1 + 1.0)], 0.24)
via(half, COLUMN["stage1"], P1 + 1.0, "Metal2", "Metal3")

# Copy of the diode current, gate on the mirror line above
P2 = -34.4
xm5 = mos(half, "pmos", 0.5, 10, 21.2, P2 - 0.5)
x5, y5 = gate_pad(half, xm5, True)
wire(half, "Metal1", [(x5, y5), (x5, P1 - 0.3)], 0.26)
strip(half, xm5["S"], xm5["bottom"], PRING[1] + 0.5)
strip(half, xm5["D"], xm5["bottom"], -35.6)
tap(half, xm5["D"], -35.6)
wire(half, "Metal2", [(xm5["D"], -35.6), (COLUMN["copy"], -35.6)], 0.24)
via(half, COLUMN["copy"], -35.6, "Metal2", "Metal3")

# Pull-up and output inverters, PMOS side
xm6 = mos(half, "pmos", 0.7, 1, COLUMN["stage1"] - 0.84, P2 - 0.7)
xm8 = mos(half, "pmos", 1, 0.13, COLUMN["out2"] - 0.405, P2 - 1.0)
xm10 = mos(half, "pmos", 2, 0.13, COLUMN["outb"] - 0.405, P2 - 2.0)
for device in (xm6, xm8, xm10):
    x, y = gate_pad(half, device, True)
    via(half, x, y, "Metal1", "Metal3", pad=0.4)
    strip(half, device["S"], device["bottom"], PRING[1] + 0.5)
for device, net, y in ((xm6, "out2", -34.75), (xm8, "outb", -35.2), (xm10, "out", -36.0)):
    tap(half, device["D"], y)
    wire(half, "Metal2", [(device["D"], y), (COLUMN[net], y)], 0.24)
    via(half, COLUMN[net], y, "Metal2", "Metal3")

ntap_ring(half, *PRING)
box(half, "pSD", PRING[0] + 1.3, PRING[1] + 1.3, PRING[2] - 1.3, PRING[3] - 1.3)
box(half, "NWell", PRING[0] - 0.24, PRING[1] - 0.24, PRING[2] + 0.24, PRING[3] + 0.24)

# Vertical nets in Metal3
for net, y1, y2 in (("stage1", -9.0, -34.1), ("mirror", -11.0, P1 - 0.3), ("tail", -13.0, -25.0),
                    ("copy", pull_down[-1][1], -35.6), ("out2", -9.5, -34.75),
                    ("outb", y9, -35.2), ("out", -25.75, -41.0), ("ib", NB + 2.3, -41.0)):
    wire(half, "Metal3", [(COLUMN[net], y1), (COLUMN[net], y2)])

# vref filter, contacts towards the bridge
FILTER_X, FILTER_Y = 4.0, -6.8
place(half, segment, FILTER_X, FILTER_Y, mirror_y=True)
vref_x, pad_y = FILTER_X + PAD_LEFT[0], FILTER_Y - PAD_LEFT[1]
vref_p_x, vref_p_y = FILTER_X + PAD_RIGHT[0], FILTER_Y - PAD_RIGHT[1]
tap(half, vref_x, pad_y)
tap(half, vref_p_x, vref_p_y)
wire(half, "Metal2", [(vref_p_x, vref_p_y), (COLUMN["vref_p"], vref_p_y)], 0.24)
via(half, COLUMN["vref_p"], vref_p_y, "Metal2", "Metal3")
via(half, COLUMN["vref_p"], REF_Y, "Metal2", "Metal3")
wire(half, "Metal3", [(COLUMN["vref_p"], vref_p_y), (COLUMN["vref_p"], REF_Y)])

# MIM over the comparator, top plate to vref_p, bottom plate to the ptap ring
MIM = (19.0, -39.0)
place(half, pcell("cmim", w="26u", l="26u"), *MIM)
via(half, COLUMN["vref_p"], -14.0, "Metal3", "TopMetal1", 2, 2)
wire(half, "TopMetal1", [(COLUMN["vref_p"], -14.0), (MIM[0] + 1.0, -14.0)], 1.64)
box(half, "Metal5", MIM[0] - 0.6, -20.0, NRING[0] + 0.39, -19.0)
via(half, NRING[0] + 0.39, -19.5, "Metal1", "Metal5", pad=0.4)

# Supplies
wire(half, "Metal1", [(24.0, NRING[3] - 0.4), (24.0, -5.0)], 0.6)
wire(half, "Metal1", [(NRING[2] - 0.39, NRING[3] - 0.4), (NRING[2] - 0.39, -5.0)], 0.5)
wire(half, "Metal3", [(COLUMN["vssa"], -41.0), (COLUMN["vssa"], NRING[1] + 0.39)])
via(half, COLUMN["vssa"], NRING[1] + 0.39, "Metal2", "Metal3")
wire(half, "Metal2", [(COLUMN["vssa"], NRING[1] + 0.39), (NRING[0] + 0.39, NRING[1] + 0.39)], 0.24)
tap(half, NRING[0] + 0.39, NRING[1] + 0.39)
tap(half, PRING[0] + 0.6, PRING[1] + 0.5)

print("vettle_core: comparator and filter drawn")

# Both halves, comp_n the mirror image of comp_p
place(core, half, 0, 0)
place(core, half, 0, 0, mirror_x=True)

# Sense nodes from the lower rows down to the quads
for side in (1, -1):
    x, pad_y = pad(7, side, "R", False, LOWER)
    via(core, x, pad_y, "Metal1", "Metal3", pad=0.4)
    wire(core, "Metal3", [(x, pad_y), (x, IN_Y)])

# vref into both filters, vdda along the bottom
wire(core, "Metal2", [(-FILTER_X - PAD_LEFT[0], FILTER_Y - PAD_LEFT[1]),
                      (FILTER_X + PAD_LEFT[0], FILTER_Y - PAD_LEFT[1])], 0.24)
via(core, 0, FILTER_Y - PAD_LEFT[1], "Metal2", "Metal3")
wire(core, "Metal3", [(0, FILTER_Y - PAD_LEFT[1]), (0, -41.0)])
wire(core, "Metal2", [(-(PRING[0] + 0.6), PRING[1] + 0.5), (PRING[0] + 0.6, PRING[1] + 0.5)], 0.5)

# Port labels
BOTTOM = -40.8
ports = [
    ("Metal2", "top", 0, TOP_Y), ("Metal3", "tap_p", -TAP_X, 22.0), ("Metal3", "tap_n", TAP_X, 22.0),
    ("Metal3", "inp", QX, -3.0), ("Metal3", "inn", -QX, -3.0), ("Metal3", "vref", 0, BOTTOM),
    ("Metal2", "vdda", 10.0, PRING[1] + 0.5), ("Metal3", "vssa", COLUMN["vssa"], BOTTOM),
    ("Metal3", "ib_comp_p", COLUMN["ib"], BOTTOM), ("Metal3", "ib_comp_n", -COLUMN["ib"], BOTTOM),
    ("Metal3", "cmp_p", COLUMN["out"], BOTTOM), ("Metal3", "cmp_n", -COLUMN["out"], BOTTOM),
]
for metal, text, x, y in ports:
    label(core, metal, text, x, y, 0.3)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
box_um = core.dbbox()
print(f"vettle_core: wrote {OUT}, {box_um.width():.1f} x {box_um.height():.1f} um")
