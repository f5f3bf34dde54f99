# ==============================================================================
# test_switchlevel.py    Topologies against their function tables
# ==============================================================================

import dataclasses

import pytest

from safebody import circuits, functions, switchlevel


def test_inverter_matches_its_table():
    assert switchlevel.mismatches(circuits.inv(1)) == []


def test_inverter_body_follows_output():
    for a, y in ((0, 1), (1, 0)):
        values = switchlevel.evaluate(circuits.inv(1), {"A": a})
        assert values["Y"] == y
        assert values["VB"] == y


def test_tap_has_no_function():
    assert switchlevel.mismatches(circuits.tap()) == []


# ------------------------------------------------------------------------------
# Faults the evaluation must see
# ------------------------------------------------------------------------------

def _with(topology, name, **changes):
    devices = [dataclasses.replace(d, **changes) if d.name == name else d for d in topology.devices]
    return dataclasses.replace(topology, devices=devices)


def test_swapped_pull_networks_mismatch():
    topology = circuits.inv(1)
    swapped = _with(_with(topology, "MN", source="VDD"), "MP", source="VSS")
    assert {row for row, _ in switchlevel.mismatches(swapped)} == {"0", "1"}


def test_open_pull_up_leaves_output_unknown():
    broken = _with(circuits.inv(1), "MP", drain="N1")
    found = dict(switchlevel.mismatches(broken))
    assert "Y is None" in found["0"]
    assert "1" not in found


def test_fight_is_unknown():
    fight = _with(circuits.inv(1), "MN", gate="VSS")
    fight = _with(fight, "MN", gate="VDD")
    values = switchlevel.evaluate(fight, {"A": 0})
    assert values["Y"] is None


def test_table_that_disagrees_is_reported(monkeypatch):
    buffer = functions._function(["A"], ["Y"], {"Y": "A"}, [("0", "0"), ("1", "1")])
    monkeypatch.setitem(functions.FUNCTIONS, "inv", buffer)
    assert len(switchlevel.mismatches(circuits.inv(1))) == 2


def test_table_with_other_pins_is_reported(monkeypatch):
    other = functions._function(["B"], ["Y"], {"Y": "!B"}, [("0", "1"), ("1", "0")])
    monkeypatch.setitem(functions.FUNCTIONS, "inv", other)
    assert switchlevel.mismatches(circuits.inv(1))[0][0] == "pins"


def test_incomplete_table_is_refused():
    with pytest.raises(ValueError, match="has 1 rows, not 2"):
        functions._function(["A"], ["Y"], {"Y": "!A"}, [("0", "1")])


def test_unknown_family_is_refused():
    with pytest.raises(KeyError, match="no function table"):
        functions.function_of("nokit_inv")
