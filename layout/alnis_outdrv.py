# draws alnis_outdrv into build/gds/alnis_outdrv.gds and writes its picture doc/alnis_outdrv_layout.png
# from the project root: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/alnis_outdrv.py

import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
LAYER_PROPERTIES = os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp")
GDS = "build/gds/alnis_outdrv.gds"
PNG = "doc/alnis_outdrv_layout.png"

# devices: the pair is a cross-coupled quad of two rows, the tails two rows above it and two below
COLUMNS = 10
TAIL_ROWS = 2

# resistors (w, l) in um
DEG_RSIL = (3.5, 3.765)
DEG_RPPD = (10.0, 0.5)
TAIL_RSIL = (20.0, 17.82)
BACK_RSIL = (24.0, 59.45)
BACK_RPPD = (24.0, 2.78)
COMP_RSIL = (1.0, 80.0)
COMP_CAP = (66.0, 74.0)
CAP_GAP = 1.0

# npn13G2 cell, upright: pitch of abutted substrate rings, pin strips, emitter pad, ring edge
PITCH = 5.8
COLLECTOR_STRIP = (1.02, 1.26)
BASE_STRIP = (-1.25, -1.01)
EMITTER_PAD = (0.925, -0.77, 0.785)
RING_EDGE = 29.45
# dummies at both ends of each pair row, base, emitter and collector shorted to vss in metal1
DUMMY_SHORT = 0.3
PAIR_RING_EDGE = RING_EDGE + PITCH

# collector walls on topmetal1 along each half row, seen from the device, fed from each collector by a
# small stack; magic counts the fringe of every layer of a stack, so the walls use one metal only
WALL = (0.6, 3.6)
WALL_END = 1.1
COLLECTOR_PAD = (0.75, 1.35, 2.25)
COLLECTOR_STRAP = 1.15
TOP_VIA = 0.42
TOP_VIA_X = (-0.42, 0.42)

# middle band between the pair rows: gap below the upper walls, outp crossing, gap, outn crossing, gap;
# both cross on topmetal1, and outn dips to a metal4 and metal5 bridge under outp
MIDDLE = (2.0, 2.0, 2.0, 3.0, 2.0)
BRIDGE = 3.0
TOP_SPACE = 1.64

# wiring in um, checked against the kit's current ratings at 105 c (doc, output driver current density)
TAIL_LINE = (1.5, 3.5)
COLLECTOR_STUB = 1.6
BASE_STUB = 0.6
EMITTER_BUS = 2.0
TAIL_BUS = 2.0
BASE_BUS = 1.0
TRUNK = (0.3, 1.8)
CENTRE_TRUNK = (0.3, 3.3)
DEG_PAD = 2.0
DEG_PAD_X = 3.48
SPLIT = 0.3
VCC_BUS = 4.0
VCC_STRAP = 4.0
VCC_FEED = 4.0
VSS_BAND = 6.0
TAIL_FEED = 8.0
VBN_TRACK = 1.0
GAP = 0.6
GROUP_GAP = 1.0
PAIR_GAP = 0.6

# edge tracks (inner, outer) on the left, mirrored on the right, and the resistor columns
BASE_TRACK = (56.5, 57.8)
EMITTER_LINK = (58.4, 60.4)
TAIL_TRACK = (61.0, 66.0)
VBN_LINK = (66.6, 67.6)
VCC_X = 67.0
TAIL_X = 16.0

# ring of substrate ties, and tie rows across the array between the rows of devices
RING_ACTIV = 1.0
RING_GAP = 2.0
RING_X = VBN_LINK[1] + RING_GAP + RING_ACTIV
TIE = 0.6
TIE_X = 34.0
VBN_GAP = 1.0

# head sizes of the kit's resistor pcells beyond the body: metal1 (inner, outer), implant
RSIL_HEAD = (0.07, 0.33, 0.53)
RPPD_HEAD = (0.13, 0.43, 0.61)
RESISTOR_GAP = 1.0
# via column down the outer rppd head, below topmetal1 and on it (at least 1.64 um, TM1.a)
HEAD_STACK = (1.3, 1.7)
MIM_PLATE = 0.6
TERMINAL_PAD = 1.2

# ports: depth of each pin shape, of the vss and vcc pads, width of the vcc riser, span of topvia2 on
# each upper wall from the rppd terminal, and windows of the vss stack between the vbn track and the
# emitter links
PIN = 2.0
VSS_PORT = 6.0
VCC_PORT = 4.0
VCC_RISER = 8.0
OUTPUT_VIAS = 10.0
VSS_WINDOWS = ((1.2, 57.9), (61.0, 70.5))

