# LG cascode mirror layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from helpers import (cascode_bias, centre, drop_vias, gate_bar, gate_boxes, new_cell, place, port, rect, save,  # noqa: E402
                     shapes_of, stripe_centres, trunk, via_stack, well)

ROW_PITCH = 16.8


layout, top = new_cell("fe_mirror_lg")

# floorplan in um
X_ROW = 12.0
Y_CASC = 1.5
Y_IN1 = Y_CASC + 12.8
Y_IN2 = Y_IN1 + 22.8

# place the cascodes as A B B A
cascode = {"w": "200u", "l": "0.4u", "ng": 20}
cascode_order = ["A", "B", "B", "A"]
cascodes = [place(layout, top, "pmosHV", cascode, X_ROW + index * ROW_PITCH, Y_CASC) for index in range(4)]
row_right = max(box.right for box in shapes_of(layout, cascodes[-1], "Activ"))

# place the input pair as A B B A under B A A B
pair = {"w": "120u", "l": "2u", "ng": 6}
input_orders = [["A", "B", "B", "A"], ["B", "A", "A", "B"]]
input_rows = []
for row_y in (Y_IN1, Y_IN2):
    input_rows.append([place(layout, top, "pmosHV", pair, X_ROW + index * ROW_PITCH, row_y) for index in range(4)])

# strap the cascode row
cas_clg = (Y_CASC + 0.2, Y_CASC + 2.3)
cas_olg = (Y_CASC + 2.7, Y_CASC + 4.8)
cas_sin = (Y_CASC + 5.2, Y_CASC + 7.3)
cas_sout = (Y_CASC + 7.7, Y_CASC + 9.8)
for label, instance in zip(cascode_order, cascodes):
    source, drain = (cas_sin, cas_clg) if label == "A" else (cas_sout, cas_olg)
    for index, x in enumerate(stripe_centres(layout, instance)):
        drop_vias(layout, top, x, *(source if index % 2 == 0 else drain))
for strap in (cas_clg, cas_olg, cas_sin, cas_sout):
    rect(layout, top, "Metal2", X_ROW, strap[0], row_right, strap[1])

# strap the input rows
input_straps = []
for row_y, order, instances in zip((Y_IN1, Y_IN2), input_orders, input_rows):
    straps = {"SIN": (row_y + 0.5, row_y + 6.0), "SOUT": (row_y + 7.0, row_y + 12.5), "VDD": (row_y + 13.5, row_y + 19.5)}
    input_straps.append(straps)
    for label, instance in zip(order, instances):
        drain = straps["SIN"] if label == "A" else straps["SOUT"]
        for index, x in enumerate(stripe_centres(layout, instance)):
            drop_vias(layout, top, x, *(straps["VDD"] if index % 2 == 0 else drain))
    rect(layout, top, "Metal2", X_ROW, straps["SIN"][0], row_right, straps["SIN"][1])
    rect(layout, top, "Metal2", X_ROW, straps["SOUT"][0], row_right, straps["SOUT"][1])
    rect(layout, top, "Metal2", 6.8, straps["VDD"][0], row_right, straps["VDD"][1])

# tie the input gates to CLG
clg_bars = [gate_bar(layout, top, [box for instance in instances for box in gate_boxes(layout, instance)], row_y - 0.18)
            for row_y, instances in zip((Y_IN1, Y_IN2), input_rows)]

# place and strap the cascode bias pair left of the rows
(vcp_x1, vcp_x2, vcp_y), mbs_vss, (nb_x1, nb_x2, nb_y), mbs_centres = cascode_bias(layout, top, cascodes, Y_CASC)

# run CLG from the cascode drains to both input gate bars
for index in range(3):
    x = X_ROW + (index + 1) * ROW_PITCH - 0.45
    stops = [centre(cas_clg)] + [bar[2] for bar in clg_bars]
    trunk(layout, top, x, stops[0], stops[-1], stops)

