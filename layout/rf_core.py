"""Draw rf_core from the kit's PCells: build/layout/rf_core.gds and doc/rf_core_layout.png."""

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/rf_core.gds"
PNG = ROOT / "doc/rf_core_layout.png"

M1, M2, M5, TM1 = (8, 0), (10, 0), (67, 0), (126, 0)
LABEL = 25

# capacitor sides in um, the same as cells/rf_core.spice
TAP_TOP = 17.1
TAP_BOT = 19.0
C1 = 4.9
CK = 16.55
C2 = 16.57
CVB_W = 69.7
CVB_L = 47.8
CC = 43.12

# rhigh segments, w = 0.5 um
BLEED = 34.0
LOAD = 13.61

GAP = 6.0        # between MIM edges in a row
INTO = 1.0       # a TopMetal1 wire must overlap the MIM itself to reach the top plate in extraction
PAD = 0.82       # half the TopMetal1 pad of a via stack

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rf_core")


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], LABEL)).insert(db.Text(text, db.Trans(um(x), um(y))))


class Device:
    """A PCell placed in the top cell, with its shapes in top-cell um."""

    def __init__(self, name, params, x, y, rotation=0):
        cell = layout.create_cell(name, "SG13_dev", params)
        self.trans = db.Trans(rotation, False, um(x), um(y))
        top.insert(db.CellInstArray(cell.cell_index(), self.trans))
        self.cell = cell
        self.box = self._um(cell.bbox().transformed(self.trans))

    @staticmethod
    def _um(box):
        return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)

    def shapes(self, layer):
        region = db.Region(self.cell.begin_shapes_rec(layout.layer(*layer))).merged()
        return [self._um(poly.bbox().transformed(self.trans)) for poly in region.each()]


def via(bottom, top_layer, x, y, columns=2, rows=2):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}
    return Device("via_stack", params, x, y)


