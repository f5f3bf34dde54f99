# ==============================================================================
# primitives.py    MOS, taps, contacts and the body pocket
# ==============================================================================

import math
from dataclasses import dataclass

from safebody.circuits import NFET_LVT, PFET_HVT
from safebody.layout.geometry import Rect, box_around
from safebody.technology import TRACK_PITCH_X, column_x, rule, snap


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

@dataclass
class Strap:
    """li1 strap from a contact column to a chosen end."""
    column:  int
    net:     str
    rect:    Rect


def gate_span_columns(length):
    """Contact columns from source to drain for a gate of LENGTH."""
    need = length + 2 * rule("licon.11") + rule("licon.1")
    return max(1, int(math.ceil(snap(need) / TRACK_PITCH_X - 1e-9)))


def diffusion_length(length):
    """Source or drain length from the gate edge to the diffusion end."""
    pitch = gate_span_columns(length) * TRACK_PITCH_X
    return snap((pitch - length) / 2 + licon_half() + rule("licon.5c"))


@dataclass(frozen=True)
class GateContact:
    gates:   tuple                # indices of the gates that share the contact
    column:  int
    side:    str                  # above or below the diffusion
    end:     float | None = None  # end of the contact's li1 strap


def draw_stack(drawing, model, width, column, y0, regions, gates, straps, contacts):
    """Gates in a row that share their diffusion.

    REGIONS names the net of each diffusion region from left to right and
    GATES the (net, length) of each gate between two regions; every region
    has a contact column. STRAPS maps a region's index to the y at which its
    li1 strap ends. Each GateContact joins its gates, which must share a net,
    by a poly bar on its side of the diffusion, with one poly contact on its
    column. Outside the gates the bar is a jog, clear of the diffusion by
    more than poly.4.
    """
    if len(regions) != len(gates) + 1 or not gates:
        raise ValueError(f"a stack of {len(gates)} gates needs {len(gates) + 1} regions, not {len(regions)}")
    polarity = "n" if "nfet" in model else "p"
    half = licon_half()
    columns = [column]
    for _, length in gates:
        columns.append(columns[-1] + gate_span_columns(length))
    xs = [column_x(c) for c in columns]
    y1 = snap(y0 + width)

    # diffusion and gates
    end_enclosure = rule("licon.5c")
    diff = Rect(xs[0] - half - end_enclosure, y0, xs[-1] + half + end_enclosure, y1)
    drawing.add("diff", diff)
    spans = []
    for (net, length), x_left, x_right in zip(gates, xs, xs[1:]):
        gate_x0 = snap((x_left + x_right) / 2 - length / 2)
        if gate_x0 - (x_left + half) < rule("licon.11") - 1e-9:
            raise ValueError(f"gate {net} comes within licon.11 of its contacts")
        spans.append((gate_x0, snap(gate_x0 + length)))

    # implants
    implant = "nsdm" if polarity == "n" else "psdm"
    drawing.add(implant, _at_least(diff.grow(rule("nsd.5a")), rule("nsd.2")))
    if model == NFET_LVT:
        drawing.add("lvtn", _at_least(diff.grow(rule("lvtn.4b")), rule("lvtn.1a")))
    if model == PFET_HVT:
        drawing.add("hvtp", _at_least(diff.grow(rule("hvtp.3")), rule("hvtp.1")))

    # region contacts with their straps
    region_straps = []
    centres = contact_rows(y0, y1, rule("licon.5c"))
    for index, (net, x) in enumerate(zip(regions, xs)):
        for y in centres:
            drawing.add("licon1", box_around(x, y, half, half))
        lo = centres[0] - half - rule("li.5")
        hi = centres[-1] + half + rule("li.5")
        end = straps.get(index)
        if end is not None:
            lo, hi = min(lo, end), max(hi, end)
        rect = drawing.add("li1", Rect(x - half, lo, x + half, hi), net)
        region_straps.append(Strap(columns[index], net, rect))

    # gate contacts
    joined = [i for contact in contacts for i in contact.gates]
    if sorted(joined) != list(range(len(gates))):
        raise ValueError("each gate needs exactly one gate contact")
    contact_straps = []
    for contact in contacts:
        nets = {gates[i][0] for i in contact.gates}
        if len(nets) != 1:
            raise ValueError(f"one gate contact joins gates of {sorted(nets)}")
        contact_straps.append(_gate_contact(drawing, polarity, nets.pop(), diff,
                                            [spans[i] for i in contact.gates], contact))
    return region_straps, contact_straps


