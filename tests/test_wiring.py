# ==============================================================================
# test_wiring.py    Straps, pins, drops and crossings of GLBB placements
# ==============================================================================

import dataclasses
from collections import defaultdict
from functools import cache

import pytest

from safebody import cells, circuits
from safebody.circuits import NFET_LVT, PFET, Device, Topology
from safebody.layout.placer import Diffusion, Gate, Placement, Region, TapPlace, glbb_rows
from safebody.layout.router import RoutingError
from safebody.layout.wiring import plan
from safebody.technology import ROW_HEIGHT, rule

CASES = [("inv", None)] + [(family, form) for family, forms in circuits.FORMS.items() for form in forms]
IDS   = ["inv_1"] + [f"{family}-{form}" for family, form in CASES[1:]]

# Height of a p+ tap above the pocket row of a 30-site cell.
POCKET_TAP_Y0 = 5.21


@cache
def planned(family, form):
    """Placement of a built cell and the wiring planned on it."""
    topology = circuits.inv() if family == "inv" else circuits.form(family, form)
    placement = cells.Cell(topology).layout.placement
    return placement, plan(placement, topology)


def regions(placement, row):
    """Net of each region of one row, by column."""
    return {c: item.net for c, item in placement.content(row).items() if isinstance(item, Region)}


def middle(placement, row, column):
    """Height of the centre of the region at COLUMN of one row."""
    y0 = {"pocket": placement.rows.pocket_y0, "top": placement.rows.top_y0,
          "substrate": placement.rows.substrate_y0}[row]
    (diffusion,) = [d for d in placement.diffusions
                    if d.row == row and column in [r.column for r in d.regions]]
    return y0 + diffusion.width / 2


def straps(wiring, column, net):
    return [s for s in wiring.straps if s.column == column and s.net == net]


def covers(strap, low, high):
    return min(strap.y0, strap.y1) <= low + 1e-9 and max(strap.y0, strap.y1) >= high - 1e-9


def apart(y0, y1, low, high):
    """Whether li1 from Y0 to Y1 keeps li.3 from li1 from LOW to HIGH on one column."""
    return max(y0, y1) + rule("li.3") <= low + 1e-9 or min(y0, y1) >= high + rule("li.3") - 1e-9


def linked(placement, wiring, net):
    """Whether NET joins its channels on a free crossing or a joined column."""
    levels = wiring.levels
    busy = placement.occupied("pocket") | placement.occupied("top")
    for name, column in wiring.crossings:
        if name == net and column not in busy:
            if any(covers(s, levels.lower_top, levels.upper_bottom) for s in straps(wiring, column, net)):
                return True
    pocket, top = regions(placement, "pocket"), regions(placement, "top")
    for column, name in top.items():
        if name == net and pocket.get(column) == net:
            up = any(covers(s, levels.top_y0, levels.upper_bottom) for s in straps(wiring, column, net))
            pin = any(p.net == net and p.column == column for p in wiring.upper)
            if up and pin:
                return True
    return False


# ------------------------------------------------------------------------------
# Hand placements
# ------------------------------------------------------------------------------

MN = Device("MN", NFET_LVT, "Y", "A", "VSS", "VB", 0.42, 0.15, "logic")
MP = Device("MP", PFET,     "Y", "A", "VDD", "VB", 0.84, 0.15, "logic")


def strip(row, first, nets, devices):
    """Regions of NETS on every second column from FIRST, the DEVICES' gates between."""
    return Diffusion(row, devices[0].model, devices[0].width,
                     [Region(first + 2 * i, net) for i, net in enumerate(nets)],
                     [Gate(first + 2 * i + 1, device) for i, device in enumerate(devices)])


def hand(pocket, top, taps=(), devices=(MN, MP), inputs=("A",)):
    """Placement in a 30-site cell and the topology that plan() reads."""
    placement = Placement(glbb_rows(30), [pocket, top],
                          [TapPlace("p", c, POCKET_TAP_Y0, "VB", False) for c in taps])
    return placement, Topology("hand", 1, "glbb", 2, inputs, ("Y",), list(devices))


