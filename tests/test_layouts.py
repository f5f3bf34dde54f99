# ==============================================================================
# test_layouts.py    Spacing, pins, width and keep-outs of every library cell
# ==============================================================================

import math
from functools import cache

import pytest

from safebody import cells
from safebody.layout.geometry import Rect, Shape
from safebody.technology import GLBB_MAX_SITES, SITE_WIDTH, column_x, rule, track_y

FAMILIES      = ["inv", "xor2", "xnor2", "gt1", "tap"]
GLBB_FAMILIES = ["inv", "xor2", "xnor2", "gt1"]

# Pocket keep-outs of the template ("safebody architecture", section 4.2).
DNWELL_TO_ROW_EDGE = 3.15
DNWELL_TO_SIDE     = 4.5

TOLERANCE = 1e-9


@cache
def built(family):
    return cells.cell(family)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def distance(a, b):
    """Euclidean distance between two rectangles, zero where they touch or overlap."""
    dx = max(0.0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0.0, b.y0 - a.y1, a.y0 - b.y1)
    return math.hypot(dx, dy)


def too_close(shapes, least):
    """Pairs of shapes of different nets nearer than LEAST."""
    for shape in shapes:
        if not shape.net:
            raise ValueError(f"{shape.layer} shape {shape.rect} has no net to compare")
    found = []
    for i, first in enumerate(shapes):
        for second in shapes[i + 1:]:
            if first.net != second.net and distance(first.rect, second.rect) < least - TOLERANCE:
                found.append((first, second))
    return found


def on_grid(value, first, pitch):
    steps = (value - first) / pitch
    return steps > -TOLERANCE and abs(steps - round(steps)) < TOLERANCE


def at_track_crossing(x, y):
    column_pitch, track_pitch = column_x(1) - column_x(0), track_y(1) - track_y(0)
    return on_grid(x, column_x(0), column_pitch) and on_grid(y, track_y(0), track_pitch)


def whole_sites(width):
    """Sites in WIDTH, refused unless whole."""
    if not on_grid(width, 0.0, SITE_WIDTH):
        raise ValueError(f"width {width} is not a whole number of {SITE_WIDTH} um sites")
    return round(width / SITE_WIDTH)


def keepout_problems(dnwell, width, height):
    """Edges of the cell that the deep nwell comes too near."""
    gaps = {
        "bottom": (dnwell.y0,          DNWELL_TO_ROW_EDGE),
        "top":    (height - dnwell.y1, DNWELL_TO_ROW_EDGE),
        "left":   (dnwell.x0,          DNWELL_TO_SIDE),
        "right":  (width - dnwell.x1,  DNWELL_TO_SIDE),
    }
    return [edge for edge, (gap, least) in gaps.items() if gap < least - TOLERANCE]


def shapes_on(drawing, layer):
    return [s for s in drawing.shapes if s.layer == layer]


# ------------------------------------------------------------------------------
# Checks on made-up shapes
# ------------------------------------------------------------------------------

PAIRS = {
    "apart in x":   (Rect(0, 0, 1, 2),     Rect(1.5, 0.5, 1.8, 0.9), 0.5),
    "apart in y":   (Rect(0, 0, 3, 1),     Rect(1, 1.25, 1.2, 4),    0.25),
    "diagonal":     (Rect(0, 0, 1, 1),     Rect(1.3, 1.4, 3, 2),     0.5),
    "edge to edge": (Rect(0, 0, 1, 1),     Rect(1, 0.2, 2, 3),       0.0),
    "corner":       (Rect(0, 0, 1, 1),     Rect(1, 1, 2.5, 2),       0.0),
    "overlapping":  (Rect(0, 0, 2, 2),     Rect(0.5, 0.5, 1, 3),     0.0),
}


@pytest.mark.parametrize("a, b, expected", PAIRS.values(), ids=PAIRS.keys())
def test_distance_in_both_orders(a, b, expected):
    assert distance(a, b) == pytest.approx(expected)
    assert distance(b, a) == pytest.approx(expected)


