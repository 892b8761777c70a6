"""Transmission-gate chopper"""

import klayout.db as db

from ..draw import SPINE_W, Drawing, half_on_grid, via2_stack, vias
from ..tech import RULES, body_kind, check_kit
from . import pins
from .base import DRAWN, Limit, Primitive, check_limits, fmt_um
from .guard import tap_band
from .mos import REACH_RULE, check_reach
from .row import (BAR_GAP, BAR_H, EXIT_REACH, HALF_COLUMN, NPC_OVER_BAR, STRAP_GAP, STRAP_H, STRAP_START, Row,
                  draw_row, implants)

R = RULES

LIMITS = (
    Limit("wn", "difftap.2", low=R["difftap.2"]),
    Limit("wn", REACH_RULE, high=DRAWN),
    Limit("wp", "difftap.2", low=R["difftap.2"]),
    Limit("wp", REACH_RULE, high=DRAWN),
    Limit("l", "poly.1b, for the pfet_01v8_lvt switch", low=R["poly.1b"]),
)

# The n and p bar zones stand apart by npc.2 between their npc at least,
# and far enough that the IP and IN pins run out between the two rows'
# clock exits with m2.2 to each.
EXIT_TOP = BAR_GAP + BAR_H - R["licon.8"] + EXIT_REACH
BAR_ZONE_GAP = max(R["npc.2"] + 2 * NPC_OVER_BAR, 2 * EXIT_TOP + 2 * R["m2.2"] + STRAP_H - 2 * (BAR_GAP + BAR_H))
# the islands stand apart to leave room for the output crossover
GAP = 1200
JOG_W = 260
JOG_CLEAR = JOG_W // 2 + R["m2.2"] + 10
SPINE_OFFSET = 700
PORTS = ["IP", "IN", "OP", "ON", "PH1", "PH1B", "PH2", "PH2B", "VDD", "VSS"]
REGIONS = ["OP", "IP", "ON", "OP", "IN", "ON"]

# output strap levels below the row: A nearer, B farther
LEVEL_A = (-STRAP_START - STRAP_H, -STRAP_START)
LEVEL_B = (LEVEL_A[0] - STRAP_GAP - STRAP_H, LEVEL_A[0] - STRAP_GAP)


def switch_row(device, w_nm, l_nm, phase1, phase2, body):
    """Two islands of two switches, OP -1- IP -2- ON and OP -2- IN -1- ON.

    The row is its own mirror image with IP and IN, and OP and ON, swapped,
    while each phase keeps its place: every input and every output sees the
    same diffusion, the same clock bar and the same wiring as its twin.
    """
    return Row(device=device, w=w_nm, l=l_nm, regions=list(REGIONS),
               gates=[phase1, phase2, None, phase2, phase1],
               region_side={"IP": "top", "IN": "top", "OP": "bottom", "ON": "bottom"},
               gate_side={phase1: "top", phase2: "bottom"},
               top=[], bottom=[], body=body, full_bars=True, island_gap=GAP,
               reserve={"bottom": 2 * STRAP_H + STRAP_GAP}, exits={phase1: "both", phase2: "both"})


