"""Common-centroid differential pairs"""

import klayout.db as db

from ..draw import SPINE_W, Drawing, snap_up, via2_stack
from ..tech import DEVICES, RULES, body_kind, check_kit
from . import guard, pins
from .base import Limit, Primitive, check_limits, fmt_um
from .mos import NAME_PARTS, check_reach, finger_limits, strap_pin
from .placement import cross_orders
from .row import BODY_GAP, Row, draw_row, implants

R = RULES
PAIR_DEVICES = ("nfet_01v8", "pfet_01v8_lvt")

LIMITS = finger_limits(PAIR_DEVICES) + (
    Limit("nf", "library", low=4, high=96, unit=""),
    Limit("nf", "ABBA units of two fingers", unit="", text="a multiple of 4",
          test=lambda params: f"nf = {params['nf']} must be a multiple of 4" if params["nf"] % 4 else None),
    Limit("dummies", "library", low=1, high=4, unit=""),
    Limit("rows", "library", low=1, high=2, unit=""),
)

ROW_GAP = 400
SPINE_PITCH = SPINE_W + R["m3.2"] + 100
NETS = {"A": ("G1", "DA"), "B": ("G2", "DB")}
GATES = {drain: gate for gate, drain in NETS.values()}
EXITS = {"G1": "left", "G2": "right"}


