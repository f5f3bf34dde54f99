# ==============================================================================
# placer.py    Floorplan and netlist-driven placement of GLBB cells
# ==============================================================================

from dataclasses import dataclass, field
from functools import lru_cache
from itertools import permutations, product
from math import factorial

from safebody.circuits import BODY, SUPPLIES
from safebody.layout.euler import arrangements, euler_trails, stages
from safebody.layout.geometry import Rect
from safebody.technology import (GLBB_MAX_SITES, GLBB_ROWS, ROW_HEIGHT, SITE_WIDTH, TRACK_PITCH_X,
                                 column_x, keepouts, rule, snap)

# Counts that bound the search at one width.
BLOCK_LIMIT     = 60
SEQUENCE_LIMIT  = 50000
CHOICE_LIMIT    = 4
BEAM_WIDTH      = 200
OFFSET_LIMIT    = 3
SUBSTRATE_LIMIT = 4


class PlacementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Floorplan:
    sites:   int
    width:   float
    height:  float
    dnwell:  Rect
    ring:    Rect
    hole:    Rect


def glbb_floorplan(sites):
    """Pocket of a GLBB cell SITES wide, from the keep-outs."""
    width = snap(sites * SITE_WIDTH)
    if sites > GLBB_MAX_SITES:
        raise PlacementError(f"a GLBB cell of {sites} sites ({width} um) does not fit the "
                             f"{GLBB_MAX_SITES} sites between tap columns")
    height = snap(GLBB_ROWS * ROW_HEIGHT)
    k = keepouts()
    dnwell_x1 = snap(width - k.dnwell_to_side)
    if snap(dnwell_x1 - k.dnwell_to_side) < rule("dnwell.2"):
        raise PlacementError(f"a GLBB cell {width} um wide leaves a deep nwell under dnwell.2")
    dnwell = Rect(k.dnwell_to_side, k.dnwell_to_row_edge, dnwell_x1, height - k.dnwell_to_row_edge)
    ring = Rect(k.ring_to_side, dnwell.y0 - k.ring_outside_dnwell,
                width - k.ring_to_side, dnwell.y1 + k.ring_outside_dnwell)
    hole = dnwell.grow(-k.ring_inside_dnwell)
    return Floorplan(sites, width, height, dnwell, ring, hole)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def diffusion_end():
    """Contact column centre to the end of its diffusion."""
    return snap(rule("licon.1") / 2 + rule("licon.5c"))


def tap_half():
    return snap(rule("licon.1") / 2 + rule("licon.5a"))


def tap_height():
    return snap(rule("licon.1") + 2 * rule("licon.7"))


def gate_half_span(length):
    """Columns from a gate's centre column to the contact columns beside it."""
    need = length / 2 + rule("licon.11") + rule("licon.1") / 2
    span = 1
    while span * TRACK_PITCH_X < need - 1e-9:
        span += 1
    return span


@dataclass(frozen=True)
class Band:
    x0:    float
    x1:    float
    top:   float    # highest diffusion edge in the band

    def holds(self, x0, x1):
        return self.x0 - 1e-9 <= x0 and x1 <= self.x1 + 1e-9


@dataclass(frozen=True)
class Rows:
    """Where each kind of device and tap may stand in a GLBB cell.

    Logic nfets stand in one row at the foot of the pocket, with their gate
    contacts below, and the pfets in the ring's top bar above them, so that
    gates of one net share a vertical poly line. The ring's top bar is cut
    where it crosses the deep nwell's sides (dnwell.5). The BBG nfet stands
    in the substrate by the lower VSS rail.
    """
    plan:          Floorplan
    pocket_y0:     float
    top_y0:        float
    substrate_y0:  float
    pocket:        Band
    top:           tuple
    substrate:     Band
    pocket_tap:    Band
    ring_taps:     tuple

    @property
    def sites(self):
        return self.plan.sites

    def top_band(self, x0, x1):
        """The top-bar band that holds a diffusion from X0 to X1, or None."""
        return next((band for band in self.top if band.holds(x0, x1)), None)


