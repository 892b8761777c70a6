"""MOS finger arrays"""

from ..draw import Drawing, licons, mcons
from ..tech import DEVICES, RULES, check_kit
from .base import Device, ParameterError, Primitive, count, fmt_um, length_nm

R = RULES

# Inner and outer source/drain region widths
SD_INNER = 2 * R["licon.11"] + R["licon.1"]
SD_OUTER = R["licon.11"] + R["licon.1"] + R["licon.5c"]

# Vertical plan above the diffusion top (W) and below its bottom (0)
GATE_BAR_GAP = 340          # dummy end-cap to gate bar keeps poly.2
GATE_BAR_H = R["licon.1"] + 2 * R["licon.8"]
BAR_MIN_LEN = R["licon.1"] + 2 * R["li.5"] + 10
STRAP_H = 260
DUMMY_BAR_TOP = -190
TAP_TOP = -700              # below the source strap; keeps licon.9 to the dummy bars
TAP_H = R["licon.1"] + 2 * R["licon.5c"]

MAX_FINGERS = 200
MAX_DUMMIES = 4


def check_params(device, w, l, nf, dummies):
    """Refuse a size that the kit or the library does not allow."""
    if device not in DEVICES:
        raise ParameterError(
            f"device {device!r} is not one of {', '.join(DEVICES)} (library)")
    spec = DEVICES[device]
    w_nm = length_nm(w, "w", spec["min_w"], "difftap.2")
    l_nm = length_nm(l, "l", spec["min_l"], spec["min_l_rule"])
    count(nf, "nf", 1, MAX_FINGERS)
    count(dummies, "dummies", 0, MAX_DUMMIES)
    return spec, w_nm, l_nm


def cell_name(device, w_nm, l_nm, nf, dummies, ring=None):
    kind = {"nfet_01v8": "nfet", "pfet_01v8": "pfet", "pfet_01v8_lvt": "pfetlvt"}[device]
    name = f"sb_{kind}_w{fmt_um(w_nm)}_l{fmt_um(l_nm)}_nf{nf}"
    if dummies:
        name += f"_d{dummies}"
    if ring:
        name += "_ring"
    return name


def region_nets(nf, dummies):
    """Net of each source/drain region, left to right, and of each gate."""
    active = ["S" if i % 2 == 0 else "D" for i in range(nf + 1)]
    left = ["S"] * dummies
    right = [active[-1]] * dummies
    gates = ["B"] * dummies + ["G"] * nf + ["B"] * dummies
    return left + active + right, gates


