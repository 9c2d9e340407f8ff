# Four receptor cores

import sys

import gdstk

from netlist import NetlistError, cell_name, transistors

DEVICES = "build/layout/devices.gds"
OUT = "build/layout/core4.gds"

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)
V1, V2, V3, V4 = (19, 0), (29, 0), (49, 0), (66, 0)
LABEL = 25

GRID = 0.005
CONTACT = 0.16
POLY_PAD = 0.3
VIA = 0.19
VIA_END = 0.05
STUB = 0.26
WIRE = 0.3
PAD = 0.4
ISLAND = 0.6
TRACK = 0.6
MIN_TRACK = 0.6
GATE_GAP = 0.25
DEVICE_GAP = 0.7
WELL_GAP = 1.2
WELL_SPACE = 2.0
WELL_MARGIN = 0.4
TAP = 1.0

MIM = 5.8
MIM_PITCH = 7.3
MIM_RIM = 0.6
PLATE_INSET = 0.38
TIE_PAD = 1.0
TIE_INSET = 0.95
RIM_VIAS = 3
RIM_VIA_PITCH = 1.9
ARRAY_X, ARRAY_Y = 0.6, 0.6
ARRAY_COLS, ARRAY_ROWS = 5, 7
ACTIVE_COLS, ACTIVE_ROWS = range(0, 4), range(1, 6)
C2_SLOTS = [(3, 1), (3, 2)]
LOAD_SLOT = (6, 1)
TM2_SPACE = 2.0

CORE_W, CORE_H = ARRAY_COLS * MIM_PITCH, 64.5
LEFT_END = MIM_PITCH
RING = 1.0
RING_GAP = 0.6
RING_PITCH = 1.4
RING_STACK_PITCH = 12.0
CORES = 4

NROW_Y, PROW_Y = 13.8, 29.9
# Each channel that carries vf gives it the track nearest the devices, between two vss
# tracks, and vf leaves it through a via stack straight up into the divider plate. vo runs
# between two vss tracks as well, away from the shared rail and the fold node.
CHANNELS = {
    "n_gate": (8.4, ["adapt_n", "adapt", "vsink", "shift", "vp", "vss", "vf", "vss"]),
    "n_diff": (17.4, ["gate", "vss", "vo", "vss", "drain", "vp", "vdd", "fold", "vrail", "adapt", "adapt_n", "shift"]),
    "p_diff": (24.8, ["adapt", "shift", "fold", "vdd", "vss", "vo", "vss", "vf", "vss"]),
    "p_gate": (32.1, ["vss", "vf", "vss", "vo", "vss", "gate", "vpr", "vcas", "adapt_n", "vwell"]),
}
GLOBAL = ["vdd", "vss", "vrail", "vpr", "vcas", "vsink", "vwell", "adapt_n"]
# adapt_n crosses the slice only below the nMOS row, so its edge at the release does not
# pass under vo's spine; its other tracks reach only their own pins.
CROSSING = {"adapt_n": "n_gate"}
SPINES = {"vp": 22.0, "shift": 5.6, "fold": 6.2, "adapt": 6.8, "gate": 7.4, "vdd": 8.0,
          "vss": 8.6, "adapt_n": 9.2, "vo": 14.45}

DIODE_X, DIODE_Y = 21.5, 51.3
DIODE = 11.0
WINDOW_MARGIN = 0.5
VO_STACK = (SPINES["vo"], 52.6)
VSS_TIE_Y = 36.5
VF_STACK_X = 1.6
VP_TAB_Y = 49.0
COLLECTOR_GAP, COLLECTOR_WELL, COLLECTOR_ACTIV = 0.6, 1.0, 0.5
COLLECTOR_TIE = (33.6, 56.0)
CONTACT_PITCH = 1.0
SHIELD_TIES = [(3.0, 55.0), (3.0, 60.0)]
HOLE_MARGIN = 0.5
M4_SLITS = [(-0.5, 0.2, 2.0, 50.0), (28.7, 29.4, 2.0, 50.0)]
TM2_SLITS = [(34.0, 36.0, 2.0, 47.0)]
PLATE_LIMIT = 30.0


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def bounds(cell, layer):
    boxes = {tuple(map(tuple, p.bounding_box())) for p in cell.get_polygons(layer=layer[0], datatype=layer[1])}
    return sorted(boxes)


