"""Interdigitated current mirrors"""

from ..draw import Drawing
from ..tech import DEVICES, body_kind, check_kit
from . import guard, pins
from .base import Limit, ParameterError, Primitive, check_limits, count, fmt_um
from .mos import NAME_PARTS, check_reach, finger_limits, strap_pin
from .placement import one_odd, palindrome
from .row import Row, draw_row, implants

MIRROR_DEVICES = ("nfet_01v8", "pfet_01v8_lvt")
MAX_LEGS = 4
MAX_RATIO = 8


def check_ratios(params):
    """One to four output legs, each a whole ratio of 1 to 8."""
    ratios = params["ratios"]
    if not isinstance(ratios, (list, tuple)) or not 1 <= len(ratios) <= MAX_LEGS:
        return f"ratios must list one to {MAX_LEGS} output legs, not {ratios!r}"
    for ratio in ratios:
        try:
            count(ratio, "ratio", 1, MAX_RATIO)
        except ParameterError as err:
            return str(err).rsplit(" (rule", 1)[0]
    return None


def check_centroid(params):
    """At most one device with an odd unit count, which takes the middle."""
    units = [params["nf"] // 2] + [params["nf"] // 2 * ratio for ratio in params["ratios"]]
    return one_odd(units, lambda odd: f"unit counts {units} of DIN and the legs have more than one odd count; "
                                      f"no common centroid")


LIMITS = finger_limits(MIRROR_DEVICES) + (
    Limit("nf", "library", low=2, high=32, unit=""),
    Limit("nf", "units of two fingers", unit="", text="even",
          test=lambda params: f"nf = {params['nf']} must be even" if params["nf"] % 2 else None),
    Limit("ratios", "library", unit="", test=check_ratios,
          text=f"one to {MAX_LEGS} legs, each of ratio 1 to {MAX_RATIO}"),
    Limit("ratios", "common centroid", unit="", test=check_centroid,
          text="at most one device with an odd count of two-finger units"),
    Limit("dummies", "library", low=1, high=4, unit=""),
)


def mirror(device, w, l, nf, ratios=(1,), dummies=2, name=None, kit="sky130"):
    """A 1:N current mirror; the input device has nf fingers and each output
    leg ratio times as many. Gates join DIN at the end of the gate bar."""
    check_kit(kit)
    params = check_limits(LIMITS, {"device": device, "w": w, "l": l, "nf": nf, "ratios": ratios,
                                   "dummies": dummies})
    w_nm, l_nm = params["w_nm"], params["l_nm"]
    ratios = list(ratios)

    outputs = ["DOUT"] if len(ratios) == 1 else [f"DOUT{i + 1}" for i in range(len(ratios))]
    units = {"DIN": nf // 2}
    units.update({out: nf // 2 * ratio for out, ratio in zip(outputs, ratios)})
    order = palindrome(units)

    legs = "_".join(str(r) for r in ratios)
    name = name or f"sb_mirror_{NAME_PARTS[device]}_w{fmt_um(w_nm)}_l{fmt_um(l_nm)}_nf{nf}_r{legs}_d{dummies}"
    d = Drawing(name)
    regions = ["S"] * (dummies + 1)
    gates = ["B"] * dummies
    for unit in order:
        regions += [unit, "S"]
        gates += ["DIN", "DIN"]
    regions += ["S"] * dummies
    gates += ["B"] * dummies
    side = {"S": "bottom", "DIN": "top"}
    side.update({out: "top" for out in outputs})
    row = Row(device=device, w=w_nm, l=l_nm, regions=regions, gates=gates,
              region_side=side, gate_side={"DIN": "top", "B": "dummy"},
              top=[("DIN", "met2")] + [(out, "met2") for out in outputs],
              bottom=[("S", "met2")], ties={"DIN": "DIN"})
    drawn = draw_row(d, row)
    implants(d, device, drawn.diff_right, w_nm, drawn.body)
    ring = guard.surround(d, drawn, body_kind(device))
    widest = check_reach(LIMITS, d, DEVICES[device]["polarity"], "w", w_nm)

    # DIN and S leave at the left, the outputs at the right
    ports = [strap_pin(drawn, "DIN", "left"), strap_pin(drawn, "S", "left", "bottom")]
    ports += [strap_pin(drawn, out, "right") for out in outputs]
    pins.draw(d, ports + [pins.Pin("B", "met1", guard.bottom_side(ring), "left")])
    return Primitive(name=name, family="mirror", drawing=d,
                     ports=["DIN"] + outputs + ["S", "B"],
                     devices=drawn.devices, rings=[ring], limits={"w": widest},
                     params={"device": device, "w": w, "l": l, "nf": nf,
                             "ratios": ratios, "dummies": dummies, "order": order})
