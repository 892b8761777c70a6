"""Common-centroid differential pairs"""

from ..draw import Drawing
from ..tech import DEVICES, check_kit
from . import guard
from .base import ParameterError, Primitive, count, fmt_um, length_nm
from .mos import KINDS, label_straps
from .row import Row, draw_row, implants

PAIR_DEVICES = ("nfet_01v8", "pfet_01v8_lvt")
NETS = {"A": ("G1", "DA"), "B": ("G2", "DB")}


def unit_order(units):
    """ABBA repeated: a palindrome, so both centroids fall on the middle."""
    return list("ABBA" * (units // 2))


def row_of(order, dummies):
    """Two fingers a unit around its drain; sources shared between units."""
    regions = ["S"] * dummies + ["S"]
    gates = ["B"] * dummies
    for unit in order:
        gate, drain = NETS[unit]
        regions += [drain, "S"]
        gates += [gate, gate]
    regions += ["S"] * dummies
    gates += ["B"] * dummies
    return regions, gates


def pair(device, w, l, nf, dummies=2, rows=1, name=None, kit="sky130"):
    """A differential pair of two devices of nf fingers each, in a guard ring.

    Units of two fingers share a drain and are placed ABBA; the drains leave
    on met2 straps on opposite sides, DA above and DB below, so both see the
    same wiring. G1 is the bar above the row and G2 the bar below it.
    """
    check_kit(kit)
    if device not in PAIR_DEVICES:
        raise ParameterError(f"device {device!r} is not one of {', '.join(PAIR_DEVICES)} (library)")
    spec = DEVICES[device]
    w_nm = length_nm(w, "w", spec["min_w"], "difftap.2")
    l_nm = length_nm(l, "l", spec["min_l"], spec["min_l_rule"])
    count(nf, "nf", 4, 96)
    if nf % 4:
        raise ParameterError(f"nf = {nf} must be a multiple of 4 (ABBA units of two fingers)")
    count(dummies, "dummies", 1, 4)
    count(rows, "rows", 1, 1, "library: the two-row pair is not drawn yet")
    name = name or f"sb_pair_{KINDS[device]}_w{fmt_um(w_nm)}_l{fmt_um(l_nm)}_nf{nf}_d{dummies}"

    d = Drawing(name)
    regions, gates = row_of(unit_order(nf // 2), dummies)
    row = Row(device=device, w=w_nm, l=l_nm, regions=regions, gates=gates,
              region_side={"S": "both", "DA": "top", "DB": "bottom"},
              gate_side={"G1": "top", "G2": "bottom", "B": "dummy"},
              top=[("DA", "met2"), ("S", "met2")], bottom=[("DB", "met2"), ("S", "met2")])
    drawn = draw_row(d, row)
    label_straps(d, drawn)
    implants(d, device, drawn["diff_right"], w_nm, drawn["body"])
    ring = guard.surround(d, drawn, "p" if spec["polarity"] == "n" else "n")
    return Primitive(name=name, family="pair", drawing=d,
                     ports=["DA", "DB", "G1", "G2", "S", "B"],
                     devices=drawn["devices"], rings=[ring],
                     params={"device": device, "w": w, "l": l, "nf": nf,
                             "dummies": dummies, "rows": rows})
