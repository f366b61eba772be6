# draws alnis_ladder into build/gds/alnis_ladder.gds and writes its picture doc/alnis_ladder_layout.png
# from the project root: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/alnis_ladder.py

import math
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GDS = "build/gds/alnis_ladder.gds"
PNG = "doc/alnis_ladder_layout.png"

# shunt capacitor sides in um, the .param values of ip/alnis_ladder.sp rounded to 10 nm
C1_SIDE = 1.3
C3_SIDE = 10.99
C5_SIDE = 13.93
C7_SIDE = 21.1
CDEC_SIDE = 51.6

# resistors (w, l) in um
TERM_RSIL = (8.5, 19.36)
TERM_RPPD = (10.0, 1.0)
DAMP_RSIL = (4.0, 1.72)

# common-mode resistor and bleeder, the parts most likely to change
RCM_RSIL = (36.0, 42.8)
RCM_RPPD = (36.0, 2.2)
BLEED_RPPD = (17.0, 11.35)

# placement in um
CAP_GAP = 2.0
SPINE_WIDTH = 13.0
RCM_WIDTH = 36.0
BLEED_WIDTH = 17.0
RING_METAL = 3.0
RING_BOTTOM = 6.0
PIN_WIDTH = 36.0
RING_ACTIV = 1.0
RING_GAP = 1.5

# head sizes of the kit's resistor pcells beyond the body: metal1 (inner, outer), poly, implant
RSIL_HEAD = (0.07, 0.33, 0.35, 0.18)
RPPD_HEAD = (0.13, 0.43, 0.43, 0.61)
MIM_METAL5 = 0.6
METAL5_SPACE = 0.6

# half widths of a 4 x 4 via stack, below topmetal1 and on it
STACK = 0.87
STACK_TOP = 1.05
# the same for the 6 x 6 stack with 3 x 3 top vias that lands a termination on its top plate
TAP_STACK = 1.345
TAP_STACK_TOP = 1.47
# the same for an 8 x 8 stack with 4 x 4 top vias, on the bleeder's path
WIDE_STACK = 1.83
WIDE_STACK_TOP = 1.89
# the same for the 16 x 16 stack with 8 x 8 top vias on the damping resistor's capacitor
DAMP_STACK = 3.745
DAMP_STACK_TOP = 3.57
VIA_PITCH = 0.41


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("alnis_ladder")
side = layout.create_cell("alnis_ladder_side")

LAYERS = {name: layout.layer(number, purpose) for name, (number, purpose) in {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "TopMetal1.pin": (126, 2)}.items()}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYERS[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, pcell, params, x, y, angle=0):
    device = layout.create_cell(pcell, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DCplxTrans(1, angle, False, x, y)))


def um(value):
    return f"{value:g}u"


def capacitor(cell, side_um, x, y):
    place(cell, "cmim", {"w": um(side_um), "l": um(side_um)}, x, y)


def resistor(cell, kind, size, x, y, horizontal):
    # (x, y) is the lower left corner of the body; a horizontal body runs along x
    width, length = size
    params = {"w": um(width), "l": um(length)}
    # the kit's rsil pcell has no bar parameter; rppd gets bar 0
    if kind == "rppd":
        params["b"] = 0
    if horizontal:
        place(cell, kind, params, x + length, y, 90)
    else:
        place(cell, kind, params, x, y)


def stack(cell, x, y, bottom, top_layer, columns=4, rows=4, top_vias=2, top_rows=None):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": top_vias, "vt1_rows": top_vias if top_rows is None else top_rows}
    place(cell, "via_stack", params, x, y)
    # half width and half height of its metal1
    device = layout.create_cell("via_stack", "SG13_dev", params)
    bounds = device.dbbox_per_layer(LAYERS["Metal1"]) if bottom == "Metal1" else device.dbbox()
    return bounds.width() / 2, bounds.height() / 2


def label(layer, text, x, y):
    # a capacitor centre can fall on 2.5 nm, off the 5 nm grid
    x, y = round(x, 2), round(y, 2)
    top.shapes(LAYERS[layer + ".pin"]).insert(pya.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))
    top.shapes(LAYERS[layer + ".pin"]).insert(pya.DText(text, x, y))


# one side, drawn at x < 0; the other side is its mirror image about x = 0
spine_edge = -SPINE_WIDTH / 2
rppd_right = spine_edge - 1.0
rppd_left = rppd_right - TERM_RPPD[1]
rsil_right = rppd_left - RPPD_HEAD[3] - 1.0 - RSIL_HEAD[2]
rsil_left = rsil_right - TERM_RSIL[1]
stack_x = rsil_left - RSIL_HEAD[2] - 0.4 - TAP_STACK
plane_right = stack_x - TAP_STACK - METAL5_SPACE
cap_right = plane_right - MIM_METAL5
column_width = max(C1_SIDE, C3_SIDE, C5_SIDE, C7_SIDE)
ring_inner = cap_right - column_width - MIM_METAL5 - RING_GAP
ring_outer = ring_inner - RING_METAL

