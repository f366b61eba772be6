"""Layout of alnis_bias: writes build/gds/alnis_bias.gds and doc/alnis_bias_layout.png.

Run from the project root:
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/alnis_bias.py
"""

import os
import sys

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
KLAYOUT_TECH = os.path.join(PDK, "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

GDS = "build/gds/alnis_bias.gds"
PNG = "doc/alnis_bias_layout.png"
NPN_GDS = os.path.join(PDK, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# one row of npn13G2 cells as (name, collector, base, emitter), the reference in the middle with
# the scaling devices and the fallback device around it
ROW = [
    ("qd2", "mid", "mid", "vss"),
    ("qd1", "bias", "bias", "mid"),
    ("qcb", "h", "bias", "col"),
    ("qdx1", "vcc", "vcc", "k"),
    ("qdx2", "vcc", "vcc", "k"),
    ("qx1", "k", "iref", "ex1"),
    ("q1", "iref", "iref", "e1"),
    ("qx2", "k", "iref", "ex2"),
    ("qref", "col", "vbn", "eref"),
    ("qfb", "cfb", "vbn", "efb"),
    ("qx3", "k", "iref", "ex3"),
    ("qsu", "col", "col", "eref"),
    ("qdx3", "vcc", "vcc", "k"),
    ("qh", "chelp", "h", "vbn"),
    ("qinj", "fb", "fb", "col"),
    ("qcl", "k", "bias", "cfb"),
]

# resistors below the channel as (kind, w, l, top net, bottom net, slot); slot 2i and 2i + 1 lie
# right of device i. the scaling stage's emitter rppd sit under their own devices, whose emitter
# strips run straight down to the top heads
RESISTORS = [
    ("rhigh", 0.5, 36.8, "vcc", "bias", 1),
    ("rppd", 0.5, 48.0, "vcc", "h", 4),
    ("rppd", 2.0, 6.5, "ex1", "col", 10),
    ("rppd", 2.0, 5.67, "e1", "col", 12),
    ("rppd", 2.0, 6.5, "ex2", "col", 14),
    ("rppd", 2.0, 6.5, "ex3", "col", 20),
    ("rhigh", 0.5, 11.0, "k", "vss", 24),
    ("rppd", 2.0, 19.2, "chelp", "vss", 25),
    ("rppd", 2.0, 5.0, "vcc", "chelp", 26),
    ("rppd", 1.0, 12.1, "vbn", "vss", 27),
    ("rppd", 1.0, 11.5, "vcc", "fb", 28),
    ("rppd", 1.0, 4.2, "fb", "cfb", 29),
    ("rppd", 1.0, 9.6, "cfb", "vbn", 30),
]

# emitter rsil of the reference and the fallback device, above their own devices as (device, w, l)
# and each between its emitter strip and the vss bus
EMITTER_RSIL = [("qref", 2.0, 36.2), ("qfb", 2.0, 36.2)]

# capacitors as (side, top plate net, bottom plate net)
CAPACITORS = [(36.0, "iref", "col"), (10.0, "h", "vcc")]

# pins on TopMetal2 at the block edges, vss on the top one; vcc and vss carry the block's own 2 to
# 3 mA, iref and vbn under 1 mA
PINS = {"vss": "top", "vcc": "left", "iref": "right", "vbn": "right"}

# wide tracks for the supplies, the scaling stage's collectors and the helper's collector
WIDE = {"vss": 2.0, "vcc": 2.0, "k": 1.2, "chelp": 1.2, "col": 1.2}

# placement in um
PITCH = 8.4
STUBS = ((1.75, 2.75), (5.45, 6.45))
TIE_X = 4.2
TRACK_TOP = -5.0
TRACK_PITCH = 1.5
TRACK = 0.6
RES_GAP = 2.5
CAP_GAP = 4.0
EDGE = 3.0
PIN = 3.0
VIA_PITCH = 0.41

# emitter rsil above the row: body start above the device, vss bus on topmetal1
RSIL_Y = 5.0
BUS = 6.0

# metal1 head of each resistor pcell beyond its body (inner, outer edge)
HEAD = {"rsil": (0.07, 0.33), "rppd": (0.13, 0.43), "rhigh": (0.15, 0.41)}


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("alnis_bias")

LAYERS = {name: layout.layer(number, purpose) for name, (number, purpose) in {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2), "Metal2.text": (10, 25),
    "Metal3.text": (30, 25)}.items()}

kit = pya.Layout()
kit.read(NPN_GDS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y, angle=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, angle, False, x, y)))


