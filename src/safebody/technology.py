# ==============================================================================
# technology.py    SKY130 layers, rule table and cell template
# ==============================================================================
from dataclasses import dataclass

# ------------------------------------------------------------------------------
# GDS layers (layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "dnwell":      (64, 18),
    "nwell":       (64, 20),
    "nwell.pin":   (64, 16),
    "nwell.label": (64, 5),
    "pwell.label": (64, 59),
    "diff":        (65, 20),
    "tap":         (65, 44),
    "poly":        (66, 20),
    "licon1":      (66, 44),
    "npc":         (95, 20),
    "nsdm":        (93, 44),
    "psdm":        (94, 20),
    "lvtn":        (125, 44),
    "hvtp":        (78, 44),
    "li1":         (67, 20),
    "li1.pin":     (67, 16),
    "li1.label":   (67, 5),
    "mcon":        (67, 44),
    "met1":        (68, 20),
    "met1.pin":    (68, 16),
    "met1.label":  (68, 5),
    "prBoundary":  (235, 4),
}

# ------------------------------------------------------------------------------
# Design rules (um), named as in the kit's rule decks
# ------------------------------------------------------------------------------

RULES = {
    # wells
    "dnwell.2":    3.0,     # deep nwell width
    "dnwell.3":    6.3,     # deep nwell spacing
    "nwell.1":     0.84,    # nwell width
    "nwell.2a":    1.27,    # nwell spacing
    "nwell.5a":    0.4,     # nwell overlap of deep nwell, outside
    "nwell.6":     1.03,    # deep nwell enclosure of the nwell hole
    "nwell.7":     4.5,     # deep nwell to a non-surrounding nwell

    # diffusion and taps
    "difftap.1":   0.15,    # diffusion width
    "difftap.2":   0.42,    # transistor width
    "difftap.3":   0.27,    # diffusion and tap spacing
    "difftap.8":   0.18,    # nwell enclosure of p+ diffusion
    "difftap.9":   0.34,    # n+ diffusion to nwell
    "difftap.10":  0.18,    # nwell enclosure of n+ tap
    "difftap.11":  0.13,    # p+ tap to nwell
    "dnwell.5":    0.02,    # p+ diffusion clear of the deep nwell edge

    # poly
    "poly.1a":     0.15,    # poly width and least gate length
    "poly.2":      0.21,    # poly spacing
    "poly.4":      0.075,   # poly to diffusion
    "poly.7":      0.25,    # diffusion overhang of a gate
    "poly.8":      0.13,    # poly overhang of a gate

    # implants
    "nsd.1":       0.38,    # implant spacing
    "nsd.2":       0.38,    # implant width
    "nsd.5a":      0.125,   # implant enclosure of diffusion
    "nsd.10b":     0.0701,  # tap area
    "lvtn.1a":     0.38,    # lvtn width
    "lvtn.4b":     0.18,    # lvtn enclosure of a gate
    "lvtn.9":      0.74,    # lvt gate to hvt gate
    "hvtp.1":      0.38,    # hvtp width
    "hvtp.3":      0.18,    # hvtp enclosure of a gate
    "hvtp.4":      0.36,    # hvt pfet to other pfet
    "npc.1":       0.27,    # npc width
    "npc.4":       0.1,     # npc enclosure of a poly contact

    # contacts
    "licon.1":     0.17,    # licon size
    "licon.2":     0.17,    # licon spacing
    "licon.4":     0.09,    # diffusion licon to npc
    "licon.5a":    0.04,    # diffusion enclosure of licon
    "licon.5c":    0.06,    # diffusion enclosure of licon, one direction
    "licon.7":     0.12,    # tap enclosure of licon, one direction
    "licon.8":     0.05,    # poly enclosure of licon
    "licon.8a":    0.08,    # poly enclosure of licon, one direction
    "licon.9":     0.235,   # poly contact to p+ diffusion
    "licon.11":    0.055,   # diffusion licon to gate
    "licon.14":    0.19,    # poly contact to diffusion

    # local interconnect
    "li.1":        0.17,    # li1 width
    "li.3":        0.17,    # li1 spacing
    "li.5":        0.08,    # li1 enclosure of licon, one direction
    "li.6":        0.0561,  # li1 area

    # first metal
    "ct.1":        0.17,    # mcon size
    "ct.2":        0.19,    # mcon spacing
    "m1.1":        0.14,    # met1 width
    "m1.2":        0.14,    # met1 spacing
    "m1.4":        0.03,    # met1 enclosure of mcon
    "m1.5":        0.06,    # met1 enclosure of mcon, one direction
    "m1.6":        0.083,   # met1 area
}

GRID = 0.005