caps = {}
y = 0.0
for name, side_um in (("c1", C1_SIDE), ("c3", C3_SIDE), ("c5", C5_SIDE), ("c7", C7_SIDE)):
    capacitor(side, side_um, cap_right - side_um, y - side_um)
    caps[name] = (cap_right - side_um / 2, y - side_um / 2)
    y -= side_um + CAP_GAP
column_bottom = y + CAP_GAP
cdec_top = column_bottom - CAP_GAP


def top_plate_tap(y_centre, vias=4, top_vias=2, half=STACK_TOP, side_um=None, rows=None, top_rows=None):
    # top plate on topmetal1 down to metal1 just inside the column
    _, stack_half = stack(side, stack_x, y_centre, "Metal1", "TopMetal1", vias, rows or vias, top_vias, top_rows)
    half = max(half, stack_half)
    reach = 1.0
    # the pcell draws a small cap's topmetal1 under the 1.64 um minimum, so the strap covers the
    # whole cap instead, no taller than the cap or the topmetal1 minimum to keep its space to the
    # next row
    if side_um is not None and side_um < 2 * half:
        reach, half = side_um, max(side_um, 1.64) / 2
    box(side, "TopMetal1", cap_right - reach, y_centre - half, stack_x, y_centre + half)


def termination(name, side_um, rows=6, top_rows=3):
    y_centre = caps[name][1]
    top_plate_tap(y_centre, 6, 3, TAP_STACK_TOP, side_um, rows, top_rows)
    rail = TERM_RSIL[0] / 2
    box(side, "Metal1", stack_x - TAP_STACK, y_centre - rail, rsil_left - RSIL_HEAD[0], y_centre + rail)
    resistor(side, "rsil", TERM_RSIL, rsil_left, y_centre - rail, True)
    box(side, "Metal1", rsil_right + RSIL_HEAD[0], y_centre - rail,
        rppd_left - RPPD_HEAD[0], y_centre + rail)
    resistor(side, "rppd", TERM_RPPD, rppd_left, y_centre - TERM_RPPD[0] / 2, True)
    box(side, "Metal1", rppd_right + RPPD_HEAD[0], y_centre - TERM_RPPD[0] / 2 + 0.02,
        spine_edge, y_centre + TERM_RPPD[0] / 2 - 0.02)


# rs at c1, rl at c7
termination("c1", C1_SIDE)
# c7 lands through a stack as tall as the rail, since a 6 x 6 stack put 1.3 ohm in series with it
termination("c7", C7_SIDE, 20, 9)

# damping rsil between the c5 top plate and the a5 tap. the plate lands through a 16 x 16 stack
# and a5 is taken at the far head on metal1, because a 4 x 4 stack at each end added 4.2 ohm to
# the 6 ohm in the rc extraction
y5 = caps["c5"][1]
rail = DAMP_RSIL[0] / 2
damp_stack_x = stack_x - TAP_STACK + DAMP_STACK
stack(side, damp_stack_x, y5, "Metal1", "TopMetal1", 16, 16, 8)
box(side, "TopMetal1", cap_right - 1.0, y5 - DAMP_STACK_TOP, damp_stack_x, y5 + DAMP_STACK_TOP)
damp_left = damp_stack_x + DAMP_STACK + 0.4 + RSIL_HEAD[2]
box(side, "Metal1", damp_stack_x, y5 - rail, damp_left - RSIL_HEAD[0], y5 + rail)
resistor(side, "rsil", DAMP_RSIL, damp_left, y5 - rail, True)
a5_x = damp_left + DAMP_RSIL[1] + RSIL_HEAD[0] + 0.5
box(side, "Metal1", damp_left + DAMP_RSIL[1] + RSIL_HEAD[0], y5 - rail, a5_x + 0.5, y5 + rail)

# bottom plates on one metal5 plane, tied down to the ring
box(side, "Metal5", ring_outer, cdec_top + MIM_METAL5, plane_right, MIM_METAL5)
ring_y = MIM_METAL5 - 1.5
while ring_y > cdec_top + MIM_METAL5 + 1.0:
    stack(side, ring_outer + RING_METAL / 2, ring_y, "Metal1", "Metal5", 3, 2)
    ring_y -= 8.0

