"""Transmission-gate chopper"""

import klayout.db as db

from ..draw import Drawing, cuts
from ..tech import DEVICES, RULES, check_kit
from .base import ParameterError, Primitive, fmt_um, length_nm
from .row import BAR_GAP, BAR_H, Row, draw_row, implants, tap_band

R = RULES

# gap between the n and p bar zones keeps npc.2
BAR_ZONE_GAP = 500
SPINE_W = R["via2.1a"] + 2 * R["m3.4"] + 70
SPINE_OFFSET = 700
PORTS = ["IP", "IN", "OP", "ON", "PH1", "PH1B", "PH2", "PH2B", "VDD", "VSS"]


def switch_row(device, w_nm, l_nm, phase1, phase2, straps, body):
    """Two islands of two switches each, mirror images of one another.

    Left island: OP -phase1- IP -phase2- ON; right island: ON -phase1- IN
    -phase2- OP. IP and IN leave on top, OP and ON on met2 straps below, and
    both gate bars run the full width so every signal column crosses the
    same clock bar.
    """
    return Row(device=device, w=w_nm, l=l_nm,
               regions=["OP", "IP", "ON", "ON", "IN", "OP"],
               gates=[phase1, phase2, None, phase1, phase2],
               region_side={"IP": "top", "IN": "top", "OP": "bottom", "ON": "bottom"},
               gate_side={phase1: "top", phase2: "bottom"},
               top=[], bottom=[(net, "met2") for net in straps], body=body, full_bars=True)


def via2_stack(d, box):
    cuts(d, "via2", box, R["via2.1a"], R["via2.2"], R["via2.4a"], R["via2.4"] + 20)


def chopper(wn, wp, l=0.35, name=None, kit="sky130"):
    """A differential chopper: PH1 passes IP to OP and IN to ON, PH2 crosses
    them. Each switch is an nfet_01v8 of wn and a pfet_01v8_lvt of wp, both
    of length l; PH1B and PH2B are the complements."""
    check_kit(kit)
    n_spec, p_spec = DEVICES["nfet_01v8"], DEVICES["pfet_01v8_lvt"]
    wn_nm = length_nm(wn, "wn", n_spec["min_w"], "difftap.2")
    wp_nm = length_nm(wp, "wp", p_spec["min_w"], "difftap.2")
    l_nm = length_nm(l, "l", p_spec["min_l"], "poly.1b")
    if wn_nm > 20000 or wp_nm > 20000:
        raise ParameterError("wn and wp must be at most 20 um (library: one finger a switch)")
    name = name or f"sb_chopper_wn{fmt_um(wn_nm)}_wp{fmt_um(wp_nm)}_l{fmt_um(l_nm)}"
    d = Drawing(name)

    # n row at the bottom, straps OP then ON below it
    n_drawn = draw_row(d, switch_row("nfet_01v8", wn_nm, l_nm, "PH1", "PH2",
                                     ["OP", "ON"], "VSS"))
    x1, x2 = n_drawn["x"]
    tap_band(d, "p", x1, x2, *n_drawn["body"], "VSS")
    implants(d, "nfet_01v8", n_drawn["diff_right"], wn_nm, n_drawn["body"])

    # p row drawn apart, straps ON then OP, turned over above the n row
    p = Drawing(name + "_p")
    p_drawn = draw_row(p, switch_row("pfet_01v8_lvt", wp_nm, l_nm, "PH1B", "PH2B",
                                     ["ON", "OP"], "VDD"))
    tap_band(p, "n", *p_drawn["x"], *p_drawn["body"], "VDD")
    implants(p, "pfet_01v8_lvt", p_drawn["diff_right"], wp_nm, p_drawn["body"])
    shift = wn_nm + wp_nm + 2 * (BAR_GAP + BAR_H) + BAR_ZONE_GAP
    flip = db.Trans(db.Trans.M0, db.Vector(0, shift))
    d.place(p, flip)

    def flipped(box):
        bx1, by1, bx2, by2 = box
        return bx1, shift - by2, bx2, shift - by1

    # IP and IN: one met1 column from the n region to the p region
    columns = {}
    for index, net in enumerate(["OP", "IP", "ON", "ON", "IN", "OP"]):
        if net in ("IP", "IN"):
            columns[net] = index
    for net, index in columns.items():
        cx = _column_x(n_drawn, index)
        y1 = wn_nm
        y2 = shift - wp_nm
        d.rect("met1", cx - 130, y1, cx + 130, y2)
        mid = (y1 + y2) // 2 // 5 * 5
        d.label("met1", net, cx - 130, mid - 130, cx + 130, mid + 130)

    # OP and ON: met3 spines at the left and right joining n and p straps
    xs = {"OP": x1 - SPINE_OFFSET, "ON": x2 + SPINE_OFFSET}
    for net, spine_x in xs.items():
        n_box = n_drawn["straps"][net][0][2]
        p_box = flipped(p_drawn["straps"][net][0][2])
        ends = []
        for sx1, sy1, sx2, sy2 in (n_box, p_box):
            if net == "OP":
                d.rect("met2", spine_x - SPINE_W // 2, sy1, sx1 + 10, sy2)
            else:
                d.rect("met2", sx2 - 10, sy1, spine_x + SPINE_W // 2, sy2)
            via2_stack(d, (spine_x - SPINE_W // 2, sy1, spine_x + SPINE_W // 2, sy2))
            ends.append((sy1, sy2))
        y1 = min(e[0] for e in ends) - 10
        y2 = max(e[1] for e in ends) + 10
        d.rect("met3", spine_x - SPINE_W // 2, y1, spine_x + SPINE_W // 2, y2)
        mid = (y1 + y2) // 2 // 5 * 5
        d.label("met3", net, spine_x - SPINE_W // 2, mid - 200, spine_x + SPINE_W // 2, mid + 200)

    # clock bars
    for drawn, transform in ((n_drawn, None), (p_drawn, flipped)):
        for bar in drawn["bars"].values():
            box = (bar["x1"], bar["y1"], bar["x2"], bar["y2"])
            if transform:
                box = transform(box)
            d.label("li1", bar["net"], *box)

    devices = []
    for prefix, drawn in (("N", n_drawn), ("P", p_drawn)):
        for device in drawn["devices"]:
            device.name = f"M{prefix}{device.name[1:]}"
            devices.append(device)
    return Primitive(name=name, family="chopper", drawing=d, ports=list(PORTS),
                     devices=devices,
                     params={"wn": wn, "wp": wp, "l": l})


def _column_x(drawn, index):
    """Centre x of a region's contact column."""
    return drawn["columns"][index]
