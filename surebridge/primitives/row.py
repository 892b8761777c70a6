"""One diffusion row of gate fingers with its straps"""

from dataclasses import dataclass, field

from ..draw import licons, mcons, snap_down, snap_up, vias
from ..tech import DEVICES, IMPLANT, RULES
from .base import Device
from .guard import tap_band

R = RULES

# Inner and outer source/drain region widths
SD_INNER = 2 * R["licon.11"] + R["licon.1"]
SD_OUTER = R["licon.11"] + R["licon.1"] + R["licon.5c"]

# Bar zone on each side of the diffusion: gate bars and dummy pads
BAR_GAP = R["poly.8"] + R["poly.2"]        # end-cap, then poly spacing to a bar
BAR_H = R["licon.1"] + 2 * R["licon.8"]
BAR_MIN_LEN = R["licon.1"] + 2 * R["li.5"] + 10
ISLAND_GAP = 2 * R["poly.2"]
NPC_OVER_BAR = R["licon.15"] - R["licon.8"]   # npc beyond a bar's poly

# Straps: met1 columns 260 wide carry a via with via.4a
COLUMN_W = R["via.1a"] + 2 * R["via.4a"]
HALF_COLUMN = COLUMN_W // 2
STRAP_H = R["via.1a"] + 2 * R["m2.5"]
STRAP_GAP = 200
STRAP_START = BAR_GAP + BAR_H + 180       # clears a gate exit's met2 pad
STRAP_START_NO_BAR = 270
BODY_GAP = 140
BODY_H = R["licon.1"] + 2 * R["licon.5c"]
BODY_FROM_PAD = R["licon.9"] + R["licon.8"] + R["licon.1"]
TIE_W = COLUMN_W

# A gate exit's met1 pad reaches past its bar's li1, and its met2 box past the pad
EXIT_PAD = 45
EXIT_BOX = 40
EXIT_REACH = EXIT_PAD + EXIT_BOX


@dataclass
class Row:
    """What a row drawer needs: nets of regions and gates, and where each goes.

    region_side maps a net to "top", "bottom" or "both"; gate_side maps a gate
    net to "top" or "bottom", and "dummy" gates are tied to the body band.
    top and bottom list (net, layer) straps from the diffusion outward.
    ties lists gate nets whose bar is joined to the strap of another net:
    {gate net: strap net}; the strap must be the first on that side. exits
    brings a gate bar out to a met2 pad past the "left" or "right" end, or
    past "both".
    """
    device: str
    w: int
    l: int
    regions: list
    gates: list
    region_side: dict
    gate_side: dict
    top: list
    bottom: list
    ties: dict = field(default_factory=dict)
    body: str = "B"
    full_bars: bool = False
    exits: dict = field(default_factory=dict)
    island_gap: int = ISLAND_GAP
    reserve: dict = field(default_factory=dict)


def layout_x(row):
    """x extents of every region, gate and diffusion island.

    A gate of None is a break: the diffusion stops and a new island starts.
    """
    regions, gates, islands = [], [], []
    x = start = 0
    last = len(row.regions) - 1
    for index in range(len(row.regions)):
        outer = index in (0, last) or row.gates[index - 1] is None or row.gates[index] is None
        width = SD_OUTER if outer else SD_INNER
        regions.append((x, x + width))
        x += width
        if index == last:
            break
        if row.gates[index] is None:
            islands.append((start, x))
            gates.append(None)
            x += row.island_gap
            start = x
        else:
            gates.append((x, x + row.l))
            x += row.l
    islands.append((start, x))
    return regions, gates, islands


