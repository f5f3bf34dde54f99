# ==============================================================================
# test_placer.py    GLBB floorplan, placement and width tests
# ==============================================================================

import dataclasses
import re

import pytest

from safebody import cells, circuits
from safebody.circuits import NFET_LVT, PFET, Device, Topology
from safebody.layout import cell as cell_layout
from safebody.layout.euler import euler_trails
from safebody.layout.placer import (Diffusion, Gate, Placement, PlacementError, Region, candidates,
                                    gate_half_span, glbb_floorplan, glbb_rows, least_sites)
from safebody.layout.router import RoutingError
from safebody.technology import GLBB_MAX_SITES, snap
from safebody.views.cdl import cdl_text

WORKING_SITES = [27, 30, 58]


# ------------------------------------------------------------------------------
# Cell width
# ------------------------------------------------------------------------------

def test_widest_cell_between_tap_columns_is_planned():
    assert GLBB_MAX_SITES == 58
    assert glbb_floorplan(58).width == 26.68


def test_cell_one_site_wider_is_refused():
    with pytest.raises(PlacementError, match=r"59 sites \(27\.14 um\) does not fit the 58 sites"):
        glbb_floorplan(59)


def test_cell_too_narrow_for_deep_nwell_is_refused():
    with pytest.raises(PlacementError, match=r"11\.96 um wide .* dnwell\.2"):
        glbb_floorplan(26)


# ------------------------------------------------------------------------------
# Pocket keep-outs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sites", WORKING_SITES)
def test_deep_nwell_to_row_edges(sites):
    plan = glbb_floorplan(sites)
    assert plan.dnwell.y0 == 3.15
    assert snap(plan.height - plan.dnwell.y1) == 3.15


@pytest.mark.parametrize("sites", WORKING_SITES)
def test_deep_nwell_to_sides(sites):
    plan = glbb_floorplan(sites)
    assert plan.dnwell.x0 == 4.5
    assert snap(plan.width - plan.dnwell.x1) == 4.5


@pytest.mark.parametrize("sites", WORKING_SITES)
def test_deep_nwell_height(sites):
    assert glbb_floorplan(sites).dnwell.height == 4.58


@pytest.mark.parametrize("sites", WORKING_SITES)
def test_ring_beyond_deep_nwell_vertically(sites):
    plan = glbb_floorplan(sites)
    assert snap(plan.dnwell.y0 - plan.ring.y0) <= 1.8
    assert snap(plan.ring.y1 - plan.dnwell.y1) <= 1.8


@pytest.mark.parametrize("sites", WORKING_SITES)
def test_ring_to_sides(sites):
    plan = glbb_floorplan(sites)
    assert plan.ring.x0 >= 1.27
    assert snap(plan.width - plan.ring.x1) >= 1.27


@pytest.mark.parametrize("sites", WORKING_SITES)
def test_ring_overlap_outside_deep_nwell(sites):
    plan = glbb_floorplan(sites)
    outside = [
        plan.dnwell.x0 - plan.ring.x0,
        plan.dnwell.y0 - plan.ring.y0,
        plan.ring.x1   - plan.dnwell.x1,
        plan.ring.y1   - plan.dnwell.y1,
    ]
    assert min(snap(d) for d in outside) >= 0.4


@pytest.mark.parametrize("sites", WORKING_SITES)
def test_ring_overlap_inside_deep_nwell(sites):
    plan = glbb_floorplan(sites)
    inside = [
        plan.hole.x0   - plan.dnwell.x0,
        plan.hole.y0   - plan.dnwell.y0,
        plan.dnwell.x1 - plan.hole.x1,
        plan.dnwell.y1 - plan.hole.y1,
    ]
    assert min(snap(d) for d in inside) >= 1.03


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def test_rows_of_a_30_site_cell():
    # hole 5.53 to 8.27 and 4.18 to 6.70; ring 1.27 to 12.53; deep nwell 4.5 to 9.3
    rows = glbb_rows(30)
    assert rows.pocket_y0 == 4.52 and rows.top_y0 == 6.88 and rows.substrate_y0 == 0.315
    assert (rows.pocket.x0, rows.pocket.x1) == (5.87, 7.93)
    assert [(b.x0, b.x1, b.top) for b in rows.top] == [(1.45, 4.48, 7.95), (4.5, 9.3, 7.73), (9.32, 12.35, 7.95)]


