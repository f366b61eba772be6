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

# resistors as (w, l) in um, the feed with its even number of straight segments
# the 110 um resistors stay single bodies. each extra segment adds two heads of 4.5 ohm at
# 1 um width, and in simulation every inner node of the base resistor leaks through rshunt,
# which moved the fallback current by about 10%
EMITTER_RSIL = (1.0, 110.0)
REF_EMITTER_RSIL = (1.0, 109.5)
BASE_RHIGH = (0.5, 110.0)
FEED_RSIL = (1.0, 1250.0, 10)
REF_BASE_RPPD = (0.5, 19.0)
HELPER_RPPD = (1.0, 7.5)
PULLDOWN_RPPD = (1.0, 12.1)
CAP_SIDE = 12.0
HELPER_CAP_SIDE = 20.0
SPEEDUP_CAP_SIDE = 8.0

# placement in um
ROW_PITCH = 7.2
DIODE_Y = 7.6
BAND_TOP = -5.0
FEED_TOP = 10.5
FEED_LEFT = 23.0
VCC_Y = 13.0
RSIL_PITCH = 2.0
TRACK = 0.8
RING_METAL = 3.0
RING_ACTIV = 1.0
RING_GAP = 1.5

# metal1 head of each resistor pcell beyond its body (inner, outer edge)
HEAD = {"rsil": (0.07, 0.33), "rppd": (0.13, 0.43), "rhigh": (0.15, 0.41)}
MIM_METAL5 = 0.6
STACK = 0.87
STACK_TOP = 1.05


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("alnis_bias")

LAYERS = {name: layout.layer(number, purpose) for name, (number, purpose) in {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "Metal1.pin": (8, 2), "Metal3.pin": (30, 2)}.items()}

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


def via(x, y, bottom, top_layer, columns=2, rows=2):
    pcell("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns,
                        "vn_rows": rows, "vt1_columns": 2, "vt1_rows": 2}, x, y)


def label(layer, text, x, y):
    x, y = round(x, 2), round(y, 2)
    top.shapes(LAYERS[layer + ".pin"]).insert(pya.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.3))
    top.shapes(LAYERS[layer + ".pin"]).insert(pya.DText(text, x, y))


def resistor(kind, width, length, x, y):
    # (x, y) is the lower left corner of a vertical body
    params = {"w": um(width), "l": um(length)}
    if kind != "rsil":
        params["b"] = 0
    pcell(kind, params, x, y)


def segment_lengths(length, count):
    # equal segments on the 5 nm grid; the last one takes what rounding leaves
    grid = 0.005
    each = round(length / count / grid) * grid
    return [each] * (count - 1) + [round(length - each * (count - 1), 3)]


def serpentine(kind, size, lefts, y_top):
    """Segments hang from y_top at the given left edges, in series order; returns the metal1
    heads of both ends as boxes."""
    width, length, count = size
    inner, outer = HEAD[kind]
    lengths = segment_lengths(length, count)
    heads = []
    for x, seg in zip(lefts, lengths):
        resistor(kind, width, seg, x, y_top - seg)
        top_head = (x + 0.02, y_top + inner, x + width - 0.02, y_top + outer)
        bottom_head = (x + 0.02, y_top - seg - outer, x + width - 0.02, y_top - seg - inner)
        heads.append((top_head, bottom_head))
    for index in range(count - 1):
        # first bridge at the bottom, so the chain starts at the first segment's top
        end = 1 if index % 2 == 0 else 0
        a, b = heads[index][end], heads[index + 1][end]
        y1, y2 = min(a[1], b[1]) - 0.2 * end, max(a[3], b[3]) + 0.2 * (1 - end)
        box("Metal1", min(a[0], b[0]), y1, max(a[2], b[2]), y2)
    last = heads[-1][1 if count % 2 else 0]
    return heads[0][0], last