VIA = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42, "topvia2": 0.9, "cont": 0.16}
VIA_SPACE = {"via1": 0.29, "via2": 0.29, "via3": 0.29, "via4": 0.29, "topvia1": 0.42, "topvia2": 1.06, "cont": 0.2}
VIA_ENCLOSURE = {"via1": 0.06, "via2": 0.06, "via3": 0.06, "via4": 0.06, "topvia1": 0.42, "topvia2": 0.5, "cont": 0.07}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
LAYER_NUMBERS = {
    "activ": (1, 0), "psd": (14, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
PIN_NUMBERS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134}

# nets of each stage by side
PAIR = {"collector": {"p": "outp", "n": "outn"}, "base": {"p": "ip", "n": "in"},
        "emitter": {"p": "ep", "n": "en"}}
TAIL = {"collector": {"p": "ep", "n": "en"}, "base": {"p": "vbn", "n": "vbn"},
        "emitter": {"p": "tep", "n": "ten"}}
STRAPPED = {"ep", "en", "tep", "ten"}

ARRAY_X = COLUMNS / 2 * PITCH - 0.2
# the p side's nets leave the array to the left, the n side's to the right
EXTENT = {
    "ip": (-BASE_TRACK[1], ARRAY_X), "in": (-ARRAY_X, BASE_TRACK[1]),
    "ep": (-EMITTER_LINK[1], ARRAY_X), "en": (-ARRAY_X, EMITTER_LINK[1]),
    "tep": (-TAIL_TRACK[1], ARRAY_X), "ten": (-ARRAY_X, TAIL_TRACK[1]),
    "vbn": (-VBN_LINK[1], VBN_LINK[1]),
}


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("alnis_outdrv")
LAYERS = {name: layout.layer(*numbers) for name, numbers in LAYER_NUMBERS.items()}


def grid(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((grid(x1), grid(x2)))
    y1, y2 = sorted((grid(y1), grid(y2)))
    top.shapes(LAYERS[layer]).insert(db.DBox(x1, y1, x2, y2))


def vias(via, x1, y1, x2, y2):
    size, space, enclosure = VIA[via], VIA_SPACE[via], VIA_ENCLOSURE[via]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6)
    rows = int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {via} in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
    left = grid((x1 + x2 - columns * pitch + space) / 2)
    bottom = grid((y1 + y2 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(via, x, y, x + size, y + size)


def stack(low, high, x1, y1, x2, y2):
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        rect(METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        vias(VIAS[index], x1, y1, x2, y2)


def pin(metal, name, x1, y1, x2, y2):
    pin_layer = layout.layer(PIN_NUMBERS[metal], 2)
    x1, x2 = sorted((grid(x1), grid(x2)))
    y1, y2 = sorted((grid(y1), grid(y2)))
    top.shapes(pin_layer).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(pin_layer).insert(db.DText(name, db.DTrans(grid((x1 + x2) / 2), grid((y1 + y2) / 2))))


def place(cell, x, y, rotation=0, flipped=False):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, flipped, grid(x), grid(y))))


def pcell(kind, size):
    width, length = size
    return layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0})


def kit_npn():
    kit = db.Layout()
    kit.read(KIT_CELLS)
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(kit.cell("npn13G2"))
    return cell


def column_x(column):
    return (column - (COLUMNS - 1) / 2) * PITCH


def checker(row, column):
    return "p" if (row + column) % 2 == 0 else "n"


def mirrored(x1, x2, side):
    return (x1, x2) if side == "p" else (-x2, -x1)


npn = kit_npn()


class Device:
    """An npn13G2 with its origin at height y; flipped ones have the collector below the emitter."""

    def __init__(self, x, y, side, flipped):
        self.x, self.side, self.flipped = x, side, flipped
        self.origin = y
        self.sense = -1 if flipped else 1
        place(npn, x, y, flipped=flipped)

    def span(self, low, high):
        a, b = self.origin + self.sense * low, self.origin + self.sense * high
        return min(a, b), max(a, b)

    def towards(self, terminal):
        """+1 if the terminal leaves upwards, -1 if downwards."""
        return self.sense if terminal == "collector" else -self.sense


# every bus as (net, y1, y2, x1, x2, region), for the trunks and the edge tracks
buses = []
ties = []
dummies = []
region = None


def bus(net, y1, y2, x1=None, x2=None):
    left, right = EXTENT.get(net, (-ARRAY_X, ARRAY_X))
    x1 = left if x1 is None else x1
    x2 = right if x2 is None else x2
    stack("m2", "m3" if net in STRAPPED else "m2", x1, y1, x2, y2)
    buses.append((net, y1, y2, x1, x2, region))