@pytest.mark.parametrize("length, span", [(0.15, 1), (0.64, 1), (0.645, 2), (1.0, 2)])
def test_gate_half_span(length, span):
    # a contact column 0.46 away clears a gate of up to 0.64: 0.32 + 0.055 + 0.085
    assert gate_half_span(length) == span


# ------------------------------------------------------------------------------
# Shared diffusion
# ------------------------------------------------------------------------------

def pocket_devices(topology):
    return [d for d in topology.devices if d.polarity == "n" and d.body == "VB"]


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_xor2_pull_down_network_is_one_trail(order):
    # YN, N1, VSS and N2 each meet two of the four devices: one closed trail
    network = [d for d in pocket_devices(circuits.form("xor2", "two_stage")) if d.name in {"MN3", "MN4", "MN5", "MN6"}]
    devices = network if order == "listed" else network[::-1]
    (trail,) = euler_trails(devices)
    assert len(trail.steps) == 4


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_xor2_pocket_breaks_equal_hand_count(order):
    # AN, BN and Y meet one device each and VSS five, so four odd nodes need
    # two trails, one diffusion break
    devices = pocket_devices(circuits.form("xor2", "two_stage"))
    devices = devices if order == "listed" else devices[::-1]
    trails = euler_trails(devices)
    assert len(trails) == 2
    assert sorted(len(t.steps) for t in trails) == [1, 6]


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_xor2_aligned_pocket_row_breaks_equal_hand_count(order):
    # the input inverters share VSS and VDD in one piece; the network and the
    # output inverter cannot share with it or each other in both rows at once
    topology = circuits.form("xor2", "two_stage")
    if order == "reversed":
        topology = dataclasses.replace(topology, devices=topology.devices[::-1])
    layout = cells.Cell(topology).layout
    pocket = [d for d in layout.placement.diffusions if d.row == "pocket"]
    assert len(pocket) - 1 == 2
    assert sorted(len(d.gates) for d in pocket) == [1, 2, 4]


def test_series_stack_shares_diffusion():
    devices = [d for d in pocket_devices(circuits.form("gt1", "two_stage")) if d.gate in ("A", "BN")]
    (trail,) = euler_trails(devices)
    assert trail.nets in (["YN", "N1", "VSS"], ["VSS", "N1", "YN"])


# ------------------------------------------------------------------------------
# Least width
# ------------------------------------------------------------------------------

def test_inverter_least_width():
    # design review R8: the pocket row holds Y, A, VSS and the p+ tap beside them
    topology = circuits.inv(1)
    assert least_sites(topology) == 30
    assert list(candidates(topology, 29)) == []
    assert cells.inv(1).layout.placement.rows.sites == 30


def test_block_wider_than_any_pocket_is_refused():
    # nine pieces that share no end in both rows take four columns each, 35
    # in all, where a 58-site pocket row holds 32
    wide = [Device(f"MN{i}", NFET_LVT, f"X{i}", "A", f"W{i}", "VB", 0.42, 0.15, "logic") for i in range(9)]
    wide += [Device(f"MP{i}", PFET, f"X{i}", "A", "VDD", "VB", 0.84, 0.15, "logic") for i in range(9)]
    topology = Topology("wide", 1, "glbb", 2, ("A",), ("X0",), wide)
    with pytest.raises(PlacementError, match=r"safebody__wide_1: a block of 35 columns does not fit"):
        least_sites(topology)


def test_channel_that_overflows_widens_the_cell(monkeypatch):
    real = cell_layout.plan

    def crowded(placement, topology):
        if placement.rows.sites < 33:
            raise RoutingError("the lower channel: 6 tracks do not hold the nets ['A', 'VB']")
        return real(placement, topology)

    monkeypatch.setattr(cell_layout, "plan", crowded)
    assert cell_layout.layout(circuits.inv(1)).placement.rows.sites == 33


