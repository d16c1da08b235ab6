#------------------------------------------------------------------------------
# ir_ladder.py   drawn R-2R ladder unit array with its switches
#------------------------------------------------------------------------------
import os
import pya

# ---------------------------------------------------------------- sizes
UNIT_W       = "7u"
UNIT_L       = "5u"
DUMMY_W      = "3.5u"
REPLICA_P_W  = "2u"
REPLICA_P_L  = "1u"
DIODE_W      = "0.4u"
DIODE_L      = "8u"
COPY_L       = "8u"
COPY_W       = {7: "0.3u", 6: "0.45u", 5: "0.52u", 4: "0.535u",
                3: "0.53u", 2: "0.505u", 1: "0.46u", 0: "0.37u"}
CLAMP_W      = "1u"
CLAMP_L      = "1u"
STEER_W      = "0.5u"
STEER_L      = "0.5u"

# ---------------------------------------------------------------- floor plan
PITCH        = 9.0          # column slot
UNIT_X       = 1.66         # unit active inside its slot
STRIP_LEFT   = 1.81         # source and drain strip centres in the slot
STRIP_RIGHT  = 7.19
LINE_K       = 2.0          # Metal5 lines inside a switch column
LINE_SW      = 3.0
LINE_SWB     = 4.5
TRACK_W      = 3.0
TRACK_PITCH  = 3.5
RISER_W      = 2.0
TURN_X       = -33.5
EDGE_LEFT    = -47.5
EDGE_RIGHT   = 54.0
STRAP_W      = 6.0

# row bases (active bottom, um)
UNIT_H       = 7.0
TRACKS       = 8 * TRACK_PITCH
Y_COPY_TOP   = 0.0
Y_RD         = -3.3
SERIES_RUN   = 5.0          # serpentine run height in each series link
Y_STEER_B    = 5.0
Y_DUMMY_B    = 10.0
Y_DUMP       = 14.5
Y_RING_B     = 23.0
Y_B          = 32.0
Y_CH2        = Y_B + UNIT_H + 3.5
Y_S          = Y_CH2 + TRACKS + 3.2
Y_R          = Y_S + 11.0
Y_CH1        = Y_R + UNIT_H + 2.3
Y_A          = Y_CH1 + TRACKS + 2.9
Y_RING_T     = Y_A + 9.0
Y_OUT        = Y_RING_T + 10.0
Y_DUMMY_A    = Y_OUT + 7.0
Y_STEER_A    = Y_DUMMY_A + 8.5
Y_TOP        = Y_STEER_A + 2.6

# kit's typical sheet and via resistances (Magic extraction deck)
SHEET = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088}
R_VIA = 9.0

# ---------------------------------------------------------------- layout
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ir_ladder")

POLY  = layout.layer(5, 0)
CONT  = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0),
         4: layout.layer(50, 0), 5: layout.layer(67, 0)}
VIA   = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0),
         4: layout.layer(66, 0)}
TEXT  = {1: layout.layer(8, 25), 2: layout.layer(10, 25), 3: layout.layer(30, 25),
         4: layout.layer(50, 25), 5: layout.layer(67, 25)}


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                     um(max(x1, x2)), um(max(y1, y2))))


