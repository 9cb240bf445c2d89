import math
import os
import sys

import pya

# KLayout runs this script with its own Python, which does not look beside the script.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tail_return import drawn_shares, extracted_shares, sheet_resistance, solve_sheet, worst_drop  # noqa: E402

# UNIT SIZES
TAIL_W = 40.0
TAIL_L = 2.5
TAIL_FINGERS = 4
SWITCH_W = 6.0
SWITCH_L = 0.13
SWITCH_FINGERS = 2

# NARROW BINARY CELLS
# 4, 2 and 1 LSB are widened against the narrow-width effect, and their switches with them to keep
# the unit's tail-drain voltage. The 1 LSB switch is already wider than 1/32 of a unit switch.
NARROW_TAILS = {4: 5.53, 2: 3.005, 1: 1.59}
NARROW_SWITCHES = {4: 0.95, 2: 0.52, 1: 0.25}

# FLOORPLAN
ROWS = 3
COLUMNS = 11
BINARY_SLOT = (0, 0)  # row from the top, column from the left
UP_ROWS = (0,)  # rows whose gate wires leave at the top edge; the others leave at the bottom
TAIL_CURRENT_MA = 8.0
OUTPUT = os.environ.get("DAC_ARRAY_GDS", "build/layout/dac_array.gds")

# LAYERS
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
VIA_RULES = {  # cut, space, enclosure by the lower and the upper metal
    "Cont": (0.16, 0.18, 0.07, 0.05),
    "Via1": (0.19, 0.22, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

layout = pya.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(number, 0) for name, number in LAYERS.items()}
pin = {name: layout.layer(number, 2) for name, number in LAYERS.items()}


def dbu(value):
    """To database units on the 5 nm grid."""
    return 5 * int(round(value * 200))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)),
                                            dbu(max(x1, x2)), dbu(max(y1, y2))))


