# HG cascode mirror layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from helpers import (cascode_bias, centre, drop_vias, gate_bar, gate_boxes, new_cell, place, port, rect, save,  # noqa: E402
                     shapes_of, stripe_centres, trunk, via_stack, well)

ROW_PITCH = 11.0


layout, top = new_cell("fe_mirror_hg")

# floorplan in um
X_ROW = 12.0
Y_CLAMP = 0.0
Y_CASC = 13.5
Y_IN = 26.8
X_CLAMP = 2.0

# place XMIN and XMOUT as A B B A, their cascodes likewise
pair = {"w": "100u", "l": "0.6u", "ng": 10}
cascode = {"w": "100u", "l": "0.4u", "ng": 10}
order = ["A", "B", "B", "A"]
inputs = [place(layout, top, "pmosHV", pair, X_ROW + index * ROW_PITCH, Y_IN) for index in range(4)]
cascodes = [place(layout, top, "pmosHV", cascode, X_ROW + index * ROW_PITCH, Y_CASC) for index in range(4)]
row_right = max(box.right for box in shapes_of(layout, inputs[-1], "Activ"))

# strap the input row
in_sin = (Y_IN + 0.3, Y_IN + 3.0)
in_sout = (Y_IN + 3.6, Y_IN + 6.3)
in_vdd = (Y_IN + 6.9, Y_IN + 9.7)
for label, instance in zip(order, inputs):
    drain = in_sin if label == "A" else in_sout
    for index, x in enumerate(stripe_centres(layout, instance)):
        drop_vias(layout, top, x, *(in_vdd if index % 2 == 0 else drain))
rect(layout, top, "Metal2", X_ROW, in_sin[0], row_right, in_sin[1])
rect(layout, top, "Metal2", X_ROW, in_sout[0], row_right, in_sout[1])
rect(layout, top, "Metal2", 6.8, in_vdd[0], row_right, in_vdd[1])

# strap the cascode row, CHG nearest the clamp
cas_chg = (Y_CASC + 0.2, Y_CASC + 2.3)
cas_ohg = (Y_CASC + 2.7, Y_CASC + 4.8)
cas_sin = (Y_CASC + 5.2, Y_CASC + 7.3)
cas_sout = (Y_CASC + 7.7, Y_CASC + 9.8)
for label, instance in zip(order, cascodes):
    source, drain = (cas_sin, cas_chg) if label == "A" else (cas_sout, cas_ohg)
    for index, x in enumerate(stripe_centres(layout, instance)):
        drop_vias(layout, top, x, *(source if index % 2 == 0 else drain))
for strap in (cas_chg, cas_ohg, cas_sin, cas_sout):
    rect(layout, top, "Metal2", X_ROW, strap[0], row_right, strap[1])

# tie the input gates to CHG
in_gates = [box for instance in inputs for box in gate_boxes(layout, instance)]
in_gate_y = gate_bar(layout, top, in_gates, Y_IN - 0.18)[2]

# place and strap the cascode bias pair left of the rows
(vcp_x1, vcp_x2, vcp_y), mbs_vss, (nb_x1, nb_x2, nb_y), mbs_centres = cascode_bias(layout, top, cascodes, Y_CASC)
rect(layout, top, "Metal2", mbs_centres[1] - 0.3, vcp_y - 0.18, vcp_x1, vcp_y + 0.18)

# place the clamp as two halves of 50 fingers
clamp_half = {"w": "500u", "l": "0.45u", "ng": 50}
clamps = [place(layout, top, "nmosHV", clamp_half, X_CLAMP, Y_CLAMP)]
clamp_width = max(box.right for box in shapes_of(layout, clamps[0], "Activ")) - X_CLAMP
clamps.append(place(layout, top, "nmosHV", clamp_half, X_CLAMP + clamp_width + 1.2, Y_CLAMP))
clamp_right = X_CLAMP + 2 * clamp_width + 1.2

# strap the clamp, CHG nearest the cascodes
cl_drain = (Y_CLAMP + 0.3, Y_CLAMP + 3.0)
cl_chg = (Y_CLAMP + 7.6, Y_CLAMP + 9.7)
for instance in clamps:
    for index, x in enumerate(stripe_centres(layout, instance)):
        drop_vias(layout, top, x, *(cl_chg if index % 2 == 0 else cl_drain))
rect(layout, top, "Metal2", X_CLAMP, cl_drain[0], clamp_right, cl_drain[1])
rect(layout, top, "Metal2", X_CLAMP, cl_chg[0], clamp_right, cl_chg[1])

# tie the clamp gates to VCLAMP above the row
clamp_gates = [box for instance in clamps for box in gate_boxes(layout, instance)]
vcl_x1, vcl_x2, vcl_y = gate_bar(layout, top, clamp_gates, Y_CLAMP + 10.18, below=False)

