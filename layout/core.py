# ---------------------------------------------------------------------------
# core.py  drawn athbridge core
# ---------------------------------------------------------------------------

import pya

OUTPUT = globals().get("output", "build/layout/core.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
}
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut, size, space, lower and upper enclosure
# Vias keep the space of a large array (V*.b1) wherever they are, so an
# array of any size passes.
CUTS = [
    ("Via1",    0.19, 0.29, 0.05, 0.05),
    ("Via2",    0.19, 0.29, 0.05, 0.05),
    ("Via3",    0.19, 0.29, 0.05, 0.05),
    ("Via4",    0.19, 0.29, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------


def rect(layer, x0, y0, x1, y1):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(layer, width, *points):
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def cuts(level, x0, y0, x1, y1):
    name, size, space, low, high = CUTS[level - 1]
    margin = max(low, high)
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    left = (x0 + x1 - columns * pitch + space) / 2
    bottom = (y0 + y1 - rows * pitch + space) / 2
    for i in range(columns):
        for j in range(rows):
            rect(name, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def stack(low, high, x, y, width=0.4, height=0.4):
    for level in range(low, high + 1):
        w, h = (max(width, 1.64), max(height, 1.64)) if level >= 5 and high == 6 else (width, height)
        rect(METALS[level - 1], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for level in range(low, high):
        w, h = (max(width, 1.64), max(height, 1.64)) if level == 5 else (width, height)
        cuts(level, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return PCELLS[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(LAYER[layer])).merged()
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def um(value):
    return f"{value:g}u"

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------
# A channel is a stack of Metal2 tracks, one net each, between a row of
# devices below and a row above. Pins reach their track on Metal1 and leave
# it on Metal3.

TRACK_PITCH = 0.6


class Channel:
    def __init__(self, bottom, order):
        self.bottom = bottom
        self.y = {}
        for index, nets in enumerate(order):
            for net in nets.split():
                self.y[net] = bottom + 0.45 + index * TRACK_PITCH
        self.top = bottom + 0.3 + len(order) * TRACK_PITCH + 0.3
        self.span = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def via1(self, net, x):
        y = self.y[net]
        rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.reach(net, x)

    def via2(self, net, x, to_y):
        y = self.y[net]
        rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect("Metal3", x - 0.15, min(y - 0.2, to_y), x + 0.15, max(y + 0.2, to_y))
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            if high - low < 0.6:
                low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
            rect("Metal2", low - 0.2, y - 0.15, high + 0.2, y + 0.15)


# The active edge that faces the channel lies at y = edge; face is +1 with
# the channel above. Pins on the rail net go the other way, to the rail.
def mos(kind, w, l, x, edge, face, d, g, s, channel, rail=None, ng=1):
    cell = pcell("nmosHV" if kind == "n" else "pmosHV", w=um(w), l=um(l), ng=ng)
    finger = w / ng
    y0 = edge - finger if face > 0 else edge
    place(cell, x, y0)
    far = y0 if face > 0 else y0 + finger
    active = boxes(cell, "Activ")[0]
    strips = [b for b in boxes(cell, "Metal1") if b.bottom >= -1e-6 and b.top <= finger + 1e-6]
    for index, strip in enumerate(strips):
        net = s if index % 2 == 0 else d
        xc = x + strip.center().x
        if rail and net == rail[0]:
            rect("Metal1", xc - 0.08, far, xc + 0.08, rail[1])
        else:
            rect("Metal1", xc - 0.08, edge, xc + 0.08, channel.y[net])
            channel.via1(net, xc)
    for gate in boxes(cell, "GatPoly"):
        xc = x + gate.center().x
        rect("GatPoly", x + gate.left, edge, x + gate.right, edge + face * 0.43)
        rect("Cont", xc - 0.08, edge + face * 0.20, xc + 0.08, edge + face * 0.36)
        rect("Metal1", xc - 0.1, edge + face * 0.15, xc + 0.1, channel.y[g])
        channel.via1(g, xc)
    return x + active.left, x + active.right


def pwell_row(x0, x1, y1, tap_y):
    place(pcell("ptap1", w=um(round(x1 - x0, 2)), l="1u"), x0, tap_y)
    rect("Metal1", x0, tap_y, x1, tap_y + 1.0)
    rect("ThickGateOx", x0 - 0.6, tap_y - 0.6, x1 + 0.6, y1)


def nwell_row(x0, x1, y0, tap_y):
    place(pcell("ntap1", w=um(round(x1 - x0, 2)), l="1u"), x0, tap_y)
    rect("Metal1", x0, tap_y, x1, tap_y + 1.0)
    rect("NWell", x0 - 0.7, y0 - 0.62, x1 + 0.7, tap_y + 1.62)
    rect("ThickGateOx", x0 - 0.7, y0 - 0.62, x1 + 0.7, tap_y + 1.62)

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Bottom up: supply trunks and port pins, the switch strip beside S1, S2,
# Cint and the OTA, the Metal4 shield under the X bus, the Ci row, and the
# L channel on top.

VDDA_TRUNK = (1.0, 4.0)
VSS_TRUNK  = (5.0, 8.0)
STRIP_X    = 39.4
STRIP_RAIL = 12.0
ROW_X      = 10.0
ROW_Y      = 100.0
GAP        = 2.4
CI         = 40.8
BALLAST    = 28.9
DUMMY      = 8.0
CINT       = 73.0
CC         = 25.8

# ---------------------------------------------------------------------------
# Ci row
# ---------------------------------------------------------------------------
# Common-centroid order 1 2 3 4 4 3 2 1. The left half has L on its top
# plates and the right half X, so each pair is wired both ways round.

ORDER = ["D", "B", "1a", "2a", "3a", "4a", "4b", "3b", "2b", "1b", "B", "D"]
units = []
x = ROW_X
for name in ORDER:
    width = {"D": DUMMY, "B": BALLAST}.get(name, CI)
    height = BALLAST if name == "B" else CI
    place(pcell("cmim", w=um(width), l=um(height)), x, ROW_Y)
    units.append((name, x, width, height))
    x += width + GAP
ROW_END = x - GAP
CENTRE = (ROW_X + ROW_END) / 2

X_BUS   = (ROW_Y - 5.0, ROW_Y - 2.0)
SHIELD  = (ROW_Y - 10.0, ROW_Y - 1.0)
L_TRACK = {f"L{k}": ROW_Y + CI + 2.6 + (k - 1) * 1.0 for k in range(1, 5)}
L_DOWN  = {f"L{k}": 6.0 - k for k in range(1, 5)}

# X bus and its shield
rect("TopMetal1", units[1][1], X_BUS[0], units[-2][1] + units[-2][2], X_BUS[1])
rect("Metal4", ROW_X, SHIELD[0], ROW_END, SHIELD[1])


# bottom plate down
def bottom_tab(x0, x1, net):
    if net == "X":
        rect("Metal5", x0, X_BUS[0], x1, ROW_Y - 0.6)
        cuts(5, x0, X_BUS[0], x1, X_BUS[1])
    else:
        rect("Metal5", x0, SHIELD[0] + 1.0, x1, ROW_Y - 0.6)
        cuts(4, x0, SHIELD[0] + 1.0, x1, X_BUS[0] - 1.0)


# top plate up
def top_up(xc, net):
    rect("TopMetal1", xc - 1.5, ROW_Y + CI - 0.5, xc + 1.5, ROW_Y + CI + 2.3)
    rect("Metal5", xc - 1.5, ROW_Y + CI + 0.85, xc + 1.5, ROW_Y + CI + 2.3)
    cuts(5, xc - 1.5, ROW_Y + CI + 0.85, xc + 1.5, ROW_Y + CI + 2.3)
    riser(xc, ROW_Y + CI + 0.85, net)


def riser(xc, y, net):
    rect("Metal5", xc - 0.5, y, xc + 0.5, L_TRACK[net] + 0.4)
    cuts(4, xc - 0.5, L_TRACK[net] - 0.25, xc + 0.5, L_TRACK[net] + 0.25)
    L_SPAN[net].append(xc)


# units
L_SPAN = {net: [L_DOWN[net]] for net in L_TRACK}
for name, x0, width, height in units:
    xc = x0 + width / 2
    if name == "D":
        rect("TopMetal1", xc - 2.0, ROW_Y - 4.0, xc + 2.0, ROW_Y + 1.0)
        rect("Metal5", xc - 2.0, SHIELD[0] + 1.0, xc + 2.0, ROW_Y - 0.6)
        cuts(5, xc - 2.0, ROW_Y - 4.0, xc + 2.0, ROW_Y - 1.2)
        cuts(4, xc - 2.0, SHIELD[0] + 1.0, xc + 2.0, ROW_Y - 5.0)
    elif name == "B":
        rect("TopMetal1", x0 + 2.0, X_BUS[0], x0 + width / 2 - 1.0, ROW_Y + 1.0)
        bottom_tab(x0 + width / 2 + 1.0, x0 + width - 2.0, "VSS")
    elif name.endswith("a"):
        top_up(xc, "L" + name[0])
        bottom_tab(x0 + 3.0, x0 + width - 3.0, "X")
    else:
        riser(xc, ROW_Y + CI, "L" + name[0])
        rect("TopMetal1", x0 + 3.0, X_BUS[0], x0 + width - 3.0, ROW_Y + 1.0)

# L tracks
for net, y in L_TRACK.items():
    low, high = min(L_SPAN[net]), max(L_SPAN[net])
    wire("Metal4", 0.5, (low, y), (high + 0.3, y))

# ---------------------------------------------------------------------------
# Switch strip
# ---------------------------------------------------------------------------
# Divider, tap matrix and Ci switches share one channel. NMOS sit on the
# substrate rail, some 20 um below the channel, so every N+ region keeps
# within the 20 um latch-up reach of a tie.

DIVIDER_Y = STRIP_RAIL + 2.2
resistor = pcell("rppd", w="1u", l="23u", b=0)
bottom_pad, top_pad = boxes(resistor, "Metal1")
strip = Channel(DIVIDER_Y + top_pad.top + 0.6, [
    "T2 U1", "T3 U2", "T4 U3", "T5 U4", "T6 D1", "T7 D2", "T8 D3", "SENSEP D4",
    "SENSEN", "INP", "INN", "BUSA", "BUSB",
    "P0 SEL1", "P1 SEL2", "P2 SEL3", "P3 SEL4", "P4 SEL1B", "P5 SEL2B", "P6 SEL3B", "P7 SEL4B",
    "P8 UP", "P0B UPB", "P1B DN", "P2B DNB", "P3B", "P4B", "P5B", "P6B", "P7B", "P8B",
    "L1", "L2", "L3", "L4"])
NMOS_BOTTOM = STRIP_RAIL + 2.2
PMOS_EDGE   = strip.top + 0.6
WELL_RAIL   = PMOS_EDGE + 5.2

# divider, interdigitated 1 3 5 7 8 6 4 2 between shorted dummies
DIVIDER = [0, 1, 3, 5, 7, 8, 6, 4, 2, 0]
PITCH   = 2.0
taps = ["VDDA", "T2", "T3", "T4", "T5", "T6", "T7", "T8", "VSS"]
for slot, segment in enumerate(DIVIDER):
    x0 = STRIP_X + slot * PITCH
    xc = x0 + 0.5
    place(resistor, x0, DIVIDER_Y)
    top_y, bottom_y = DIVIDER_Y + top_pad.center().y, DIVIDER_Y + bottom_pad.center().y
    if segment == 0:
        side = x0 - 0.45 if slot == 0 else x0 + 1.45
        rect("Metal1", xc, top_y - 0.15, side, top_y + 0.15)
        rect("Metal1", side - 0.15, STRIP_RAIL + 0.5, side + 0.15, top_y + 0.15)
        rect("Metal1", xc - 0.15, STRIP_RAIL + 0.5, xc + 0.15, bottom_y)
        continue
    upper, lower = taps[segment - 1], taps[segment]
    if upper == "VDDA":
        rect("Metal1", xc - 0.08, top_y, xc + 0.08, WELL_RAIL + 0.5)
    else:
        rect("Metal1", xc - 0.08, top_y, xc + 0.08, strip.y[upper])
        strip.via1(upper, xc)
    if lower == "VSS":
        rect("Metal1", xc - 0.15, STRIP_RAIL + 0.5, xc + 0.15, bottom_y)
    else:
        stack(1, 2, xc, bottom_y, 0.6, 0.3)
        rect("Via2", xc - 0.095, bottom_y - 0.095, xc + 0.095, bottom_y + 0.095)
        strip.via2(lower, xc, bottom_y - 0.15)
divider_end = STRIP_X + len(DIVIDER) * PITCH
place(pcell("ptap1", w=um(round(divider_end - STRIP_X + 1.0, 2)), l="1u"), STRIP_X - 1.0, STRIP_RAIL)


def strip_device(kind, w, l, x, d, g, s):
    if kind == "n":
        left, right = mos("n", w, l, x, NMOS_BOTTOM + w, +1, d, g, s, strip, ("VSS", STRIP_RAIL + 0.5))
    else:
        left, right = mos("p", w, l, x, PMOS_EDGE, -1, d, g, s, strip, ("VDDA", WELL_RAIL + 0.5))
    return right + 0.6


# tap matrix
TAP_PAIRS = [("INP", "INN"), ("SENSEP", "T2"), ("T2", "T3"), ("T3", "T4"), ("T4", "T5"),
             ("T5", "T6"), ("T6", "T7"), ("T7", "T8"), ("T8", "SENSEN")]
tap_start = divider_end + 2.0
x = tap_start
for piece, (a, b) in enumerate(TAP_PAIRS):
    x = strip_device("n", 2, 0.45, x, a, f"P{piece}", "BUSA")
    x = strip_device("p", 4, 0.4, x, a, f"P{piece}B", "BUSA")
    x = strip_device("n", 2, 0.45, x, b, f"P{piece}", "BUSB")
    x = strip_device("p", 4, 0.4, x, b, f"P{piece}B", "BUSB")

# Ci switches, one slice per Ci
x += 2.0
for k in range(1, 5):
    U, D, L, SEL, SELB = f"U{k}", f"D{k}", f"L{k}", f"SEL{k}", f"SEL{k}B"
    x = strip_device("n", 2, 0.45, x, U, SEL, "BUSA")
    x = strip_device("p", 4, 0.4, x, U, SELB, "BUSA")
    x = strip_device("n", 0.5, 2, x, U, SELB, "VSS")
    x = strip_device("n", 2, 0.45, x, L, "UP", U)
    x = strip_device("p", 4, 0.4, x, L, "UPB", U)
    x = strip_device("n", 2, 0.45, x, L, "DN", D)
    x = strip_device("p", 4, 0.4, x, L, "DNB", D)
    x = strip_device("n", 0.5, 2, x, D, SELB, "VSS")
    x = strip_device("n", 2, 0.45, x, D, SEL, "BUSB")
    x = strip_device("p", 4, 0.4, x, D, SELB, "BUSB")
switch_end = x - 0.6

# wells and rails
pwell_row(tap_start - 0.6, switch_end + 0.6, NMOS_BOTTOM + 2.6, STRIP_RAIL)
nwell_row(tap_start - 0.6, switch_end + 0.6, PMOS_EDGE, WELL_RAIL)
rect("pSD", tap_start, PMOS_EDGE - 0.4, switch_end, PMOS_EDGE + 4.4)
rect("Metal1", STRIP_X - 4.0, STRIP_RAIL, switch_end + 0.6, STRIP_RAIL + 1.0)
rect("Metal1", STRIP_X - 2.2, WELL_RAIL, switch_end + 0.6, WELL_RAIL + 1.0)

# L down the left edge
for net, x_down in L_DOWN.items():
    wire("Metal4", 0.5, (x_down, L_TRACK[net]), (x_down, strip.y[net]))
    stack(2, 4, x_down, strip.y[net], 0.5, 0.4)
    strip.reach(net, x_down)

# drops to the bottom edge
taken = []


def drop(channel, net, x_hint, port=None):
    x_drop = x_hint
    while any(abs(x_drop - other) < 0.7 for other in taken):
        x_drop += 0.7
    taken.append(x_drop)
    channel.via2(net, x_drop, 0.0)
    label("Metal3", port or net, x_drop, 0.5)


for net in ["SENSEP", "SENSEN", "INP", "INN"] + [f"P{i}{b}" for i in range(9) for b in ("", "B")] \
        + [f"SEL{k}{b}" for k in range(1, 5) for b in ("", "B")] + ["UP", "UPB", "DN", "DNB"]:
    low, high = strip.span[net]
    drop(strip, net, round((low + high) / 2, 2))
strip.draw()

# ---------------------------------------------------------------------------
# S1 and S2
# ---------------------------------------------------------------------------
# Both sit under the array centre. X comes straight down from its bus on
# Metal5, over the shield; VG leaves on TopMetal1 into Cint.

S_TOP = SHIELD[0] - 2.0
s1_x  = CENTRE - 1.4
s2_x  = s1_x + 1.73
place(pcell("nmosHV", w="8u", l="0.45u", ng=1), s1_x, S_TOP - 8.0)
place(pcell("nmosHV", w="4u", l="0.45u", ng=1), s2_x, S_TOP - 4.0)
S_PADS = S_TOP + 0.45

# drains and VG up to Metal2
for xc in (s1_x + 0.98, s2_x + 0.15, s2_x + 0.98):
    rect("Metal1", xc - 0.08, S_TOP, xc + 0.08, S_PADS)
    rect("Metal1", xc - 0.105, S_PADS - 0.145, xc + 0.105, S_PADS + 0.145)
    rect("Via1", xc - 0.095, S_PADS - 0.095, xc + 0.095, S_PADS + 0.095)

# X down from its bus
x_landing = (s1_x + 0.98 + s2_x + 0.15) / 2
rect("Metal2", s1_x + 0.78, S_PADS - 0.15, s2_x + 0.35, S_PADS + 0.15)
stack(2, 5, x_landing, S_PADS)
rect("Metal5", x_landing - 0.6, S_PADS - 0.2, x_landing + 0.6, X_BUS[1] - 0.1)
cuts(5, x_landing - 0.6, X_BUS[0], x_landing + 0.6, X_BUS[1])

# VG over to Cint
vg_landing = s1_x + 5.5
rect("Metal2", s2_x + 0.78, S_PADS - 0.15, vg_landing, S_PADS + 0.15)
stack(2, 6, vg_landing, S_PADS)

# S1 source to a tie bar on the left
place(pcell("ptap1", w="1u", l="9u"), s1_x - 2.2, S_TOP - 8.5)
rect("Metal1", s1_x - 2.2, S_TOP + 0.1, s1_x + 0.23, S_TOP + 0.5)
rect("Metal1", s1_x + 0.07, S_TOP, s1_x + 0.23, S_TOP + 0.5)
rect("ThickGateOx", s1_x - 2.8, S_TOP - 8.9, s2_x + 1.8, S_TOP + 0.9)

# gates down to their ports
for name, xc, edge in (("S1", s1_x + 0.565, S_TOP - 8.0), ("S2", s2_x + 0.565, S_TOP - 4.0)):
    rect("GatPoly", xc - 0.225, edge - 0.43, xc + 0.225, edge)
    rect("Cont", xc - 0.08, edge - 0.36, xc + 0.08, edge - 0.20)
    rect("Metal1", xc - 0.1, edge - 1.2, xc + 0.1, edge - 0.15)
    stack(1, 3, xc, edge - 1.2)
    rect("Metal3", xc - 0.15, 0.0, xc + 0.15, edge - 1.2)
    label("Metal3", name, xc, 0.5)
    taken.append(xc)

# ---------------------------------------------------------------------------
# Cint
# ---------------------------------------------------------------------------
# Two halves side by side. VG joins A's top plate to B's bottom plate in the
# gap between them; VINT joins the other two on a bus underneath.

CINT_A   = CENTRE + 12.0
CINT_B   = CINT_A + CINT + 5.5
CINT_Y   = 14.0
VINT_BUS = (10.0, 12.0)
for x0 in (CINT_A, CINT_B):
    place(pcell("cmim", w=um(CINT), l=um(CINT)), x0, CINT_Y)

# VG: S2, A's top plate, B's bottom plate

rect("TopMetal1", vg_landing - 0.82, S_PADS - 0.82, CINT_A + 6.0, S_PADS + 0.82)
rect("TopMetal1", vg_landing - 0.82, CINT_Y + CINT - 1.0, CINT_A + 6.0, S_PADS + 0.82)
rect("TopMetal1", CINT_A + CINT - 1.0, CINT_Y + 2.0, CINT_A + CINT + 3.5, CINT_Y + CINT - 2.0)
# The Metal5 strap to B's bottom plate starts 0.7 um from A's bottom plate
# (VINT), which ends 0.6 um past its MIM: both are wider than 10 um and run
# side by side for 69 um, where the kit's rule M5.f asks 0.6 um. Its cuts
# start with it.
strap_x = CINT_A + CINT + 1.3
rect("Metal5", strap_x, CINT_Y + 2.0, CINT_B - 0.5, CINT_Y + CINT - 2.0)
cuts(5, strap_x, CINT_Y + 2.0, CINT_A + CINT + 3.5, CINT_Y + CINT - 2.0)

# VINT: A's bottom plate and B's top plate
rect("Metal5", CINT_A + 5.0, VINT_BUS[0], CINT_A + 30.0, CINT_Y - 0.6)
cuts(5, CINT_A + 5.0, VINT_BUS[0], CINT_A + 30.0, VINT_BUS[1])
rect("TopMetal1", CINT_B + 5.0, VINT_BUS[0], CINT_B + 30.0, CINT_Y + 2.0)

# ---------------------------------------------------------------------------
# OTA
# ---------------------------------------------------------------------------
# The input pair, A B B A A B B A, has a well of its own tied to tail, at
# the left end next to Cint. VG enters there from B's bottom plate.

OTA_X           = CINT_B + CINT + 4.0
OTA_RAIL        = 55.5
OTA_NMOS_BOTTOM = OTA_RAIL + 2.2
ota = Channel(OTA_NMOS_BOTTOM + 7.5 + 0.6, ["vbn", "vcn", "foldp", "foldn", "mir", "OUT", "IB",
                                            "vcp", "mirs", "outs", "tail", "VCM", "VG"])
OTA_PMOS_EDGE   = ota.top + 0.6
OTA_WELL_RAIL   = OTA_PMOS_EDGE + 11.2

# VG in from Cint B
stack(2, 5, OTA_X + 0.8, ota.y["VG"])
ota.reach("VG", OTA_X + 0.8)
rect("Metal5", CINT_B + CINT, ota.y["VG"] - 0.5, OTA_X + 1.0, ota.y["VG"] + 0.5)

# input pair and its well
x = OTA_X + 2.6
pair_start = x
for name in "ABBAABBA":
    d, g = ("foldn", "VG") if name == "A" else ("foldp", "VCM")
    left, right = mos("p", 20, 0.5, x, OTA_PMOS_EDGE, -1, d, g, "tail", ota, ("tail", OTA_WELL_RAIL + 0.5), ng=2)
    x = right + 0.6
pair_end = x - 0.6
rect("Metal1", pair_start - 0.58, ota.y["tail"], pair_start - 0.42, OTA_WELL_RAIL + 0.5)
ota.via1("tail", pair_start - 0.5)
nwell_row(pair_start - 0.9, pair_end + 0.6, OTA_PMOS_EDGE, OTA_WELL_RAIL)
rect("pSD", pair_start - 0.18, OTA_PMOS_EDGE - 0.4, pair_end + 0.18, OTA_PMOS_EDGE + 10.4)

OTA_DEVICES = [
    ("p", 80, 2,   8, "tail",  "IB",  "VDDA"),   # xmpt
    ("n", 28, 2,   4, "foldp", "vbn", "VSS"),    # xmn3
    ("n", 15, 1,   2, "mir",   "vcn", "foldp"),  # xmn5
    ("p", 15, 0.5, 2, "mir",   "vcp", "mirs"),   # xmp9
    ("p", 15, 1,   2, "mirs",  "mir", "VDDA"),   # xmp7
    ("p", 15, 1,   2, "outs",  "mir", "VDDA"),   # xmp8
    ("p", 15, 0.5, 2, "OUT",   "vcp", "outs"),   # xmp10
    ("n", 15, 1,   2, "OUT",   "vcn", "foldn"),  # xmn6
    ("n", 28, 2,   4, "foldn", "vbn", "VSS"),    # xmn4
    ("p", 10, 2,   1, "IB",    "IB",  "VDDA"),   # xmpb
    ("p", 5,  2,   1, "vbn",   "IB",  "VDDA"),   # xmpn
    ("n", 2,  2,   1, "vbn",   "vbn", "VSS"),    # xmnb
    ("n", 2,  2,   1, "vcp",   "vbn", "VSS"),    # xmnp
    ("p", 1,  2,   1, "vcp",   "vcp", "VDDA"),   # xmpp
    ("p", 5,  2,   1, "vcn",   "IB",  "VDDA"),   # xmpc
    ("n", 1,  5,   1, "vcn",   "vcn", "VSS"),    # xmnc
]
# VDDA well and the NMOS below
x = pair_end + 4.6
vdda_start = x
for kind, w, l, ng, d, g, s in OTA_DEVICES:
    if kind == "n":
        left, right = mos("n", w, l, x, OTA_NMOS_BOTTOM + w / ng, +1, d, g, s, ota, ("VSS", OTA_RAIL + 0.5), ng=ng)
    else:
        left, right = mos("p", w, l, x, OTA_PMOS_EDGE, -1, d, g, s, ota, ("VDDA", OTA_WELL_RAIL + 0.5), ng=ng)
    x = right + 0.6
ota_end = x - 0.6
nwell_row(vdda_start - 0.6, ota_end + 0.6, OTA_PMOS_EDGE, OTA_WELL_RAIL)
rect("pSD", vdda_start - 0.18, OTA_PMOS_EDGE - 0.4, ota_end + 0.18, OTA_PMOS_EDGE + 10.4)
pwell_row(OTA_X + 0.6, ota_end + 0.6, OTA_NMOS_BOTTOM + 8.1, OTA_RAIL)
rect("Metal1", ota_end, OTA_RAIL, ota_end + 2.9, OTA_RAIL + 1.0)
rect("Metal1", ota_end, OTA_WELL_RAIL, ota_end + 1.4, OTA_WELL_RAIL + 1.0)

# ---------------------------------------------------------------------------
# Cc
# ---------------------------------------------------------------------------

cc_x = OTA_X + 1.0
place(pcell("cmim", w=um(CC), l=um(CC)), cc_x, CINT_Y)

# VINT on top, VSS below
rect("TopMetal1", CINT_A + 2.0, VINT_BUS[0], cc_x + 12.0, VINT_BUS[1])
rect("TopMetal1", cc_x + 2.0, VINT_BUS[0], cc_x + 12.0, CINT_Y + 2.0)
rect("Metal5", cc_x + 15.0, 8.6, cc_x + 24.0, CINT_Y - 0.6)
rect("Metal4", cc_x + 15.0, VSS_TRUNK[0], cc_x + 24.0, 9.6)
cuts(4, cc_x + 15.0, 8.6, cc_x + 24.0, 9.6)

# OTA output down to Cc
out_landing = CINT_Y + CC + 1.9
rect("TopMetal1", cc_x + 10.0, CINT_Y + CC - 1.0, cc_x + 14.0, out_landing + 0.82)
stack(3, 6, cc_x + 12.0, out_landing)
ota.via2("OUT", cc_x + 12.0, out_landing)

# ports
drop(ota, "VCM", cc_x + 30.0)
drop(ota, "IB", cc_x + 32.0, "IB_OTA")
ota.draw()

# ---------------------------------------------------------------------------
# Park switch
# ---------------------------------------------------------------------------
# A, B and C in a row right of Cc, gates down to their pins, sources and
# drains up. VG comes over on Metal5 from Cint B's bottom plate and drops to
# A on the side away from the gates, so no PARK or PARKB metal runs near it.
# VINT leaves the OTA output landing on Metal4 and climbs to B.

PARK_X     = cc_x + 40.2
PARK_Y     = 46.0
PARK_PITCH = 3.0
PARK_TAP   = PARK_Y - 6.0
PARK_TOP   = PARK_Y + 2.0
RES_X      = PARK_X + 14.0
RES_L      = 36.0
RES_Y      = PARK_TOP - RES_L - 0.28
CPK_X      = PARK_X + 20.0
CPK        = 25.8

switch = pcell("nmosHV", w="0.3u", l="0.45u", ng=1)
gate_x = {}
for index, name in enumerate("ABC"):
    x0 = PARK_X + index * PARK_PITCH
    place(switch, x0, PARK_Y)
    xc = x0 + 0.565
    gate_x[name] = xc

    # The poly runs 0.85 um below the active before its contact, which keeps
    # the gate pad and its Metal1 clear of the strip on VG.
    rect("GatPoly", x0 + 0.34, PARK_Y - 0.85, x0 + 0.79, PARK_Y)
    rect("Cont", xc - 0.08, PARK_Y - 0.78, xc + 0.08, PARK_Y - 0.62)
    rect("Metal1", xc - 0.1, PARK_Y - 2.0, xc + 0.1, PARK_Y - 0.57)
    stack(1, 2, xc, PARK_Y - 1.8)

# gate lines down to their pins
park_drop = (gate_x["A"] + gate_x["B"]) / 2
parkb_drop = gate_x["C"] + 1.2
wire("Metal2", 0.3, (gate_x["A"], PARK_Y - 1.8), (gate_x["B"], PARK_Y - 1.8))
wire("Metal2", 0.3, (gate_x["C"], PARK_Y - 1.8), (parkb_drop, PARK_Y - 1.8))
for name, xc in (("PARK", park_drop), ("PARKB", parkb_drop)):
    stack(2, 3, xc, PARK_Y - 1.8)
    rect("Metal3", xc - 0.15, 0.0, xc + 0.15, PARK_Y - 1.8)
    label("Metal3", name, xc, 0.5)
    taken.append(xc)

# VG to A's outer strip
rect("Metal1", PARK_X - 0.9, PARK_Y, PARK_X + 0.23, PARK_Y + 0.3)
rect("Metal1", PARK_X - 0.9, PARK_Y, PARK_X - 0.5, PARK_Y + 1.7)
stack(1, 5, PARK_X - 0.7, PARK_Y + 1.5)
rect("Metal5", CINT_B + CINT, PARK_Y + 1.0, PARK_X - 0.5, PARK_Y + 2.0)

# M joins A, B and C
for xc in (PARK_X + 0.98, PARK_X + PARK_PITCH + 0.15, PARK_X + 2 * PARK_PITCH + 0.15):
    rect("Metal1", xc - 0.08, PARK_Y + 0.3, xc + 0.08, PARK_Y + 1.0)
    stack(1, 2, xc, PARK_Y + 1.0)
wire("Metal2", 0.3, (PARK_X + 0.98, PARK_Y + 1.0), (PARK_X + 2 * PARK_PITCH + 0.15, PARK_Y + 1.0))

# VINT to B, VPK from C
for xc, top_level in ((PARK_X + PARK_PITCH + 0.98, 4), (PARK_X + 2 * PARK_PITCH + 0.98, 2)):
    rect("Metal1", xc - 0.08, PARK_Y + 0.3, xc + 0.08, PARK_TOP)
    stack(1, top_level, xc, PARK_TOP)
wire("Metal4", 0.4, (cc_x + 12.0, out_landing), (PARK_X + PARK_PITCH + 0.98, out_landing),
     (PARK_X + PARK_PITCH + 0.98, PARK_TOP))

# substrate tie and thick oxide over the row
place(pcell("ptap1", w=um(11.0), l="1u"), PARK_X - 1.0, PARK_TAP)
rect("ThickGateOx", PARK_X - 1.6, PARK_TAP - 0.6, PARK_X + 10.6, PARK_Y + 1.0)
stack(1, 4, PARK_X + 9.5, PARK_TAP + 0.5)
rect("Metal4", PARK_X + 9.2, VSS_TRUNK[0], PARK_X + 9.8, PARK_TAP + 0.5)

# VPK tap: VCM at the bottom of the resistor, the cap's top plate at its top
place(pcell("rppd", w="0.5u", l=um(RES_L), b=0), RES_X, RES_Y)
stack(1, 2, RES_X + 0.25, PARK_TOP)
stack(1, 2, RES_X + 0.25, RES_Y - 0.28)
stack(2, 3, cc_x + 30.0, RES_Y - 0.28)
wire("Metal2", 0.4, (cc_x + 30.0, RES_Y - 0.28), (RES_X + 0.25, RES_Y - 0.28))

place(pcell("cmim", w=um(CPK), l=um(CPK)), CPK_X, CINT_Y)
stack(2, 6, CPK_X + 3.0, PARK_TOP)
wire("Metal2", 0.4, (PARK_X + 2 * PARK_PITCH + 0.98, PARK_TOP), (CPK_X + 3.0, PARK_TOP))
rect("TopMetal1", CPK_X + 2.18, CINT_Y + CPK - 1.0, CPK_X + 3.82, PARK_TOP + 0.82)
rect("Metal5", CPK_X + 6.0, 8.6, CPK_X + 18.0, CINT_Y - 0.6)
rect("Metal4", CPK_X + 6.0, VSS_TRUNK[0], CPK_X + 18.0, 9.6)
cuts(4, CPK_X + 6.0, 8.6, CPK_X + 18.0, 9.6)

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------
# VDDA on the lower Metal4 trunk, VSS on the upper one. Straps to VDDA come
# down on Metal3 under the VSS trunk; VSS straps stay on Metal4.

# trunks
WIDTH = ota_end + 4.5
rect("Metal4", 0.5, VDDA_TRUNK[0], WIDTH - 0.5, VDDA_TRUNK[1])
rect("Metal4", 0.5, VSS_TRUNK[0], WIDTH - 0.5, VSS_TRUNK[1])


def vdda_strap(x, y):
    stack(1, 3, x, y)
    rect("Metal3", x - 0.3, sum(VDDA_TRUNK) / 2, x + 0.3, y)
    stack(3, 4, x, sum(VDDA_TRUNK) / 2, 0.6, 0.6)


def vss_strap(x, y):
    stack(1, 4, x, y)
    rect("Metal4", x - 0.3, VSS_TRUNK[0], x + 0.3, y)


# straps
vss_strap(STRIP_X - 3.5, STRIP_RAIL + 0.5)
vdda_strap(STRIP_X - 1.8, WELL_RAIL + 0.5)
vdda_strap(ota_end + 1.0, OTA_WELL_RAIL + 0.5)
vss_strap(ota_end + 2.5, OTA_RAIL + 0.5)

# guard column between the strip and S1/S2, tied to the shield
rect("Metal4", s1_x - 5.5, VSS_TRUNK[0], s1_x - 4.0, SHIELD[0] + 1.0)
stack(1, 4, switch_end + 0.3, STRIP_RAIL + 0.5)
rect("Metal4", switch_end + 0.1, STRIP_RAIL + 0.2, s1_x - 5.0, STRIP_RAIL + 0.8)
stack(1, 4, s1_x - 1.7, S_TOP - 4.0)
rect("Metal4", s1_x - 5.0, S_TOP - 4.3, s1_x - 1.5, S_TOP - 3.7)

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

label("Metal4", "VDDA", 1.5, sum(VDDA_TRUNK) / 2)
label("Metal4", "VSS", 1.5, sum(VSS_TRUNK) / 2)
label("TopMetal1", "VINT", CINT_A + 40.0, sum(VINT_BUS) / 2)
label("TopMetal1", "VG", vg_landing + 4.0, S_PADS)

extent = top.dbbox()
print(f"core {extent.width():.1f} x {extent.height():.1f} um")
layout.write(OUTPUT)
