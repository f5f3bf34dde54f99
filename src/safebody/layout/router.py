# ==============================================================================
# router.py    Left-edge channel router with doglegs
# ==============================================================================

from collections import defaultdict
from dataclasses import dataclass, field

from safebody.layout.geometry import Rect
from safebody.layout.primitives import mcon, mcon_half
from safebody.technology import column_x, rule, snap, track_y

# Every track a channel may hold lies between these indices.
TRACK_RANGE = range(0, 64)


class RoutingError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    net:    str
    column: int
    side:   str            # top or bottom edge of the channel
    y:      float          # end of the pin's li1 strap
    via:    bool = True    # False where the pin is a met1 rail


@dataclass(frozen=True)
class Drop:
    """A strap that goes straight through the channel to a rail on met1."""
    net:     str
    column:  int
    y:       float         # end of the strap at the channel's top edge
    rail:    float         # centre of the rail below


@dataclass(frozen=True)
class Obstacle:
    """li1 under the channel that a trunk crossing its columns must clear."""
    x0:   float
    x1:   float
    top:  float


@dataclass(frozen=True)
class Channel:
    name:       str
    pins:       tuple
    low:        float              # least trunk centre
    high:       float              # greatest trunk centre
    drops:      tuple = ()
    obstacles:  tuple = ()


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


def clearance():
    """Least distance from a pin's strap end to a trunk's centre."""
    return snap(max(rule("li.3"), rule("ct.2")) + mcon_half())


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def _tracks(channel):
    return [j for j in TRACK_RANGE if channel.low - 1e-9 <= track_y(j) <= channel.high + 1e-9]


def _allowed(channel, segment, tracks):
    """Tracks on which SEGMENT's trunk clears the pins and obstacles it crosses."""
    clear = clearance()
    half = mcon_half()
    x0 = column_x(segment.left) - half
    x1 = column_x(segment.right) + half
    low, high = channel.low, channel.high
    for p in channel.pins:
        if segment.left <= p.column <= segment.right and p.via:
            if p.side == "top":
                high = min(high, p.y - clear)
            else:
                low = max(low, p.y + clear)
    for o in channel.obstacles:
        if o.x0 - rule("li.3") < x1 and x0 < o.x1 + rule("li.3"):
            low = max(low, o.top + clear)
    return [j for j in tracks if low - 1e-9 <= track_y(j) <= high + 1e-9]


def route(channel, dogleg=True):
    """Tracks for the trunks of CHANNEL, or a RoutingError that names it.

    Trunks run on li1 along the horizontal tracks, and branches on met1
    along the pin columns, joined by mcon. A net whose pins share one column
    gets a straight branch and no trunk, and a net with one pin gets
    nothing here.
    """
    pins = list(dict.fromkeys(channel.pins))
    _check_pins(pins, channel)
    tracks = _tracks(channel)
    if not tracks:
        raise RoutingError(f"the {channel.name} channel holds no track between {channel.low} and {channel.high}")
    by_net = defaultdict(list)
    for p in pins:
        by_net[p.net].append(p)

    routing = Routing()
    trunked = {}
    for net, net_pins in sorted(by_net.items()):
        columns = sorted({p.column for p in net_pins})
        if len(columns) > 1:
            trunked[net] = columns
        elif len(net_pins) > 1:
            routing.straight.append(net)

    attempts = [False, True] if dogleg else [False]
    problem = None
    for split in attempts:
        segments = _segments(trunked, split)
        graph = _constraints(segments, pins)
        if _has_cycle(graph):
            problem = "the vertical constraints form a cycle that doglegs do not break" if split else \
                      "the vertical constraints form a cycle"
            continue
        allowed = [_allowed(channel, s, tracks) for s in segments]
        for order in _orders(segments, allowed):
            if _assign(segments, graph, allowed, order):
                routing.segments = segments
                return routing
        missing = sorted({s.net for s in segments if s.track is None})
        problem = f"{len(tracks)} tracks do not hold the nets {missing}"
    raise RoutingError(f"the {channel.name} channel: {problem}")


def _check_pins(pins, channel):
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
    for d in channel.drops:
        if by_column[d.column] - {d.net}:
            raise RoutingError(f"the {channel.name} channel: drop of {d.net} shares column {d.column} "
                               f"with {sorted(by_column[d.column] - {d.net})}")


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


def _orders(segments, allowed):
    """Orders in which to offer segments to each track.

    Left edge first, as the classic router does; then the segments that
    may not go low first, so that obstacles do not strand them.
    """
    indices = range(len(segments))
    left_edge = sorted(indices, key=lambda i: (segments[i].left, segments[i].right, segments[i].net))
    floors = sorted(indices, key=lambda i: (-min(allowed[i], default=0), segments[i].left,
                                            segments[i].right, segments[i].net))
    return [left_edge] if floors == left_edge else [left_edge, floors]


def _assign(segments, graph, allowed, order):
    """Left-edge assignment from the top track down.

    A segment that must lie above another keeps one free track between them,
    since two met1 contact pads on neighbouring tracks of one column would
    come closer than m1.2.
    """
    for s in segments:
        s.track = None
    above = defaultdict(set)
    for i, below in graph.items():
        for j in below:
            above[j].add(i)
    tracks = sorted({j for a in allowed for j in a}, reverse=True)
    for track in tracks:
        placed = []
        for i in order:
            segment = segments[i]
            if segment.track is not None or track not in allowed[i]:
                continue
            if any(segments[k].track is None or segments[k].track < track + 2 for k in above[i]):
                continue
            if any(_clash(segment, other) for other in placed):
                continue
            segment.track = track
            placed.append(segment)
        if all(s.track is not None for s in segments):
            return True
    return all(s.track is not None for s in segments)


def _clash(a, b):
    if a.net == b.net:
        return a.left < b.right and b.left < a.right
    return a.left <= b.right and b.left <= a.right


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw(drawing, channel, routing):
    """Trunks, branches and contacts of a routed channel, and its drops."""
    pins = list(dict.fromkeys(channel.pins))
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
        if (p.net, p.column) not in trunk_y:
            continue
        ys = sorted(set(trunk_y[(p.net, p.column)]))
        for y in ys:
            if (p.net, p.column, y) not in contacts:
                mcon(drawing, x, y, p.net)
                contacts.add((p.net, p.column, y))
        far = min(ys) if p.side == "top" else max(ys)
        _branch(drawing, p.net, x, min(far, p.y), max(far, p.y), [p])

    for d in channel.drops:
        top = Pin(d.net, d.column, "top", d.y)
        rail = Pin(d.net, d.column, "bottom", d.rail, via=False)
        _branch(drawing, d.net, column_x(d.column), d.rail, d.y, [top, rail])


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