def single(kind, size, x, y_top):
    """One straight body hanging from y_top; returns its top and bottom metal1 heads."""
    width, length = size
    inner, outer = HEAD[kind]
    resistor(kind, width, length, x, y_top - length)
    return ((x + 0.02, y_top + inner, x + width - 0.02, y_top + outer),
            (x + 0.02, y_top - length - outer, x + width - 0.02, y_top - length - inner))


def pad_to(head, y, half=0.35):
    # metal1 from a resistor head to a via at height y, at least as wide as the via
    centre = (head[0] + head[2]) / 2
    x1, x2 = min(head[0], centre - half), max(head[2], centre + half)
    box("Metal1", x1, min(head[1], y - 0.31), x2, max(head[3], y + 0.31))
    return centre


# matched row: helper, reference diode, reference, fallback, fallback helper, with the
# fallback diode above the fallback and the injection diode above its helper
# the kit's npn13G2 cell has its collector bar at y 1.01 to 1.25 and its base bar at -1.26 to
# -1.02 on metal1, and its emitter pad at -0.785 to 0.77 on metal2, all centred on x
names = ["help", "dref", "ref", "fb", "hfb"]
row = {name: ((index - 2) * ROW_PITCH, 0.0) for index, name in enumerate(names)}
row["dfb"] = (row["fb"][0], DIODE_Y)
row["inj"] = (row["hfb"][0], DIODE_Y)
for x, y in row.values():
    place(npn, x, y)

x_help, x_dref, x_ref, x_fb, x_hfb = (row[name][0] for name in names)

# diode connections, base bar up to the collector bar on the left
for name in ("dref", "dfb", "inj"):
    x, y = row[name]
    box("Metal1", x - 0.975, y - 1.26, x - 0.6, y + 1.25)

# iref: reference diode base, helper base and the capacitor's top plate
cap_stack_x = x_help - 3.35 - 0.3 - STACK
via(cap_stack_x, -1.14, "Metal1", "TopMetal1", 4, 4)
box("Metal1", cap_stack_x, -1.7, x_dref - 0.975, -1.02)
label("Metal1", "iref", (x_help + x_dref) / 2, -1.36)

# col: reference diode emitter over to the reference collector
col_x = (x_dref + x_ref) / 2
box("Metal2", x_dref + 0.5, -0.3, col_x + 0.3, 0.3)
box("Metal2", col_x - 0.3, -0.3, col_x + 0.3, 2.2)
box("Metal2", col_x - 0.3, 1.6, x_ref - 0.15, 2.2)

# col from the injection diode's emitter, over the row on metal3
inj_y = 5.0
x, y = row["inj"]
box("Metal2", x - 0.3, inj_y, x + 0.3, y - 0.7)
via(x, inj_y, "Metal2", "Metal3")
box("Metal2", col_x - 0.3, 1.6, col_x + 0.3, inj_y)
via(col_x, inj_y, "Metal2", "Metal3")
box("Metal3", col_x - 0.35, inj_y - TRACK / 2, x + 0.35, inj_y + TRACK / 2)

# collector taps on the left half for col and cfb, on the right half for chelp
for name in ("ref", "fb"):
    x = row[name][0]
    box("Metal1", x - 0.925, 1.01, x - 0.1, 2.25)
    via(x - 0.5, 1.9, "Metal1", "Metal2")

# cfb: fallback collector up to its diode's emitter
box("Metal2", x_fb - 0.85, 1.59, x_fb - 0.15, DIODE_Y)

# chelp track above the row, out to the helper resistor
chelp_y = 2.9
for name in ("help", "hfb"):
    x = row[name][0]
    box("Metal1", x + 0.1, 1.01, x + 0.925, chelp_y + 0.35)
    via(x + 0.5, chelp_y, "Metal1", "Metal3")
