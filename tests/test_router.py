# ==============================================================================
# test_router.py    Channel router tests
# ==============================================================================

import pytest

from safebody.layout.geometry import Drawing
from safebody.layout import router
from safebody.layout.router import Channel, Drop, Obstacle, Pin, RoutingError, clearance
from safebody.technology import column_x, rule, snap, track_y

TOP         = 3.0
BOTTOM      = 0.5
NARROW_TOP  = 1.5


def pin(net, column, side, top=TOP):
    return Pin(net, column, side, top if side == "top" else BOTTOM)


def bounded(pins, name="channel"):
    """A channel bounded by its pins' strap ends alone."""
    pins = tuple(dict.fromkeys(pins))
    tops = [p.y for p in pins if p.side == "top"]
    bottoms = [p.y for p in pins if p.side == "bottom"]
    return Channel(name, pins, snap(max(bottoms) + clearance()), snap(min(tops) - clearance()))


def route(pins, dogleg=True):
    drawing = Drawing("channel", 5.0, 3.5)
    channel = bounded(pins)
    routing = router.route(channel, dogleg=dogleg)
    router.draw(drawing, channel, routing)
    return routing, drawing


def usable_tracks(pins):
    return router._tracks(bounded(pins))


def tracks_of(routing, net):
    return sorted(s.track for s in routing.segments if s.net == net)


def track_at(routing, net, column):
    """Track of the segment of NET that holds COLUMN."""
    (track,) = [s.track for s in routing.segments if s.net == net and column in s.columns]
    return track


def pads(drawing):
    """met1 pads of the drawing's mcons."""
    return {s.rect.grow(rule("m1.5"), rule("m1.4")) for s in drawing.shapes if s.layer == "mcon"}


def branches(drawing):
    """met1 rectangles other than mcon pads, with their nets."""
    pad_rects = pads(drawing)
    return [s for s in drawing.shapes if s.layer == "met1" and s.rect not in pad_rects]


def crosses(branch, trunk):
    return (trunk.x0 <= branch.centre[0] <= trunk.x1
            and branch.y0 <= trunk.centre[1] <= branch.y1)


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

SIMPLE = [
    pin("a", 1, "top"), pin("a", 3, "bottom"),
    pin("b", 5, "top"), pin("b", 7, "bottom"),
]

OVERLAPPING = [
    pin("a", 1, "top"), pin("a", 4, "bottom"),
    pin("b", 3, "top"), pin("b", 6, "bottom"),
]

# a above b at column 2, b above a at column 6
CYCLIC = [
    pin("a", 2, "top"),    pin("a", 3, "bottom"), pin("a", 6, "bottom"),
    pin("b", 2, "bottom"), pin("b", 5, "top"),    pin("b", 6, "top"),
]


def constrained(upper, lower):
    """UPPER's top pin over LOWER's bottom pin at column 3.

    LOWER's trunk starts further left, so left-edge order alone would put it
    on the higher track.
    """
    return [
        pin(upper, 3, "top"), pin(upper, 6, "bottom"),
        pin(lower, 1, "top"), pin(lower, 3, "bottom"),
    ]


CHANNELS = {
    "simple":          SIMPLE,
    "overlapping":     OVERLAPPING,
    "constrained-a-b": constrained("a", "b"),
    "constrained-b-a": constrained("b", "a"),
    "cyclic":          CYCLIC,
}


# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------

def test_simple_channel_trunks_on_li1_tracks():
    routing, drawing = route(SIMPLE)
    for net in ("a", "b"):
        (trunk,) = drawing.on("li1", net)
        (track,) = tracks_of(routing, net)
        assert trunk.centre[1] == pytest.approx(track_y(track))


def test_simple_channel_met1_branch_from_each_pin_to_its_trunk():
    _, drawing = route(SIMPLE)
    for p in SIMPLE:
        (trunk,) = drawing.on("li1", p.net)
        (branch,) = [s.rect for s in branches(drawing)
                     if s.net == p.net and s.rect.centre[0] == pytest.approx(column_x(p.column))]
        assert branch.y0 <= min(p.y, trunk.centre[1])
        assert branch.y1 >= max(p.y, trunk.centre[1])


def test_overlapping_nets_take_different_tracks():
    routing, _ = route(OVERLAPPING)
    assert tracks_of(routing, "a") != tracks_of(routing, "b")


@pytest.mark.parametrize("upper, lower", [("a", "b"), ("b", "a")])
def test_top_pin_net_two_tracks_above_bottom_pin_net(upper, lower):
    routing, _ = route(constrained(upper, lower))
    assert track_at(routing, upper, 3) >= track_at(routing, lower, 3) + 2


def test_doglegs_break_cyclic_constraint():
    routing, _ = route(CYCLIC)
    assert len(tracks_of(routing, "a")) == 2
    assert track_at(routing, "a", 2) >= track_at(routing, "b", 2) + 2
    assert track_at(routing, "b", 6) >= track_at(routing, "a", 6) + 2


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_cyclic_constraint_without_doglegs_raises():
    with pytest.raises(RoutingError, match="cycle"):
        route(CYCLIC, dogleg=False)


def test_too_few_tracks_raises():
    pins = [
        pin("a", 1, "top", NARROW_TOP), pin("a", 4, "bottom"),
        pin("b", 2, "top", NARROW_TOP), pin("b", 5, "bottom"),
        pin("c", 3, "top", NARROW_TOP), pin("c", 6, "bottom"),
    ]
    assert len(usable_tracks(pins)) == 2
    with pytest.raises(RoutingError, match="2 tracks do not hold"):
        route(pins)


