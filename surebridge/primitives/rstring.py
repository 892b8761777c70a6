"""res_xhigh_po resistor strings"""

from ..draw import Drawing, half_on_grid, mcons, vias
from ..tech import RULES, check_kit
from . import guard, pins
from .base import Device, Limit, ParameterError, Primitive, check_limits, count, fmt_um
from .placement import one_odd, palindrome

R = RULES

MODEL = "sky130_fd_pr__res_xhigh_po"

# Kit widths in nm (rpm.1b to rpm.1f) and the slotted licons that each
# head must hold (rpm.1g to rpm.1k)
SLOTS = {350: 1, 690: 1, 1410: 2, 2850: 4, 5730: 8}

# Magic reads each head as the poly beyond poly_res plus the licon.8a
# surround of the body, and the body left between must still be as long as
# the least res_xhigh_po width.
MIN_L = R["P+ poly.1a"] + 2 * R["licon.8a"]

MAX_RESISTORS = 8
MAX_SEGMENTS = 64
MAX_DUMMIES = 4


def check_width(params):
    if params["w_nm"] not in SLOTS:
        widths = ", ".join(f"{nm / 1000:g}" for nm in SLOTS)
        return f"w = {params['w']} um is not one of the kit's res_xhigh_po widths {widths} um"
    return None


def check_segments(params):
    """A list of one to eight resistors, each of 1 to 64 segments."""
    segments = params["segments"]
    if not isinstance(segments, (list, tuple)) or not segments:
        return f"segments must list the segment count of each resistor, not {segments!r}"
    if len(segments) > MAX_RESISTORS:
        return f"segments lists {len(segments)} resistors; at most {MAX_RESISTORS}"
    for value in segments:
        try:
            count(value, "segments", 1, MAX_SEGMENTS)
        except ParameterError as err:
            return str(err).rsplit(" (rule", 1)[0]
    return None


def check_odd(params):
    segments = list(params["segments"])
    return one_odd(segments, lambda odd: f"segments = {segments} has odd counts in resistors {odd}; only one "
                                         f"resistor may have an odd count, on the middle segment")


def tap_pairs(taps, segments):
    """Taps as sorted (resistor, segments before the tap) pairs, counted from 1."""
    if not isinstance(taps, (list, tuple)):
        raise ParameterError(f"taps must list [resistor, segment] pairs, not {taps!r} (rule library)")
    checked = []
    for tap in taps:
        if (not isinstance(tap, (list, tuple)) or len(tap) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) for v in tap)):
            raise ParameterError(f"taps must list [resistor, segment] pairs, not {tap!r} (rule library)")
        resistor, segment = tap
        if not 1 <= resistor <= len(segments):
            raise ParameterError(
                f"taps: resistor {resistor} is not one of 1 to {len(segments)} (rule library)")
        if not 1 <= segment < segments[resistor - 1]:
            raise ParameterError(
                f"taps: R{resistor} has {segments[resistor - 1]} segments, so a tap after segment "
                f"{segment} is not between two of them (rule library)")
        if (resistor, segment) in checked:
            raise ParameterError(f"taps lists R{resistor} after segment {segment} twice (rule library)")
        checked.append((resistor, segment))
    return sorted(checked)


def check_taps(params):
    try:
        tap_pairs(params["taps"], params["segments"])
    except ParameterError as err:
        return str(err).rsplit(" (rule", 1)[0]
    return None


LIMITS = (
    Limit("w", "rpm.1b to rpm.1f", low=min(SLOTS), high=max(SLOTS)),
    Limit("w", "rpm.1b to rpm.1f", test=check_width, text=", ".join(f"{nm / 1000:g}" for nm in SLOTS)),
    Limit("l", "P+ poly.1a in Magic, beyond the licon.8a of each head", low=MIN_L),
    Limit("segments", "library", unit="", test=check_segments,
          text=f"one to {MAX_RESISTORS} resistors of 1 to {MAX_SEGMENTS} segments"),
    Limit("segments", "common centroid", unit="", test=check_odd,
          text="at most one resistor with an odd count, on the middle segment"),
    Limit("dummies", "library", low=1, high=MAX_DUMMIES, unit=""),
    Limit("taps", "library", unit="", test=check_taps,
          text="[k, j] pairs, each between two segments of resistor k"),
)

