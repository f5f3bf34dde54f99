# ==============================================================================
# placer.py    Floorplan and device placement of GLBB cells
# ==============================================================================

from dataclasses import dataclass, field

from safebody.layout.geometry import Rect
from safebody.layout.primitives import gate_span_columns, licon_half
from safebody.technology import (GLBB_ROWS, ROW_HEIGHT, SITE_WIDTH, TAP_CLEAR_SPAN,
                                 column_x, keepouts, rule, snap)


class PlacementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Floorplan:
    sites:   int
    width:   float
    height:  float
    dnwell:  Rect
    ring:    Rect
    hole:    Rect


def glbb_floorplan(sites):
    """Pocket of a GLBB cell SITES wide, from the keep-outs."""
    width = snap(sites * SITE_WIDTH)
    if width > TAP_CLEAR_SPAN:
        raise PlacementError(f"a GLBB cell {width} um wide does not fit the {TAP_CLEAR_SPAN} um between tap columns")
    height = snap(GLBB_ROWS * ROW_HEIGHT)
    k = keepouts()
    dnwell = Rect(k.dnwell_to_side, k.dnwell_to_row_edge,
                  width - k.dnwell_to_side, height - k.dnwell_to_row_edge)
    if dnwell.width < rule("dnwell.2") or dnwell.height < rule("dnwell.2"):
        raise PlacementError(f"a GLBB cell {width} um wide leaves a deep nwell under dnwell.2")
    ring = Rect(k.ring_to_side, dnwell.y0 - k.ring_outside_dnwell,
                width - k.ring_to_side, dnwell.y1 + k.ring_outside_dnwell)
    hole = dnwell.grow(-k.ring_inside_dnwell)
    return Floorplan(sites, width, height, dnwell, ring, hole)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@dataclass
class MosPlace:
    device:       object
    column:       int           # left contact column
    y0:           float         # diffusion bottom
    left:         str           # terminal on the left contact column
    gate_column:  int
    gate_side:    str           # above or below the diffusion
    up:           tuple = ()    # terminals strapped up to the VDD rail
    down:         tuple = ()    # terminals strapped down to the VSS rail


@dataclass
class TapPlace:
    polarity:  str
    column:    int
    y0:        float
    net:       str


@dataclass
class Placement:
    floorplan:  Floorplan
    mos:        list = field(default_factory=list)
    taps:       list = field(default_factory=list)
    straight:   dict = field(default_factory=dict)   # net -> column of a straight branch to a rail


def _end_margin():
    return licon_half() + rule("licon.5c")


def _first_column(x_min):
    """Least contact column whose diffusion starts at or right of X_MIN."""
    column = 0
    while column_x(column) - _end_margin() < x_min - 1e-9:
        column += 1
    return column


def _last_column(x_max):
    column = 0
    while column_x(column + 1) + _end_margin() <= x_max + 1e-9:
        column += 1
    return column


def place_inv(topology, sites):
    """Place the GLBB inverter in a cell SITES wide.

    The logic pfet sits in the left part of the ring, the logic nfet and the
    pocket's p+ tap in the pocket, the BBG pfet and the ring's n+ tap in the
    right part of the ring, and the BBG nfet in the substrate by the lower VSS
    rail. Every pin strap reaches the channel between the device row and the
    BBG nfet.
    """
    plan = glbb_floorplan(sites)
    devices = {d.name: d for d in topology.devices}
    place = Placement(plan)
    row_y0 = snap(plan.hole.y0 + rule("difftap.9"))

    # logic pfet, left part of the ring
    column = _first_column(plan.ring.x0 + rule("difftap.8"))
    mp = MosPlace(devices["MP"], column, row_y0, "source", column + 2, "below", up=("source",))
    if column_x(column + 1) + _end_margin() > plan.dnwell.x0 - rule("dnwell.5"):
        raise PlacementError("the logic pfet crosses the deep nwell edge")
    place.mos.append(mp)

    # logic nfet and p+ tap, pocket
    column = _first_column(plan.hole.x0 + rule("difftap.9"))
    mn = MosPlace(devices["MN"], column, row_y0, "source", column - 1, "below")
    place.mos.append(mn)
    place.straight["VSS"] = column
    tap_column = column + 2
    tap_y0 = snap(row_y0 + devices["MN"].width + rule("difftap.3"))
    place.taps.append(TapPlace("p", tap_column, tap_y0, "VB"))
    tap_right = column_x(tap_column) + licon_half() + rule("licon.5a")
    if tap_right + rule("difftap.11") > plan.hole.x1 + 1e-9:
        raise PlacementError(f"{plan.width} um leaves no room for the pocket's p+ tap")
    if column_x(column + 1) + _end_margin() + rule("difftap.9") > plan.hole.x1 + 1e-9:
        raise PlacementError(f"{plan.width} um leaves no room for the logic nfet")

    # BBG pfet and n+ tap, right part of the ring
    column = _first_column(plan.dnwell.x1 + rule("dnwell.5"))
    mbp = MosPlace(devices["MBP"], column, row_y0, "drain", column - 1, "below", up=("source",))
    if column_x(column + 1) + _end_margin() > plan.ring.x1 - rule("difftap.8") + 1e-9:
        raise PlacementError(f"{plan.width} um leaves no room for the BBG pfet")
    place.mos.append(mbp)
    ntap_y0 = snap(row_y0 + devices["MBP"].width + rule("difftap.3"))
    place.taps.append(TapPlace("n", column, ntap_y0, "VB"))

    # BBG nfet, substrate by the lower rail
    mbn_device = devices["MBN"]
    span = gate_span_columns(mbn_device.length)
    column = mn.column + 1
    bottom_y0 = snap(rule("nsd.1") / 2 + rule("nsd.5a"))
    gate_column = column + span - 1
    mbn = MosPlace(mbn_device, column, bottom_y0, "source", gate_column, "above", down=("source",))
    if column_x(column + span) + _end_margin() > plan.width:
        raise PlacementError(f"{plan.width} um leaves no room for the BBG nfet")
    if bottom_y0 + mbn_device.width + rule("difftap.9") > plan.ring.y0 + 1e-9:
        raise PlacementError("the BBG nfet comes too near the ring")
    place.mos.append(mbn)
    return place