def test_two_nets_on_one_column_side_raise():
    pins = [
        pin("a", 2, "top"), pin("a", 4, "bottom"),
        pin("b", 2, "top"), pin("b", 5, "bottom"),
    ]
    with pytest.raises(RoutingError, match="column 2 top holds a and b"):
        route(pins)


def test_drop_sharing_its_column_raises():
    pins = (pin("a", 4, "top"), pin("a", 6, "bottom"))
    channel = Channel("lower", pins, 0.5, 2.8, drops=(Drop("VSS", 4, TOP, 0.0),))
    with pytest.raises(RoutingError, match="drop of VSS shares column 4 with"):
        router.route(channel)


def test_pin_on_left_side_raises():
    pins = [Pin("a", 1, "left", TOP), pin("a", 3, "bottom"), pin("b", 4, "top")]
    with pytest.raises(RoutingError, match="unknown side 'left'"):
        route(pins)


def test_channel_with_pins_on_one_edge_routes():
    # the upper channel's far edge is a rail, with no pins on it
    channel = Channel("upper", (pin("a", 1, "bottom"), pin("a", 3, "bottom")), 1.0, 2.5)
    routing = router.route(channel)
    assert tracks_of(routing, "a") == [max(router._tracks(channel))]


# ------------------------------------------------------------------------------
# Drawn geometry
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pins", CHANNELS.values(), ids=CHANNELS.keys())
def test_every_trunk_is_li1_on_a_track(pins):
    routing, drawing = route(pins)
    track_values = {track_y(j) for j in usable_tracks(pins)}
    trunks = [r for rects in routing.trunks.values() for r in rects]
    assert sorted(drawing.on("li1"), key=repr) == sorted(trunks, key=repr)
    for trunk in trunks:
        assert snap(trunk.centre[1]) in track_values


@pytest.mark.parametrize("pins", CHANNELS.values(), ids=CHANNELS.keys())
def test_every_branch_has_mcon_where_it_meets_a_trunk(pins):
    _, drawing = route(pins)
    mcons = [s for s in drawing.shapes if s.layer == "mcon"]
    for branch in branches(drawing):
        met = [t for t in drawing.on("li1", branch.net) if crosses(branch.rect, t)]
        assert met, f"branch {branch} meets no trunk of {branch.net}"
        for trunk in met:
            assert any(m.net == branch.net
                       and m.rect.centre == pytest.approx((branch.rect.centre[0], trunk.centre[1]))
                       for m in mcons), f"no mcon where {branch} meets {trunk}"


@pytest.mark.parametrize("layer", ["li1", "met1"])
@pytest.mark.parametrize("pins", CHANNELS.values(), ids=CHANNELS.keys())
def test_no_different_net_overlap(pins, layer):
    _, drawing = route(pins)
    shapes = [s for s in drawing.shapes if s.layer == layer]
    for i, first in enumerate(shapes):
        for second in shapes[i + 1:]:
            if first.net != second.net:
                assert not first.rect.overlaps(second.rect), f"{first} overlaps {second}"


# ------------------------------------------------------------------------------
# Channel edges
# ------------------------------------------------------------------------------

OPEN = (0.5, 5.0)


def allowed(pins, left, right, obstacles=()):
    """Tracks of a trunk from LEFT to RIGHT in a channel open from 0.5 to 5.0."""
    channel = Channel("channel", tuple(pins), *OPEN, obstacles=tuple(obstacles))
    segment = router.Segment("a", left, right, (left, right))
    return router._allowed(channel, segment, router._tracks(channel))


@pytest.mark.parametrize("order", [(3.9, 3.5), (3.5, 3.9)])
def test_lowest_top_pin_in_the_span_bounds_the_trunk(order):
    first, second = order
    pins = [Pin("a", 1, "top", first), Pin("b", 3, "top", second), Pin("c", 2, "bottom", 1.0)]
    highest = max(track_y(j) for j in allowed(pins, 1, 3))
    assert highest <= 3.5 - clearance() + 1e-9
    assert highest > 3.5 - clearance() - 0.34


@pytest.mark.parametrize("order", [(1.0, 1.4), (1.4, 1.0)])
def test_highest_bottom_pin_in_the_span_bounds_the_trunk(order):
    first, second = order
    pins = [Pin("a", 1, "bottom", first), Pin("b", 3, "bottom", second), Pin("c", 2, "top", 3.9)]
    lowest = min(track_y(j) for j in allowed(pins, 1, 3))
    assert lowest >= 1.4 + clearance() - 1e-9
    assert lowest < 1.4 + clearance() + 0.34


def test_pin_beside_the_span_leaves_the_trunk_free():
    pins = [Pin("b", 5, "bottom", 1.4), Pin("c", 5, "top", 3.5)]
    assert allowed(pins, 1, 3) == router._tracks(Channel("channel", (), *OPEN))


def test_obstacle_under_the_span_lifts_the_trunk():
    # a substrate diffusion's li1 under columns 2 and 3, topped at 1.3
    obstacle = Obstacle(column_x(2) - 0.145, column_x(3) + 0.145, 1.3)
    over = min(track_y(j) for j in allowed([], 1, 3, [obstacle]))
    beside = min(track_y(j) for j in allowed([], 6, 8, [obstacle]))
    assert 1.3 + clearance() - 1e-9 <= over < 1.3 + clearance() + 0.34
    assert beside < 1.3


def test_one_mcon_where_a_column_meets_its_trunk():
    pins = [Pin("a", 1, "top", 3.9), Pin("a", 1, "bottom", 1.0), Pin("a", 4, "top", 3.9)]
    _, drawing = route(pins)
    centres = [r.centre for r in drawing.on("mcon")]
    assert len(centres) == len(set(centres))