def flipped_inverter(taps=()):
    """The pull-up's Y above the pull-down's VSS, so Y must cross."""
    return hand(strip("pocket", 13, ["VSS", "Y"], [MN]), strip("top", 13, ["Y", "VDD"], [MP]), taps)


def wide_flipped_inverter(taps=()):
    """Thirteen fingers on columns 1 to 27 of a 30-site cell, column 28 left free."""
    pull_down = dataclasses.replace(MN, fingers=13)
    pull_up = dataclasses.replace(MP, fingers=13)
    return hand(strip("pocket", 1, ["VSS", "Y"] * 7, [pull_down] * 13),
                strip("top", 1, ["Y", "VDD"] * 7, [pull_up] * 13), taps, (pull_down, pull_up))


# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("family, form", CASES, ids=IDS)
def test_pocket_vss_regions_drop_to_the_rail(family, form):
    placement, wiring = planned(family, form)
    columns = [c for c, net in regions(placement, "pocket").items() if net == "VSS"]
    drops = {(d.net, d.column, d.rail) for d in wiring.drops}
    assert columns
    for column in columns:
        assert ("VSS", column, 0.0) in drops
        assert column not in [p.column for p in wiring.lower]
    assert [p for p in wiring.lower + wiring.upper if p.net == "VSS"] == []


@pytest.mark.parametrize("family, form", CASES, ids=IDS)
def test_top_vdd_regions_contact_the_middle_rail(family, form):
    placement, wiring = planned(family, form)
    columns = [c for c, net in regions(placement, "top").items() if net == "VDD"]
    assert columns
    for column in columns:
        assert ("VDD", column, ROW_HEIGHT, ROW_HEIGHT) in wiring.rail_mcons
        contact, region = ROW_HEIGHT - rule("ct.1") / 2, middle(placement, "top", column)
        assert any(covers(s, contact, region) for s in straps(wiring, column, "VDD"))
    assert [p for p in wiring.lower + wiring.upper if p.net == "VDD"] == []


# ------------------------------------------------------------------------------
# Joins and crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("family, form", CASES, ids=IDS)
def test_ring_region_over_a_region_of_its_net_is_joined(family, form):
    placement, wiring = planned(family, form)
    pocket = regions(placement, "pocket")
    joined = [c for c, net in regions(placement, "top").items() if pocket.get(c) == net]
    assert joined
    for column in joined:
        low, high = middle(placement, "pocket", column), middle(placement, "top", column)
        assert any(covers(s, low, high) for s in straps(wiring, column, pocket[column]))


@pytest.mark.parametrize("family, form", CASES, ids=IDS)
def test_no_strap_reaches_a_region_of_another_net(family, form):
    placement, wiring = planned(family, form)
    for strap in wiring.straps:
        for row in ("pocket", "top", "substrate"):
            net = regions(placement, row).get(strap.column)
            if net is None:
                continue
            y = middle(placement, row, strap.column)
            assert net == strap.net or not covers(strap, y, y), f"{strap} reaches the {row} region of {net}"


@pytest.mark.parametrize("family, form", CASES, ids=IDS)
def test_nets_in_both_channels_are_linked(family, form):
    placement, wiring = planned(family, form)
    both = {p.net for p in wiring.lower} & {p.net for p in wiring.upper}
    for net in both:
        assert linked(placement, wiring, net), f"{net} has pins in both channels and no link"


@pytest.mark.parametrize("family, form", CASES, ids=IDS)
def test_crossing_columns_hold_nothing_else(family, form):
    placement, wiring = planned(family, form)
    levels = wiring.levels
    busy = placement.occupied("pocket") | placement.occupied("top") | {t.column for t in placement.taps}
    columns = [column for _, column in wiring.crossings]
    assert len(columns) == len(set(columns))
    for net, column in wiring.crossings:
        assert column not in busy
        others = [(s.y0, s.y1) for s in wiring.straps if s.column == column and s.net != net]
        others += [(c.y0 - rule("li.5"), c.y0 + rule("licon.1") + rule("li.5"))
                   for c in wiring.contacts if c.column == column]
        assert all(apart(*span, levels.lower_top, levels.upper_bottom) for span in others), others


