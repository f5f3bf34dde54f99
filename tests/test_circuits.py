# ==============================================================================
# test_circuits.py    Topology limits and the forms of two-input cells
# ==============================================================================

import dataclasses
import re

import pytest

from safebody import circuits, switchlevel

FORMS = [(family, name) for family, forms in circuits.FORMS.items() for name in forms]


def inverter_with(**changes):
    """The inverter with its logic nfet changed, not yet checked."""
    topology = circuits.inv(1)
    devices = [dataclasses.replace(topology.devices[0], **changes)] + topology.devices[1:]
    return dataclasses.replace(topology, devices=devices)


# ------------------------------------------------------------------------------
# Limits of Topology.check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width", [0.42, 0.84])
def test_width_at_the_limit_is_accepted(width):
    assert inverter_with(width=width).check()


def test_width_under_the_limit_is_refused():
    with pytest.raises(ValueError, match=re.escape("device MN width 0.415 is under 0.42 um")):
        inverter_with(width=0.415).check()


@pytest.mark.parametrize("length", [0.15, 1.0])
def test_length_at_the_limit_is_accepted(length):
    assert inverter_with(length=length).check()


def test_length_under_the_limit_is_refused():
    with pytest.raises(ValueError, match=re.escape("device MN length 0.145 is under 0.15 um")):
        inverter_with(length=0.145).check()


def test_one_finger_is_accepted():
    assert inverter_with(fingers=1).check()


@pytest.mark.parametrize("fingers", [0, -1, True, 1.0])
def test_fingers_under_one_or_not_a_count_are_refused(fingers):
    with pytest.raises(ValueError, match=re.escape(f"device MN has {fingers!r} fingers")):
        inverter_with(fingers=fingers).check()


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="unknown kind 'nokit'"):
        dataclasses.replace(circuits.inv(1), kind="nokit").check()


def test_unknown_role_is_refused():
    with pytest.raises(ValueError, match="device MN has unknown role 'nokit'"):
        inverter_with(role="nokit").check()


@pytest.mark.parametrize("kind", ["glbb", "static"])
def test_logic_cell_without_devices_is_refused(kind):
    empty = circuits.Topology("inv", 1, kind, 2, (), (), [])
    with pytest.raises(ValueError, match="a logic cell without devices"):
        empty.check()


def test_tap_without_devices_is_accepted():
    assert circuits.tap().devices == []


def test_every_problem_is_named_at_once():
    with pytest.raises(ValueError) as refused:
        inverter_with(width=0.415, length=0.145, fingers=0, role="nokit").check()
    for problem in ("width 0.415", "length 0.145", "0 fingers", "unknown role"):
        assert problem in str(refused.value)


# ------------------------------------------------------------------------------
# Forms against their function tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("family, name", FORMS)
def test_form_matches_its_function_table(family, name):
    assert switchlevel.mismatches(circuits.form(family, name)) == []


@pytest.mark.parametrize("family, name", FORMS)
def test_form_bbg_gates_on_yn(family, name):
    bbg = [d for d in circuits.form(family, name).devices if d.role == "bbg"]
    assert sorted(d.model for d in bbg) == sorted((circuits.NFET, circuits.PFET_HVT))
    assert {d.gate for d in bbg} == {"YN"}


@pytest.mark.parametrize("family, name", FORMS)
def test_form_body_driven_by_the_bbg_alone(family, name):
    devices = circuits.form(family, name).devices
    drivers = {d.name for d in devices if circuits.BODY in (d.drain, d.source)}
    assert drivers == {d.name for d in devices if d.role == "bbg"}
    assert len(drivers) == 2


@pytest.mark.parametrize("family, name", FORMS)
def test_form_yn_is_the_inverse_of_y(family, name):
    topology = circuits.form(family, name)
    for a in (0, 1):
        for b in (0, 1):
            values = switchlevel.evaluate(topology, {"A": a, "B": b})
            assert values["YN"] == 1 - values["Y"], (a, b)


def test_form_with_swapped_inputs_mismatches():
    # gt1 is the one form family that is not symmetric in A and B
    topology = circuits.form("gt1", "direct")
    swap = {"A": "B", "B": "A"}
    devices = [dataclasses.replace(d, gate=swap.get(d.gate, d.gate)) for d in topology.devices]
    assert switchlevel.mismatches(dataclasses.replace(topology, devices=devices)) != []


def test_unknown_form_is_refused():
    with pytest.raises(ValueError, match="no form 'nokit' of cell family 'xor2'"):
        circuits.form("xor2", "nokit")
