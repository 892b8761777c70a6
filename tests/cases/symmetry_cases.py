"""Matched structure cases"""

import klayout.db as db

from surebridge.tech import LAYERS

# Finger width and length, and source/drain region widths, in nm
W = 1000
L = 500
OUTER = 285
INNER = 280
CUT = 170

# gate and drain nets of each unit letter: pair units, mirror units, and
# X, a drain that no structure has
UNITS = {"A": ("G1", "DA"), "B": ("G2", "DB"),
         "I": ("DIN", "DIN"), "O": ("DIN", "DOUT"), "1": ("DIN", "DOUT1"), "2": ("DIN", "DOUT2"),
         "X": ("G2", "DX")}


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


# Resistor segments: body width, length and pitch, and poly head length, in nm
SEG_W = 690
SEG_L = 4000
SEG_PITCH = 1200
HEAD = 1000
TRACK_H = 300
TRACK_PITCH = 600
RESISTORS = {"A": "R1", "B": "R2", "C": "R3"}


def string(order, left=1, right=1):
    """Resistor of each place in the row, None for a dummy."""
    return [None] * left + [RESISTORS[letter] for letter in order] + [None] * right


def segment_nets(places, body="B"):
    """Top and bottom head nets of each place.

    Each resistor runs along the row from left to right, entering its first
    segment at the bottom head and turning at alternate heads.
    """
    heads = []
    for position, owner in enumerate(places):
        if owner is None:
            heads.append((body, body))
            continue
        order = [p for p, other in enumerate(places) if other == owner]
        j = order.index(position)
        nets = [f"{owner}A"] + [f"{owner}_{k}" for k in range(1, len(order))] + [f"{owner}B"]
        heads.append((nets[j + 1], nets[j]) if j % 2 == 0 else (nets[j], nets[j + 1]))
    return heads


def draw_string(folder, name, places, shift=None, heads=None):
    """Write name.gds and name.spice into folder: a row of res_xhigh_po segments.

    shift maps a place onto an x offset in nm of its segment. Every head net
    runs on its own met2 track above or below the row; port tracks and the
    body tracks carry met2 labels, series nodes none.
    """
    shift = shift or {}
    heads = heads or segment_nets(places)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def put(layer, shape):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)

    # draw bodies, heads and their cuts up to met1
    columns = {}
    for position, (top, bottom) in enumerate(heads):
        x = position * SEG_PITCH + shift.get(position, 0)
        put("poly", db.Box(x, -HEAD, x + SEG_W, SEG_L + HEAD))
        put("poly_res", db.Box(x, 0, x + SEG_W, SEG_L))
        for side, net, y in (("top", top, SEG_L), ("bottom", bottom, -HEAD)):
            box = db.Box(x, y, x + SEG_W, y + HEAD)
            cut = db.Box(x + 260, y + 415, x + 430, y + 585)
            for layer in ("li1", "met1"):
                put(layer, box)
            put("licon", cut)
            put("mcon", cut)
            columns.setdefault((side, net), []).append(x + 195)

    # run each net on a met2 track with a met1 column from every head
    labelled = {"B"} | {net for top, bottom in heads for net in (top, bottom) if net[-1] in "AB"}
    for index, ((side, net), xs) in enumerate(sorted(columns.items())):
        if side == "top":
            y1 = SEG_L + HEAD + 300 + index * TRACK_PITCH
            reach = (SEG_L + HEAD - 100, y1 + TRACK_H)
        else:
            y1 = -HEAD - 300 - TRACK_H - index * TRACK_PITCH
            reach = (y1, -HEAD + 100)
        track = db.Box(min(xs), y1, max(xs) + TRACK_H, y1 + TRACK_H)
        put("met2", track)
        for x in xs:
            put("met1", db.Box(x, reach[0], x + TRACK_H, reach[1]))
            put("via", db.Box(x + 75, y1 + 75, x + 225, y1 + 225))
        if net in labelled:
            put("met2_pin", track)
            put("met2_pin", db.Text(net, db.Trans(track.center().x, track.center().y)))

    # cover the row with urpm
    width = len(heads) * SEG_PITCH + max(shift.values(), default=0)
    put("urpm", db.Box(-200, -HEAD - 200, width + 200, SEG_L + HEAD + 200))

    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    netlist = folder / f"{name}.spice"
    netlist.write_text(string_spice(name, places, heads))
    return gds, netlist