@pytest.mark.parametrize("family, form", CASES, ids=IDS)
def test_no_column_side_holds_two_nets(family, form):
    _, wiring = planned(family, form)
    for pins, drops in ((wiring.lower, wiring.drops), (wiring.upper, [])):
        held = defaultdict(set)
        for p in pins:
            held[(p.column, p.side)].add(p.net)

        # a drop runs through the lower channel, so it holds both sides
        for d in drops:
            held[(d.column, "top")].add(d.net)
            held[(d.column, "bottom")].add(d.net)
        assert {key: nets for key, nets in held.items() if len(nets) > 1} == {}


def test_built_cells_need_crossings():
    # the crossing checks above are not empty; no built cell links through a
    # joined column, so the NAND2 below covers that case
    crossings = [net for case in CASES for net, _ in planned(*case)[1].crossings]
    assert {"Y", "YN"} <= set(crossings)


def test_joined_column_carries_the_net_up():
    # NAND2 with Y over Y at column 13 and Y over VSS at column 17
    mn1 = Device("MN1", NFET_LVT, "Y", "A", "N1", "VB", 0.42, 0.15, "logic")
    mn2 = Device("MN2", NFET_LVT, "N1", "B", "VSS", "VB", 0.42, 0.15, "logic")
    mp1 = Device("MP1", PFET, "Y", "A", "VDD", "VB", 0.84, 0.15, "logic")
    mp2 = Device("MP2", PFET, "Y", "B", "VDD", "VB", 0.84, 0.15, "logic")
    placement, topology = hand(strip("pocket", 13, ["Y", "N1", "VSS"], [mn1, mn2]),
                               strip("top", 13, ["Y", "VDD", "Y"], [mp1, mp2]),
                               devices=(mn1, mn2, mp1, mp2), inputs=("A", "B"))
    wiring = plan(placement, topology)
    assert wiring.crossings == []
    assert sorted(p.column for p in wiring.upper if p.net == "Y") == [13, 17]
    assert linked(placement, wiring, "Y")


@pytest.mark.parametrize("tap, column", [(12, 16), (16, 12)])
def test_crossing_takes_the_nearest_free_column(tap, column):
    # Y's pins at 13 and 15 leave 12 and 16 equally near
    placement, topology = flipped_inverter(taps=(tap,))
    wiring = plan(placement, topology)
    assert wiring.crossings == [("Y", column)]
    assert linked(placement, wiring, "Y")


def test_crossing_takes_the_last_free_column():
    placement, topology = wide_flipped_inverter()
    assert plan(placement, topology).crossings == [("Y", 28)]


def test_crossing_with_no_free_column_is_refused():
    placement, topology = wide_flipped_inverter(taps=(28,))
    with pytest.raises(RoutingError, match="no free column for Y to cross between the channels"):
        plan(placement, topology)


# ------------------------------------------------------------------------------
# Gate columns
# ------------------------------------------------------------------------------

def test_gates_of_one_net_share_a_line():
    placement, topology = hand(strip("pocket", 13, ["VSS", "Y"], [MN]), strip("top", 13, ["VDD", "Y"], [MP]))
    wiring = plan(placement, topology)
    (line,) = [p for p in wiring.poly if p.column == 14]
    assert line.y1 > placement.rows.top_y0


def test_gates_of_two_nets_on_one_column_are_refused():
    placement, topology = hand(strip("pocket", 13, ["VSS", "Y"], [MN]),
                               strip("top", 13, ["VDD", "Y"], [dataclasses.replace(MP, gate="B")]),
                               inputs=("A", "B"))
    with pytest.raises(RoutingError, match="gates MN and MP share column 14"):
        plan(placement, topology)


def test_gate_under_a_ring_region_is_refused():
    placement, topology = hand(strip("pocket", 13, ["VSS", "Y"], [MN]), strip("top", 14, ["VDD", "Y"], [MP]))
    with pytest.raises(RoutingError, match="gate MN stands under a region of the top row"):
        plan(placement, topology)
