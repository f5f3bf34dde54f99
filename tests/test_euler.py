# ==============================================================================
# test_euler.py    Stages, aligned pieces and Euler trails
# ==============================================================================

import pytest

from safebody import circuits
from safebody.circuits import NFET_LVT, PFET, Device
from safebody.layout.euler import Step, Trail, arrangements, euler_trails, stages


def nfet(name, drain, gate, source, fingers=1, length=0.15):
    return Device(name, NFET_LVT, drain, gate, source, "VB", 0.42, length, "logic", fingers)


def pfet(name, drain, gate, source, fingers=1, length=0.15):
    return Device(name, PFET, drain, gate, source, "VB", 0.84, length, "logic", fingers)


def gates(trail):
    return [step.device.gate for step in trail.steps]


def walked(trails):
    """Names of the devices walked, once for each time they are walked."""
    return sorted(step.device.name for trail in trails for step in trail.steps)


def ordered(devices, order):
    return list(devices) if order == "listed" else list(devices)[::-1]


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def test_two_stage_xor2_has_five_stages():
    # input inverters, the network, the output inverter, and the BBG joined on VB
    topology = circuits.form("xor2", "two_stage")
    found = [[d.name for d in group] for group in stages(topology.devices)]
    assert found == [
        ["MN1", "MP1"],
        ["MN2", "MP2"],
        ["MN3", "MN4", "MN5", "MN6", "MP3", "MP4", "MP5", "MP6"],
        ["MN7", "MP7"],
        ["MBP1", "MBN1"],
    ]


def test_supplies_and_gates_join_no_stages():
    # the second inverter shares both supplies and takes X on its gates
    devices = [
        nfet("MN1", "X", "A", "VSS"), pfet("MP1", "X", "A", "VDD"),
        nfet("MN2", "Y", "X", "VSS"), pfet("MP2", "Y", "X", "VDD"),
    ]
    found = [[d.name for d in group] for group in stages(devices)]
    assert found == [["MN1", "MP1"], ["MN2", "MP2"]]


# ------------------------------------------------------------------------------
# Arrangements
# ------------------------------------------------------------------------------

def test_inverter_pair_is_one_aligned_piece():
    found = arrangements([nfet("MN", "Y", "A", "VSS")], [pfet("MP", "Y", "A", "VDD")])
    assert found
    for arrangement in found:
        (piece,) = arrangement
        assert gates(piece.n) == gates(piece.p) == ["A"]


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_two_inverters_share_both_supplies_in_one_piece(order):
    # two separate pieces would also cover them; only the fewest are kept
    pull_down = ordered([nfet("MN1", "AN", "A", "VSS"), nfet("MN2", "BN", "B", "VSS")], order)
    pull_up = ordered([pfet("MP1", "AN", "A", "VDD"), pfet("MP2", "BN", "B", "VDD")], order)
    found = arrangements(pull_down, pull_up)
    assert found
    for arrangement in found:
        (piece,) = arrangement
        assert piece.n.nets[1] == "VSS" and piece.p.nets[1] == "VDD"


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_nand2_is_one_piece_with_one_gate_order(order):
    pull_down = ordered([nfet("MN1", "Y", "A", "N1"), nfet("MN2", "N1", "B", "VSS")], order)
    pull_up = ordered([pfet("MP1", "Y", "A", "VDD"), pfet("MP2", "Y", "B", "VDD")], order)
    found = arrangements(pull_down, pull_up)
    assert found
    for arrangement in found:
        (piece,) = arrangement
        assert gates(piece.n) == gates(piece.p)
        assert piece.n.nets in (["Y", "N1", "VSS"], ["VSS", "N1", "Y"])
        assert piece.p.nets in (["Y", "VDD", "Y"], ["VDD", "Y", "VDD"])


@pytest.mark.parametrize("pull_up", [
    pfet("MP", "Y", "B", "VDD"),
    pfet("MP", "Y", "A", "VDD", length=0.18),
    pfet("MP", "Y", "A", "VDD", fingers=2),
], ids=["gate", "length", "fingers"])
def test_devices_whose_gates_differ_give_one_sided_pieces(pull_up):
    (arrangement,) = arrangements([nfet("MN", "Y", "A", "VSS")], [pull_up])
    sides = sorted((piece.n is not None, piece.p is not None) for piece in arrangement)
    assert sides == [(False, True), (True, False)]


def test_piece_and_its_reverse_have_mirrored_nets():
    pull_down = [nfet("MN1", "Y", "A", "N1"), nfet("MN2", "N1", "B", "VSS", fingers=3)]
    pull_up = [pfet("MP1", "Y", "A", "VDD"), pfet("MP2", "Y", "B", "VDD", fingers=3)]
    (arrangement, *_) = arrangements(pull_down, pull_up)
    (piece,) = arrangement
    mirror = piece.reversed()
    assert mirror.n.nets == piece.n.nets[::-1]
    assert mirror.p.nets == piece.p.nets[::-1]
    assert gates(mirror.n) == gates(piece.n)[::-1]
    assert mirror.reversed() == piece


# ------------------------------------------------------------------------------
# Trails
# ------------------------------------------------------------------------------

def test_two_finger_device_has_source_at_both_ends():
    device = nfet("M", "D", "G", "S", fingers=2)
    assert Trail((Step(device, "S", "S"),)).nets == ["S", "D", "S"]
    (trail,) = euler_trails([device])
    assert trail.nets == ["S", "D", "S"]


def test_two_finger_device_after_a_shared_region():
    trail = Trail((Step(nfet("M1", "S", "G1", "X"), "X", "S"),
                   Step(nfet("M2", "D", "G2", "S", fingers=2), "S", "S")))
    assert trail.nets == ["X", "S", "D", "S"]


# Odd nodes: none on a loop, the two ends of a chain, the hub and leaves of a star.
GRAPHS = {
    "loop":  ([("N1", "N2"), ("N2", "N3"), ("N3", "N4"), ("N4", "N1")], 1),
    "chain": ([("N1", "N2"), ("N2", "N3"), ("N3", "N4")], 1),
    "star3": ([("H", "L1"), ("H", "L2"), ("H", "L3")], 2),
    "star5": ([("H", "L1"), ("H", "L2"), ("H", "L3"), ("H", "L4"), ("H", "L5")], 3),
}


@pytest.mark.parametrize("order", ["listed", "reversed"])
@pytest.mark.parametrize("edges, count", GRAPHS.values(), ids=GRAPHS.keys())
def test_fewest_trails_walk_every_device_once(edges, count, order):
    devices = [nfet(f"M{i}", a, f"G{i}", b) for i, (a, b) in enumerate(edges)]
    trails = euler_trails(ordered(devices, order))
    assert len(trails) == count
    assert walked(trails) == sorted(d.name for d in devices)
    for trail in trails:
        for step, following in zip(trail.steps, trail.steps[1:]):
            assert step.right == following.left