def cmim(side, x, y):
    """MIM with the lower-left corner of its dielectric at (x, y)."""
    return Device("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)


def plate_to_plate(left_x, right_x, y, bottom_plate_left):
    """Join the bottom plate of one MIM to the top plate of its neighbour in the gap between them."""
    if bottom_plate_left:
        x = left_x + 0.06 + 1.72 + PAD
        rect(M5, left_x, y - 0.5, x + 0.35, y + 0.5)
        rect(TM1, x - PAD, y - PAD, right_x + INTO, y + PAD)
    else:
        x = right_x - 0.06 - 1.72 - PAD
        rect(TM1, left_x - INTO, y - PAD, x + PAD, y + PAD)
        rect(M5, x - 0.35, y - 0.5, right_x, y + 0.5)
    via("Metal5", "TopMetal1", x, y)
    return x


# vb bypass along the bottom edge
# One Metal5 sheet under all four units is their common vssa plate, with 3 um spare
# along the top for the straps coming down from the rows above.
cvb_y = 0.6
cvb_x = [0.6 + i * (CVB_W + GAP) for i in range(4)]
for x in cvb_x:
    Device("cmim", {"w": f"{CVB_W}u", "l": f"{CVB_L}u"}, x, cvb_y)
cvb_right = cvb_x[-1] + CVB_W
vssa_top = cvb_y + CVB_L + 3.0
rect(M5, 0, 0, cvb_right + 0.6, vssa_top)
for x in cvb_x[1:]:
    rect(TM1, x - GAP - INTO, cvb_y + 10, x + INTO, cvb_y + CVB_L - 10)
label(M5, "vssa", 2.0, vssa_top - 1.0)

# bleed band under the Ck string, then the top row
band_top = vssa_top + 12.0
row_y = band_top + 1.0


def ground_strap(device, x):
    """Metal5 from a MIM's bottom plate down to the vssa sheet."""
    rect(M5, x - 1.0, vssa_top - 0.5, x + 1.0, device.box[1] + 0.6)


# input tap
x = 1.2
tap_bot = cmim(TAP_BOT, x, row_y)
ground_strap(tap_bot, x + TAP_BOT / 2)
label(TM1, "rfin", x + 2.0, row_y + TAP_BOT - 2.0)
x += TAP_BOT + GAP
tap_top = cmim(TAP_TOP, x, row_y)
plate_to_plate(x - GAP, x, row_y + TAP_TOP / 2, bottom_plate_left=False)

# resonator 1, its pin for L1 on the top edge
x += TAP_TOP + GAP
c1 = cmim(C1, x, row_y)
ground_strap(c1, x + C1 / 2)
rect(TM1, x - GAP - INTO, row_y + C1 / 2 - 1.0, x + INTO, row_y + C1 / 2 + 1.0)
label(TM1, "r1", x + C1 / 2, row_y + C1 - 1.0)

# Ck string
x += C1 + GAP
nodes = [x - GAP / 2]
rect(TM1, x - GAP - INTO, row_y + C1 / 2 - 1.0, x + INTO, row_y + C1 / 2 + 1.0)
rect(TM1, nodes[0] - 1.0, band_top - 2.5, nodes[0] + 1.0, row_y + 3.0)
ck_x = []
for unit in range(4):
    cmim(CK, x, row_y)
    ck_x.append(x)
    x += CK + GAP
for left, right in zip(ck_x[:-1], ck_x[1:]):
    joint = plate_to_plate(left + CK, right, row_y + CK / 2, bottom_plate_left=True)
    rect(M5, joint - 0.35, band_top - 2.5, joint + 0.35, row_y + CK / 2)
    nodes.append(joint)

# bleeds
# Each 34 um bleed is longer than the 18.6 um pitch of the string's nodes, so they
# lie along the band in three rows and return to their node on Metal5.
via("Metal5", "TopMetal1", nodes[0], band_top - 1.7)
for row in range(3):
    y = band_top - 4.0 - 2.5 * row
    bleed = Device("rhigh", {"w": "0.5u", "l": f"{BLEED}u"}, nodes[row] + 1.0, y + 0.25, 3)
    pins = sorted(bleed.shapes((8, 2)))
    start, end = pins[0], pins[-1]
    for pin in (start, end):
        via("Metal1", "Metal5", (pin[0] + pin[2]) / 2, y)
    start_x = (start[0] + start[2]) / 2
    end_x = (end[0] + end[2]) / 2
    rect(M5, nodes[row] - 0.35, y - 0.31, start_x + 0.35, y + 0.31)
    rect(M5, nodes[row] - 0.35, y, nodes[row] + 0.35, band_top - 1.7)
    rect(M5, nodes[row + 1] - 0.35, y - 0.31, end_x + 0.35, y + 0.31)
    rect(M5, nodes[row + 1] - 0.35, y, nodes[row + 1] + 0.35, band_top - 1.7)

# resonator 2, its pin for L2 on the top edge
c2_x = x
c2 = cmim(C2, x, row_y)
ground_strap(c2, x + C2 / 2)
plate_to_plate(ck_x[-1] + CK, x, row_y + CK / 2, bottom_plate_left=True)
label(TM1, "r2", x + C2 / 2, row_y + C2 - 1.0)
x += C2

# detector pair
# Q1 and Q2 sit side by side in the same orientation between three substrate ties,
# mirrored about the axis xc, so each sees the same ties and the same metal.
TIE = 1.06
SPACE = 1.0
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 4}).dbbox()
xc = x + 20.0 + 54.2
qy = row_y + 5.5
q1 = Device("npn13G2", {"Nx": 4}, xc - TIE / 2 - SPACE - npn.right, qy)
q2 = Device("npn13G2", {"Nx": 4}, xc + TIE / 2 + SPACE - npn.left, qy)
ties = [q1.box[0] - SPACE - TIE, xc - TIE / 2, q2.box[2] + SPACE]
for tie_x in ties:
    Device("ptap1", {"w": f"{TIE}u", "l": "6u"}, tie_x, qy - 3.0)
    centre = tie_x + TIE / 2
    via("Metal1", "Metal2", centre, qy, 1, 4)
    via("Metal1", "Metal5", centre, qy - 2.2)
    rect(M5, centre - 1.0, vssa_top - 0.5, centre + 1.0, qy - 1.9)
emitter = q1.shapes((10, 2))[0]
rect(M2, ties[0], emitter[1], ties[-1] + TIE, emitter[3])
base_pin, collector_pin = sorted(q1.shapes((8, 2)), key=lambda box: box[1])

# bases: r2 from the left on TopMetal1, vb straight down from the bypass
base_y = qy - 4.6
for q in (q1, q2):
    centre = (q.box[0] + q.box[2]) / 2
    rect(M1, centre - 0.35, base_y, centre + 0.35, base_pin[3])
    via("Metal1", "TopMetal1", centre, base_y)
q1_centre = (q1.box[0] + q1.box[2]) / 2
q2_centre = (q2.box[0] + q2.box[2]) / 2
rect(TM1, c2_x + C2 - 2.0, base_y - 1.0, q1_centre, base_y + 1.0)
rect(TM1, q2_centre - 1.0, cvb_y + CVB_L - 2.0, q2_centre + 1.0, base_y)