helper_x = x_hfb + 3.35 + 0.75
helper_top, helper_foot = single("rppd", HELPER_RPPD, helper_x, 3.8 + HELPER_RPPD[1])
helper_centre = pad_to(helper_foot, chelp_y)
via(helper_centre, chelp_y, "Metal1", "Metal3")
box("Metal3", x_help + 0.5 - 0.35, chelp_y - TRACK / 2, helper_centre + 0.35, chelp_y + TRACK / 2)

# vbn bus below the row
vbn_y = -3.0
for name in ("help", "hfb"):
    x = row[name][0]
    box("Metal2", x - 0.925, vbn_y - 0.5, x + 0.925, -0.785)
    via(x, vbn_y, "Metal2", "Metal3")

# bref: base resistor right under the reference, its vbn end back up on metal2
bref_x = x_ref - 0.6
start, end = single("rppd", REF_BASE_RPPD, bref_x - REF_BASE_RPPD[0] / 2, BAND_TOP)
box("Metal1", x_ref - 0.975, start[1], x_ref - 0.25, -1.02)
ref_foot_y = (end[1] + end[3]) / 2
pad_to(end, ref_foot_y)
via(bref_x, ref_foot_y, "Metal1", "Metal2")
box("Metal2", bref_x - 0.3, ref_foot_y, bref_x + 0.3, vbn_y)
via(bref_x, vbn_y, "Metal2", "Metal3")

# emitter resistors, a mirrored pair between the matched devices
emitter_ends = {}
for name, side, size in (("ref", 1, REF_EMITTER_RSIL), ("fb", -1, EMITTER_RSIL)):
    x = row[name][0]
    left = x + 2.0 * side - size[0] / 2
    start, end = single("rsil", size, left, BAND_TOP)
    box("Metal2", x + 0.3, -4.6, x + 0.925, -0.785)
    box("Metal2", x + (0.3 if side > 0 else 0.925), -4.6, x + 2.35 * side, -4.0)
    via(pad_to(start, -4.3), -4.3, "Metal1", "Metal2")
    emitter_ends[name] = end

# bfb: fallback base over a metal3 track to the base resistor
bfb_y = -1.8
box("Metal1", x_fb - 0.975, bfb_y - 0.35, x_fb - 0.25, -1.02)
via(x_fb - 0.6, bfb_y, "Metal1", "Metal3")
start, end = single("rhigh", BASE_RHIGH, x_hfb - 2.9, BAND_TOP)
bfb_x = (start[0] + start[2]) / 2
box("Metal3", x_fb - 0.95, bfb_y - TRACK / 2, bfb_x + 0.35, bfb_y + TRACK / 2)
via(bfb_x, bfb_y, "Metal2", "Metal3")
box("Metal2", bfb_x - 0.3, -4.3, bfb_x + 0.3, bfb_y)
via(pad_to(start, -4.3), -4.3, "Metal1", "Metal5")
# its far end comes back up on metal2 along the fallback helper's emitter
return_x = x_hfb - 0.925
end_y = end[1] - 0.45
box("Metal1", end[0], end_y - 0.31, return_x + 0.6, end[3])
via(return_x + 0.35, end_y, "Metal1", "Metal2")
box("Metal2", return_x, end_y - 0.3, return_x + 0.6, vbn_y)

# speed-up capacitor across the base resistor, beside its bfb end
speedup_left = x_hfb - 2.9 + BASE_RHIGH[0] + 0.6 + MIM_METAL5
speedup_top = BAND_TOP - MIM_METAL5
speedup_bottom = speedup_top - SPEEDUP_CAP_SIDE
pcell("cmim", {"w": um(SPEEDUP_CAP_SIDE), "l": um(SPEEDUP_CAP_SIDE)}, speedup_left, speedup_bottom)
box("Metal5", bfb_x - 0.35, speedup_top, speedup_left + 1.0, -4.0)
speedup_stack_y = speedup_bottom - MIM_METAL5 - 0.6 - 0.73
via(return_x + 0.3, speedup_stack_y, "Metal2", "TopMetal1")
# the topmetal1 drop reaches 2.5 um into the plate, because a shallower step at the plate's
# corner breaks TM1.a
box("TopMetal1", return_x + 0.3 - STACK_TOP, speedup_stack_y, return_x + 0.3 + STACK_TOP,
    speedup_bottom + 2.5)