def outline(boxes):
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


# read the device cells and the sizes the netlists ask for
library = gdstk.read_gds(DEVICES)
devices = {c.name: c for c in library.cells}
try:
    SIZES = transistors()
except NetlistError as error:
    sys.exit(f"core4: {error}")
for instance, size in SIZES.items():
    if cell_name(*size) not in devices:
        sys.exit(f"core4: {DEVICES} has no cell for {instance}, run layout/pcells.py")
slice_cell = gdstk.Cell("core_slice")
top = gdstk.Cell("core4")
pins = []
placed = set()

# place devices and note their pins
# Fingers alternate between the two diffusion nets, and a poly strap joins the gates of
# a multi-finger device, because the kit's PCell leaves them apart.
def transistor(cell, instance, x, y, left, right, gate, gate_up, notes=pins, gate_gap=GATE_GAP, gate_jog=0.0):
    device = devices[cell_name(*SIZES[instance])]
    placed.add(instance)
    cell.add(gdstk.Reference(device, (x, y)))
    strips = bounds(device, M1)
    px0, py0, px1, py1 = outline(bounds(device, POLY))
    side = "p" if gate_up else "n"
    for i, strip in enumerate(strips):
        sx = x + (strip[0][0] + strip[1][0]) / 2
        sy = y + (strip[0][1] + 0.1 if gate_up else strip[1][1] - 0.1)
        net = right if i % 2 else left
        if net is not None:
            notes.append((side + "_diff", net, sx, sy))
    gx = x + (px0 + px1) / 2
    neck = px1 - px0 if SIZES[instance][3] > 1 else min(px1 - px0, POLY_PAD)
    if gate_up:
        gy = y + py1 + gate_gap
        box(cell, POLY, gx - neck / 2, y + py1 - 0.05, gx + neck / 2, gy)
    else:
        gy = y + py0 - gate_gap
        box(cell, POLY, gx - neck / 2, gy, gx + neck / 2, y + py0 + 0.05)
    square(cell, POLY, gx, gy, POLY_PAD)
    square(cell, CONT, gx, gy, CONTACT)
    square(cell, M1, gx, gy, STUB)
    if gate_jog:
        box(cell, M1, min(gx, gx + gate_jog) - STUB / 2, gy - STUB / 2, max(gx, gx + gate_jog) + STUB / 2, gy + STUB / 2)
    notes.append((side + "_gate", gate, gx + gate_jog, gy))
    return x + outline(bounds(device, ACTIV))[2]


def tap(cell, x, y, net, side, channel=None):
    cell.add(gdstk.Reference(devices["ntap"], (x, y)))
    pins.append((channel or side + "_diff", net, x + TAP / 2, y + TAP / 2))
    return x + TAP


def well(cell, x0, x1, y, height):
    box(cell, NWELL, x0 - WELL_MARGIN, y - WELL_MARGIN, x1 + WELL_MARGIN, y + height + WELL_MARGIN)


def width_of(instance):
    return outline(bounds(devices[cell_name(*SIZES[instance])], ACTIV))[2]


# Each row fills its slice: the left group packs from one edge, the right group from the
# other, so a device at a slice edge sees the next core's device at the row's own gap,
# exactly as the end dummies repeat it for the outer cores.
EDGE = DEVICE_GAP / 2
row_ends = {}


def right_group(row, y, devices_right, gate_up, edge=EDGE):
    x = CORE_W - edge - sum(width_of(d[0]) for d in devices_right) - DEVICE_GAP * (len(devices_right) - 1)
    start = x
    for instance, left, right, gate in devices_right:
        row_ends.setdefault(row, {})["last"] = (instance, x, y, gate_up)
        x = transistor(slice_cell, instance, x, y, left, right, gate, gate_up) + DEVICE_GAP
    return start