def snap(value):
    """Nearest point of the kit's 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def cuts(layer, x1, y1, x2, y2, size=0.19, space=0.22, inset=0.06):
    """Fill a rectangle with a centred cut array and return the count."""
    x1, x2 = min(x1, x2) + inset, max(x1, x2) - inset
    y1, y2 = min(y1, y2) + inset, max(y1, y2) - inset
    pitch = size + space
    columns = max(1, int((x2 - x1 + space) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 + space) / pitch + 1e-6))
    if columns > 3 and rows > 3 and space < 0.29:
        return cuts(layer, x1 - inset, y1 - inset, x2 + inset, y2 + inset,
                    size, 0.29, inset)
    x0 = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
    y0 = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
    for i in range(columns):
        for j in range(rows):
            rect(layer, x0 + i * pitch, y0 + j * pitch,
                 x0 + i * pitch + size, y0 + j * pitch + size)
    return columns * rows


def stack(x1, y1, x2, y2, low, high):
    for level in range(low, high + 1):
        rect(METAL[level], x1, y1, x2, y2)
        if level < high:
            cuts(VIA[level], x1, y1, x2, y2)


def pad_stack(cx, cy, low, high, half=0.3):
    stack(cx - half, cy - half, cx + half, cy + half, low, high)


def label(level, x, y, text):
    top.shapes(TEXT[level]).insert(pya.Text(text, pya.Trans(um(x), um(y))))


# ---------------------------------------------------------------- devices
# PCells are created one variant at a time and reused for every copy.
def nmos(w, l):
    return layout.create_cell("nmos", "SG13_dev", {"w": w, "l": l, "ng": 1})


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))


def microns(text):
    return float(text.rstrip("u"))


def flat_device(cell, x, width):
    """Copy-row device: gate poly down to the rd line, source up to the tie row."""
    w = microns(width)
    place(cell, x, Y_COPY_TOP - w)
    rect(POLY, x + 0.34, Y_RD, x + 8.34, Y_COPY_TOP - w - 0.18)
    cuts(CONT, x + 0.45, Y_RD + 0.15, x + 8.23, Y_RD + 0.31, size=0.16, space=0.18,
         inset=0.0)
    rect(METAL[1], x + 0.07, Y_COPY_TOP - w, x + 0.29, Y_COPY_TOP + 1.5)
    drain = x + 8.53
    middle = snap(Y_COPY_TOP - max(w, 0.5) / 2)
    rect(METAL[1], drain - 0.21, Y_COPY_TOP - max(w, 0.5), drain + 0.21, Y_COPY_TOP)
    return drain, middle


unit_cell = nmos(UNIT_W, UNIT_L)
dummy_cell = nmos(DUMMY_W, UNIT_L)
steer_cell = nmos(STEER_W, STEER_L)
clamp_cell = nmos(CLAMP_W, CLAMP_L)
diode_cell = nmos(DIODE_W, DIODE_L)
copy_cells = {bit: nmos(COPY_W[bit], COPY_L) for bit in range(8)}
pmos_cell = layout.create_cell("pmos", "SG13_dev",
                               {"w": REPLICA_P_W, "l": REPLICA_P_L, "ng": 1})
ntap_cell = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
rail_cell = layout.create_cell("ptap1", "SG13_dev",
                               {"w": "%.2fu" % (EDGE_RIGHT - EDGE_LEFT), "l": "0.6u"})


def strip(x, y, height, level):
    """Strap a source or drain strip up to the given metal level."""
    rect(METAL[1], x - 0.21, y, x + 0.21, y + height)
    for upper in range(2, level + 1):
        rect(METAL[upper], x - (0.21 if upper == 2 else RISER_W / 2), y,
             x + (0.21 if upper == 2 else RISER_W / 2), y + height)
        cuts(VIA[upper - 1], x - 0.21, y, x + 0.21, y + height)


def gate_pad(x1, x2, y_edge, side, stack_x=None):
    """Poly extension with a contact row, Metal1 pad and a stack to Metal5."""
    s = 1 if side == "top" else -1
    edge = y_edge + s * 0.18
    rect(POLY, x1, edge, x2, y_edge + s * 1.3)
    cuts(CONT, x1 + 0.1, y_edge + s * 0.79, x2 - 0.1, y_edge + s * 0.95,
         size=0.16, space=0.18, inset=0.0)
    centre = y_edge + s * 0.875
    middle = (x1 + x2) / 2
    half = max((x2 - x1) / 2, 0.3)
    rect(METAL[1], middle - half, y_edge + s * 0.55, middle + half, y_edge + s * 1.2)
    if stack_x is not None:
        pad_stack(stack_x, centre, 1, 5)


def rail_at(y):
    place(rail_cell, EDGE_LEFT, y)
    rect(METAL[1], EDGE_LEFT, y - 0.05, EDGE_RIGHT, y + 0.65)


def rail(y_edge, side):
    """Substrate tie row 1.45 um beyond an active edge."""
    rail_at(y_edge + 1.45 if side == "top" else y_edge - 2.05)


def dummy(column, y, side):
    """Unit with drain, source and gate on the nearby substrate tie row."""
    x = column * PITCH + UNIT_X
    place(unit_cell, x, y)
    edge = y + UNIT_H if side == "top" else y
    s = 1 if side == "top" else -1
    gate_pad(x + 0.34, x + 5.34, edge, side)
    for strip_x in (x + 0.15, x + 5.53):
        rect(METAL[1], strip_x - 0.08, edge, strip_x + 0.08, edge + s * 0.6)
    rect(METAL[1], x - 0.06, edge + s * 0.55, x + 5.74, edge + s * 1.5)


def slot(column):
    return column * PITCH


# ---------------------------------------------------------------- leg placement
# Rung k sits in column 3 - k and its two switches in the mirror column k - 3,
# about the centre of column 0. A gradient along the rows therefore adds to
# the rung what it takes from the switch, and every leg's rung plus switch
# sums to the same value in both switch states. Along the columns all rungs
# share one row and the output and dump switches one row each, so such a
# gradient moves every leg in the same state by the same amount.
def rung_column(bit):
    return 3 - bit


def switch_column(bit):
    return bit - 3


wire = {}


def add_wire(name, level, length, width):
    wire[name] = wire.get(name, 0.0) + SHEET[level] * length / width


def add_vias(name, count):
    wire[name] = wire.get(name, 0.0) + R_VIA / count


# ---------------------------------------------------------------- ring and rails
for column in range(-5, 6):
    dummy(column, Y_RING_T, "top")
    dummy(column, Y_RING_B, "bottom")
for column in (-5, 5):
    for y, side in ((Y_A, "bottom"), (Y_R, "bottom"), (Y_S, "bottom"), (Y_B, "top")):
        dummy(column, y, side)
dummy(4, Y_R, "bottom")

for y_edge, side in ((Y_COPY_TOP, "top"), (Y_RING_T + UNIT_H, "top"),
                     (Y_RING_B, "bottom"), (Y_A, "bottom"), (Y_R, "bottom"),
                     (Y_S, "bottom"), (Y_B + UNIT_H, "top")):
    rail(y_edge, side)
# The tie rows beside gate pads sit farther out, for the wide Metal1 space.
ts_rail = Y_DUMMY_A + 3.5 + 1.9
rail_at(ts_rail)
rail_at(Y_DUMMY_B - 2.5)
rect(METAL[1], EDGE_LEFT, Y_COPY_TOP + 1.40, EDGE_LEFT + 1.0, ts_rail + 0.65)
label(1, EDGE_LEFT + 0.5, ts_rail + 0.3, "vss")

# ---------------------------------------------------------------- series row
# The R-2R ratio holds only while each rung path carries twice the wire of
# a series link. The rungs' channel tracks carry far more, which left bit 7
# 0.16 LSB short, so a narrow Metal2 serpentine follows each series unit.
# Both wires are metal, so the ratio holds over temperature.
def serpentine(x_from, x_to):
    top_y, bottom_y = Y_S + 1.0 + SERIES_RUN, Y_S + 1.0
    runs = (x_from + 0.71, x_from + 1.56, x_from + 2.41)
    points = [(x_from, top_y), (runs[0], top_y), (runs[0], bottom_y), (runs[1], bottom_y),
              (runs[1], top_y), (runs[2], top_y), (runs[2], bottom_y), (x_to, bottom_y)]
    path = pya.Path([pya.Point(um(x), um(y)) for x, y in points], um(0.3), um(0.15), um(0.15))
    top.shapes(METAL[2]).insert(path.polygon())
    length = sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))
    wire["serpentine"] = SHEET[2] * length / 0.3


# root | XS7 | n6 | XS6 | ... | XS1 | n0 | XT1 | t0 | XT0 | dump
for column in range(-4, 5):
    x = slot(column) + UNIT_X
    place(unit_cell, x, Y_S)
    for strip_x in (STRIP_LEFT, STRIP_RIGHT):
        strip(slot(column) + strip_x, Y_S, UNIT_H, 2)
    if column < 3:
        serpentine(slot(column) + STRIP_RIGHT, slot(column + 1) + STRIP_LEFT)
    elif column == 3:
        rect(METAL[2], slot(column) + STRIP_RIGHT - 0.21, Y_S + 2.5,
             slot(column + 1) + STRIP_LEFT + 0.21, Y_S + 4.5)
rect(POLY, slot(-4) + UNIT_X + 0.34, Y_S + UNIT_H + 0.18,
     slot(4) + UNIT_X + 5.34, Y_S + UNIT_H + 1.3)
rect(METAL[2], EDGE_LEFT + 3.0, Y_S + 2.5, slot(-4) + STRIP_LEFT + 0.21, Y_S + 4.5)
label(2, EDGE_LEFT + 3.5, Y_S + 3.5, "root")

# XT0 to the dump line, beside the last column of switches
t0_x = slot(4) + 9.0
rect(METAL[2], slot(4) + STRIP_RIGHT - 0.21, Y_S + 3.0, t0_x + 0.3, Y_S + 4.0)
cuts(VIA[2], t0_x - 0.3, Y_S + 3.0, t0_x + 0.3, Y_S + 4.0)
rect(METAL[3], t0_x - 0.3, Y_DUMP + 1.0, t0_x + 0.3, Y_S + 4.0)

# ---------------------------------------------------------------- rung row
for bit in range(8):
    column = rung_column(bit)
    place(unit_cell, slot(column) + UNIT_X, Y_R)
    strip(slot(column) + STRIP_LEFT, Y_R, UNIT_H, 2)
    strip(slot(column) + STRIP_RIGHT, Y_R, UNIT_H, 3)
    rect(METAL[2], slot(column) + STRIP_LEFT - 0.21, Y_S + UNIT_H,
         slot(column) + STRIP_LEFT + 0.21, Y_R)
rect(POLY, slot(-4) + UNIT_X + 0.34, Y_R + UNIT_H + 0.18,
     slot(3) + UNIT_X + 5.34, Y_R + UNIT_H + 1.3)

# gate rail feeds from the vdd line
vdd_x = slot(-4) + LINE_SW
for y in (Y_S, Y_R):
    cuts(CONT, vdd_x - 0.25, y + UNIT_H + 0.79, vdd_x + 0.25, y + UNIT_H + 0.95,
         size=0.16, space=0.18, inset=0.0)
    rect(METAL[1], vdd_x - 0.3, y + UNIT_H + 0.55, vdd_x + 0.3, y + UNIT_H + 1.2)
    pad_stack(vdd_x, y + UNIT_H + 0.875, 1, 5)

# ---------------------------------------------------------------- switch rows
for bit in range(8):
    column = switch_column(bit)
    x = slot(column) + UNIT_X
    place(unit_cell, x, Y_A)
    strip(slot(column) + STRIP_LEFT, Y_A, UNIT_H, 3)
    strip(slot(column) + STRIP_RIGHT, Y_A, UNIT_H, 3)
    gate_pad(x + 0.34, x + 5.34, Y_A + UNIT_H, "top", slot(column) + LINE_SW)
    rect(METAL[3], slot(column) + STRIP_RIGHT - RISER_W / 2, Y_A + UNIT_H,
         slot(column) + STRIP_RIGHT + RISER_W / 2, Y_OUT + 1.0)
    add_wire("out%d" % bit, 3, Y_OUT - Y_A - UNIT_H + 0.5, RISER_W)

    place(unit_cell, x, Y_B)
    strip(slot(column) + STRIP_LEFT, Y_B, UNIT_H, 3)
    strip(slot(column) + STRIP_RIGHT, Y_B, UNIT_H, 3)
    gate_pad(x + 0.34, x + 5.34, Y_B, "bottom", slot(column) + LINE_SWB)
    rect(METAL[3], slot(column) + STRIP_RIGHT - RISER_W / 2, Y_DUMP + STRAP_W - 1.0,
         slot(column) + STRIP_RIGHT + RISER_W / 2, Y_B)
    add_wire("dump%d" % bit, 3, Y_B - Y_DUMP - STRAP_W + 0.5, RISER_W)

# replica units beside the switches, ends tied to rep
rep_x = slot(-4) + LINE_SWB
for y, side in ((Y_A, "top"), (Y_B, "bottom")):
    x = slot(-4) + UNIT_X
    place(unit_cell, x, y)
    strip(slot(-4) + STRIP_LEFT, y, UNIT_H, 2)
    strip(slot(-4) + STRIP_RIGHT, y, UNIT_H, 2)
    rect(METAL[2], slot(-4) + STRIP_LEFT, y + 3.0, slot(-4) + STRIP_RIGHT, y + 4.0)
    pad_stack(rep_x, y + 3.5, 2, 5)
    gate_pad(x + 0.34, x + 5.34, y + (UNIT_H if side == "top" else 0.0), side, vdd_x)

# ---------------------------------------------------------------- leg wiring
# Each leg leaves its rung on Metal2, turns at the left end of the channel
# onto Metal4 and comes back to its switch. The out and back runs add up to
# the same length for every column pair, and the rung and switch risers add
# up to the channel's height whichever track a leg takes, so every leg has
# the same wire, width and via count to each line.
def channel(bit, y_track, rung_end, switch_end, name):
    rung_x = slot(rung_column(bit)) + STRIP_RIGHT
    switch_x = slot(switch_column(bit)) + STRIP_LEFT
    y1, y2 = y_track, y_track + TRACK_W
    rect(METAL[3], rung_x - RISER_W / 2, min(rung_end, y1), rung_x + RISER_W / 2,
         max(rung_end, y2))
    rect(METAL[3], switch_x - RISER_W / 2, min(switch_end, y1),
         switch_x + RISER_W / 2, max(switch_end, y2))
    rect(METAL[2], TURN_X, y1, rung_x + RISER_W / 2, y2)
    rect(METAL[4], TURN_X, y1, switch_x + RISER_W / 2, y2)
    via_rung = cuts(VIA[2], rung_x - RISER_W / 2, y1, rung_x + RISER_W / 2, y2)
    via_switch = cuts(VIA[3], switch_x - RISER_W / 2, y1, switch_x + RISER_W / 2, y2)
    rect(METAL[3], TURN_X, y1, TURN_X + TRACK_W, y2)
    via_turn = (cuts(VIA[2], TURN_X, y1, TURN_X + TRACK_W, y2),
                cuts(VIA[3], TURN_X, y1, TURN_X + TRACK_W, y2))
    riser = abs(rung_end - (y1 + y2) / 2) + abs(switch_end - (y1 + y2) / 2)
    add_wire(name, 3, riser, RISER_W)
    add_wire(name, 2, rung_x - TURN_X - TRACK_W / 2, TRACK_W)
    add_wire(name, 4, switch_x - TURN_X - TRACK_W / 2, TRACK_W)
    for count in (via_rung, via_switch) + via_turn:
        add_vias(name, count)


for bit in range(8):
    channel(bit, Y_CH1 + TRACK_PITCH * bit, Y_R + UNIT_H, Y_A, "out%d" % bit)
    channel(bit, Y_CH2 + TRACK_PITCH * bit, Y_R, Y_B + UNIT_H, "dump%d" % bit)

# ---------------------------------------------------------------- lines
for y, name in ((Y_OUT, "out"), (Y_DUMP, "dump")):
    stack(EDGE_LEFT + 2.0, y, EDGE_RIGHT, y + STRAP_W, 3, 4)
    label(3, EDGE_LEFT + 2.5, y + STRAP_W / 2, name)
    length = slot(4) + STRIP_RIGHT - EDGE_LEFT - 2.0
    wire["line_" + name] = SHEET[3] * length / STRAP_W / 2

# ---------------------------------------------------------------- charge dummies
for bit in range(8):
    column = switch_column(bit)
    x = slot(column) + UNIT_X
    place(dummy_cell, x, Y_DUMMY_A)
    place(dummy_cell, x, Y_DUMMY_B)
    for strip_x in (STRIP_LEFT, STRIP_RIGHT):
        strip(slot(column) + strip_x, Y_DUMMY_A, 3.5, 3)
        rect(METAL[3], slot(column) + strip_x - RISER_W / 2, Y_OUT + STRAP_W - 1.0,
             slot(column) + strip_x + RISER_W / 2, Y_DUMMY_A)
        strip(slot(column) + strip_x, Y_DUMMY_B, 3.5, 3)
        rect(METAL[3], slot(column) + strip_x - RISER_W / 2, Y_DUMMY_B,
             slot(column) + strip_x + RISER_W / 2, Y_DUMP + 1.0)
    gate_pad(x + 0.34, x + 5.34, Y_DUMMY_A + 3.5, "top", slot(column) + LINE_SWB)
    gate_pad(x + 0.34, x + 5.34, Y_DUMMY_B, "bottom", slot(column) + LINE_SW)


# ---------------------------------------------------------------- leakage copies
def steer(column, y, centre, side, line_end):
    """Steering switch between a copy's k node and a line strap."""
    x = slot(column) + centre - 0.59
    place(steer_cell, x, y)
    gate_pad(x + 0.34, x + 0.84, y + (0.5 if side == "top" else 0.0), side,
             slot(column) + centre)
    s = -1 if side == "top" else 1
    edge = y if side == "top" else y + 0.5
    pads = {}
    for name, strip_x in (("k", x + 0.15), ("line", x + 1.03)):
        rect(METAL[1], strip_x - 0.11, edge, strip_x + 0.11, edge + s * 0.9)
        middle = edge + s * 1.2
        rect(METAL[1], strip_x - 0.3, middle - 0.3, strip_x + 0.3, middle + 0.3)
        rect(METAL[2], strip_x - 0.3, middle - 0.3, strip_x + 0.3, middle + 0.3)
        cuts(VIA[1], strip_x - 0.3, middle - 0.3, strip_x + 0.3, middle + 0.3)
        pads[name] = (strip_x, middle)
    k_x, k_y = pads["k"]
    rect(METAL[2], slot(column) + LINE_K - 0.3, k_y - 0.25, k_x + 0.3, k_y + 0.25)
    pad_stack(slot(column) + LINE_K, k_y, 2, 5)
    line_x, line_y = pads["line"]
    rect(METAL[3], line_x - 0.25, min(line_y - 0.3, line_end), line_x + 0.25,
         max(line_y + 0.3, line_end))
    cuts(VIA[2], line_x - 0.25, line_y - 0.3, line_x + 0.25, line_y + 0.3)


