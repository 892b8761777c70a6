"""Guard ring check"""

import sys

import klayout.db as db

from .layout import (KIT_PREFIX, CheckError, Line, body_net, kit_devices, owners, point_um, read_gds,
                     read_netlist, region, resistor_bodies, stack, subckt_kind, texts, top_circuit, um)
from .layout import main as run_main

# Generators whose cells must sit in a guard ring, and their device kind
RINGED = {"mos_ring": "mos", "pair": "mos", "mirror": "mos", "rstring": "res"}

# Generators whose cells are checked only where they draw tap
RING_IF_TAPPED = {"mim": "mim"}

# Generators whose cells draw tap bands but no ring, and their device kind
TIED_ONLY = {"mos": "mos", "chopper": "mos"}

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


# Each tap type: the implant that makes it, and the devices it serves in a
# fet cell with the model stem that picks them
TAP_TYPES = {
    "p": ("psdm", "n devices", "nfet_"),
    "n": ("nsdm", "p devices", "pfet_"),
}

# What joins the taps of one type off metal
JOINED_BY = {"p": "the substrate", "n": "the n-well"}


def served(subckt, kind):
    """The devices that each tap type serves, their one body net, and why
    there is none where a tap type serves no body.

    A p-tap serves the n devices, the resistors of a string (their body is
    the third terminal) and the free port of a MIM array; an n-tap serves the
    p devices only.
    """
    devices = kit_devices(subckt, kind)
    if kind != "mos":
        owner = "resistors" if kind == "res" else "MIM array"
        return {"p": (owner, body_net(subckt, kind), None),
                "n": ("p devices", None, f"no p devices (pfet_*) in {subckt.name} for it to serve")}

    # read the body of each polarity from the fourth terminal
    found = {}
    for tap, (_, owner, stem) in TAP_TYPES.items():
        bodies = sorted({instance.nets[3] for instance in devices
                         if instance.model[len(KIT_PREFIX):].startswith(stem)})
        if not bodies:
            found[tap] = (owner, None, f"no {owner} ({stem}*) in {subckt.name} for it to serve")
        elif len(bodies) > 1:
            found[tap] = (owner, None, f"the {owner} sit on {len(bodies)} body nets ({', '.join(bodies)})")
        elif bodies[0] not in subckt.ports:
            found[tap] = (owner, None, f"the {whose(owner)} body {bodies[0]} is no port of {subckt.name}")
        else:
            found[tap] = (owner, bodies[0], None)
    return found


def tap_type(polygon, implants):
    """p or n from the implant that wholly covers a tap; None, with the
    reason, where no one implant does."""
    shape = db.Region(polygon)
    covered = [tap for tap, found in implants.items() if (shape - found).is_empty()]
    if len(covered) == 1:
        return covered[0], None
    if covered:
        return None, "lies under both psdm and nsdm"
    return None, "lies wholly under neither psdm nor nsdm"


def whose(owner):
    return f"{owner}'" if owner.endswith("s") else f"{owner}'s"


def well_mates(tap, polygon, typed, wells):
    """Other taps of the same type that a well joins to this one: every
    p-tap shares the substrate, an n-tap shares its n-well."""
    mates = [other for other, found, _ in typed if found == tap and other != polygon]
    if tap == "p":
        return mates
    own = wells.interacting(db.Region(polygon))
    return [other for other in mates if not own.interacting(db.Region(other)).is_empty()]


def check_ties(layout, cell, subckt, kind):
    """Problems and measurements of the tie of every tap to its body on metal."""
    taps = region(layout, cell, "tap")
    if taps.is_empty():
        return ["no tap drawn, so no body is tied"], "taps: none"
    bodies = served(subckt, kind)
    implants = {tap: region(layout, cell, implant) for tap, (implant, _, _) in TAP_TYPES.items()}
    wells = region(layout, cell, "nwell")

    # find the net that each tap reaches on metal
    l2n, layers = stack(layout, cell)
    l2n.extract_netlist()
    nets = owners(l2n, top_circuit(l2n), layers["tap"], taps)
    polygons = sorted(taps.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    typed = [(polygon, *tap_type(polygon, implants)) for polygon in polygons]

    # judge each tap against the body of the devices it serves
    problems = []
    counts = {tap: [0, 0] for tap in TAP_TYPES}
    untyped = 0
    for polygon, tap, why in typed:
        box = polygon.bbox()
        where = point_um(box.left, box.bottom)
        if tap is None:
            untyped += 1
            problems.append(f"tap at {where} um {why}, so it is of no type")
            continue
        counts[tap][1] += 1
        owner, body, reason = bodies[tap]
        if body is None:
            problems.append(f"{tap}-tap at {where} um cannot be judged: {reason}")
            continue
        net = nets.get(box)
        names = net.name.split(",") if net is not None and net.name else []
        if not names:
            reached = sorted({nets[other.bbox()].name for other in well_mates(tap, polygon, typed, wells)
                              if other.bbox() in nets and nets[other.bbox()].name})
            joined = (f"only {JOINED_BY[tap]} joins it to {', '.join(reached)}" if reached
                      else f"not even {JOINED_BY[tap]} joins it to a port")
            problems.append(f"{tap}-tap at {where} um reaches no port on metal ({joined})")
        elif len(names) > 1:
            problems.append(f"{tap}-tap at {where} um joins {', '.join(names)} on metal, "
                            f"not the {whose(owner)} body {body} alone")
        elif names[0] != body:
            problems.append(f"{tap}-tap at {where} um is on {names[0]}, not the {whose(owner)} body {body}")
        else:
            counts[tap][0] += 1

    # sum up each tap type
    figures = []
    for tap, (tied, count) in counts.items():
        if not count:
            continue
        plural = "s" if count > 1 else ""
        body = bodies[tap][1]
        figures.append(f"{tied} of {count} {tap}-tap{plural} on metal to {body}" if body
                       else f"{count} {tap}-tap{plural} with no body to judge")
    if untyped:
        figures.append(f"{untyped} tap{'s' if untyped > 1 else ''} of no type")
    return problems, "taps: " + ", ".join(figures)


def check(gds, netlist, kind=None, optional=False, ring=True):
    """One line for each guard ring of a cell, and one for the ties of its taps.

    kind defaults to the kind of the netlist's devices. An optional ring is
    left out, with a SKIP line, where the layout draws no tap at all. A cell
    with no ring to check gets the tie line only.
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
    lines = []
    if ring:
        lines += check_rings(layout, cell, subckt, kind, layers)

    # judge the ties of every tap
    problems, measured = check_ties(layout, cell, subckt, kind)
    lines.append(Line(not problems, f"{name}: {'; '.join(problems + [measured])}"))
    return lines


def check_rings(layout, cell, subckt, kind, layers):
    """One line for each guard ring, and one for devices outside every ring."""
    name = cell.name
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
    generators.update({generator: {"kind": kind, "ring": False} for generator, kind in TIED_ONLY.items()})
    return run_main(argv, "python -m surebridge.checks.rings", check, generators,
                    {"--kind": f"device kind of a single cell: {', '.join(GUARDED)} (default: the netlist's)"})


if __name__ == "__main__":
    sys.exit(main())
