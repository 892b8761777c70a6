"""One diffusion row of gate fingers with its straps"""

from dataclasses import dataclass, field
from typing import NamedTuple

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
EXIT_HALF = R["via.1a"] // 2 + R["via.5a"]    # half the pad's width
EXIT_GAP = 400                                # from the content to an exit's mcons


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


class Strap(NamedTuple):
    """A strap of one net on the "top" or "bottom" side of a row."""
    layer: str
    side: str
    box: tuple[int, int, int, int]


@dataclass
class DrawnRow:
    """What draw_row drew, in the row's own coordinates.

    x is the x extent of the content: diffusion, bars, dummy pads and gate
    exits. body is the y extent of the band left below the row for the
    caller's tap strip or ring side, and top the y of the outer edge of the
    top straps. columns holds the x centre of each region's met1 column,
    straps each net's straps, and exits each exiting gate net's met2 boxes
    at its "left" and "right" ends.
    """
    x: tuple[int, int]
    diff_right: int
    body: tuple[int, int]
    top: int
    devices: list[Device]
    straps: dict[str, list[Strap]]
    columns: list[int]
    exits: dict[str, dict[str, tuple[int, int, int, int]]]

    def strap(self, net, side):
        """The first strap of net on a side."""
        return next(strap for strap in self.straps[net] if strap.side == side)

    def body_band(self):
        """The body band's box, as wide as the content."""
        return self.x[0], self.body[0], self.x[1], self.body[1]


class Column(NamedTuple):
    """A region's met1 column: its net, x centre and y extent over the contacts."""
    net: str
    centre: int
    y1: int
    y2: int


class Bar(NamedTuple):
    """A gate bar's net and the box of its contacts and li1."""
    net: str
    x1: int
    y1: int
    x2: int
    y2: int


class Zones(NamedTuple):
    """y extents of the top bar, the bottom bar and the dummy pads."""
    top: tuple[int, int]
    bottom: tuple[int, int]
    pads: tuple[int, int]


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


def draw_row(d, row):
    """Draw a row with the diffusion's lower left at 0, 0."""
    if row.full_bars and "dummy" in row.gate_side.values():
        raise ValueError("full-width bars leave no room for dummy pads")
    regions, gates, islands = layout_x(row)
    diff_right = regions[-1][1]

    # draw the diffusion and contact its regions
    for x1, x2 in islands:
        d.rect("diff", x1, 0, x2, row.w)
    columns = region_columns(d, row, regions)

    # draw the fingers, their bars and dummy pads, and npc over them
    fingers = fingers_by_side(row, gates)
    zones = bar_zones(row, fingers)
    gate_fingers(d, row, gates, zones)
    bars = gate_bars(d, row, gates, fingers, zones)
    pads = dummy_pads(d, fingers, zones, diff_right)
    content = outermost([(0, diff_right)] + [(bar.x1, bar.x2) for bar in bars.values()]
                        + [(pad[0], pad[2]) for pad in pads])
    cover_npc(d, content, zones, "top" in bars, "bottom" in bars or bool(pads))

    # bring tied and exiting bars out past the content
    ties, exits, stacks = gate_exits(d, row, bars, content)
    content = outermost([content] + stacks)

    # strap the columns, and leave the body band below
    straps, extents = draw_straps(d, row, columns, bars, ties)
    join_columns(d, row, columns, straps)
    body = body_band(d, row, extents["bottom"], zones, pads)
    return DrawnRow(x=content, diff_right=diff_right, body=body, top=row.w + extents["top"],
                    devices=row_devices(row), straps=straps, columns=[column.centre for column in columns],
                    exits=exits)


def outermost(spans):
    """The x extent of (x1, x2) spans."""
    return min(x1 for x1, _ in spans), max(x2 for _, x2 in spans)


