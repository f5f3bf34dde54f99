# ==============================================================================
# wiring.py    Straps, channel pins and crossings of a GLBB placement
# ==============================================================================

from collections import defaultdict
from dataclasses import dataclass, field

from safebody.circuits import SUPPLIES
from safebody.layout.placer import Gate, Region, tap_height
from safebody.layout.primitives import mcon_half
from safebody.layout.router import Channel, Drop, Obstacle, Pin, RoutingError, clearance
from safebody.technology import RAIL_WIDTH, ROW_HEIGHT, rule, snap


# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Levels:
    """Heights (um) at which the straps of a GLBB cell end."""
    pocket_y0:     float     # bottom of the pocket row
    pocket_top:    float     # top of its widest diffusion
    top_y0:        float     # bottom of the ring's top row
    top_top:       float
    substrate_top: float
    gate_below:    float     # bottom of the licon of a gate contact under the pocket row
    lower_top:     float     # strap end of the lower channel's top pins
    gate_above:    float     # bottom of the licon of a gate contact above the top row
    upper_bottom:  float     # strap end of the upper channel's bottom pins
    substrate_gate: float    # bottom of the licon of a gate contact above the substrate row
    lower_bottom:  float     # strap end of the lower channel's bottom pins
    vdd:           float     # centre of the middle rail
    height:        float


def levels(placement):
    rows = placement.rows
    width = {row: max((d.width for d in placement.diffusions if d.row == row), default=0.0)
             for row in ("pocket", "top", "substrate")}
    licon, contact = rule("licon.1"), rule("ct.1")
    gate_below = snap(rows.pocket_y0 - rule("licon.14") - licon)
    top_top = snap(rows.top_y0 + width["top"])
    gate_above = snap(top_top + rule("licon.9"))
    substrate_top = snap(rows.substrate_y0 + width["substrate"])
    substrate_gate = snap(substrate_top + rule("licon.14"))
    return Levels(
        pocket_y0      = rows.pocket_y0,
        pocket_top     = snap(rows.pocket_y0 + width["pocket"]),
        top_y0         = rows.top_y0,
        top_top        = top_top,
        substrate_top  = substrate_top,
        gate_below     = gate_below,
        lower_top      = snap(gate_below - contact),
        gate_above     = gate_above,
        upper_bottom   = snap(gate_above + licon + contact),
        substrate_gate = substrate_gate,
        lower_bottom   = snap(substrate_gate + licon + contact),
        vdd            = ROW_HEIGHT,
        height         = rows.plan.height,
    )


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Strap:
    """li1 on one column from Y0 to Y1."""
    net:     str
    column:  int
    y0:      float
    y1:      float


@dataclass(frozen=True)
class Poly:
    """A vertical gate line on one column."""
    column:  int
    length:  float
    y0:      float
    y1:      float


@dataclass(frozen=True)
class GateContact:
    net:     str
    column:  int
    y0:      float      # bottom of its licon


@dataclass
class Wiring:
    levels:     Levels
    straps:     list = field(default_factory=list)
    poly:       list = field(default_factory=list)
    contacts:   list = field(default_factory=list)
    rail_mcons: list = field(default_factory=list)    # (net, column, contact y, rail y)
    lower:      list = field(default_factory=list)    # pins
    upper:      list = field(default_factory=list)
    drops:      list = field(default_factory=list)
    crossings:  list = field(default_factory=list)    # (net, column)

    def channels(self, placement):
        """The lower and upper channels, bounded by the rails and the rows."""
        lv = self.levels
        clear = clearance()
        rail_clear = snap(RAIL_WIDTH / 2 + rule("m1.2") + mcon_half() + rule("m1.4"))
        obstacles = []
        for d in placement.diffusions:
            if d.row == "substrate":
                x0, x1 = d.extent()
                obstacles.append(Obstacle(x0, x1, lv.lower_bottom))
        lower = Channel("lower", tuple(self.lower), rail_clear, snap(lv.lower_top - clear),
                        tuple(self.drops), tuple(obstacles))
        upper = Channel("upper", tuple(self.upper), snap(lv.upper_bottom + clear),
                        snap(lv.height - rail_clear))
        return lower, upper