# Magic reads a head as the poly beyond poly_res plus 0.08 um of the body,
# and wants that 2.16 um long, so the poly runs 2.08 um past the body.
HEAD = R["licon.1c"] + R["licon.8a"]
GAP = R["poly.9"]

# Met2 tracks above and below the heads, met1 columns down to the heads
COLUMN_W = R["via.1a"] + 2 * R["via.4a"]
TRACK_H = R["via.1a"] + 2 * R["m2.5"]
TRACK_GAP = 200
TRACK_START = 270


def cell_name(w_nm, l_nm, segments, taps, dummies):
    name = f"sb_rstring_w{fmt_um(w_nm)}_l{fmt_um(l_nm)}_s{'_'.join(str(n) for n in segments)}"
    if taps:
        name += "_t" + "_".join(f"{resistor}x{segment}" for resistor, segment in taps)
    return name + f"_d{dummies}"


def row_order(segments, dummies):
    """Resistor number of each place in the row, 0 for a dummy."""
    order = palindrome({index + 1: n for index, n in enumerate(segments)})
    return [0] * dummies + order + [0] * dummies


def chain(order, segments, taps):
    """Series nets of every segment and the heads that each net reaches.

    Each resistor runs along the row from left to right, entering its first
    segment at the bottom head and turning at alternate heads. A segment's
    nets are given top head first, as Magic extracts them: the kit's model
    is not symmetric, since its substrate term reads the second terminal.
    """
    places = {k: [p for p, owner in enumerate(order) if owner == k] for k in range(1, len(segments) + 1)}
    ends = {}
    heads = {}
    for k, positions in places.items():
        n = len(positions)
        nets = [f"R{k}A"] + [f"R{k}T{j}" if (k, j) in taps else f"R{k}_{j}" for j in range(1, n)]
        nets.append(f"R{k}B")
        for j, position in enumerate(positions):
            lower, upper = ("bottom", "top") if j % 2 == 0 else ("top", "bottom")
            heads[(position, lower)] = nets[j]
            heads[(position, upper)] = nets[j + 1]
            ends[position] = (heads[(position, "top")], heads[(position, "bottom")])
    return heads, ends


def assign_tracks(spans, ports):
    """Tracks from the heads outward: inner nets packed by left edge, then
    one full-width track a port, in port order."""
    tracks = []
    for net, (x1, x2) in sorted(((net, span) for net, span in spans.items() if net not in ports),
                                key=lambda item: item[1]):
        for track in tracks:
            if track[-1][1][1] + R["m2.2"] <= x1:
                track.append((net, (x1, x2)))
                break
        else:
            tracks.append([(net, (x1, x2))])
    for net in ports:
        if net in spans:
            tracks.append([(net, spans[net])])
    return tracks


def draw_segment(d, x, w_nm, l_nm, slots):
    """Body, both heads with their slotted licons, li1 over the heads."""
    d.rect("poly", x, -HEAD, x + w_nm, l_nm + HEAD)
    d.rect("poly_res", x, 0, x + w_nm, l_nm)
    used = slots * R["licon.1b"] + (slots - 1) * R["licon.2c"]
    first = x + half_on_grid(w_nm - used)
    for index in range(slots):
        sx = first + index * (R["licon.1b"] + R["licon.2c"])
        d.rect("licon", sx, l_nm, sx + R["licon.1b"], l_nm + R["licon.1c"])
        d.rect("licon", sx, -R["licon.1c"], sx + R["licon.1b"], 0)
    d.rect("li1", x, l_nm, x + w_nm, l_nm + HEAD)
    d.rect("li1", x, -HEAD, x + w_nm, 0)