def rule(name):
    """Value of one rule; an unknown name is an error, never a default."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in the rule table") from None


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

SITE_NAME       = "safebody"
SITE_WIDTH      = 0.46
ROW_HEIGHT      = 5.44
TRACKS_PER_ROW  = 16
TRACK_PITCH_Y   = 0.34
TRACK_FIRST_Y   = 0.17
TRACK_PITCH_X   = 0.46
TRACK_FIRST_X   = 0.23
RAIL_WIDTH      = 0.48
GLBB_ROWS       = 2

# Tap columns stand 60 sites apart in a block, so a 2-site tap leaves 58.
TAP_SITES       = 2
TAP_PITCH_SITES = 60
GLBB_MAX_SITES  = TAP_PITCH_SITES - TAP_SITES
LIBRARY_PREFIX  = "safebody__"


def column_x(index):
    """x of vertical track INDEX."""
    return snap(TRACK_FIRST_X + index * TRACK_PITCH_X)


def track_y(index):
    """y of horizontal track INDEX, counted from the cell's bottom edge."""
    return snap(TRACK_FIRST_Y + index * TRACK_PITCH_Y)


# ------------------------------------------------------------------------------
# Pocket keep-outs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Keepouts:
    dnwell_to_row_edge:   float   # deep nwell to top and bottom cell edges
    dnwell_to_side:       float   # deep nwell to left and right cell edges
    ring_beyond_dnwell:   float   # greatest ring extent beyond the deep nwell, vertically
    ring_to_side:         float   # least ring distance to left and right cell edges
    ring_outside_dnwell:  float   # least ring overlap outside the deep nwell
    ring_inside_dnwell:   float   # least ring overlap inside the deep nwell
    dnwell_max_height:    float   # tallest deep nwell that a GLBB cell can hold


def _lookup(table, name):
    try:
        return table[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in the rule table") from None


def keepouts(rules=None):
    """Pocket keep-outs of the template, computed from the rule table.

    Stacked GLBB cells meet at a VSS rail, so each deep nwell keeps half of
    dnwell.3 from the top and bottom edges. A single-row neighbour may draw
    its rail nwell up to the shared side edge, so the deep nwell keeps nwell.7
    and the ring keeps nwell.2a from each side edge.
    """
    table = RULES if rules is None else rules
    height = GLBB_ROWS * ROW_HEIGHT
    to_edge = snap(_lookup(table, "dnwell.3") / 2)
    max_height = snap(height - 2 * to_edge)
    ring_beyond = snap(to_edge + to_edge - _lookup(table, "nwell.7"))
    result = Keepouts(
        dnwell_to_row_edge  = to_edge,
        dnwell_to_side      = _lookup(table, "nwell.7"),
        ring_beyond_dnwell  = ring_beyond,
        ring_to_side        = _lookup(table, "nwell.2a"),
        ring_outside_dnwell = _lookup(table, "nwell.5a"),
        ring_inside_dnwell  = _lookup(table, "nwell.6"),
        dnwell_max_height   = max_height,
    )
    check_keepouts(result, table)
    return result


def check_keepouts(k, rules=None):
    """Refuse keep-outs that break a rule of the pocket."""
    table = RULES if rules is None else rules
    width, spacing = _lookup(table, "dnwell.2"), _lookup(table, "dnwell.3")
    side, ring_space = _lookup(table, "nwell.7"), _lookup(table, "nwell.2a")
    outside, inside = _lookup(table, "nwell.5a"), _lookup(table, "nwell.6")
    height = snap(GLBB_ROWS * ROW_HEIGHT)
    problems = []
    if k.dnwell_max_height < width:
        problems.append(f"deep nwell height {k.dnwell_max_height} is under dnwell.2 {width}")
    if snap(k.dnwell_max_height + 2 * k.dnwell_to_row_edge) > height:
        problems.append(f"a deep nwell {k.dnwell_max_height} high, {k.dnwell_to_row_edge} from each "
                        f"row edge, does not fit {height}")
    if snap(2 * k.dnwell_to_row_edge) < spacing:
        problems.append(f"stacked pockets {snap(2 * k.dnwell_to_row_edge)} apart, under dnwell.3 {spacing}")
    if k.dnwell_to_side < side:
        problems.append(f"deep nwell {k.dnwell_to_side} from the side, under nwell.7 {side}")
    if k.ring_to_side < ring_space:
        problems.append(f"ring {k.ring_to_side} from the side, under nwell.2a {ring_space}")
    if k.ring_outside_dnwell < outside:
        problems.append(f"ring overlap outside {k.ring_outside_dnwell}, under nwell.5a {outside}")
    if k.ring_inside_dnwell < inside:
        problems.append(f"ring overlap inside {k.ring_inside_dnwell}, under nwell.6 {inside}")
    if k.ring_outside_dnwell > k.ring_beyond_dnwell:
        problems.append("the ring cannot overlap the deep nwell and keep nwell.7 from a stacked pocket")
    if snap(k.dnwell_to_row_edge - k.ring_beyond_dnwell + k.dnwell_to_row_edge) < side:
        problems.append("a ring reaches within nwell.7 of a stacked cell's deep nwell")
    if snap(2 * (k.dnwell_to_row_edge - k.ring_beyond_dnwell)) < ring_space:
        problems.append("the rings of stacked cells come within nwell.2a")
    if problems:
        raise ValueError("pocket keep-outs break the rules: " + "; ".join(problems))
    return k