# place the nMOS row with the two pMOS of their own wells
x = EDGE
row_ends["n"] = {"first": ("XMn", x, NROW_Y, False)}
x = transistor(slice_cell, "XMn", x, NROW_Y, "vrail", "fold", "vp", False) + DEVICE_GAP
x = transistor(slice_cell, "XMfb", x, NROW_Y, "vp", "drain", "vf", False) + DEVICE_GAP
x = transistor(slice_cell, "XMcfb", x, NROW_Y, "drain", "vdd", "shift", False) + DEVICE_GAP
x = transistor(slice_cell, "XMinn", x, NROW_Y, "vss", "adapt", "adapt_n", False) + DEVICE_GAP
x = transistor(slice_cell, "XMpull", x, NROW_Y, "adapt_n", "gate", "adapt", False) + WELL_GAP
start = x
# Join the tie's source to its well tap on Metal1 below the channel, so that only the
# tap's lead runs up beside the tie's lead to gate, and at a distance.
tie_x = x
x = transistor(slice_cell, "XMtie", x, NROW_Y, "gate", None, "adapt", False) + DEVICE_GAP
source = bounds(devices[cell_name(*SIZES["XMtie"])], M1)[-1]
box(slice_cell, M1, tie_x + source[0][0], NROW_Y + 0.1, x + TAP / 2, NROW_Y + 0.5)
x = tap(slice_cell, x, NROW_Y, "shift", "n")
well(slice_cell, start, x, NROW_Y, TAP)
x += 2 * WELL_MARGIN + WELL_SPACE
start = x
x = transistor(slice_cell, "XMsf", x, NROW_Y, "shift", "vss", "vp", False) + DEVICE_GAP
x = tap(slice_cell, x, NROW_Y, "shift", "n")
well(slice_cell, start, x, NROW_Y, TAP)
if x + WELL_GAP > right_group("n", NROW_Y, [("XMsink", "vss", "vo", "vsink")], False):
    sys.exit("core4: the nMOS row does not fit its slice")

# place the element and the switch in their well on vwell
# The pMOS row holds two wells on different nets, so the vdd well stops at the slice's right edge
# and the element well starts the well space inside its left edge. The well tap sits inside the
# element well, because its buried layer needs 2.2 um to a well on another net.
P_LEFT = WELL_SPACE + WELL_MARGIN
P_RIGHT = WELL_MARGIN
x = P_LEFT
row_ends["p"] = {"first": ("XMup", x, PROW_Y, True)}
x = transistor(slice_cell, "XMup", x, PROW_Y, "vo", "vf", "vf", True) + DEVICE_GAP
x = transistor(slice_cell, "XMdn", x, PROW_Y, "vf", "vo", "vo", True) + DEVICE_GAP
x = tap(slice_cell, x, PROW_Y, "vwell", "p", channel="p_gate") + DEVICE_GAP
x = transistor(slice_cell, "XMsw", x, PROW_Y, "vf", "vo", "gate", True, gate_gap=0.6, gate_jog=1.0)
well(slice_cell, P_LEFT, x, PROW_Y, TAP)
x += 2 * WELL_MARGIN + WELL_SPACE

# place the rest of the pMOS row in the vdd well, its tap beside the right group so that every
# device of the well lies within the latch-up distance of it
start = x
x = transistor(slice_cell, "XMinp", x, PROW_Y, "vdd", "adapt", "adapt_n", True) + DEVICE_GAP
x = transistor(slice_cell, "XMcas", x, PROW_Y, "fold", "vo", "vcas", True)
right_x = right_group("p", PROW_Y, [("XMsrc", "vdd", "shift", "vpr"), ("XMp", "vdd", "fold", "vpr")], True, edge=P_RIGHT)
tap_x = right_x - DEVICE_GAP - TAP
if x + DEVICE_GAP > tap_x:
    sys.exit("core4: the pMOS row does not fit its slice")
tap(slice_cell, tap_x, PROW_Y, "vdd", "p")
well(slice_cell, start, CORE_W - P_RIGHT, PROW_Y, TAP)

# stop on a device of the netlists that no row places, since LVS would only report it as missing
unplaced = sorted(set(SIZES) - placed)
if unplaced:
    sys.exit(f"core4: the core netlists hold {', '.join(unplaced)}, which layout/core4.py does not place yet")

# draw the pin stubs, the tracks and the spines
track_y = {(ch, net): base + i * TRACK for ch, (base, nets) in CHANNELS.items() for i, net in enumerate(nets)}
spans = {key: [] for key in track_y}
for channel, net, px, py in pins:
    ty = track_y[(channel, net)]
    end = ty + (VIA / 2 + VIA_END) * (1 if ty > py else -1)
    box(slice_cell, M1, px - STUB / 2, min(py, end), px + STUB / 2, max(py, end))
    square(slice_cell, V1, px, ty, VIA)
    spans[(channel, net)].append(px)
