# ==============================================================================
# test_technology.py    Rule table and pocket keep-out tests
# ==============================================================================

import dataclasses
import re

import pytest

from safebody.technology import RULES, check_keepouts, keepouts, rule

# ------------------------------------------------------------------------------
# Rule table
# ------------------------------------------------------------------------------

# Values from the kit's rule decks.
KIT_VALUES = {
    "dnwell.2":  3.0,
    "dnwell.3":  6.3,
    "nwell.2a":  1.27,
    "nwell.5a":  0.4,
    "nwell.6":   1.03,
    "nwell.7":   4.5,
}


@pytest.mark.parametrize("name", sorted(RULES))
def test_rule_is_positive_number(name):
    value = RULES[name]
    assert isinstance(value, (int, float)) and not isinstance(value, bool)
    assert value > 0


def test_unknown_rule_raises_key_error():
    with pytest.raises(KeyError, match=re.escape("no rule named 'nokit.1'")):
        rule("nokit.1")


@pytest.mark.parametrize("name, value", sorted(KIT_VALUES.items()))
def test_rule_equals_kit_value(name, value):
    assert rule(name) == value


# ------------------------------------------------------------------------------
# Keep-outs from the rule table
# ------------------------------------------------------------------------------

def test_deep_nwell_to_row_edge():
    assert keepouts().dnwell_to_row_edge == 3.15


def test_deep_nwell_to_side():
    assert keepouts().dnwell_to_side == 4.5


def test_ring_beyond_deep_nwell_at_most():
    assert keepouts().ring_beyond_dnwell <= 1.8


def test_ring_to_side_at_least():
    assert keepouts().ring_to_side >= 1.27


def test_deep_nwell_height_at_most():
    assert keepouts().dnwell_max_height <= 4.58


# ------------------------------------------------------------------------------
# Keep-out limits
# ------------------------------------------------------------------------------

# Each field at its limit and one grid step past it.
LIMITS = {
    "dnwell_to_row_edge":       ("dnwell_to_row_edge",   3.15,  3.145),
    "dnwell_to_side":           ("dnwell_to_side",       4.5,   4.495),
    "ring_beyond_dnwell":       ("ring_beyond_dnwell",   1.8,   1.805),
    "ring_to_side":             ("ring_to_side",         1.27,  1.265),
    "ring_outside_dnwell":      ("ring_outside_dnwell",  0.4,   0.395),
    "ring_inside_dnwell":       ("ring_inside_dnwell",   1.03,  1.025),
    "dnwell_max_height-least":  ("dnwell_max_height",    3.0,   2.995),
    "dnwell_max_height-most":   ("dnwell_max_height",    4.58,  4.585),
}

PAST_LIMITS = [pytest.param(*row, id=name) for name, row in LIMITS.items()]


@pytest.mark.parametrize("field, limit, past", LIMITS.values(), ids=LIMITS.keys())
def test_keepout_at_limit_passes(field, limit, past):
    check_keepouts(dataclasses.replace(keepouts(), **{field: limit}))


@pytest.mark.parametrize("field, limit, past", PAST_LIMITS)
def test_keepout_past_limit_raises(field, limit, past):
    with pytest.raises(ValueError, match="pocket keep-outs break the rules"):
        check_keepouts(dataclasses.replace(keepouts(), **{field: past}))


# ------------------------------------------------------------------------------
# Faulty rule tables
# ------------------------------------------------------------------------------

def test_row_edge_keepout_past_the_cell_height_raises():
    # 3.155 from each edge leaves 4.57, under the 4.58 claimed
    with pytest.raises(ValueError, match="does not fit"):
        check_keepouts(dataclasses.replace(keepouts(), dnwell_to_row_edge=3.155))


def test_dnwell_spacing_leaving_no_deep_nwell_raises():
    # 10.88 less twice 4.5 leaves 1.88, under dnwell.2
    rules = {**RULES, "dnwell.3": 9.0}
    with pytest.raises(ValueError, match=r"dnwell\.2"):
        keepouts(rules=rules)


@pytest.mark.parametrize("name", ["dnwell.2", "dnwell.3", "nwell.2a", "nwell.5a", "nwell.6", "nwell.7"])
def test_missing_rule_raises_key_error(name):
    rules = {key: value for key, value in RULES.items() if key != name}
    with pytest.raises(KeyError, match=re.escape(name)):
        keepouts(rules=rules)
