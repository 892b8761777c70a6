"""Guard ring check"""

import sys

import klayout.db as db

from .layout import (CheckError, Line, body_net, kit_devices, point_um, read_gds, read_netlist, region,
                     resistor_bodies, subckt_kind, texts, um)
from .layout import main as run_main

# Generators whose cells must sit in a guard ring, and their device kind
RINGED = {"mos_ring": "mos", "pair": "mos", "mirror": "mos", "rstring": "res"}

# Generators whose cells are checked only where they draw tap
RING_IF_TAPPED = {"mim": "mim"}

MAX_GAP = 1000
SIDES = ("bottom", "top", "left", "right")


def bands(outer, inner):
    """The four sides of a rectangular ring and the axis each runs along.

    The bottom and top sides take the corners.
    """
    return {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), "x"),
        "top": (db.Box(outer.left, inner.top, outer.right, outer.top), "x"),
        "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top), "y"),
        "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top), "y"),
    }


def longest_gap(cuts, band, axis):
    """Longest stretch of a side that no cut covers, the side's ends included."""
    start, stop = (band.left, band.right) if axis == "x" else (band.bottom, band.top)
    spans = []
    for polygon in (cuts & db.Region(band)).each():
        box = polygon.bbox()
        spans.append((box.left, box.right) if axis == "x" else (box.bottom, box.top))
    spans.sort()

    # walk the spans from the side's start
    longest, reach = 0, start
    for low, high in spans:
        longest = max(longest, low - reach)
        reach = max(reach, high)
    return max(longest, stop - reach), len(spans)


def rectangle(points):
    polygon = db.Polygon(list(points))
    return polygon.bbox() if polygon.is_box() else None


def gates(layout, cell):
    return region(layout, cell, "diff") & region(layout, cell, "poly")


def capm_units(layout, cell):
    return region(layout, cell, "capm")


# What a ring guards in each kind: finder, plural name, and what the layout lacks without it
GUARDED = {
    "mos": (gates, "gates", "gate (poly over diff)"),
    "res": (resistor_bodies, "resistor bodies", "resistor body (poly under poly_res and urpm)"),
    "mim": (capm_units, "capm units", "capm unit"),
}


def find_rings(tap):
    """Tap polygons with exactly one hole; more holes is not one loop."""
    rings = []
    for polygon in tap.each():
        if polygon.holes() > 1:
            box = polygon.bbox()
            raise CheckError(f"tap polygon at {point_um(box.left, box.bottom)} um has "
                             f"{polygon.holes()} holes, not one closed loop")
        if polygon.holes() == 1:
            rings.append(polygon)
    if not rings:
        raise CheckError(f"no closed tap loop (tap polygons: {tap.count()}, none with one hole)")
    rings.sort(key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    return rings


def check_ring(number, polygon, layers, body, labels, plural):
    """Problems and measurements of one ring."""
    problems = []
    outer = rectangle(polygon.each_point_hull())
    inner = rectangle(polygon.each_point_hole(0))
    if outer is None or inner is None:
        box = polygon.bbox()
        return [f"ring {number} at {point_um(box.left, box.bottom)} um is not a rectangular loop"], ""
    ring = db.Region(polygon)
    hole = db.Region(inner)

    # find the guarded devices
    inside = layers["guarded"].inside(hole)
    if inside.is_empty():
        problems.append(f"no {plural} inside the ring")

    # measure the tap that li1 and met1 leave bare
    cover = []
    for layer in ("li1", "met1"):
        bare = (ring - layers[layer]).area()
        if bare:
            problems.append(f"{layer} leaves {bare / 1e6:.4f} um2 of the tap bare")
        cover.append(f"{layer} bare {bare / 1e6:.4f} um2")

    # measure cut gaps along each side
    cuts = {"licon": layers["licon"].inside(ring & layers["li1"]),
            "mcon": layers["mcon"].inside(layers["li1"] & layers["met1"])}
    gaps = []
    for name, found in cuts.items():
        figures = []
        for side, (band, axis) in bands(outer, inner).items():
            gap, count = longest_gap(found, band, axis)
            if not count:
                problems.append(f"no {name} along the {side} side")
            elif gap > MAX_GAP:
                problems.append(f"{name} gap of {um(gap)} um along the {side} side")
            figures.append(f"{side} {um(gap)} ({count})")
        gaps.append(f"{name} longest gap um (cuts): " + ", ".join(figures))

    # match the labels on the ring's met1
    metal = layers["met1"].overlapping(ring)
    names = sorted({text for text, point in labels
                    if any(piece.inside(point) for piece in metal.each())})
    if not names:
        problems.append("no met1 label on the ring")
    for name in names:
        if name != body:
            problems.append(f"label {name} is not the body net {body}")

    measured = (f"ring {number} outer {point_um(outer.left, outer.bottom)}-{point_um(outer.right, outer.top)} um, "
                f"hole {point_um(inner.left, inner.bottom)}-{point_um(inner.right, inner.top)} um, "
                f"{plural} inside: {inside.count()}; {', '.join(cover)}; {'; '.join(gaps)}; "
                f"labels {', '.join(names) or 'none'}, body net {body}")
    return problems, measured


def check(gds, netlist, kind=None, optional=False):
    """One line for each guard ring of a cell.

    kind defaults to the kind of the netlist's devices. An optional ring is
    left out, with a SKIP line, where the layout draws no tap at all.
    """
    if kind is not None and kind not in GUARDED:
        raise CheckError(f"unknown device kind {kind!r}; known: {', '.join(GUARDED)}")
    layout, cell = read_gds(gds)
    name = cell.name
    subckt = read_netlist(netlist, name)
    kind = kind or subckt_kind(subckt)
    kit_devices(subckt, kind)

    # read layers, the body net and the guarded devices
    layers = {layer: region(layout, cell, layer) for layer in ("tap", "li1", "met1", "licon", "mcon")}
    if optional and layers["tap"].is_empty():
        return [Line(None, f"{name}: no tap drawn, and a {kind} cell needs no ring")]
    body = body_net(subckt, kind)
    find, plural, single = GUARDED[kind]
    layers["guarded"] = find(layout, cell)
    if layers["guarded"].is_empty():
        raise CheckError(f"no {single} in the layout")
    labels = texts(layout, cell, "met1_pin")

    lines = []
    guarded = db.Region()
    for number, polygon in enumerate(find_rings(layers["tap"]), 1):
        problems, measured = check_ring(number, polygon, layers, body, labels, plural)
        parts = problems + ([measured] if measured else [])
        lines.append(Line(not problems, f"{name}: {'; '.join(parts)}"))
        for hole in range(polygon.holes()):
            guarded += db.Region(db.Polygon(list(polygon.each_point_hole(hole))))

    # report devices that no ring guards
    loose = layers["guarded"].not_inside(guarded)
    if not loose.is_empty():
        box = loose.bbox()
        lines.append(Line(False, f"{name}: {loose.count()} {plural} outside every ring, "
                                 f"within {point_um(box.left, box.bottom)}-{point_um(box.right, box.top)} um"))
    return lines


def main(argv=None):
    generators = {generator: {"kind": kind} for generator, kind in RINGED.items()}
    generators.update({generator: {"kind": kind, "optional": True} for generator, kind in RING_IF_TAPPED.items()})
    return run_main(argv, "python -m surebridge.checks.rings", check, generators,
                    {"--kind": f"device kind of a single cell: {', '.join(GUARDED)} (default: the netlist's)"})


if __name__ == "__main__":
    sys.exit(main())
