"""Guard rings and tap bands"""

import klayout.db as db

from ..draw import Drawing, half_on_grid, licons, mcons
from ..tech import IMPLANT, RULES, check_kit
from .base import Limit, Primitive, check_limits, fmt_um

R = RULES

RING_MIN = R["licon.1"] + 2 * R["licon.5c"]
CLEARANCE = 270

LIMITS = (
    Limit("kind", "library", text="p (p-tap on the substrate) or n (n-tap in an n-well)",
          test=lambda params: None if params["kind"] in ("p", "n") else
          f"kind {params['kind']!r} must be 'p' (p-tap on substrate) or 'n' (n-tap in n-well)"),
    Limit("inner_w", "guard clearance on both sides", low=2 * CLEARANCE),
    Limit("inner_h", "guard clearance on both sides", low=2 * CLEARANCE),
    Limit("width", "licon.7 with licon.5c", low=RING_MIN),
)
# a contact of a side row keeps its spacing to the corner row
SIDE_END = 130


def band_contacts(d, band, end, vertical=False):
    """Licons and mcons along a tap band, end from its ends and centred across it."""
    x1, y1, x2, y2 = band
    if vertical:
        licons(d, band, R["licon.5c"], end)
        mcons(d, band, half_on_grid(x2 - x1 - R["ct.1"]), end)
    else:
        licons(d, band, end, R["licon.5c"])
        mcons(d, band, end, half_on_grid(y2 - y1 - R["ct.1"]))


def tap_band(d, kind, x1, x2, y1, y2, net=None):
    """A straight tap strip with li1, met1 and contacts."""
    band = (x1, y1, x2, y2)
    for layer in ("tap", "li1", "met1"):
        d.rect(layer, *band)
    band_contacts(d, band, R["licon.7"])
    enc = R["nsd.5a"]
    d.rect(IMPLANT[kind], x1 - enc, y1 - enc, x2 + enc, y2 + enc)
    if kind == "n":
        encw = R["difftap.10"]
        d.rect("nwell", x1 - encw, y1 - encw, x2 + encw, y2 + encw)
    if net:
        d.label("met1", net, *band)


def ring_bands(inner, width):
    """The four sides of a ring around an inner box: bottom, top, left, right."""
    x1, y1, x2, y2 = inner
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


def draw_ring(d, kind, inner, width, net, label=True):
    """A tap ring of kind 'p' (substrate) or 'n' (n-well) around inner; a
    block that joins the ring to its net by routing draws it without label."""
    x1, y1, x2, y2 = inner
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    bands = ring_bands(inner, width)
    for band in bands:
        for layer in ("tap", "li1", "met1"):
            d.rect(layer, *band)

    # contact the bottom and top sides end to end, the left and right sides between them
    for band, vertical in zip(bands, (False, False, True, True)):
        band_contacts(d, band, SIDE_END if vertical else R["licon.7"], vertical)

    # implant over the ring only, and the well for an n-tap ring
    enc = R["nsd.5a"]
    implant = db.Region(db.Box(outer[0] - enc, outer[1] - enc, outer[2] + enc, outer[3] + enc))
    implant -= db.Region(db.Box(x1 + enc, y1 + enc, x2 - enc, y2 - enc))
    d.polygon(IMPLANT[kind], implant)
    if kind == "n":
        encw = R["difftap.10"]
        d.rect("nwell", outer[0] - encw, outer[1] - encw, outer[2] + encw, outer[3] + encw)

    if label:
        d.label("met1", net, *bands[0])
    return {"kind": kind, "net": net, "outer": outer, "inner": inner}


def bottom_side(ring):
    """The box of a ring's bottom side, corners included."""
    x1, y1, x2, _ = ring["outer"]
    return x1, y1, x2, ring["inner"][1]


def guard(kind, inner_w, inner_h, width=0.29, net="B", name=None, kit="sky130"):
    """A lone ring around an empty box of inner_w by inner_h um."""
    check_kit(kit)
    params = check_limits(LIMITS, {"kind": kind, "inner_w": inner_w, "inner_h": inner_h, "width": width})
    w_nm, h_nm, width_nm = params["inner_w_nm"], params["inner_h_nm"], params["width_nm"]
    name = name or f"sb_guard_{kind}_{fmt_um(w_nm)}x{fmt_um(h_nm)}"
    d = Drawing(name)
    ring = draw_ring(d, kind, (0, 0, w_nm, h_nm), width_nm, net)
    return Primitive(name=name, family="guard", drawing=d, ports=[net], rings=[ring],
                     params={"kind": kind, "inner_w": inner_w, "inner_h": inner_h, "width": width})


def surround(d, drawn, kind, net="B"):
    """A ring around a drawn row, its bottom side on the row's body band."""
    content = db.Region()
    for layer in ("diff", "poly", "li1", "met1", "met2", "nsdm", "psdm", "lvtn", "npc"):
        content += d.region(layer)
    box = content.bbox()
    body_bottom, body_top = drawn.body
    inner = (box.left - CLEARANCE, body_top, box.right + CLEARANCE, box.top + CLEARANCE)
    return draw_ring(d, kind, inner, body_top - body_bottom, net)
