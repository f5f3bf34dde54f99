# ==============================================================================
# cell.py    Cell layouts from placement and routing
# ==============================================================================

from dataclasses import dataclass

from safebody.circuits import NFET_LVT
from safebody.layout.geometry import Drawing, Rect
from safebody.layout.placer import PlacementError, candidates, least_sites
from safebody.layout.primitives import (draw_diffusion, draw_gate_contact, draw_gate_line, draw_pocket,
                                        draw_tap, licon_half, mcon)
from safebody.layout.router import RoutingError, draw, route
from safebody.layout.wiring import plan
from safebody.technology import (GLBB_MAX_SITES, RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH, column_x, rule,
                                 snap, track_y)

TAP_CELL_SITES = 2


@dataclass
class Layout:
    """A cell's drawing with the placement that the CDL's junctions come from."""
    drawing:    Drawing
    placement:  object = None


# ------------------------------------------------------------------------------
# Rails and pins
# ------------------------------------------------------------------------------

def draw_rails(drawing, rows):
    """met1 rails, VSS on the bottom edge and on every second row edge."""
    half = RAIL_WIDTH / 2
    for index in range(rows + 1):
        y = snap(index * ROW_HEIGHT)
        net = "VSS" if index % 2 == 0 else "VDD"
        rect = Rect(0, y - half, drawing.width, y + half)
        drawing.add("met1", rect, net)
        drawing.add("met1.pin", rect, net)
        drawing.label("met1.label", net, drawing.width / 2, y)


def rail_contact(drawing, x, y, rail, net):
    """mcon on li1 at Y and met1 from it to the rail at RAIL.

    Contacts on the outer rails stand off the rail itself, so that the li1
    and mcons of a cell stacked across the rail stay clear of them.
    """
    pad = mcon(drawing, x, y, net)
    if abs(rail - y) > 1e-9:
        drawing.add("met1", Rect(pad.x0, min(rail, pad.y0), pad.x1, max(rail, pad.y1)), net)


def label_signal(drawing, net, shape):
    """li1 pin on a shape of NET, labelled at a track crossing inside it."""
    drawing.add("li1.pin", shape, net)
    column = 0
    while column_x(column) < shape.x0:
        column += 1
    track = 0
    while track_y(track) < shape.y0:
        track += 1
    x, y = column_x(column), track_y(track)
    if x > shape.x1 or y > shape.y1:
        raise ValueError(f"no track crossing inside the li1 pin of {net}")
    drawing.label("li1.label", net, x, y)


def _label_ports(drawing, topology, trunks):
    """Each port's label on its first trunk, else on its longest li1 strap."""
    for net in tuple(topology.inputs) + tuple(topology.outputs):
        shapes = trunks.get(net) or sorted(drawing.on("li1", net), key=lambda r: (-r.height, r.x0, r.y0))
        if not shapes:
            raise ValueError(f"{topology.name}: port {net} has no li1 to carry its pin")
        label_signal(drawing, net, shapes[0])


# ------------------------------------------------------------------------------
# GLBB cells
# ------------------------------------------------------------------------------

def glbb_layout(topology):
    """Layout of a GLBB cell two rows high, in the fewest sites that route.

    Each width from the least that holds the pocket row is tried with every
    placement candidate in turn; the first whose channels both route is
    drawn. A cell that does not route within the width limit is refused,
    with the channel that failed last.
    """
    failure = None
    for sites in range(least_sites(topology), GLBB_MAX_SITES + 1):
        for placement in candidates(topology, sites):
            try:
                wiring = plan(placement, topology)
                channels = wiring.channels(placement)
                routes = [(channel, route(channel)) for channel in channels]
            except RoutingError as error:
                failure = error
                continue
            return Layout(draw_glbb(topology, placement, wiring, routes), placement)
    raise PlacementError(f"{topology.cell_name} does not route within {GLBB_MAX_SITES} sites: {failure}")


