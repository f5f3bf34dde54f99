# ==============================================================================
# test_primitives.py    Diffusions, gate contacts, taps and the pocket
# ==============================================================================

import pytest

from safebody import circuits
from safebody.layout.geometry import Drawing, Rect
from safebody.layout.primitives import (contact_rows, draw_diffusion, draw_gate_contact, draw_pocket,
                                        draw_tap)
from safebody.technology import column_x, rule


def drawing():
    return Drawing("probe", 10.0, 10.0)


def contains(outer, inner, x, y):
    """Whether OUTER encloses INNER by at least X across and Y along."""
    return (inner.x0 - outer.x0 >= x - 1e-9 and outer.x1 - inner.x1 >= x - 1e-9
            and inner.y0 - outer.y0 >= y - 1e-9 and outer.y1 - inner.y1 >= y - 1e-9)


# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, count", [(0.42, 1), (0.84, 2), (0.85, 2), (1.19, 3)])
def test_licon_count_across_a_diffusion(width, count):
    # 0.84 less twice 0.06 leaves 0.72, room for two licons 0.34 apart
    assert len(contact_rows(0.0, width, rule("licon.5c"))) == count


def test_no_licon_in_a_sliver():
    with pytest.raises(ValueError, match="no licon fits"):
        contact_rows(0.0, 0.28, rule("licon.5c"))


# ------------------------------------------------------------------------------
# Diffusions
# ------------------------------------------------------------------------------

def test_diffusion_contacts_every_region_column():
    d = drawing()
    x0, x1 = column_x(2) - 0.145, column_x(6) + 0.145
    diff, stubs = draw_diffusion(d, circuits.PFET, 0.84, x0, x1, 1.0, [2, 4, 6])
    assert d.on("diff") == [diff]
    assert sorted(stubs) == [2, 4, 6]
    licons = d.on("licon1")
    assert len(licons) == 6
    for column, stub in stubs.items():
        inside = [r for r in licons if abs(r.centre[0] - column_x(column)) < 1e-9]
        assert len(inside) == 2
        for licon in inside:
            assert contains(diff, licon, rule("licon.5c"), rule("licon.5c"))
            assert contains(stub, licon, 0.0, rule("li.5"))


def test_diffusion_implants():
    d = drawing()
    diff, _ = draw_diffusion(d, circuits.PFET_HVT, 0.42, column_x(3) - 0.145, column_x(3) + 0.145, 1.0, [3])
    (psdm,) = d.on("psdm")
    (hvtp,) = d.on("hvtp")
    assert contains(psdm, diff, rule("nsd.5a"), rule("nsd.5a"))
    assert contains(hvtp, diff, rule("hvtp.3"), rule("hvtp.3"))
    assert not d.on("nsdm") and not d.on("lvtn")


def test_row_implant_is_left_to_the_row():
    d = drawing()
    draw_diffusion(d, circuits.NFET_LVT, 0.42, column_x(3) - 0.145, column_x(3) + 0.145, 1.0, [3], threshold=False)
    assert d.on("nsdm") and not d.on("lvtn")


def test_contact_outside_its_diffusion_is_refused():
    with pytest.raises(ValueError, match="column 5 is not enclosed"):
        draw_diffusion(drawing(), circuits.PFET, 0.42, column_x(2) - 0.145, column_x(4) + 0.145, 1.0, [2, 5])


# ------------------------------------------------------------------------------
# Gate contacts
# ------------------------------------------------------------------------------

def test_gate_contact_enclosures():
    d = drawing()
    li = draw_gate_contact(d, column_x(3), 2.0, "A")
    (licon,) = d.on("licon1")
    (pad,) = d.on("poly")
    (npc,) = d.on("npc")
    assert contains(pad, licon, rule("licon.8a"), rule("licon.8"))
    assert contains(npc, licon, rule("npc.4"), rule("npc.4"))
    assert npc.width >= rule("npc.1") and npc.height >= rule("npc.1")
    assert contains(li, licon, 0.0, rule("li.5"))
    assert d.on("li1", "A") == [li]


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("polarity, implant", [("n", "nsdm"), ("p", "psdm")])
def test_tap_meets_area_and_enclosure(polarity, implant):
    d = drawing()
    tap, li = draw_tap(d, polarity, 1.0, 1.0, "VB")
    assert tap.width * tap.height >= rule("nsd.10b")
    (licon,) = d.on("licon1")
    assert licon.y0 - tap.y0 >= rule("licon.7") - 1e-9
    assert licon.x0 - tap.x0 >= rule("licon.5a") - 1e-9
    assert len(d.on(implant)) == 1
    assert d.on("li1", "VB") == [li]


# ------------------------------------------------------------------------------
# Pocket
# ------------------------------------------------------------------------------

def test_pocket_ring_has_one_hole():
    d = drawing()
    dnwell, ring, hole = Rect(2, 2, 8, 8), Rect(1.6, 1.6, 8.4, 8.4), Rect(3.03, 3.03, 6.97, 6.97)
    draw_pocket(d, dnwell, ring, hole)
    assert d.on("dnwell") == [dnwell]
    bars = d.on("nwell")
    assert len(bars) == 4
    assert not any(bar.overlaps(hole) for bar in bars)


def test_ring_inside_the_deep_nwell_is_refused():
    with pytest.raises(ValueError, match="overlap the deep nwell edge"):
        draw_pocket(drawing(), Rect(2, 2, 8, 8), Rect(2.1, 1.6, 8.4, 8.4), Rect(3.03, 3.03, 6.97, 6.97))