def glbb_rows(sites):
    plan = glbb_floorplan(sites)
    hole, ring, dnwell = plan.hole, plan.ring, plan.dnwell
    n_to_well = rule("difftap.9")
    p_in_well = rule("difftap.8")
    clear = rule("dnwell.5")
    ring_top = snap(ring.y1 - p_in_well)
    top = (
        Band(ring.x0 + p_in_well, dnwell.x0 - clear, ring_top),
        Band(dnwell.x0, dnwell.x1, dnwell.y1),
        Band(dnwell.x1 + clear, ring.x1 - p_in_well, ring_top),
    )
    implant_edge = snap(rule("nsd.1") / 2 + rule("nsd.5a"))
    tap_well = rule("difftap.10")
    ring_taps = (
        Band(ring.x0 + tap_well, hole.x0 - tap_well, ring_top),
        Band(hole.x1 + tap_well, ring.x1 - tap_well, ring_top),
    )
    # A ring strap to VDD comes down to the middle rail above the pocket row.
    pocket_top = snap(ROW_HEIGHT - rule("ct.1") / 2 - rule("li.3") - rule("li.5") + rule("licon.5c"))
    return Rows(
        plan         = plan,
        pocket_y0    = snap(hole.y0 + n_to_well),
        top_y0       = snap(hole.y1 + p_in_well),
        substrate_y0 = implant_edge,
        pocket       = Band(hole.x0 + n_to_well, hole.x1 - n_to_well, pocket_top),
        top          = top,
        substrate    = Band(implant_edge, plan.width - implant_edge, ring.y0 - n_to_well),
        pocket_tap   = Band(hole.x0 + rule("difftap.11"), hole.x1 - rule("difftap.11"),
                            hole.y1 - rule("difftap.11")),
        ring_taps    = ring_taps,
    )


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Region:
    column:  int
    net:     str


@dataclass(frozen=True)
class Gate:
    column:  int
    device:  object


@dataclass
class Diffusion:
    row:      str        # pocket, top or substrate
    model:    str
    width:    float
    regions:  list
    gates:    list

    @property
    def first(self):
        return self.regions[0].column

    @property
    def last(self):
        return self.regions[-1].column

    def extent(self):
        end = diffusion_end()
        return snap(column_x(self.first) - end), snap(column_x(self.last) + end)


@dataclass(frozen=True)
class TapPlace:
    polarity:  str       # p in the pocket, n in the ring
    column:    int
    y0:        float
    net:       str
    under:     bool      # shares the strap of the ring region above it


@dataclass
class Placement:
    rows:        Rows
    diffusions:  list = field(default_factory=list)
    taps:        list = field(default_factory=list)

    @property
    def plan(self):
        return self.rows.plan

    def content(self, row):
        """Region or gate at each column of one row."""
        found = {}
        for diffusion in self.diffusions:
            if diffusion.row != row:
                continue
            for item in diffusion.regions + diffusion.gates:
                found[item.column] = item
        return found

    def occupied(self, row):
        """Columns that one row's diffusions cover."""
        columns = set()
        for diffusion in self.diffusions:
            if diffusion.row == row:
                columns.update(range(diffusion.first, diffusion.last + 1))
        return columns

    def junctions(self):
        """Area and perimeter of each device's drain and source.

        A region between two gates is shared evenly by the terminals that
        border it. Perimeters count the gate edges, as Magic's extraction
        does.
        """
        totals = {}
        end = diffusion_end()
        for diffusion in self.diffusions:
            gates = sorted(diffusion.gates, key=lambda g: g.column)
            for region in diffusion.regions:
                left = [g for g in gates if g.column < region.column]
                right = [g for g in gates if g.column > region.column]
                x = column_x(region.column)
                x0 = column_x(left[-1].column) + left[-1].device.length / 2 if left else x - end
                x1 = column_x(right[0].column) - right[0].device.length / 2 if right else x + end
                length = snap(x1 - x0)
                area = diffusion.width * length
                perimeter = 2 * (diffusion.width + length)
                owners = []
                for gate in ([left[-1]] if left else []) + ([right[0]] if right else []):
                    d = gate.device
                    terminal = "drain" if region.net == d.drain else "source"
                    owners.append((d.name, terminal))
                for name, terminal in owners:
                    a, p = totals.get((name, terminal), (0.0, 0.0))
                    totals[(name, terminal)] = (a + area / len(owners), p + perimeter / len(owners))
        return totals


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Parts:
    pocket:     tuple
    ring:       tuple
    substrate:  tuple