def drain_order(nf):
    """Drains of one row from the left, A and B in turn with A at both ends.

    Every source region then lies between one finger of A and one of B, so
    both sides share each source region's current and wiring alike. With
    sources at the row's ends, as ABBA has them, the end regions carry one
    finger's current and the others two, and A alone owns the ends, so A's
    sources sit nearer the S port under wire resistance. The order reads
    the same both ways, so both centroids fall on the middle. The end
    dummies continue DA, which gives DA more drain diffusion than DB.
    """
    return list("AB" * (nf // 2) + "A")


def shared_drains(order):
    """Regions of one row: drains in order with a source between each two."""
    regions = [NETS[order[0]][1]]
    for unit in order[1:]:
        regions += ["S", NETS[unit][1]]
    return regions


def shared_sources(order):
    """Regions of a row of units of two fingers around a drain, with the
    sources shared between units."""
    regions = ["S"]
    for unit in order:
        regions += [NETS[unit][1], "S"]
    return regions


def row_of(regions, dummies):
    """Each finger takes its drain's gate; the dummies at each end continue
    the end region's net, so their source and drain are one net."""
    gates = [GATES[right if left == "S" else left] for left, right in zip(regions, regions[1:])]
    return ([regions[0]] * dummies + regions + [regions[-1]] * dummies,
            ["B"] * dummies + gates + ["B"] * dummies)


def pair(device, w, l, nf, dummies=2, rows=1, name=None, kit="sky130"):
    """A differential pair of two devices of nf fingers each, in a guard ring.

    In one row the drains alternate A, B, ..., A, each between two fingers
    but the end ones, so that every source region serves one finger of each
    device. Two rows hold units of two fingers around a drain, AB... above
    BA... The drains leave on met2 straps on opposite sides, DA above and DB
    below, so both see the same wiring. G1 is the bar above the row and G2
    the bar below it.
    """
    check_kit(kit)
    params = check_limits(LIMITS, {"device": device, "w": w, "l": l, "nf": nf, "dummies": dummies,
                                   "rows": rows})
    w_nm, l_nm = params["w_nm"], params["l_nm"]
    name = name or f"sb_pair_{NAME_PARTS[device]}_w{fmt_um(w_nm)}_l{fmt_um(l_nm)}_nf{nf}_d{dummies}"
    if rows == 2:
        name += "_x2"

    d = Drawing(name)
    kind = body_kind(device)
    if rows == 1:
        drawn = draw_row(d, pair_row(device, w_nm, l_nm, shared_drains(drain_order(nf)), dummies, EXITS))
        implants(d, device, drawn.diff_right, w_nm, drawn.body)
        devices = drawn.devices

        # A's nets leave at the left and B's at the right, S from both straps
        ports = [pins.Pin("G1", "met2", drawn.exits["G1"]["left"], "left"),
                 strap_pin(drawn, "DA", "left"), strap_pin(drawn, "S", "left"),
                 pins.Pin("G2", "met2", drawn.exits["G2"]["right"], "right"),
                 strap_pin(drawn, "DB", "right", "bottom"), strap_pin(drawn, "S", "right", "bottom")]
    else:
        drawn, devices, strip, ports = draw_cross(d, device, w_nm, l_nm, nf, dummies)
    ring = guard.surround(d, drawn, kind)

    # tie the strip between two rows to the ring's sides on met1
    if rows == 2:
        x1, y1, x2, y2 = strip
        d.rect("met1", ring["inner"][0], y1, x1, y2)
        d.rect("met1", x2, y1, ring["inner"][2], y2)
    widest = check_reach(LIMITS, d, DEVICES[device]["polarity"], "w", w_nm)
    pins.draw(d, ports + [pins.Pin("B", "met1", guard.bottom_side(ring), "left")])
    return Primitive(name=name, family="pair", drawing=d,
                     ports=["DA", "DB", "G1", "G2", "S", "B"],
                     devices=devices, rings=[ring], limits={"w": widest},
                     params={"device": device, "w": w, "l": l, "nf": nf,
                             "dummies": dummies, "rows": rows})


def pair_row(device, w_nm, l_nm, regions, dummies, exits=None):
    regions, gates = row_of(regions, dummies)
    return Row(device=device, w=w_nm, l=l_nm, regions=regions, gates=gates,
               region_side={"S": "both", "DA": "top", "DB": "bottom"},
               gate_side={"G1": "top", "G2": "bottom", "B": "dummy"},
               top=[("DA", "met2"), ("S", "met2")], bottom=[("DB", "met2"), ("S", "met2")],
               exits=exits or {})


def draw_cross(d, device, w_nm, l_nm, nf, dummies):
    """Two identical rows, the upper one shifted up; DA, S and G1 join on met3
    spines at the left, DB and G2 at the right, each spine one row pitch long.

    Returns the lower row, the devices, the box of the tap strip between
    the rows and the pins, one from each net's join in the lower row.
    """
    lower_order, upper_order = cross_orders(nf // 2)
    lower = draw_row(d, pair_row(device, w_nm, l_nm, shared_sources(lower_order), dummies, EXITS))
    implants(d, device, lower.diff_right, w_nm, lower.body)

    # upper row with its own tap strip under it
    kind = body_kind(device)
    upper_drawing = Drawing(d.name + "_upper")
    upper = draw_row(upper_drawing, pair_row(device, w_nm, l_nm, shared_sources(upper_order), dummies, EXITS))
    guard.tap_band(upper_drawing, kind, *upper.x, *upper.body)
    implants(upper_drawing, device, upper.diff_right, w_nm, upper.body)
    pitch = snap_up(lower.top + BODY_GAP + ROW_GAP - upper.body[0])
    d.place(upper_drawing, db.Trans(0, pitch))

    def lifted(box):
        return box[0], box[1] + pitch, box[2], box[3] + pitch

    # spines: (net, side, lower box, upper box)
    x1 = min(lower.x[0], upper.x[0])
    x2 = max(lower.x[1], upper.x[1])
    joins = [("G1", "left", lower.exits["G1"]["left"], lifted(upper.exits["G1"]["left"]))]
    joins.append(("G2", "right", lower.exits["G2"]["right"], lifted(upper.exits["G2"]["right"])))
    for net, side, where in (("DA", "left", "top"), ("S", "left", "top"), ("DB", "right", "bottom")):
        joins.append((net, side, lower.strap(net, where).box, lifted(upper.strap(net, where).box)))
    counts = {"left": 0, "right": 0}
    ports = []
    for net, side, *boxes in joins:
        counts[side] += 1
        if side == "left":
            spine_x = x1 - 300 - SPINE_PITCH * counts[side]
        else:
            spine_x = x2 + 300 + SPINE_PITCH * counts[side]
        sx1, sx2 = spine_x - SPINE_W // 2, spine_x + SPINE_W // 2
        for bx1, by1, bx2, by2 in boxes:
            if side == "left":
                d.rect("met2", sx1, by1, bx1 + 10, by2)
            else:
                d.rect("met2", bx2 - 10, by1, sx2, by2)
            via2_stack(d, (sx1, by1, sx2, by2))
        ys = [box[1] for box in boxes] + [box[3] for box in boxes]
        d.rect("met3", sx1, min(ys) - 10, sx2, max(ys) + 10)

        # bring the lower row's join out as the pin
        bx1, by1, bx2, by2 = boxes[0]
        join = (sx1, by1, bx1, by2) if side == "left" else (bx2, by1, sx2, by2)
        ports.append(pins.Pin(net, "met2", join, side))

    devices = lower.devices
    for device_line in upper.devices:
        device_line.name = "MU" + device_line.name[1:]
        devices.append(device_line)
    return lower, devices, lifted(upper.body_band()), ports
