"""Guard ring cases"""

import klayout.db as db

from surebridge.tech import LAYERS

# A 4 x 3 um hole in a 0.3 um ring, lengths in nm
HOLE = db.Box(0, 0, 4000, 3000)
WIDTH = 300
CUT = 170
PITCH = 500
END = 65
SLIT = 5

# Resistor segments and MIM units placed in the hole, in nm
SEGMENTS = (db.Box(800, 1000, 1490, 2000), db.Box(2510, 1000, 3200, 2000))
HEAD = 500
CAPM = (db.Box(500, 900, 1700, 2100), db.Box(2300, 900, 3500, 2100))

# Netlist lines of each device kind
DEVICES = {
    "mos": ("D G S B", ["XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5"]),
    "res": ("R1A R1B B", ["XR1 R1_1 R1A B sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=1",
                          "XR2 R1_1 R1B B sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=1"]),
    "mim": ("T1 B1 T2 B2 B", ["XC1 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2",
                              "XC2 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2"]),
}


def sides():
    """Bands of the ring and the axis each runs along; bottom and top take the corners."""
    outer = HOLE.enlarged(WIDTH, WIDTH)
    return {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, HOLE.bottom), "x"),
        "top": (db.Box(outer.left, HOLE.top, outer.right, outer.top), "x"),
        "left": (db.Box(outer.left, HOLE.bottom, HOLE.left, HOLE.top), "y"),
        "right": (db.Box(HOLE.right, HOLE.bottom, outer.right, HOLE.top), "y"),
    }


def cut_boxes(band, axis):
    """Cuts from END past a band's start, PITCH apart, centred across it."""
    boxes = []
    if axis == "x":
        low, high, across = band.left, band.right, band.bottom + (band.height() - CUT) // 2
    else:
        low, high, across = band.bottom, band.top, band.left + (band.width() - CUT) // 2
    position = low + END
    while position + CUT <= high - END:
        if axis == "x":
            boxes.append(db.Box(position, across, position + CUT, across + CUT))
        else:
            boxes.append(db.Box(across, position, across + CUT, position + CUT))
        position += PITCH
    return boxes


def draw(folder, name, slit=False, bare=(), drop=(), label="B", kind="mos"):
    """Write name.gds and name.spice into folder: devices of one kind in a p-tap ring.

    kind "mos" draws one nfet finger, "res" two res_xhigh_po segments in
    series and "mim" two capm units. slit cuts the right side across by SLIT
    nm on tap, li1 and met1; bare lists sides drawn with no licon or mcon;
    drop lists (side, index) of licons left out.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def put(layer, shape):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)

    # draw ring metal, with an optional slit in the right side
    for side, (band, axis) in sides().items():
        pieces = [band]
        if slit and side == "right":
            middle = (band.bottom + band.top) // 2 // 5 * 5
            pieces = [db.Box(band.left, band.bottom, band.right, middle),
                      db.Box(band.left, middle + SLIT, band.right, band.top)]
        for piece in pieces:
            for layer in ("tap", "li1", "met1"):
                put(layer, piece)

        # place cuts along the side
        if side in bare:
            continue
        for index, box in enumerate(cut_boxes(band, axis)):
            if (side, index) not in drop:
                put("licon", box)
            put("mcon", box)

    # draw the devices in the hole
    if kind == "mos":
        put("diff", db.Box(1000, 1000, 3000, 2000))
        put("poly", db.Box(1750, 800, 2250, 2200))
    elif kind == "res":
        for body in SEGMENTS:
            resistor(put, body)
    else:
        for unit in CAPM:
            put("capm", unit)
            put("met3", unit.enlarged(140, 140))

    # label the ring on its bottom side
    bottom = sides()["bottom"][0]
    put("met1_pin", bottom)
    put("met1_pin", db.Text(label, db.Trans(bottom.center().x, bottom.center().y)))

    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    netlist = folder / f"{name}.spice"
    ports, lines = DEVICES[kind]
    netlist.write_text(f"* {name}\n.subckt {name} {ports}\n" + "\n".join(lines) + f"\n.ends {name}\n")
    return gds, netlist


def resistor(put, body):
    """A res_xhigh_po segment: poly body under poly_res and urpm, poly heads beyond it."""
    put("poly", db.Box(body.left, body.bottom - HEAD, body.right, body.top + HEAD))
    put("poly_res", body)
    put("urpm", body.enlarged(200, 200))