# vbn shield on metal4 under the bottom plate and the bfb step, clear of the bfb via
# the bottom plate's fringe to the substrate holds bfb below vbn during power-up, which keeps
# the fallback current high for tens of ns. over the shield most of it goes to vbn instead, in
# parallel with the capacitor.
shield_bottom = speedup_stack_y - 0.35
shield_right = speedup_left + SPEEDUP_CAP_SIDE + MIM_METAL5 + 1.0
box("Metal4", bfb_x + 0.6, shield_bottom, shield_right, -3.6)
box("Metal4", bfb_x - 0.85, shield_bottom, bfb_x + 0.6, -4.85)

# pull-down on vbn
pull_x = (x_help + x_dref) / 2 - PULLDOWN_RPPD[0] / 2
pull_head, pull_foot = single("rppd", PULLDOWN_RPPD, pull_x, BAND_TOP)
pull_centre = pad_to(pull_head, vbn_y)
via(pull_centre, vbn_y, "Metal1", "Metal3")
box("Metal3", x_help - 0.5, vbn_y - 0.5, x_hfb + 0.5, vbn_y + 0.5)
label("Metal3", "vbn", x_ref + ROW_PITCH / 2, vbn_y)

# compensation capacitor below the pull-down; its top plate goes up on topmetal1, and the
# pull-down's ground end drops onto a tab of its bottom plate
cap_left = cap_stack_x - 2.0
tab_y = pull_foot[1] - 1.0
cap_top = tab_y - 2.5
cap_bottom = cap_top - CAP_SIDE
pcell("cmim", {"w": um(CAP_SIDE), "l": um(CAP_SIDE)}, cap_left, cap_bottom)
box("TopMetal1", cap_stack_x - STACK_TOP, cap_top - 1.0, cap_stack_x + STACK_TOP, -1.14 + STACK_TOP)
box("Metal5", pull_centre - 0.75, cap_top + MIM_METAL5 - 0.1, pull_centre + 0.75, tab_y + 0.5)
via(pull_centre, tab_y, "Metal1", "Metal5", 3, 2)
box("Metal1", pull_foot[0], tab_y - 0.4, pull_foot[2], pull_foot[3])

# helper collector capacitor below the compensation capacitor, its top plate up to chelp on
# topmetal1 between the reference diode and the reference, its bottom plate up to vcc on metal5
helper_cap_top = cap_bottom - 3.0
helper_cap_bottom = helper_cap_top - HELPER_CAP_SIDE
pcell("cmim", {"w": um(HELPER_CAP_SIDE), "l": um(HELPER_CAP_SIDE)}, cap_left, helper_cap_bottom)
chelp_stack_x = x_ref - 5.0
via(chelp_stack_x, chelp_y, "Metal3", "TopMetal1")
box("TopMetal1", chelp_stack_x - STACK_TOP, helper_cap_top - 2.5, chelp_stack_x + STACK_TOP,
    chelp_y + STACK_TOP)
helper_vcc_x = x_ref - 2.0
box("Metal5", helper_vcc_x - 0.6, helper_cap_top - 2.0, helper_vcc_x + 0.6, VCC_Y + 0.5)