# vb pin for L2 in the channel right of resonator 2
# The strap drops to Metal5 where the r2 feed crosses it.
vb_x = c2_x + C2 + 8.0
rect(TM1, vb_x - 1.0, cvb_y + CVB_L - 2.0, vb_x + 1.0, base_y - 3.7)
via("Metal5", "TopMetal1", vb_x, base_y - 3.7)
rect(M5, vb_x - 0.35, base_y - 3.7, vb_x + 0.35, base_y + 3.7)
via("Metal5", "TopMetal1", vb_x, base_y + 3.7)
rect(TM1, vb_x - 1.0, base_y + 3.7, vb_x + 1.0, row_y + C2)
label(TM1, "vb", vb_x, row_y + C2 - 1.0)

# loads
# Two rhigh segments a side, in parallel, interleaved p n n p about xc.
load_y = qy + 7.0
segments = []
for position, side in enumerate("pnnp"):
    segment_x = xc + 2.0 * (position - 1.5) - 0.25
    segment = Device("rhigh", {"w": "0.5u", "l": f"{LOAD}u"}, segment_x, load_y)
    bottom, upper = sorted(segment.shapes((8, 2)), key=lambda box: box[1])
    segments.append((side, bottom, upper))
upper_y = (segments[0][2][1] + segments[0][2][3]) / 2
lower_y = (segments[0][1][1] + segments[0][1][3]) / 2
rect(M1, xc - 3.25, upper_y - 0.2, xc + 3.25, upper_y + 0.2)
for side, bottom, upper in segments:
    centre = (bottom[0] + bottom[2]) / 2
    if side == "p":
        via("Metal1", "Metal2", centre, lower_y, 1, 2)
rect(M2, xc - 3.35, lower_y - 0.31, xc + 3.35, lower_y + 0.31)
rect(M1, xc - 1.25, lower_y - 0.2, xc + 1.25, lower_y + 0.2)

# collectors
# det_p and det_n leave the array at mirrored places and drop to their collectors.
# Each collector also climbs to its own capacitor on TopMetal1 from the outer end.
collector_y = qy + 2.6
drop_y = lower_y - 1.6
rect(M1, xc - 0.35, drop_y, xc + 0.35, lower_y)
via("Metal1", "Metal2", xc, drop_y, 2, 1)
rect(M2, xc - 3.35, drop_y, xc - 2.65, lower_y)
rect(M2, q1_centre - 0.35, drop_y - 0.31, xc - 2.65, drop_y + 0.31)
rect(M2, xc, drop_y - 0.31, q2_centre + 0.35, drop_y + 0.31)
for centre in (q1_centre, q2_centre):
    rect(M2, centre - 0.35, collector_y, centre + 0.35, drop_y)
    rect(M1, centre - 0.35, collector_pin[1], centre + 0.35, collector_y + 0.31)
    via("Metal1", "Metal2", centre, collector_y, 2, 1)
riser_x = [collector_pin[0] + 0.35, 2 * xc - collector_pin[0] - 0.35]
for riser in riser_x:
    rect(M1, riser - 0.35, collector_pin[1], riser + 0.35, collector_y + 0.5)
    via("Metal1", "TopMetal1", riser, collector_y + 0.5)

# collector capacitors, mirrored about xc, with vdda on their bottom plates
cc_y = load_y + LOAD + 4.0
cc_p = cmim(CC, xc - 2.0 - 0.6 - CC, cc_y)
cc_n = cmim(CC, xc + 2.0 + 0.6, cc_y)
for riser in riser_x:
    rect(TM1, riser - 1.0, collector_y + 0.5, riser + 1.0, cc_y + 2.0)
rect(M5, xc - 3.0, cc_y + 2.0, xc + 3.0, cc_y + CC - 2.0)
via("Metal1", "Metal5", xc, upper_y + 0.9)
rect(M1, xc - 0.35, upper_y, xc + 0.35, upper_y + 0.9)
rect(M5, xc - 0.35, upper_y + 0.9, xc + 0.35, cc_y + 2.0)
label(TM1, "det_p", xc - 2.0 - 0.6 - CC / 2, cc_y + CC - 2.0)
label(TM1, "det_n", xc + 2.0 + 0.6 + CC / 2, cc_y + CC - 2.0)
label(M5, "vdda", xc, cc_y + CC / 2)

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))
# The PNG is committed for the datasheet, so it is kept small: 900 px wide, metal and MIM only.
view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
shown = {(8, 0), (10, 0), (67, 0), (126, 0), (36, 0), (5, 0), (1, 0)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
width = 900
view.save_image(str(PNG), width, int(width * top.bbox().height() / top.bbox().width()) + 20)

print(f"wrote {GDS.relative_to(ROOT)}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
