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

# The on-resistance rule of the project's rows chopper_ron_range_*: a
# switch's peak over the common modes from 0.2 V to VDD - 0.2 V stays below
# RON_MAX at ss, 1.62 V, -40 C, less a margin for mismatch (doc/primitives.rst)
RON_ROW = "chopper_ron_range: peak on-resistance 10 kOhm from 0.2 V to VDD - 0.2 V at ss, 1.62 V, -40 C"
RON_MAX = 10000
# 3 sigma of one switch's peak over mismatch samples, with room for sigma's own error
RON_MARGIN = 0.19
RON_LIMIT = RON_MAX / (1 + RON_MARGIN)

# On-resistance a square (R W / L, kOhm) of each device at l = 0.35 um, gate
# at VDD or VSS, every 20 mV from 0.2 V to 1.42 V at ss, 1.62 V, -40 C: the
# worst of the nfet_01v8 from 2 um wide up and of the pfet_01v8_lvt at every
# width, and the worse of high and low passives; None is a device that is
# off. Printed by `python benches/study/chopper_rsq.py --curves` from
# `signoff sim signoff/primitives_study.toml chopper_rsq`; doc/primitives.rst
# names the run
RSQ_VCM = (0.2, 0.02)
RSQ_N = (
    5.078, 5.239, 5.415, 5.605, 5.813, 6.04, 6.29, 6.566,
    6.872, 7.213, 7.596, 8.029, 8.522, 9.087, 9.742, 10.51,
    11.42, 12.51, 13.85, 15.52, 17.65, 20.43, 24.18, 29.39,
    36.89, 48.12, 65.61, 93.97, 141.8, 226, 380.3, 676,
    1269, 2509, 5203, 1.123e+04, 2.499e+04, 5.684e+04, 1.306e+05, 2.988e+05,
    6.743e+05, None, None, None, None, None, None, None,
    None, None, None, None, None, None, None, None,
    None, None, None, None, None, None,
)
RSQ_P = (
    None, None, None, None, None, None, None, None,
    None, None, None, None, None, None, None, 5.346e+05,
    2.44e+05, 1.175e+05, 5.957e+04, 3.176e+04, 1.771e+04, 1.025e+04, 6105, 3714,
    2297, 1443, 922.7, 604.4, 408.6, 286.8, 209.5, 159.1,
    130.6, 110.4, 95.06, 83.11, 73.59, 65.88, 59.52, 54.21,
    49.73, 45.89, 42.58, 39.71, 37.19, 34.96, 32.99, 31.23,
    29.65, 28.23, 26.95, 25.79, 24.73, 23.76, 22.88, 22.07,
    21.32, 20.64, 20, 19.41, 18.87, 18.36,
)
# nfets narrower than 2 um are worse a square
RSQ_WN_FLOOR = 2000
RSQ_L = 350
# points between grid points, log R linear
SUBSTEPS = 10


def conductance(curve, position):
    """Conductance a square in mS at a fractional grid position."""
    index = min(int(position), len(curve) - 2)
    fraction = position - index
    low, high = curve[index], curve[index + 1]
    if low is None or high is None:
        return 0.0
    return 1 / (low ** (1 - fraction) * high ** fraction)


def ron_at(wn_nm, wp_nm, l_nm, position):
    """A switch's on-resistance in ohm on the curves at a fractional grid position."""
    return 1000 / (wn_nm / l_nm * conductance(RSQ_N, position) + wp_nm / l_nm * conductance(RSQ_P, position))


def peak_ron(wn_nm, wp_nm, l_nm):
    """A switch's peak on-resistance in ohm on the curves, and its common mode in V."""
    worst = (0.0, None)
    for step in range((len(RSQ_N) - 1) * SUBSTEPS + 1):
        position = step / SUBSTEPS
        ron = ron_at(wn_nm, wp_nm, l_nm, position)
        if ron > worst[0]:
            worst = (ron, RSQ_VCM[0] + position * RSQ_VCM[1])
    return worst


def least(param, params):
    """The least width in nm of param ("wn" or "wp") on the 5 nm grid that
    meets the rule with the other parameters as given; None above 30 um."""
    trial = dict(params)

    def meets(value):
        trial[param + "_nm"] = value
        return peak_ron(trial["wn_nm"], trial["wp_nm"], trial["l_nm"])[0] <= RON_LIMIT

    low = RSQ_WN_FLOOR if param == "wn" else R["difftap.2"]
    high = 30000
    if meets(low):
        return low
    if not meets(high):
        return None
    while high - low > 5:
        middle = low + (high - low) // 10 * 5
        if meets(middle):
            high = middle
        else:
            low = middle
    return high


def check_ron(params):
    """Refuse a switch whose peak on the curves lies above RON_LIMIT."""
    ron, at = peak_ron(params["wn_nm"], params["wp_nm"], params["l_nm"])
    if ron <= RON_LIMIT:
        return None
    hints = []
    for param, other in (("wn", "wp"), ("wp", "wn")):
        value = least(param, params)
        if value is not None:
            hints.append(f"{param} = {value / 1000:g} um at {other} = {params[other + '_nm'] / 1000:g} um")
    advice = f"; the least is {' or '.join(hints)}" if hints else ""
    return (f"wn = {params['wn_nm'] / 1000:g} um and wp = {params['wp_nm'] / 1000:g} um peak at "
            f"{ron / 1000:.2f} kOhm near {at:.2f} V, above {RON_LIMIT / 1000:.2f} kOhm{advice}")


LIMITS = (
    Limit("wn", "difftap.2", low=R["difftap.2"]),
    Limit("wn", REACH_RULE, high=DRAWN),
    Limit("wp", "difftap.2", low=R["difftap.2"]),
    Limit("wp", REACH_RULE, high=DRAWN),
    Limit("l", "poly.1b, for the pfet_01v8_lvt switch", low=R["poly.1b"]),
    Limit("l", "chopper_ron_range: the per-square curves are measured at 0.35 um", high=RSQ_L),
    Limit("wn", "chopper_ron_range: the nfet's per-square curve starts at 2 um", low=RSQ_WN_FLOOR),
    Limit("wn", RON_ROW, test=check_ron,
          text=f"with wp, a peak on-resistance on the per-square curves of at most 10 kOhm / "
               f"{1 + RON_MARGIN:g} = {RON_LIMIT / 1000:.2f} kOhm, a margin for mismatch"),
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
    of length l, which the on-resistance rule holds at 0.35 um; PH1B and
    PH2B are the complements."""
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