def tie(y1, y2, centre_gap):
    """A row of substrate ties across the array, its metal1 out to the ring on both sides.

    Only where no stub crosses the channel; the vbn track on the centre line needs a gap in the metal1."""
    rect("activ", -TIE_X, y1, TIE_X, y2)
    rect("psd", -TIE_X - 0.1, y1 - 0.1, TIE_X + 0.1, y2 + 0.1)
    for x1, x2 in ((-RING_X, -centre_gap), (centre_gap, RING_X)) if centre_gap else ((-RING_X, RING_X),):
        rect("m1", x1, y1, x2, y2)
        vias("cont", max(x1, -TIE_X), y1, min(x2, TIE_X), y2)
    ties.append((y1, y2))


def channel(y_top, groups, top_gap=GAP, bottom_gap=GAP):
    """Buses from the top down, each group facing the row above or the row below.

    A bus is (net, width) across the array or (net, width, x1, x2) for part of it; buses that share a
    track list their parts in one tuple of such entries."""
    placed = {}
    y = y_top - top_gap
    for number, group in enumerate(groups):
        if number:
            y -= GROUP_GAP - GAP
        for track in group:
            parts = track if isinstance(track[0], tuple) else (track,)
            width = parts[0][1]
            for part in parts:
                net = part[0]
                if net == "tie":
                    tie(y - width, y, part[2])
                    continue
                x1, x2 = (part[2], part[3]) if len(part) == 4 else (None, None)
                bus(net, y - width, y, x1, x2)
                placed[net] = (y - width, y)
            y -= width + GAP
    return placed, y + GAP - bottom_gap


def stub(device, terminal, span, width):
    """Metal1 from a pin strip to the far edge of its bus, with via1 on the bus."""
    strip = {"collector": COLLECTOR_STRIP, "base": BASE_STRIP}[terminal]
    y1, y2 = span
    inner = device.span(*strip)
    direction = device.towards(terminal)
    start = inner[0] + 0.05 if direction > 0 else inner[1] - 0.05
    end = y2 if direction > 0 else y1
    rect("m1", device.x - width / 2, start, device.x + width / 2, end)
    vias("via1", device.x - width / 2, y1, device.x + width / 2, y2)


def jog(device, span):
    """Metal2 from the emitter pad to the near edge of its bus."""
    half, low, high = EMITTER_PAD
    pad = device.span(low, high)
    y1, y2 = span
    if y1 > pad[1]:
        rect("m2", device.x - half, pad[1] - 0.05, device.x + half, y1 + 0.05)
    else:
        rect("m2", device.x - half, y2 - 0.05, device.x + half, pad[0] + 0.05)


def pair_row(y, row):
    """Half a row of each side; the upper row is flipped, so both rows have their collectors on the middle band."""
    flipped = row == 0
    devices = []
    for column in range(COLUMNS):
        left = column < COLUMNS // 2
        side = ("p" if left else "n") if row == 0 else ("n" if left else "p")
        devices.append(Device(column_x(column), y, side, flipped))
    for column in (-1, COLUMNS):
        dummy = Device(column_x(column), y, "dummy", flipped)
        low, high = dummy.span(BASE_STRIP[0], COLLECTOR_STRIP[1])
        rect("m1", dummy.x - DUMMY_SHORT, low, dummy.x + DUMMY_SHORT, high)
        dummies.append(dummy)
    walls = {}
    for side in ("p", "n"):
        members = [device for device in devices if device.side == side]
        x1 = min(device.x for device in members) - WALL_END
        x2 = max(device.x for device in members) + WALL_END
        low, high = members[0].span(*WALL)
        walls[side] = [x1, x2, low, high]
        half, pad_low, pad_high = COLLECTOR_PAD
        for device in members:
            strip_low, strip_high = device.span(COLLECTOR_STRIP[0], pad_high)
            rect("m1", device.x - COLLECTOR_STRAP, strip_low, device.x + COLLECTOR_STRAP, strip_high)
            low_pad, high_pad = device.span(pad_low, pad_high)
            stack("m1", "m5", device.x - half, low_pad, device.x + half, high_pad)
            centre = (low_pad + high_pad) / 2
            for offset in TOP_VIA_X:
                x = device.x + offset
                rect("topvia1", x - TOP_VIA / 2, centre - TOP_VIA / 2, x + TOP_VIA / 2, centre + TOP_VIA / 2)
    return devices, walls


def tail_row(y, row, flipped):
    upper, lower = ("p", "n") if row % 2 == 0 else ("n", "p")
    bus(TAIL["emitter"][upper], y + TAIL_LINE[0], y + TAIL_LINE[1])
    bus(TAIL["emitter"][lower], y - TAIL_LINE[1], y - TAIL_LINE[0])
    half, pad_low, pad_high = EMITTER_PAD
    devices = []
    for column in range(COLUMNS):
        device = Device(column_x(column), y, checker(row, column), flipped)
        pad = device.span(pad_low, pad_high)
        if device.side == upper:
            rect("m2", device.x - half, pad[1] - 0.05, device.x + half, y + TAIL_LINE[0] + 0.05)
        else:
            rect("m2", device.x - half, y - TAIL_LINE[0] - 0.05, device.x + half, pad[0] + 0.05)
        devices.append(device)
    return devices


