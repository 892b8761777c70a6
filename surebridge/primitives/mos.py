"""MOS finger arrays"""

from ..draw import Drawing
from ..tech import DEVICES, RULES, body_kind, check_kit
from . import guard, pins, taps
from .base import DRAWN, Limit, ParameterError, Primitive, check_limits, fmt_um, refuse
from .row import BODY_GAP, BODY_H, Row, draw_row, implants, tap_frame

# Each device's part of a cell name
NAME_PARTS = {"nfet_01v8": "nfet", "pfet_01v8": "pfet", "pfet_01v8_lvt": "pfetlvt"}
REACH_RULE = "LU.2 and LU.3: every point of the diffusion within 15 um of a tap licon's centre"

# The kit's combined models bin each of the three fets up to l = 20.2 um,
# and ngspice finds no model for a longer gate
MODEL_RULE = "the kit's models: no bin longer than 20.2 um"
MODEL_LONGEST_NM = 20000


def device_limit(allowed):
    """The device must be one of allowed."""
    def test(params):
        if params["device"] not in allowed:
            return f"device {params['device']!r} is not one of {', '.join(allowed)}"
        return None
    return Limit("device", "library", test=test, text=", ".join(allowed))


def finger_limits(allowed):
    """Device, finger width and gate length rows shared by every fet generator."""
    return (
        device_limit(allowed),
        Limit("w", "difftap.2", low=RULES["difftap.2"]),
        Limit("w", REACH_RULE, high=DRAWN),
        Limit("l", "poly.1a", low=RULES["poly.1a"]),
        Limit("l", "poly.1b", text="at least 0.35 um for pfet_01v8_lvt",
              low=lambda params: DEVICES[params["device"]]["min_l"] if "implant" in DEVICES[params["device"]] else None),
        Limit("l", MODEL_RULE, high=MODEL_LONGEST_NM),
    )


LIMITS = finger_limits(tuple(DEVICES)) + (
    Limit("nf", "library", low=1, high=200, unit=""),
    Limit("dummies", "library", low=0, high=4, unit=""),
)


def check_reach(limits, d, polarity, param, width_nm):
    """Refuse a drawn row whose diffusion some point of lies beyond LU.2 and
    LU.3; returns the widest legal value of param in nm."""
    widest = taps.tallest(d, polarity)
    limit = next(limit for limit in limits if limit.param == param and limit.high == DRAWN)
    refuse(limit, width_nm, None, widest)
    return widest


def cell_name(device, w_nm, l_nm, nf, dummies, ring=False):
    name = f"sb_{NAME_PARTS[device]}_w{fmt_um(w_nm)}_l{fmt_um(l_nm)}_nf{nf}"
    if dummies:
        name += f"_d{dummies}"
    if ring:
        name += "_ring"
    return name


def mos_row(device, w_nm, l_nm, nf, dummies):
    """Sources and drains alternate; dummies share the end region's net."""
    active = ["S" if i % 2 == 0 else "D" for i in range(nf + 1)]
    regions = ["S"] * dummies + active + [active[-1]] * dummies
    gates = ["B"] * dummies + ["G"] * nf + ["B"] * dummies
    return Row(device=device, w=w_nm, l=l_nm, regions=regions, gates=gates,
               region_side={"D": "top", "S": "bottom"},
               gate_side={"G": "top", "B": "dummy"},
               top=[("D", "met1")], bottom=[("S", "met1")], exits={"G": "left"})


def strap_pin(drawn, net, side, where="top"):
    """A pin from the first strap of net on the row's top or bottom."""
    strap = drawn.strap(net, where)
    return pins.Pin(net, strap.layer, strap.box, side)


def row_pins(drawn, body_box):
    """G and S at the left, D at the right, B from the lower tap band at the left."""
    return [pins.Pin("G", "met2", drawn.exits["G"]["left"], "left"),
            strap_pin(drawn, "S", "left", "bottom"),
            strap_pin(drawn, "D", "right"),
            pins.Pin("B", "met1", body_box, "left")]


def mos(device, w, l, nf=1, dummies=0, name=None, kit="sky130"):
    """A finger array of one kit device between two tap bands.

    w and l are the finger width and gate length in um, nf the number of
    active fingers and dummies the number of dummy fingers at each end.
    """
    check_kit(kit)
    params = check_limits(LIMITS, {"device": device, "w": w, "l": l, "nf": nf, "dummies": dummies})
    w_nm, l_nm = params["w_nm"], params["l_nm"]
    name = name or cell_name(device, w_nm, l_nm, nf, dummies)
    d = Drawing(name)
    drawn = draw_row(d, mos_row(device, w_nm, l_nm, nf, dummies))
    top = drawn.top + BODY_GAP
    x1, x2 = tap_frame(d, body_kind(device), *drawn.x, drawn.body, (top, top + BODY_H))
    implants(d, device, drawn.diff_right, w_nm, drawn.body)
    widest = check_reach(LIMITS, d, DEVICES[device]["polarity"], "w", w_nm)
    pins.draw(d, row_pins(drawn, (x1, drawn.body[0], x2, drawn.body[1])))
    return Primitive(name=name, family="mos", drawing=d, ports=["D", "G", "S", "B"],
                     devices=drawn.devices, limits={"w": widest},
                     params={"device": device, "w": w, "l": l, "nf": nf, "dummies": dummies})


def mos_ring(device, w, l, nf=1, dummies=0, name=None, kit="sky130"):
    """A fet array inside a guard ring of its body's tap type.

    The ring's bottom side takes the place of the array's tap strip, so the
    ring is the body terminal B.
    """
    check_kit(kit)
    params = check_limits(LIMITS, {"device": device, "w": w, "l": l, "nf": nf, "dummies": dummies})
    w_nm, l_nm = params["w_nm"], params["l_nm"]
    name = name or cell_name(device, w_nm, l_nm, nf, dummies, ring=True)
    d = Drawing(name)
    drawn = draw_row(d, mos_row(device, w_nm, l_nm, nf, dummies))
    implants(d, device, drawn.diff_right, w_nm, drawn.body)
    ring = guard.surround(d, drawn, body_kind(device))
    widest = check_reach(LIMITS, d, DEVICES[device]["polarity"], "w", w_nm)
    pins.draw(d, row_pins(drawn, guard.bottom_side(ring)))
    return Primitive(name=name, family="mos_ring", drawing=d, ports=["D", "G", "S", "B"],
                     devices=drawn.devices, rings=[ring], limits={"w": widest},
                     params={"device": device, "w": w, "l": l, "nf": nf, "dummies": dummies})


def widest(generator, params, param="w"):
    """The widest legal value of a drawn bound, in nm, for these parameters.

    The row is drawn at the width that params give, or else at the kit's
    least width, since the distance from the diffusion's edges to the tap
    bands does not change with the width.
    """
    trial = dict(params)
    trial.setdefault(param, RULES["difftap.2"] / 1000)
    try:
        return generator(**trial).limits[param]
    except ParameterError as err:
        raise ParameterError(f"{param}: no legal value for {params} ({err})") from None
