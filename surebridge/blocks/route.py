"""Rows of primitive cells and the channel routing between them"""

from dataclasses import dataclass, field

import klayout.db as db

from ..draw import SPINE_W, Drawing, cuts, half_on_grid, snap_up
from ..primitives import guard
from ..primitives.mim import CAPM_CLEAR
from ..tech import GRID, LAYERS, RULES, body_kind

R = RULES

# Vertical met3 tracks beside each stack, one a net and side
TRACK_W = SPINE_W
TRACK_PITCH = TRACK_W + R["m3.2"]
TRACK_MIN = snap_up(-(-R["m3.6"] // TRACK_W))
EDGE = R["m3.2"]

# Horizontal met2 trunks and met4 rails in the channel below each row
TRUNK_W = R["via2.1a"] + 2 * R["m3.4"]
TRUNK_PITCH = TRUNK_W + R["m2.2"]
RAIL_W = 1000
RAIL_PITCH = RAIL_W + R["m4.2"]

# Supply spines on met4 at the block's sides, under the 3 um from which
# m4.5ab asks for wider spacing
SUPPLY_W = 2000

# between a row's cells and its channel's trunks; two of them keep the
# wells of two rows nwell.2a apart
MARGIN = snap_up(-(-R["nwell.2a"] // 2))

# between the cells of one stack
STACK_GAP = R["nwell.2a"]

VIA2 = R["via2.1a"]
VIA3 = R["via3.1"]

# via3 centred in a track, over via3.5's 90 nm on two opposite sides
VIA3_MARGIN = (TRACK_W - VIA3) // 2

SIDES = ("left", "right")

# A guard ring around a stack: the clearance that keeps the ring's implant
# nsd.1 from the cells' own, a band wide enough for a via1 with met1's and
# met2's enclosures, and the implant or the n-well beyond the tap
RING_W = 500
RING_CLEAR = R["nsd.5a"] + R["nsd.1"]
RING_OUTSIDE = {"p": R["nsd.5a"], "n": R["difftap.10"]}
VIA1 = R["via.1a"]


def ring_margin(kind):
    """From a ringed stack's cells to the edge of its footprint."""
    return snap_up(RING_CLEAR + RING_W + RING_OUTSIDE[kind])


class RouteError(ValueError):
    """A floorplan that the router cannot place or route."""


@dataclass(frozen=True)
class Stack:
    """Cells one above the other in one place of a row, bottom first; a
    mirrored stack is flipped about its vertical axis, and a ringed one
    stands in a guard ring of its cells' body."""
    parts: tuple
    mirrored: bool = False
    ring: bool = False


def stack(*parts, mirrored=False, ring=False):
    return Stack(tuple(parts), mirrored, ring)


@dataclass(frozen=True)
class Row:
    """Stacks left to right; the stack at index centre sits centred on the
    block's vertical axis, and with no centre the whole row does."""
    stacks: tuple
    centre: int | None = None


@dataclass
class Pin:
    part: str
    net: str
    box: db.Box
    side: str
    row: int = 0


@dataclass
class Ring:
    """A guard ring around a stack, joined to its net by a met2 pin on the
    corner of its bottom side, through a via1."""
    parts: tuple
    kind: str
    net: str
    side: str
    row: int
    inner: db.Box = None
    pin: Pin = None

    @property
    def outer(self):
        return self.inner.enlarged(RING_W, RING_W)


@dataclass
class Track:
    net: str
    row: int
    left: int
    pins: list = field(default_factory=list)
    bottom: int = 0
    top: int = 0

    @property
    def right(self):
        return self.left + TRACK_W


@dataclass
class Trunk:
    """A horizontal run of one net in the channel below a row: a met2 trunk
    or a met4 rail. The upper band holds the row's own nets, the lower one
    the nets that the row shares with the row below alone."""
    net: str
    layer: str
    channel: int
    left: int
    right: int
    band: str
    slot: int = 0
    bottom: int = 0

    @property
    def width(self):
        return TRUNK_W if self.layer == "met2" else RAIL_W

    @property
    def top(self):
        return self.bottom + self.width


@dataclass
class Spine:
    net: str
    layer: str
    left: int
    right: int
    bottom: int = 0
    top: int = 0


@dataclass
class Placed:
    primitive: object
    trans: db.Trans
    box: db.Box
    row: int


@dataclass
class Block:
    drawing: Drawing
    placed: dict
    tracks: list
    trunks: list
    spines: list
    rings: list = field(default_factory=list)


def edge_pins(drawing):
    """Each labelled met2 pin box of a cell as (port, box, side), in the cell's own frame."""
    index = drawing.layout.find_layer(*LAYERS["met2_pin"])
    if index is None:
        return []
    frame = drawing.bbox()
    boxes, labels = [], []
    for shape in drawing.cell.shapes(index).each():
        if shape.is_text():
            labels.append((shape.text_string, shape.text_pos))
        else:
            boxes.append(shape.bbox())
    found = []
    for box in boxes:
        ports = {text for text, point in labels if box.contains(point)}
        if len(ports) != 1:
            raise RouteError(f"{drawing.name}: the met2 pin at {box} carries {len(ports)} labels")
        side = "left" if box.left == frame.left else "right" if box.right == frame.right else None
        if side is None:
            raise RouteError(f"{drawing.name}: the pin of {ports.pop()} at {box} reaches neither side")
        found.append((ports.pop(), box, side))
    return found


def capm_box(drawing):
    """The extent of a cell's capm, or None."""
    index = drawing.layout.find_layer(*LAYERS["capm"])
    if index is None or drawing.cell.shapes(index).is_empty():
        return None
    return db.Region(drawing.cell.shapes(index)).bbox()


def pack(spans, gap):
    """A slot for each span (start, end), lowest first by the left-edge rule,
    so that spans in one slot lie gap apart."""
    ends = []
    slots = [0] * len(spans)
    for index in sorted(range(len(spans)), key=lambda i: spans[i]):
        start, end = spans[index]
        slot = next((slot for slot, last in enumerate(ends) if last + gap <= start), len(ends))
        if slot == len(ends):
            ends.append(end)
        ends[slot] = end
        slots[index] = slot
    return slots


def pack_ordered(spans, gap, above):
    """Slots as pack, where each (a, b) of above puts span a in a lower slot
    than span b; a cycle raises."""
    slots = [None] * len(spans)
    waiting = set(range(len(spans)))
    slot = 0
    while waiting:
        ready = [i for i in sorted(waiting, key=lambda i: spans[i])
                 if all(slots[a] is not None and slots[a] < slot for a, b in above if b == i)]
        if not ready:
            raise RouteError(f"the tracks of a channel's two rows cross in a cycle: {sorted(above)}")
        end = None
        for index in ready:
            start, stop = spans[index]
            if end is None or end + gap <= start:
                slots[index] = slot
                waiting.discard(index)
                end = stop
        slot += 1
    return slots


def centred(x1, y1, x2, y2, size):
    """The square cut of one size centred in a box."""
    x = half_on_grid(x1 + x2 - size)
    y = half_on_grid(y1 + y2 - size)
    return x, y, x + size, y + size


def lengthened(bottom, top):
    """A met3 run's ends, stretched about its middle to m3.6's area."""
    short = TRACK_MIN - (top - bottom)
    if short <= 0:
        return bottom, top
    bottom -= half_on_grid(short)
    return bottom, bottom + TRACK_MIN


def flipped(side):
    return "right" if side == "left" else "left"


class Router:
    """Places rows of stacks top to bottom and routes every net.

    A met2 run goes from each pin out to a met3 track of its net beside the
    stack, one track a net and side. The tracks run down to met2 trunks or
    met4 rails in the channel below their row, and the trunks of a net in
    several rows run out to a spine at the block's side: met3 for signals,
    met4 for the two supplies, left and right. A net in two neighbouring rows
    alone meets in the channel between them, and the nets of metal4 stay in
    one row on a rail.
    """

    def __init__(self, name, rows, cells, nets, supplies, metal4=(), ports=()):
        self.name = name
        self.rows = rows
        self.cells = cells
        self.nets = nets
        self.supplies = tuple(supplies)
        self.metal4 = set(supplies) | set(metal4)
        self.ports = tuple(ports)
        self.pins_of = {part: edge_pins(primitive.drawing) for part, primitive in cells.items()}
        placed = [part for row in rows for item in row.stacks for part in item.parts]
        if sorted(placed) != sorted(cells):
            missing = sorted(set(cells) - set(placed))
            twice = sorted({part for part in placed if placed.count(part) > 1})
            unknown = sorted(set(placed) - set(cells))
            raise RouteError(f"the floorplan leaves out {missing}, places twice {twice} and names unknown {unknown}")
        for part, found in self.pins_of.items():
            ports = {port for port, _, _ in found}
            if ports != set(nets[part]):
                raise RouteError(f"{part}: pins {sorted(ports)}, nets given for {sorted(nets[part])}")
        self.ring_of = {item: self.ring_body(item) for row in rows for item in row.stacks if item.ring}

    def ring_body(self, item):
        """The tap kind and net of a ringed stack: one body for all its cells."""
        bodies = set()
        for part in item.parts:
            device = self.cells[part].params.get("device")
            if device is None or "B" not in self.nets[part]:
                raise RouteError(f"{part}: a guard ring holds only fets with a body port")
            bodies.add((body_kind(device), self.nets[part]["B"]))
        if len(bodies) != 1:
            raise RouteError(f"the ring around {item.parts} would hold bodies {sorted(bodies)}")
        return bodies.pop()

    # placement
    def side_nets(self, item):
        """The nets reached on each side of a stack, nearest the stack first."""
        found = {side: [] for side in SIDES}
        for part in item.parts:
            for port, box, side in sorted(self.pins_of[part], key=lambda pin: pin[1].bottom):
                side = flipped(side) if item.mirrored else side
                net = self.nets[part][port]
                if net not in found[side]:
                    found[side].append(net)
        if item.ring:
            net = self.ring_of[item][1]
            if not any(net in nets for nets in found.values()):
                found["left"].append(net)
        return found

    def ring_side(self, item):
        """The side of a ringed stack whose track of the ring's net takes its pin."""
        found = self.side_nets(item)
        return next(side for side in SIDES if self.ring_of[item][1] in found[side])

    def margin(self, item):
        return ring_margin(self.ring_of[item][0]) if item.ring else 0

    def edge_room(self, item, side):
        """From a stack's side to its first track: capm.11 in Magic's rules
        keeps met3 further from a MIM array than m3.2 does."""
        room = EDGE
        for part in item.parts:
            drawing = self.cells[part].drawing
            capm = capm_box(drawing)
            if capm is None:
                continue
            frame = drawing.bbox()
            own = flipped(side) if item.mirrored else side
            gap = capm.left - frame.left if own == "left" else frame.right - capm.right
            room = max(room, CAPM_CLEAR - gap)
        return room

    def stack_size(self, item):
        """A stack's footprint, its guard ring included."""
        boxes = [self.cells[part].drawing.bbox() for part in item.parts]
        edge = 2 * self.margin(item)
        return (max(box.width() for box in boxes) + edge,
                sum(box.height() for box in boxes) + STACK_GAP * (len(boxes) - 1) + edge)

    def row_spans(self, row):
        """Each stack's left edge and width, and the widths of its two channels."""
        widths = [self.stack_size(item)[0] for item in row.stacks]
        channels = [[self.edge_room(item, side) + len(nets) * TRACK_PITCH
                     for side, nets in self.side_nets(item).items()] for item in row.stacks]
        lefts = [0] * len(widths)
        if row.centre is not None:
            middle = channels[row.centre]
            middle[0] = middle[1] = max(middle)
            if widths[row.centre] % (2 * GRID):
                raise RouteError(f"{row.stacks[row.centre].parts} is {widths[row.centre]} nm wide, "
                                 f"and cannot be centred on the {GRID} nm grid")
            lefts[row.centre] = -widths[row.centre] // 2
            for index in range(row.centre - 1, -1, -1):
                lefts[index] = lefts[index + 1] - channels[index + 1][0] - channels[index][1] - widths[index]
            for index in range(row.centre + 1, len(widths)):
                lefts[index] = lefts[index - 1] + widths[index - 1] + channels[index - 1][1] + channels[index][0]
        else:
            x = -half_on_grid(sum(widths) + sum(sum(pair) for pair in channels))
            for index, (width, (left, right)) in enumerate(zip(widths, channels)):
                lefts[index] = x + left
                x += left + width + right
        return lefts, widths, channels

    def place(self):
        """Every part's transformation, each row's bottom at y = 0 for now."""
        self.placed = {}
        self.rings = {}
        self.spans = []
        self.heights = []
        self.margins = []
        for index, row in enumerate(self.rows):
            lefts, widths, channels = self.row_spans(row)
            self.spans.append((lefts, widths, channels))
            self.heights.append(max(self.stack_size(item)[1] for item in row.stacks))
            for position, (item, left, width) in enumerate(zip(row.stacks, lefts, widths)):
                edge = self.margin(item)
                y = edge
                for part in item.parts:
                    box = self.cells[part].drawing.bbox()

                    # a stack's cells line up on its side away from the axis
                    if position == row.centre:
                        x = left + half_on_grid(width - box.width())
                    elif 2 * left + width < 0:
                        x = left + edge
                    else:
                        x = left + width - edge - box.width()
                    if item.mirrored:
                        trans = db.Trans(2, True, x + box.right, y - box.bottom)
                    else:
                        trans = db.Trans(0, False, x - box.left, y - box.bottom)
                    self.placed[part] = Placed(self.cells[part], trans, box.transformed(trans), index)
                    y += box.height() + STACK_GAP
                if item.ring:
                    kind, net = self.ring_of[item]
                    inner = db.Box()
                    for part in item.parts:
                        inner += self.placed[part].box
                    self.rings[item] = Ring(item.parts, kind, net, self.ring_side(item), index,
                                            inner.enlarged(RING_CLEAR, RING_CLEAR))
            self.margins.append(self.capm_margins(index))

    def capm_margins(self, index):
        """The channel margins below and above a row, its bottom at y = 0:
        MARGIN, or more where a MIM array lies near the row's bottom or top."""
        below, above = MARGIN, MARGIN
        for item in self.rows[index].stacks:
            for part in item.parts:
                capm = capm_box(self.cells[part].drawing)
                if capm is None:
                    continue
                capm = capm.transformed(self.placed[part].trans)
                below = max(below, CAPM_CLEAR - capm.bottom)
                above = max(above, CAPM_CLEAR - (self.heights[index] - capm.top))
        return below, above

    # routing
    def collect_tracks(self):
        """One track a net and stack side, with its pins."""
        self.pins = []
        self.tracks = []
        for index, row in enumerate(self.rows):
            lefts, widths, _ = self.spans[index]
            for item, left, width in zip(row.stacks, lefts, widths):
                own = {}
                for side, nets in self.side_nets(item).items():
                    edge = self.edge_room(item, side)
                    for position, net in enumerate(nets):
                        if side == "left":
                            x = left - edge - position * TRACK_PITCH - TRACK_W
                        else:
                            x = left + width + edge + position * TRACK_PITCH
                        own[side, net] = Track(net, index, x)
                        self.tracks.append(own[side, net])
                for part in item.parts:
                    placed = self.placed[part]
                    for port, box, side in self.pins_of[part]:
                        side = flipped(side) if item.mirrored else side
                        pin = Pin(part, self.nets[part][port], box.transformed(placed.trans), side, index)
                        self.pins.append(pin)
                        own[side, pin.net].pins.append(pin)
                if item.ring:
                    ring = self.rings[item]
                    outer = ring.outer
                    if ring.side == "left":
                        box = db.Box(outer.left, outer.bottom, ring.inner.left, ring.inner.bottom)
                    else:
                        box = db.Box(ring.inner.right, outer.bottom, outer.right, ring.inner.bottom)
                    ring.pin = Pin(f"ring of {item.parts[0]}", ring.net, box, ring.side, index)
                    self.pins.append(ring.pin)
                    own[ring.side, ring.net].pins.append(ring.pin)

    def classify(self):
        """Each net's rows: supplies, ports and nets of rows apart take a
        spine, a net of two neighbouring rows alone shares their channel."""
        rows_of = {}
        for track in self.tracks:
            rows_of.setdefault(track.net, set()).add(track.row)
        self.rows_of = {net: sorted(rows) for net, rows in rows_of.items()}
        self.spine_nets, self.shared = [], {}
        for net, rows in self.rows_of.items():
            if net in self.supplies or net in self.ports:
                self.spine_nets.append(net)
            elif len(rows) == 2 and rows[1] == rows[0] + 1:
                self.shared[net] = rows[0]
            elif len(rows) > 1:
                self.spine_nets.append(net)
        for net in sorted(self.metal4 - set(self.supplies)):
            if net in self.spine_nets or net in self.shared:
                raise RouteError(f"{net} runs on met4 within one row, but lies in rows {self.rows_of[net]}")
        missing = [port for port in self.ports if port not in self.rows_of]
        if missing:
            raise RouteError(f"ports with no pin in the block: {missing}")

    def make_spines(self):
        """Signal spines in met3 columns beside the rows, the supplies' on met4 outside them."""
        inner = (min(lefts[0] - channels[0][0] for lefts, _, channels in self.spans),
                 max(lefts[-1] + widths[-1] + channels[-1][1] for lefts, widths, channels in self.spans))
        signals = [net for net in self.spine_nets if net not in self.supplies]
        sides = {net: "left" if sum(2 * t.left + TRACK_W for t in self.tracks if t.net == net) < 0 else "right"
                 for net in signals}
        self.spines = {}
        columns = {}
        for side in SIDES:
            nets = [net for net in signals if sides[net] == side]
            slots = pack([(self.rows_of[net][0], self.rows_of[net][-1]) for net in nets], 1)
            columns[side] = max(slots, default=-1) + 1
            for net, slot in zip(nets, slots):
                if side == "left":
                    right = inner[0] - slot * TRACK_PITCH
                    self.spines[net] = Spine(net, "met3", right - TRACK_W, right)
                else:
                    left = inner[1] + slot * TRACK_PITCH
                    self.spines[net] = Spine(net, "met3", left, left + TRACK_W)
        for net, side in zip(self.supplies, SIDES):
            if net not in self.rows_of:
                continue
            if side == "left":
                right = inner[0] - columns[side] * TRACK_PITCH
                self.spines[net] = Spine(net, "met4", right - SUPPLY_W, right)
            else:
                left = inner[1] + columns[side] * TRACK_PITCH
                self.spines[net] = Spine(net, "met4", left, left + SUPPLY_W)

    def make_trunks(self):
        """The trunks of each channel, in their bands and slots."""
        self.trunks = []
        for index in range(len(self.rows)):
            own = {}
            for track in self.tracks:
                if track.row == index:
                    own.setdefault(track.net, []).append(track)
            mine = []
            for net, tracks in own.items():
                spine = self.spines.get(net)
                if net in self.shared:
                    if self.shared[net] != index:
                        continue
                    tracks = tracks + [t for t in self.tracks if t.net == net and t.row == index + 1]
                elif spine is None and len(tracks) < 2:
                    continue
                xs = [x for t in tracks for x in (t.left, t.right)]
                if spine is not None:
                    xs += [spine.left, spine.right]
                layer = "met4" if net in self.metal4 else "met2"
                mine.append(Trunk(net, layer, index, min(xs), max(xs), "lower" if net in self.shared else "upper"))
            self.trunks += mine

            # the row's own trunks and rails share the upper band
            for layer, gap in (("met2", R["m2.2"]), ("met4", R["m4.2"])):
                chosen = [t for t in mine if t.layer == layer and t.band == "upper"]
                for trunk, slot in zip(chosen, pack([(t.left, t.right) for t in chosen], gap)):
                    trunk.slot = slot

            # in the lower band, a track that comes down from the row above
            # must end above one of another net that comes up from the row below
            lower = [t for t in mine if t.band == "lower"]
            above = []
            for a, first in enumerate(lower):
                downs = [t for t in self.tracks if t.net == first.net and t.row == index]
                for b, second in enumerate(lower):
                    ups = [t for t in self.tracks if t.net == second.net and t.row == index + 1]
                    if a != b and any(down.left < up.right + R["m3.2"] and up.left < down.right + R["m3.2"]
                                      for down in downs for up in ups):
                        above.append((a, b))
            for trunk, slot in zip(lower, pack_ordered([(t.left, t.right) for t in lower], R["m2.2"], above)):
                trunk.slot = slot

    def stack_rows(self):
        """Rows and their channels from y = 0 down, and every part and pin moved to its row."""
        y = 0
        self.row_y = []
        for index in range(len(self.rows)):
            bottom = y - self.heights[index]
            self.row_y.append(bottom)
            mine = [t for t in self.trunks if t.channel == index]
            upper = max([(t.slot + 1) * (TRUNK_PITCH if t.layer == "met2" else RAIL_PITCH)
                         for t in mine if t.band == "upper"] + [0])
            lower = max([(t.slot + 1) * TRUNK_PITCH for t in mine if t.band == "lower"] + [0])
            top_margin = self.margins[index][0]
            bottom_margin = self.margins[index + 1][1] if index + 1 < len(self.rows) else MARGIN
            for trunk in mine:
                if trunk.band == "upper":
                    pitch = TRUNK_PITCH if trunk.layer == "met2" else RAIL_PITCH
                    trunk.bottom = bottom - top_margin - trunk.slot * pitch - trunk.width
                else:
                    trunk.bottom = bottom - top_margin - upper - trunk.slot * TRUNK_PITCH - TRUNK_W
            y = bottom - top_margin - upper - lower - bottom_margin

        for part in self.placed.values():
            shift = db.Trans(0, self.row_y[part.row])
            part.trans = shift * part.trans
            part.box = part.box.transformed(shift)
        for pin in self.pins:
            pin.box = pin.box.transformed(db.Trans(0, self.row_y[pin.row]))
        for ring in self.rings.values():
            ring.inner = ring.inner.transformed(db.Trans(0, self.row_y[ring.row]))

    def extend_tracks(self):
        """Each track from its pins' cuts to its trunk, below or, for the
        lower row of a shared net, above."""
        ends = {(trunk.net, trunk.channel): trunk for trunk in self.trunks}
        for track in self.tracks:
            lows, highs = [], []
            for pin in track.pins:
                via = centred(track.left, pin.box.bottom, track.right, pin.box.top, VIA2)
                lows.append(min(pin.box.bottom, via[1] - R["m3.4"]))
                highs.append(max(pin.box.top, via[3] + R["m3.4"]))
            if (track.net, track.row) in ends:
                lows.append(ends[track.net, track.row].bottom)
            if self.shared.get(track.net) == track.row - 1:
                highs.append(ends[track.net, track.row - 1].top)
            track.bottom, track.top = lengthened(min(lows), max(highs))

    def size_spines(self):
        for spine in self.spines.values():
            own = [trunk for trunk in self.trunks if trunk.net == spine.net]
            spine.bottom = min(trunk.bottom for trunk in own)
            spine.top = max(trunk.top for trunk in own)
            if spine.layer == "met3":
                spine.bottom, spine.top = lengthened(spine.bottom, spine.top)

    # drawing
    def draw(self):
        d = Drawing(self.name)
        for placed in self.placed.values():
            d.instance(placed.primitive.drawing, placed.trans)

        # each pin out to its track
        for track in self.tracks:
            for pin in track.pins:
                if pin.side == "left":
                    d.rect("met2", track.left, pin.box.bottom, pin.box.left, pin.box.top)
                else:
                    d.rect("met2", pin.box.right, pin.box.bottom, track.right, pin.box.top)
                d.rect("via2", *centred(track.left, pin.box.bottom, track.right, pin.box.top, VIA2))
            d.rect("met3", track.left, track.bottom, track.right, track.top)

        # guard rings, each joined to its track by a met2 pin on a via1
        for ring in self.rings.values():
            guard.draw_ring(d, ring.kind, (ring.inner.left, ring.inner.bottom, ring.inner.right, ring.inner.top),
                            RING_W, ring.net, label=False)
            box = ring.pin.box
            d.rect("met2", box.left, box.bottom, box.right, box.top)
            d.rect("via", *centred(box.left, box.bottom, box.right, box.top, VIA1))

        # trunks and rails, cut to their tracks and met3 spines
        for trunk in self.trunks:
            d.rect(trunk.layer, trunk.left, trunk.bottom, trunk.right, trunk.top)
            reached = [(t.left, t.right) for t in self.tracks if t.net == trunk.net
                       and (t.row == trunk.channel or (trunk.band == "lower" and t.row == trunk.channel + 1))]
            spine = self.spines.get(trunk.net)
            if spine is not None and spine.layer == "met3":
                reached.append((spine.left, spine.right))
            for left, right in reached:
                if trunk.layer == "met2":
                    d.rect("via2", *centred(left, trunk.bottom, right, trunk.top, VIA2))
                else:
                    cuts(d, "via3", (left, trunk.bottom, right, trunk.top), VIA3, R["via3.2"],
                         VIA3_MARGIN, VIA3_MARGIN)

        # spines, with the ports' labels
        for spine in self.spines.values():
            d.rect(spine.layer, spine.left, spine.bottom, spine.right, spine.top)
            if spine.net in self.ports:
                d.label(spine.layer, spine.net, spine.left, spine.bottom, spine.right, spine.top)
        return d

    def build(self):
        self.place()
        self.collect_tracks()
        self.classify()
        self.make_spines()
        self.make_trunks()
        self.stack_rows()
        self.extend_tracks()
        self.size_spines()
        return Block(self.draw(), self.placed, self.tracks, self.trunks, list(self.spines.values()),
                     list(self.rings.values()))


def build(name, rows, cells, nets, supplies, metal4=(), ports=()):
    """Place and route a block; cells maps each part to its primitive, nets
    each part's ports to their nets, and supplies names the nets of the left
    and the right met4 spine."""
    return Router(name, rows, cells, nets, supplies, metal4, ports).build()