def collector_group(row, stubs_from_above):
    # the order flips between the upper and the lower tails, so that vbn's nearest collector bus is en
    # in one half and ep in the other
    near, far = ("en", "ep") if (row % 2 == 0) == stubs_from_above else ("ep", "en")
    order = [near, far] if stubs_from_above else [far, near]
    return [(net, TAIL_BUS) for net in order]


def tail_stubs(devices, collectors, bases):
    for device in devices:
        stub(device, "collector", collectors[TAIL["collector"][device.side]], COLLECTOR_STUB)
        stub(device, "base", bases["vbn"], BASE_STUB)


# from the top down; y is the lower edge of what has been drawn
VCC_TOP = 0.0
y = VCC_TOP - VCC_BUS - GROUP_GAP


# upper tails, flipped: collectors down, bases up
region = "upper"
above, y = channel(y, [[("tie", TIE, 0)], [("vbn", BASE_BUS)]])
for row in reversed(range(TAIL_ROWS)):
    y_row = y - TAIL_LINE[1]
    devices = tail_row(y_row, row, True)
    y = y_row - TAIL_LINE[1]
    groups = [collector_group(row, True)] + ([[("tie", TIE, VBN_GAP)], [("vbn", BASE_BUS)]] if row else [])
    below, y = channel(y, groups)
    tail_stubs(devices, below, above)
    above = below


# degeneration in two halves on the centre line, one above the pair for the upper half of the array and
# one below it for the lower half, so that no pair emitter reaches it through the link at the edge;
# each is an rsil from ep down to its middle node and an rppd from there down to en, reached from the
# centre trunks through pads stacked to metal3 across the whole resistor
def degeneration(y):
    rsil_w, rsil_l = DEG_RSIL
    rppd_w, rppd_l = DEG_RPPD
    y_pad = y - GROUP_GAP + GAP
    rsil_y = y_pad - DEG_PAD - RSIL_HEAD[1] - rsil_l
    place(pcell("rsil", DEG_RSIL), -rsil_w / 2, rsil_y)
    rect("m1", -rsil_w / 2 + 0.02, rsil_y + rsil_l + RSIL_HEAD[0], rsil_w / 2 - 0.02, y_pad)
    stack("m1", "m3", -DEG_PAD_X, y_pad - DEG_PAD + 0.2, DEG_PAD_X, y_pad)
    buses.append(("ep", y_pad - DEG_PAD + 0.2, y_pad, -DEG_PAD_X, DEG_PAD_X, region))
    rppd_y = rsil_y - RSIL_HEAD[2] - RESISTOR_GAP - RPPD_HEAD[2] - rppd_l
    place(pcell("rppd", DEG_RPPD), -rppd_w / 2, rppd_y)
    rect("m1", -rsil_w / 2 + 0.02, rppd_y + rppd_l + RPPD_HEAD[0], rsil_w / 2 - 0.02, rsil_y - RSIL_HEAD[0])
    en_pad = rppd_y - RPPD_HEAD[1] - DEG_PAD
    rect("m1", -rppd_w / 2 + 0.02, en_pad, rppd_w / 2 - 0.02, rppd_y - RPPD_HEAD[0])
    stack("m1", "m3", -DEG_PAD_X, en_pad, DEG_PAD_X, en_pad + DEG_PAD - 0.2)
    buses.append(("en", en_pad, en_pad + DEG_PAD - 0.2, -DEG_PAD_X, DEG_PAD_X, region))
    return en_pad - GROUP_GAP + GAP


y = degeneration(y)


# pair, a cross-coupled quad: p on the upper left and lower right, n on the upper right and lower left
# its bases and emitters leave away from the middle band, where the collector walls face each other
split = ((("ep", EMITTER_BUS, -ARRAY_X, -SPLIT), ("en", EMITTER_BUS, SPLIT, ARRAY_X)),
         (("en", EMITTER_BUS, -ARRAY_X, -SPLIT), ("ep", EMITTER_BUS, SPLIT, ARRAY_X)))
upper_channel, y = channel(y, [[("tie", TIE, 0)], [("in", BASE_BUS), ("ip", BASE_BUS), split[0]]], GAP, PAIR_GAP)
pair_ties = [ties[-1]]
upper_y = y + BASE_STRIP[0]
upper, upper_walls = pair_row(upper_y, 0)
wall_low = upper_walls["p"][2]
middle_y = [wall_low]
for height in MIDDLE:
    middle_y.append(middle_y[-1] - height)