# p side as drawn, n side mirrored
top.insert(pya.DCellInstArray(side.cell_index(), pya.DCplxTrans()))
top.insert(pya.DCellInstArray(side.cell_index(), pya.DCplxTrans(pya.DTrans(pya.DTrans.M90))))

# vtl spine between the two sides, from above rs down to the decoupling capacitor
spine_top = caps["c1"][1] + TERM_RPPD[0] / 2 + 1.0
cdec_stack_y = cdec_top + MIM_METAL5 + METAL5_SPACE + WIDE_STACK
box(top, "Metal1", -SPINE_WIDTH / 2, cdec_stack_y - WIDE_STACK, SPINE_WIDTH / 2, spine_top)

# decoupling capacitor on vtl, centred below the columns
capacitor(top, CDEC_SIDE, -CDEC_SIDE / 2, cdec_top - CDEC_SIDE)
stack(top, 0, cdec_stack_y, "Metal1", "TopMetal1", 8, 8, 4)
box(top, "TopMetal1", -BLEED_WIDTH / 2, cdec_top - 1.0,
    BLEED_WIDTH / 2, cdec_stack_y + WIDE_STACK_TOP)
cdec_bottom = cdec_top - CDEC_SIDE - MIM_METAL5
block_bottom = cdec_bottom

# common-mode resistor, vtl up to vcc on the centre line
rcm_rppd_y = spine_top + 0.6 + RPPD_HEAD[1]
resistor(top, "rppd", RCM_RPPD, -RCM_RPPD[0] / 2, rcm_rppd_y, False)
box(top, "Metal1", -RCM_WIDTH / 2, spine_top - 0.5, RCM_WIDTH / 2, rcm_rppd_y - RPPD_HEAD[0])
rcm_rsil_y = rcm_rppd_y + RCM_RPPD[1] + RPPD_HEAD[3] + 1.0 + RSIL_HEAD[2]
resistor(top, "rsil", RCM_RSIL, -RCM_RSIL[0] / 2, rcm_rsil_y, False)
box(top, "Metal1", -RCM_WIDTH / 2, rcm_rppd_y + RCM_RPPD[1] + RPPD_HEAD[0],
    RCM_WIDTH / 2, rcm_rsil_y - RSIL_HEAD[0])

# metal2 doubles the spine from r_cm down to the decoupling stack, which takes the bleeder's current
overlay_bottom = caps["c7"][1] - TERM_RPPD[0] / 2
overlay_top = rcm_rppd_y - RPPD_HEAD[1]
# its centre is rounded to 10 nm, because a half-way point can fall on 2.5 nm, off the 5 nm grid
stack(top, 0, round((overlay_bottom + overlay_top) / 2, 2), "Metal1", "Metal2",
      int((SPINE_WIDTH - 0.5) / VIA_PITCH), int((overlay_top - overlay_bottom - 0.3) / VIA_PITCH))
box(top, "Metal2", -SPINE_WIDTH / 2, cdec_stack_y, SPINE_WIDTH / 2, overlay_bottom + 1.0)

# vcc bar above r_cm
vcc_y = rcm_rsil_y + RCM_RSIL[1] + RSIL_HEAD[0]
box(top, "Metal1", -RCM_WIDTH / 2, vcc_y, RCM_WIDTH / 2, vcc_y + 5.0)
block_top = vcc_y + 5.0

# bleeder, vtl down to vss beside the decoupling capacitor; the group can go as a whole
bleed_x = CDEC_SIDE / 2 + MIM_METAL5 + METAL5_SPACE + BLEED_WIDTH / 2
bleed_stack_y = cdec_top - 1.0 - BLEED_WIDTH / 2
stack(top, bleed_x, bleed_stack_y, "Metal1", "TopMetal1", 8, 8, 4)
box(top, "TopMetal1", CDEC_SIDE / 2 - 1.0, bleed_stack_y - BLEED_WIDTH / 2,
    bleed_x + WIDE_STACK_TOP, bleed_stack_y + BLEED_WIDTH / 2)
bleed_top = bleed_stack_y - WIDE_STACK - 0.5 - RPPD_HEAD[1]
resistor(top, "rppd", BLEED_RPPD, bleed_x - BLEED_RPPD[0] / 2, bleed_top - BLEED_RPPD[1], False)
box(top, "Metal1", bleed_x - BLEED_WIDTH / 2, bleed_top + RPPD_HEAD[0],
    bleed_x + BLEED_WIDTH / 2, bleed_stack_y + WIDE_STACK)
bleed_bottom = bleed_top - BLEED_RPPD[1] - RPPD_HEAD[0]
block_bottom = min(block_bottom, bleed_bottom - RPPD_HEAD[1])
box(top, "Metal1", bleed_x - BLEED_WIDTH / 2, block_bottom - RING_GAP,
    bleed_x + BLEED_WIDTH / 2, bleed_bottom)

