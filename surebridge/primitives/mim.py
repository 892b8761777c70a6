"""Common-centroid MIM capacitor arrays"""

from ..draw import Drawing, cut_row, half_on_grid
from ..tech import GRID, RULES, check_kit
from . import pins
from .base import Device, Limit, Primitive, check_limits, fmt_um
from .placement import array_placement, grid_shape, one_odd

R = RULES
MODEL = "sky130_fd_pr__cap_mim_m3_1"
MAX_CAPS = 4
MAX_UNITS = 256

# Bottom plates of met3 around capm, apart by capm.2b
PLATE_ENC = R["capm.3"]
PLATE_GAP = R["capm.2b"]

# Magic's capm.11 keeps other met3 1.34 um from capm (capm.2b beyond
# capm.3), more than the 0.5 um of the KLayout deck.
CAPM_CLEAR = max(R["capm.11"], R["capm.2b"] + R["capm.3"])

# Top-plate straps on met4, with via3 onto capm
VIA3 = R["via3.1"]
VIA3_PITCH = 1000
STRAP_W = VIA3 + 2 * 100
STRAP_PITCH_MIN = STRAP_W + R["m4.2"]

# Bottom-plate buses on met2 in the row gap, reached by a met3 tab from each plate
VIA2 = R["via2.1a"]
BUS_W = VIA2 + 2 * R["via2.4a"]
BUS_SPACE = 200
BUS_PITCH = BUS_W + BUS_SPACE
BUS_TOP = 300
TAB_W = 2 * VIA2 + R["via2.2"] + 2 * R["via2.4a"]

# Spines on met3 beside the array, tops on the left and bottoms on the right
SPINE_W = 400
SPINE_SPACE = 400
SPINE_CLEAR = 1400


# Parameter limits
def unlisted(params):
    counts = params["counts"]
    if not isinstance(counts, (list, tuple)):
        return f"counts must list the units of each capacitor, not {counts!r}"
    return None


def capacitors_outside(params):
    counts = list(params["counts"])
    if not 2 <= len(counts) <= MAX_CAPS:
        return f"counts = {counts} is outside 2 to {MAX_CAPS} capacitors"
    return None


def wrong_count(params):
    for index, value in enumerate(params["counts"], 1):
        if not isinstance(value, int) or isinstance(value, bool):
            return f"counts[{index}] must be a whole number, not {value!r}"
        if value < 1:
            return f"counts[{index}] = {value} is below 1 unit"
    return None


def units_above(params):
    total = sum(params["counts"])
    if total > MAX_UNITS:
        return f"counts add up to {total} units, above {MAX_UNITS}"
    return None


def odd_counts(params):
    counts = list(params["counts"])
    return one_odd(counts, lambda odd: f"counts = {counts} has {len(odd)} odd counts, but only one capacitor "
                                       f"can take the centre unit")


def no_dummies(params):
    dummies = params["dummies"]
    if not isinstance(dummies, bool):
        return f"dummies must be true or false, not {dummies!r}"
    if not dummies:
        return ("dummies = False would put capacitor units on the array edge, where they see another "
                "neighbourhood than the inner units; every edge place must be a dummy, and the "
                "symmetry check fails any other array")
    return None


def strap_room(params):
    """Height of l that holds a top-plate strap for each capacitor and DUM."""
    return (len(params["counts"]) + 1) * STRAP_PITCH_MIN


LIMITS = (
    Limit("w", "capm.1", low=R["capm.1"]),
    Limit("counts", "library", test=unlisted, text="a list of unit counts, one for each capacitor"),
    Limit("counts", "library", test=capacitors_outside, text=f"2 to {MAX_CAPS} capacitors"),
    Limit("counts", "library", test=wrong_count, text="at least 1 unit for each capacitor"),
    Limit("counts", "library: extraction time", test=units_above, text=f"at most {MAX_UNITS} units in all"),
    Limit("counts", "common centroid: point symmetry", test=odd_counts,
          text="at most one odd count, whose capacitor takes the centre unit"),
    Limit("dummies", "library", test=no_dummies, text="true: a ring of dummy units on every edge place"),
    Limit("l", "m4.2 with capm.4: a top-plate strap for each capacitor and DUM", low=strap_room,
          text=f"at least {STRAP_PITCH_MIN / 1000:g} um for each capacitor and for DUM"),
)