def draw_glbb(topology, placement, wiring, routes):
    plan_ = placement.plan
    drawing = Drawing(topology.cell_name, plan_.width, plan_.height)
    drawing.add("prBoundary", Rect(0, 0, plan_.width, plan_.height))
    draw_rails(drawing, 2)
    draw_pocket(drawing, plan_.dnwell, plan_.ring, plan_.hole)
    rows = placement.rows
    y0 = {"pocket": rows.pocket_y0, "top": rows.top_y0, "substrate": rows.substrate_y0}

    # diffusions, with one lvt implant over the pocket row
    lvt = []
    for d in placement.diffusions:
        x0, x1 = d.extent()
        diff, stubs = draw_diffusion(drawing, d.model, d.width, x0, x1, y0[d.row],
                                     [r.column for r in d.regions], threshold=d.row != "pocket")
        for r in d.regions:
            drawing.add("li1", stubs[r.column], r.net)
        if d.row == "pocket":
            if d.model != NFET_LVT:
                raise ValueError(f"{topology.name}: a pocket diffusion of {d.model} would take the lvt implant")
            lvt.append(diff)
    if lvt:
        box = lvt[0]
        for diff in lvt[1:]:
            box = box.union(diff)
        drawing.add("lvtn", box.grow(rule("lvtn.4b")))

    # gates and their contacts
    for line in wiring.poly:
        draw_gate_line(drawing, column_x(line.column), line.length, line.y0, line.y1)
    for contact in wiring.contacts:
        draw_gate_contact(drawing, column_x(contact.column), contact.y0, contact.net)

    # taps
    for t in placement.taps:
        draw_tap(drawing, t.polarity, column_x(t.column), t.y0, t.net)

    # straps and rail contacts
    half = licon_half()
    for s in wiring.straps:
        low, high = sorted((s.y0, s.y1))
        drawing.add("li1", Rect(column_x(s.column) - half, low, column_x(s.column) + half, high), s.net)
    for net, column, y, rail in wiring.rail_mcons:
        rail_contact(drawing, column_x(column), y, rail, net)

    drawing.merge_columns("li1")

    # channels
    trunks = {}
    for channel, routing in routes:
        draw(drawing, channel, routing)
        for net, rects in routing.trunks.items():
            trunks.setdefault(net, []).extend(rects)
    _label_ports(drawing, topology, {net: rects for net, rects in trunks.items()})
    return drawing


# ------------------------------------------------------------------------------
# Tap cell
# ------------------------------------------------------------------------------

def tap_layout(topology, sites=TAP_CELL_SITES):
    """p-substrate tap to VSS and rail nwell tap to VDD, one row high."""
    width = snap(sites * SITE_WIDTH)
    drawing = Drawing(topology.cell_name, width, ROW_HEIGHT)
    drawing.add("prBoundary", Rect(0, 0, width, ROW_HEIGHT))
    draw_rails(drawing, 1)

    # rail nwell on the upper half, inside the cell's sides
    nwell = Rect(0, snap(ROW_HEIGHT / 2), width, ROW_HEIGHT)
    if nwell.width < rule("nwell.1"):
        raise ValueError(f"tap {width} um wide holds no nwell of nwell.1")
    drawing.add("nwell", nwell)

    # implants keep half their spacing from the row edges
    inset = snap(rule("nsd.1") / 2 + rule("nsd.5a"))
    tap_height = snap(2 * licon_half() + 2 * rule("licon.7"))
    x = snap(width / 2)
    ntap, ntap_li = draw_tap(drawing, "n", x, snap(ROW_HEIGHT - inset - tap_height), "VDD")
    if ntap.y1 + rule("difftap.10") > nwell.y1 + 1e-9 or ntap.y0 - rule("difftap.10") < nwell.y0:
        raise ValueError("the n+ tap is not enclosed by the rail nwell")
    rail_contact(drawing, x, ntap_li.centre[1], ROW_HEIGHT, "VDD")
    ptap, ptap_li = draw_tap(drawing, "p", x, inset, "VSS")
    if ptap.y1 + rule("difftap.11") > nwell.y0:
        raise ValueError("the p+ tap comes too near the rail nwell")
    rail_contact(drawing, x, ptap_li.centre[1], 0.0, "VSS")
    return Layout(drawing)


def layout(topology):
    if topology.kind == "glbb":
        return glbb_layout(topology)
    if topology.kind == "tap":
        return tap_layout(topology)
    raise ValueError(f"no layout for kind {topology.kind!r}")