def string_spice(name, places, heads):
    """One res_xhigh_po device a segment, top head first, body last."""
    lines = [f"XR{index + 1} {top} {bottom} B sky130_fd_pr__res_xhigh_po_0p69 w={SEG_W / 1000:g} l={SEG_L / 1000:g}"
             for index, (top, bottom) in enumerate(heads)]
    ports = [f"{owner}{end}" for owner in sorted({p for p in places if p}) for end in "AB"] + ["B"]
    return f"* {name}\n.subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n"


# MIM units: capm size and pitch, met3 plate enclosure, met4 strap height, in nm
CAP_W = 2000
CAP_PITCH = 3000
PLATE = 140
STRAP = 400
STRAP_PITCH = 600
CAP_NETS = {"1": ("T1", "B1"), "2": ("T2", "B2"), "3": ("T3", "B3"), "D": ("DUM", "DUM")}


def draw_array(folder, name, picture, shift=None, bare=()):
    """Write name.gds and name.spice into folder: a grid of MIM units.

    picture lists the rows from the top, one character a place: a capacitor
    number, D for a dummy or . for no unit. shift maps a (row, column) place,
    counted from the top left, onto an x offset in nm of its unit; bare lists
    places drawn with no via3. Each unit's top plate drops through via3 to
    the met4 strap of its net, and every strap and plate is labelled.
    """
    shift = shift or {}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def put(layer, shape):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)

    def label(layer, box, net):
        put(f"{layer}_pin", box)
        put(f"{layer}_pin", db.Text(net, db.Trans(box.center().x, box.center().y)))

    tops = sorted({CAP_NETS[mark][0] for row in picture for mark in row if mark != "."})
    width = len(picture[0]) * CAP_PITCH
    devices = []
    for line, row in enumerate(picture):
        y = (len(picture) - 1 - line) * CAP_PITCH

        # draw each row's straps, one a top net
        straps = {}
        for index, net in enumerate(tops):
            strap = db.Box(-1000, y + 300 + index * STRAP_PITCH, width, y + 300 + index * STRAP_PITCH + STRAP)
            put("met4", strap)
            label("met4", strap, net)
            straps[net] = strap

        # draw each unit over its own plate, its via3 under its strap
        for column, mark in enumerate(row):
            if mark == ".":
                continue
            top, bottom = CAP_NETS[mark]
            x = column * CAP_PITCH + shift.get((line, column), 0)
            capm = db.Box(x, y, x + CAP_W, y + CAP_W)
            put("capm", capm)
            plate = capm.enlarged(PLATE, PLATE)
            put("met3", plate)
            label("met3", db.Box(plate.left, plate.bottom, plate.left + PLATE, plate.top), bottom)
            if (line, column) not in bare:
                middle = straps[top].center().y
                put("via3", db.Box(x + 900, middle - 100, x + 1100, middle + 100))
            devices.append((top, bottom))

    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    netlist = folder / f"{name}.spice"
    netlist.write_text(array_spice(name, devices))
    return gds, netlist


def array_spice(name, devices):
    """One cap_mim_m3_1 device a unit, top plate first."""
    lines = [f"XC{index + 1} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={CAP_W / 1000:g} l={CAP_W / 1000:g}"
             for index, (top, bottom) in enumerate(devices)]
    ports = list(dict.fromkeys(net for pair in sorted(devices) for net in pair))
    return f"* {name}\n.subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n"