spine_ys = {net: [] for net in SPINES}
for (channel, net), xs in spans.items():
    ty = track_y[(channel, net)]
    if net in SPINES:
        xs.append(SPINES[net])
        spine_ys[net].append(ty)
        square(slice_cell, V2, SPINES[net], ty, VIA)
    across = net in GLOBAL and CROSSING.get(net, channel) == channel
    x0, x1 = (0, CORE_W) if across else (min(xs) - WIRE / 2, max(max(xs) + WIRE / 2, min(xs) + MIN_TRACK))
    box(slice_cell, M2, x0, ty - WIRE / 2, x1, ty + WIRE / 2)
spine_ys["vp"].append(VP_TAB_Y)
spine_ys["vss"].append(VSS_TIE_Y)
spine_ys["vo"].append(VO_STACK[1])
for net, ys in spine_ys.items():
    sx = SPINES[net]
    box(slice_cell, M3, sx - WIRE / 2, min(ys) - WIRE / 2, sx + WIRE / 2, max(ys) + WIRE / 2)

# join the photodiode to vp
slice_cell.add(gdstk.Reference(devices["photodiode"], (DIODE_X, DIODE_Y)))
vp_x = SPINES["vp"]
box(slice_cell, M1, vp_x - STUB / 2, VP_TAB_Y - VIA / 2 - VIA_END, vp_x + STUB / 2, DIODE_Y + 0.2)
square(slice_cell, M2, vp_x, VP_TAB_Y, PAD)
square(slice_cell, V1, vp_x, VP_TAB_Y, VIA)
square(slice_cell, V2, vp_x, VP_TAB_Y, VIA)

# draw an n-well collector on vdd round the photodiode, under the shield outside its window
# Carriers from deep absorption diffuse tens of microns, so the ring catches those that
# would otherwise reach the next core's diode. The vp lead crosses its lower side where
# the ring has no Metal1.
def ring_boxes(x0, y0, x1, y1, width):
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]


reach = COLLECTOR_GAP + COLLECTOR_WELL
well_box = (DIODE_X - reach, DIODE_Y - reach, DIODE_X + DIODE + reach, DIODE_Y + DIODE + reach)
for b in ring_boxes(*well_box, COLLECTOR_WELL):
    box(slice_cell, NWELL, *b)
inset = (COLLECTOR_WELL - COLLECTOR_ACTIV) / 2
activ_box = (well_box[0] + inset, well_box[1] + inset, well_box[2] - inset, well_box[3] - inset)
for b in ring_boxes(*activ_box, COLLECTOR_ACTIV):
    box(slice_cell, ACTIV, *b)
opening = (vp_x - 0.6, vp_x + 0.6)
for x0, y0, x1, y1 in ring_boxes(*activ_box, COLLECTOR_ACTIV):
    pieces = [(x0, x1)]
    if y1 < DIODE_Y:
        pieces = [(x0, opening[0]), (opening[1], x1)]
    for px0, px1 in pieces:
        box(slice_cell, M1, px0, y0, px1, y1)
        middle_x, middle_y = (px0 + px1) / 2, (y0 + y1) / 2
        along = (px1 - px0) > (y1 - y0)
        length = (px1 - px0) if along else (y1 - y0)
        count = max(1, int((length - 2 * CONTACT) / CONTACT_PITCH) + 1)
        for i in range(count):
            offset = (i - (count - 1) / 2) * CONTACT_PITCH
            cx, cy = (middle_x + offset, middle_y) if along else (middle_x, middle_y + offset)
            square(slice_cell, CONT, cx, cy, CONTACT)

# join the collector to vdd
tie_x, tie_y = COLLECTOR_TIE
vdd_track = track_y[("p_diff", "vdd")]
box(slice_cell, M3, tie_x - WIRE / 2, vdd_track - WIRE / 2, tie_x + WIRE / 2, tie_y + WIRE / 2)
square(slice_cell, V2, tie_x, vdd_track, VIA)
square(slice_cell, V2, tie_x, tie_y, VIA)
square(slice_cell, M2, tie_x, tie_y, PAD)
square(slice_cell, V1, tie_x, tie_y, VIA)

