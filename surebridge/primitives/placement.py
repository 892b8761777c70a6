"""Common-centroid placement"""

import math
from functools import lru_cache

from .base import ParameterError

# Weight of the second-moment mismatch against one same-capacitor neighbour
MOMENT_WEIGHT = 20.0


def odd_devices(counts):
    """Numbers, counted from 1, of the devices of an odd unit count."""
    return [number for number, units in enumerate(counts, 1) if units % 2]


def one_odd(counts, refusal):
    """None where at most one count is odd, else refusal(odd) of the odd
    counts' numbers: a device of an odd count takes the centre place, which
    only one device can have."""
    odd = odd_devices(counts)
    return refusal(odd) if len(odd) > 1 else None


def palindrome(counts):
    """Spread units of each device evenly over a sequence that reads the same
    both ways, so that every device's centroid is the middle."""
    refusal = one_odd(list(counts.values()),
                      lambda odd: f"unit counts {counts} have more than one odd count; no common centroid")
    if refusal:
        raise ParameterError(refusal)
    half = {name: n // 2 for name, n in counts.items()}
    total = sum(half.values())
    placed = {name: 0 for name in half}
    left = []
    for step in range(total):
        # pick the device furthest behind its share
        name = max((n for n in half if placed[n] < half[n]),
                   key=lambda n: (half[n] * (step + 1) / total - placed[n], half[n]))
        placed[name] += 1
        left.append(name)
    middle = [name for name, n in counts.items() if n % 2]
    return left + middle + left[::-1]


def cross_orders(units):
    """Two rows, AB... above BA...: each device has half its units in each
    row, and the x centroids of the rows cancel."""
    half = units // 2
    return list("AB" * half), list("BA" * half)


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
def array_placement(counts, rows, cols):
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
        odd = odd_devices(counts)
        grid[middle[0]] = odd[0] - 1 if odd else spare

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