def plan(placement, topology):
    """Straps and pins that join every net of a placement, or a RoutingError."""
    lv = levels(placement)
    wiring = Wiring(lv)
    pocket = placement.content("pocket")
    top = placement.content("top")
    pocket_span = placement.occupied("pocket")
    middle = _middles(placement)
    endcap = rule("poly.8")
    half = mcon_half()
    ports = tuple(topology.inputs) + tuple(topology.outputs)

    # every terminal of every net, to tell which regions must leave their row
    terminals = defaultdict(int)
    for d in placement.diffusions:
        for r in d.regions:
            terminals[r.net] += 1
        for g in d.gates:
            terminals[g.device.gate] += 1
    for t in placement.taps:
        terminals[t.net] += 1
    for port in ports:
        terminals[port] += 1
    joined = {c: r.net for c, r in top.items()
              if isinstance(r, Region) and isinstance(pocket.get(c), Region) and pocket[c].net == r.net}

    def needed(net, column):
        return terminals[net] > (2 if column in joined else 1) or net in ports

    # gates of the pocket row, with the ring gates above them on one line
    for column, item in sorted(pocket.items()):
        if not isinstance(item, Gate):
            continue
        above = top.get(column)
        y1 = lv.pocket_top + endcap
        if isinstance(above, Gate):
            if above.device.gate != item.device.gate:
                raise RoutingError(f"gates {item.device.name} and {above.device.name} share column {column}")
            y1 = lv.top_top + endcap
        elif above is not None:
            raise RoutingError(f"gate {item.device.name} stands under a region of the top row")
        _gate_below(wiring, item.device, column, y1)

    # ring gates with no pocket gate under them
    for column, item in sorted(top.items()):
        if not isinstance(item, Gate) or isinstance(pocket.get(column), Gate):
            continue
        if column not in pocket_span:
            _gate_below(wiring, item.device, column, lv.top_top + endcap)
            continue
        net = item.device.gate
        wiring.poly.append(Poly(column, item.device.length, lv.top_y0 - endcap, _pad_top(lv.gate_above)))
        wiring.contacts.append(GateContact(net, column, lv.gate_above))
        wiring.straps.append(Strap(net, column, lv.gate_above, lv.upper_bottom))
        wiring.upper.append(Pin(net, column, "bottom", lv.upper_bottom))

    # regions of the top row
    for column, item in sorted(top.items()):
        if not isinstance(item, Region):
            continue
        y = middle[("top", column)]
        if item.net == "VDD":
            wiring.straps.append(Strap("VDD", column, lv.vdd - half, y))
            wiring.rail_mcons.append(("VDD", column, lv.vdd, lv.vdd))
        elif item.net in SUPPLIES:
            raise RoutingError(f"a ring region on {item.net} has no way to its rail")
        elif column in joined:
            wiring.straps.append(Strap(item.net, column, middle[("pocket", column)], y))
        elif not needed(item.net, column):
            continue
        elif column not in pocket_span:
            wiring.straps.append(Strap(item.net, column, lv.lower_top, y))
            wiring.lower.append(Pin(item.net, column, "top", lv.lower_top))
        else:
            wiring.straps.append(Strap(item.net, column, y, lv.upper_bottom))
            wiring.upper.append(Pin(item.net, column, "bottom", lv.upper_bottom))

    # regions of the pocket row
    for column, item in sorted(pocket.items()):
        if not isinstance(item, Region):
            continue
        y = middle[("pocket", column)]
        if item.net == "VSS":
            wiring.straps.append(Strap("VSS", column, lv.lower_top, y))
            wiring.drops.append(Drop("VSS", column, lv.lower_top, 0.0))
        elif item.net in SUPPLIES:
            raise RoutingError(f"a pocket region on {item.net} has no way to its rail")
        elif needed(item.net, column):
            wiring.straps.append(Strap(item.net, column, lv.lower_top, y))
            wiring.lower.append(Pin(item.net, column, "top", lv.lower_top))

    # substrate row
    for d in placement.diffusions:
        if d.row != "substrate":
            continue
        for r in d.regions:
            y = middle[("substrate", r.column)]
            if r.net == "VSS":
                wiring.rail_mcons.append(("VSS", r.column, y, 0.0))
            elif r.net in SUPPLIES:
                raise RoutingError(f"a substrate region on {r.net} has no way to its rail")
            elif needed(r.net, r.column):
                wiring.straps.append(Strap(r.net, r.column, y, lv.lower_bottom))
                wiring.lower.append(Pin(r.net, r.column, "bottom", lv.lower_bottom))
        for g in d.gates:
            net = g.device.gate
            wiring.poly.append(Poly(g.column, g.device.length, placement.rows.substrate_y0 - endcap,
                                    _pad_top(lv.substrate_gate)))
            wiring.contacts.append(GateContact(net, g.column, lv.substrate_gate))
            wiring.straps.append(Strap(net, g.column, lv.substrate_gate, lv.lower_bottom))
            wiring.lower.append(Pin(net, g.column, "bottom", lv.lower_bottom))

    # taps: the ring's n+ tap may share the strap of the region above it
    for t in placement.taps:
        if t.under:
            above = top.get(t.column)
            if not (isinstance(above, Region) and above.net == t.net and t.column not in pocket_span
                    and t.column not in joined):
                raise RoutingError(f"the {t.polarity}+ tap at column {t.column} has no region of {t.net} "
                                   "above it that straps down")
            continue
        wiring.straps.append(Strap(t.net, t.column, lv.lower_top, snap(t.y0 + tap_height() / 2)))
        wiring.lower.append(Pin(t.net, t.column, "top", lv.lower_top))

    _link_channels(wiring, placement, joined)
    return wiring