def _gate_contact(drawing, polarity, net, diff, spans, contact):
    half = licon_half()
    x = column_x(contact.column)
    clearance = rule("licon.9") if polarity == "p" else rule("licon.14")
    endcap = rule("poly.8")
    bar = rule("poly.1a")
    if contact.side == "below":
        licon = Rect(x - half, diff.y0 - clearance - 2 * half, x + half, diff.y0 - clearance)
    elif contact.side == "above":
        licon = Rect(x - half, diff.y1 + clearance, x + half, diff.y1 + clearance + 2 * half)
    else:
        raise ValueError(f"gate contact side {contact.side!r}")
    drawing.add("licon1", licon)
    pad = Rect(licon.x0 - rule("licon.8a"), licon.y0 - rule("licon.8"),
               licon.x1 + rule("licon.8a"), licon.y1 + rule("licon.8"))
    drawing.add("poly", pad)
    drawing.add("npc", _at_least(licon.grow(rule("npc.4")), rule("npc.1")))

    # gates, extended to the pad or to the bar
    inline = len(spans) == 1 and spans[0][0] - 1e-9 <= x - half and x + half <= spans[0][1] + 1e-9
    for gate_x0, gate_x1 in spans:
        if contact.side == "below":
            reach = pad.y1 if inline else pad.y1 - bar
            drawing.add("poly", Rect(gate_x0, reach, gate_x1, diff.y1 + endcap))
        else:
            reach = pad.y0 if inline else pad.y0 + bar
            drawing.add("poly", Rect(gate_x0, diff.y0 - endcap, gate_x1, reach))
    if not inline:
        left = min(min(s[0] for s in spans), pad.x0)
        right = max(max(s[1] for s in spans), pad.x1)
        if contact.side == "below":
            jog = Rect(left, pad.y1 - bar, right, pad.y1)
            gap = diff.y0 - jog.y1
        else:
            jog = Rect(left, pad.y0, right, pad.y0 + bar)
            gap = jog.y0 - diff.y1
        if gap < rule("poly.4") - 1e-9:
            raise ValueError(f"gate bar of {net} comes within poly.4 of the diffusion")
        drawing.add("poly", jog)

    # li1 from the contact to the strap end
    lo = licon.y0 - rule("li.5")
    hi = licon.y1 + rule("li.5")
    if contact.end is not None:
        lo, hi = min(lo, contact.end), max(hi, contact.end)
    rect = drawing.add("li1", Rect(x - half, lo, x + half, hi), net)
    return Strap(contact.column, net, rect)


def mos_regions(device, left):
    """Region terminals of a device of one or more fingers, left to right."""
    right = "drain" if left == "source" else "source"
    return [left if i % 2 == 0 else right for i in range(device.fingers + 1)]


def draw_mos(drawing, device, column, y0, left, straps, gate_column, gate_side):
    """One device of one or more fingers, its regions alternating.

    LEFT names the terminal of the leftmost region ("source" or "drain") and
    STRAPS maps "source", "drain" and "gate" to the y at which their straps
    end. All fingers share one gate contact on GATE_COLUMN.
    """
    if left not in ("source", "drain"):
        raise ValueError(f"{device.name}: the left region is a source or a drain, not {left!r}")
    terminals = mos_regions(device, left)
    regions = [getattr(device, t) for t in terminals]
    gates = [(device.gate, device.length)] * device.fingers
    ends = {i: straps[t] for i, t in enumerate(terminals) if straps.get(t) is not None}
    contact = GateContact(tuple(range(device.fingers)), gate_column, gate_side, straps.get("gate"))
    region_straps, (gate_strap,) = draw_stack(drawing, device.model, device.width, column, y0,
                                              regions, gates, ends, [contact])
    return list(zip(terminals, region_straps)) + [("gate", gate_strap)]


def _at_least(rect, minimum):
    """Grow RECT symmetrically until each side reaches MINIMUM."""
    dx = max(0.0, (minimum - rect.width) / 2)
    dy = max(0.0, (minimum - rect.height) / 2)
    return rect.grow(snap(dx + 1e-9) if dx else 0.0, snap(dy + 1e-9) if dy else 0.0)


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def draw_tap(drawing, polarity, x, y0, net, strap_end=None, column=None):
    """p+ or n+ tap of one licon centred on X, bottom edge at Y0."""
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
    lo = licon.y0 - rule("li.5")
    hi = licon.y1 + rule("li.5")
    if strap_end is not None:
        lo, hi = min(lo, strap_end), max(hi, strap_end)
    rect = drawing.add("li1", Rect(x - half, lo, x + half, hi), net)
    return tap, Strap(column, net, rect)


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