def stage_parts(topology):
    """Pocket, ring and substrate devices of each stage of a GLBB cell."""
    found = []
    for group in stages(topology.devices):
        pocket = tuple(d for d in group if d.polarity == "n" and d.body == BODY)
        ring = tuple(d for d in group if d.polarity == "p" and d.body == BODY)
        substrate = tuple(d for d in group if d.polarity == "n" and d.body == "VSS")
        for d in group:
            if d not in pocket + ring + substrate:
                raise PlacementError(f"{topology.name}: device {d.name} has body {d.body}, "
                                     "for which a GLBB cell has no region")
        found.append(Parts(pocket, ring, substrate))
    return tuple(found)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

@dataclass
class Block:
    """Pieces laid side by side, columns counted from the block's left."""
    runs:    list         # (row, model, width, regions, gates) of each diffusion
    columns: int


def _emit(trail, start, row, items, runs):
    """Columns of one trail from START; returns its last column."""
    regions = [Region(start, trail.start)]
    gates = []
    column = start
    for step in trail.steps:
        span = gate_half_span(step.device.length)
        for net in step.nets:
            gates.append(Gate(column + span, step.device))
            column += 2 * span
            regions.append(Region(column, net))
    models = {s.device.model for s in trail.steps}
    widths = {s.device.width for s in trail.steps}
    if len(models) != 1 or len(widths) != 1:
        raise PlacementError(f"devices {[s.device.name for s in trail.steps]} share diffusion "
                             "but differ in model or width")
    for item in regions + gates:
        existing = items.get(item.column)
        if existing is not None and existing != item:
            raise PlacementError(f"column {item.column} of the {row} row holds two items")
        items[item.column] = item
    runs.append((row, models.pop(), widths.pop(), regions, gates))
    return column


def _shares(previous, piece):
    """Whether PIECE may start on the last column of PREVIOUS."""
    left, right = previous.ends("right"), piece.ends("left")
    both = [(a, b) for a, b in zip(left, right) if a is not None and b is not None]
    return bool(both) and all(a == b for a, b in both)


def layout_block(sequence):
    pocket, top, runs = {}, {}, []
    column = 0
    previous = None
    for piece in sequence:
        start = 0 if previous is None else (column if _shares(previous, piece) else column + 2)
        ends = []
        if piece.n:
            ends.append(_emit(piece.n, start, "pocket", pocket, runs))
        if piece.p:
            ends.append(_emit(piece.p, start, "top", top, runs))
        column = max(ends)
        previous = piece
    return Block(_merge_runs(runs), column + 1)


def _merge_runs(runs):
    """Join runs of one row that share an end column into one diffusion."""
    merged = []
    for run in sorted(runs, key=lambda r: (r[0], r[3][0].column)):
        row, model, width, regions, gates = run
        if merged and merged[-1][0] == row and merged[-1][3][-1].column == regions[0].column:
            last = merged[-1]
            if (last[1], last[2]) != (model, width):
                raise PlacementError(f"runs of the {row} row that share column {regions[0].column} "
                                     "differ in model or width")
            merged[-1] = (row, model, width, last[3] + regions[1:], last[4] + gates)
        else:
            merged.append((row, model, width, list(regions), list(gates)))
    return merged


@dataclass(frozen=True)
class _Shape:
    """A piece reduced to what ranking needs: its length and its nets."""
    piece:   object
    length:  int
    left:    tuple
    right:   tuple
    nets:    tuple     # (column from the piece's left, net) of regions and gates