lower_y = middle_y[-1] - WALL[1]
lower, lower_walls = pair_row(lower_y, 1)
y = lower_y + BASE_STRIP[0]
region = "lower"
lower_channel, y = channel(y, [[split[1], ("in", BASE_BUS), ("ip", BASE_BUS)], [("tie", TIE, 0)]], PAIR_GAP, GAP)
pair_ties.append(ties[-1])
y = degeneration(y)
for dummy, (tie_low, tie_high) in zip(dummies, [pair_ties[0]] * 2 + [pair_ties[1]] * 2):
    strip_low, strip_high = dummy.span(*BASE_STRIP)
    low, high = (strip_low, tie_high) if tie_low > strip_high else (tie_low, strip_high)
    rect("m1", dummy.x - BASE_STUB / 2, low, dummy.x + BASE_STUB / 2, high)
for devices, placed in ((upper, upper_channel), (lower, lower_channel)):
    for device in devices:
        stub(device, "base", placed[PAIR["base"][device.side]], BASE_STUB)
        jog(device, placed[PAIR["emitter"][device.side]])


# back-terminations: each rsil lies above the vcc bus, with vcc at its inner end and bp at its outer
# end; bp comes down the edge strap and along the middle band to the rppd, which is turned to run
# along the band and feeds the upper wall from its outer head
rppd_w, rppd_l = BACK_RPPD
rsil_w, rsil_l = BACK_RSIL
# the rppd is centred between the ip buses of the two pair channels, which cross its column
band = (upper_channel["ip"][0] + lower_channel["ip"][1]) / 2
rppd_x = -(PAIR_RING_EDGE + RESISTOR_GAP + RPPD_HEAD[2])
bp_pad = rppd_x - rppd_l - RPPD_HEAD[0]
bp_stack = (bp_pad - 2.9, bp_pad - 0.3)
strap = (-VCC_X, -VCC_X + VCC_STRAP)
edge_stack = (strap[0] + 0.3, strap[0] + 2.9)
rsil_y = VCC_TOP + RESISTOR_GAP
rsil_left = edge_stack[1] + 0.3 + RSIL_HEAD[0]
rsil_right = rsil_left + rsil_l
vcc_stack = (rsil_right + RSIL_HEAD[0] + 0.3, rsil_right + RSIL_HEAD[0] + 2.9)
block_top = rsil_y + rsil_w
rect("tm1", vcc_stack[0], VCC_TOP - VCC_BUS, -vcc_stack[0], VCC_TOP)
for side in ("p", "n"):
    if side == "p":
        place(pcell("rppd", BACK_RPPD), rppd_x, band - rppd_w / 2, 1)
        place(pcell("rsil", BACK_RSIL), rsil_right, rsil_y, 1)
    else:
        place(pcell("rppd", BACK_RPPD), -rppd_x, band + rppd_w / 2, 3)
        place(pcell("rsil", BACK_RSIL), -rsil_right, rsil_y + rsil_w, 3)
    for head, via_stack in (((rsil_right + RSIL_HEAD[0], vcc_stack[1]), vcc_stack),
                            ((edge_stack[0], rsil_left - RSIL_HEAD[0]), edge_stack)):
        x1, x2 = mirrored(*head, side)
        rect("m1", x1, rsil_y + 0.02, x2, rsil_y + rsil_w - 0.02)
        x1, x2 = mirrored(*via_stack, side)
        stack("m1", "tm1", x1, rsil_y + 0.1, x2, rsil_y + rsil_w - 0.1)
    x1, x2 = mirrored(*vcc_stack, side)
    rect("tm1", x1, VCC_TOP - VCC_BUS, x2, rsil_y + 0.1)
    x1, x2 = mirrored(*strap, side)
    rect("tm1", x1, band - VCC_FEED / 2, x2, rsil_y + rsil_w - 0.1)
    x1, x2 = mirrored(strap[0], bp_stack[1], side)
    rect("tm1", x1, band - VCC_FEED / 2, x2, band + VCC_FEED / 2)
    x1, x2 = mirrored(bp_stack[0], bp_pad, side)
    rect("m1", x1, band - rppd_w / 2 + 0.02, x2, band + rppd_w / 2 - 0.02)
    x1, x2 = mirrored(*bp_stack, side)
    stack("m1", "tm1", x1, band - rppd_w / 2 + 0.1, x2, band + rppd_w / 2 - 0.1)
    terminal = rppd_x + RPPD_HEAD[0]
    wall = upper_walls[side]
    x1, x2 = mirrored(terminal, column_x(-1) - 1.2, side)
    stack("m1", "tm1", x1, wall[2], x2, wall[3])
    # the wall stack covers only the top 3 um of the rppd head, whose own metal1 is 0.3 um wide, so a
    # column of stacked vias runs down the rest of the head; a gap keeps its vias apart from the wall's
    head_low = band - rppd_w / 2 + 0.02
    x1, x2 = mirrored(terminal, terminal + HEAD_STACK[0], side)
    stack("m1", "m5", x1, head_low, x2, wall[2] - 0.2)
    vias("topvia1", x1, head_low, x2, wall[2] - 0.2)
    for metal in METALS[:-1]:
        rect(metal, x1, wall[2] - 0.2, x2, wall[2])
    x1, x2 = mirrored(terminal, terminal + HEAD_STACK[1], side)
    rect("tm1", x1, head_low, x2, wall[2])
    if side == "p":
        wall[0] = terminal
    else:
        wall[1] = -terminal