for bit in range(8):
    column = switch_column(bit)
    steer(column, Y_STEER_A, LINE_SW, "top", Y_OUT + STRAP_W - 1.0)
    steer(column, Y_STEER_B, LINE_SWB, "bottom", Y_DUMP + 1.0)

    # copy device: k on the drain, rd on the gate, source to the tie row
    drain, middle = flat_device(copy_cells[bit], slot(column) + 0.16, COPY_W[bit])
    rect(METAL[2], slot(column) + LINE_K - 0.3, middle - 0.25, drain + 0.21, middle + 0.25)
    cuts(VIA[1], drain - 0.21, middle - 0.25, drain + 0.21, middle + 0.25)
    pad_stack(slot(column) + LINE_K, middle, 2, 5)

    # switch gate lines and the copy's k line
    rect(METAL[5], slot(column) + LINE_SW - 0.2, Y_DUMMY_B - 1.2,
         slot(column) + LINE_SW + 0.2, Y_TOP)
    rect(METAL[5], slot(column) + LINE_SWB - 0.2, Y_STEER_B - 1.2,
         slot(column) + LINE_SWB + 0.2, Y_TOP)
    rect(METAL[5], slot(column) + LINE_K - 0.2, middle - 0.3,
         slot(column) + LINE_K + 0.2, Y_STEER_A - 0.9)
    label(5, slot(column) + LINE_SW, Y_TOP - 0.3, "sw%d" % bit)
    label(5, slot(column) + LINE_SWB, Y_TOP - 0.3, "swb%d" % bit)