def _shape(piece):
    nets = []
    length = 0
    for trail in (piece.n, piece.p):
        if trail is None:
            continue
        column = 0
        nets.append((0, trail.start))
        for step in trail.steps:
            span = gate_half_span(step.device.length)
            for net in step.nets:
                nets.append((column + span, step.device.gate))
                column += 2 * span
                nets.append((column, net))
        length = max(length, column)
    return _Shape(piece, length, piece.ends("left"), piece.ends("right"), tuple(nets))


def _rank(shapes):
    """Columns and wiring cost of pieces laid in this order."""
    column = 0
    previous = None
    spans = {}
    for shape in shapes:
        if previous is None:
            start = 0
        else:
            both = [(a, b) for a, b in zip(previous.right, shape.left) if a is not None and b is not None]
            start = column if both and all(a == b for a, b in both) else column + 2
        for offset, net in shape.nets:
            if net in SUPPLIES:
                continue
            where = start + offset
            low, high = spans.get(net, (where, where))
            spans[net] = (min(low, where), max(high, where))
        column = start + shape.length
        previous = shape
    return column + 1, sum(high - low for low, high in spans.values())


@lru_cache(maxsize=64)
def blocks(parts, limit=BLOCK_LIMIT):
    """Blocks of the stages with pocket devices, fewest columns first.

    Every order and flip of the pieces is ranked while there are at most
    SEQUENCE_LIMIT of them; beyond that a beam of BEAM_WIDTH partial
    sequences is grown one piece at a time.
    """
    options = []
    for part in parts:
        if part.pocket:
            options.append(arrangements(part.pocket, part.ring))
    if not options:
        return []
    choices = list(product(*options))
    pieces_count = sum(len(a) for a in choices[0])
    total = len(choices) * factorial(pieces_count) * 2 ** pieces_count
    ranked = []
    for choice in choices[:CHOICE_LIMIT] if total > SEQUENCE_LIMIT else choices:
        pieces = [piece for arrangement in choice for piece in arrangement]
        shapes = [(_shape(piece), _shape(piece.reversed())) for piece in pieces]
        for sequence in (_beam(shapes) if total > SEQUENCE_LIMIT else _every_sequence(shapes)):
            columns, cost = _rank(sequence)
            ranked.append((columns, cost, len(ranked), sequence))
    ranked.sort(key=lambda r: r[:3])
    found, seen = [], set()
    for columns, cost, _, sequence in ranked:
        key = tuple(shape.piece for shape in sequence)
        if key in seen:
            continue
        seen.add(key)
        found.append(layout_block([shape.piece for shape in sequence]))
        if len(found) >= limit:
            break
    return found


def _every_sequence(shapes):
    for order in permutations(range(len(shapes))):
        for flips in product((0, 1), repeat=len(shapes)):
            yield [shapes[i][flip] for i, flip in zip(order, flips)]


def _beam(shapes):
    """Sequences grown piece by piece, the best BEAM_WIDTH kept at each step."""
    beam = [((), frozenset(range(len(shapes))))]
    for _ in range(len(shapes)):
        grown = []
        for sequence, left in beam:
            for i in sorted(left):
                for flip in (0, 1):
                    longer = sequence + (shapes[i][flip],)
                    grown.append((_rank(longer), len(grown), longer, left - {i}))
        grown.sort(key=lambda g: g[:2])
        beam = [(sequence, left) for _, _, sequence, left in grown[:BEAM_WIDTH]]
    return [list(sequence) for sequence, _ in beam]


def ring_extras(parts):
    """Ring devices of stages with no pocket device, as trails."""
    devices = [d for part in parts if not part.pocket for d in part.ring]
    return euler_trails(devices) if devices else []


def substrate_trails(parts):
    devices = [d for part in parts for d in part.substrate]
    return euler_trails(devices) if devices else []


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

