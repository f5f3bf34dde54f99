# ==============================================================================
# cell.py    Cell layouts from placement and routing
# ==============================================================================

from safebody.layout.geometry import Drawing, Rect
from safebody.layout.placer import place_inv
from safebody.layout.primitives import (draw_mos, draw_pocket, draw_tap, licon_half,
                                        mcon, mcon_half)
from safebody.layout.router import Pin, route_channel
from safebody.technology import (RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH, column_x, rule,
                                 snap)

# Width of each cell in sites, the least that the placer and router close.
SITES = {
    "inv_1": 29,
    "tap_1": 2,
}

PLACERS = {
    "inv": place_inv,
}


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


def label_signal(drawing, net, trunk):
    """li1 pin on a trunk, labelled at a track crossing."""
    drawing.add("li1.pin", trunk, net)
    column = 0
    while column_x(column) < trunk.x0:
        column += 1
    drawing.label("li1.label", net, column_x(column), trunk.centre[1])


# ------------------------------------------------------------------------------
# GLBB cells
# ------------------------------------------------------------------------------

def glbb_layout(topology, sites=None):
    """Layout of a GLBB cell two rows high."""
    if topology.family not in PLACERS:
        raise ValueError(f"no placer for GLBB family {topology.family!r}")
    sites = SITES[topology.name] if sites is None else sites
    place = PLACERS[topology.family](topology, sites)
    plan = place.floorplan
    drawing = Drawing(topology.cell_name, plan.width, plan.height)
    drawing.add("prBoundary", Rect(0, 0, plan.width, plan.height))
    draw_rails(drawing, 2)
    draw_pocket(drawing, plan.dnwell, plan.ring, plan.hole)

    # channel edges
    top_row = min(m.y0 for m in place.mos if m.gate_side == "below")
    bottom_row = max(m.y0 + m.device.width for m in place.mos if m.gate_side == "above")
    clearance = max(rule("licon.9"), rule("licon.14"))
    channel_top = snap(top_row - clearance - rule("licon.1") - rule("ct.1"))
    channel_bottom = snap(bottom_row + rule("licon.14") + rule("licon.1") + rule("ct.1"))
    vdd_y = ROW_HEIGHT
    half = mcon_half()

    # devices
    pins = []
    for m in place.mos:
        upper = m.gate_side == "below"
        edge = channel_top if upper else channel_bottom
        side = "top" if upper else "bottom"
        ends = {"gate": edge}
        for terminal in ("source", "drain"):
            if terminal in m.up:
                ends[terminal] = vdd_y + half
            elif terminal in m.down:
                ends[terminal] = -half
            else:
                ends[terminal] = edge
        straps = draw_mos(drawing, m.device, m.column, m.y0, m.left, ends,
                          m.gate_column, m.gate_side)
        for terminal, strap in straps:
            x = column_x(strap.column)
            if terminal in m.up:
                mcon(drawing, x, vdd_y, strap.net)
            elif terminal in m.down:
                mcon(drawing, x, 0.0, strap.net)
            else:
                pins.append(Pin(strap.net, strap.column, side, edge))

    # pocket and ring taps
    for t in place.taps:
        draw_tap(drawing, t.polarity, column_x(t.column), t.y0, t.net, strap_end=channel_top)
        pins.append(Pin(t.net, t.column, "top", channel_top))

    # straight branches to the lower VSS rail
    for net, column in place.straight.items():
        pins.append(Pin(net, column, "bottom", 0.0, via=False))

    routing = route_channel(drawing, pins)
    for net in tuple(topology.inputs) + tuple(topology.outputs):
        trunks = routing.trunks.get(net)
        if not trunks:
            raise ValueError(f"{topology.name}: port {net} has no trunk to carry its pin")
        label_signal(drawing, net, trunks[0])
    return drawing


# ------------------------------------------------------------------------------
# Tap cell
# ------------------------------------------------------------------------------

def tap_layout(topology, sites=None):
    """p-substrate tap to VSS and rail nwell tap to VDD, one row high."""
    sites = SITES[topology.name] if sites is None else sites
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
    ntap, _ = draw_tap(drawing, "n", x, snap(ROW_HEIGHT - inset - tap_height), "VDD",
                       strap_end=ROW_HEIGHT + mcon_half())
    if ntap.y1 + rule("difftap.10") > nwell.y1 + 1e-9 or ntap.y0 - rule("difftap.10") < nwell.y0:
        raise ValueError("the n+ tap is not enclosed by the rail nwell")
    mcon(drawing, x, ROW_HEIGHT, "VDD")
    ptap, _ = draw_tap(drawing, "p", x, inset, "VSS", strap_end=-mcon_half())
    if ptap.y1 + rule("difftap.11") > nwell.y0:
        raise ValueError("the p+ tap comes too near the rail nwell")
    mcon(drawing, x, 0.0, "VSS")
    return drawing


def layout(topology):
    if topology.kind == "glbb":
        return glbb_layout(topology)
    if topology.kind == "tap":
        return tap_layout(topology)
    raise ValueError(f"no layout for kind {topology.kind!r}")