rect(METAL[1], slot(-5) + 0.3, Y_RD, slot(4) + PITCH - 0.3, Y_RD + 0.6)

# diode, and XLM, its copy for XLQ, beside it
drain, middle = flat_device(diode_cell, slot(-4) + 0.16, DIODE_W)
rect(METAL[1], drain - 0.08, Y_RD, drain + 0.08, Y_COPY_TOP)
mirror_drain, mirror_middle = flat_device(diode_cell, slot(-5) + 0.16, DIODE_W)

# pMOS pair: XLQ from the dump line, XLP from the replica, one well on dump
y = Y_STEER_B - 0.75
xq, xp = slot(-5) + 1.8, slot(-5) + 5.0
place(ntap_cell, slot(-5), y + 0.5)
place(pmos_cell, xq, y)
place(pmos_cell, xp, y)
rect(NWELL, slot(-5) - 0.5, y - 0.5, xp + 2.2, y + 2.5)
gate_pad(xq + 0.34, xq + 1.34, y, "bottom")
gate_pad(xp + 0.34, xp + 1.34, y, "bottom")

# pg: XLQ's gate and drain, XLP's gate, XLM's drain
pg_y = y - 0.875
rect(METAL[1], xq + 0.34, pg_y - 0.3, mirror_drain + 0.21, pg_y + 0.3)
rect(METAL[1], xq + 1.2, pg_y - 0.3, xq + 1.61, y + 0.4)
rect(METAL[2], mirror_drain - 0.21, mirror_middle - 0.25, mirror_drain + 0.21, pg_y + 0.3)
cuts(VIA[1], mirror_drain - 0.21, mirror_middle - 0.25, mirror_drain + 0.21, mirror_middle + 0.25)
cuts(VIA[1], mirror_drain - 0.21, pg_y - 0.25, mirror_drain + 0.21, pg_y + 0.25)

