"""Edge pin cases"""

import klayout.db as db

from surebridge.tech import LAYERS

# a 4 by 2 um cell drawn on met1, pins 0.5 um long and 0.3 um tall
FRAME = (0, 0, 4000, 2000)


def draw(folder, name, pins, ports=None):
    """Write name.gds and name.spice into folder.

    pins lists (net, layer, x1, y1, x2, y2): a pin shape and its label on
    the pin purpose of layer. ports defaults to the nets of pins, in order.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(*FRAME))
    for net, layer, x1, y1, x2, y2 in pins:
        index = layout.layer(*LAYERS[f"{layer}_pin"])
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))
        cell.shapes(index).insert(db.Box(x1, y1, x2, y2))
        cell.shapes(index).insert(db.Text(net, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))
    gds = folder / f"{name}.gds"
    layout.write(str(gds))

    # one resistor between the first two ports keeps the netlist legal
    ports = ports or list(dict.fromkeys(net for net, *_ in pins))
    netlist = folder / f"{name}.spice"
    device = f"XR1 {ports[0]} {ports[-1]} {ports[0]} sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=1\n"
    netlist.write_text(f"* {name}\n.subckt {name} {' '.join(ports)}\n{device}.ends {name}\n")
    return gds, netlist


def left(net, x=0, y=200, layer="met2"):
    return (net, layer, x, y, x + 500, y + 300)


def right(net, x=4000, y=200, layer="met2"):
    return (net, layer, x - 500, y, x, y + 300)
