"""Port pins on met2 at the cell's edge"""

from dataclasses import dataclass

from ..draw import cuts, vias
from ..tech import RULES

R = RULES

# the stretch at the end of a start box that holds the vias, centred with
# via.5a and m2.5 along a strap
VIA_END = R["via.1a"] + 2 * R["via.5a"]


@dataclass
class Pin:
    """A port brought out on met2 from box, a shape of layer, to the cell's
    left or right edge; the run keeps the box's height."""
    net: str
    layer: str
    box: tuple
    side: str


def draw(d, pins):
    """Run every pin's met2 to the edge of the cell as drawn so far, and
    label each run as its port's pin.

    Call this last: the runs end on the bounding box of every other shape,
    wells and implants included, so that a block can reach each port from
    outside the cell without reaching in.
    """
    edge = d.bbox()
    for pin in pins:
        x1, y1, x2, y2 = pin.box
        width = min(VIA_END, x2 - x1)
        end = (x1, y1, x1 + width, y2) if pin.side == "left" else (x2 - width, y1, x2, y2)

        # join the starting metal to met2
        if pin.layer == "met1":
            vias(d, end, R["via.4a"], R["via.4a"])
        elif pin.layer == "met3":
            cuts(d, "via2", (x1, y1, x2, y2), R["via2.1a"], R["via2.2"], R["m3.4"], R["via2.4a"])
        elif pin.layer != "met2":
            raise ValueError(f"pin {pin.net} starts on {pin.layer}, not on met1, met2 or met3")

        # run met2 out from the cuts and label it
        reach = (x1, x2) if pin.layer == "met3" else (end[0], end[2])
        run = (edge.left, y1, reach[1], y2) if pin.side == "left" else (reach[0], y1, edge.right, y2)
        d.rect("met2", *run)
        d.label("met2", pin.net, *run)
    return edge
