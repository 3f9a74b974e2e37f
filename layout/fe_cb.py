# Common-base input stage layout

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(__file__))

import pya
from helpers import new_cell, place, port, rect, save, snap

# Leave 0.35 um between npn boxes. Their pSD must stay 0.31 um apart, and one merged pSD hides the npn from Magic.
COLUMN_PITCH = 7.05
ROW_PITCH = 7.45
COLUMNS = 11
ROWS = 8

# place LG devices here and at each point mirror
LG_PLACES = [(1, 2), (2, 3), (1, 7), (2, 8)]

# take sheet and cut resistance from the typical ITF
SHEET = {"Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088, "TopMetal1": 0.018}
CUT = {"Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}
# Space every via array at 0.29 um, the V*.b1 value, because most arrays exceed 3 by 3.
CUT_SIZE = {"Via1": (0.19, 0.29), "Via2": (0.19, 0.29), "Via3": (0.19, 0.29), "Via4": (0.19, 0.29),
            "TopVia1": (0.42, 0.42), "Cont": (0.16, 0.2)}

# set emitter strap widths
ROW_STRAP_HALF = 2.4
TREE_HALF = 3.0
TM1_ENTRY_HALF = 1.5
TOP_VIA_ARRAY = 6

# split each cascode unit into two stacked ng=8 halves
UNIT_PITCH = 7.6
UNITS = 11
LG_UNIT = 5
HALF_WIDTH = 6.94
HALF_HEIGHT = 10.0
GATE_GAP = 0.86

# add the oxide layer missing from helpers.LAYERS
THICK_OXIDE = (44, 0)

layout, top = new_cell("fe_cb")


def cuts(name, x1, y1, x2, y2):
    """Fill a box (already inside its enclosures) with a centred array of cuts; returns the count."""
    size, space = CUT_SIZE[name]
    pitch = size + space
    columns = int((x2 - x1 + space) / pitch + 1e-9)
    rows = int((y2 - y1 + space) / pitch + 1e-9)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {name} in ({x1}, {y1}; {x2}, {y2})")
    left = (x1 + x2) / 2 - (columns * pitch - space) / 2
    bottom = (y1 + y2) / 2 - (rows * pitch - space) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * pitch)
            y = snap(bottom + row * pitch)
            rect(layout, top, name, x, y, x + size, y + size)
    return columns * rows


def stack(bottom_metal, top_metal, x1, y1, x2, y2):
    """Draw pads and cut arrays from one metal up to another over a box; returns cuts per level."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    first, last = metals.index(bottom_metal), metals.index(top_metal)
    counts = []
    for level in range(first, last + 1):
        rect(layout, top, metals[level], x1, y1, x2, y2)
    for level in range(first, last):
        counts.append(cuts(vias[level], x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05))
    return counts


def cover(gds_layer, x1, y1, x2, y2):
    """Draw one box on a layer given by its GDS number and datatype."""
    top.shapes(layout.layer(*gds_layer)).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def column_x(column):
    return (column - (COLUMNS - 1) / 2) * COLUMN_PITCH


def row_y(row):
    return (row - (ROWS - 1) / 2) * ROW_PITCH


def unit_x(unit):
    return (unit - (UNITS - 1) / 2) * UNIT_PITCH


STRAP_LIMIT = 3e-3


class Network:
    """Resistor network solved by nodal analysis against one grounded node."""

    def __init__(self, ground):
        self.nodes = {ground: 0}
        self.resistors = []

    def index(self, name):
        return self.nodes.setdefault(name, len(self.nodes))

    def add(self, first, second, ohms):
        self.resistors.append((self.index(first), self.index(second), ohms))

    def voltages(self, currents):
        size = len(self.nodes)
        matrix = numpy.zeros((size, size))
        for first, second, ohms in self.resistors:
            conductance = 1.0 / ohms
            matrix[first, first] += conductance
            matrix[second, second] += conductance
            matrix[first, second] -= conductance
            matrix[second, first] -= conductance
        vector = numpy.zeros(size)
        for name, amps in currents.items():
            vector[self.nodes[name]] += amps
        solution = numpy.linalg.solve(matrix[1:, 1:], vector[1:])
        return {name: (solution[index - 1] if index else 0.0) for name, index in self.nodes.items()}


def sheet(metal, length, width):
    return SHEET[metal] * length / width


network = Network("in")

# mirror the LG places
lg_places = set()
for row, column in LG_PLACES:
    lg_places.add((row, column))
    lg_places.add((ROWS - 1 - row, COLUMNS - 1 - column))
lg_columns = sorted({column for _, column in lg_places})
print(f"LG npn places (row, column): {sorted(lg_places)}")

# lay out the ring, rails and buses, ring pSD clear of the npn boxes
left_x = column_x(-1)
right_x = column_x(COLUMNS)
bottom_y = row_y(-1)
top_y = row_y(ROWS)
ring_left = (left_x - 3.75 - 1.0, left_x - 3.75)
ring_right = (right_x + 3.75, right_x + 3.75 + 1.0)
ring_bottom = (bottom_y - 3.73 - 1.0, bottom_y - 3.73)
ring_top = (top_y + 4.18, top_y + 4.18 + 1.0)
hg_rail = (1.25, 2.75)
lg_rail = (3.05, 4.05)
base_rail_left = (column_x(0) - 4.3, column_x(0) - 3.3)
base_rail_right = (column_x(COLUMNS - 1) + 3.3, column_x(COLUMNS - 1) + 4.3)
base_bus = (ring_top[1] + 0.4, ring_top[1] + 1.4)
collg_bus = (ring_bottom[0] - 1.9, ring_bottom[0] - 0.7)
colhg_bus = (collg_bus[0] - 2.8, collg_bus[0] - 0.6)

# place the npn array and its dummy ring
print("placing npn13G2 array")
for row in range(-1, ROWS + 1):
    for column in range(-1, COLUMNS + 1):
        x, y = column_x(column), row_y(row)
        place(layout, top, "npn13G2", {"Nx": 1}, x, y)
        dummy = row in (-1, ROWS) or column in (-1, COLUMNS)
        if dummy:
            # tie the dummy to the ptap ring
            rect(layout, top, "Metal1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)
            if row == -1:
                rect(layout, top, "Metal1", x - 0.5, ring_bottom[1] - 0.5, x + 0.5, y - 1.0)
            elif row == ROWS:
                rect(layout, top, "Metal1", x - 0.5, y + 1.0, x + 0.5, ring_top[0] + 0.5)
            elif column == -1:
                rect(layout, top, "Metal1", ring_left[1] - 0.5, y - 0.5, x - 0.9, y + 0.5)
            else:
                rect(layout, top, "Metal1", x + 0.9, y - 0.5, ring_right[0] + 0.5, y + 0.5)
            continue

        # drop the emitter onto its row strap
        emitter_cuts = cuts("Via2", x - 0.875, y - 0.735, x + 0.875, y + 0.72)
        network.add(("e", row, column), ("m3", row, column * 2), CUT["Via2"] / emitter_cuts)

        # run the collector to its rail
        rail = lg_rail if (row, column) in lg_places else hg_rail
        rect(layout, top, "Metal1", x + 0.825, y + 0.91, x + rail[1], y + 1.35)
        cuts("Via1", x + rail[0] + 0.05, y + 0.96, x + rail[1] - 0.05, y + 1.30)

# join the bases along each row
print("drawing base, collector and VSS wiring")
for row in range(ROWS):
    y = row_y(row)
    rect(layout, top, "Metal1", base_rail_left[0], y - 1.26, base_rail_right[1], y - 1.02)
    for rail in (base_rail_left, base_rail_right):
        rect(layout, top, "Metal1", rail[0], y - 1.36, rail[1], y - 0.92)
        cuts("Via1", rail[0] + 0.05, y - 1.31, rail[1] - 0.05, y - 0.97)

# lead the bases up to the bus
for rail in (base_rail_left, base_rail_right):
    rect(layout, top, "Metal2", rail[0], row_y(0) - 1.36, rail[1], base_bus[1])
rect(layout, top, "Metal2", base_rail_left[0], base_bus[0], base_rail_right[1], base_bus[1])
port(layout, top, "BASE", "Metal2", 0, (base_bus[0] + base_bus[1]) / 2)

# lead the collectors down to the buses
for column in range(COLUMNS):
    x = column_x(column)
    rect(layout, top, "Metal2", x + hg_rail[0], colhg_bus[0], x + hg_rail[1], row_y(ROWS - 1) + 1.35)
    cuts("Via2", x + hg_rail[0] + 0.05, colhg_bus[0] + 0.05, x + hg_rail[1] - 0.05, colhg_bus[1] - 0.05)
    if column in lg_columns:
        highest = max(row for row, place_column in lg_places if place_column == column)
        rect(layout, top, "Metal2", x + lg_rail[0], collg_bus[0], x + lg_rail[1], row_y(highest) + 1.35)
        stack("Metal2", "Metal4", x + lg_rail[0], collg_bus[0], x + lg_rail[1], collg_bus[1])

# surround the dummies with a ptap ring
span = ring_right[1] - ring_left[0]
place(layout, top, "ptap1", {"w": f"{span:.2f}u", "l": "1u"}, ring_left[0], ring_bottom[0])
place(layout, top, "ptap1", {"w": f"{span:.2f}u", "l": "1u"}, ring_left[0], ring_top[0])
side = ring_top[0] - ring_bottom[1]
for ring in (ring_left, ring_right):
    place(layout, top, "ptap1", {"w": "1u", "l": f"{side:.2f}u"}, ring[0], ring_bottom[1])
    rect(layout, top, "Metal1", ring[0] + 0.08, ring_bottom[0] + 0.5, ring[1] - 0.08, ring_top[1] - 0.5)

# draw the emitter row straps on Metal3 and Metal4
print("drawing emitter strap grid")
row_left = column_x(0) - 3.0
row_right = column_x(COLUMNS - 1) + 3.0
positions = [column_x(0) + index * COLUMN_PITCH / 2 for index in range(2 * COLUMNS - 1)]
for row in range(ROWS):
    y = row_y(row)
    height = 2 * ROW_STRAP_HALF
    for metal in ("Metal3", "Metal4"):
        rect(layout, top, metal, row_left, y - ROW_STRAP_HALF, row_right, y + ROW_STRAP_HALF)
        key = metal[-1]
        for index in range(len(positions) - 1):
            length = positions[index + 1] - positions[index]
            network.add(("m" + key, row, index), ("m" + key, row, index + 1), sheet(metal, length, height))
    for index in range(1, len(positions), 2):
        x = positions[index]
        count = cuts("Via3", x - 0.8, y - ROW_STRAP_HALF + 0.2, x + 0.8, y + ROW_STRAP_HALF - 0.2)
        network.add(("m3", row, index), ("m4", row, index), CUT["Via3"] / count)

# Feed every row through an equal path: TopMetal1 spine, Metal5 branch, Metal4 twig.
feed_index = COLUMNS - 1
top_via_half = (TOP_VIA_ARRAY * 0.42 + (TOP_VIA_ARRAY - 1) * 0.42) / 2
for sign in (1, -1):
    spine_end = sign * 2 * ROW_PITCH
    count = cuts("TopVia1", -top_via_half, spine_end - top_via_half, top_via_half, spine_end + top_via_half)
    network.add("in", ("tm1", sign), sheet("TopMetal1", 2 * ROW_PITCH, 2 * TREE_HALF))
    network.add(("tm1", sign), ("m5", sign), CUT["TopVia1"] / count)

    rect(layout, top, "Metal5", -TREE_HALF, sign * (ROW_PITCH - 1.3), TREE_HALF, sign * (3 * ROW_PITCH + 1.3))
    half = list(range(ROWS // 2, ROWS)) if sign > 0 else list(range(ROWS // 2))
    for pair in (half[:2], half[2:]):
        junction = (row_y(pair[0]) + row_y(pair[1])) / 2
        network.add(("m5", sign), ("j5", pair[0]), sheet("Metal5", abs(junction - spine_end), 2 * TREE_HALF))
        count = cuts("Via4", -TREE_HALF + 0.05, junction - 1.2, TREE_HALF - 0.05, junction + 1.2)
        network.add(("j5", pair[0]), ("j4", pair[0]), CUT["Via4"] / count)
        rect(layout, top, "Metal4", -TREE_HALF, row_y(pair[0]), TREE_HALF, row_y(pair[1]))
        for row in pair:
            length = abs(row_y(row) - junction)
            network.add(("j4", pair[0]), ("m4", row, feed_index), sheet("Metal4", length, 2 * TREE_HALF))
spine_top = 2 * ROW_PITCH + top_via_half + 0.42
rect(layout, top, "TopMetal1", -TREE_HALF, -spine_top, TREE_HALF, spine_top)
port(layout, top, "IN", "TopMetal1", 0, 0, size=1.0)

# draw the collector buses under the array
rect(layout, top, "Metal4", column_x(min(lg_columns)) + lg_rail[0], collg_bus[0], column_x(max(lg_columns)) + lg_rail[1], collg_bus[1])
port(layout, top, "COLLG", "Metal4", column_x(min(lg_columns)) + 3.55, (collg_bus[0] + collg_bus[1]) / 2)
bus_left = unit_x(0) - HALF_WIDTH / 2
bus_right = unit_x(UNITS - 1) + HALF_WIDTH / 2
rect(layout, top, "Metal3", bus_left, colhg_bus[0], bus_right, colhg_bus[1])
port(layout, top, "COLHG", "Metal3", column_x(0), (colhg_bus[0] + colhg_bus[1]) / 2)

# place the cascode units below the buses
print("placing cascode units")
upper_top = colhg_bus[0] - 0.8
upper_y = upper_top - HALF_HEIGHT
lower_y = upper_y - GATE_GAP - HALF_HEIGHT
gate_y = lower_y + HALF_HEIGHT + 0.18
chg_bus = (lower_y - 2.8, lower_y - 0.8)
stripes = 9
for unit in range(UNITS):
    x = unit_x(unit)
    left = x - HALF_WIDTH / 2
    for y in (lower_y, upper_y):
        place(layout, top, "nmosHV", {"w": "80u", "l": "0.45u", "ng": 8}, left, y)

    # join the gates between the halves
    rect(layout, top, "GatPoly", left + 0.34, gate_y, left + HALF_WIDTH - 0.34, gate_y + 0.5)
    cuts("Cont", left + 0.41, gate_y + 0.17, left + HALF_WIDTH - 0.41, gate_y + 0.33)

    # strap drains far from the gate bar, sources near it
    straps = {"drain": [(lower_y + 0.3, lower_y + 4.7), (upper_y + 5.3, upper_y + 9.7)],
              "source": [(lower_y + 5.3, lower_y + 9.7), (upper_y + 0.3, upper_y + 4.7)]}
    for net, spans in straps.items():
        for y1, y2 in spans:
            rect(layout, top, "Metal2", left, y1, left + HALF_WIDTH, y2)
            for stripe in range(0 if net == "source" else 1, stripes, 2):
                centre = left + 0.15 + 0.83 * stripe
                rect(layout, top, "Metal1", centre - 0.145, y1, centre + 0.145, y2)
                cuts("Via1", centre - 0.095, y1 + 0.05, centre + 0.095, y2 - 0.05)

    # take the sources up to their collector bus
    source_box = (x - 3.3, x - 0.25)
    drain_box = (x + 0.25, x + 3.3)
    if unit == LG_UNIT:
        rect(layout, top, "Metal4", source_box[0], lower_y + 5.3, source_box[1], collg_bus[1])
        for y1, y2 in straps["source"]:
            cuts("Via2", source_box[0] + 0.05, y1 + 0.05, source_box[1] - 0.05, y2 - 0.05)
        rect(layout, top, "Metal3", source_box[0], lower_y + 5.3, source_box[1], upper_y + 4.7)
        cuts("Via3", source_box[0] + 0.05, lower_y + 5.35, source_box[1] - 0.05, upper_y + 4.65)
    else:
        rect(layout, top, "Metal3", source_box[0], lower_y + 5.3, source_box[1], colhg_bus[1])
        for y1, y2 in straps["source"]:
            cuts("Via2", source_box[0] + 0.05, y1 + 0.05, source_box[1] - 0.05, y2 - 0.05)

    # take the drains down to CHG or to the CLG pin
    drain_bottom = chg_bus[0] - 1.7 if unit == LG_UNIT else chg_bus[0]
    rect(layout, top, "Metal3", drain_box[0], drain_bottom, drain_box[1], upper_y + 9.7)
    for y1, y2 in straps["drain"]:
        cuts("Via2", drain_box[0] + 0.05, y1 + 0.05, drain_box[1] - 0.05, y2 - 0.05)
    if unit == LG_UNIT:
        port(layout, top, "CLG", "Metal3", x + 1.775, drain_bottom + 0.6)
    else:
        cuts("Via3", drain_box[0] + 0.05, chg_bus[0] + 0.05, drain_box[1] - 0.05, chg_bus[1] - 0.05)

# Merge the thick oxide of all units, since the 0.66 um gaps are under the TGO space.
cover(THICK_OXIDE, bus_left - 0.27, lower_y - 0.52, bus_right + 0.27, upper_top + 0.52)

# run VCAS and CHG along the row
vcas_left = bus_left - 2.0
rect(layout, top, "Metal1", vcas_left, gate_y + 0.12, bus_right, gate_y + 0.38)
port(layout, top, "VCAS", "Metal1", vcas_left + 0.5, gate_y + 0.25, size=0.2)
rect(layout, top, "Metal4", bus_left, chg_bus[0], bus_right, chg_bus[1])
port(layout, top, "CHG", "Metal4", unit_x(0), (chg_bus[0] + chg_bus[1]) / 2)

# tie the substrate under the cascodes
tie_y = lower_y - 0.52 - 0.4 - 1.0
tie_right = ring_right[1]
place(layout, top, "ptap1", {"w": f"{tie_right - vcas_left:.2f}u", "l": "1u"}, vcas_left, tie_y)

# place the input sink beside the array
print("placing input sink")
sink_x = ring_right[1] + 1.05 + 5.0
sink_length = 69.3
sink_y = -sink_length / 2
place(layout, top, "nmosHV", {"w": "250u", "l": "1u", "ng": 50}, sink_x, sink_y, rotation=90)
rect(layout, top, "GatPoly", sink_x + 0.18, sink_y + 0.34, sink_x + 0.68, sink_y + sink_length - 0.34)
cuts("Cont", sink_x + 0.35, sink_y + 0.41, sink_x + 0.51, sink_y + sink_length - 0.41)
rect(layout, top, "Metal1", sink_x + 0.30, sink_y + 0.34, sink_x + 0.56, sink_y + sink_length - 0.34)
port(layout, top, "NB", "Metal1", sink_x + 0.43, 0, size=0.2)

# strap the sink drains to IN and sources to VSS
vss_strap = (ring_right[0] + 0.1, sink_x - 2.7)
in_strap = (sink_x - 2.3, sink_x - 0.2)
rect(layout, top, "Metal2", vss_strap[0], sink_y, vss_strap[1], sink_y + sink_length)
rect(layout, top, "Metal2", in_strap[0], sink_y, in_strap[1], sink_y + sink_length)
for stripe in range(51):
    centre = sink_y + 0.15 + 1.38 * stripe
    strap = vss_strap if stripe % 2 == 0 else in_strap
    start = sink_x - 5.0 + 0.2 if stripe % 2 == 0 else strap[0]
    rect(layout, top, "Metal1", start, centre - 0.145, strap[1], centre + 0.145)
    cuts("Via1", start + 0.05, centre - 0.095, strap[1] - 0.05, centre + 0.095)
cuts("Via1", ring_right[0] + 0.13, sink_y, ring_right[1] - 0.13, sink_y + sink_length)
port(layout, top, "VSS", "Metal2", (vss_strap[0] + vss_strap[1]) / 2, sink_y + sink_length - 1.0)

# bring VSS down to the cascode ties
rect(layout, top, "Metal2", vss_strap[0], tie_y, ring_right[1] - 0.1, sink_y)
cuts("Via1", ring_right[0] + 0.2, tie_y + 0.2, ring_right[1] - 0.3, tie_y + 0.8)
cuts("Via1", ring_right[0] + 0.13, ring_bottom[0] + 0.13, ring_right[1] - 0.23, ring_bottom[1] - 0.13)

# connect the sink drains to the spine centre
stack("Metal2", "Metal5", in_strap[0], -TM1_ENTRY_HALF, in_strap[1], TM1_ENTRY_HALF)
cuts("TopVia1", in_strap[0] + 0.42, -TM1_ENTRY_HALF + 0.42, in_strap[1] - 0.42, TM1_ENTRY_HALF - 0.42)
rect(layout, top, "TopMetal1", 0, -TM1_ENTRY_HALF, in_strap[1], TM1_ENTRY_HALF)

# solve the strap grid with an equal share on every emitter
total = 9e-3
emitters = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
voltages = network.voltages({("e", row, column): total / len(emitters) for row, column in emitters})
resistance = {spot: voltages[("e",) + spot] / total for spot in emitters}
print("emitter strap resistance from the IN entry, mOhm (drop per ampere of IN current, equal shares):")
for row in reversed(range(ROWS)):
    marks = ["%6.2f%s" % (1e3 * resistance[(row, column)], "*" if (row, column) in lg_places else " ")
             for column in range(COLUMNS)]
    print(f"  row {row}: " + " ".join(marks))
lg_mean = sum(resistance[spot] for spot in lg_places) / len(lg_places)
hg_mean = sum(resistance[spot] for spot in emitters if spot not in lg_places) / (len(emitters) - len(lg_places))
print(f"LG mean {1e3 * lg_mean:.3f} mOhm, HG mean {1e3 * hg_mean:.3f} mOhm (* marks LG)")
print(f"strap_difference_mohm = {1e3 * (lg_mean - hg_mean):.3f}")

# Stop on a strap difference over 3 mOhm: at 9 mA it moves the split by 0.1%.
if abs(lg_mean - hg_mean) > STRAP_LIMIT:
    print(f"error: the LG and HG emitter straps differ by {1e3 * (lg_mean - hg_mean):.3f} mOhm, over {1e3 * STRAP_LIMIT:.0f} mOhm")
    sys.exit(1)

box = top.dbbox()
print(f"cell size {box.width():.2f} x {box.height():.2f} um")
save(layout, top)
