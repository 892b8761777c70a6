"""Line charts as small SVG files"""

import math

WIDTH, HEIGHT = 560, 340
LEFT, RIGHT, TOP, BOTTOM = 70, 150, 30, 50
COLOURS = ("#1f4e9c", "#c0392b", "#2e8b57", "#8e44ad", "#d35400", "#555555")


class PlotError(ValueError):
    """Series that cannot be drawn."""


def ticks(low, high, count=5):
    """Round tick values that span low to high."""
    if not high > low:
        raise PlotError(f"an axis from {low} to {high} spans nothing")
    raw = (high - low) / count
    step = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 5, 10):
        if raw <= factor * step:
            step *= factor
            break
    first = math.ceil(low / step - 1e-9) * step
    values = []
    value = first
    while value <= high + 1e-9 * step:
        values.append(round(value, 12))
        value += step
    return values


def line_chart(series, x_label, y_label, title):
    """An SVG line chart of series, a list of (label, xs, ys)."""
    if not series:
        raise PlotError("no series to draw")
    for label, xs, ys in series:
        if len(xs) != len(ys) or len(xs) < 2:
            raise PlotError(f"series {label!r} needs two or more points of x and y")
        if not all(math.isfinite(value) for value in list(xs) + list(ys)):
            raise PlotError(f"series {label!r} holds a value that is not a finite number")
    x_low = min(min(xs) for _, xs, _ in series)
    x_high = max(max(xs) for _, xs, _ in series)
    y_low = min(min(ys) for _, _, ys in series)
    y_high = max(max(ys) for _, _, ys in series)
    if y_high == y_low:
        y_low, y_high = y_low - 1, y_high + 1
    x_ticks, y_ticks = ticks(x_low, x_high), ticks(y_low, y_high)
    x_low, x_high = min(x_ticks[0], x_low), max(x_ticks[-1], x_high)
    y_low, y_high = min(y_ticks[0], y_low), max(y_ticks[-1], y_high)
    plot_w, plot_h = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def px(x):
        return LEFT + (x - x_low) / (x_high - x_low) * plot_w

    def py(y):
        return TOP + (y_high - y) / (y_high - y_low) * plot_h

    # frame, grid and axis labels
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'font-family="sans-serif" font-size="11">',
             f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<text x="{LEFT}" y="18" font-size="13">{title}</text>']
    for value in x_ticks:
        parts.append(f'<line x1="{px(value):.1f}" y1="{TOP}" x2="{px(value):.1f}" y2="{TOP + plot_h}" stroke="#ddd"/>')
        parts.append(f'<text x="{px(value):.1f}" y="{TOP + plot_h + 15}" text-anchor="middle">{value:g}</text>')
    for value in y_ticks:
        parts.append(f'<line x1="{LEFT}" y1="{py(value):.1f}" x2="{LEFT + plot_w}" y2="{py(value):.1f}" stroke="#ddd"/>')
        parts.append(f'<text x="{LEFT - 6}" y="{py(value) + 4:.1f}" text-anchor="end">{value:g}</text>')
    parts.append(f'<rect x="{LEFT}" y="{TOP}" width="{plot_w}" height="{plot_h}" fill="none" stroke="black"/>')
    parts.append(f'<text x="{LEFT + plot_w / 2}" y="{HEIGHT - 12}" text-anchor="middle">{x_label}</text>')
    parts.append(f'<text x="16" y="{TOP + plot_h / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {TOP + plot_h / 2})">{y_label}</text>')

    # one polyline and legend entry a series
    for index, (label, xs, ys) in enumerate(series):
        colour = COLOURS[index % len(COLOURS)]
        points = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y in zip(xs, ys))
        parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        ly = TOP + 10 + 16 * index
        parts.append(f'<line x1="{LEFT + plot_w + 10}" y1="{ly}" x2="{LEFT + plot_w + 30}" y2="{ly}" '
                     f'stroke="{colour}" stroke-width="2"/>')
        parts.append(f'<text x="{LEFT + plot_w + 35}" y="{ly + 4}">{label}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"
