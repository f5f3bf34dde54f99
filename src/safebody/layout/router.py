# ==============================================================================
# router.py    Left-edge channel router with doglegs
# ==============================================================================

from collections import defaultdict
from dataclasses import dataclass, field

from safebody.layout.geometry import Rect, box_around
from safebody.layout.primitives import mcon, mcon_half
from safebody.technology import column_x, rule, snap, track_y


class RoutingError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    net:    str
    column: int
    side:   str            # top or bottom edge of the channel
    y:      float          # end of the pin's li1 strap, or the rail's centre
    via:    bool = True    # False where the pin is a met1 rail


@dataclass
class Segment:
    net:     str
    left:    int
    right:   int
    columns: tuple
    track:   int | None = None


@dataclass
class Routing:
    segments: list = field(default_factory=list)
    straight: list = field(default_factory=list)
    trunks:   dict = field(default_factory=dict)    # net -> li1 rectangles


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def usable_tracks(pins):
    """Horizontal tracks that clear every pin's strap end and contact."""
    half = mcon_half()
    clear = max(rule("li.3"), rule("ct.2")) + half
    tops = [p.y for p in pins if p.side == "top"]
    bottoms = [p.y for p in pins if p.side == "bottom"]
    if not tops or not bottoms:
        raise RoutingError("a channel needs pins on both edges")
    upper = snap(min(tops) - clear)
    lower = snap(max(bottoms) + clear)
    tracks = [j for j in range(0, 64) if lower - 1e-9 <= track_y(j) <= upper + 1e-9]
    if not tracks:
        raise RoutingError(f"no track between {lower} and {upper}")
    return tracks


def route_channel(drawing, pins, dogleg=True):
    """Route PINS through the channel between their strap ends.

    Trunks run on li1 along the horizontal tracks, and branches on met1 along
    the pin columns, joined by mcon. A net whose pins share one column gets a
    straight branch and no trunk.
    """
    pins = list(dict.fromkeys(pins))
    _check_pins(pins)
    tracks = usable_tracks(pins)
    by_net = defaultdict(list)
    for p in pins:
        by_net[p.net].append(p)

    routing = Routing()
    trunked = {}
    for net, net_pins in sorted(by_net.items()):
        columns = sorted({p.column for p in net_pins})
        if len(columns) == 1:
            routing.straight.append(net)
        else:
            trunked[net] = columns

    segments = _segments(trunked, split=False)
    graph = _constraints(segments, pins)
    if _has_cycle(graph) and dogleg:
        segments = _segments(trunked, split=True)
        graph = _constraints(segments, pins)
    if _has_cycle(graph):
        raise RoutingError("the vertical constraints form a cycle that doglegs do not break")
    _assign(segments, graph, tracks)
    routing.segments = segments
    _draw(drawing, pins, routing)
    return routing


def _check_pins(pins):
    seen = {}
    for p in pins:
        if p.side not in ("top", "bottom"):
            raise RoutingError(f"pin of {p.net} on unknown side {p.side!r}")
        key = (p.column, p.side)
        if key in seen and seen[key] != p.net:
            raise RoutingError(f"column {p.column} {p.side} holds {seen[key]} and {p.net}")
        seen[key] = p.net
    by_column = defaultdict(set)
    for p in pins:
        by_column[p.column].add(p.net)
    nets_in_column = defaultdict(set)
    for p in pins:
        nets_in_column[p.net].add(p.column)
    for net, columns in nets_in_column.items():
        if len(columns) == 1:
            column = next(iter(columns))
            if by_column[column] != {net}:
                raise RoutingError(f"straight net {net} shares column {column} with {sorted(by_column[column] - {net})}")


def _segments(trunked, split):
    result = []
    for net, columns in sorted(trunked.items()):
        if split and len(columns) > 2:
            for a, b in zip(columns, columns[1:]):
                result.append(Segment(net, a, b, (a, b)))
        else:
            result.append(Segment(net, columns[0], columns[-1], tuple(columns)))
    return result


