# ==============================================================================
# primitives.py    MOS, taps, contacts and the body pocket
# ==============================================================================

import math

from safebody.circuits import NFET_LVT, PFET_HVT
from safebody.layout.geometry import Rect, box_around
from safebody.technology import column_x, rule, snap


# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

def licon_half():
    return rule("licon.1") / 2


def mcon_half():
    return rule("ct.1") / 2


def contact_rows(y0, y1, enclosure):
    """Centres of licons that fit in [y0, y1] with ENCLOSURE at both ends."""
    size, space = rule("licon.1"), rule("licon.2")
    room = snap(y1 - y0 - 2 * enclosure)
    count = max(1, int(math.floor((room - size) / (size + space) + 1e-9)) + 1)
    if room < size:
        raise ValueError(f"no licon fits between {y0} and {y1}")
    span = count * size + (count - 1) * space
    first = y0 + (y1 - y0 - span) / 2 + size / 2
    return [snap(first + i * (size + space)) for i in range(count)]


def mcon(drawing, x, y, net):
    """mcon with its met1 pad, the wider enclosure across x."""
    h = mcon_half()
    drawing.add("mcon", box_around(x, y, h, h), net)
    pad = box_around(x, y, h + rule("m1.5"), h + rule("m1.4"))
    drawing.add("met1", pad, net)
    return pad


# ------------------------------------------------------------------------------
# MOS
# ------------------------------------------------------------------------------

IMPLANTS = {
    NFET_LVT: ("lvtn", "lvtn.4b", "lvtn.1a"),
    PFET_HVT: ("hvtp", "hvtp.3",  "hvtp.1"),
}


def draw_diffusion(drawing, model, width, x0, x1, y0, columns, threshold=True):
    """Diffusion from X0 to X1 with a contacted region on each of COLUMNS.

    Each region gets a stack of licons. The li1 over them is returned by
    column and drawn by the caller with the region's net. The threshold implant of an lvt or
    hvt device is drawn here unless THRESHOLD is False, where the row draws
    one implant for all its diffusions.
    """
    polarity = "n" if "nfet" in model else "p"
    half = licon_half()
    y1 = snap(y0 + width)
    diff = drawing.add("diff", Rect(x0, y0, x1, y1))
    implant = "nsdm" if polarity == "n" else "psdm"
    drawing.add(implant, _at_least(diff.grow(rule("nsd.5a")), rule("nsd.2")))
    if threshold and model in IMPLANTS:
        layer, enclosure, least = IMPLANTS[model]
        drawing.add(layer, _at_least(diff.grow(rule(enclosure)), rule(least)))
    stubs = {}
    centres = contact_rows(y0, y1, rule("licon.5c"))
    for column in columns:
        x = column_x(column)
        if x - half - rule("licon.5c") < x0 - 1e-9 or x + half + rule("licon.5c") > x1 + 1e-9:
            raise ValueError(f"region contact at column {column} is not enclosed by its diffusion")
        for y in centres:
            drawing.add("licon1", box_around(x, y, half, half))
        stubs[column] = Rect(x - half, centres[0] - half - rule("li.5"), x + half, centres[-1] + half + rule("li.5"))
    return diff, stubs


def draw_gate_contact(drawing, x, y0, net):
    """Poly contact whose licon starts at Y0, with its pad, npc and li1."""
    half = licon_half()
    licon = Rect(x - half, y0, x + half, y0 + rule("licon.1"))
    drawing.add("licon1", licon)
    drawing.add("poly", Rect(licon.x0 - rule("licon.8a"), licon.y0 - rule("licon.8"),
                             licon.x1 + rule("licon.8a"), licon.y1 + rule("licon.8")))
    drawing.add("npc", _at_least(licon.grow(rule("npc.4")), rule("npc.1")))
    return drawing.add("li1", Rect(licon.x0, licon.y0 - rule("li.5"), licon.x1, licon.y1 + rule("li.5")), net)


def draw_gate_line(drawing, x, length, y0, y1):
    """Vertical poly of a gate, centred on X."""
    return drawing.add("poly", Rect(x - length / 2, y0, x + length / 2, y1))


def _at_least(rect, minimum):
    """Grow RECT symmetrically until each side reaches MINIMUM."""
    dx = max(0.0, (minimum - rect.width) / 2)
    dy = max(0.0, (minimum - rect.height) / 2)
    return rect.grow(snap(dx + 1e-9) if dx else 0.0, snap(dy + 1e-9) if dy else 0.0)


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def draw_tap(drawing, polarity, x, y0, net):
    """p+ or n+ tap of one licon centred on X, bottom edge at Y0, with its li1."""
    half = licon_half()
    across = rule("licon.5a")
    along = rule("licon.7")
    licon = Rect(x - half, y0 + along, x + half, y0 + along + 2 * half)
    tap = Rect(licon.x0 - across, y0, licon.x1 + across, licon.y1 + along)
    if tap.width * tap.height < rule("nsd.10b") - 1e-9:
        raise ValueError("tap under the least tap area")
    drawing.add("tap", tap)
    drawing.add("licon1", licon)
    implant = "psdm" if polarity == "p" else "nsdm"
    drawing.add(implant, _at_least(tap.grow(rule("nsd.5a")), rule("nsd.2")))
    li = drawing.add("li1", Rect(licon.x0, licon.y0 - rule("li.5"), licon.x1, licon.y1 + rule("li.5")), net)
    return tap, li


# ------------------------------------------------------------------------------
# Body pocket
# ------------------------------------------------------------------------------

def draw_pocket(drawing, dnwell, ring, hole):
    """Deep nwell with its nwell ring around the pocket pwell.

    The ring is drawn as four bars so that the nwell has one hole, which the
    kit's decks read as the isolated pwell.
    """
    if not (ring.x0 < dnwell.x0 < hole.x0 and hole.x1 < dnwell.x1 < ring.x1):
        raise ValueError("the ring must overlap the deep nwell edge on both sides")
    if not (ring.y0 < dnwell.y0 < hole.y0 and hole.y1 < dnwell.y1 < ring.y1):
        raise ValueError("the ring must overlap the deep nwell edge on both sides")
    drawing.add("dnwell", dnwell)
    drawing.add("nwell", Rect(ring.x0, ring.y0, ring.x1, hole.y0))
    drawing.add("nwell", Rect(ring.x0, hole.y1, ring.x1, ring.y1))
    drawing.add("nwell", Rect(ring.x0, hole.y0, hole.x0, hole.y1))
    drawing.add("nwell", Rect(hole.x1, hole.y0, ring.x1, hole.y1))