# vcc lands on the bar across the whole width of r_cm, so the metal1 down to its head carries
# no more than its own width's rating
vcc_stack_y = vcc_y + 2.5
vcc_stack = stack(top, 0, vcc_stack_y, "Metal1", "TopMetal1", 74, 8, 36, 2)
print(f"vcc stack metal1 {2 * vcc_stack[0]:.2f} x {2 * vcc_stack[1]:.2f} um")

# substrate tie ring on vss, with the vss pin at the bottom
ring_top = block_top + RING_GAP
ring_bottom = block_bottom - RING_GAP
left, right = ring_outer, -ring_outer
for x1, y1, x2, y2 in ((left, ring_top, right, ring_top + RING_METAL),
                       (left, ring_bottom - RING_BOTTOM, right, ring_bottom),
                       (left, ring_bottom, left + RING_METAL, ring_top),
                       (right - RING_METAL, ring_bottom, right, ring_top)):
    box(top, "Metal1", x1, y1, x2, y2)
margin = (RING_METAL - RING_ACTIV) / 2
# tie lengths on a 0.1 um step, since the ptap1 pcell spaces its contacts badly on odd lengths
span = math.floor((right - left - 2 * margin) * 10) / 10
bottom_activ = ring_bottom - (RING_BOTTOM + RING_ACTIV) / 2
height = math.floor((ring_top + margin - bottom_activ - RING_ACTIV) * 10) / 10
# the pcell centres its contacts on a 0.34 um pitch; a side tie whose end contact comes within 0.15 um
# of its end breaks Cnt.b against the top tie, so such a length is stepped down
while (height - 0.34 * math.floor((height + 0.04) / 0.34) + 0.18) / 2 < 0.15 - 1e-6:
    height = round(height - 0.1, 1)
place(top, "ptap1", {"w": um(span), "l": um(RING_ACTIV)}, left + margin, bottom_activ + RING_ACTIV + height)
place(top, "ptap1", {"w": um(span), "l": um(RING_ACTIV)}, left + margin, bottom_activ)
for x in (left + margin + RING_ACTIV, right - margin):
    place(top, "ptap1", {"w": um(height), "l": um(RING_ACTIV)}, x, bottom_activ + RING_ACTIV, 90)

# both sides' bottom plates join the decoupling capacitor's on metal5, so the differential
# return of the shunt capacitors does not run round the tie ring
for sign in (1, -1):
    box(top, "Metal5", -sign * ring_outer, cdec_top - 6.0, sign * (CDEC_SIDE / 2 + MIM_METAL5 - 1.0),
        cdec_top + MIM_METAL5 + 1.0)

# decoupling bottom plate to the bottom ring as well
for x in (-CDEC_SIDE / 4, CDEC_SIDE / 4):
    box(top, "Metal5", x - 2.0, ring_bottom - RING_BOTTOM, x + 2.0, cdec_bottom + 0.1)
    stack(top, x, ring_bottom - RING_BOTTOM / 2, "Metal1", "Metal5", 3, 2)

# supply pins on topmetal1 at the top and bottom edges, vss straight under the bleeder
block_edge_top = ring_top + RING_METAL
block_edge_bottom = ring_bottom - RING_BOTTOM
box(top, "TopMetal1", -PIN_WIDTH / 2, vcc_y, PIN_WIDTH / 2, block_edge_top)
label("TopMetal1", "vcc", 0, block_edge_top - 1.0)
vss_stack_y = block_edge_bottom + RING_BOTTOM / 2
vss_stack = stack(top, bleed_x, vss_stack_y, "Metal1", "TopMetal1", 34, 6, 16, 2)
print(f"vss stack metal1 {2 * vss_stack[0]:.2f} x {2 * vss_stack[1]:.2f} um")
box(top, "TopMetal1", bleed_x - BLEED_WIDTH / 2, block_edge_bottom, bleed_x + BLEED_WIDTH / 2, vss_stack_y + 1.05)
label("TopMetal1", "vss", bleed_x, block_edge_bottom + 1.0)

# ports of the ladder nodes: a1 and a7 on metal1 at the outer head of their termination, so the
# tap stack sits in series with the capacitor only; a3 on its top plate; a5 at the damping head
for suffix, sign in (("p", 1), ("n", -1)):
    for name in ("c1", "c7"):
        label("Metal1", "a" + name[1] + suffix, sign * (rsil_left - 0.6), caps[name][1])
    x, y = caps["c3"]
    label("TopMetal1", "a3" + suffix, sign * x, y)
    label("Metal1", "a5" + suffix, sign * a5_x, y5)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# picture of the block for the documentation
view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 800, 900)
