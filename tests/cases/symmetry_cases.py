"""Matched structure cases"""

import klayout.db as db

from surebridge.tech import LAYERS

# Finger width and length, and source/drain region widths, in nm
W = 1000
L = 500
OUTER = 285
INNER = 280
CUT = 170

# gate and drain nets of each unit letter
UNITS = {"A": ("G1", "DA"), "B": ("G2", "DB")}


def row(order, left=0, right=0):
    """Units of two fingers around their drain, with dummies at the ends."""
    regions = ["S"] * (left + 1)
    gates = ["B"] * left
    for unit in order:
        gate, drain = UNITS[unit]
        regions += [drain, "S"]
        gates += [gate, gate]
    return regions + ["S"] * right, gates + ["B"] * right


def draw(folder, name, regions, gates, wider=None, device="nfet_01v8"):
    """Write name.gds and name.spice into folder: one diffusion row.

    wider maps a region index to extra width in nm. Each region and each
    gate carries an li1 pad labelled with its net.
    """
    wider = wider or {}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def put(layer, shape):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)

    def pad(box, net):
        put("licon", box)
        put("li1", box)
        put("li1_pin", box)
        put("li1_pin", db.Text(net, db.Trans(box.center().x, box.center().y)))

    # draw regions and the gates between them
    x = 0
    for index, net in enumerate(regions):
        width = (OUTER if index in (0, len(regions) - 1) else INNER) + wider.get(index, 0)
        middle = x + width // 2
        pad(db.Box(middle - CUT // 2, (W - CUT) // 2, middle + CUT // 2, (W + CUT) // 2), net)
        x += width
        if index < len(gates):
            put("poly", db.Box(x, -130, x + L, W + 600))
            pad(db.Box(x + (L - CUT) // 2, W + 350, x + (L + CUT) // 2, W + 350 + CUT), gates[index])
            x += L
    put("diff", db.Box(0, 0, x, W))

    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    netlist = folder / f"{name}.spice"
    netlist.write_text(spice(name, regions, gates, device))
    return gds, netlist


def spice(name, regions, gates, device):
    """The row's subcircuit, one kit device a finger, drain first."""
    lines = []
    for index, gate in enumerate(gates):
        left, right = regions[index], regions[index + 1]
        drain, source = (right, left) if left == "S" else (left, right)
        lines.append(f"XM{index + 1} {drain} {gate} {source} B sky130_fd_pr__{device} w={W / 1000:g} l={L / 1000:g}")
    ports = list(dict.fromkeys(regions + gates + ["B"]))
    return f"* {name}\n.subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n"
