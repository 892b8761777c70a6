"""Common-centroid MIM capacitor arrays"""

import math
from functools import lru_cache

from ..draw import Drawing, cut_row, half_on_grid
from ..tech import GRID, RULES, check_kit
from . import pins
from .base import Device, Limit, Primitive, check_limits, fmt_um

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

# Weight of the second-moment mismatch against one same-capacitor neighbour
MOMENT_WEIGHT = 20.0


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
    odd = [value for value in counts if value % 2]
    if len(odd) > 1:
        return (f"counts = {counts} has {len(odd)} odd counts, but only one capacitor can take "
                f"the centre unit")
    return None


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


@lru_cache(maxsize=256)
def grid_shape(total, pitch_x, pitch_y):
    """Rows and columns of the inner grid for total units.

    The grid of least perimeter wins, then the one with fewer spare places.
    The perimeter keeps the grid near square in um while it holds few
    spares: 251 units take 15 x 17 and not 11 x 23 or 1 x 251. An odd total
    needs the centre place of an odd grid.
    """
    best = None
    for rows in range(1, total + 1):
        cols = -(-total // rows)
        if total % 2 and rows * cols % 2 == 0:
            if rows % 2 == 0:
                continue
            cols += 1
        key = (rows * pitch_y + cols * pitch_x, rows * cols - total)
        if best is None or key < best[0]:
            best = (key, rows, cols)
    return best[1], best[2]


@lru_cache(maxsize=64)
def placement(counts, rows, cols):
    """Capacitor index of every place, rows from the bottom; len(counts) marks a spare.

    Places are filled in pairs point-symmetric about the centre, so every
    centroid is the centre. The odd capacitor takes the centre place, which
    is spare where the total is even, and the other spare places are the
    pairs farthest from the centre. The live pairs are dealt in order of
    distance from the centre, each to the capacitor furthest behind its
    share, and then swapped while that lowers the count of same-capacitor
    neighbours plus the mismatch of second moments.
    """
    spare = len(counts)
    cr, cc = (rows - 1) / 2, (cols - 1) / 2

    def mirror(cell):
        return rows - 1 - cell[0], cols - 1 - cell[1]

    cells = [(r, c) for r in range(rows) for c in range(cols)]
    pairs = [cell for cell in cells if cell < mirror(cell)]
    middle = [cell for cell in cells if cell == mirror(cell)]
    pairs.sort(key=lambda p: ((p[0] - cr) ** 2 + (p[1] - cc) ** 2, math.atan2(p[0] - cr, p[1] - cc)))
    grid = {}

    # fill the centre
    if middle:
        odd = [k for k, n in enumerate(counts) if n % 2]
        grid[middle[0]] = odd[0] if odd else spare

    # leave the farthest pairs spare
    live = pairs[:len(pairs) - (rows * cols - sum(counts)) // 2]
    for pair in pairs[len(live):]:
        grid[pair] = grid[mirror(pair)] = spare

    # deal the live pairs
    share = [n // 2 for n in counts]
    placed = [0] * len(counts)
    for step, pair in enumerate(live):
        k = max((k for k in range(len(counts)) if placed[k] < share[k]),
                key=lambda k: (share[k] * (step + 1) / len(live) - placed[k], share[k]))
        placed[k] += 1
        grid[pair] = grid[mirror(pair)] = k

    # sum second moments
    def moments(cell):
        dy, dx = cell[0] - cr, cell[1] - cc
        return dx * dx, dy * dy, dx * dy

    used = [cell for cell in cells if grid[cell] != spare]
    whole = [sum(moments(cell)[i] for cell in used) / len(used) for i in range(3)]
    sums = [[0.0, 0.0, 0.0] for _ in counts]
    for cell in used:
        for i, value in enumerate(moments(cell)):
            sums[grid[cell]][i] += value

    def mismatch():
        error = 0.0
        for k, n in enumerate(counts):
            mxx, myy, mxy = (value / n for value in sums[k])
            if whole[0]:
                error += ((mxx - whole[0]) / whole[0]) ** 2
            if whole[1]:
                error += ((myy - whole[1]) / whole[1]) ** 2
            if whole[0] and whole[1]:
                error += mxy * mxy / (whole[0] * whole[1])
        return error

    def edges_at(group):
        found = set()
        for r, c in group:
            for nr, nc in ((r + 1, c), (r - 1, c), (r, c + 1), (r, c - 1)):
                if 0 <= nr < rows and 0 <= nc < cols:
                    found.add(tuple(sorted(((r, c), (nr, nc)))))
        return found

    def same(edges):
        return sum(grid[a] == grid[b] for a, b in edges)

    def move(pair, old, new):
        for cell in {pair, mirror(pair)}:
            for i, value in enumerate(moments(cell)):
                sums[old][i] -= value
                sums[new][i] += value
            grid[cell] = new

    # swap pairs while the cost falls
    error = mismatch()
    improved = True
    while improved:
        improved = False
        for i, p in enumerate(live):
            for q in live[i + 1:]:
                a, b = grid[p], grid[q]
                if a == b:
                    continue
                edges = edges_at([p, mirror(p), q, mirror(q)])
                before = same(edges) + MOMENT_WEIGHT * error
                move(p, a, b)
                move(q, b, a)
                new_error = mismatch()
                if same(edges) + MOMENT_WEIGHT * new_error < before - 1e-9:
                    error = new_error
                    improved = True
                else:
                    move(p, b, a)
                    move(q, a, b)
    return tuple(tuple(grid[(r, c)] for c in range(cols)) for r in range(rows))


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
    grid = placement(counts, rows, cols)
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
