# ==============================================================================
#  upconverter.py  --  drawn core of the first-stage upconverter
# ==============================================================================

import atexit
import os
import shutil
import sys
import tempfile

import gdstk

# The kit's PCell library writes each preprocessed module to a fixed name in
# the temporary folder and deletes it after loading, so builds that run at
# once break each other. Each build gets a folder of its own before the
# library is imported.
PRIVATE_TMP = tempfile.mkdtemp(prefix="upconverter-layout-")
atexit.register(shutil.rmtree, PRIVATE_TMP, True)
os.environ["TMPDIR"] = tempfile.tempdir = PRIVATE_TMP

BASE = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [BASE, os.path.join(BASE, "pycell4klayout-api/source/python")]

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/upconverter.gds"

# ------------------------------------------------------------------------------
#  Device sizes (ip/upconverter.sp)
# ------------------------------------------------------------------------------
# Each Gm device (w=30u ng=4) and each tail (w=60u ng=6) is drawn as two
# halves, placed symmetrically about the array centre.

DEVICES = {
    "gm_half":   ("nmos", {"w": "15u",   "l": "1u",    "ng": 2}),
    "tail_half": ("nmos", {"w": "30u",   "l": "2u",    "ng": 3}),
    "switch":    ("nmos", {"w": "40u",   "l": "0.5u",  "ng": 4}),
    "mref":      ("nmos", {"w": "12u",   "l": "2u",    "ng": 1}),
    "mcopy":     ("nmos", {"w": "7.2u",  "l": "2u",    "ng": 1}),
    "mcopycas":  ("nmos", {"w": "40u",   "l": "0.5u",  "ng": 4}),
    "rdeg":      ("rppd", {"w": "3.2u",  "l": "12.1u", "b": 0}),
    "redge":     ("rppd", {"w": "1u",    "l": "3.87u", "b": 0}),
    "rlo":       ("rppd", {"w": "0.5u",  "l": "5.8u",  "b": 0}),
    "rcasc":     ("rppd", {"w": "1u",    "l": "11.3u", "b": 0}),
    "rcopyg":    ("rppd", {"w": "0.5u",  "l": "23.36u", "b": 7}),
    "clo":       ("cmim", {"w": "36.5u", "l": "36.5u"}),
    "cbias":     ("cmim", {"w": "20u",   "l": "20u"}),
    "ccopyg":    ("cmim", {"w": "52u",   "l": "52u"}),
    "tap_row":   ("ptap1", {"w": "178u", "l": "1u"}),
    "tap_bias":  ("ptap1", {"w": "60u",  "l": "1u"}),
}

# ------------------------------------------------------------------------------
#  Layers and rules
# ------------------------------------------------------------------------------

ACTIV, POLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
CUT_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
PAD = {1: 0.40, 2: 0.40, 3: 0.40, 4: 0.40, 5: 0.62, 6: 1.64}

WIRE = 0.40                 # Metal3 drops and Metal4 tracks
PITCH = 1.20                # track and drop pitch
COLUMN = 8.44               # one tail half wide
OFFSET = [0.6 + PITCH * i for i in range(7)]
CHIP = 250.0
CENTRE = CHIP / 2

# ------------------------------------------------------------------------------
#  Device cells from the kit's PCells
# ------------------------------------------------------------------------------

layout = kdb.Layout()
layout.technology_name = "sg13g2"
for key, (pcell, params) in DEVICES.items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = key
    layout.delete_cell(variant.cell_index())
with tempfile.TemporaryDirectory() as folder:
    path = os.path.join(folder, "devices.gds")
    layout.write(path)
    library = gdstk.read_gds(path)
cells = {cell.name: cell for cell in library.cells}