def pcell(name, params, x, y, angle=0):
    place(layout.create_cell(name, "SG13_dev", params), x, y, angle)


def um(value):
    return f"{value:g}u"


def via(x, y, bottom, top_layer, columns=2, rows=2, top_columns=2, top_rows=2):
    pcell("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows,
                        "vt1_columns": top_columns, "vt1_rows": top_rows, "vt2_columns": top_columns,
                        "vt2_rows": top_rows}, x, y)


def span(cuts):
    # metal width of a via stack with this many cuts in a line
    return VIA_PITCH * (cuts - 1) + 0.29


# tracks, one a net, in order of first use
nets = []
for _, *terminals in ROW:
    nets += [net for net in terminals if net not in nets]
for _, _, _, net_top, net_bottom, _ in RESISTORS:
    nets += [net for net in (net_top, net_bottom) if net not in nets]
for _, net_top, net_bottom in CAPACITORS:
    nets += [net for net in (net_top, net_bottom) if net not in nets]
nets.remove("vss")
nets.insert(0, "vss")
track_y = {}
y = TRACK_TOP
for net in nets:
    width = WIDE.get(net, TRACK)
    y -= width / 2
    track_y[net] = y
    y -= width / 2 + TRACK_PITCH - TRACK
channel_bottom = y
track_x = {net: [] for net in nets}
res_top = channel_bottom - RES_GAP

# devices whose emitter strip runs straight onto a resistor's top head
strapped = {}
for resistor in RESISTORS:
    device = resistor[5] // 2
    if resistor[5] % 2 == 0 and ROW[device][3] == resistor[3]:
        strapped[device] = resistor
rsil_above = {name: (width, length) for name, width, length in EMITTER_RSIL}
labels = {}

# device row
for index, (name, collector, base, emitter) in enumerate(ROW):
    x = index * PITCH
    place(npn, x, 0.0)

    # base down on metal1
    if collector == base:
        box("Metal1", x - 0.975, -1.26, x - 0.6, 1.25)
        box("Metal1", x + 0.6, -1.26, x + 0.975, 1.25)
    box("Metal1", x - 0.975, track_y[base], x - 0.4, -1.02)
    via(x - 0.69, track_y[base], "Metal1", "Metal3")
    track_x[base].append(x - 0.69)

    # emitter down on metal2, to its track or on to its resistor's head
    if index in strapped:
        box("Metal2", x + 0.2, res_top + 0.45, x + 2.0, -0.785)
        labels[emitter] = ("Metal2.text", x + 0.55, -0.785)
    else:
        box("Metal2", x + 0.2, track_y[emitter], x + 0.9, -0.785)
    via(x + 0.55, track_y[emitter], "Metal2", "Metal3")
    track_x[emitter].append(x + 0.55)

    # emitter up on metal2 to its rsil above, clear of the collector stack
    if name in rsil_above:
        box("Metal2", x - 0.925, 0.7, x + 0.925, 2.6)
        box("Metal2", x - 1.2, 2.6, x + 1.2, RSIL_Y - 0.07)
        labels[emitter] = ("Metal2.text", x - 0.55, 0.785)

    # collector up on metal1, then down over the cell on metal4; beside the cell where the emitter
    # leaves upward
    if collector != base:
        collector_x = x + 1.6 if name in rsil_above else x + 0.5
        box("Metal1", x + 0.1, 1.01, max(x + 0.925, collector_x + 0.35), 2.25)
        via(collector_x, 1.9, "Metal1", "Metal4")
        box("Metal4", collector_x - 0.35, track_y[collector], collector_x + 0.35, 1.9)
        via(collector_x, track_y[collector], "Metal3", "Metal4")
        track_x[collector].append(collector_x)

    # substrate tie right of the device, its metal1 down to vss
    tie_x = x + TIE_X
    pcell("ptap1", {"w": um(0.78), "l": um(6.0)}, tie_x - 0.39, -3.0)
    box("Metal1", tie_x - 0.25, track_y["vss"], tie_x + 0.25, 2.83)
    via(tie_x, track_y["vss"], "Metal1", "Metal3")
    track_x["vss"].append(tie_x)

