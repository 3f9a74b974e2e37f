# Current-feedback amplifier layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from helpers import new_cell, place, port, rect, save, snap, via_stack  # noqa: E402

layout, top = new_cell("fe_cfa")

NWELL = layout.layer(31, 0)
THICK_OXIDE = layout.layer(44, 0)

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def box(name, x1, y1, x2, y2):
    return rect(layout, top, name, x1, y1, x2, y2)


def well(x1, y1, x2, y2):
    """Draw an NWell with the thick-oxide marker over the same area."""
    region = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    top.shapes(NWELL).insert(region)
    top.shapes(THICK_OXIDE).insert(region)


def stack(bottom, upper, x, y, columns=1, rows=1):
    """Draw vias from one metal up to a higher one at (x, y), with pads that meet the minimum-area rules."""
    pitch = 0.41
    width = 0.19 + (columns - 1) * pitch
    height = 0.19 + (rows - 1) * pitch
    first, last = METALS.index(bottom), METALS.index(upper)
    for level in range(first, last + 1):
        box(METALS[level], x - width / 2 - 0.105, y - height / 2 - 0.105, x + width / 2 + 0.105, y + height / 2 + 0.105)
    for level in range(first, last):
        for column in range(columns):
            for row in range(rows):
                left = x - width / 2 + column * pitch
                bottom_edge = y - height / 2 + row * pitch
                box(VIAS[level], left, bottom_edge, left + 0.19, bottom_edge + 0.19)