# tie vss to the lower plane and take each vf track straight up to the divider plate
square(slice_cell, V3, SPINES["vss"], VSS_TIE_Y, VIA)
vf_stacks = []
for (channel, net), xs in spans.items():
    if net != "vf" or not xs:
        continue
    # keep the stack's hole in the Metal4 plane clear of the slit at the slice's edge
    point = (snap(max(sum(xs) / len(xs), VF_STACK_X)), track_y[(channel, net)])
    box(slice_cell, M2, min(min(xs), point[0]) - WIRE / 2, point[1] - WIRE / 2,
        max(max(xs), point[0]) + WIRE / 2, point[1] + WIRE / 2)
    square(slice_cell, V2, *point, VIA)
    square(slice_cell, M3, *point, PAD)
    square(slice_cell, V3, *point, VIA)
    square(slice_cell, M4, *point, ISLAND)
    square(slice_cell, V4, *point, VIA)
    vf_stacks.append(point)

# place the divider array, its active cells on one vf plate
# The cells sit at one pitch in a ring of dummy cells, the next core's dummy column
# doubling as this one's left side, so C1's and C2's cells all have the same surroundings.
# The pitch leaves the kit's wide-line space between the vf plate and each dummy's own plate.
def mim_slot(row, col):
    return ARRAY_X + col * MIM_PITCH, ARRAY_Y + row * MIM_PITCH


plate_x0, plate_y0 = mim_slot(ACTIVE_ROWS[0], ACTIVE_COLS[0])
plate_x1, plate_y1 = mim_slot(ACTIVE_ROWS[-1], ACTIVE_COLS[-1])
box(slice_cell, M5, plate_x0 - MIM_RIM, plate_y0 - MIM_RIM, plate_x1 + MIM + MIM_RIM, plate_y1 + MIM + MIM_RIM)
for row in range(ARRAY_ROWS):
    for col in range(ARRAY_COLS):
        slice_cell.add(gdstk.Reference(devices["cmim_5p8"], mim_slot(row, col)))

# draw the vo island of TopMetal2 over C2, the load cell and the vo stack
c2x0, c2y0 = mim_slot(*C2_SLOTS[0])
c2x1, c2y1 = mim_slot(*C2_SLOTS[-1])
load_x, load_y = mim_slot(*LOAD_SLOT)
stack_x, stack_y = VO_STACK
island = [
    gdstk.rectangle((c2x0 + PLATE_INSET, c2y0 + PLATE_INSET), (c2x1 + MIM - PLATE_INSET, c2y1 + MIM - PLATE_INSET)),
    gdstk.rectangle((stack_x - TIE_PAD, c2y0 + PLATE_INSET), (stack_x + TIE_PAD, stack_y + TIE_PAD)),
    gdstk.rectangle((load_x + MIM / 2 - TIE_PAD, load_y + MIM / 2 - TIE_PAD),
                    (stack_x + TIE_PAD, load_y + MIM / 2 + TIE_PAD)),
]
island = gdstk.boolean(island, [], "or", layer=TM2[0], datatype=TM2[1])
for polygon in island:
    slice_cell.add(polygon)
keepout = gdstk.offset(island, TM2_SPACE, join="miter")


# find a spot for a top-plate via, on the vo island or clear of it
def top_tie(mx, my, net):
    inner = MIM / 2 - PLATE_INSET - TIE_INSET
    for dx, dy in ((0, 0), (-inner, 0), (inner, 0), (0, -inner), (0, inner)):
        cx, cy = snap(mx + MIM / 2 + dx), snap(my + MIM / 2 + dy)
        pad = gdstk.rectangle((cx - TIE_PAD, cy - TIE_PAD), (cx + TIE_PAD, cy + TIE_PAD))
        if (net == "vo") == bool(gdstk.boolean(pad, keepout, "and")):
            return cx, cy
    raise SystemExit(f"core4: no room for the top-plate via at {mx}, {my}")


# tie a bottom plate down to the vss plane through its lower and upper rims, clear of the slits
def rim_vias(cell, mx, my):
    for i in range(RIM_VIAS):
        for vy in (my - MIM_RIM / 2, my + MIM + MIM_RIM / 2):
            square(cell, V4, mx + 1.0 + i * RIM_VIA_PITCH, vy, VIA)


# tie both plates of a dummy cell to vss
def dummy_mim(cell, mx, my, tie):
    cell.add(gdstk.Reference(devices["via_tm1_tm2"], tie))
    rim_vias(cell, mx, my)