def least_sites(topology):
    """Fewest sites whose pocket row holds the narrowest block."""
    found = blocks(stage_parts(topology))
    columns = found[0].columns if found else 0
    sites = 1
    while True:
        rows = glbb_rows_or_none(sites)
        if rows is not None and len(_columns_in(rows.pocket, diffusion_end())) >= columns + 1:
            return sites
        sites += 1
        if sites > GLBB_MAX_SITES:
            raise PlacementError(f"{topology.cell_name}: a block of {columns} columns does not fit "
                                 f"the pocket of a {GLBB_MAX_SITES}-site cell")


def glbb_rows_or_none(sites):
    try:
        return glbb_rows(sites)
    except PlacementError:
        return None


def _columns_in(band, half):
    """Columns whose item, HALF to each side, lies inside BAND."""
    columns = []
    column = 0
    while column_x(column) - half < band.x1:
        if band.holds(column_x(column) - half, column_x(column) + half):
            columns.append(column)
        column += 1
    return columns


def candidates(topology, sites):
    """Placements of a GLBB cell SITES wide, in the order to try them."""
    rows = glbb_rows(sites)
    parts = stage_parts(topology)
    pocket_columns = _columns_in(rows.pocket, diffusion_end())
    extras = ring_extras(parts)
    substrate = substrate_trails(parts)
    for block in blocks(parts):
        room = len(pocket_columns) - block.columns
        if room < 0:
            continue
        for offset in _offsets(room):
            origin = pocket_columns[0] + offset
            for side in ("right", "left"):
                base = _base_placement(rows, block, origin)
                if base is None:
                    continue
                if not _place_extras(base, extras, side):
                    continue
                if not _place_taps(base):
                    continue
                for placement in _substrate_options(base, substrate):
                    yield placement