# one more tie left of the first device
tie_x = -TIE_X
pcell("ptap1", {"w": um(0.78), "l": um(6.0)}, tie_x - 0.39, -3.0)
box("Metal1", tie_x - 0.25, track_y["vss"], tie_x + 0.25, 2.83)
via(tie_x, track_y["vss"], "Metal1", "Metal3")
track_x["vss"].append(tie_x)

# emitter rsil above their devices: the bottom head on a metal1 pad under the emitter strip, the
# top head on a metal1 pad stacked to the vss bus. both are drawn alike, so the reference's path
# and the fallback device's match
bus_y = None
bus_x = []
for index, (name, *_) in enumerate(ROW):
    if name not in rsil_above:
        continue
    x = index * PITCH
    width, length = rsil_above[name]
    pcell("rsil", {"w": um(width), "l": um(length)}, x - width / 2, RSIL_Y)
    inner, outer = HEAD["rsil"]
    box("Metal1", x - 1.2, RSIL_Y - 2.5, x + 1.2, RSIL_Y - inner)
    via(x, RSIL_Y - 1.3, "Metal1", "Metal2", 6, 5)
    head = RSIL_Y + length + inner
    stack_y = head + span(12) / 2 + 0.2
    box("Metal1", x - span(12) / 2, head, x + span(12) / 2, stack_y + span(12) / 2)
    via(x, stack_y, "Metal1", "TopMetal1", 12, 12, 5, 5)
    bus_y = stack_y
    bus_x.append(x)
res_bottom = res_top

