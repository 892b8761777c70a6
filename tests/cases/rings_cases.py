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

# A tap strip across the top of the hole, and the met1 runs that tie its
# ends to the ring's left and right sides, in nm
STRIP = db.Box(300, 2550, 3700, 2850)
STRIP_TIES = (db.Box(-150, 2550, 450, 2850), db.Box(3550, 2550, 4150, 2850))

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


def draw(folder, name, slit=False, bare=(), drop=(), label="B", kind="mos", strip=None):
    """Write name.gds and name.spice into folder: devices of one kind in a p-tap ring.

    kind "mos" draws one nfet finger, "res" two res_xhigh_po segments in
    series and "mim" two capm units. slit cuts the right side across by SLIT
    nm on tap, li1 and met1; bare lists sides drawn with no licon or mcon;
    drop lists (side, index) of licons left out. strip adds a p-tap strip
    across the top of the hole: "tied" to the ring's sides on met1,
    "untied", or "no_li1", tied on met1 but with no li1 over its licons.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def put(layer, shape):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)

    # draw the ring under psdm, with an optional slit in the right side
    for side, (band, axis) in sides().items():
        pieces = [band]
        if slit and side == "right":
            middle = (band.bottom + band.top) // 2 // 5 * 5
            pieces = [db.Box(band.left, band.bottom, band.right, middle),
                      db.Box(band.left, middle + SLIT, band.right, band.top)]
        for piece in pieces:
            for layer in ("tap", "psdm", "li1", "met1"):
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

    # draw the strip and its ties
    if strip is not None:
        tap_strip(put, STRIP, "p", li1=strip != "no_li1")
        if strip != "untied":
            for tie in STRIP_TIES:
                put("met1", tie)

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


def tap_strip(put, box, kind, li1=True):
    """A straight tap strip with licons, li1, mcons and met1, under the
    implant of kind "p" or "n" (None for none) drawn as large as the tap."""
    put("tap", box)
    if kind is not None:
        put("psdm" if kind == "p" else "nsdm", box)
    if li1:
        put("li1", box)
    put("met1", box)
    for cut in cut_boxes(box, "x"):
        put("licon", cut)
        put("mcon", cut)


# Band cells: fets between a tap band below and one above, as the fet
# arrays and the chopper draw them, in nm
BANDS = (db.Box(-800, -700, 2800, -400), db.Box(-800, 1400, 2800, 1700))
TIE_W = 260
WELL = 180
POLY = db.Box(750, -200, 1250, 1300)

# Diffusion, polarity and netlist line of each device of the band cells
FETS = {
    "n": [(db.Box(0, 0, 2000, 1000), "n", "XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5")],
    "p": [(db.Box(0, 0, 2000, 1000), "p", "XM1 D G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5")],
    "np": [(db.Box(0, 0, 2000, 420), "n", "XMN D G S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5"),
           (db.Box(0, 700, 2000, 1120), "p", "XMP D G S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5")],
}
FET_PORTS = {"n": "D G S B", "p": "D G S B", "np": "D G S VDD VSS"}


def draw_bands(folder, name, fets="n", kinds=("p", "p"), labels=("B", None), tied=True, bare=()):
    """Write name.gds and name.spice into folder: fets between two tap bands.

    fets "n" draws one nfet, "p" one pfet, both on body B, and "np" an nfet
    on VSS under a pfet on VDD. kinds gives the tap type of the lower and
    the upper band, None for a band under no implant; labels the met1 label
    of each band, None for none. tied joins the bands on met1 past both
    ends; bare lists bands drawn with no li1 over their licons.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def put(layer, shape):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)

    # draw the devices and their implants
    wells = []
    for diff, polarity, _ in FETS[fets]:
        put("diff", diff)
        put("nsdm" if polarity == "n" else "psdm", diff)
        if polarity == "p":
            wells.append(diff)
    put("poly", POLY)

    # draw the bands, their labels and their ties
    for index, (box, kind, label) in enumerate(zip(BANDS, kinds, labels)):
        tap_strip(put, box, kind, li1=index not in bare)
        if kind == "n":
            wells.append(box)
        if label is not None:
            put("met1_pin", box)
            put("met1_pin", db.Text(label, db.Trans(box.center().x, box.center().y)))
    if tied:
        low, high = BANDS
        put("met1", db.Box(low.left, low.bottom, low.left + TIE_W, high.top))
        put("met1", db.Box(high.right - TIE_W, low.bottom, high.right, high.top))

    # one n-well over the n-taps and the p devices
    if wells:
        cover = db.Box()
        for box in wells:
            cover += box
        put("nwell", cover.enlarged(WELL, WELL))

    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    netlist = folder / f"{name}.spice"
    lines = [line for _, _, line in FETS[fets]]
    netlist.write_text(f"* {name}\n.subckt {name} {FET_PORTS[fets]}\n" + "\n".join(lines) + f"\n.ends {name}\n")
    return gds, netlist