def rstring(w, l, segments, taps=(), dummies=1, name=None, kit="sky130"):
    """Straight res_xhigh_po segments of one size, side by side in a p-tap ring.

    segments gives the segment count of each resistor R1, R2, ...; their
    segments are interleaved so that every resistor has its centroid on the
    middle of the row. taps lists [k, j] for a port RkTj between segments j
    and j + 1 of resistor Rk. Ports are R1A R1B R2A R2B ..., then the taps
    in order, then B, the ring and body of every segment. dummies is the
    number of dummy segments at each end of the row, both heads on B.
    """
    check_kit(kit)
    params = check_limits(LIMITS, {"w": w, "l": l, "segments": segments, "taps": taps, "dummies": dummies})
    w_nm, l_nm, segments = params["w_nm"], params["l_nm"], list(segments)
    taps = tap_pairs(taps, segments)
    name = name or cell_name(w_nm, l_nm, segments, taps, dummies)
    model = f"{MODEL}_{fmt_um(w_nm)}"
    pitch = w_nm + GAP
    slots = SLOTS[w_nm]

    order = row_order(segments, dummies)
    heads, ends = chain(order, segments, taps)
    ports = [f"R{k}{end}" for k in range(1, len(segments) + 1) for end in "AB"]
    ports += [f"R{k}T{j}" for k, j in taps]

    # draw the row
    d = Drawing(name)
    row_x1, row_x2 = 0, len(order) * pitch - GAP
    for position in range(len(order)):
        draw_segment(d, position * pitch, w_nm, l_nm, slots)

    # cover the row with urpm and npc
    top, bottom = l_nm + HEAD, -HEAD
    enc = R["rpm.3"]
    d.rect("urpm", row_x1 - enc, bottom - enc, row_x2 + enc, top + enc)
    enc = R["rpm.5"]
    d.rect("npc", row_x1 - enc, bottom - enc, row_x2 + enc, top + enc)

    # contact each live head up to met1
    columns = {"top": {}, "bottom": {}}
    for (position, side), net in heads.items():
        x = position * pitch
        y1, y2 = (l_nm, top) if side == "top" else (bottom, 0)
        d.rect("met1", x, y1, x + w_nm, y2)
        mcons(d, (x, y1, x + w_nm, y2), 0, R["m1.5"])
        left = x + half_on_grid(w_nm - COLUMN_W)
        columns[side].setdefault(net, []).append((left, left + COLUMN_W))

    # pack met2 tracks on each side and run a column to each
    track_boxes = {}
    extent = {}
    for side, nets in columns.items():
        spans = {}
        for net, cols in nets.items():
            if net in ports:
                spans[net] = (row_x1, row_x2)
            else:
                spans[net] = (min(c[0] for c in cols), max(c[1] for c in cols))
        offset = TRACK_START
        for track in assign_tracks(spans, ports):
            for net, (x1, x2) in track:
                if side == "top":
                    ty1, ty2 = top + offset, top + offset + TRACK_H
                else:
                    ty1, ty2 = bottom - offset - TRACK_H, bottom - offset
                d.rect("met2", x1, ty1, x2, ty2)
                track_boxes.setdefault(net, (x1, ty1, x2, ty2))
                for cx1, cx2 in nets[net]:
                    vias(d, (cx1, ty1, cx2, ty2), R["via.4a"], R["m2.5"])
                    if side == "top":
                        d.rect("met1", cx1, top, cx2, ty2)
                    else:
                        d.rect("met1", cx1, ty1, cx2, bottom)
            offset += TRACK_H + TRACK_GAP
        extent[side] = offset - TRACK_GAP if offset > TRACK_START else 0

    # ring the string, with psdm over the whole inside
    x_clear = R["poly.9"]
    y_top = max(top + GAP, top + extent["top"] + guard.CLEARANCE)
    y_bottom = min(bottom - GAP, bottom - extent["bottom"] - guard.CLEARANCE)
    inner = (row_x1 - x_clear, y_bottom, row_x2 + x_clear, y_top)
    d.rect("psdm", *inner)
    ring = guard.draw_ring(d, "p", inner, guard.RING_MIN, "B")

    # tie the dummies to the ring on li1 at both heads
    reach = dummies * pitch - GAP
    for y1, y2 in ((l_nm, top), (bottom, 0)):
        d.rect("li1", inner[0], y1, row_x1 + reach, y2)
        d.rect("li1", row_x2 - reach, y1, inner[2], y2)

    # bring every port's track out at both ends, and B from the ring
    outside = [pins.Pin(net, "met2", track_boxes[net], side) for net in ports for side in ("left", "right")]
    pins.draw(d, outside + [pins.Pin("B", "met1", guard.bottom_side(ring), "left")])

    # list one device a segment, dummies on B
    devices = []
    for position in range(len(order)):
        nets = ends.get(position, ("B", "B"))
        devices.append(Device(f"R{position + 1}", model, (*nets, "B"),
                              {"w": w_nm / 1000, "l": l_nm / 1000}))

    return Primitive(name=name, family="rstring", drawing=d, ports=ports + ["B"],
                     devices=devices, rings=[ring],
                     params={"w": w, "l": l, "segments": segments,
                             "taps": [list(tap) for tap in taps], "dummies": dummies,
                             "order": order})