def draw_mos(d, device, w_nm, l_nm, nf, dummies, tap=True):
    """Draw the array into Drawing d with the diffusion's lower left at 0, 0.

    With tap=False the tap strip is left to a guard ring drawn over the same
    band. Returns the x extent of the cell's content and the devices drawn.
    """
    spec = DEVICES[device]
    polarity = spec["polarity"]
    regions, gates = region_nets(nf, dummies)
    pitch = SD_INNER + l_nm

    # region and gate x positions
    xs = []
    x = 0
    for index in range(len(regions)):
        width = SD_OUTER if index in (0, len(regions) - 1) else SD_INNER
        xs.append((x, x + width))
        x += width + l_nm
    diff_right = xs[-1][1]
    gate_x = [(xs[i][1], xs[i][1] + l_nm) for i in range(len(gates))]

    # diffusion
    d.rect("diff", 0, 0, diff_right, w_nm)

    # region contacts, li1 and met1 columns
    columns = {"D": [], "S": []}
    for index, (x1, x2) in enumerate(xs):
        if index == 0:
            lx = x1 + R["licon.5c"]
        elif index == len(xs) - 1:
            lx = x2 - R["licon.5c"] - R["licon.1"]
        else:
            lx = x1 + R["licon.11"]
        box = (lx, 0, lx + R["licon.1"], w_nm)
        licons(d, box, 0, R["licon.5c"])
        ly1 = R["licon.5c"] - R["li.5"]
        ly2 = w_nm - R["licon.5c"] + R["li.5"]
        if (ly2 - ly1) * R["li.1"] < R["li.6"] + 12000:
            ly1, ly2 = ly1 - 40, ly2 + 40
        d.rect("li1", lx, ly1, lx + R["li.1"], ly2)
        mcons(d, (lx, ly1, lx + R["li.1"], ly2), 0, 0)
        columns[regions[index]].append((lx - R["m1.4"], lx + R["ct.1"] + R["m1.4"],
                                        ly1 - R["m1.5"], ly2 + R["m1.5"]))

    # gates
    active = [gate_x[i] for i, net in enumerate(gates) if net == "G"]
    bar_bottom = w_nm + GATE_BAR_GAP
    bar_top = bar_bottom + GATE_BAR_H
    for (x1, x2), net in zip(gate_x, gates):
        if net == "G":
            d.rect("poly", x1, -R["poly.8"], x2, bar_top)
        else:
            d.rect("poly", x1, DUMMY_BAR_TOP - GATE_BAR_H, x2, w_nm + R["poly.8"])

    # gate bar with its contacts on li1
    gx1, gx2 = active[0][0], active[-1][1]
    if gx2 - gx1 < BAR_MIN_LEN:
        grow = -(-(BAR_MIN_LEN - (gx2 - gx1)) // 10) * 5
        gx1, gx2 = gx1 - grow, gx2 + grow
    d.rect("poly", gx1, bar_bottom, gx2, bar_top)
    cy1 = bar_bottom + R["licon.8"]
    cy2 = cy1 + R["licon.1"]
    licons(d, (gx1, cy1, gx2, cy2), R["li.5"], 0)
    d.rect("li1", gx1, cy1, gx2, cy2)
    d.rect("npc", gx1 - 20, cy1 - R["licon.15"], gx2 + 20, cy2 + R["licon.15"])
    d.label("li1", "G", gx1, cy1, gx2, cy2)

    # dummy gate bars tied to the tap on li1
    cell_x1, cell_x2 = min(0, gx1), max(diff_right, gx2)
    if dummies:
        left = gate_x[:dummies]
        right = gate_x[-dummies:]
        for group, outward in ((left, -1), (right, 1)):
            bx1, bx2 = group[0][0], group[-1][1]
            if bx2 - bx1 < BAR_MIN_LEN:
                if outward < 0:
                    bx1 = bx2 - BAR_MIN_LEN
                else:
                    bx2 = bx1 + BAR_MIN_LEN
            bx1 -= bx1 % 5
            bx2 += (-bx2) % 5
            top = DUMMY_BAR_TOP
            bottom = top - GATE_BAR_H
            d.rect("poly", bx1, bottom, bx2, top)
            c2 = top - R["licon.8"]
            c1 = c2 - R["licon.1"]
            licons(d, (bx1, c1, bx2, c2), R["li.5"], 0)
            d.rect("li1", bx1, TAP_TOP, bx2, c2)
            d.rect("npc", bx1 - 20, c1 - R["licon.15"], bx2 + 20, c2 + R["licon.15"])
            cell_x1, cell_x2 = min(cell_x1, bx1), max(cell_x2, bx2)

    # drain strap above the gate bar, source strap below the diffusion
    d_y1 = bar_top + 90
    d_y2 = d_y1 + STRAP_H
    s_y2 = -270
    s_y1 = s_y2 - STRAP_H
    for net, (y1, y2) in {"D": (d_y1, d_y2), "S": (s_y1, s_y2)}.items():
        cols = columns[net]
        for x1, x2, c1, c2 in cols:
            if net == "D":
                d.rect("met1", x1, c1, x2, y2)
            else:
                d.rect("met1", x1, y1, x2, c2)
        sx1, sx2 = cols[0][0], cols[-1][1]
        d.rect("met1", sx1, y1, sx2, y2)
        d.label("met1", net, sx1, y1, sx2, y2)

    # substrate or well tap with li1 and met1
    tx1, tx2 = cell_x1, cell_x2
    ty2 = TAP_TOP
    ty1 = ty2 - TAP_H
    if tap:
        d.rect("tap", tx1, ty1, tx2, ty2)
        licons(d, (tx1, ty1, tx2, ty2), R["licon.7"], R["licon.5c"])
        d.rect("li1", tx1, ty1, tx2, ty2)
        mcons(d, (tx1, ty1, tx2, ty2), R["licon.7"], 0)
        d.rect("met1", tx1, ty1, tx2, ty2)
        d.label("met1", "B", tx1, ty1, tx2, ty2)

    # implants, well and threshold adjust
    enc = R["nsd.5a"]
    body, well_tap = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")
    d.rect(body, -enc, -enc, diff_right + enc, w_nm + enc)
    if tap:
        d.rect(well_tap, tx1 - enc, ty1 - enc, tx2 + enc, ty2 + enc)
    if polarity == "p":
        encw = R["difftap.8"]
        d.rect("nwell", tx1 - encw, ty1 - encw, tx2 + encw, w_nm + encw)
    if spec.get("implant") == "lvtn":
        encl = R["lvtn.4b"]
        d.rect("lvtn", -encl, -encl, diff_right + encl, w_nm + encl)

    # devices, one a finger; dummies are drawn and listed too
    devices = []
    for index, net in enumerate(gates):
        left_net, right_net = regions[index], regions[index + 1]
        if net == "G":
            drain, source = (right_net, left_net) if left_net == "S" else (left_net, right_net)
        else:
            drain, source = left_net, right_net
        devices.append(Device(f"M{index + 1}", spec["model"], (drain, net, source, "B"),
                              {"w": w_nm / 1000, "l": l_nm / 1000}))
    return (tx1, tx2), devices


def mos(device, w, l, nf=1, dummies=0, name=None, kit="sky130"):
    """A finger array of one kit device with its own tap.

    w and l are the finger width and gate length in um, nf the number of
    active fingers and dummies the number of dummy fingers at each end.
    """
    check_kit(kit)
    spec, w_nm, l_nm = check_params(device, w, l, nf, dummies)
    name = name or cell_name(device, w_nm, l_nm, nf, dummies)
    d = Drawing(name)
    extent, devices = draw_mos(d, device, w_nm, l_nm, nf, dummies)
    return Primitive(name=name, family="mos", drawing=d, ports=["D", "G", "S", "B"],
                     devices=devices,
                     params={"device": device, "w": w, "l": l, "nf": nf, "dummies": dummies})