# collector walls, and their crossing in the middle band
for walls in (upper_walls, lower_walls):
    for x1, x2, low, high in walls.values():
        rect("tm1", x1, low, x2, high)
last_p = column_x(COLUMNS // 2 - 1)
first_n = column_x(COLUMNS // 2)
half = 0.85
outp_high, outp_low = middle_y[1], middle_y[2]
outn_high, outn_low = middle_y[3], middle_y[4]
rect("tm1", last_p - half, outp_low, last_p + half, middle_y[0] + 0.5)
rect("tm1", last_p - half, outp_low, first_n + half, outp_high)
rect("tm1", first_n - half, middle_y[-1] - 0.5, first_n + half, outp_high)
crossing_x = column_x(COLUMNS // 2 + 1)
gap_left, gap_right = first_n - half - TOP_SPACE, first_n + half + TOP_SPACE
rect("tm1", crossing_x - half, outn_low, crossing_x + half, middle_y[0] + 0.5)
rect("tm1", last_p - half, outn_low, gap_left, outn_high)
rect("tm1", gap_right, outn_low, crossing_x + half, outn_high)
rect("tm1", last_p - half, middle_y[-1] - 0.5, last_p + half, outn_high)
stack("m4", "m5", gap_left - BRIDGE, outn_low, gap_right + BRIDGE, outn_high)
for x1, x2 in ((gap_left - BRIDGE, gap_left), (gap_right, gap_right + BRIDGE)):
    vias("topvia1", x1, outn_low, x2, outn_high)


# lower tails, upright: collectors up, bases down
for row in range(TAIL_ROWS):
    groups = ([[("vbn", BASE_BUS)], [("tie", TIE, VBN_GAP)]] if row else []) + [collector_group(row, False)]
    placed, y = channel(y, groups)
    if row:
        tail_stubs(devices, collectors, placed)
    collectors = placed
    y_row = y - TAIL_LINE[1]
    devices = tail_row(y_row, row, False)
    y = y_row - TAIL_LINE[1]
placed, y = channel(y, [[("vbn", BASE_BUS)], [("tie", TIE, VBN_GAP)]])
tail_stubs(devices, collectors, placed)
TAIL_BOTTOM = y


# metal4 trunks between the columns join each half's pair emitters to its tails' collector buses;
# the centre pair is wider because it also carries the degeneration current of a held input
for column in range(COLUMNS - 1):
    boundary = column_x(column) + PITCH / 2
    inner, outer = CENTRE_TRUNK if column == COLUMNS // 2 - 1 else TRUNK
    for net, (x1, x2) in (("ep", (boundary - outer, boundary - inner)),
                          ("en", (boundary + inner, boundary + outer))):
        for part in ("upper", "lower"):
            spans = [(y1, y2) for name, y1, y2, left, right, where in buses
                     if name == net and where == part and left <= x1 and right >= x2]
            rect("m4", x1, min(y1 for y1, _ in spans), x2, max(y2 for _, y2 in spans))
            for y1, y2 in spans:
                stack("m3", "m4", x1, y1, x2, y2)


# edge tracks, the p side's on the left and the n side's mirrored on the right
def track(net, inner, outer, high_metal="m4", side=None):
    side = side or ("p" if net in ("ip", "ep", "tep") else "n")
    x1, x2 = mirrored(-outer, -inner, side)
    spans = [(y1, y2) for name, y1, y2, left, right, _ in buses if name == net and left <= x1 and right >= x2]
    bottom = min(y1 for y1, _ in spans)
    stack("m4", high_metal, x1, bottom, x2, max(y2 for _, y2 in spans))
    for y1, y2 in spans:
        stack("m3" if net in STRAPPED else "m2", "m4", x1, y1, x2, y2)
    return x1, x2, bottom


# tail emitters: feeds from the tracks across to the shared rsils, which end on the vss band
rsil_w, rsil_l = TAIL_RSIL
tail_feed_high = TAIL_BOTTOM - GROUP_GAP + GAP
tail_feed_low = tail_feed_high - TAIL_FEED
tail_rsil_y = tail_feed_low - RSIL_HEAD[2] - 0.1 - rsil_l
vss_high = tail_rsil_y - RSIL_HEAD[2] - 0.4
vss_low = vss_high - VSS_BAND
ring_x = RING_X
ring_top = block_top + RING_GAP + RING_ACTIV
for side in ("p", "n"):
    x1, x2 = mirrored(-TAIL_X - rsil_w / 2, -TAIL_X + rsil_w / 2, side)
    place(pcell("rsil", TAIL_RSIL), x1, tail_rsil_y)
    rect("m1", x1 + 0.02, tail_rsil_y + rsil_l + RSIL_HEAD[0], x2 - 0.02, tail_feed_high)
    stack("m1", "m2", x1 + 0.02, tail_feed_low, x2 - 0.02, tail_feed_high)
    rect("m1", x1 + 0.02, vss_high - 0.5, x2 - 0.02, tail_rsil_y - RSIL_HEAD[0])
    feed_x1, feed_x2 = mirrored(-TAIL_TRACK[1], -TAIL_X + rsil_w / 2 - 0.02, side)
    stack("m2", "m3", feed_x1, tail_feed_low, feed_x2, tail_feed_high)
    buses.append(("tep" if side == "p" else "ten", tail_feed_low, tail_feed_high, feed_x1, feed_x2, "lower"))
stack("m1", "m3", -ring_x, vss_low, ring_x, vss_high)

base_tracks = {net: track(net, *BASE_TRACK) for net in ("ip", "in")}
emitter_tracks = {net: track(net, *EMITTER_LINK) for net in ("ep", "en")}
for net in ("tep", "ten"):
    track(net, *TAIL_TRACK, high_metal="m5")
for side in ("p", "n"):
    track("vbn", *VBN_LINK, side=side)


# vbn on the centre line in metal1 within each tail block, then on metal4 across the vss band
half = VBN_TRACK / 2
for part in ("upper", "lower"):
    spans = [(y1, y2) for name, y1, y2, _, _, where in buses if name == "vbn" and where == part]
    low = vss_high + GAP if part == "lower" else min(y1 for y1, _ in spans)
    rect("m1", -half, low, half, max(y2 for _, y2 in spans))
    for y1, y2 in spans:
        vias("via1", -half, y1, half, y2)
vbn_low = vss_high + GAP
stack("m1", "m4", -half, vbn_low, half, vbn_low + TERMINAL_PAD)
rect("m4", -half, vss_low, half, vbn_low + TERMINAL_PAD)


# thermal cancellation below the ring: each rsil runs from its side's emitter link across the centre
# to the top plate of the far capacitor, whose bottom plate is the other emitter; the p branch lies
# above the n branch and is otherwise its mirror image
rsil_w, rsil_l = COMP_RSIL
cap_w, cap_l = COMP_CAP
comp_pad = 2.0
comp_rows = {"p": vss_low - 3.5, "n": vss_low - 7.5}
cap_top = comp_rows["n"] - 0.5 - 1.0 - MIM_PLATE
cap_bottom = cap_top - cap_l
lower_cap_top = cap_bottom - 2 * MIM_PLATE - CAP_GAP
cap_inner = 1.5
for side, net in (("p", "ep"), ("n", "en")):
    row = comp_rows[side]
    link_x1, link_x2 = mirrored(-EMITTER_LINK[1], -EMITTER_LINK[0], side)
    body_left = -EMITTER_LINK[0] + 0.9
    body_right = body_left + rsil_l
    x1, x2 = mirrored(body_left, body_right, side)
    place(pcell("rsil", COMP_RSIL), x2, row, 1)

    # near end on the emitter link, which runs on down to a tab on this side's bottom plate
    x1, x2 = mirrored(-EMITTER_LINK[1], body_left - RSIL_HEAD[0], side)
    rect("m1", x1, row + 0.02, x2, row + rsil_w - 0.02)
    stack("m1", "m4", link_x1, row - 0.5, link_x2, row - 0.5 + comp_pad)
    rect("m4", link_x1, cap_top + MIM_PLATE, link_x2, emitter_tracks[net][2] + 0.5)
    stack("m4", "m5", link_x1, cap_top + MIM_PLATE - 0.1, link_x2, cap_top + MIM_PLATE + comp_pad)

    # far end up to topmetal1 and down onto the top plate of the other side's capacitor
    x1, x2 = mirrored(body_right - RSIL_HEAD[0], body_right + 0.4 + comp_pad, side)
    rect("m1", x1, row + 0.02, x2, row + rsil_w - 0.02)
    x1, x2 = mirrored(body_right + 0.4, body_right + 0.4 + comp_pad, side)
    stack("m1", "tm1", x1, row - 0.5, x2, row - 0.5 + comp_pad)
    rect("tm1", x1, lower_cap_top - 3.0, x2, row - 0.5 + comp_pad)

    # capacitor of this side: its bottom plate is this side's emitter
    x1, x2 = mirrored(-cap_inner - cap_w, -cap_inner, side)
    # two capacitors in parallel on each side, each within the kit's area of one device, their bottom
    # plates joined in metal5
    capacitor = layout.create_cell("cmim", "SG13_dev", {"w": f"{cap_w:g}u", "l": f"{cap_l:g}u"})
    place(capacitor, x1, cap_bottom)
    place(capacitor, x1, lower_cap_top - cap_l)
    rect("m5", x1 - MIM_PLATE, lower_cap_top + MIM_PLATE, x2 + MIM_PLATE, cap_bottom - MIM_PLATE)
block_bottom = lower_cap_top - cap_l - MIM_PLATE
rect("m4", -VBN_TRACK / 2, block_bottom, VBN_TRACK / 2, vss_low + 0.5)


# ring of substrate ties, its lower side under the vss band
ring_bottom = vss_low
for x1, y1, x2, y2 in (
        (-ring_x, ring_bottom, ring_x, ring_bottom + RING_ACTIV),
        (-ring_x, ring_top - RING_ACTIV, ring_x, ring_top),
        (-ring_x, ring_bottom, -ring_x + RING_ACTIV, ring_top),
        (ring_x - RING_ACTIV, ring_bottom, ring_x, ring_top)):
    rect("activ", x1, y1, x2, y2)
    rect("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    rect("m1", x1, y1, x2, y2)
# contacts side by side, kept out of the corners so that the rows never merge into bars
for x1, y1, x2, y2 in (
        (-ring_x + RING_ACTIV, ring_bottom, ring_x - RING_ACTIV, ring_bottom + RING_ACTIV),
        (-ring_x + RING_ACTIV, ring_top - RING_ACTIV, ring_x - RING_ACTIV, ring_top),
        (-ring_x, ring_bottom, -ring_x + RING_ACTIV, ring_top),
        (ring_x - RING_ACTIV, ring_bottom, ring_x, ring_top)):
    inset = 0.2 if x2 - x1 > y2 - y1 else 0.0
    vias("cont", x1 + inset, y1, x2 - inset, y2)


# supply and output ports on topmetal2 at the block's edges, each on a pad stacked from topmetal1:
# vcc at the top, vss at both ends of the band, the outputs at the sides level with the upper walls
def port(net, x1, y1, x2, y2):
    rect("tm2", x1, y1, x2, y2)
    vias("topvia2", x1, y1, x2, y2)
    pin("tm2", net, x1, y1, x2, y2)


# vss: a topmetal1 strap over the whole band, stacked up from metal3 between the metal4 that crosses it
rect("tm1", -ring_x, vss_low, ring_x, vss_high)
for inner, outer in VSS_WINDOWS:
    for side in ("p", "n"):
        x1, x2 = mirrored(-outer, -inner, side)
        stack("m3", "tm1", x1, vss_low, x2, vss_high)
for side in ("p", "n"):
    x1, x2 = mirrored(-ring_x, -ring_x + VSS_PORT, side)
    port("vss", x1, vss_low, x2, vss_high)

# vcc: the bus continues up between the back-termination rsils
rect("tm1", -VCC_RISER / 2, VCC_TOP - VCC_BUS, VCC_RISER / 2, ring_top)
port("vcc", -VCC_RISER / 2, ring_top - VCC_PORT, VCC_RISER / 2, ring_top)

# outputs: topmetal2 from the outer end of each upper wall over the edge strap to the side
terminal = rppd_x + RPPD_HEAD[0]
for side, net in (("p", "outp"), ("n", "outn")):
    wall = upper_walls[side]
    x1, x2 = mirrored(-ring_x, terminal + OUTPUT_VIAS, side)
    rect("tm2", x1, wall[2], x2, wall[3])
    x1, x2 = mirrored(terminal, terminal + OUTPUT_VIAS, side)
    vias("topvia2", x1, wall[2], x2, wall[3])
    x1, x2 = mirrored(-ring_x, -ring_x + PIN, side)
    pin("tm2", net, x1, wall[2], x2, wall[3])

for net in ("ip", "in"):
    x1, x2, low = base_tracks[net]
    pin("m4", net, x1, low, x2, low + 2.0)
pin("m4", "vbn", -VBN_TRACK / 2, block_bottom, VBN_TRACK / 2, block_bottom + RING_ACTIV)

for path in (GDS, PNG):
    os.makedirs(os.path.dirname(path), exist_ok=True)
layout.write(GDS)

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 900)