# run SIN and SOUT from the cascode sources to the input drains
for label, index in zip(cascode_order, range(4)):
    x = X_ROW + index * ROW_PITCH + 7.0
    net = "SIN" if label == "A" else "SOUT"
    first = centre(cas_sin if label == "A" else cas_sout)
    stops = [first] + [centre(straps[net]) for straps in input_straps]
    trunk(layout, top, x, stops[0], stops[-1], stops)

# lay the NWell with ntap strips over every row edge
tap_ys = [Y_CASC + 10.8, Y_IN1 + 20.8, Y_IN2 + 20.8]
nwell_top = tap_ys[-1] + 1.7
well(layout, top, 31, 7.5, Y_CASC - 1.0, row_right + 1.0, nwell_top)
for tap_y in tap_ys:
    place(layout, top, "ntap1", {"w": f"{row_right - X_ROW:.2f}u", "l": "1u"}, X_ROW, tap_y)
    rect(layout, top, "Metal2", 6.8, tap_y, row_right, tap_y + 1.0)
    for x in range(int(X_ROW) + 1, int(row_right), 2):
        via_stack(layout, top, "Metal1", "Metal2", x, tap_y + 0.5, 2, 1)

# run VDD up the left side
vdd_stops = [Y_CASC + 1.0] + sorted([tap_y + 0.5 for tap_y in tap_ys] + [centre(straps["VDD"]) for straps in input_straps])
trunk(layout, top, 7.3, vdd_stops[0], vdd_stops[-1], vdd_stops)
well(layout, top, 44, -0.8, Y_CASC - 2.0, row_right + 1.8, nwell_top + 0.5)

# tie the substrate beside XMBS
place(layout, top, "ptap1", {"w": "1u", "l": "20u"}, 0.0, Y_CASC - 1.5)
for y in (mbs_vss[0] + 0.6, mbs_vss[1] - 0.6):
    via_stack(layout, top, "Metal1", "Metal2", 0.5, y, 1, 2)

# place the VCP capacitor at the right edge
cap_x = row_right + 2.5
cap_y = Y_IN1 + 2.0
place(layout, top, "cmim", {"w": "20u", "l": "20u"}, cap_x, cap_y)
tab_x = cap_x + 3.0
rect(layout, top, "Metal2", vcp_x2, vcp_y - 0.18, tab_x + 0.5, vcp_y + 0.18)
rect(layout, top, "TopMetal1", tab_x - 1.0, vcp_y - 0.82, tab_x + 1.0, cap_y + 1.5)
via_stack(layout, top, "Metal2", "TopMetal1", tab_x, vcp_y, 2, 2)

# tie its bottom plate to VDD
vdd_strap = input_straps[0]["VDD"]
rect(layout, top, "Metal2", row_right, vdd_strap[0], row_right + 1.2, vdd_strap[1])
via_stack(layout, top, "Metal2", "Metal5", row_right + 0.6, centre(vdd_strap), 2, 6)
rect(layout, top, "Metal5", row_right + 0.2, vdd_strap[0] + 0.5, cap_x, vdd_strap[1] - 0.5)

# label the ports
port(layout, top, "VDD", "Metal2", X_ROW - 4.0, centre(input_straps[0]["VDD"]))
port(layout, top, "VSS", "Metal2", 0.6, centre(mbs_vss))
port(layout, top, "CLG", "Metal2", row_right - 0.5, centre(cas_clg))
port(layout, top, "OLG", "Metal2", row_right - 0.5, centre(cas_olg))
port(layout, top, "NB", "Metal2", (nb_x1 + nb_x2) / 2, nb_y, size=0.3)
rect(layout, top, "Metal2", 0.1, Y_IN1 + 2.0, 1.1, Y_IN1 + 3.0)
port(layout, top, "PB", "Metal2", 0.6, Y_IN1 + 2.5)

save(layout, top)
