# ==============================================================================
# test_primitives.py    MOS stacks, fingers and junction areas
# ==============================================================================

import dataclasses

import pytest

from safebody import circuits
from safebody.layout.geometry import Drawing
from safebody.layout.primitives import (GateContact, diffusion_length, draw_mos, draw_stack,
                                        draw_tap, gate_span_columns)
from safebody.technology import column_x, rule
from safebody.views.cdl import junction

PFET = circuits.PFET
MP   = circuits.inv(1).devices[1]


def drawing():
    return Drawing("probe", 10.0, 10.0)


# ------------------------------------------------------------------------------
# Stacks
# ------------------------------------------------------------------------------

def test_series_stack_shares_one_diffusion():
    d = drawing()
    gates = [("A", 0.15), ("B", 0.15), ("C", 0.15)]
    contacts = [GateContact((0,), 1, "below"), GateContact((1,), 2, "above"), GateContact((2,), 3, "below")]
    regions, gate_straps = draw_stack(d, PFET, 0.42, 0, 1.0, ["VDD", "N1", "N2", "Y"], gates, {}, contacts)
    assert len(d.on("diff")) == 1
    assert [s.column for s in regions] == [0, 1, 2, 3]
    assert [s.net for s in gate_straps] == ["A", "B", "C"]


def test_long_gate_spans_more_columns():
    assert gate_span_columns(0.15) == 1
    assert gate_span_columns(1.0) == 3


def test_regions_must_fit_gates():
    with pytest.raises(ValueError, match="needs 3 regions"):
        draw_stack(drawing(), PFET, 0.42, 0, 1.0, ["A", "B"], [("G", 0.15)] * 2, {},
                   [GateContact((0, 1), 5, "below")])


def test_contact_of_two_nets_is_refused():
    with pytest.raises(ValueError, match="joins gates of"):
        draw_stack(drawing(), PFET, 0.42, 0, 1.0, ["A", "B", "C"], [("G", 0.15), ("H", 0.15)], {},
                   [GateContact((0, 1), 5, "below")])


def test_gate_without_contact_is_refused():
    with pytest.raises(ValueError, match="exactly one gate contact"):
        draw_stack(drawing(), PFET, 0.42, 0, 1.0, ["A", "B", "C"], [("G", 0.15)] * 2, {},
                   [GateContact((0,), 5, "below")])


def test_unknown_contact_side_is_refused():
    with pytest.raises(ValueError, match="side"):
        draw_stack(drawing(), PFET, 0.42, 0, 1.0, ["A", "B"], [("G", 0.15)], {},
                   [GateContact((0,), 5, "left")])


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def test_fingers_alternate_and_share_one_bar():
    device = dataclasses.replace(MP, fingers=3)
    d = drawing()
    straps = draw_mos(d, device, 2, 2.0, "source", {}, 6, "below")
    assert [t for t, _ in straps] == ["source", "drain", "source", "drain", "gate"]
    bar = [r for r in d.on("poly") if r.width > 1.0]
    assert len(bar) == 1
    assert bar[0].x0 < column_x(2) + 0.3 and bar[0].x1 >= column_x(6)
    assert 2.0 - bar[0].y1 >= rule("poly.4")


def test_left_region_must_be_source_or_drain():
    with pytest.raises(ValueError, match="source or a drain"):
        draw_mos(drawing(), MP, 2, 2.0, "gate", {}, 6, "below")


# ------------------------------------------------------------------------------
# Junction areas, by hand
# ------------------------------------------------------------------------------

def test_end_diffusion_lengths():
    # (0.46 - 0.15) / 2 + 0.085 + 0.06 and (1.38 - 1.0) / 2 + 0.085 + 0.06
    assert diffusion_length(0.15) == pytest.approx(0.30)
    assert diffusion_length(1.0) == pytest.approx(0.335)


def test_one_finger_junction():
    # 0.84 x 0.30 and 2 x (0.84 + 0.30)
    assert junction(MP, "drain") == pytest.approx((0.252, 2.28))
    assert junction(MP, "source") == pytest.approx((0.252, 2.28))


def test_two_finger_junction():
    # the shared drain is 0.46 - 0.15 = 0.31 long; Magic gave the same totals
    device = dataclasses.replace(MP, width=0.42, fingers=2)
    assert junction(device, "drain") == pytest.approx((0.1302, 1.46))
    assert junction(device, "source") == pytest.approx((0.252, 2.88))


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def test_tap_meets_area_and_enclosure():
    d = drawing()
    tap, strap = draw_tap(d, "n", 1.0, 1.0, "VB")
    assert tap.width * tap.height >= rule("nsd.10b")
    (licon,) = d.on("licon1")
    assert licon.y0 - tap.y0 >= rule("licon.7") - 1e-9
    assert len(d.on("nsdm")) == 1 and not d.on("psdm")
    assert strap.net == "VB"