def _bar_span(spans, minimum=BAR_MIN_LEN):
    x1, x2 = spans[0][0], spans[-1][1]
    shortfall = minimum - (x2 - x1)
    if shortfall > 0:
        # grow each end by half the shortfall, rounded up to the grid
        grow = snap_up((shortfall + 1) // 2)
        x1, x2 = x1 - grow, x2 + grow
    return x1, x2


def draw_row(d, row):
    """Draw a row with the diffusion's lower left at 0, 0.

    Returns a dict with the x extent of the content, the body band (to be
    drawn by the caller as a tap strip or a ring side), the devices, and the
    strap boxes.
    """
    spec = DEVICES[row.device]
    w = row.w
    if row.full_bars and "dummy" in row.gate_side.values():
        raise ValueError("full-width bars leave no room for dummy pads")
    regions, gates, islands = layout_x(row)
    diff_right = regions[-1][1]
    for x1, x2 in islands:
        d.rect("diff", x1, 0, x2, w)

    # region contacts with li1 and met1 columns
    columns = []
    for index, (x1, x2) in enumerate(regions):
        if index == 0:
            lx = x1 + R["licon.5c"]
        elif index == len(regions) - 1:
            lx = x2 - R["licon.5c"] - R["licon.1"]
        else:
            lx = x1 + R["licon.11"]
        licons(d, (lx, 0, lx + R["licon.1"], w), 0, R["licon.5c"])
        ly1 = R["licon.5c"] - R["li.5"]
        ly2 = w - R["licon.5c"] + R["li.5"]
        # lengthen a short column to keep li.6 with room to spare
        if (ly2 - ly1) * R["li.1"] < R["li.6"] + 12000:
            ly1, ly2 = ly1 - 40, ly2 + 40
        d.rect("li1", lx, ly1, lx + R["li.1"], ly2)
        mcons(d, (lx, ly1, lx + R["li.1"], ly2), 0, 0)
        centre = lx + R["licon.1"] // 2
        columns.append({"net": row.regions[index], "x1": centre - HALF_COLUMN,
                        "x2": centre + HALF_COLUMN, "y1": ly1 - R["m1.5"],
                        "y2": ly2 + R["m1.5"]})

    # gate fingers
    by_side = {"top": [], "bottom": [], "dummy": []}
    for span, net in zip(gates, row.gates):
        if net is not None:
            by_side[row.gate_side[net]].append((span, net))
    top_bar = (w + BAR_GAP, w + BAR_GAP + BAR_H)
    bottom_bar = (-BAR_GAP - BAR_H, -BAR_GAP)

    # dummy pads share the bottom bar zone, or sit below a bottom bar
    pad_zone = bottom_bar
    if by_side["bottom"]:
        pad_zone = (bottom_bar[0] - R["poly.2"] - BAR_H, bottom_bar[0] - R["poly.2"])
    for span, net in zip(gates, row.gates):
        if net is None:
            continue
        x1, x2 = span
        side = row.gate_side[net]
        if side == "top":
            d.rect("poly", x1, -R["poly.8"], x2, top_bar[1])
        elif side == "bottom":
            d.rect("poly", x1, bottom_bar[0], x2, w + R["poly.8"])
        else:
            d.rect("poly", x1, pad_zone[0], x2, w + R["poly.8"])

    content_x1, content_x2 = 0, diff_right
    bars = {}
    for side, (y1, y2) in (("top", top_bar), ("bottom", bottom_bar)):
        nets = []
        for span, net in by_side[side]:
            if net not in nets:
                nets.append(net)
        if len(nets) > 1:
            raise ValueError(f"one gate net a side: {nets} on the {side}")
        if not nets:
            continue
        spans = [span for span, _ in by_side[side]]
        if row.full_bars:
            spans = [span for span in gates if span is not None]
        gx1, gx2 = _bar_span(spans)
        d.rect("poly", gx1, y1, gx2, y2)
        cy1, cy2 = y1 + R["licon.8"], y2 - R["licon.8"]
        licons(d, (gx1, cy1, gx2, cy2), R["li.5"], 0)
        d.rect("li1", gx1, cy1, gx2, cy2)
        bars[side] = {"net": nets[0], "x1": gx1, "x2": gx2, "y1": cy1, "y2": cy2}
        content_x1, content_x2 = min(content_x1, gx1), max(content_x2, gx2)

    # dummy pads, tied down to the body band
    pads = []
    dummies = [span for span, _ in by_side["dummy"]]
    groups = []
    for span in dummies:
        if groups and span[0] - groups[-1][-1][1] <= SD_INNER:
            groups[-1].append(span)
        else:
            groups.append([span])
    for group in groups:
        px1, px2 = group[0][0], group[-1][1]
        if px2 - px1 < BAR_MIN_LEN:
            if px1 < diff_right / 2:
                px1 = px2 - BAR_MIN_LEN
            else:
                px2 = px1 + BAR_MIN_LEN
        px1, px2 = snap_down(px1), snap_up(px2)
        d.rect("poly", px1, pad_zone[0], px2, pad_zone[1])
        cy1, cy2 = pad_zone[0] + R["licon.8"], pad_zone[1] - R["licon.8"]
        licons(d, (px1, cy1, px2, cy2), R["li.5"], 0)
        pads.append((px1, cy1, px2, cy2))
        content_x1, content_x2 = min(content_x1, px1), max(content_x2, px2)

    # npc over each used bar zone, whole width
    for side, (y1, y2) in (("top", top_bar), ("bottom", (pad_zone[0], bottom_bar[1]))):
        if side in bars or (side == "bottom" and pads):
            d.rect("npc", content_x1 - 20, y1 - NPC_OVER_BAR, content_x2 + 20, y2 + NPC_OVER_BAR)

    # gate ties and exits: bar li1 out past the content to a via stack
    ties, exits = {}, {}
    right_x = content_x2 + 400
    left_x = content_x1 - 400 - R["ct.1"]
    for side, bar in bars.items():
        net = bar["net"]
        if net in row.ties:
            straps = row.top if side == "top" else row.bottom
            if straps[0][0] != row.ties[net] or straps[0][1] != "met2":
                raise ValueError(f"tie of {net} needs {row.ties[net]} first on met2")
            ends = ["right"]
        elif net in row.exits:
            ends = ["left", "right"] if row.exits[net] == "both" else [row.exits[net]]
        else:
            continue
        for where in ends:
            mx1 = right_x if where == "right" else left_x
            if where == "right":
                d.rect("li1", bar["x2"] - 10, bar["y1"], mx1 + R["li.1"], bar["y2"])
            else:
                d.rect("li1", mx1, bar["y1"], bar["x1"] + 10, bar["y2"])
            mcons(d, (mx1, bar["y1"], mx1 + R["ct.1"], bar["y2"]), 0, 0)
            cx = mx1 + R["ct.1"] // 2
            pad = (cx - 160, bar["y1"] - EXIT_PAD, cx + 160, bar["y2"] + EXIT_PAD)
            d.rect("met1", *pad)
            vias(d, pad, R["via.5a"], R["via.4a"])
            box = (cx - HALF_COLUMN, pad[1] - EXIT_BOX, cx + HALF_COLUMN, pad[3] + EXIT_BOX)
            if net in row.ties:
                ties[side] = box
            else:
                d.rect("met2", *box)
                exits.setdefault(net, {})[where] = box
            content_x1, content_x2 = min(content_x1, cx - 160), max(content_x2, cx + 160)

    # straps, outward from the diffusion
    strap_boxes = {}
    sx1 = min(c["x1"] for c in columns)
    sx2 = max(c["x2"] for c in columns)
    extents = {}
    for side, straps in (("top", row.top), ("bottom", row.bottom)):
        start = STRAP_START if side in bars else STRAP_START_NO_BAR
        offset = start
        for net, layer in straps:
            if side == "top":
                y1, y2 = w + offset, w + offset + STRAP_H
            else:
                y1, y2 = -offset - STRAP_H, -offset
            x2 = sx2
            if side in ties and net == row.ties.get(bars[side]["net"]):
                x2 = ties[side][2]
                tx1, ty1, tx2, ty2 = ties[side]
                if side == "top":
                    d.rect("met2", tx1, ty1, tx2, y2)
                else:
                    d.rect("met2", tx1, y1, tx2, ty2)
            d.rect(layer, sx1, y1, x2, y2)
            strap_boxes.setdefault(net, []).append((layer, side, (sx1, y1, x2, y2)))
            offset += STRAP_H + STRAP_GAP
        extents[side] = offset - STRAP_GAP if straps else start
        if row.reserve.get(side):
            extents[side] = max(extents[side], start + row.reserve[side])

    # columns up or down to their straps, with vias onto met2
    for column in columns:
        side = row.region_side[column["net"]]
        y1, y2 = column["y1"], column["y2"]
        for layer, strap_side, (bx1, by1, bx2, by2) in strap_boxes.get(column["net"], []):
            if side not in (strap_side, "both"):
                continue
            if strap_side == "top":
                y2 = max(y2, by2)
            else:
                y1 = min(y1, by1)
            if layer == "met2":
                vias(d, (column["x1"], by1, column["x2"], by2), R["via.4a"], R["m2.5"])
        d.rect("met1", column["x1"], y1, column["x2"], y2)

    # body band below the bottom straps and the dummy pads
    bottom_end = -extents["bottom"] if row.bottom or row.reserve.get("bottom") else 0
    body_top = min(bottom_end - BODY_GAP, pad_zone[1] - BODY_FROM_PAD)
    body_top = snap_down(body_top)
    for px1, cy1, px2, cy2 in pads:
        d.rect("li1", px1, body_top, px2, cy2)

    # devices, one a finger
    devices = []
    for index, net in enumerate(row.gates):
        if net is None:
            continue
        left, right = row.regions[index], row.regions[index + 1]
        drain, source = (right, left) if left == "S" else (left, right)
        devices.append(Device(f"M{index + 1}", spec["model"], (drain, net, source, row.body),
                              {"w": w / 1000, "l": row.l / 1000}))

    return {"x": (content_x1, content_x2), "diff_right": diff_right,
            "body": (body_top - BODY_H, body_top), "top": w + extents["top"],
            "devices": devices, "straps": strap_boxes, "bars": bars,
            "columns": [(c["x1"] + c["x2"]) // 2 for c in columns], "exits": exits}


def implants(d, device, diff_right, w, body=None):
    """Implants, well and threshold layers of a row; body is the tap band box."""
    spec = DEVICES[device]
    enc = R["nsd.5a"]
    polarity = spec["polarity"]
    d.rect(IMPLANT[polarity], -enc, -enc, diff_right + enc, w + enc)
    if spec.get("implant") == "lvtn":
        encl = R["lvtn.4b"]
        d.rect("lvtn", -encl, -encl, diff_right + encl, w + encl)
    if polarity == "p":
        encw = R["difftap.8"]
        bottom = body[1] - BODY_H if body else -encw
        d.rect("nwell", -encw, min(bottom - encw, -encw), diff_right + encw, w + encw)


def tap_frame(d, kind, x1, x2, bottom, top):
    """Tap bands below and above a row, joined on met1 past both ends.

    Two bands let a finger reach about twice as wide within LU.2 and LU.3
    as one, and the met1 ties keep the upper band on the body net without
    leaning on the substrate or the well.
    """
    x1 -= R["m1.2"] + TIE_W
    x2 += R["m1.2"] + TIE_W
    for y1, y2 in (bottom, top):
        tap_band(d, kind, x1, x2, y1, y2)
    for tx1, tx2 in ((x1, x1 + TIE_W), (x2 - TIE_W, x2)):
        d.rect("met1", tx1, bottom[0], tx2, top[1])

    # one n-well over both bands and the row between
    if kind == "n":
        encw = R["difftap.10"]
        d.rect("nwell", x1 - encw, bottom[0] - encw, x2 + encw, top[1] + encw)
    return x1, x2