# tie the top plates: C1 to the vss shield, C2 and the load to the vo island
for row in range(ARRAY_ROWS):
    for col in range(ARRAY_COLS):
        mx, my = mim_slot(row, col)
        if row in ACTIVE_ROWS and col in ACTIVE_COLS:
            net = "vo" if (row, col) in C2_SLOTS else "vss"
            slice_cell.add(gdstk.Reference(devices["via_tm1_tm2"], top_tie(mx, my, net)))
        elif (row, col) == LOAD_SLOT:
            slice_cell.add(gdstk.Reference(devices["via_tm1_tm2"], top_tie(mx, my, "vo")))
            rim_vias(slice_cell, mx, my)
        else:
            dummy_mim(slice_cell, mx, my, top_tie(mx, my, "vss"))

# place the vo stack
slice_cell.add(gdstk.Reference(devices["via_m3_tm2"], VO_STACK))
square(slice_cell, M4, *VO_STACK, ISLAND)

# tie the shield to the lower plane
for point in SHIELD_TIES:
    slice_cell.add(gdstk.Reference(devices["via_m4_tm2"], point))

# place the four cores
core_x = [LEFT_END + i * CORE_W for i in range(CORES)]
for cx in core_x:
    top.add(gdstk.Reference(slice_cell, (cx, RING)))

# draw the dummy column left of the first core, the last core's own column closing the right side
for row in range(ARRAY_ROWS):
    mx, my = mim_slot(row, -1)
    mx, my = core_x[0] + mx, RING + my
    top.add(gdstk.Reference(devices["cmim_5p8"], (mx, my)))
    dummy_mim(top, mx, my, (snap(mx + MIM / 2), snap(my + MIM / 2)))

# repeat each row's edge devices beyond the outer cores, nMOS on vss and pMOS on vwell
# Both pMOS dummies sit in wells on vwell: the left one joins the first core's element well, and
# the right one keeps the well space from the last core's vdd well, as a next core's would.
def end_dummy(instance, x, y, gate_up):
    device = devices[cell_name(*SIZES[instance])]
    net = "vwell" if gate_up else "vss"
    transistor(top, instance, x, y, net, net, net, gate_up, notes=[])
    strips = bounds(device, M1)
    x0, x1 = x + strips[0][0][0], x + strips[-1][1][0]
    if not gate_up:
        box(top, M1, x0, RING - 0.1, x1, y + strips[-1][1][1])
        return
    py1 = outline(bounds(device, POLY))[3]
    track = RING + track_y[("p_gate", "vwell")]
    box(top, M1, x0, y + strips[0][0][1], x1, track + VIA / 2 + VIA_END)
    square(top, V1, (x0 + x1) / 2, track, VIA)
    edge = core_x[0] if x < core_x[0] else core_x[-1] + CORE_W
    box(top, M2, min(edge, x0), track - WIRE / 2, max(edge, x1), track + WIRE / 2)

    if x < core_x[0]:
        box(top, NWELL, x0 - 0.31 - WELL_MARGIN, y - WELL_MARGIN, edge + P_LEFT, y + TAP + WELL_MARGIN)
        return

    # tie the well beyond the right dummy, so the dummy's well is not left floating
    outer = x + width_of(instance) + DEVICE_GAP
    top.add(gdstk.Reference(devices["ntap"], (outer, y)))
    box(top, M1, x0, y + 0.1, outer + TAP / 2, y + TAP - 0.1)
    box(top, NWELL, edge + WELL_SPACE, y - WELL_MARGIN, outer + TAP + WELL_MARGIN, y + TAP + WELL_MARGIN)


for row in ("n", "p"):
    instance, x, y, gate_up = row_ends[row]["last"]
    end_dummy(instance, snap(core_x[0] - CORE_W + x), RING + y, gate_up)
    instance, x, y, gate_up = row_ends[row]["first"]
    end_dummy(instance, snap(core_x[-1] + CORE_W + x), RING + y, gate_up)

# close the block round the outer dummies
width = snap(top.bounding_box()[1][0] + RING_GAP + RING)
height = 2 * RING + CORE_H