# fb: diode collector down to the fallback helper's base, and up to the feed resistor
x, y = row["dfb"]
fb_x = x_hfb - 2.5
fb_y = 11.7
box("Metal1", x + 0.6, y + 1.01, fb_x + 0.3, y + 1.45)
box("Metal1", fb_x - 0.3, -1.26, fb_x + 0.3, fb_y + 0.31)
box("Metal1", fb_x - 0.3, -1.26, x_hfb - 0.9, -1.02)
x, y = row["inj"]
box("Metal1", fb_x - 0.3, y + 1.01, x, y + 1.45)
via(fb_x, fb_y, "Metal1", "Metal3")
assert FEED_RSIL[2] % 2 == 0, "both ends of the feed must be at its top"
feed_lefts = [FEED_LEFT + index * RSIL_PITCH for index in range(FEED_RSIL[2])]
start, end = serpentine("rsil", FEED_RSIL, feed_lefts, FEED_TOP)
feed_x = pad_to(start, fb_y)
via(feed_x, fb_y, "Metal1", "Metal3")
box("Metal3", fb_x - 0.35, fb_y - TRACK / 2, feed_x + 0.35, fb_y + TRACK / 2)

# vcc track along the top, helper resistor to the far end of the feed
vcc_y = VCC_Y
pad_to(helper_top, vcc_y)
via(helper_centre, vcc_y, "Metal1", "Metal3")
vcc_x = pad_to(end, vcc_y)
via(vcc_x, vcc_y, "Metal1", "Metal3")
box("Metal3", helper_centre - 0.35, vcc_y - TRACK / 2, vcc_x + 0.35, vcc_y + TRACK / 2)
via(helper_vcc_x, vcc_y, "Metal3", "Metal5")
box("Metal3", helper_vcc_x - 0.35, vcc_y - TRACK / 2, helper_centre + 0.35, vcc_y + TRACK / 2)
label("Metal3", "vcc", (helper_centre + vcc_x) / 2, vcc_y)

# substrate tie ring on vss
ring_left = min(cap_stack_x - STACK, cap_left - MIM_METAL5) - RING_GAP - RING_METAL
ring_right = feed_lefts[-1] + FEED_RSIL[0] + 0.2 + RING_GAP + RING_METAL
ring_top = vcc_y + TRACK / 2 + RING_GAP
feed_bottom = FEED_TOP - max(segment_lengths(FEED_RSIL[1], FEED_RSIL[2])) - HEAD["rsil"][1]
emitter_bottom = BAND_TOP - EMITTER_RSIL[1] - HEAD["rsil"][1]
ring_bottom = min(feed_bottom, emitter_bottom, end_y - 0.31) - RING_GAP
for x1, y1, x2, y2 in ((ring_left, ring_top, ring_right, ring_top + RING_METAL),
                       (ring_left, ring_bottom - RING_METAL, ring_right, ring_bottom),
                       (ring_left, ring_bottom, ring_left + RING_METAL, ring_top),
                       (ring_right - RING_METAL, ring_bottom, ring_right, ring_top)):
    box("Metal1", x1, y1, x2, y2)
margin = (RING_METAL - RING_ACTIV) / 2
span = ring_right - ring_left - 2 * margin
pcell("ptap1", {"w": um(span), "l": um(RING_ACTIV)}, ring_left + margin, ring_top + margin)
pcell("ptap1", {"w": um(span), "l": um(RING_ACTIV)}, ring_left + margin,
      ring_bottom - RING_METAL + margin)
height = ring_top - ring_bottom + 2 * margin
for x in (ring_left + margin + RING_ACTIV, ring_right - margin):
    pcell("ptap1", {"w": um(height), "l": um(RING_ACTIV)}, x, ring_bottom - margin, 90)
label("Metal1", "vss", (ring_left + ring_right) / 2, ring_bottom - RING_METAL / 2)

# vss returns: emitter resistors, capacitor bottom plate
for end in emitter_ends.values():
    box("Metal1", end[0], ring_bottom, end[2], end[3])
box("Metal5", ring_left, cap_bottom + 1.0, cap_left, cap_top - 2.0)
for y in (cap_bottom + 2.0, cap_bottom + 4.5, cap_bottom + 7.0):
    via(ring_left + RING_METAL / 2, y, "Metal1", "Metal5", 3, 2)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# picture of the block for the documentation
view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 560, 1000)
