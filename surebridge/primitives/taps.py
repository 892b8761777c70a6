"""Tap reach of diffusion rows"""

from ..tech import IMPLANT, RULES, opposite

R = RULES

# Magic's full rules measure LU.2 and LU.3 from the centre of a tap's licon,
# growing the merged contacts square by square, so a diffusion point is
# reached when it lies within this distance of a contact's edge in x and y.
REACH = R["LU.2"] - R["licon.1"] // 2

# Magic merges contacts closer than their spacing into one contact area
CONTACT_MERGE = R["licon.2"] // 2


class ReachError(ValueError):
    """A diffusion island that no tap strip of its body type faces."""


def contact_strips(d, kind):
    """Boxes of contacted tap of kind 'p' or 'n', merged as Magic merges them."""
    contacts = d.region("licon") & d.region("tap") & d.region(IMPLANT[kind])
    merged = contacts.sized(CONTACT_MERGE).sized(-CONTACT_MERGE)
    return [polygon.bbox() for polygon in merged.each()]


def islands(d, polarity):
    """Bounding boxes of the device diffusion islands of one polarity."""
    diffusion = d.region("diff").merged() & d.region(IMPLANT[polarity])
    return [polygon.bbox() for polygon in diffusion.merged().each()]


def gaps(island, strips):
    """Distances from an island's bottom and top edges to the nearest strip
    below and above; None where there is none.

    A strip counts where it falls short of the island's ends in x by no more
    than its distance in y, so that the distance in y decides the reach.
    """
    below, above = [], []
    for strip in strips:
        short = max(0, strip.left - island.left, island.right - strip.right)
        if strip.top <= island.bottom and island.bottom - strip.top >= short:
            below.append(island.bottom - strip.top)
        elif strip.bottom >= island.top and strip.bottom - island.top >= short:
            above.append(strip.bottom - island.top)
    return min(below, default=None), min(above, default=None)


def height_limit(gap_below, gap_above):
    """Tallest island whose every point lies within REACH of a strip."""
    if gap_below is None and gap_above is None:
        return None
    if gap_below is None or gap_above is None:
        return REACH - (gap_above if gap_below is None else gap_below)
    return 2 * REACH - gap_below - gap_above


def tallest(d, polarity):
    """The tallest that every island of one polarity may be, in nm, or None
    where the drawing has no such island."""
    strips = contact_strips(d, opposite(polarity))
    found = []
    for island in islands(d, polarity):
        limit = height_limit(*gaps(island, strips))
        if limit is None:
            raise ReachError(f"the {polarity} diffusion at ({island.left / 1000:g}, {island.bottom / 1000:g}) um "
                             f"faces no {opposite(polarity)}-tap strip above or below")
        found.append(limit)
    return min(found, default=None)