def region_columns(d, row, regions):
    """Contact every source and drain region on li1 up to its met1 column."""
    columns = []
    last = len(regions) - 1
    for index, (x1, x2) in enumerate(regions):
        if index == 0:
            lx = x1 + R["licon.5c"]
        elif index == last:
            lx = x2 - R["licon.5c"] - R["licon.1"]
        else:
            lx = x1 + R["licon.11"]
        licons(d, (lx, 0, lx + R["licon.1"], row.w), 0, R["licon.5c"])
        ly1 = R["licon.5c"] - R["li.5"]
        ly2 = row.w - R["licon.5c"] + R["li.5"]

        # lengthen a short column to keep li.6 with room to spare
        if (ly2 - ly1) * R["li.1"] < R["li.6"] + 12000:
            ly1, ly2 = ly1 - 40, ly2 + 40
        d.rect("li1", lx, ly1, lx + R["li.1"], ly2)
        mcons(d, (lx, ly1, lx + R["li.1"], ly2), 0, 0)
        columns.append(Column(row.regions[index], lx + R["licon.1"] // 2, ly1 - R["m1.5"], ly2 + R["m1.5"]))
    return columns


def fingers_by_side(row, gates):
    """(span, net) of every finger, under its gate's side: top, bottom or dummy."""
    fingers = {"top": [], "bottom": [], "dummy": []}
    for span, net in zip(gates, row.gates):
        if net is not None:
            fingers[row.gate_side[net]].append((span, net))
    return fingers


def bar_zones(row, fingers):
    """Bars stand BAR_GAP off the diffusion; dummy pads share the bottom
    bar's zone, or sit below a bottom bar."""
    top = (row.w + BAR_GAP, row.w + BAR_GAP + BAR_H)
    bottom = (-BAR_GAP - BAR_H, -BAR_GAP)
    pads = bottom
    if fingers["bottom"]:
        pads = (bottom[0] - R["poly.2"] - BAR_H, bottom[0] - R["poly.2"])
    return Zones(top, bottom, pads)


def gate_fingers(d, row, gates, zones):
    """Run each finger's poly from its end-cap across the diffusion to its bar or pad."""
    for span, net in zip(gates, row.gates):
        if net is None:
            continue
        side = row.gate_side[net]
        if side == "top":
            y1, y2 = -R["poly.8"], zones.top[1]
        else:
            y1, y2 = (zones.bottom if side == "bottom" else zones.pads)[0], row.w + R["poly.8"]
        d.rect("poly", span[0], y1, span[1], y2)


def contacted_poly(d, x1, x2, zone):
    """A poly bar or pad across a zone with licons along it; returns the contacts' box."""
    y1, y2 = zone
    d.rect("poly", x1, y1, x2, y2)
    box = (x1, y1 + R["licon.8"], x2, y2 - R["licon.8"])
    licons(d, box, R["li.5"], 0)
    return box


def _bar_span(spans, minimum=BAR_MIN_LEN):
    x1, x2 = spans[0][0], spans[-1][1]
    shortfall = minimum - (x2 - x1)
    if shortfall > 0:
        # grow each end by half the shortfall, rounded up to the grid
        grow = snap_up((shortfall + 1) // 2)
        x1, x2 = x1 - grow, x2 + grow
    return x1, x2


def gate_bars(d, row, gates, fingers, zones):
    """Join the fingers of each side's one gate net on a bar with li1 over its licons."""
    bars = {}
    for side, zone in (("top", zones.top), ("bottom", zones.bottom)):
        nets = list(dict.fromkeys(net for _, net in fingers[side]))
        if len(nets) > 1:
            raise ValueError(f"one gate net a side: {nets} on the {side}")
        if not nets:
            continue
        spans = [span for span, _ in fingers[side]]
        if row.full_bars:
            spans = [span for span in gates if span is not None]
        box = contacted_poly(d, *_bar_span(spans), zone)
        d.rect("li1", *box)
        bars[side] = Bar(nets[0], *box)
    return bars


def dummy_pads(d, fingers, zones, diff_right):
    """Contacted pads under each group of neighbouring dummy fingers.

    A pad shorter than a bar grows outward, away from the row's middle.
    """
    groups = []
    for span, _ in fingers["dummy"]:
        if groups and span[0] - groups[-1][-1][1] <= SD_INNER:
            groups[-1].append(span)
        else:
            groups.append([span])
    pads = []
    for group in groups:
        x1, x2 = group[0][0], group[-1][1]
        if x2 - x1 < BAR_MIN_LEN:
            if x1 < diff_right / 2:
                x1 = x2 - BAR_MIN_LEN
            else:
                x2 = x1 + BAR_MIN_LEN
        pads.append(contacted_poly(d, snap_down(x1), snap_up(x2), zones.pads))
    return pads


def cover_npc(d, content, zones, top, bottom):
    """npc over the used bar zones, the whole content wide."""
    x1, x2 = content
    if top:
        d.rect("npc", x1 - 20, zones.top[0] - NPC_OVER_BAR, x2 + 20, zones.top[1] + NPC_OVER_BAR)
    if bottom:
        d.rect("npc", x1 - 20, zones.pads[0] - NPC_OVER_BAR, x2 + 20, zones.bottom[1] + NPC_OVER_BAR)


def gate_exits(d, row, bars, content):
    """Run tied and exiting bars' li1 out past the content to a via stack up to met2.

    Returns the met2 boxes of the ties by side and of the exits by net and
    end, and the x extent of every stack's met1 pad.
    """
    ties, exits, stacks = {}, {}, []
    for side, bar in bars.items():
        if bar.net in row.ties:
            straps = row.top if side == "top" else row.bottom
            if straps[0][0] != row.ties[bar.net] or straps[0][1] != "met2":
                raise ValueError(f"tie of {bar.net} needs {row.ties[bar.net]} first on met2")
            ends = ["right"]
        elif bar.net in row.exits:
            ends = ["left", "right"] if row.exits[bar.net] == "both" else [row.exits[bar.net]]
        else:
            continue
        for end in ends:
            cx, box = exit_stack(d, bar, content, end)
            if bar.net in row.ties:
                ties[side] = box
            else:
                d.rect("met2", *box)
                exits.setdefault(bar.net, {})[end] = box
            stacks.append((cx - EXIT_HALF, cx + EXIT_HALF))
    return ties, exits, stacks


def exit_stack(d, bar, content, end):
    """A bar's li1 run to mcons EXIT_GAP past the content's end, a met1 pad
    with vias over them; returns the stack's x centre and its met2 box."""
    if end == "right":
        mx1 = content[1] + EXIT_GAP
        d.rect("li1", bar.x2 - 10, bar.y1, mx1 + R["li.1"], bar.y2)
    else:
        mx1 = content[0] - EXIT_GAP - R["ct.1"]
        d.rect("li1", mx1, bar.y1, bar.x1 + 10, bar.y2)
    mcons(d, (mx1, bar.y1, mx1 + R["ct.1"], bar.y2), 0, 0)
    cx = mx1 + R["ct.1"] // 2
    pad = (cx - EXIT_HALF, bar.y1 - EXIT_PAD, cx + EXIT_HALF, bar.y2 + EXIT_PAD)
    d.rect("met1", *pad)
    vias(d, pad, R["via.5a"], R["via.4a"])
    return cx, (cx - HALF_COLUMN, pad[1] - EXIT_BOX, cx + HALF_COLUMN, pad[3] + EXIT_BOX)


def draw_straps(d, row, columns, bars, ties):
    """Straps of each side, outward from the diffusion, across every column.

    A tie's strap runs on to its met2 box, joined to it. Returns the straps
    by net and how far each side's straps reach from the diffusion.
    """
    x1 = min(column.centre for column in columns) - HALF_COLUMN
    x2 = max(column.centre for column in columns) + HALF_COLUMN
    straps, extents = {}, {}
    for side, listed in (("top", row.top), ("bottom", row.bottom)):
        start = STRAP_START if side in bars else STRAP_START_NO_BAR
        offset = start
        for net, layer in listed:
            if side == "top":
                y1, y2 = row.w + offset, row.w + offset + STRAP_H
            else:
                y1, y2 = -offset - STRAP_H, -offset
            right = x2
            if side in ties and net == row.ties.get(bars[side].net):
                tx1, ty1, right, ty2 = ties[side]
                if side == "top":
                    d.rect("met2", tx1, ty1, right, y2)
                else:
                    d.rect("met2", tx1, y1, right, ty2)
            d.rect(layer, x1, y1, right, y2)
            straps.setdefault(net, []).append(Strap(layer, side, (x1, y1, right, y2)))
            offset += STRAP_H + STRAP_GAP
        extents[side] = offset - STRAP_GAP if listed else start
        if row.reserve.get(side):
            extents[side] = max(extents[side], start + row.reserve[side])
    return straps, extents


def join_columns(d, row, columns, straps):
    """Run each column's met1 to its net's straps on its side, with vias onto met2."""
    for column in columns:
        side = row.region_side[column.net]
        x1, x2 = column.centre - HALF_COLUMN, column.centre + HALF_COLUMN
        y1, y2 = column.y1, column.y2
        for strap in straps.get(column.net, []):
            if side not in (strap.side, "both"):
                continue
            _, by1, _, by2 = strap.box
            if strap.side == "top":
                y2 = max(y2, by2)
            else:
                y1 = min(y1, by1)
            if strap.layer == "met2":
                vias(d, (x1, by1, x2, by2), R["via.4a"], R["m2.5"])
        d.rect("met1", x1, y1, x2, y2)


def body_band(d, row, bottom_extent, zones, pads):
    """The band below the bottom straps and the dummy pads, with each pad's
    li1 run down to it; returns its y extent."""
    bottom_end = -bottom_extent if row.bottom or row.reserve.get("bottom") else 0
    top = snap_down(min(bottom_end - BODY_GAP, zones.pads[1] - BODY_FROM_PAD))
    for px1, _, px2, py2 in pads:
        d.rect("li1", px1, top, px2, py2)
    return top - BODY_H, top


def row_devices(row):
    """One device a finger; the region on S is its source, the other its drain."""
    model = DEVICES[row.device]["model"]
    devices = []
    for index, net in enumerate(row.gates):
        if net is None:
            continue
        left, right = row.regions[index], row.regions[index + 1]
        drain, source = (right, left) if left == "S" else (left, right)
        devices.append(Device(f"M{index + 1}", model, (drain, net, source, row.body),
                              {"w": row.w / 1000, "l": row.l / 1000}))
    return devices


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
        bottom = body[0] if body else -encw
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