def _constraints(segments, pins):
    """Edges from each segment to the segments that must lie below it."""
    top = {p.column: p.net for p in pins if p.side == "top"}
    bottom = {p.column: p.net for p in pins if p.side == "bottom"}
    graph = {i: set() for i in range(len(segments))}
    for i, upper in enumerate(segments):
        for j, lower in enumerate(segments):
            if upper.net == lower.net:
                continue
            for column in set(upper.columns) & set(lower.columns):
                if top.get(column) == upper.net and bottom.get(column) == lower.net:
                    graph[i].add(j)
    return graph


def _has_cycle(graph):
    state = {}

    def visit(node):
        state[node] = 1
        for nxt in graph[node]:
            if state.get(nxt) == 1 or (nxt not in state and visit(nxt)):
                return True
        state[node] = 2
        return False

    return any(node not in state and visit(node) for node in graph)


def _assign(segments, graph, tracks):
    """Left-edge assignment from the top track down.

    A segment that must lie above another keeps one free track between them,
    since two met1 contact pads on neighbouring tracks of one column would
    come closer than m1.2.
    """
    above = defaultdict(set)
    for i, below in graph.items():
        for j in below:
            above[j].add(i)
    order = sorted(range(len(segments)), key=lambda i: (segments[i].left, segments[i].right, segments[i].net))
    for track in sorted(tracks, reverse=True):
        placed = []
        for i in order:
            segment = segments[i]
            if segment.track is not None:
                continue
            if any(segments[k].track is None or segments[k].track < track + 2 for k in above[i]):
                continue
            if any(_clash(segment, other) for other in placed):
                continue
            segment.track = track
            placed.append(segment)
        if all(s.track is not None for s in segments):
            return
    missing = sorted({s.net for s in segments if s.track is None})
    raise RoutingError(f"{len(tracks)} tracks do not hold the nets {missing}")


def _clash(a, b):
    if a.net == b.net:
        return a.left < b.right and b.left < a.right
    return a.left <= b.right and b.left <= a.right


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def _draw(drawing, pins, routing):
    half = mcon_half()
    trunk_y = defaultdict(list)
    for s in routing.segments:
        y = track_y(s.track)
        rect = Rect(column_x(s.left) - half, y - half, column_x(s.right) + half, y + half)
        drawing.add("li1", rect, s.net)
        routing.trunks.setdefault(s.net, []).append(rect)
        for column in s.columns:
            trunk_y[(s.net, column)].append(y)

    contacts = set()
    for p in pins:
        x = column_x(p.column)
        if p.net in routing.straight:
            ends = [q.y for q in pins if q.net == p.net]
            if p.y != max(ends):
                continue
            _branch(drawing, p.net, x, min(ends), max(ends), [q for q in pins if q.net == p.net])
            continue
        ys = sorted(set(trunk_y[(p.net, p.column)]))
        for y in ys:
            if (p.net, p.column, y) not in contacts:
                mcon(drawing, x, y, p.net)
                contacts.add((p.net, p.column, y))
        far = min(ys) if p.side == "top" else max(ys)
        _branch(drawing, p.net, x, min(far, p.y), max(far, p.y), [p])


def _branch(drawing, net, x, y_low, y_high, pins):
    """met1 branch on one column, with mcons where it meets pin straps."""
    half = mcon_half()
    pad_x = half + rule("m1.5")
    pad_y = half + rule("m1.4")
    low, high = y_low, y_high
    for p in pins:
        if not p.via:
            continue
        centre = p.y + half if p.side == "top" else p.y - half
        mcon(drawing, x, centre, net)
        low, high = min(low, centre - pad_y), max(high, centre + pad_y)
    low, high = min(low, y_low - pad_y), max(high, y_high + pad_y)
    least = rule("m1.6") / (2 * pad_x)
    if high - low < least:
        grow = snap(least - (high - low) + 0.005)
        if pins and pins[0].side == "top":
            high += grow
        else:
            low -= grow
    drawing.add("met1", Rect(x - pad_x, low, x + pad_x, high), net)