def outputs(d, drawn, spine_left, spine_right):
    """OP and ON straps of one row, crossing once at the centre.

    OP takes level A on the left and level B on the right, ON the other way
    round; OP hops over ON's met2 jog on met3. Returns the level A ends that
    the spines join.
    """
    columns = drawn.columns
    centre = half_on_grid(columns[2] + columns[3])
    a1, a2 = LEVEL_A
    b1, b2 = LEVEL_B

    # columns down to their level, with a via onto the strap
    for index, net in enumerate(REGIONS):
        if net not in ("OP", "ON"):
            continue
        y1, y2 = LEVEL_A if index in (0, 5) else LEVEL_B
        x = columns[index]
        d.rect("met1", x - HALF_COLUMN, y1, x + HALF_COLUMN, 0)
        vias(d, (x - HALF_COLUMN, y1, x + HALF_COLUMN, y2), R["via.4a"], R["m2.5"])

    # level A: OP from the left spine, ON to the right spine
    op_a = (spine_left - SPINE_W // 2, a1, centre - JOG_CLEAR, a2)
    on_a = (centre - JOG_W // 2, a1, spine_right + SPINE_W // 2, a2)
    # level B: ON on the left, OP on the right, as long as each other
    span = columns[5] + HALF_COLUMN - centre
    on_b = (centre - span, b1, centre + JOG_W // 2, b2)
    op_b = (centre + JOG_CLEAR, b1, centre + span, b2)
    for box in (op_a, on_a, on_b, op_b):
        d.rect("met2", *box)

    # ON jogs from B up to A on met2, OP hops over it on met3 as wide as a spine
    d.rect("met2", centre - JOG_W // 2, b1, centre + JOG_W // 2, a2)
    hop_left = (op_a[2] - SPINE_W, a1, op_a[2], a2)
    hop_right = (op_b[0], b1, op_b[0] + SPINE_W, b2)
    via2_stack(d, hop_left)
    via2_stack(d, hop_right)
    d.rect("met3", hop_left[0], b1 - 10, hop_left[2], a2 + 10)
    d.rect("met3", hop_left[0], b1 - 10, hop_right[2], b2 + 10)
    return {"OP": op_a, "ON": on_a}


def chopper(wn, wp, l=0.35, name=None, kit="sky130"):
    """A differential chopper: PH1 passes IP to OP and IN to ON, PH2 crosses
    them. Each switch is an nfet_01v8 of wn and a pfet_01v8_lvt of wp, both
    of length l; PH1B and PH2B are the complements."""
    check_kit(kit)
    params = check_limits(LIMITS, {"wn": wn, "wp": wp, "l": l})
    wn_nm, wp_nm, l_nm = params["wn_nm"], params["wp_nm"], params["l_nm"]
    name = name or f"sb_chopper_wn{fmt_um(wn_nm)}_wp{fmt_um(wp_nm)}_l{fmt_um(l_nm)}"
    d = Drawing(name)

    # n row at the bottom
    n_drawn = draw_row(d, switch_row("nfet_01v8", wn_nm, l_nm, "PH1", "PH2", "VSS"))
    x1, x2 = n_drawn.x
    spine_left, spine_right = x1 - SPINE_OFFSET, x2 + SPINE_OFFSET
    n_ends = outputs(d, n_drawn, spine_left, spine_right)
    tap_band(d, body_kind("nfet_01v8"), x1, x2, *n_drawn.body)
    implants(d, "nfet_01v8", n_drawn.diff_right, wn_nm, n_drawn.body)

    # p row drawn apart and turned over above the n row
    p = Drawing(name + "_p")
    p_drawn = draw_row(p, switch_row("pfet_01v8_lvt", wp_nm, l_nm, "PH1B", "PH2B", "VDD"))
    p_ends = outputs(p, p_drawn, spine_left, spine_right)
    tap_band(p, body_kind("pfet_01v8_lvt"), *p_drawn.x, *p_drawn.body)
    implants(p, "pfet_01v8_lvt", p_drawn.diff_right, wp_nm, p_drawn.body)

    # spread the n-well over the whole band, which the clock exits widen
    encw = R["difftap.10"]
    p.rect("nwell", p_drawn.x[0] - encw, p_drawn.body[0] - encw, p_drawn.x[1] + encw, wp_nm + encw)
    shift = wn_nm + wp_nm + 2 * (BAR_GAP + BAR_H) + BAR_ZONE_GAP
    d.place(p, db.Trans(db.Trans.M0, db.Vector(0, shift)))

    def flipped(box):
        bx1, by1, bx2, by2 = box
        return bx1, shift - by2, bx2, shift - by1

    # IP and IN: one met1 column from the n region to the p region
    ports = []
    for index, net in enumerate(REGIONS):
        if net not in ("IP", "IN"):
            continue
        cx = n_drawn.columns[index]
        y1, y2 = wn_nm, shift - wp_nm
        d.rect("met1", cx - HALF_COLUMN, y1, cx + HALF_COLUMN, y2)
        mid = half_on_grid(y1 + y2)
        box = (cx - HALF_COLUMN, mid - STRAP_H // 2, cx + HALF_COLUMN, mid + STRAP_H // 2)
        ports.append(pins.Pin(net, "met1", box, "left" if net == "IP" else "right"))

    # OP and ON: met3 spines at the left and right join the level A straps
    for net, spine_x in (("OP", spine_left), ("ON", spine_right)):
        boxes = [n_ends[net], flipped(p_ends[net])]
        for bx1, by1, bx2, by2 in boxes:
            via2_stack(d, (spine_x - SPINE_W // 2, by1, spine_x + SPINE_W // 2, by2))
        y1 = min(box[1] for box in boxes) - 10
        y2 = max(box[3] for box in boxes) + 10
        d.rect("met3", spine_x - SPINE_W // 2, y1, spine_x + SPINE_W // 2, y2)

    # OP at the left and ON at the right from the n row's level A straps
    ports.append(pins.Pin("OP", "met2", n_ends["OP"], "left"))
    ports.append(pins.Pin("ON", "met2", n_ends["ON"], "right"))

    # clock exits and tap bands at both ends, so that the cell stays its own mirror image
    for drawn, transform, supply in ((n_drawn, lambda box: box, "VSS"), (p_drawn, flipped, "VDD")):
        for net, ends in drawn.exits.items():
            ports += [pins.Pin(net, "met2", transform(box), side) for side, box in ends.items()]
        band = transform(drawn.body_band())
        ports += [pins.Pin(supply, "met1", band, side) for side in ("left", "right")]

    widest = {"wn": check_reach(LIMITS, d, "n", "wn", wn_nm), "wp": check_reach(LIMITS, d, "p", "wp", wp_nm)}
    pins.draw(d, ports)
    devices = []
    for prefix, drawn in (("N", n_drawn), ("P", p_drawn)):
        for device in drawn.devices:
            device.name = f"M{prefix}{device.name[1:]}"
            devices.append(device)
    return Primitive(name=name, family="chopper", drawing=d, ports=list(PORTS),
                     devices=devices, limits=widest,
                     params={"wn": wn, "wp": wp, "l": l})
