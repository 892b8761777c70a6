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


def draw(folder, name, slit=False, bare=(), drop=(), label="B"):
    """Write name.gds and name.spice into folder: one nfet finger in a p-tap ring.

    slit cuts the right side across by SLIT nm on tap, li1 and met1; bare
    lists sides drawn with no licon or mcon; drop lists (side, index) of
    licons left out.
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

    # draw one finger in the hole
    put("diff", db.Box(1000, 1000, 3000, 2000))
    put("poly", db.Box(1750, 800, 2250, 2200))

    # label the ring on its bottom side
    bottom = sides()["bottom"][0]
    put("met1_pin", bottom)
    put("met1_pin", db.Text(label, db.Trans(bottom.center().x, bottom.center().y)))

    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    netlist = folder / f"{name}.spice"
    netlist.write_text(f"* {name}\n.subckt {name} D G S B\n"
                       f"XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends {name}\n")
    return gds, netlist