def _middles(placement):
    """Height of the centre of each diffusion region, by row and column."""
    found = {}
    for d in placement.diffusions:
        y0 = {"pocket": placement.rows.pocket_y0, "top": placement.rows.top_y0,
              "substrate": placement.rows.substrate_y0}[d.row]
        for r in d.regions:
            found[(d.row, r.column)] = snap(y0 + d.width / 2)
    return found


def _pad_top(licon_y0):
    return snap(licon_y0 + rule("licon.1") + rule("licon.8"))


def _gate_below(wiring, device, column, y1):
    """A gate line from the contact under the pocket row up to Y1."""
    lv = wiring.levels
    net = device.gate
    wiring.poly.append(Poly(column, device.length, snap(lv.gate_below - rule("licon.8")), y1))
    wiring.contacts.append(GateContact(net, column, lv.gate_below))
    wiring.straps.append(Strap(net, column, lv.lower_top, lv.gate_below + rule("licon.1")))
    wiring.lower.append(Pin(net, column, "top", lv.lower_top))


def _link_channels(wiring, placement, joined):
    """Join each net that has pins in both channels through one column.

    A column where a top-row region meets a pocket region of its net takes
    a strap up as well. Otherwise the net crosses on a free column, the one
    nearest its pins, on li1 under the middle rail.
    """
    lv = wiring.levels
    lower = defaultdict(list)
    upper = defaultdict(list)
    for p in wiring.lower:
        lower[p.net].append(p.column)
    for p in wiring.upper:
        upper[p.net].append(p.column)
    busy = set(placement.occupied("pocket")) | set(placement.occupied("top"))
    busy |= {t.column for t in placement.taps}
    busy |= {c for _, c, _, _ in wiring.rail_mcons}
    for net in sorted(set(lower) & set(upper)):
        through = [c for c, n in sorted(joined.items()) if n == net]
        if through:
            column = through[0]
            wiring.straps.append(Strap(net, column, lv.top_y0, lv.upper_bottom))
            wiring.upper.append(Pin(net, column, "bottom", lv.upper_bottom))
            continue
        columns = lower[net] + upper[net]
        centre = sum(columns) / len(columns)
        free = [c for c in range(1, placement.rows.sites - 1) if c not in busy]
        if not free:
            raise RoutingError(f"no free column for {net} to cross between the channels")
        column = min(free, key=lambda c: (abs(c - centre), c))
        busy.add(column)
        wiring.crossings.append((net, column))
        wiring.straps.append(Strap(net, column, lv.lower_top, lv.upper_bottom))
        wiring.lower.append(Pin(net, column, "top", lv.lower_top))
        wiring.upper.append(Pin(net, column, "bottom", lv.upper_bottom))