def cuts(cell, name, x1, y1, x2, y2):
    """Fills the box with as many cuts as fit, centred."""
    size, space = VIA_RULES[name][:2]
    columns = max(1, int((x2 - x1 - size) / (size + space) + 1e-9) + 1)
    rows = max(1, int((y2 - y1 - size) / (size + space) + 1e-9) + 1)
    left = grid((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = grid((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            rect(cell, name, x, y, x + size, y + size)


def via(cell, name, x1, y1, x2, y2):
    """Cuts in the box and both metals around them with their enclosures."""
    below, above = STACK[STACK.index(name) - 1], STACK[STACK.index(name) + 1]
    low, high = VIA_RULES[name][2:]
    cuts(cell, name, x1, y1, x2, y2)
    rect(cell, below, x1 - low, y1 - low, x2 + low, y2 + low)
    rect(cell, above, x1 - high, y1 - high, x2 + high, y2 + high)


def stack(cell, bottom, top, x1, y1, x2, y2):
    for name in STACK[STACK.index(bottom) + 1:STACK.index(top):2]:
        via(cell, name, x1, y1, x2, y2)


def place(parent, child, x, y, mirror=False):
    trans = pya.Trans(pya.Trans.M0, dbu(x), dbu(y)) if mirror else pya.Trans(dbu(x), dbu(y))
    parent.insert(pya.CellInstArray(child.cell_index(), trans))


def label(cell, name, text, x1, y1, x2, y2):
    cell.shapes(pin[name]).insert(pya.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
    cell.shapes(pin[name]).insert(pya.Text(text, pya.Trans(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2))))


def grid(value):
    """Onto the 5 nm grid, towards zero."""
    return int(value * 200 + 1e-6) / 200 if value >= 0 else -grid(-value)


# DEVICES
# The kit's nmos PCell draws Metal1 strips 0.16 um wide and runs its poly 0.18 um past the
# active. Fingers under 0.3 um get 0.3 um contact pads and a wider pitch, so every position is
# read back from the PCell rather than computed.
devices = {}


def nmos(width, length, fingers):
    key = (round(width, 4), round(length, 4), fingers)
    if key not in devices:
        devices[key] = layout.create_cell("nmos", "SG13_dev", {
            "model": "sg13_lv_nmos", "w": f"{width:.4g}u", "l": f"{length:.4g}u", "ng": str(fingers)})
    return devices[key]


def shapes(cell, name):
    """Boxes of a layer in a cell, in um, left to right."""
    found = [shape.bbox() for shape in cell.each_shape(layer[name]) if not shape.is_text()]
    return sorted(((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in found))


class Device:
    """A placed PCell, with its strips and fingers read back from the kit's drawing."""

    def __init__(self, cell, width, length, fingers, x, y):
        pcell = nmos(width, length, fingers)
        place(cell, pcell, x, y)
        active = max(shapes(pcell, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.strips = [(x + box[0], x + box[2]) for box in shapes(pcell, "Metal1")]
        self.gates = [(x + box[0], x + box[2]) for box in shapes(pcell, "GatPoly")]
        assert len(self.strips) == fingers + 1 and len(self.gates) == fingers
        self.fingers = fingers
        self.x, self.right = x, x + active[2]
        self.y, self.top = y + active[1], y + active[3]

    def strip(self, k):
        return self.strips[k]

    def centre(self, k):
        return sum(self.strips[k]) / 2

    def gate(self, k):
        return self.gates[k]


def device_width(width, length, fingers):
    return nmos(width, length, fingers).bbox().width() / 1000


tail_finger = TAIL_W / TAIL_FINGERS
switch_finger = SWITCH_W / SWITCH_FINGERS
tail_width = device_width(TAIL_W, TAIL_L, TAIL_FINGERS)
switch_width = device_width(SWITCH_W, SWITCH_L, SWITCH_FINGERS)

# SLOT LEVELS
# Heights are for a slot whose switches face the top; the lower rows are mirrored.
PTAP = (0.20, 0.50)
VTAIL = (0.82, 1.18)
TAIL_Y = 1.45
STRAP = (TAIL_Y + 0.25, TAIL_Y + 0.85)
tail_top = TAIL_Y + tail_finger
BAR = (tail_top + 0.35, tail_top + 0.75)
SWITCH_Y = BAR[1] + 0.9
switch_top = SWITCH_Y + switch_finger
GATE = (switch_top + 0.36, switch_top + 0.66)
LOW_GATE = (SWITCH_Y - 0.66, SWITCH_Y - 0.36)
LINE_WIDTH = 0.8
LINE_GAP = 0.8
LINES = {}
for index, net in enumerate(["ct", "outp", "outn"]):  # ct takes the gate pads' coupling, so outp and outn load alike
    bottom = GATE[1] + 0.4 + index * (LINE_WIDTH + LINE_GAP)
    LINES[net] = (bottom, bottom + LINE_WIDTH)
LINES_TOP = max(top for _, top in LINES.values())
SLOT_HEIGHT = LINES_TOP + 0.45
RING_HEIGHT = GATE[1] + 0.45
STACK_X = 0.8  # tail_rtn stacks, from each side of the slot
TRACK_OFFSET = 0.75  # gate wire from the gate contact of its switch
SWITCH_PITCH = 3.0
MID_GAP = 4.0  # from in to mid and from mid to qn
GROUP_GAP = 0.45  # between the binary cells' switch groups
BINARY = (16, 8, 4, 2, 1)


def binary_switch(weight):
    fingers = max(1, SWITCH_FINGERS * weight // 32)
    return NARROW_SWITCHES.get(weight, grid(SWITCH_W * weight / 32)), fingers


switch_row = 2 * SWITCH_PITCH + 2 * MID_GAP + switch_width
binary_row = sum(device_width(5 * binary_switch(weight)[0], SWITCH_L, 5 * binary_switch(weight)[1])
                 for weight in BINARY) + 4 * GROUP_GAP + 0.7
binary_tails = (device_width(2 * TAIL_W / TAIL_FINGERS, TAIL_L, 2) + device_width(TAIL_W / TAIL_FINGERS, TAIL_L, 1)
                + device_width(NARROW_TAILS[4], TAIL_L, 1) + device_width(NARROW_TAILS[2], TAIL_L, 1) + 0.9)
SLOT_WIDTH = math.ceil(2 * (max(switch_row + 2 * TRACK_OFFSET, binary_row, binary_tails) + 3.6)) / 2


def ptap(cell, x1, x2):
    rect(cell, "pSD", x1 - 0.03, 0.0, x2 + 0.03, PTAP[1] + 0.12)
    rect(cell, "Activ", x1, PTAP[0], x2, PTAP[1])
    rect(cell, "Metal1", x1, PTAP[0] + 0.02, x2, PTAP[1] - 0.02)
    cuts(cell, "Cont", x1 + 0.1, PTAP[0] + 0.07, x2 - 0.1, PTAP[1] - 0.07)


def tail_gates(cell, device, x1, x2):
    """Poly of every finger down to the vtail strap, with contacts."""
    for k in range(device.fingers):
        left, right = device.gate(k)
        rect(cell, "GatPoly", left, VTAIL[0] + 0.03, right, device.y)
        cuts(cell, "Cont", left + 0.07, VTAIL[0] + 0.1, right - 0.07, VTAIL[1] - 0.1)
    rect(cell, "Metal1", x1, VTAIL[0], x2, VTAIL[1])


def strip_via(cell, device, k, y1, y2):
    """Via1 on a 0.16 um strip, widened for the cut."""
    centre = device.centre(k)
    rect(cell, "Metal1", centre - 0.145, y1, centre + 0.145, y2)
    cuts(cell, "Via1", centre - 0.1, y1 + 0.05, centre + 0.1, y2 - 0.05)
    rect(cell, "Metal2", centre - 0.145, y1, centre + 0.145, y2)


def extend(cell, device, k, y1, y2):
    left, right = device.strip(k)
    rect(cell, "Metal1", left, y1, right, y2)


def switch_gate(cell, device, contact_strip, bar, fingers=None, side="top", cut=True):
    """Poly bar over the chosen fingers, with a contact above or below the given strip."""
    fingers = fingers if fingers is not None else range(device.fingers)
    centre = device.centre(contact_strip)
    lefts = [device.gate(k)[0] for k in fingers] + [centre - 0.15]
    rights = [device.gate(k)[1] for k in fingers] + [centre + 0.15]
    for k in fingers:
        left, right = device.gate(k)
        if side == "top":
            rect(cell, "GatPoly", left, device.top, right, bar[0] + 0.01)
        else:
            rect(cell, "GatPoly", left, bar[1] - 0.01, right, device.y)
    rect(cell, "GatPoly", min(lefts), bar[0], max(rights), bar[1])
    rect(cell, "Cont", centre - 0.08, bar[0] + 0.07, centre + 0.08, bar[0] + 0.23)
    rect(cell, "Metal1", centre - 0.155, bar[0], centre + 0.155, bar[1])
    if cut:
        cuts(cell, "Via1", centre - 0.1, bar[0] + 0.05, centre + 0.1, bar[1] - 0.05)
    return centre


def gate_pad(cell, centre, bar):
    """Metal2 under both track positions, so every slot type shares one cell."""
    rect(cell, "Metal2", centre - TRACK_OFFSET - 0.145, bar[0] - 0.05, centre + TRACK_OFFSET + 0.145, bar[1] + 0.05)


def rtn_stacks(cell, x1, x2):
    rect(cell, "Metal2", x1, STRAP[0], x2, STRAP[1])
    for x in (x1 + STACK_X - 0.4, x2 - STACK_X - 0.2):
        stack(cell, "Metal2", "Metal5", x + 0.05, STRAP[0] + 0.05, x + 0.55, STRAP[1] - 0.05)


# UNIT AND DUMMY
def unit_cell(name, dummy=False):
    cell = layout.create_cell(name)
    ptap(cell, 0.0, SLOT_WIDTH)
    x = (SLOT_WIDTH - tail_width) / 2
    tail = Device(cell, TAIL_W, TAIL_L, TAIL_FINGERS, x, TAIL_Y)
    tail_gates(cell, tail, tail.x, tail.right)
    rtn_stacks(cell, 0.4, SLOT_WIDTH - 0.4)
    for k in range(0, TAIL_FINGERS + 1, 2):
        strip_via(cell, tail, k, STRAP[0], STRAP[1])
    if not dummy:
        via(cell, "Via1", tail.centre(2) - 0.1, VTAIL[0] + 0.08, tail.centre(2) + 0.1, VTAIL[1] - 0.08)
    for k in range(1, TAIL_FINGERS, 2):
        extend(cell, tail, k, tail.top, BAR[1])
    if dummy:
        for k in range(0, TAIL_FINGERS + 1, 2):
            extend(cell, tail, k, VTAIL[0], tail.y)
        for k in (0, TAIL_FINGERS):
            extend(cell, tail, k, tail.top, BAR[1])

    # SWITCHES
    # mid sits between the I pair and the Q pair, as far from in as from qn.
    start = (SLOT_WIDTH - switch_row) / 2
    positions = {"ip": start, "in": start + SWITCH_PITCH, "mid": start + SWITCH_PITCH + MID_GAP,
                 "qn": start + SWITCH_PITCH + 2 * MID_GAP, "qp": start + 2 * SWITCH_PITCH + 2 * MID_GAP}
    tracks = {}
    for net, position in positions.items():
        switch = Device(cell, SWITCH_W, SWITCH_L, SWITCH_FINGERS, position, SWITCH_Y)
        for k in range(0, SWITCH_FINGERS + 1, 2):
            extend(cell, switch, k, BAR[0], switch.y)
        centre = switch_gate(cell, switch, SWITCH_FINGERS // 2 // 2 * 2, GATE, cut=not dummy)
        if dummy:
            for k in range(SWITCH_FINGERS + 1):
                extend(cell, switch, k, switch.top, GATE[1])
            rect(cell, "Metal1", switch.strip(0)[0], GATE[0], switch.strip(SWITCH_FINGERS)[1], GATE[1])
            continue
        gate_pad(cell, centre, GATE)
        line = LINES["outp" if net in ("ip", "qp") else "outn" if net in ("in", "qn") else "ct"]
        for k in range(1, SWITCH_FINGERS, 2):
            extend(cell, switch, k, switch.top, LINES_TOP)
            strip_via(cell, switch, k, line[0] + 0.1, line[1] - 0.1)
        tracks[net] = centre
    rect(cell, "Metal1", min(tail.x, start), BAR[0], max(tail.right, start + switch_row), BAR[1])
    return cell, tracks



# BINARY SLOT
# 16 and 8 LSB are two fingers and one finger of a unit tail. The widened 4 LSB finger has the
# third column to itself, and 2 and 1 LSB are stacked in the fourth, sharing its poly. Each cell's
# five switches share one diffusion. Pairs that share a drain strip cannot take mirror-image
# tracks, and g_mid rises on Metal4 beside them.
def switch_group(cell, x, weight):
    """The five switches of one binary cell; returns the device and its gate contacts."""
    width, fingers = binary_switch(weight)
    device = Device(cell, 5 * width, SWITCH_L, 5 * fingers, x, SWITCH_Y)
    if fingers == 1:
        nets = ["ip", "qp", "in", "qn", "mid"]
        plan = [([j], j, "top" if j % 2 == 0 else "low") for j in range(5)]
    elif fingers == 2:
        nets = ["ip", "in", "qn", "qp", "mid"]
        plan = [([2 * j, 2 * j + 1], 2 * j + j % 2, "top" if j % 2 == 0 else "low") for j in range(5)]
    else:
        nets = ["ip", "in", "qn", "qp", "mid"]
        plan = [(list(range(fingers * j, fingers * (j + 1))), fingers * j + fingers // 2 // 2 * 2, "top")
                for j in range(5)]
    tracks = {}
    for net, (finger_list, strip, side) in zip(nets, plan):
        bar = GATE if side == "top" else LOW_GATE
        centre = switch_gate(cell, device, strip, bar, finger_list, "top" if side == "top" else "low")
        rect(cell, "Metal2", centre - 0.15, bar[0] - 0.1, centre + 0.15, bar[1] + 0.1)
        tracks[net] = (centre, (bar[0] + bar[1]) / 2)
        line = LINES["outp" if net in ("ip", "qp") else "outn" if net in ("in", "qn") else "ct"]
        for k in range(min(finger_list), max(finger_list) + 2):
            if k % 2 == 1:
                extend(cell, device, k, device.top, LINES_TOP)
                strip_via(cell, device, k, line[0] + 0.1, line[1] - 0.1)
    for k in range(0, 5 * fingers + 1, 2):
        extend(cell, device, k, BAR[0], device.y)
    return device, tracks


def binary_cell():
    cell = layout.create_cell("dac_binary")
    ptap(cell, 0.0, SLOT_WIDTH)
    rtn_stacks(cell, 0.4, SLOT_WIDTH - 0.4)
    x = (SLOT_WIDTH - binary_tails) / 2
    t16 = Device(cell, 2 * tail_finger, TAIL_L, 2, x, TAIL_Y)
    t8 = Device(cell, tail_finger, TAIL_L, 1, t16.right + 0.3, TAIL_Y)
    t4 = Device(cell, NARROW_TAILS[4], TAIL_L, 1, t8.right + 0.3, TAIL_Y)
    t2 = Device(cell, NARROW_TAILS[2], TAIL_L, 1, t4.right + 0.3, TAIL_Y)
    t1 = Device(cell, NARROW_TAILS[1], TAIL_L, 1, t2.x, t2.top + 0.3)
    assert max(t4.top, t1.top) <= tail_top + 1e-6 and t2.right <= SLOT_WIDTH - STACK_X - 1.0

    # VTAIL
    for device in (t16, t8, t4, t2):
        tail_gates(cell, device, device.x, device.right)
    rect(cell, "Metal1", t16.x, VTAIL[0], t2.right, VTAIL[1])
    via(cell, "Via1", t16.centre(1) - 0.1, VTAIL[0] + 0.08, t16.centre(1) + 0.1, VTAIL[1] - 0.08)

    # SOURCES
    extend(cell, t2, 0, t2.y, t1.top)
    for device, k in ((t16, 0), (t16, 2), (t8, 1), (t4, 0), (t2, 0)):
        strip_via(cell, device, k, STRAP[0], STRAP[1])

    # SWITCH GROUPS
    groups = {}
    x = (SLOT_WIDTH - binary_row) / 2
    for weight in BINARY:
        device, pads = groups[weight] = switch_group(cell, x, weight)
        rect(cell, "Metal1", device.x, BAR[0], device.right, BAR[1])
        x = device.right + GROUP_GAP

    # DRAINS
    # Each tail drain runs on Metal2 to below its group, then up to the group's bar. Runs that
    # share a height lie apart, and no rise crosses a higher run.
    runs = {16: (t16, 1, STRAP[1] + 0.5), 8: (t8, 0, STRAP[1] + 1.2), 4: (t4, 1, STRAP[1] + 0.5),
            2: (t2, 1, STRAP[1] + 1.2), 1: (t1, 1, (t1.y + t1.top) / 2)}
    targets = {weight: groups[weight][0].centre(2) for weight in BINARY}  # clear of the low gate pads
    spans = {weight: sorted((targets[weight], device.centre(strip))) for weight, (device, strip, _) in runs.items()}
    for weight, (device, strip, y) in runs.items():
        assert device.y + 0.2 <= y - 0.2 and y + 0.2 <= device.top - 0.2
        for other, (_, _, other_y) in runs.items():
            low, high = spans[other]
            crossed = other_y > y - 0.6 and low - 0.5 < targets[weight] < high + 0.5
            assert other == weight or not crossed, (weight, other)
    for weight, (device, strip, y) in runs.items():
        target = targets[weight]
        strip_via(cell, device, strip, y - 0.2, y + 0.2)
        rect(cell, "Metal2", min(target, device.centre(strip)) - 0.15, y - 0.2,
             max(target, device.centre(strip)) + 0.15, y + 0.2)
        rect(cell, "Metal2", target - 0.15, y - 0.2, target + 0.15, BAR[1])
        cuts(cell, "Via1", target - 0.1, BAR[0] + 0.05, target + 0.1, BAR[1] - 0.05)

    # GATE TRACKS
    tracks = []
    for cell_index, weight in enumerate(BINARY):
        device, pads = groups[weight]
        for net, (x, y) in pads.items():
            if net != "mid":
                tracks.append((f"g_{net}{31 + cell_index}", "Metal3", x, y))
                continue
            jog = min(x + 0.6, SLOT_WIDTH - STACK_X - 0.95)  # clear of the stacks in the ring above
            via(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            via(cell, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            rect(cell, "Metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
            rect(cell, "Metal4", x - 0.145, y - 0.15, jog + 0.1, y + 0.15)
            tracks.append((f"g_{net}{31 + cell_index}", "Metal4", jog, y))
    return cell, tracks


# PLACEMENT ORDER
def partner(slot):
    return ROWS - 1 - slot[0], COLUMNS - 1 - slot[1]


def slot_order():
    """Unit slots in the order in which the code turns the units on, cell 0 first."""
    centre = (ROWS // 2, COLUMNS // 2)

    def distance(slot):
        return ((slot[1] - centre[1]) * SLOT_WIDTH) ** 2 + ((slot[0] - centre[0]) * SLOT_HEIGHT) ** 2

    first_half = [(row, column) for row in range(ROWS) for column in range(COLUMNS)
                  if (row, column) < centre and (row, column) != BINARY_SLOT]
    first_half.sort(key=lambda slot: (distance(slot), slot))
    order = [centre]
    for index, slot in enumerate(first_half):
        pair = [slot, partner(slot)]
        order += pair if index % 2 == 0 else pair[::-1]
    return order


# TOP
BAND = 8.0
STRAP_NETS = ["vss", "vtail", "ct", "outn", "outp"]  # from the array outwards
FEED_SIZE = 10.0
TOPVIA1_PITCH = 3.0
HOLE = 3.0
OPENING = 2.0

top = layout.create_cell("dac_array")
unit, unit_tracks = unit_cell("dac_unit")
dummy, _ = unit_cell("dac_dummy", dummy=True)
binary, binary_tracks = binary_cell()

order = slot_order()
cell_at = {slot: index for index, slot in enumerate(order)}
total_height = 2 * RING_HEIGHT + ROWS * SLOT_HEIGHT
left_edge = BAND
right_edge = BAND + (COLUMNS + 2) * SLOT_WIDTH


def slot_x(column):
    return BAND + (column + 1) * SLOT_WIDTH


def row_frame(row):
    """Bottom, height and mirroring of a row; row -1 is the top ring and ROWS the bottom ring."""
    if row == -1:
        return RING_HEIGHT + ROWS * SLOT_HEIGHT, RING_HEIGHT, False
    if row == ROWS:
        return 0.0, RING_HEIGHT, True
    return RING_HEIGHT + (ROWS - 1 - row) * SLOT_HEIGHT, SLOT_HEIGHT, row not in UP_ROWS


def level(row, y):
    bottom, height, mirrored = row_frame(row)
    return bottom + height - y if mirrored else bottom + y


def span(row, low, high):
    return sorted((level(row, low), level(row, high)))


# SLOTS
for row in range(-1, ROWS + 1):
    bottom, height, mirrored = row_frame(row)
    for column in range(-1, COLUMNS + 1):
        slot = (row, column)
        if slot == BINARY_SLOT:
            cell = binary
        elif slot in cell_at:
            cell = unit
        else:
            cell = dummy
        place(top, cell, slot_x(column), bottom + (height if mirrored else 0.0), mirror=mirrored)

# ROW LINES AND BAND STRAPS
straps = {}
for index, net in enumerate(STRAP_NETS):
    offset = (index + 1) * 1.5
    straps[net] = [(left_edge - offset, left_edge - offset + 1.0), (right_edge + offset - 1.0, right_edge + offset)]
reach = {net: [] for net in STRAP_NETS}


def to_straps(net, name, low, high):
    outer = straps[net]
    rect(top, name, outer[0][0], low, outer[1][1], high)
    middle = (low + high) / 2
    for x1, x2 in outer:
        if name == "Metal1":
            stack(top, "Metal1", "Metal3", x1 + 0.1, middle - 0.095, x2 - 0.1, middle + 0.095)
        else:
            via(top, "Via2", x1 + 0.05, low + 0.05, x2 - 0.05, high - 0.05)
    reach[net] += [low, high]


for row in range(ROWS):
    for net, (low, high) in LINES.items():
        to_straps(net, "Metal2", *span(row, low, high))
    to_straps("vtail", "Metal2", *span(row, *VTAIL))
for row in range(-1, ROWS + 1):
    low, high = span(row, PTAP[0] + 0.02, PTAP[1] - 0.02)
    rect(top, "Metal1", straps["vss"][0][0], low, left_edge, high)
    rect(top, "Metal1", right_edge, low, straps["vss"][1][1], high)
    middle = (low + high) / 2
    for x1, x2 in straps["vss"]:
        stack(top, "Metal1", "Metal3", x1 + 0.1, middle - 0.095, x2 - 0.1, middle + 0.095)
    reach["vss"] += [low, high]
for net in STRAP_NETS:
    low, high = min(reach[net]) - 0.3, max(reach[net]) + 0.3
    for x1, x2 in straps[net]:
        rect(top, "Metal3", x1, low, x2, high)
    x1, x2 = straps[net][0]
    label(top, "Metal3", net, x1, high - 1.0, x2, high)

# GATE WIRES
# Each switch has two track positions, one either side of its gate contact. The middle row's
# wires pass over the bottom row on the positions that the bottom row leaves free, which gives
# every I wire and its Q twin mirror-image neighbours (ip, in, qn, qp both ways). g_mid runs on
# Metal4.
SIDE = {"ip": -1, "in": -1, "qn": 1, "qp": 1, "mid": -1}
wire_lengths = {}
openings = []


def gate_wire(name, metal, x, y, up, landed=True):
    """A straight wire from a gate pad on Metal2 to a pin at the array edge."""
    edge = total_height if up else 0.0
    if landed:
        rect(top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if landed and metal == "Metal4":
        rect(top, "Metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        rect(top, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(top, metal, x - 0.1, y - 0.145 if up else y + 0.145, x + 0.1, edge)
    if landed and metal == "Metal4":
        openings.append((x - OPENING / 2, min(y, edge), x + OPENING / 2, max(y, edge)))
    label(top, metal, name, x - 0.1, edge - 0.5 if up else edge, x + 0.1, edge if up else edge + 0.5)
    wire_lengths[name] = abs(edge - y)


for slot, index in cell_at.items():
    row, column = slot
    up = row in UP_ROWS
    passing = not up and row < ROWS - 1
    for net, centre in unit_tracks.items():
        side = SIDE[net] * (-1 if passing else 1)
        gate_wire(f"g_{net}{index}", "Metal4" if net == "mid" else "Metal3",
                  slot_x(column) + centre + side * TRACK_OFFSET, level(row, (GATE[0] + GATE[1]) / 2), up)
for name, metal, x, y in binary_tracks:
    gate_wire(name, metal, slot_x(BINARY_SLOT[1]) + x, level(BINARY_SLOT[0], y), BINARY_SLOT[0] in UP_ROWS,
              landed=metal == "Metal3")

# PROBE
# Whole-core benches watch unit 0's tail drain; the label keeps its name under a layout fault.
centre_row, centre_column = order[0]
probe_y = span(centre_row, *BAR)
probe_x = slot_x(centre_column) + SLOT_WIDTH / 2
top.shapes(layout.layer(LAYERS["Metal1"], 25)).insert(
    pya.Text("drain0", pya.Trans(dbu(probe_x), dbu(sum(probe_y) / 2))))

# TAIL RETURN PLANES
# Both planes have a 3 um hole at every inner slot corner, so no plate is wider than the 30 um
# that the kit allows without a slit.
plane = (left_edge, 0.0, right_edge, total_height)
holes = []
for row in range(0, ROWS + 1):
    y = grid(row_frame(row)[0] + row_frame(row)[1])
    for column in range(0, COLUMNS + 1):
        x = grid(slot_x(column))
        holes.append((x - HOLE / 2, y - HOLE / 2, x + HOLE / 2, y + HOLE / 2))


def region(boxes):
    return pya.Region([pya.Box(*[dbu(value) for value in box]) for box in boxes])


# Metal5 is opened over every Metal4 g_mid wire of the units, which keeps that wire's
# capacitance near that of a Metal3 wire.
voids = {"Metal5": holes + openings, "TopMetal1": holes}
for name, boxes in voids.items():
    top.shapes(layer[name]).insert(region([plane]) - region(boxes))
keep_out = region(holes).sized(dbu(0.9)) + region(openings).sized(dbu(0.15))
for i in range(int((plane[2] - plane[0] - 1.0) / TOPVIA1_PITCH) + 1):
    for j in range(int((plane[3] - plane[1] - 1.0) / TOPVIA1_PITCH) + 1):
        x, y = plane[0] + 0.5 + i * TOPVIA1_PITCH, plane[1] + 0.5 + j * TOPVIA1_PITCH
        cut = pya.Box(dbu(x), dbu(y), dbu(x + 0.42), dbu(y + 0.42))
        if x + 0.92 <= plane[2] and y + 0.92 <= plane[3] and keep_out.interacting(pya.Region(cut)).is_empty():
            top.shapes(layer["TopVia1"]).insert(cut)

feed_x = (plane[0] + plane[2]) / 2
feed_y = (plane[1] + plane[3]) / 2
feed = (feed_x - FEED_SIZE / 2, feed_y - FEED_SIZE / 2, feed_x + FEED_SIZE / 2, feed_y + FEED_SIZE / 2)
rect(top, "TopMetal2", *feed)
cuts(top, "TopVia2", feed[0] + 0.5, feed[1] + 0.5, feed[2] - 0.5, feed[3] - 0.5)
label(top, "TopMetal2", "tail_rtn", *feed)

# TAIL RETURN DROP
# Metal5 and TopMetal1 are solved as one sheet of both conductances, because the TopVia1 grid
# ties them every 3 um.
# The tail_rtn bench passes the extracted netlist, so the drop is that of the tails LVS found.
netlist = os.environ.get("SIGNOFF_NETLIST")
shares = extracted_shares(netlist, 31 + len(BINARY)) if netlist else drawn_shares(31, BINARY)
amps = {index: TAIL_CURRENT_MA * 1e-3 * share / sum(shares.values()) for index, share in shares.items()}
sinks, owners = [], []
slots = {index: slot for slot, index in cell_at.items()}
slots.update({31 + index: BINARY_SLOT for index in range(len(BINARY))})
for index, slot in slots.items():
    for x in (STACK_X + 0.3, SLOT_WIDTH - STACK_X - 0.3):
        sinks.append((slot_x(slot[1]) + x, level(slot[0], sum(STRAP) / 2), amps[index] / 2))
        owners.append(index if index < 31 else None)
potentials = solve_sheet([(sheet_resistance(name), boxes) for name, boxes in voids.items()], plane, feed, sinks)
per_unit = {}
for owner, volts in zip(owners, potentials):
    if owner is not None:
        per_unit[owner] = per_unit.get(owner, 0.0) + volts / 2
drop = worst_drop(per_unit)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
lengths = [wire_lengths[f"g_{net}{index}"] for net in ("ip", "in", "qn", "qp", "mid") for index in range(31)]
print(f"array_width_um = {right_edge - left_edge + 2 * BAND:.2f}")
print(f"array_height_um = {total_height:.2f}")
print(f"unit_gate_wire_mean_um = {sum(lengths) / len(lengths):.1f}")
print(f"unit_gate_wire_max_um = {max(lengths):.1f}")
print(f"tail_rtn_drop_mv = {drop * 1e3:.4f}")