top = gdstk.Cell("upconverter")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                            (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def shapes(key, layer):
    return sorted((tuple(p.bounding_box()) for p in cells[key].get_polygons(
        layer=layer[0], datatype=layer[1])), key=lambda b: (b[0][0], b[0][1]))


def place(key, x, y):
    top.add(gdstk.Reference(cells[key], (snap(x), snap(y))))


def via(x, y, low, high):
    """Stack of cuts from metal `low` to metal `high` at (x, y)."""
    for level in range(low, high + 1):
        half = PAD[level] / 2
        rect(METAL[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        half = CUT_SIZE[level] / 2
        rect(CUT[level], x - half, y - half, x + half, y + half)


def wire(level, x0, y0, x1, y1, width=WIRE):
    half = width / 2
    rect(METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def drop(x, y0, y1, low=2, high=4):
    """Metal3 drop from a device strap at y0 to a track at y1."""
    wire(3, x, y0, x, y1)
    via(x, y0, low, 3)
    via(x, y1, 3, high)


def label(net, level, x, y, size=0.4):
    half = size / 2
    rect((METAL[level][0], 2), x - half, y - half, x + half, y + half)
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level][0], texttype=25))


# ------------------------------------------------------------------------------
#  MOS device with its straps
# ------------------------------------------------------------------------------

def mos(key, left, y, flip, mirror, width, drops):
    """Place a MOS PCell in a column and draw its straps and drops.

    drops maps "s", "d", "g" to (offset, target y, target metal); a target
    metal of 1 lands on a substrate tie, 4 on a track.
    """
    strips = [(b[0][0] + b[1][0]) / 2 for b in shapes(key, METAL1)
              if b[1][1] - b[0][1] > 1]
    gates = shapes(key, POLY)
    active = max(shapes(key, ACTIV), key=lambda b: b[1][0] - b[0][0])
    size = active[1][0] - active[0][0]
    height = active[1][1]
    start = (width - size) / 2

    def x_of(u):
        return left + (width - u if mirror else u)

    def y_of(v):
        return y + (height - v if flip else v)

    place(key, x_of(start + size) if mirror else x_of(start), y)
    if flip:
        top.references[-1].x_reflection = True
        top.references[-1].origin = (snap(top.references[-1].origin[0]), snap(y + height))

    # gate bar, contacts and Metal1
    g0, g1 = start + gates[0][0][0], start + gates[-1][1][0]
    rect(POLY, x_of(g0), y_of(height + 0.10), x_of(g1), y_of(height + 0.56))
    rect(METAL1, x_of(g0), y_of(height + 0.19), x_of(g1), y_of(height + 0.59))
    for gate in gates:
        cx = start + (gate[0][0] + gate[1][0]) / 2
        rect(CONT, x_of(cx) - 0.08, y_of(height + 0.30), x_of(cx) + 0.08, y_of(height + 0.46))

    # source and drain straps on Metal2
    order = sorted(start + s for s in strips)
    if mirror:
        order = sorted(order, reverse=True)
    levels = {"s": 0.25 * height, "d": 0.75 * height}
    for terminal, level in levels.items():
        if terminal not in drops:
            continue
        mine = [u for i, u in enumerate(order) if (i % 2 == 0) == (terminal == "s")]
        offset = drops[terminal][0]
        for u in mine:
            via(x_of(u), y_of(level), 1, 2)
        xs = [x_of(u) for u in mine] + [x_of(offset)]
        wire(2, min(xs), y_of(level), max(xs), y_of(level))
    gate_x = x_of(start + (gates[0][0][0] + gates[0][1][0]) / 2)
    via(gate_x, y_of(height + 0.39), 1, 2)
    offset = drops["g"][0]
    wire(2, gate_x, y_of(height + 0.39), x_of(offset), y_of(height + 0.39))

    # drops to tracks or ties
    for terminal, (offset, target, metal) in drops.items():
        y0 = y_of(height + 0.39) if terminal == "g" else y_of(levels[terminal])
        if metal == 1:
            wire(3, x_of(offset), y0, x_of(offset), target)
            via(x_of(offset), y0, 2, 3)
            via(x_of(offset), target, 1, 3)
        else:
            drop(x_of(offset), y0, target)


def dummy(key, left, y, flip, mirror, tie_y):
    """Row-end dummy with every terminal on the substrate tie."""
    mos(key, left, y, flip, mirror, COLUMN,
        {"s": (OFFSET[0], tie_y, 1), "d": (OFFSET[0], tie_y, 1), "g": (OFFSET[0], tie_y, 1)})


def resistor(key, x, y):
    """Place an rppd and return its (bottom, top) terminal centres."""
    place(key, x, y)
    pads = shapes(key, METAL1)
    ends = [((b[0][0] + b[1][0]) / 2 + x, (b[0][1] + b[1][1]) / 2 + y) for b in pads]
    return sorted(ends, key=lambda p: (p[1], p[0]))


def tie(key, x, y, spine_x=None):
    """Horizontal substrate tie, joined to the VSS spine at its left end."""
    place(key, x, y)
    if spine_x is not None:
        wire(1, spine_x, y + 0.5, x + 1.0, y + 0.5, width=0.6)
        via(spine_x, y + 0.5, 1, 3)


# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom: tails (gates down), Gm halves with the degeneration
# resistors in the middle, switch quads. Tracks run on Metal4, drops on Metal3
# at fixed offsets inside each column, so drops of different rows never meet.

CELLS = ["ii", "qq", "iq", "qi"]
HALF_ORDER = ["ii_p", "qq_n", "iq_p", "qi_n", "ii_n", "qq_p", "iq_n", "qi_p"]
QUAD_ORDER = [1, 2, 4, 3]
SWITCHES = {  # (IF side, LO side, Gm side); cell QQ has its IF sides swapped
    1: ("n", "p", "p"), 2: ("p", "n", "p"), 3: ("p", "p", "n"), 4: ("n", "n", "n")}
LO_OF = {"ii": "i", "qq": "q", "iq": "q", "qi": "i"}
BB_OF = {"ii": "I", "qq": "Q", "iq": "I", "qi": "Q"}

RESISTOR_PITCH = 5.2
MIDDLE = 4 * RESISTOR_PITCH + 1.6
ARRAY = 18 * COLUMN + MIDDLE
X0 = CENTRE - ARRAY / 2
SPINE_VSS = 1.0
SPINE_BIAS = CHIP - 2.0


def column_x(index):
    return X0 + index * COLUMN + (MIDDLE if index >= 9 else 0)


def band(start, groups, pitch=PITCH):
    """Track heights from a grounded track up: each group of nets, then a grounded track."""
    tracks, shields, y = {}, [start], start
    for group in groups:
        for net in group:
            y += pitch
            tracks[net] = y
        y += pitch
        shields.append(y)
    return tracks, shields


# Complementary nets share a pair of tracks between grounded ones, so that no
# net of one cell runs beside a net of another. The switch-side bands have a
# wider pitch, because the capacitance of the LO, IF and drain tracks costs
# conversion gain.
PAIRS = [[f"{c}_p", f"{c}_n"] for c in CELLS]
Y_TAP_A, Y_VSS_A, Y_BIAS_A = 0.6, 1.1, 2.6
Y_TAIL = 4.2
source_track, SHIELD_B = band(15.4, PAIRS)
Y_TAP_B = SHIELD_B[-1] - 0.5
Y_GM = SHIELD_B[-1] + 2.2
inputs, SHIELD_C = band(Y_GM + 8.6, [["I_p", "I_n"], ["Q_p", "Q_n"]] + PAIRS, 1.8)
bb_track = {net: inputs.pop(net) for net in ("I_p", "I_n", "Q_p", "Q_n")}
drain_track = inputs
Y_TAP_C = SHIELD_C[-1] - 0.5
Y_SHIELD = SHIELD_B + SHIELD_C
Y_SWITCH = SHIELD_C[-1] + 2.2
Y_LO = {name: Y_SWITCH + 11.8 + 2.4 * i for i, name in
        enumerate(["vss0", "i_p", "i_n", "vss1", "q_p", "q_n", "vss2"])}
Y_IF = {name: Y_LO["vss2"] + 2.4 * (i + 1) for i, name in enumerate(["vss0", "p", "n", "vss1"])}
ABOVE = Y_IF["vss1"]

# ------------------------------------------------------------------------------
#  Tails and Gm halves
# ------------------------------------------------------------------------------

columns = list(range(1, 17))
halves = HALF_ORDER + HALF_ORDER[::-1]
for index, half in zip(columns, halves):
    cell, side = half.split("_")
    mirror = index >= 9
    x = column_x(index)
    mos("tail_half", x, Y_TAIL, True, mirror, COLUMN,
        {"s": (OFFSET[0], Y_VSS_A, 4), "g": (OFFSET[2], Y_BIAS_A, 4),
         "d": (OFFSET[4], source_track[half], 4)})
    mos("gm_half", x, Y_GM, False, mirror, COLUMN,
        {"s": (OFFSET[4], source_track[half], 4), "d": (OFFSET[1], drain_track[half], 4),
         "g": (OFFSET[3], bb_track[f"{BB_OF[cell]}_{side}"], 4)})

for index in (0, 17):
    dummy("tail_half", column_x(index), Y_TAIL, True, index == 17, Y_TAP_A + 0.5)
    dummy("gm_half", column_x(index), Y_GM, False, index == 17, Y_TAP_B + 0.5)

# degeneration resistors between the two halves, mirrored pairs II/QI, QQ/IQ
for k, cell in enumerate(CELLS):
    x = column_x(9) - MIDDLE + 0.8 + k * RESISTOR_PITCH + 0.2
    bottom, top_end = resistor("rdeg", x, Y_GM + 0.2)
    near, far = (f"{cell}_p", f"{cell}_n") if k < 2 else (f"{cell}_n", f"{cell}_p")
    drop(x + 0.6, bottom[1], source_track[near], low=1)
    drop(x + 2.6, top_end[1], source_track[far], low=1)

# ------------------------------------------------------------------------------
#  Switch quads
# ------------------------------------------------------------------------------

switch_columns = list(range(1, 17))
for n, index in enumerate(switch_columns):
    quad = n // 4
    cell = CELLS[quad]
    number = (QUAD_ORDER if quad < 2 else QUAD_ORDER[::-1])[n % 4]
    if_side, lo_side, gm_side = SWITCHES[number]
    if cell == "qq":
        if_side = {"p": "n", "n": "p"}[if_side]
    mos("switch", column_x(index), Y_SWITCH, False, index >= 9, COLUMN,
        {"s": (OFFSET[5], drain_track[f"{cell}_{gm_side}"], 4),
         "g": (OFFSET[2], Y_LO[f"{LO_OF[cell]}_{lo_side}"], 4),
         "d": (OFFSET[4], Y_IF[if_side], 4)})
for index in (0, 17):
    dummy("switch", column_x(index), Y_SWITCH, False, index == 17, Y_TAP_C + 0.5)

# ------------------------------------------------------------------------------
#  Ties, tracks and spines
# ------------------------------------------------------------------------------

for y in (Y_TAP_A, Y_TAP_B, Y_TAP_C):
    tie("tap_row", CENTRE - 89, y, SPINE_VSS)

wire(3, SPINE_VSS, Y_TAP_A, SPINE_VSS, ABOVE + 5.6, width=1.0)
wire(3, SPINE_BIAS, Y_BIAS_A, SPINE_BIAS, ABOVE + 6.8, width=1.0)

ARRAY_LEFT, ARRAY_RIGHT = X0 - 1, X0 + ARRAY + 1
wire(4, SPINE_VSS, Y_VSS_A, ARRAY_RIGHT, Y_VSS_A, width=0.8)
via(SPINE_VSS, Y_VSS_A, 3, 4)
wire(4, ARRAY_LEFT, Y_BIAS_A, SPINE_BIAS, Y_BIAS_A)
via(SPINE_BIAS, Y_BIAS_A, 3, 4)
for y in list(source_track.values()) + list(drain_track.values()):
    wire(4, ARRAY_LEFT, y, ARRAY_RIGHT, y)

# grounded tracks between the pairs
for y in Y_SHIELD:
    wire(4, SPINE_VSS, y, ARRAY_RIGHT, y)
    via(SPINE_VSS, y, 3, 4)
for net, y in bb_track.items():
    wire(4, 3.0, y, ARRAY_RIGHT, y)
    label(f"BB{net.upper()}", 4, 3.0, y)

# LO tracks span the whole array, I turning up at the left, Q at the right
LO_LEFT, LO_RIGHT = 30.0, CHIP - 30.0
for name, y in Y_LO.items():
    if name.startswith("vss"):
        wire(4, SPINE_VSS, y, LO_RIGHT + 2.4, y)
        via(SPINE_VSS, y, 3, 4)
    else:
        wire(4, LO_LEFT - 2.4, y, LO_RIGHT + 2.4, y)

# IF tracks: IFI over the left quads, IFQ over the right ones
for name, y in Y_IF.items():
    if name.startswith("vss"):
        wire(4, SPINE_VSS, y, CHIP - 3.0, y)
        via(SPINE_VSS, y, 3, 4)
    else:
        wire(4, ARRAY_LEFT, y, CENTRE - 1.0, y)
        wire(4, CENTRE + 1.0, y, ARRAY_RIGHT, y)
        label(f"IFI_{name.upper()}", 4, ARRAY_LEFT, y)
        label(f"IFQ_{name.upper()}", 4, ARRAY_RIGHT, y)

# ------------------------------------------------------------------------------
#  LO1 coupling
# ------------------------------------------------------------------------------
# Each LO phase has a slice of a series resistor (REDGE), a bias resistor to
# VDD (RLO) and a coupling capacitor in the top row. The Q slices mirror the
# I slices, so both paths have the same lengths.

Y_VDD = ABOVE + 29.7
Y_CAP = 197.0
wire(4, 3.0, Y_VDD, CHIP - 3.0, Y_VDD)
label("VDD", 4, 3.0, Y_VDD)

CAP_X = {"I_P": 1.2, "I_N": 42.0, "Q_N": CHIP - 42.0 - 36.5, "Q_P": CHIP - 1.2 - 36.5}
SLICE = {"N": (LO_LEFT, ABOVE + 11.6), "P": (LO_LEFT + 2.4, ABOVE + 20.6)}

for phase in "IQ":
    for side in "PN":
        column, y_lo = SLICE[side]
        track = Y_LO[f"{phase.lower()}_{side.lower()}"]
        sign = 1 if phase == "I" else -1
        x_drop = column if phase == "I" else CHIP - column
        x_edge = 8.0 if phase == "I" else CHIP - 8.0 - 1.0
        x_bias = 16.0 if phase == "I" else CHIP - 16.0 - 0.5

        edge = resistor("redge", x_edge, y_lo + 0.5)
        bias = resistor("rlo", x_bias, y_lo + 0.5)
        wire(1, edge[0][0], edge[0][1], x_drop, edge[0][1], width=0.3)
        wire(3, x_drop, track, x_drop, edge[0][1])
        via(x_drop, track, 3, 4)
        via(x_drop, edge[0][1], 1, 3)
        drop(bias[1][0], bias[1][1], Y_VDD, low=1)

        # coupling capacitor: LO1 on Metal5, couple tab on TopMetal1
        cap_x = CAP_X[f"{phase}_{side}"]
        place("clo", cap_x, Y_CAP)
        label(f"LO1{phase}_{side}", 5, cap_x + 18.25, Y_CAP + 18.25, size=1.0)
        x_tab = edge[1][0] - sign * 4.0
        via(x_tab, edge[1][1] + 3.0, 1, 6)
        wire(1, edge[1][0], edge[1][1], x_tab, edge[1][1], width=0.3)
        wire(1, x_tab, edge[1][1], x_tab, edge[1][1] + 3.0, width=0.3)
        y_turn = edge[1][1] + 3.0
        x_cap = cap_x + 18.25
        wire(6, x_tab, y_turn, x_cap, y_turn, width=1.64)
        wire(6, x_cap, y_turn, x_cap, Y_CAP + 1.0, width=1.64)

# ------------------------------------------------------------------------------
#  Tail bias and test copy
# ------------------------------------------------------------------------------

Y_BIAS_VSS, Y_BIAS_TAIL, Y_COPY_SOURCE = ABOVE + 5.6, ABOVE + 6.8, ABOVE + 8.0
Y_IT, Y_COPY_GATE, Y_IB = ABOVE + 23.7, ABOVE + 26.1, ABOVE + 28.5
Y_BIAS_TAP, Y_BIAS_ROW = ABOVE + 9.6, ABOVE + 12.6
BIAS_X = 96.0

wire(4, SPINE_VSS, Y_BIAS_VSS, BIAS_X + 50, Y_BIAS_VSS)
via(SPINE_VSS, Y_BIAS_VSS, 3, 4)
wire(4, BIAS_X - 2, Y_BIAS_TAIL, SPINE_BIAS, Y_BIAS_TAIL)
via(SPINE_BIAS, Y_BIAS_TAIL, 3, 4)
wire(4, BIAS_X - 2, Y_COPY_SOURCE, BIAS_X + 40, Y_COPY_SOURCE)
# IT_MIX swings from VDD to ATEST at every TSEL edge. Run beside IB_MIX and
# copy_gate it kicked the tails and the copy 0.2 % in the test mode, so it is
# kept short and a free track away from both.
for y in (Y_COPY_GATE, Y_IB):
    wire(4, BIAS_X - 2, y, BIAS_X + 60, y)
wire(4, BIAS_X - 2, Y_IT, BIAS_X + 2 * COLUMN + OFFSET[4] + 1.0, Y_IT)
label("IT_MIX", 4, BIAS_X - 2, Y_IT)
label("IB_MIX", 4, BIAS_X - 2, Y_IB)
label("VSS", 4, BIAS_X + 50, Y_BIAS_VSS)

tie("tap_bias", BIAS_X - 2, Y_BIAS_TAP)
via(BIAS_X + 45, Y_BIAS_TAP + 0.5, 1, 3)
wire(3, BIAS_X + 45, Y_BIAS_TAP + 0.5, BIAS_X + 45, Y_BIAS_VSS)
via(BIAS_X + 45, Y_BIAS_VSS, 3, 4)

mos("mref", BIAS_X, Y_BIAS_ROW, True, False, COLUMN,
    {"s": (OFFSET[0], Y_BIAS_VSS, 4), "g": (OFFSET[2], Y_BIAS_TAIL, 4),
     "d": (OFFSET[4], Y_BIAS_TAIL, 4)})
mos("mcopy", BIAS_X + COLUMN, Y_BIAS_ROW, True, False, COLUMN,
    {"s": (OFFSET[0], Y_BIAS_VSS, 4), "g": (OFFSET[2], Y_BIAS_TAIL, 4),
     "d": (OFFSET[4], Y_COPY_SOURCE, 4)})
mos("mcopycas", BIAS_X + 2 * COLUMN, Y_BIAS_ROW, False, False, COLUMN,
    {"s": (OFFSET[5], Y_COPY_SOURCE, 4), "g": (OFFSET[2], Y_COPY_GATE, 4),
     "d": (OFFSET[4], Y_IT, 4)})

casc = resistor("rcasc", BIAS_X + 3 * COLUMN + 2.0, Y_BIAS_ROW + 0.5)
drop(casc[0][0], casc[0][1], Y_BIAS_TAIL, low=1)
drop(casc[1][0], casc[1][1], Y_IB, low=1)

copy = resistor("rcopyg", BIAS_X + 40.0, ABOVE + 33.6)
drop(copy[0][0], copy[0][1], Y_IB, low=1)
drop(copy[1][0], copy[1][1], Y_COPY_GATE, low=1)

# bias capacitors: top plates down on TopMetal1, bottom plates to VSS
for key, x, size, net_y in (("ccopyg", 84.0, 52.0, Y_COPY_GATE), ("cbias", 142.0, 20.0, Y_BIAS_TAIL)):
    place(key, x, Y_CAP)
    x_tab = x + size / 2
    wire(6, x_tab, Y_CAP + 1.0, x_tab, ABOVE + 60.0, width=1.64)
    via(x_tab, ABOVE + 60.0, 3, 6)
    wire(3, x_tab, ABOVE + 60.0, x_tab, net_y)
    via(x_tab, net_y, 3, 4)
    x_plate = x - 0.3 if key == "ccopyg" else x + size + 0.3
    via(x_plate, Y_CAP + 2.0, 3, 5)
    wire(3, x_plate, Y_CAP + 2.0, x_plate, Y_BIAS_VSS)
    via(x_plate, Y_BIAS_VSS, 3, 4)

wire(4, BIAS_X + 50, Y_BIAS_VSS, 165.0, Y_BIAS_VSS)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
library = gdstk.Library("upconverter", unit=1e-6, precision=1e-9)
library.add(top, *top.dependencies(True))
library.write_gds(OUT)
