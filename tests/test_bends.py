# ==============================================================================
# test_bends.py    Load points at bends of made-up tables
# ==============================================================================

import pytest

from safebody import bends, characterise, functions, spice

INV     = functions.function_of("inv")
GRID    = characterise.Grid(slews=(2.0, 8.0, 32.0), loads=(7.0, 14.0, 28.0, 56.0, 112.0))
KINK    = 46.4          # fF, where the made-up slew table bends


# ------------------------------------------------------------------------------
# Made-up tables
# ------------------------------------------------------------------------------

def straight(load):
    return 100.0 + 20.0 * load


def kinked(load):
    """Two straight pieces, 57 and 1205 ns/fF, that meet at KINK."""
    return max(1342.0 + 57.0 * (load - 28.0), 1342.0 + 57.0 * (KINK - 28.0) + 1205.0 * (load - KINK))


class Search(characterise.BendSearch):
    """The search with each simulation replaced by a made-up table."""

    def __init__(self, slew_table, delay_table=straight):
        self.tables = {"slew_ns": slew_table, "delay_ns": delay_table}
        self.decks_run = []
        runs = [self.run_at(point) for point in characterise.grid_points(INV, GRID)]
        super().__init__("safebody__inv_1", INV, None, spice.CORNERS["tt_027C"], GRID, "nokit", "here", runs)

    def run_at(self, point):
        return {"arc": characterise.arc_record(point.arc), "input_ns": point.slew, "load_ff": point.load,
                "delay_ns": self.tables["delay_ns"](point.load), "slew_ns": self.tables["slew_ns"](point.load)}

    def simulate(self, points, name):
        self.decks_run.append(name)
        self.count += len(points)
        return [self.run_at(point) for point in points]


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def test_straight_table_adds_no_load():
    search = Search(straight)
    search.run()
    assert search.loads == list(GRID.loads)
    assert search.misses == [] and search.table_runs == []
    assert search.decks_run == ["middles"]


def test_kink_gets_a_load_at_the_kink():
    search = Search(kinked)
    search.run()
    added = sorted(set(search.loads) - set(GRID.loads))
    assert len(added) == 1 and added[0] == pytest.approx(KINK, abs=28.0 / 2 ** bends.BISECTIONS), added
    assert search.misses == []

    # both arcs at every slew on the new load
    assert len(search.table_runs) == 2 * len(GRID.slews)
    assert {run["load_ff"] for run in search.table_runs} == set(added)


def test_template_stops_at_its_most_loads_and_lists_what_misses():
    # a parabola misses every interval's midpoint by more than 5% for long
    search = Search(lambda load: 1.0 + (load / 10.0) ** 4)
    search.run()
    assert len(search.loads) == bends.MOST_LOADS
    assert search.misses, "a curve this steep cannot meet 5% within ten loads"
    assert all(miss["miss"] > bends.MISS for miss in search.misses)


# ------------------------------------------------------------------------------
# Midpoint misses
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error, missed", [(0.0499, False), (0.0501, True)])
def test_midpoint_just_inside_or_past_the_limit(error, missed):
    # the chord gives 15 at 15 fF; the simulated midpoint is off by ERROR
    value = 15.0 / (1 + error)
    found, unknown = bends.interval_misses({10.0: 10.0, 20.0: 20.0, 15.0: value}, [10.0, 20.0])
    assert unknown == []
    assert bool(found) is missed


def test_interval_without_its_midpoint_is_unknown():
    found, unknown = bends.interval_misses({10.0: 10.0, 20.0: 20.0}, [10.0, 20.0])
    assert found == [] and unknown == [(10.0, 20.0)]


def test_zero_value_has_no_relative_miss():
    with pytest.raises(ValueError, match="a table value of 0 at 15 fF"):
        bends.miss(((10.0, 10.0), (20.0, 20.0)), 15.0, 0.0)


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def bracket_on(table, loads=(7.0, 14.0, 28.0, 56.0, 112.0), low=28.0, high=56.0):
    series = {load: table(load) for load in loads}
    return bends.Bracket.around(series, loads, low, high)


def narrowed(table, **where):
    bracket = bracket_on(table, **where)
    while not bracket.done:
        load = bracket.probe()
        bracket.take(load, table(load))
    return bracket


@pytest.mark.parametrize("kink", [33.0, 51.0])
def test_bisection_follows_the_kink_to_either_side(kink):
    def table(load):
        return max(100.0 + 10.0 * load, 100.0 + 10.0 * kink + 500.0 * (load - kink))
    bracket = narrowed(table)
    assert bracket.low <= kink <= bracket.high
    assert bracket.bend() == pytest.approx(kink, abs=28.0 / 2 ** bends.BISECTIONS)


def test_point_on_neither_piece_is_the_knee():
    # an exponential knee: the first probe, 42 fF, follows neither piece
    def table(load):
        return 1000.0 * 2.0 ** ((load - 28.0) / 4.0) + 50.0 * load
    bracket = narrowed(table)
    assert bracket.knee == 42.0 and bracket.bend() == 42.0


def test_bracket_that_never_moves_gives_the_midpoint():
    # a smooth curve that every probe of 14 to 28 fF follows on its left
    def table(load):
        return 10.0 * load + (0.0 if load <= 28.0 else 1000.0 * (load - 28.0))
    bracket = narrowed(table, low=14.0, high=28.0)
    assert bracket.high == 28.0
    assert bracket.bend() == 21.0


def test_loads_that_are_not_neighbours_are_refused():
    with pytest.raises(ValueError, match="not neighbouring loads"):
        bracket_on(straight, low=14.0, high=56.0)
