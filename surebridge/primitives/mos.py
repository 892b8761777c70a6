"""MOS finger arrays"""

from ..draw import Drawing
from ..tech import DEVICES, check_kit
from .base import ParameterError, Primitive, count, fmt_um, length_nm
from .row import Row, draw_row, implants, tap_band

MAX_FINGERS = 200
MAX_DUMMIES = 4
KINDS = {"nfet_01v8": "nfet", "pfet_01v8": "pfet", "pfet_01v8_lvt": "pfetlvt"}


def check_size(device, w, l, allowed=tuple(DEVICES)):
    """Refuse a device or a finger size that the kit or the library does not allow."""
    if device not in allowed:
        raise ParameterError(f"device {device!r} is not one of {', '.join(allowed)} (library)")
    spec = DEVICES[device]
    w_nm = length_nm(w, "w", spec["min_w"], "difftap.2")
    l_nm = length_nm(l, "l", spec["min_l"], spec["min_l_rule"])
    return spec, w_nm, l_nm


def check_params(device, w, l, nf, dummies):
    """Refuse a size that the kit or the library does not allow."""
    spec, w_nm, l_nm = check_size(device, w, l)
    count(nf, "nf", 1, MAX_FINGERS)
    count(dummies, "dummies", 0, MAX_DUMMIES)
    return spec, w_nm, l_nm


def cell_name(device, w_nm, l_nm, nf, dummies, ring=False):
    name = f"sb_{KINDS[device]}_w{fmt_um(w_nm)}_l{fmt_um(l_nm)}_nf{nf}"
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
               top=[("D", "met1")], bottom=[("S", "met1")])


def label_straps(d, drawn):
    for net, boxes in drawn["straps"].items():
        layer, _, box = boxes[0]
        d.label(layer, net, *box)
    for bar in drawn["bars"].values():
        d.label("li1", bar["net"], bar["x1"], bar["y1"], bar["x2"], bar["y2"])


def mos(device, w, l, nf=1, dummies=0, name=None, kit="sky130"):
    """A finger array of one kit device with its own tap.

    w and l are the finger width and gate length in um, nf the number of
    active fingers and dummies the number of dummy fingers at each end.
    """
    check_kit(kit)
    spec, w_nm, l_nm = check_params(device, w, l, nf, dummies)
    name = name or cell_name(device, w_nm, l_nm, nf, dummies)
    d = Drawing(name)
    drawn = draw_row(d, mos_row(device, w_nm, l_nm, nf, dummies))
    label_straps(d, drawn)
    x1, x2 = drawn["x"]
    y1, y2 = drawn["body"]
    tap_band(d, "p" if spec["polarity"] == "n" else "n", x1, x2, y1, y2, "B")
    implants(d, device, drawn["diff_right"], w_nm, drawn["body"])
    return Primitive(name=name, family="mos", drawing=d, ports=["D", "G", "S", "B"],
                     devices=drawn["devices"],
                     params={"device": device, "w": w, "l": l, "nf": nf, "dummies": dummies})