# run CHG from the clamp sources to the cascode drains and the input gates
for index in range(3):
    x = X_ROW + (index + 1) * ROW_PITCH - 0.45
    stops = [centre(cl_chg), centre(cas_chg), in_gate_y]
    trunk(layout, top, x, stops[0], stops[-1], stops)

# run SIN and SOUT from the cascode sources to the input drains
for label, index in zip(order, range(4)):
    x = X_ROW + index * ROW_PITCH + 4.05
    stops = [centre(cas_sin), centre(in_sin)] if label == "A" else [centre(cas_sout), centre(in_sout)]
    trunk(layout, top, x, stops[0], stops[-1], stops)

# lay the NWell with an ntap strip between the rows
nwell_top = Y_IN + 10.7
well(layout, top, 31, 7.5, Y_CASC - 1.0, row_right + 1.0, nwell_top)
tap_y = Y_CASC + 10.8
place(layout, top, "ntap1", {"w": f"{row_right - X_ROW:.2f}u", "l": "1u"}, X_ROW, tap_y)
rect(layout, top, "Metal2", 6.8, tap_y, row_right, tap_y + 1.0)
for x in range(int(X_ROW) + 1, int(row_right), 2):
    via_stack(layout, top, "Metal1", "Metal2", x, tap_y + 0.5, 2, 1)

# run VDD up the left side
vdd_stops = [Y_CASC + 1.0, tap_y + 0.5, centre(in_vdd)]
trunk(layout, top, 7.3, vdd_stops[0], vdd_stops[-1], vdd_stops)
well(layout, top, 44, -0.8, Y_CLAMP - 2.3, clamp_right + 0.8, nwell_top + 0.5)

# tie the substrate under the clamp and beside XMBS
place(layout, top, "ptap1", {"w": f"{clamp_right - X_CLAMP:.2f}u", "l": "1u"}, X_CLAMP, Y_CLAMP - 1.5)
place(layout, top, "ptap1", {"w": "1u", "l": "20u"}, 0.0, Y_CLAMP - 1.5)
rect(layout, top, "Metal1", 0.5, Y_CLAMP - 1.42, X_CLAMP + 0.5, Y_CLAMP - 0.58)
for y in (mbs_vss[0] + 0.6, mbs_vss[1] - 0.6):
    via_stack(layout, top, "Metal1", "Metal2", 0.5, y, 1, 2)

# place the VCLAMP capacitor at the right edge, fed from the clamp gate bar
cap_x = row_right + 2.5
cap_y = Y_CLAMP + 12.0
place(layout, top, "cmim", {"w": "40u", "l": "40u"}, cap_x, cap_y)
tab_x = cap_x + 12.0
rect(layout, top, "TopMetal1", tab_x - 1.0, vcl_y - 0.82, tab_x + 1.0, cap_y + 1.5)
via_stack(layout, top, "Metal2", "TopMetal1", tab_x, vcl_y, 2, 2)

# place the VCP capacitor above the rows, fed up the left side
vcp_cap_x = 8.0
vcp_cap_y = nwell_top + 1.5
place(layout, top, "cmim", {"w": "20u", "l": "20u"}, vcp_cap_x, vcp_cap_y)
rect(layout, top, "TopMetal1", 4.6, vcp_cap_y + 4.0, vcp_cap_x + 1.5, vcp_cap_y + 6.0)
via_stack(layout, top, "Metal2", "TopMetal1", 5.5, vcp_cap_y + 5.0, 2, 2)
trunk(layout, top, 5.5, vcp_y, vcp_cap_y + 5.0, [vcp_y])

# tie both bottom plates to VDD
via_stack(layout, top, "Metal2", "Metal5", vcp_cap_x + 10.0, centre(in_vdd), 4, 4)
rect(layout, top, "Metal5", vcp_cap_x + 8.0, in_vdd[0] + 0.5, vcp_cap_x + 12.0, vcp_cap_y)
rect(layout, top, "Metal5", vcp_cap_x + 19.0, vcp_cap_y + 2.0, cap_x, vcp_cap_y + 6.0)

# label the ports
port(layout, top, "VDD", "Metal2", X_ROW - 4.0, centre(in_vdd))
port(layout, top, "VSS", "Metal1", X_CLAMP + 1.0, Y_CLAMP - 1.0)
port(layout, top, "CHG", "Metal2", row_right - 0.5, centre(cas_chg))
port(layout, top, "OHG", "Metal2", row_right - 0.5, centre(cas_ohg))
port(layout, top, "VCLAMP", "Metal2", vcl_x2 - 0.5, vcl_y, size=0.3)
port(layout, top, "CLAMPD", "Metal2", clamp_right - 0.5, centre(cl_drain))
port(layout, top, "NB", "Metal2", (nb_x1 + nb_x2) / 2, nb_y, size=0.3)
rect(layout, top, "Metal2", 0.1, Y_IN + 2.0, 1.1, Y_IN + 3.0)
port(layout, top, "PB", "Metal2", 0.6, Y_IN + 2.5)

save(layout, top)