# draw the substrate ring
for x0, y0, x1, y1 in ((0, 0, width, RING), (0, height - RING, width, height),
                       (0, RING + 0.4, RING, height - RING - 0.4), (width - RING, RING + 0.4, width, height - RING - 0.4)):
    along = (x1 - x0) > (y1 - y0)
    length = (x1 - x0) if along else (y1 - y0)
    count = int((length - TAP) / RING_PITCH) + 1
    step = (length - TAP) / (count - 1)
    for i in range(count):
        offset = snap(i * step)
        top.add(gdstk.Reference(devices["ptap"], (x0 + offset, y0) if along else (x0, y0 + offset)))
    box(top, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
for x0, y0, x1, y1 in ((0, 0, width, RING), (0, height - RING, width, height),
                       (0, 0, RING, height), (width - RING, 0, width, height)):
    box(top, M1, x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)
for i in range(int(width // RING_STACK_PITCH)):
    for ry in (RING / 2, height - RING / 2):
        rx = RING_STACK_PITCH / 2 + i * RING_STACK_PITCH
        for layer in (V1, V2, V3):
            square(top, layer, rx, ry, VIA)
        square(top, M2, rx, ry, PAD)
        square(top, M3, rx, ry, PAD)

# draw the vss planes with windows over the photodiodes
# Slits along each dummy column, under the gaps between the Metal5 plates on Metal4 and over
# the dummy cells on TopMetal2, keep every solid plate under the kit's 30 um without opening
# either plane over a vf plate or a device.
outer = gdstk.rectangle((0, 0), (width, height))
windows, holes, keepouts, slits = [], [], [], []
for cx in core_x + [core_x[-1] + CORE_W]:
    for x0, x1, y0, y1 in M4_SLITS:
        holes.append(gdstk.rectangle((cx + x0, RING + y0), (cx + x1, RING + y1)))
for cx in core_x:
    window = gdstk.rectangle((cx + DIODE_X - WINDOW_MARGIN, RING + DIODE_Y - WINDOW_MARGIN),
                             (cx + DIODE_X + DIODE + WINDOW_MARGIN, RING + DIODE_Y + DIODE + WINDOW_MARGIN))
    windows.append(window)
    holes.append(window.copy())
    for hx, hy in vf_stacks + [VO_STACK]:
        reach = ISLAND / 2 + HOLE_MARGIN
        holes.append(gdstk.rectangle((cx + hx - reach, RING + hy - reach), (cx + hx + reach, RING + hy + reach)))
    for x0, x1, y0, y1 in TM2_SLITS:
        slits.append(gdstk.rectangle((cx + x0, RING + y0), (cx + x1, RING + y1)))
    keepouts += [p.copy().translate(cx, RING) for p in keepout]
plane = gdstk.boolean(outer, holes, "not", layer=M4[0], datatype=M4[1])
for polygon in plane:
    top.add(polygon)

# open the shield by just under its minimum width to drop slivers
shield = gdstk.boolean(outer, windows + keepouts + slits, "not")
opening = TM2_SPACE / 2 - GRID
shield = gdstk.offset(gdstk.offset(shield, -opening, join="miter"), opening, join="miter",
                      layer=TM2[0], datatype=TM2[1])
for polygon in shield:
    top.add(polygon)

# check that no solid square of the kit's limit fits in either plane
for name, polygons in (("Metal4", plane), ("TopMetal2", shield)):
    if gdstk.offset(polygons, -(PLATE_LIMIT / 2 - GRID), join="miter"):
        sys.exit(f"core4: a solid {name} plate is wider than {PLATE_LIMIT:g} um")
    print(f"core4: no solid {name} plate wider than {PLATE_LIMIT:g} um")

# label the ports
def label(text, layer, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL))

for i, cx in enumerate(core_x, 1):
    label(f"vp{i}", M3, cx + SPINES["vp"], RING + 40.0)
    label(f"vo{i}", M3, cx + SPINES["vo"], RING + 40.0)
for net, channel in (("vrail", "n_diff"), ("vpr", "p_gate"), ("vcas", "p_gate"), ("vsink", "n_gate"),
                     ("vwell", "p_gate"), ("adapt_n", "n_gate"), ("vdd", "n_diff")):
    label(net, M2, core_x[0] + WIRE, RING + track_y[(channel, net)])
label("vss", M1, width / 2, RING / 2)

# write the cell with its dependencies only
output = gdstk.Library("core4")
output.add(top, *top.dependencies(True))
output.write_gds(OUT)
print(f"core4: wrote {OUT}, {width:.1f} x {height:.1f} um")