def test_cell_past_the_width_limit_names_cell_and_channel(monkeypatch):
    def crowded(placement, topology):
        raise RoutingError("the upper channel: 6 tracks do not hold the nets ['N3', 'YN']")

    monkeypatch.setattr(cell_layout, "plan", crowded)
    message = re.escape("safebody__inv_1 does not route within 58 sites: the upper channel")
    with pytest.raises(PlacementError, match=message):
        cell_layout.layout(circuits.inv(1))


# ------------------------------------------------------------------------------
# Junctions of the drawn regions
# ------------------------------------------------------------------------------

END   = 0.53     # gate edge to the end of the diffusion: 0.46 - 0.075 + 0.145
INNER = 0.77     # between two gates 0.92 apart: 0.92 - 0.15


def one_diffusion(regions, gates, width=0.42):
    rows = glbb_rows(30)
    diffusion = Diffusion("pocket", NFET_LVT, width, [Region(c, n) for c, n in regions],
                          [Gate(c, d) for c, d in gates])
    return Placement(rows, [diffusion])


def test_drain_left_device_takes_its_drain_from_the_left():
    # M1 drawn drain first, then sharing its source with M2
    m1 = Device("M1", NFET_LVT, "D", "G1", "S", "VB", 0.42, 0.15, "logic")
    m2 = Device("M2", NFET_LVT, "E", "G2", "S", "VB", 0.42, 0.15, "logic")
    placement = one_diffusion([(13, "D"), (15, "S"), (17, "E")], [(14, m1), (16, m2)])
    found = placement.junctions()
    assert found[("M1", "drain")] == pytest.approx((0.42 * END, 2 * (0.42 + END)))
    assert found[("M1", "source")] == pytest.approx((0.42 * INNER / 2, (0.42 + INNER)))
    assert found[("M2", "drain")] == pytest.approx((0.42 * END, 2 * (0.42 + END)))


def test_even_fingers_take_both_ends_as_source():
    m = Device("M", NFET_LVT, "D", "G", "S", "VB", 0.42, 0.15, "logic", fingers=2)
    placement = one_diffusion([(13, "S"), (15, "D"), (17, "S")], [(14, m), (16, m)])
    found = placement.junctions()
    assert found[("M", "drain")] == pytest.approx((0.42 * INNER, 2 * (0.42 + INNER)))
    assert found[("M", "source")] == pytest.approx((2 * 0.42 * END, 4 * (0.42 + END)))


def test_cdl_carries_the_drawn_junctions():
    m1 = Device("M1", NFET_LVT, "D", "G1", "S", "VB", 0.42, 0.15, "logic")
    m2 = Device("M2", NFET_LVT, "E", "G2", "S", "VB", 0.42, 0.15, "logic")
    placement = one_diffusion([(13, "D"), (15, "S"), (17, "E")], [(14, m1), (16, m2)])
    topology = Topology("pair", 1, "glbb", 2, ("G1", "G2"), ("D", "E"), [m1, m2])
    (line, _) = [l for l in cdl_text(topology, placement.junctions()).splitlines() if l.startswith("X")]
    values = dict(word.split("=") for word in line.split() if "=" in word)
    assert float(values["AD"]) == pytest.approx(0.2226)
    assert float(values["AS"]) == pytest.approx(0.1617)


def test_missing_junction_is_refused():
    topology = circuits.inv(1)
    with pytest.raises(ValueError, match="no drain junction for device MN"):
        cdl_text(topology, {})


def test_two_finger_cell_places():
    topology = circuits.inv(1)
    devices = [dataclasses.replace(d, width=0.42, fingers=2) if d.role == "logic" else d
               for d in topology.devices]
    layout = cells.Cell(dataclasses.replace(topology, devices=devices)).layout
    (pocket,) = [d for d in layout.placement.diffusions if d.row == "pocket"]
    assert [r.net for r in pocket.regions] in (["Y", "VSS", "Y"], ["VSS", "Y", "VSS"])
    assert len(pocket.gates) == 2