@pytest.mark.parametrize("gap, count", [(0.17, 0), (0.165, 1)])
def test_shapes_just_inside_the_spacing_are_reported(gap, count):
    left = Shape("li1", Rect(0, 0, 0.17, 1), "A")
    right = Shape("li1", Rect(0.17 + gap, 0, 0.34 + gap, 1), "B")
    assert len(too_close([left, right], rule("li.3"))) == count


def test_shapes_of_one_net_may_touch():
    shapes = [Shape("li1", Rect(0, 0, 0.17, 1), "A"), Shape("li1", Rect(0.17, 0, 0.34, 1), "A")]
    assert too_close(shapes, rule("li.3")) == []


def test_shape_without_a_net_is_refused():
    shapes = [Shape("li1", Rect(0, 0, 0.17, 1), "A"), Shape("li1", Rect(1, 0, 1.17, 1))]
    with pytest.raises(ValueError, match="has no net"):
        too_close(shapes, rule("li.3"))


def test_track_crossing_off_by_one_grid_step():
    assert at_track_crossing(column_x(3), track_y(5))
    assert not at_track_crossing(column_x(3) + 0.005, track_y(5))
    assert not at_track_crossing(column_x(3), track_y(5) - 0.005)


def test_width_off_by_one_grid_step_is_refused():
    assert whole_sites(13.8) == 30
    with pytest.raises(ValueError, match="not a whole number"):
        whole_sites(13.805)


@pytest.mark.parametrize("edge, dnwell", [
    ("bottom", Rect(4.5, 3.145, 9.3, 7.73)),
    ("top",    Rect(4.5, 3.15, 9.3, 7.735)),
    ("left",   Rect(4.495, 3.15, 9.3, 7.73)),
    ("right",  Rect(4.5, 3.15, 9.305, 7.73)),
])
def test_deep_nwell_one_grid_step_too_near_an_edge(edge, dnwell):
    assert keepout_problems(Rect(4.5, 3.15, 9.3, 7.73), 13.8, 10.88) == []
    assert keepout_problems(dnwell, 13.8, 10.88) == [edge]


# ------------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("family", FAMILIES)
def test_li1_of_different_nets_keeps_its_spacing(family):
    shapes = shapes_on(built(family).drawing, "li1")
    assert shapes
    assert too_close(shapes, rule("li.3")) == []


@pytest.mark.parametrize("family", FAMILIES)
def test_met1_of_different_nets_keeps_its_spacing(family):
    shapes = shapes_on(built(family).drawing, "met1")
    assert {"VDD", "VSS"} <= {s.net for s in shapes}
    assert too_close(shapes, rule("m1.2")) == []


@pytest.mark.parametrize("family", FAMILIES)
def test_every_port_has_a_labelled_li1_pin(family):
    cell = built(family)
    drawing = cell.drawing
    ports = set(cell.topology.inputs) | set(cell.topology.outputs)
    pins = shapes_on(drawing, "li1.pin")
    assert {s.net for s in pins} == ports
    for port in ports:
        (label,) = [lab for lab in drawing.labels if lab.layer == "li1.label" and lab.text == port]
        assert at_track_crossing(label.x, label.y)
        assert any(s.net == port and s.rect.x0 <= label.x <= s.rect.x1 and s.rect.y0 <= label.y <= s.rect.y1
                   for s in pins), f"label of {port} lies outside its pin"


@pytest.mark.parametrize("family", FAMILIES)
def test_width_is_whole_sites(family):
    drawing = built(family).drawing
    (boundary,) = drawing.on("prBoundary")
    assert boundary.width == drawing.width
    sites = whole_sites(drawing.width)
    if family in GLBB_FAMILIES:
        assert sites <= GLBB_MAX_SITES == 58


@pytest.mark.parametrize("family", GLBB_FAMILIES)
def test_deep_nwell_keeps_out_of_the_edges(family):
    drawing = built(family).drawing
    (dnwell,) = drawing.on("dnwell")
    assert keepout_problems(dnwell, drawing.width, drawing.height) == []


def test_tap_has_no_pocket():
    assert built("tap").drawing.on("dnwell") == []
