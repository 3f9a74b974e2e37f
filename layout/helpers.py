"""Layout helpers shared by the drawn leaves."""

import math
import os

import pya

GRID = 0.005

# layer numbers of the kit's GDS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

LIBRARY = "SG13_dev"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def new_cell(name):
    """Start a layout in the kit's technology with one top cell."""
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def layer(layout, name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)


def place(layout, top, device, params, x, y, rotation=0, mirror=False):
    """Place one kit PCell with string parameters at (x, y) um; returns the instance."""
    cell = layout.create_cell(device, LIBRARY, {key: str(value) if not isinstance(value, int) else value for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {device}")
    transform = pya.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
    return top.insert(pya.DCellInstArray(cell.cell_index(), transform))


def rect(layout, top, name, x1, y1, x2, y2):
    """Draw one rectangle (a strap) on a metal or other drawing layer."""
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(layout, name)).insert(box)
    return box


def via_stack(layout, top, bottom, upper, x, y, columns=2, rows=2):
    """Place the kit's via stack from layer bottom to layer upper, centred at (x, y)."""
    cell = layout.create_cell("via_stack", LIBRARY, {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows,
                                                     "vt1_columns": max(1, columns // 2), "vt1_rows": max(1, rows // 2),
                                                     "vt2_columns": 1, "vt2_rows": 1})
    box = cell.dbbox()
    transform = pya.DCplxTrans(1.0, 0, False, snap(x - box.center().x), snap(y - box.center().y))
    return top.insert(pya.DCellInstArray(cell.cell_index(), transform))


def port(layout, top, name, metal, x, y, size=0.4):
    """Label a port with a text on the metal's text datatype (25) over a pin shape."""
    number, _ = LAYERS[metal]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans(snap(x), snap(y))))
    half = size / 2
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))


def shapes_of(layout, instance, name):
    """Boxes of one layer inside a placed instance, in the top cell's um."""
    index = layer(layout, name)
    boxes = []
    iterator = layout.cell(instance.cell_index).begin_shapes_rec(index)
    while not iterator.at_end():
        boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()).transformed(instance.dcplx_trans))
        iterator.next()
    return boxes


def save(layout, top, folder="build/gds"):
    """Flatten the kit's PCells into the top cell's GDS and write it."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{top.name}.gds")

    # Leave the timestamps out, so that the same script writes the same bytes.
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    print(f"wrote {path}")
    return path


def well(layout, top, number, x1, y1, x2, y2):
    """Rectangle on a drawing layer that LAYERS does not name (NWell 31, ThickGateOx 44)."""
    top.shapes(layout.layer(number, 0)).insert(pya.DBox(x1, y1, x2, y2))


def stripe_centres(layout, instance):
    return sorted(box.center().x for box in shapes_of(layout, instance, "Metal1"))


def gate_boxes(layout, instance):
    return sorted(shapes_of(layout, instance, "GatPoly"), key=lambda box: box.left)


def drop_vias(layout, top, x, y1, y2):
    """Via1 column on a source/drain stripe between y1 and y2."""
    rows = int(math.floor((y2 - y1 - 0.29) / 0.41)) + 1
    via_stack(layout, top, "Metal1", "Metal2", x, (y1 + y2) / 2, 1, rows)


def trunk(layout, top, x, y1, y2, stops, width=0.8):
    """Metal3 trunk from y1 to y2 with a Via2 pair at every stop."""
    rect(layout, top, "Metal3", x - width / 2, y1 - 0.3, x + width / 2, y2 + 0.3)
    for y in stops:
        via_stack(layout, top, "Metal2", "Metal3", x, y, 2, 1)


def gate_bar(layout, top, gates, y_edge, below=True):
    """Poly strap across the gate ends with a contact per gate, a Metal1 bar and a Metal2 strip."""
    x1 = min(box.left for box in gates)
    x2 = max(box.right for box in gates)
    sign = -1 if below else 1
    rect(layout, top, "GatPoly", x1, y_edge, x2, y_edge + sign * 0.44)
    centre = y_edge + sign * 0.22
    for box in gates:
        x = box.center().x
        rect(layout, top, "Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
    rect(layout, top, "Metal1", x1, centre - 0.18, x2, centre + 0.18)
    rect(layout, top, "Metal2", x1, centre - 0.18, x2, centre + 0.18)
    x = x1 + 0.2
    while x < x2 - 0.2:
        rect(layout, top, "Via1", x - 0.095, centre - 0.095, x + 0.095, centre + 0.095)
        x += 1.0
    return x1, x2, centre


def centre(span):
    return (span[0] + span[1]) / 2


def cascode_bias(layout, top, cascodes, y):
    """Place the cascode gate pair left of a cascode row (XMBD, a diode to VDD, over XMBS on NB) and strap it.

    Returns the VCP gate bar (x1, x2, y), the span of the VSS strap, the NB gate bar and XMBS's stripe centres.
    """
    mbd = place(layout, top, "pmosHV", {"w": "2u", "l": "1u", "ng": 1}, 8.5, y)
    mbs = place(layout, top, "nmosHV", {"w": "10u", "l": "1u", "ng": 2}, 1.8, y)

    # tie the cascode gates and XMBD gate to VCP
    gates = gate_boxes(layout, mbd) + [box for instance in cascodes for box in gate_boxes(layout, instance)]
    vcp = gate_bar(layout, top, gates, y - 0.18)
    mbs_centres = stripe_centres(layout, mbs)
    rect(layout, top, "Metal1", mbs_centres[1] - 0.3, vcp[2] - 0.18, vcp[0], vcp[2] + 0.18)

    # connect XMBD drain to VCP and its source to VDD
    mbd_centres = stripe_centres(layout, mbd)
    rect(layout, top, "Metal1", mbd_centres[1] - 0.08, vcp[2], mbd_centres[1] + 0.08, y + 0.5)
    drop_vias(layout, top, mbd_centres[0], y + 0.2, y + 1.8)
    rect(layout, top, "Metal2", 6.8, y + 0.2, mbd_centres[0] + 0.1, y + 1.8)

    # connect XMBS drain to VCP and its sources to VSS
    rect(layout, top, "Metal1", mbs_centres[1] - 0.08, vcp[2], mbs_centres[1] + 0.08, y + 0.5)
    vss = (y + 1.0, y + 4.0)
    for x in (mbs_centres[0], mbs_centres[2]):
        drop_vias(layout, top, x, *vss)
    rect(layout, top, "Metal2", 0.1, vss[0], mbs_centres[2] + 0.1, vss[1])

    # tie XMBS gate to NB
    nb = gate_bar(layout, top, gate_boxes(layout, mbs), y + 5.18, below=False)
    return vcp, vss, nb, mbs_centres