def bus_depth(caps):
    """Depth of the row gap's buses, one for each capacitor and DUM."""
    return BUS_TOP + caps * BUS_PITCH + BUS_W


def pitches(w_nm, l_nm, caps):
    """Unit pitch across and up an array of caps capacitors."""
    return w_nm + 2 * PLATE_ENC + PLATE_GAP, l_nm + bus_depth(caps) + CAPM_CLEAR


def strap_offsets(l_nm, straps):
    """Centres of the met4 straps over a unit, from its capm bottom, top strap first."""
    pitch = l_nm // straps // (2 * GRID) * (2 * GRID)
    margin = half_on_grid(l_nm - straps * pitch)
    return [l_nm - margin - pitch * index - pitch // 2 for index in range(straps)]


def cell_name(w_nm, l_nm, counts):
    return f"sb_mim_{fmt_um(w_nm)}x{fmt_um(l_nm)}_{'_'.join(str(n) for n in counts)}"


def mim(w=8.0, l=8.0, counts=(4, 4), dummies=True, name=None, kit="sky130"):
    """An array of cap_mim_m3_1 units of w by l um, counts[k] units for
    capacitor k + 1, placed common-centroid, with a ring of dummy units.

    The inner grid is near square; its spare places hold dummy units too.
    Each row carries a met4 strap for every top plate across the full width,
    and the straps of a top plate meet on a met3 spine at the left. Each
    unit's own met3 plate drops to its capacitor's met2 bus under the row,
    and the buses meet on met3 spines at the right. Dummies tie both plates
    to DUM.
    """
    check_kit(kit)
    checked = check_limits(LIMITS, {"w": w, "l": l, "counts": counts, "dummies": dummies})
    w_nm, l_nm = checked["w_nm"], checked["l_nm"]
    counts = tuple(counts)
    caps = len(counts)
    name = name or cell_name(w_nm, l_nm, counts)

    pitch_x, pitch_y = pitches(w_nm, l_nm, caps)
    depth = bus_depth(caps)
    rows, cols = grid_shape(sum(counts), pitch_x, pitch_y)
    grid = array_placement(counts, rows, cols)
    all_rows, all_cols = rows + 2, cols + 2
    tops = [f"T{k + 1}" for k in range(caps)]
    bottoms = [f"B{k + 1}" for k in range(caps)]
    dummy = caps
    offsets = strap_offsets(l_nm, caps + 1)

    d = Drawing(name)
    devices = []
    numbers = [0] * (caps + 1)
    for i in range(all_rows):
        for j in range(all_cols):
            inside = 0 < i <= rows and 0 < j <= cols
            k = grid[i - 1][j - 1] if inside else dummy
            x1, y1 = j * pitch_x, i * pitch_y
            x2, y2 = x1 + w_nm, y1 + l_nm

            # draw capm over its own met3 plate
            d.rect("capm", x1, y1, x2, y2)
            d.rect("met3", x1 - PLATE_ENC, y1 - PLATE_ENC, x2 + PLATE_ENC, y2 + PLATE_ENC)

            # join capm to its capacitor's strap
            centre = y1 + offsets[k]
            for x in cut_row(x1, x2, VIA3, VIA3_PITCH - VIA3, R["capm.4"]):
                d.rect("via3", x, centre - VIA3 // 2, x + VIA3, centre + VIA3 // 2)

            # drop a tab to its capacitor's bus, via2 clear of capm
            top = y1 - BUS_TOP - k * BUS_PITCH
            tab_x = x1 + half_on_grid(w_nm)
            d.rect("met3", tab_x - TAB_W // 2, top - BUS_W, tab_x + TAB_W // 2, y1)
            for x in (tab_x - TAB_W // 2 + R["via2.4a"], tab_x + TAB_W // 2 - R["via2.4a"] - VIA2):
                d.rect("via2", x, top - BUS_W + R["via2.4a"], x + VIA2, top - R["via2.4a"])

            numbers[k] += 1
            if k == dummy:
                devices.append(Device(f"D{numbers[k]}", MODEL, ("DUM", "DUM"),
                                      {"w": w_nm / 1000, "l": l_nm / 1000}))
            else:
                devices.append(Device(f"C{k + 1}_{numbers[k]}", MODEL, (tops[k], bottoms[k]),
                                      {"w": w_nm / 1000, "l": l_nm / 1000}))

    # place spines, DUM innermost on the left with the tops and the bottoms on the right
    left_nets = ["DUM"] + tops
    left_edge = -PLATE_ENC - SPINE_CLEAR
    right_edge = (all_cols - 1) * pitch_x + w_nm + PLATE_ENC + SPINE_CLEAR
    spine_y1 = -depth
    spine_y2 = (all_rows - 1) * pitch_y + offsets[0] + STRAP_W // 2
    spines = {}
    for index, net in enumerate(left_nets):
        x2 = left_edge - index * (SPINE_W + SPINE_SPACE)
        spines[net] = (x2 - SPINE_W, x2)
    for index, net in enumerate(bottoms):
        x1 = right_edge + index * (SPINE_W + SPINE_SPACE)
        spines[net] = (x1, x1 + SPINE_W)
    for net, (x1, x2) in spines.items():
        d.rect("met3", x1, spine_y1, x2, spine_y2)
    strap_x1 = spines[left_nets[-1]][0]
    strap_x2 = (all_cols - 1) * pitch_x + w_nm + PLATE_ENC
    bus_x2 = spines[bottoms[-1]][1]
    array_x1 = -PLATE_ENC

    # run straps and buses along every row, each joined to its own spine
    nets = tops + ["DUM"]
    bus_nets = bottoms + ["DUM"]
    for i in range(all_rows):
        y0 = i * pitch_y
        for index, net in enumerate(nets):
            centre = y0 + offsets[index]
            d.rect("met4", strap_x1, centre - STRAP_W // 2, strap_x2, centre + STRAP_W // 2)
            sx1, sx2 = spines[net]
            middle = half_on_grid(sx1 + sx2)
            d.rect("via3", middle - VIA3 // 2, centre - VIA3 // 2, middle + VIA3 // 2, centre + VIA3 // 2)
        for index, net in enumerate(bus_nets):
            top = y0 - BUS_TOP - index * BUS_PITCH
            x1, x2 = (spines[net][0], strap_x2) if net == "DUM" else (array_x1, bus_x2)
            d.rect("met2", x1, top - BUS_W, x2, top)
            sx1, sx2 = spines[net]
            middle = half_on_grid(sx1 + sx2)
            d.rect("via2", middle - VIA2 // 2, top - BUS_W + R["via2.4a"],
                   middle + VIA2 // 2, top - R["via2.4a"])

    # bring the tops and DUM out at the left from their spines, the bottoms
    # at the right from their buses under the first row, each at its bus's height
    ends = []
    for index, net in enumerate(bus_nets):
        top = -BUS_TOP - index * BUS_PITCH
        if net in bottoms:
            ends.append(pins.Pin(net, "met2", (array_x1, top - BUS_W, bus_x2, top), "right"))
    for index, net in enumerate(tops + ["DUM"]):
        top = -BUS_TOP - index * BUS_PITCH
        ends.append(pins.Pin(net, "met3", (spines[net][0], top - BUS_W, spines[net][1], top), "left"))
    pins.draw(d, ends)

    # list the ports, each top before its bottom
    ports = []
    for top, bottom in zip(tops, bottoms):
        ports += [top, bottom]
    ports.append("DUM")

    # record the centre of the capm grid, which every capacitor's units share
    centre = ((all_cols - 1) * pitch_x + w_nm) / 2, ((all_rows - 1) * pitch_y + l_nm) / 2
    return Primitive(name=name, family="mim", drawing=d, ports=ports, devices=devices,
                     params={"w": w, "l": l, "counts": list(counts), "dummies": dummies,
                             "placement": grid, "rows": rows, "cols": cols, "centre_nm": centre})