# dump: the well tap and XLQ's source, up to the dump strap on Metal3
rect(METAL[1], slot(-5) + 0.2, y + 0.8, xq + 0.23, y + 1.4)
stack(slot(-5) + 0.2, y + 0.8, slot(-5) + 0.8, y + 1.4, 1, 3)
rect(METAL[3], slot(-5) + 0.2, y + 0.8, slot(-5) + 0.8, Y_DUMP + 1.0)

# rd: XLP's drain down to the rd line
rect(METAL[1], xp - 0.05, y + 0.9, xp + 0.35, y + 1.7)
rect(METAL[2], xp - 0.05, Y_RD, xp + 0.35, y + 1.7)
cuts(VIA[1], xp - 0.05, y + 0.9, xp + 0.35, y + 1.7)
cuts(VIA[1], xp - 0.05, Y_RD, xp + 0.35, Y_RD + 0.6)

# rep: XLP's source to the replica's Metal5 line
rect(METAL[1], xp + 1.45, y + 0.8, rep_x + 0.3, y + 1.2)
pad_stack(rep_x, y + 1.0, 1, 5)

# rep clamp: nMOS diode from rep to the dump line, gate pad on the rep line
xc, yc = slot(-4) + 1.0, y + 1.5
place(clamp_cell, xc, yc)
gate_pad(xc + 0.34, xc + 1.34, yc, "bottom")
rect(METAL[1], xc + 1.45, y + 1.2, xc + 1.61, yc + 0.3)
stack(xc - 0.45, yc + 0.2, xc + 0.23, yc + 0.8, 1, 3)
rect(METAL[3], xc - 0.45, yc + 0.2, xc + 0.15, Y_DUMP + 1.0)

rect(METAL[5], vdd_x - 0.2, Y_B - 1.2, vdd_x + 0.2, Y_TOP)
label(5, vdd_x, Y_TOP - 0.3, "vdd")
rect(METAL[5], rep_x - 0.2, y + 0.7, rep_x + 0.2, Y_A + 3.8)

# ---------------------------------------------------------------- output
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "ir_ladder.gds")
os.makedirs(os.path.dirname(gds), exist_ok=True)
layout.write(gds)
print("wrote %s" % gds)

print("wire resistance at typical sheet and via values (ohm)")
for bit in range(8):
    print("  leg %d  rung to out %6.2f   rung to dump %6.2f"
          % (bit, wire["out%d" % bit], wire["dump%d" % bit]))
print("  out line %.2f, dump line %.2f, label to the farthest tap"
      % (wire["line_out"], wire["line_dump"]))
print("  series link serpentine %.2f" % wire["serpentine"])

png = globals().get("png")
if png:
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 920)
    print("wrote %s" % png)
