"""SVG line charts"""

import re

import pytest

from surebridge.views import plot


def test_ticks_are_round():
    assert plot.ticks(0.2, 1.6) == [0.5, 1.0, 1.5]
    assert plot.ticks(-12, 11) == [-10, -5, 0, 5, 10]


def test_points_land_on_the_frame():
    svg = plot.line_chart([("a", [0, 1], [0, 1])], "x", "y", "t")
    points = re.search(r'points="([^"]+)"', svg).group(1).split()
    # x 0 at the left edge and 1 at the right, y 0 at the bottom and 1 at the top
    assert points == [f"{plot.LEFT:.1f},{plot.HEIGHT - plot.BOTTOM:.1f}",
                      f"{plot.WIDTH - plot.RIGHT:.1f},{plot.TOP:.1f}"]


@pytest.mark.parametrize("series, words", [
    pytest.param([], "no series", id="empty"),
    pytest.param([("a", [0, 1], [0])], "two or more points", id="unequal"),
    pytest.param([("a", [0], [0])], "two or more points", id="one_point"),
    pytest.param([("a", [0, 1], [0, float("nan")])], "not a finite number", id="nan"),
    pytest.param([("a", [1, 1], [0, 1])], "spans nothing", id="flat_x"),
])
def test_bad_series_fail(series, words):
    with pytest.raises(plot.PlotError, match=words):
        plot.line_chart(series, "x", "y", "t")