def _offsets(room):
    """Block offsets to try: left, right and centre of the pocket row."""
    found = []
    for offset in (0, room, room // 2):
        if offset not in found:
            found.append(offset)
    return found[:OFFSET_LIMIT]


def _base_placement(rows, block, origin):
    placement = Placement(rows)
    for row, model, width, regions, gates in block.runs:
        diffusion = Diffusion(row, model, width,
                              [Region(r.column + origin, r.net) for r in regions],
                              [Gate(g.column + origin, g.device) for g in gates])
        if not _fits(rows, diffusion):
            return None
        placement.diffusions.append(diffusion)
    return placement


def _fits(rows, diffusion):
    x0, x1 = diffusion.extent()
    if diffusion.row == "pocket":
        return rows.pocket.holds(x0, x1) and rows.pocket_y0 + diffusion.width <= rows.pocket.top + 1e-9
    if diffusion.row == "top":
        band = rows.top_band(x0, x1)
        return band is not None and rows.top_y0 + diffusion.width <= band.top + 1e-9
    return rows.substrate.holds(x0, x1) and rows.substrate_y0 + diffusion.width <= rows.substrate.top + 1e-9


def _place_extras(placement, extras, side):
    """Ring trails of no pocket stage, in the top row beside the block.

    The first position that fits is taken, unless a later one lets the
    ring's n+ tap stand under a region of VB.
    """
    for trail in extras:
        taken = placement.occupied("top") | placement.occupied("pocket")
        low, high = min(taken), max(taken)
        fitting = []
        for version in (trail, trail.reversed()):
            span = _trail_columns(version)
            if side == "right":
                starts = range(high + 2, placement.rows.sites + 1)
            else:
                starts = range(low - 2 - span, -1, -1)
            for start in starts:
                diffusion = _diffusion(version, start, "top")
                if _fits(placement.rows, diffusion):
                    fitting.append((_ring_tap_region(placement.rows, diffusion) is None, abs(start - high),
                                    diffusion))
        if not fitting:
            return False
        fitting.sort(key=lambda f: (f[0], f[1]))
        placement.diffusions.append(fitting[0][2])
    return True


def _diffusion(trail, start, row):
    items, runs = {}, []
    _emit(trail, start, row, items, runs)
    (row, model, width, regions, gates), = runs
    return Diffusion(row, model, width, regions, gates)


def _trail_columns(trail):
    return sum(2 * gate_half_span(s.device.length) * s.device.fingers for s in trail.steps)


def _ring_tap_region(rows, diffusion):
    half = tap_half()
    for region in diffusion.regions:
        x = column_x(region.column)
        if region.net == BODY and any(b.holds(x - half, x + half) for b in rows.ring_taps):
            return region
    return None


def _place_taps(placement):
    """The ring's n+ tap and the pocket's p+ tap, both on VB."""
    rows = placement.rows
    half = tap_half()

    # n+ tap under a ring region of VB, else in a free column of the ring
    tap_y0 = snap(rows.top_y0 - rule("difftap.3") - tap_height())
    under = None
    for diffusion in placement.diffusions:
        if diffusion.row == "top":
            under = under or _ring_tap_region(rows, diffusion)
    taken = placement.occupied("top") | placement.occupied("pocket")
    if under is not None:
        placement.taps.append(TapPlace("n", under.column, tap_y0, BODY, True))
    else:
        free = [c for band in rows.ring_taps for c in _columns_in(band, half) if c not in taken]
        if not free:
            return False
        placement.taps.append(TapPlace("n", free[0], tap_y0, BODY, False))

    # p+ tap above a free pocket column, clear of the top row's straps
    pocket_top = max((d.width for d in placement.diffusions if d.row == "pocket"), default=0.0)
    y0 = snap(rows.pocket_y0 + pocket_top + rule("difftap.3"))
    if y0 + tap_height() > rows.pocket_tap.top + 1e-9:
        raise PlacementError("the pocket's p+ tap does not fit above its row")
    free = [c for c in _columns_in(rows.pocket_tap, half) if c not in taken | _tap_columns(placement)]
    if not free:
        return False
    centre = sum(taken) / len(taken)
    free.sort(key=lambda c: (abs(c - centre), c))
    placement.taps.append(TapPlace("p", free[0], y0, BODY, False))
    return True


def _tap_columns(placement):
    return {t.column for t in placement.taps}


def _substrate_options(base, trails):
    """Placements with the substrate trails at a few positions.

    The first trail takes each of its best positions in turn, and every
    further trail the best position left of it or right of it that is
    free. A trail's pins keep off the columns where the pocket row's VSS
    drops to the rail.
    """
    if not trails:
        yield base
        return
    rows = base.rows
    drops = {r.column for r in base.content("pocket").values() if isinstance(r, Region) and r.net == "VSS"}
    targets = _gate_targets(base)
    first, *others = trails
    for diffusion in _substrate_positions(rows, first, drops, targets, [])[:SUBSTRATE_LIMIT]:
        placed = [diffusion]
        for trail in others:
            options = _substrate_positions(rows, trail, drops, targets, placed)
            if not options:
                break
            placed.append(options[0])
        else:
            yield Placement(rows, base.diffusions + placed, list(base.taps))


def _substrate_positions(rows, trail, drops, targets, placed):
    """Positions of one substrate trail, nearest its gate nets first."""
    options = []
    for version in (trail, trail.reversed()):
        for start in _columns_in(rows.substrate, diffusion_end()):
            diffusion = _diffusion(version, start, "substrate")
            if not _fits(rows, diffusion):
                continue
            if any(diffusion.first <= other.last + 1 and other.first <= diffusion.last + 1 for other in placed):
                continue
            pins = {g.column for g in diffusion.gates} | {r.column for r in diffusion.regions if r.net != "VSS"}
            if pins & drops:
                continue
            distance = sum(abs(g.column - targets.get(g.device.gate, g.column)) for g in diffusion.gates)
            options.append((distance, start, version is not trail, diffusion))
    options.sort(key=lambda o: o[:3])
    return [o[3] for o in options]


def _gate_targets(placement):
    """Mean column of each gate net in the top row, where the BBG pfet stands."""
    columns = {}
    for diffusion in placement.diffusions:
        for gate in diffusion.gates:
            columns.setdefault(gate.device.gate, []).append(gate.column)
    return {net: round(sum(c) / len(c)) for net, c in columns.items()}
