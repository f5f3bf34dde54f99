# ==============================================================================
# test_placer.py    GLBB floorplan width and pocket tests
# ==============================================================================

import pytest

from safebody.layout.placer import PlacementError, glbb_floorplan
from safebody.technology import snap

WORKING_SITES = [27, 29, 59]


# ------------------------------------------------------------------------------
# Cell width
# ------------------------------------------------------------------------------

def test_widest_cell_within_tap_span_is_planned():
    assert glbb_floorplan(59).width == 27.14


def test_cell_wider_than_tap_span_is_refused():
    # design review R6
    with pytest.raises(PlacementError, match=r"27\.6 um wide .* 27\.5 um"):
        glbb_floorplan(60)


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