# resistor row below the channel, bodies hanging from one line; each head jogs on metal1 to its
# stub, the top one up on metal4 and the bottom one on metal5. the col feeds are three cuts wide
for kind, width, length, net_top, net_bottom, slot in RESISTORS:
    x = (slot // 2) * PITCH
    top_x, bottom_x = (x + stub for stub in STUBS[slot % 2])
    left = (top_x + bottom_x) / 2 - width / 2
    params = {"w": um(width), "l": um(length)}
    if kind != "rsil":
        params["b"] = 0
    pcell(kind, params, left, res_top - length)
    inner, outer = HEAD[kind]
    rows = 4
    foot_rows = 8 if net_bottom == "col" else rows

    if slot // 2 in strapped and strapped[slot // 2][5] == slot:
        box("Metal1", x + 0.2, res_top + inner, left + width - 0.02, res_top + 1.9)
        via(x + 1.1, res_top + 1.05, "Metal1", "Metal2", 4, 3)
    else:
        head_y = res_top + outer + span(rows) / 2
        box("Metal1", min(left + 0.02, top_x - 0.35), res_top + inner, max(left + width - 0.02, top_x + 0.35),
            head_y + span(rows) / 2)
        via(top_x, head_y, "Metal1", "Metal4", 2, rows)
        box("Metal4", top_x - 0.35, head_y, top_x + 0.35, track_y[net_top])
        via(top_x, track_y[net_top], "Metal3", "Metal4")
        track_x[net_top].append(top_x)

    columns = 3 if net_bottom == "col" else 2
    strip = span(columns) / 2 + 0.01
    foot = res_top - length
    foot_y = foot - outer - span(foot_rows) / 2
    box("Metal1", min(left + 0.02, bottom_x - strip), foot_y - span(foot_rows) / 2,
        max(left + width - 0.02, bottom_x + strip), foot - inner)
    via(bottom_x, foot_y, "Metal1", "Metal5", columns, foot_rows)
    box("Metal5", bottom_x - strip, foot_y, bottom_x + strip, track_y[net_bottom])
    via(bottom_x, track_y[net_bottom], "Metal3", "Metal5", columns, 3 if WIDE.get(net_bottom, TRACK) > 1 else 2)
    track_x[net_bottom].append(bottom_x)
    res_bottom = min(res_bottom, foot_y - span(foot_rows) / 2)

# capacitors right of the row, top plate up on topmetal1, bottom plate on metal5
cap_x = len(ROW) * PITCH
for side, net_top, net_bottom in CAPACITORS:
    cap_top = channel_bottom - CAP_GAP
    pcell("cmim", {"w": um(side), "l": um(side)}, cap_x, cap_top - side)
    plate_x = cap_x + 1.2
    box("TopMetal1", plate_x - 1.05, cap_top - 2.5, plate_x + 1.05, track_y[net_top])
    via(plate_x, track_y[net_top], "Metal3", "TopMetal1")
    track_x[net_top].append(plate_x)
    bottom_x = cap_x + side - 1.0
    box("Metal5", bottom_x - 0.6, cap_top, bottom_x + 0.6, track_y[net_bottom])
    via(bottom_x, track_y[net_bottom], "Metal3", "Metal5")
    track_x[net_bottom].append(bottom_x)
    res_bottom = min(res_bottom, cap_top - side - 0.6)
    cap_x += side + CAP_GAP

# block outline and pins. vss sits on the top edge, on the bus midway between the emitter rsil so
# that both see the same path, and the vss track reaches the bus by a topmetal1 strap up the left edge
left = -TIE_X - EDGE
right = cap_x - CAP_GAP + EDGE
for net, edge in PINS.items():
    if edge == "top":
        width, height = 4.0, 8.0
        x, y = sum(bus_x) / len(bus_x), bus_y + span(12) / 2 + 0.2 - height / 2
        via(x, y, "TopMetal1", "TopMetal2", top_columns=2, top_rows=4)
        strap = left + PIN / 2
        box("TopMetal1", strap - PIN / 2, track_y[net] - 2.0, strap + PIN / 2, bus_y)
        via(strap, track_y[net], "Metal3", "TopMetal1", 4, 4)
        track_x[net].append(strap)
        box("TopMetal1", strap - PIN / 2, bus_y - BUS / 2, max(bus_x) + 2.5, y + height / 2)
    else:
        width, height = PIN, PIN
        x = left + PIN / 2 if edge == "left" else right - PIN / 2
        y = track_y[net]
        via(x, y, "Metal3", "TopMetal2", 4, 4)
        track_x[net].append(x)
    pin = pya.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    top.shapes(LAYERS["TopMetal2"]).insert(pin)
    top.shapes(LAYERS["TopMetal2.pin"]).insert(pin)
    top.shapes(LAYERS["TopMetal2.pin"]).insert(pya.DText(net, x, y))

# tracks on metal3, inner nets named as in the schematic so that the benches' probes find them
# in the extracted netlist (the three followers and their emitters are otherwise interchangeable).
# a strapped emitter is named at its device, where the extraction puts the device's terminal
for net in nets:
    xs = track_x[net]
    width = WIDE.get(net, TRACK)
    box("Metal3", min(xs) - 0.35, track_y[net] - width / 2, max(xs) + 0.35, track_y[net] + width / 2)
    if net in labels:
        layer, x, y = labels[net]
        top.shapes(LAYERS[layer]).insert(pya.DText(net, x, y))
    elif net not in PINS:
        top.shapes(LAYERS["Metal3.text"]).insert(pya.DText(net, min(xs), track_y[net]))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# picture of the block for the documentation
view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 560)