def mos(device, x, y, finger, length, fingers):
    """Place an HV MOS PCell with its active's lower-left corner at (x, y)."""
    # The kit's HV PCells put their source/drain stripes l + 0.38 um apart.
    place(layout, top, device, {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
    pitch = length + 0.38
    return {
        "x": x,
        "y": y,
        "stripes": [x + 0.15 + index * pitch for index in range(fingers + 1)],
        "gates": [(x + 0.34 + index * pitch, x + 0.34 + index * pitch + length) for index in range(fingers)],
    }


def gates(device):
    """Join the gate fingers with a contacted poly bar below the active; returns the Metal1 bar's centre line."""
    y = device["y"]
    box("GatPoly", device["gates"][0][0], y - 0.6, device["gates"][-1][1], y - 0.18)
    for left, right in device["gates"]:
        centre = (left + right) / 2
        box("Cont", centre - 0.08, y - 0.47, centre + 0.08, y - 0.31)
    return y - 0.39


def gate_strap(device, x1, x2):
    """Join the gates and strap their contacts with Metal1 from x1 to x2."""
    y = gates(device)
    box("Metal1", x1, y - 0.13, x2, y + 0.13)
    return y


def stripes(device, side, y1, y2):
    """Bring every other source/drain stripe up to a Metal2 bar at y1..y2."""
    rows = max(1, int((y2 - y1 - 0.4 + 0.22) / 0.41))
    chosen = device["stripes"][side::2]
    for x in chosen:
        stack("Metal1", "Metal2", x, (y1 + y2) / 2, 1, rows)
    box("Metal2", chosen[0] - 0.2, y1, chosen[-1] + 0.2, y2)


def put(device, params, x, y, rotation=0):
    """Place a PCell so that its bounding box starts at (x, y)."""
    cell = layout.create_cell(device, "SG13_dev", params)
    bounds = cell.dbbox().transformed(pya.DCplxTrans(1.0, rotation, False, 0, 0))
    return place(layout, top, device, params, x - bounds.left, y - bounds.bottom, rotation)


print("fe_cfa: capacitors")

# place the capacitors along the bottom edge
put("cmim", {"w": "63.2u", "l": "63.2u"}, 0.0, 0.0)
put("cmim", {"w": "36.5u", "l": "36.5u"}, 66.4, 0.0)
put("cmim", {"w": "36.5u", "l": "36.5u"}, 106.1, 0.0)

# join the S bottom plates of XCS and XCWS
box("Metal5", 63.9, 10.0, 66.9, 30.0)

# bring S up from the XCS bottom plate
box("Metal5", 19.0, 64.0, 21.0, 66.3)
via_stack(layout, top, "Metal3", "Metal5", 20.0, 65.8, 2, 2)
box("Metal3", 19.8, 65.5, 20.2, 85.9)

# tie the XCS top plate to VDD
box("TopMetal1", 29.15, 63.0, 30.85, 66.75)
via_stack(layout, top, "Metal1", "TopMetal1", 30.0, 65.9, 2, 2)
box("Metal1", 29.7, 65.6, 30.3, 68.3)

# tie the XCWS top plate to WELL
box("TopMetal1", 71.15, 36.5, 72.85, 40.45)
via_stack(layout, top, "Metal3", "TopMetal1", 72.0, 39.6, 2, 2)
box("Metal3", 71.8, 39.3, 72.2, 78.3)

# tie the XCKF top plate to KG
box("TopMetal1", 95.15, 38.9, 110.0, 40.7)
box("TopMetal1", 106.68, 36.5, 110.0, 40.7)
via_stack(layout, top, "Metal3", "TopMetal1", 96.0, 39.8, 2, 2)
box("Metal3", 95.8, 39.3, 96.2, 109.35)

# tie the XCKF bottom plate to the VSS trunk on the right edge
box("Metal5", 143.5, 15.0, 146.9, 20.0)
via_stack(layout, top, "Metal3", "Metal5", 146.3, 17.5, 2, 2)
box("Metal3", 146.1, 17.2, 146.5, 116.2)

print("fe_cfa: tail row")

# place the tail and sink-reference PMOS in the VDD well
xmkp = mos("pmosHV", 2.6, 70.0, 10, 1, 1)
tail_left = mos("pmosHV", 6.0, 70.0, 10, 1, 25)
tail_right = mos("pmosHV", 41.8, 70.0, 10, 1, 25)
well(1.9, 67.1, 77.3, 80.7)

# Draw every ntap1 1 um tall, the nBuLay minimum width.
place(layout, top, "ntap1", {"w": "74u", "l": "1u"}, 2.6, 67.8)

# join the gates on PB
for device in (xmkp, tail_left, tail_right):
    gates(device)
pb_y = 70.0 - 0.39
box("Metal1", 2.4, pb_y - 0.13, 76.8, pb_y + 0.13)

# collect sources on VDD and drains on WELL
stripes(xmkp, 0, 71.0, 73.0)
stripes(tail_left, 0, 71.0, 73.0)
stripes(tail_right, 0, 71.0, 73.0)
box("Metal2", 2.4, 71.0, 76.8, 73.0)
stripes(tail_left, 1, 77.0, 79.0)
stripes(tail_right, 1, 77.0, 79.0)
box("Metal2", 5.8, 77.0, 76.8, 79.0)

# strap the VDD well tap to the source bar
for x in (5.15, 41.3):
    stack("Metal1", "Metal2", x, 68.3)
    box("Metal2", x - 0.2, 68.1, x + 0.2, 73.0)

# take the XMKP drain onto the KB line
stripes(xmkp, 1, 77.0, 79.0)
box("Metal2", 0.8, 77.6, 4.3, 78.4)
stack("Metal2", "Metal3", 1.0, 78.0)
box("Metal3", 0.8, 77.8, 1.2, 109.35)

# drop the WELL drain bar onto the WELL lines
stack("Metal2", "Metal3", 49.3, 78.0)
stack("Metal2", "Metal3", 72.0, 78.0)

print("fe_cfa: input row")

# place the input, load and slow-loop entry PMOS
xm1 = mos("pmosHV", 2.6, 83.5, 10, 0.5, 40)
xm3 = mos("pmosHV", 39.1, 83.5, 10, 0.5, 7)
xm2 = mos("pmosHV", 53.0, 83.5, 10, 0.5, 40)
well(1.9, 82.8, 46.3, 95.9)
well(52.3, 82.8, 89.2, 95.9)
place(layout, top, "ntap1", {"w": "42.9u", "l": "1u"}, 2.6, 94.2)
place(layout, top, "ntap1", {"w": "35.5u", "l": "1u"}, 53.0, 94.2)

# join the gates on IN, GL and CTRL
in_y = gate_strap(xm1, 0.6, 38.0)
gl_y = gate_strap(xm3, 39.2, 46.95)
ctrl_y = gate_strap(xm2, 52.9, 88.4)
stack("Metal1", "Metal3", 46.75, gl_y)
box("Metal3", 46.55, gl_y - 0.2, 46.95, 102.1)

# collect sources on S and drains on DRV and D2
for device in (xm1, xm3, xm2):
    stripes(device, 0, 84.5, 86.5)
box("Metal2", 2.4, 84.5, 88.7, 86.5)
stripes(xm1, 1, 90.5, 92.5)
stripes(xm3, 1, 90.5, 92.5)
box("Metal2", 2.4, 90.5, 45.8, 92.5)
stripes(xm2, 1, 90.5, 92.5)
box("Metal2", 52.7, 90.5, 88.7, 92.5)
stack("Metal2", "Metal3", 20.0, 85.5)

# place the well bias resistor between the two wells
place(layout, top, "rppd", {"w": "2u", "l": "9.5u", "b": 0}, 48.3, 83.5)
stack("Metal1", "Metal2", 49.0, 83.22, 2, 1)
box("Metal2", 48.6, 83.0, 49.4, 84.6)
stack("Metal1", "Metal3", 49.3, 93.28, 2, 1)
box("Metal3", 49.1, 77.8, 49.5, 94.9)

# tie the WELL tap to the WELL line
stack("Metal1", "Metal2", 45.0, 94.7)
box("Metal2", 44.8, 94.5, 49.5, 94.9)
stack("Metal2", "Metal3", 49.3, 94.7)

# tie the S tap to the source bar
stack("Metal1", "Metal3", 88.0, 94.7)
box("Metal3", 87.8, 85.3, 88.2, 94.9)
stack("Metal2", "Metal3", 88.0, 85.5)

# run the D2 line up to the mirror
stack("Metal2", "Metal3", 52.9, 91.5)
box("Metal3", 52.7, 91.3, 53.1, 102.1)

print("fe_cfa: NMOS row")

# place the sink reference, sink, diode bias and the ABBA mirror pair
xmkr = mos("nmosHV", 2.6, 98.0, 5, 1, 1)
xmk = mos("nmosHV", 5.5, 98.0, 5, 1, 10)
xmg = mos("nmosHV", 48.5, 98.0, 5, 1, 2)
mirror = [mos("nmosHV", x, 98.0, 5, 0.5, 5) for x in (53.5, 59.2, 64.9, 70.6)]
for x1, x2 in ((2.33, 19.87), (48.23, 75.57)):
    top.shapes(THICK_OXIDE).insert(pya.DBox(x1, 97.25, x2, 103.52))

# tie the substrate above the NMOS groups
place(layout, top, "ptap1", {"w": "17u", "l": "1u"}, 2.6, 104.0)
place(layout, top, "ptap1", {"w": "26.8u", "l": "1u"}, 48.5, 104.0)

# join the gates on KB, KG, NB and D2
kb_y = gate_strap(xmkr, 0.8, 4.2)
stack("Metal1", "Metal3", 1.0, kb_y)
kg_y = gate_strap(xmk, 4.9, 19.5)
stack("Metal1", "Metal4", 5.1, kg_y)
box("Metal4", 4.9, kg_y - 0.25, 96.2, kg_y + 0.25)
stack("Metal3", "Metal4", 96.0, kg_y)
nb_y = gate_strap(xmg, 48.5, 51.5)
for device in mirror:
    gates(device)
d2_y = 98.0 - 0.39
box("Metal1", 52.55, d2_y - 0.13, 75.95, d2_y + 0.13)

# take the XMKR source up on KRS and its drain onto KB
stack("Metal1", "Metal3", xmkr["stripes"][0], 99.1, 1, 2)
box("Metal3", 2.55, 98.9, 2.95, 107.2)
stripes(xmkr, 1, 101.3, 102.5)
box("Metal2", 0.8, 101.7, 4.3, 102.1)
stack("Metal2", "Metal3", 1.0, 101.9)

# take the XMK source up on KS and its drain down on DRV
stripes(xmk, 0, 98.5, 99.7)
stack("Metal2", "Metal3", 8.0, 99.1)
box("Metal3", 7.8, 98.9, 8.2, 116.0)
stripes(xmk, 1, 101.3, 102.5)
stack("Metal2", "Metal3", 12.0, 101.9)
stack("Metal2", "Metal3", 12.0, 91.5)
box("Metal3", 11.8, 91.3, 12.2, 102.1)

# wire the diode npns with emitters on GL, collectors and bases on DRV
# Space the npns 7.1 um apart because their pSD frames must merge or stay 0.31 um apart.
npn_y = 101.9
npn_xs = (23.5, 30.6, 37.7, 44.8)
for x in npn_xs:
    place(layout, top, "npn13G2", {"Nx": 1}, x, npn_y)
    box("Metal1", x - 0.925, npn_y - 1.26, x - 0.665, npn_y + 1.25)
box("Metal1", npn_xs[0] - 0.925, npn_y + 1.01, npn_xs[-1] + 0.925, npn_y + 1.25)
box("Metal1", npn_xs[0] - 0.975, npn_y - 1.26, npn_xs[-1] + 0.975, npn_y - 1.02)
box("Metal2", npn_xs[0] - 0.925, npn_y - 0.785, npn_xs[-1] + 0.925, npn_y + 0.77)

# run a DRV line between the third and fourth npn
box("Metal1", 40.87, 99.5, 41.13, npn_y - 1.02)
stack("Metal1", "Metal3", 41.0, 99.8)
stack("Metal2", "Metal3", 41.0, 91.5)
box("Metal3", 40.8, 91.3, 41.2, 102.1)
stack("Metal3", "Metal4", 41.0, 101.9)

# join the XMG drain to the emitters and its sources to the substrate tie
stripes(xmg, 1, 101.3, 102.5)
box("Metal2", 45.3, 101.3, 50.3, 102.5)
stack("Metal2", "Metal3", 46.75, 101.9)
for x in xmg["stripes"][0::2]:
    box("Metal1", x - 0.08, 103.0, x + 0.08, 104.2)

# collect mirror sources on N1S (outer) and N2S (inner), drains on DRV (inner)
a1, b1, b2, a2 = mirror
stripes(a1, 0, 98.5, 99.7)
stack("Metal2", "Metal3", 55.85, 99.1)
stripes(a2, 0, 98.5, 99.7)
stack("Metal2", "Metal3", 73.4, 99.1)
stripes(b1, 0, 98.5, 99.7)
stripes(b2, 0, 98.5, 99.7)
box("Metal2", b1["stripes"][0] - 0.2, 98.5, b2["stripes"][4] + 0.2, 99.7)
stack("Metal2", "Metal3", 64.4, 99.1)
stripes(b1, 1, 101.3, 102.5)
stripes(b2, 1, 101.3, 102.5)
box("Metal2", b1["stripes"][1] - 0.2, 101.3, b2["stripes"][5] + 0.2, 102.5)
stack("Metal2", "Metal4", 62.0, 101.9)
box("Metal4", 40.75, 101.65, 62.25, 102.15)

# tie the outer drains to the D2 gate line
stripes(a1, 1, 101.3, 102.5)
box("Metal2", 52.75, 101.3, 55.0, 102.5)
stripes(a2, 1, 101.3, 102.5)
box("Metal2", 74.8, 101.3, 75.75, 102.5)
for x in (52.9, 75.6):
    stack("Metal1", "Metal2", x, d2_y)
    box("Metal2", x - 0.15, d2_y - 0.2, x + 0.15, 102.5)
stack("Metal2", "Metal3", 52.9, 101.9)

# run N1S and N2S to the degeneration resistors
for x in (55.85, 73.4):
    box("Metal3", x - 0.2, 98.9, x + 0.2, 103.05)
    stack("Metal3", "Metal4", x, 102.85)
box("Metal4", 55.6, 102.6, 108.45, 103.1)
box("Metal3", 64.2, 98.9, 64.6, 103.95)
stack("Metal3", "Metal4", 64.4, 103.75)
box("Metal4", 64.15, 103.5, 130.45, 104.0)
box("Metal4", 129.95, 102.6, 130.45, 104.0)

print("fe_cfa: resistors")

# place the degeneration resistors XRN1 and XRN2
place(layout, top, "rppd", {"w": "20u", "l": "60u", "b": 0}, 98.2, 42.6)
place(layout, top, "rppd", {"w": "20u", "l": "60u", "b": 0}, 120.2, 42.6)
stack("Metal1", "Metal4", 108.2, 102.88)
stack("Metal1", "Metal4", 130.2, 102.88)
for x in (100.0, 108.2, 116.4, 122.0, 130.2, 138.4):
    stack("Metal1", "Metal2", x, 42.32)
box("Metal2", 99.0, 42.1, 146.5, 42.55)
stack("Metal2", "Metal3", 146.3, 42.32)

# run the VSS bar over the substrate ties
box("Metal2", 2.4, 104.2, 146.5, 104.8)
for x in (3.5, 10.0, 18.5, 49.5, 62.0, 74.5):
    stack("Metal1", "Metal2", x, 104.5)
stack("Metal2", "Metal3", 146.3, 104.5)

# place the sink resistors XRKR, XRKF and XRK along the top edge
put("rppd", {"w": "1u", "l": "112u", "b": 0}, 6.0, 106.3, 90)
put("rppd", {"w": "0.5u", "l": "100u", "b": 0}, 6.0, 108.7, 90)
put("rppd", {"w": "10u", "l": "112u", "b": 0}, 6.0, 110.6, 90)

# wire KRS, KB and KS to the left heads
stack("Metal1", "Metal2", 6.33, 107.0)
box("Metal2", 2.55, 106.8, 6.5, 107.2)
stack("Metal2", "Metal3", 2.75, 107.0)
stack("Metal1", "Metal2", 6.33, 109.15)
box("Metal2", 0.8, 108.95, 6.5, 109.35)
stack("Metal2", "Metal3", 1.0, 109.15)
stack("Metal1", "Metal2", 6.33, 115.8)
box("Metal2", 6.2, 115.6, 8.2, 116.0)
stack("Metal2", "Metal3", 8.0, 115.8)

# wire VSS and KG to the right heads
stack("Metal1", "Metal2", 118.89, 107.0)
box("Metal2", 118.7, 106.8, 146.5, 107.2)
stack("Metal2", "Metal3", 146.3, 107.0)
stack("Metal1", "Metal2", 118.89, 115.8, 1, 4)
box("Metal2", 118.7, 115.6, 146.5, 116.0)
stack("Metal2", "Metal3", 146.3, 115.8)
stack("Metal1", "Metal2", 106.89, 109.15)
box("Metal2", 95.8, 108.95, 107.05, 109.35)
stack("Metal2", "Metal3", 96.0, 109.15)

# label the ports
port(layout, top, "VDD", "Metal2", 3.0, 72.0)
port(layout, top, "VSS", "Metal2", 30.0, 104.5)
port(layout, top, "IN", "Metal1", 1.2, in_y, 0.2)
port(layout, top, "CTRL", "Metal1", 87.0, ctrl_y, 0.2)
port(layout, top, "DRV", "Metal2", 3.0, 91.5)
port(layout, top, "NB", "Metal1", 49.0, nb_y, 0.2)
port(layout, top, "PB", "Metal1", 3.0, pb_y, 0.2)

print(f"fe_cfa: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
save(layout, top)
