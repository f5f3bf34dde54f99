# ==============================================================================
# test_characterise.py    Characteriser arithmetic, run files and second simulations
# ==============================================================================

import json
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from safebody import characterise, functions, spice
from safebody.characterise import CharacteriseError
from safebody.views import liberty

ROOT     = Path(__file__).resolve().parents[1]
CELL     = "safebody__inv_1"
CORNER   = spice.CORNERS["tt_027C"]
GRID     = characterise.GRIDS["tt_027C"]
INV      = functions.function_of("inv")

NETLIST  = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUNS     = ROOT / "build" / "char" / "tt_027C" / CELL
LIBRARY  = ROOT / "build" / "lib" / "safebody_tt_027C.lib"

# inv_1's run at slew index 1 and load index 1, in deck order
FALL_RUN = 6       # A rise to Y fall


def built(path):
    """A file under build/, or a failure that says how to build it."""
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make liberty` builds it")
    return path


def label(number):
    """The label that characterise_cell gives run NUMBER of inv_1 at tt_027C."""
    arc, (s, l) = characterise.runs_of(INV, GRID)[number]
    return f"{CELL} at {CORNER.name}, arc {arc.label}, slew {GRID.slews[s]:g} ns, load {GRID.loads[l]:g} fF"


def test_missing_build_file_fails_with_the_make_target(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="`make liberty` builds it"):
        built(tmp_path / "nokit.lib")


# ------------------------------------------------------------------------------
# Crossing and arrival
# ------------------------------------------------------------------------------

def test_waveform_just_below_the_level_is_not_extrapolated():
    times = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(CharacteriseError, match="never crosses 0.25 V going rise .it reaches 0.2499 V"):
        characterise.crossing(times, [0.0, 0.2, 0.2499, 0.2499], 0.25, "rise", 0.0, "here")
    with pytest.raises(CharacteriseError, match="never crosses 0.25 V going fall .it reaches 0.2501 V"):
        characterise.crossing(times, [0.5, 0.3, 0.2501, 0.2501], 0.25, "fall", 0.0, "here")


def test_waveform_just_above_the_level_crosses():
    times = [0.0, 1.0, 2.0, 3.0]
    assert characterise.crossing(times, [0.0, 0.2, 0.2501, 0.2501], 0.25, "rise", 0.0, "here") \
        == pytest.approx(1.0 + 0.05 / 0.0501)


def test_crossing_is_interpolated_between_rows():
    # 0.1 V at 1 ns and 0.3 V at 2 ns put 0.25 V at 1.75 ns
    times = [0.0, 1e-9, 2e-9, 3e-9]
    assert characterise.crossing(times, [0.0, 0.1, 0.3, 0.5], 0.25, "rise", 0.0, "here") \
        == pytest.approx(1.75e-9, rel=1e-12)
    assert characterise.crossing(times, [0.5, 0.4, 0.2, 0.0], 0.25, "fall", 0.0, "here") \
        == pytest.approx(1.75e-9, rel=1e-12)


def test_crossing_before_the_start_is_passed_over():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.5, 0.0, 0.0, 0.5]
    assert characterise.crossing(times, values, 0.25, "rise", 2.0, "here") == pytest.approx(3.5)


# ------------------------------------------------------------------------------
# Slowest side state
# ------------------------------------------------------------------------------

def test_slowest_takes_the_greater_delay_at_each_point():
    x = [[1.0, 5.0], [3.0, 4.0]]
    y = [[2.0, 4.0], [3.0, 6.0]]
    assert characterise.slowest({"X": x, "Y": y}) == [[2.0, 5.0], [3.0, 6.0]]
    assert characterise.slowest({"Y": y, "X": x}) == [[2.0, 5.0], [3.0, 6.0]]


def test_slowest_with_the_tables_swapped():
    x = [[2.0, 4.0], [3.0, 6.0]]
    y = [[1.0, 5.0], [3.0, 4.0]]
    assert characterise.slowest({"X": x, "Y": y}) == [[2.0, 5.0], [3.0, 6.0]]
    assert characterise.slowest({"Y": y, "X": x}) == [[2.0, 5.0], [3.0, 6.0]]


@pytest.mark.parametrize("tables", [
    {"X": [[1.0, 2.0]], "Y": [[1.0, 2.0], [3.0, 4.0]]},
    {"X": [[1.0, 2.0], [3.0, 4.0]], "Y": [[1.0, 2.0], [3.0]]},
    {"X": [[1.0, 2.0], [3.0, 4.0]], "Y": [[1.0, 2.0, 0.0], [3.0, 4.0, 0.0]]},
], ids=["rows", "ragged", "columns"])
def test_slowest_refuses_tables_of_different_shape(tables):
    with pytest.raises(CharacteriseError, match="differ in shape"):
        characterise.slowest(tables)


def test_slowest_refuses_a_ragged_table():
    # a lone table whose second row is longer would lose its last value
    with pytest.raises(CharacteriseError):
        characterise.slowest({"X": [[1.0], [2.0, 3.0]]})


def test_slowest_refuses_no_table():
    with pytest.raises(CharacteriseError, match="no side state"):
        characterise.slowest({})


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

def arcs(family):
    return sorted((a.pin, a.edge, a.when, a.output, a.output_edge, a.sense)
                  for a in characterise.arcs_of(functions.function_of(family)))


def test_inv_has_two_arcs():
    assert arcs("inv") == [
        ("A", "fall", "", "Y", "rise", "negative_unate"),
        ("A", "rise", "", "Y", "fall", "negative_unate"),
    ]


def test_xor2_has_eight_arcs():
    assert arcs("xor2") == sorted([
        ("A", "rise", "!B", "Y", "rise", "positive_unate"),
        ("A", "fall", "!B", "Y", "fall", "positive_unate"),
        ("A", "rise", "B",  "Y", "fall", "negative_unate"),
        ("A", "fall", "B",  "Y", "rise", "negative_unate"),
        ("B", "rise", "!A", "Y", "rise", "positive_unate"),
        ("B", "fall", "!A", "Y", "fall", "positive_unate"),
        ("B", "rise", "A",  "Y", "fall", "negative_unate"),
        ("B", "fall", "A",  "Y", "rise", "negative_unate"),
    ])


def test_xnor2_has_eight_arcs():
    assert arcs("xnor2") == sorted([
        ("A", "rise", "!B", "Y", "fall", "negative_unate"),
        ("A", "fall", "!B", "Y", "rise", "negative_unate"),
        ("A", "rise", "B",  "Y", "rise", "positive_unate"),
        ("A", "fall", "B",  "Y", "fall", "positive_unate"),
        ("B", "rise", "!A", "Y", "fall", "negative_unate"),
        ("B", "fall", "!A", "Y", "rise", "negative_unate"),
        ("B", "rise", "A",  "Y", "rise", "positive_unate"),
        ("B", "fall", "A",  "Y", "fall", "positive_unate"),
    ])


def test_gt1_has_four_arcs():
    assert arcs("gt1") == sorted([
        ("A", "rise", "!B", "Y", "rise", "positive_unate"),
        ("A", "fall", "!B", "Y", "fall", "positive_unate"),
        ("B", "rise", "A",  "Y", "fall", "negative_unate"),
        ("B", "fall", "A",  "Y", "rise", "negative_unate"),
    ])


# ------------------------------------------------------------------------------
# Run files
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def run_inputs():
    """Netlist, probe names and operating points of inv_1's tt_027C run."""
    netlist = characterise.read_netlist(built(NETLIST), CELL)
    figures = json.loads(built(RUNS / "figures.json").read_text())
    built(RUNS / f"run_{FALL_RUN:04d}.txt")
    return {"netlist": netlist, "names": characterise.probes(INV, netlist), "figures": figures}


def damaged(tmp_path, change):
    """A copy of the A rise run with one change to its lines."""
    lines = (RUNS / f"run_{FALL_RUN:04d}.txt").read_text().splitlines()
    path = tmp_path / f"run_{FALL_RUN:04d}.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def replace_field(line, index, value):
    fields = line.split()
    fields[index] = value
    return " ".join(fields)


def names_cell_arc_and_corner(error):
    message = str(error.value)
    assert CELL in message and CORNER.name in message and "arc A rise to Y fall" in message, message


def test_intact_run_file_is_read(run_inputs):
    columns = characterise.read_waveform(RUNS / f"run_{FALL_RUN:04d}.txt", run_inputs["names"], label(FALL_RUN))
    assert list(columns) == ["time"] + run_inputs["names"]
    assert len(columns["time"]) > 100


def test_missing_run_file_fails(run_inputs, tmp_path):
    with pytest.raises(CharacteriseError, match=f"ngspice wrote no run_{FALL_RUN:04d}.txt") as error:
        characterise.read_waveform(tmp_path / f"run_{FALL_RUN:04d}.txt", run_inputs["names"], label(FALL_RUN))
    names_cell_arc_and_corner(error)


GARBLED = {
    "word":         (lambda lines: lines[:10] + [replace_field(lines[10], 2, "0.4x9")] + lines[11:], "not numbers"),
    "nan":          (lambda lines: lines[:10] + [replace_field(lines[10], 2, "nan")] + lines[11:], "nan or inf"),
    "short row":    (lambda lines: lines[:10] + [" ".join(lines[10].split()[:-1])] + lines[11:], "line 11 has 6 fields"),
    "header":       (lambda lines: [lines[0].replace("v(y)", "v(x)")] + lines[1:], "has columns"),
    "no time":      (lambda lines: [lines[0].replace("time", "")] + lines[1:], "has columns"),
    "blank header": (lambda lines: [""] + lines[1:], "has columns"),
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_run_file_fails(run_inputs, tmp_path, kind):
    change, message = GARBLED[kind]
    path = damaged(tmp_path, change)
    with pytest.raises(CharacteriseError, match=message) as error:
        characterise.read_waveform(path, run_inputs["names"], label(FALL_RUN))
    names_cell_arc_and_corner(error)


def run_levels():
    arc, (s, _) = characterise.runs_of(INV, GRID)[FALL_RUN]
    before, after = arc.vectors()
    return characterise.window_s(GRID.slews[s]), before, after


def test_whole_run_is_read(run_inputs):
    stop, before, after = run_levels()
    columns = characterise.read_run(RUNS / f"run_{FALL_RUN:04d}.txt", run_inputs["names"], label(FALL_RUN),
                                    stop, before, after, CORNER.vdd)
    assert columns["time"][-1] == pytest.approx(stop, rel=1e-9)


def test_run_that_ends_early_fails(run_inputs, tmp_path):
    stop, before, after = run_levels()
    path = damaged(tmp_path, lambda lines: lines[:-1])
    with pytest.raises(CharacteriseError, match="not at its stop") as error:
        characterise.read_run(path, run_inputs["names"], label(FALL_RUN), stop, before, after, CORNER.vdd)
    names_cell_arc_and_corner(error)


def test_previous_runs_plot_is_refused(run_inputs):
    # a failed tran leaves wrdata to write the last plot: here the A fall's,
    # read as if it were the A rise's
    stop, before, after = run_levels()
    with pytest.raises(CharacteriseError, match="starts with A at 0.5 V, not 0 V") as error:
        characterise.read_run(RUNS / f"run_{FALL_RUN + 25:04d}.txt", run_inputs["names"], label(FALL_RUN),
                              stop, before, after, CORNER.vdd)
    names_cell_arc_and_corner(error)


def test_missing_operating_point_figure_fails(run_inputs):
    # operating points are read once for the cell, before any arc, so the
    # message names the state's figure in place of an arc
    figures = dict(run_inputs["figures"])
    del figures["op_1_supply"]
    with pytest.raises(CharacteriseError, match="no operating point figure 'op_1_supply'") as error:
        characterise.read_states(figures, INV, run_inputs["netlist"], f"{CELL} at {CORNER.name}")
    assert f"{CELL} at {CORNER.name}" in str(error.value)


def test_output_that_never_crosses_within_its_window_fails(run_inputs, tmp_path):
    # the window ends at 10 ns, after the input's 3.5 ns and before the output's
    path = damaged(tmp_path, lambda lines: lines[:1] + [line for line in lines[1:] if float(line.split()[0]) <= 10e-9])
    columns = characterise.read_waveform(path, run_inputs["names"], label(FALL_RUN))
    states = characterise.read_states(run_inputs["figures"], INV, run_inputs["netlist"], f"{CELL} at {CORNER.name}")
    arc, (s, l) = characterise.runs_of(INV, GRID)[FALL_RUN]
    with pytest.raises(CharacteriseError, match="never crosses 0.25 V going fall") as error:
        characterise.measure_run(columns, arc, GRID.loads[l], CORNER.vdd, states, INV,
                                 run_inputs["netlist"], label(FALL_RUN))
    names_cell_arc_and_corner(error)


@pytest.fixture
def cached_copy(tmp_path, monkeypatch):
    """A copy of inv_1's tt_027C run folder, which must be taken as cached."""
    built(RUNS / "key.txt")
    folder = tmp_path / "run"
    shutil.copytree(RUNS, folder)

    def no_ngspice(*arguments, **options):
        pytest.fail(f"the run in {RUNS} does not match its deck; `make liberty` builds it again")

    monkeypatch.setattr(characterise.spice, "run", no_ngspice)
    return folder


def test_characterise_cell_names_a_garbled_run(cached_copy):
    path = cached_copy / f"run_{FALL_RUN:04d}.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + [replace_field(lines[10], 2, "0.4x9")] + lines[11:]) + "\n")
    with pytest.raises(CharacteriseError) as error:
        characterise.characterise_cell(CELL, CORNER, GRID, cached_copy, netlist_path=NETLIST)
    assert str(error.value).startswith(f"{label(FALL_RUN)}: run_{FALL_RUN:04d}.txt line 11 is not numbers")


def test_characterise_cell_names_a_missing_operating_point(cached_copy):
    path = cached_copy / "figures.json"
    figures = json.loads(path.read_text())
    del figures["op_1_supply"]
    path.write_text(json.dumps(figures))
    with pytest.raises(CharacteriseError) as error:
        characterise.characterise_cell(CELL, CORNER, GRID, cached_copy, netlist_path=NETLIST)
    assert str(error.value) == f"{CELL} at {CORNER.name}: no operating point figure 'op_1_supply'"


# ------------------------------------------------------------------------------
# Energy of one arc
# ------------------------------------------------------------------------------

RISE     = characterise.Arc("A", "fall", (), "Y", "rise")
FALL     = characterise.Arc("A", "rise", (), "Y", "fall")
VDD      = 0.5
FINAL_LEAKAGE  = 1e-9           # A, the final state's
PULSE    = 2e-15          # C above the leakage, delivered with a 1 us time constant
BARE     = characterise.Netlist(Path("nokit.spice"), CELL, ("A", "Y", "VDD", "VSS"), (), None, "")


def waveform(arc, extra=(), load_ff=0.0, rows=2000):
    """Columns of an edge whose supply delivers PULSE, and EXTRA (start, width, charge) pulses.

    The output moves linearly over 10 ns, so it crosses its far slew level
    9 ns after the edge. A rise also draws its load's charge over those 10 ns.
    The load's current and each extra pulse are triangles with rows at their
    corners, so that the trapezoid rule takes their charge exactly.
    """
    start, end = characterise.EDGE_NS * 1e-9, characterise.window_s(8.0)
    times = [0.0, start] + [start * (end / start) ** (i / rows) for i in range(1, rows)]
    corners = [start + 5e-9, start + 10e-9] + [begin + share * width for begin, width, _ in extra
                                                 for share in (0.0, 0.5, 1.0)]
    times = sorted(set(times + corners)) + [end]
    rising = arc.output_edge == "rise"
    swing = VDD if rising else -VDD
    load = load_ff * 1e-15 * VDD if rising else 0.0
    supply, output = [], []
    for t in times:
        after = max(t - start, 0.0)
        share = min(after / 10e-9, 1.0)
        current = FINAL_LEAKAGE + (PULSE / 1e-6 * math.exp(-after / 1e-6) if t > start else 0.0)
        current += load / 5e-9 * (1 - abs(after - 5e-9) / 5e-9) if 0 < after < 10e-9 else 0.0
        current += sum(2 * charge / width * (1 - abs(t - begin - width / 2) / (width / 2))
                       for begin, width, charge in extra if begin < t < begin + width)
        supply.append(current)
        output.append((0.0 if rising else VDD) + swing * share)
    return {"time": times, "i(vdd)": [-i for i in supply], "v(y)": output}


def final_state(arc, supply=FINAL_LEAKAGE):
    return characterise.State(supply=supply, pullup=0.0, body=None,
                              outputs={"Y": VDD if arc.output_edge == "rise" else 0.0})


def energy(arc, columns, load_ff=0.0, supply=FINAL_LEAKAGE):
    return characterise.arc_energy(columns, arc, load_ff, VDD, final_state(arc, supply), BARE, "here")


def test_energy_is_the_charge_delivered_above_leakage():
    found = energy(RISE, waveform(RISE))
    assert found["energy_fj"] == pytest.approx(VDD * PULSE * 1e15, rel=0.011)
    assert found["energy_fj"] <= VDD * PULSE * 1e15
    assert found["leakage_a"] == pytest.approx(FINAL_LEAKAGE, rel=1e-9)


def test_energy_of_a_rise_leaves_out_the_loads_charge():
    # the supply draws the load's 7 fF x 0.5 V on top of the pulse
    found = energy(RISE, waveform(RISE, load_ff=7.0), load_ff=7.0)
    assert found["energy_fj"] == pytest.approx(VDD * PULSE * 1e15, rel=0.011)


def test_edge_part_closes_at_the_far_slew_level():
    # by hand: the pulse's charge to 9 ns, times VDD; the body part is the rest
    found = energy(RISE, waveform(RISE))
    edge = VDD * PULSE * (1 - math.exp(-9e-9 / 1e-6)) * 1e15
    assert found["edge_fj"] == pytest.approx(edge, rel=1e-3)
    assert found["body_fj"] == pytest.approx(found["energy_fj"] - found["edge_fj"], rel=1e-12)
    fall = energy(FALL, waveform(FALL))
    assert fall["edge_fj"] == pytest.approx(edge, rel=1e-3)


@pytest.mark.parametrize("share, after", [(0.0098, False), (0.0102, True)])
def test_late_charge_just_inside_or_past_the_limit(share, after):
    # a pulse at 1 ms of 0.98% or 1.02% of the energy ends the integral
    # before or after itself
    columns = waveform(RISE, extra=[(1e-3, 10e-6, share * PULSE)])
    found = energy(RISE, columns)
    assert (found["converged_ns"] > 1e6) is after


def test_energy_still_moving_at_the_windows_end_is_refused():
    end = characterise.window_s(8.0)
    columns = waveform(RISE, extra=[(end - 0.02 * 8e-3, 0.01 * 8e-3, 0.05 * PULSE)])
    with pytest.raises(CharacteriseError, match="here: the energy has not converged by the window's end"):
        energy(RISE, columns)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, refused", [(0.0099, False), (0.0101, True)])
def test_leakage_apart_from_the_operating_point(sign, share, refused):
    # the operating point's leakage is set apart from the run's by what moves
    # the energy by SHARE over the integral's span
    columns = waveform(RISE)
    found = energy(RISE, columns)
    span = found["converged_ns"] * 1e-9
    apart = FINAL_LEAKAGE + sign * share * found["energy_fj"] * 1e-15 / (VDD * span)
    if refused:
        with pytest.raises(CharacteriseError, match="here: the run ends with .* moves the energy of .* by 1.0%"):
            energy(RISE, columns, supply=apart)
    else:
        assert energy(RISE, columns, supply=apart)["energy_fj"] == found["energy_fj"]


@pytest.mark.parametrize("name", ["i(vdd)", "v(y)"])
def test_missing_column_is_refused(name):
    columns = waveform(RISE)
    del columns[name]
    with pytest.raises(CharacteriseError, match=rf"here: the run has no column {re.escape(name)}"):
        energy(RISE, columns)


def measured(arc, energy_fj, slew=8.0, load=14.0):
    return {"arc": characterise.arc_record(arc), "input_ns": slew, "load_ff": load, "energy_fj": energy_fj}


def test_rise_and_fall_in_either_order_give_the_same_sum():
    rise, fall = measured(RISE, 2.385), measured(FALL, -0.575)
    assert characterise.pair_energy(rise, fall) == characterise.pair_energy(fall, rise) == pytest.approx(1.81)


@pytest.mark.parametrize("other", [measured(RISE, 1.0), measured(FALL, 1.0, slew=2.0), measured(FALL, 1.0, load=7.0)])
def test_pair_of_other_runs_is_refused(other):
    with pytest.raises(CharacteriseError, match="not one pin's rise and fall"):
        characterise.pair_energy(measured(RISE, 2.0), other)


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_pin_energy_is_the_greatest_side_state(first, second):
    runs = []
    for state, energy_fj in ((0, first), (1, second)):
        for arc in (characterise.Arc("A", "rise", (("B", state),), "Y", "rise"),
                    characterise.Arc("A", "fall", (("B", state),), "Y", "fall")):
            runs.append(measured(arc, energy_fj / 2, slew=2.0, load=7.0))
    runs.append(measured(characterise.Arc("A", "rise", (("B", 0),), "Y", "rise"), 50.0, slew=8.0, load=7.0))
    result = {"cell": "safebody__xor2_1", "grid": {"slews": [2.0, 8.0], "loads": [7.0, 14.0]}, "runs": runs}
    assert characterise.pin_energies(result) == {"A": pytest.approx(3.0)}


def test_pin_energy_without_its_fall_is_refused():
    result = {"cell": "safebody__inv_1", "grid": {"slews": [2.0], "loads": [7.0]},
              "runs": [measured(RISE, 1.0, slew=2.0, load=7.0)]}
    with pytest.raises(CharacteriseError, match="pin A has 1 runs of one side state"):
        characterise.pin_energies(result)


# ------------------------------------------------------------------------------
# VB's settling
# ------------------------------------------------------------------------------

BODY     = characterise.Netlist(Path("nokit.spice"), CELL, ("A", "Y", "VDD", "VSS"), (), "vb", "")
VH, VL   = 0.46, 0.01       # V, VB's operating points with Y high and with Y low
SWING    = VH - VL
TAU      = 1e-6             # s, VB's time constant


def body_run(arc, vb, extra=()):
    """Columns of WAVEFORM with A's edge and VB, a function of the time after the edge."""
    columns = waveform(arc, extra=extra)
    start = characterise.EDGE_NS * 1e-9
    shares = [min(max(t - start, 0.0) / 10e-9, 1.0) for t in columns["time"]]
    columns["v(a)"] = [VDD * (s if arc.edge == "rise" else 1 - s) for s in shares]
    columns["i(vin_a)"] = [0.0] * len(shares)
    columns["v(xdut.vb)"] = [vb(max(t - start, 0.0)) for t in columns["time"]]
    return columns


def body_states():
    return {"0": characterise.State(FINAL_LEAKAGE, 0.0, VH, {"Y": VDD}),
            "1": characterise.State(FINAL_LEAKAGE, 0.0, VL, {"Y": 0.0})}


def measure(arc, columns, netlist=BODY):
    return characterise.measure_run(columns, arc, 0.0, VDD, body_states(), INV, netlist, "here")


def rows_around(columns, moment):
    """Time between the two rows that bracket MOMENT after the edge, in ns."""
    times = columns["time"]
    moment += characterise.EDGE_NS * 1e-9
    after = next(i for i, t in enumerate(times) if t >= moment)
    return (times[after] - times[after - 1]) * 1e9


def rising_body(t):
    return VH - SWING * math.exp(-t / TAU)


def test_settling_time_of_a_known_body_is_found_within_a_row():
    # VB comes within 2% of its swing after TAU times ln 50
    columns = body_run(RISE, rising_body)
    truth = TAU * math.log(50)
    found = measure(RISE, columns)["settle_ns"]
    assert abs(found - truth * 1e9) <= rows_around(columns, truth)

    falling = body_run(FALL, lambda t: VL + SWING * math.exp(-t / TAU))
    assert abs(measure(FALL, falling)["settle_ns"] - truth * 1e9) <= rows_around(falling, truth)


def test_body_that_leaves_the_band_again_settles_at_the_later_entry():
    # A dip of 5% of the swing from 20 to 30 us, deepest at 25 us, is back
    # within 2% at 28 us, long after the first entry at 3.9 us.
    start = characterise.EDGE_NS * 1e-9

    def dipping(t):
        dip = 0.05 * SWING * max(0.0, 1 - abs(t - 25e-6) / 5e-6)
        return rising_body(t) - dip

    columns = body_run(RISE, dipping, extra=[(start + 20e-6, 10e-6, 0.0)])
    assert measure(RISE, columns)["settle_ns"] == pytest.approx(28e3, rel=1e-6)


@pytest.mark.parametrize("share, settles", [(0.0199, True), (0.0201, False)])
def test_body_just_inside_or_outside_the_band_at_the_windows_end(share, settles):
    # VB's distance from its final level falls linearly to SHARE of the swing
    # at the window's end
    window = characterise.window_s(8.0) - characterise.EDGE_NS * 1e-9
    columns = body_run(RISE, lambda t: VH - SWING * (1 - (1 - share) * t / window))
    if settles:
        assert measure(RISE, columns)["settle_ns"] == pytest.approx(window * 0.98 / (1 - share) * 1e9, rel=1e-6)
    else:
        with pytest.raises(CharacteriseError, match=r"here: VB ends -9.045 mV from its final operating point "
                                                    r"0.46 V, 2.01% of its swing of 450 mV and outside 2%, "
                                                    r"at the window's end 8.00001e\+06 ns after the edge"):
            measure(RISE, columns)


def test_missing_body_column_is_refused():
    columns = body_run(RISE, rising_body)
    del columns["v(xdut.vb)"]
    with pytest.raises(CharacteriseError, match=r"here: the run has no column v\(xdut.vb\)"):
        measure(RISE, columns)


def test_cell_without_a_body_gives_no_settling_time():
    columns = body_run(RISE, rising_body)
    del columns["v(xdut.vb)"]
    assert measure(RISE, columns, netlist=BARE)["settle_ns"] is None


def test_body_report_gives_the_settling_time_after_the_bbg_charge():
    run = {"edge_fj": 1.0, "body_fj": 2.0, "energy_fj": 3.0, "bbg_fj": 4.0, "settle_ns": 3912.02}
    entry = {"name": CELL, "grid": characterise.Grid(slews=(8.0,), loads=(14.0,)),
             "timing": [{"output": "Y", "pin": "A", "when": "", "rise_split": [[run]], "fall_split": [[run]]}]}
    lines = characterise.body_report(CORNER, [entry]).splitlines()
    assert lines[1].endswith(",bbg_fj,settle_ns")
    assert lines[2] == f"{CELL},Y,A,,rise,8,14,1,2,3,4,3912"


# ------------------------------------------------------------------------------
# Pin capacitance over side states
# ------------------------------------------------------------------------------

def charge_run(pin, edge, side, farads):
    """A run of PIN whose input charge is FARADS times 0.5 V."""
    arc = characterise.Arc(pin, edge, side, None, None)
    return {"arc": characterise.arc_record(arc), "charge_fc": farads * VDD * 1e15}


def pin_result(states):
    """B's runs by A's state and edge, beside A's at 3 fF in every state."""
    runs = [charge_run("B", edge, (("A", a),), farads) for (a, edge), farads in states.items()]
    runs += [charge_run("A", edge, (("B", b),), 3e-15) for b in (0, 1) for edge in ("rise", "fall")]
    return {"cell": "safebody__xor2_1", "runs": runs, "toggles": []}


XOR2 = functions.function_of("xor2")


def b_states(low, high):
    return {(0, "rise"): low, (0, "fall"): low, (1, "rise"): high, (1, "fall"): high}


@pytest.mark.parametrize("low, high", [(3.2e-15, 5.6e-15), (5.6e-15, 3.2e-15)])
def test_pin_gets_the_geometric_mean_of_its_extreme_states(low, high):
    pins = characterise.pin_capacitances(XOR2, pin_result(b_states(low, high)), VDD)
    figure = math.sqrt(3.2 * 5.6)
    assert pins["B"]["both"] == pytest.approx(figure)
    assert pins["B"]["rise"] == pytest.approx(figure) and pins["B"]["fall"] == pytest.approx(figure)
    assert (pins["B"]["least"], pins["B"]["most"]) == pytest.approx((3.2, 5.6))


@pytest.mark.parametrize("spread, met", [(1.35 ** 2 * 0.999, "yes"), (1.35 ** 2 * 1.001, "no")])
def test_pin_spread_just_inside_or_past_the_factor(spread, met):
    result = pin_result(b_states(2e-15, 2e-15 * spread))
    pins = characterise.pin_capacitances(XOR2, result, VDD)
    entry = {"name": "safebody__xor2_1", "function": {"Y": "A^B"}, "pins": pins,
             "grid": characterise.GRIDS["tt_027C"], "bends": {"added": [], "misses": []}}
    rows = characterise.checks_report(CORNER, [entry]).splitlines()
    row = [line for line in rows if line.startswith("safebody__xor2_1,capacitance,B ")]
    assert len(row) == 1 and row[0].endswith(f",1.35,{met}"), row


def test_pin_without_runs_of_both_edges_is_refused():
    states = {(0, "rise"): 3e-15, (1, "rise"): 4e-15}
    with pytest.raises(CharacteriseError, match="input B has no run to measure its capacitance"):
        characterise.pin_capacitances(XOR2, pin_result(states), VDD)


# ------------------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------------------

def small_library():
    grid = characterise.Grid(slews=(1.0,), loads=(6.0, 12.0))
    entry = {
        "name":      CELL,
        "area":      1.0,
        "function":  {"Y": "!A"},
        "pins":      {"A": {"both": 1.0, "rise": 1.0, "fall": 1.0}},
        "leakage":   {"A": 1.0, "!A": 2.0},
        "timing":    [{"output": "Y", "pin": "A", "when": "", "sense": "negative_unate",
                       "cell_rise": [[1.0, 2.0]], "cell_fall": [[3.0, 4.0]],
                       "rise_transition": [[5.0, 6.0]], "fall_transition": [[7.0, 8.0]],
                       "rise_energy": [[0.1, 0.2]], "fall_energy": [[0.3, 0.4]]}],
    }
    return liberty.library_text("safebody_tt_027C", CORNER, grid, [entry])


def test_liberty_tables_are_read_back(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(small_library())
    assert liberty.read_tables(path) == {(CELL, "Y", "A", ""): {
        "cell_rise": [[1.0, 2.0]], "cell_fall": [[3.0, 4.0]],
        "rise_transition": [[5.0, 6.0]], "fall_transition": [[7.0, 8.0]]}}


def test_liberty_without_a_library_group_fails(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(small_library().replace("library (safebody_tt_027C) {", "group (safebody_tt_027C) {"))
    with pytest.raises(ValueError, match="holds no library group"):
        liberty.read_tables(path)


def test_liberty_row_that_is_not_numbers_fails(tmp_path):
    path = tmp_path / "small.lib"
    text = small_library()
    assert text.count('"3, 4"') == 1
    path.write_text(text.replace('"3, 4"', '"3, x4"'))
    with pytest.raises(ValueError, match=f"cell {CELL} has a table row that is not numbers: 3, x4"):
        liberty.read_tables(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        liberty.read_tables(tmp_path / "nokit.lib")


# ------------------------------------------------------------------------------
# Liberty figures by regex
# ------------------------------------------------------------------------------

NUMBER      = r"[-+]?[\d.]+(?:[eE][-+]?\d+)?"
LEAKAGE     = re.compile(rf'leakage_power \(\) \{{\s*when : "([^"]*)";\s*value : ({NUMBER});')
CAPACITANCE = re.compile(rf"pin \((\w+)\) \{{\s*direction : input;\s*capacitance : ({NUMBER});\s*"
                         rf"rise_capacitance : ({NUMBER});\s*fall_capacitance : ({NUMBER});")
POWER       = re.compile(r'internal_power \(\) \{\s*related_pin : "(\w+)";\s*'
                         r"rise_power \(\w+\) \{\s*values \((.*?)\);\s*\}\s*"
                         r"fall_power \(\w+\) \{\s*values \((.*?)\);", re.S)


def rows_of(values):
    return [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]


@pytest.fixture(scope="module")
def library():
    """inv_1's tables, indices, leakage, pin capacitance and internal energy."""
    text = built(LIBRARY).read_text()
    block = re.search(rf"^  cell \({CELL}\) \{{$(.*?)^  \}}$", text, re.S | re.M)
    assert block, f"{LIBRARY} holds no cell {CELL}"
    block = block.group(1)
    slews, loads = liberty.read_indices(LIBRARY)[CELL]
    capacitance = CAPACITANCE.findall(block)
    power = POWER.findall(block)
    leakage = dict(LEAKAGE.findall(block))
    assert len(capacitance) == 1 and len(power) == 1 and set(leakage) == {"A", "!A"}, \
        f"{LIBRARY}: cell {CELL} lacks a pin capacitance, its internal power or a leakage state"
    tables = liberty.read_tables(LIBRARY)[(CELL, "Y", "A", "")]
    return {
        "slews":        slews,
        "loads":        loads,
        "point":        (slews.index(POINT[0]), loads.index(POINT[1])),
        "tables":       tables,
        "leakage":      {when: float(value) for when, value in leakage.items()},
        "capacitance":  dict(zip(("both", "rise", "fall"), (float(v) for v in capacitance[0][1:]))),
        "rise_power":   rows_of(power[0][1]),
        "fall_power":   rows_of(power[0][2]),
    }


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

POINT      = (8.0, 14.0)  # ns and fF of every compared figure
WINDOW     = 20e-6        # s, VB settles in about 3 us at tt_027C
START      = 1e-9         # s, where every input edge starts
TOLERANCE  = {"edge": 0.02, "capacitance": 0.02, "leakage": 0.01}


def pullup_probe():
    """Drain current of the BBG's pfet_01v8_hvt, from VDD into VB."""
    found = re.findall(r"^(X\S+) vb A VDD vb sky130_fd_pr__pfet_01v8_hvt ", built(NETLIST).read_text(), re.M)
    assert len(found) == 1, f"{NETLIST}: the BBG pull-up from VDD into vb is not one device: {found}"
    return f"@m.xdut.{found[0].lower()}.msky130_fd_pr__pfet_01v8_hvt[id]"


def bench(title, source, load_ff, analyses):
    return spice.header(CORNER, title=title) + "\n".join([
        f".option {characterise.TRANSIENT}",
        f".include {built(NETLIST)}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"VIN A 0 {source}",
        f"XDUT A Y VDD VSS {CELL}",
        f"CL Y 0 {load_ff:g}f",
        ".control",
        "set num_threads=1",
        f"save v(a) v(y) v(xdut.vb) i(vdd) i(vin) {pullup_probe()}",
        *analyses,
        ".endc",
        ".end",
    ]) + "\n"


def ramp(low, high, slew_ns):
    full = slew_ns / 0.8
    return f"PWL(0 {low} {START:g} {low} {START + full * 1e-9:g} {high})"


def operating_deck():
    probe = pullup_probe()
    states = []
    for state, level in (("a_low", 0), ("a_high", CORNER.vdd)):
        states += [f"alter vin dc = {level:g}", "op",
                   f'echo "{state}_supply = $&i(vdd)"', f'echo "{state}_pullup = $&{probe}"',
                   f'echo "{state}_body = $&v(xdut.vb)"', f'echo "{state}_y = $&v(y)"']
    return bench("inv_1 operating points", "DC 0", 6, states)


OPERATING = [f"{state}_{name}" for state in ("a_low", "a_high") for name in ("supply", "pullup", "body", "y")]


def edge_deck(slew_ns, load_ff):
    """A rise then A fall, with ngspice's own delay, slew and input charge."""
    vdd, stop = CORNER.vdd, WINDOW
    return bench("inv_1 edges", ramp(0, vdd, slew_ns), load_ff, [
        f"tran {stop / 200:g} {stop:g}",
        f"meas tran fall_delay trig v(a) val={vdd / 2:g} rise=1 targ v(y) val={vdd / 2:g} fall=1",
        f"meas tran fall_slew trig v(y) val={0.9 * vdd:g} fall=1 targ v(y) val={0.1 * vdd:g} fall=1",
        f"meas tran rise_input integ i(vin) from=0 to={stop:g}",
        f"alter @vin[pwl] = [ 0 {vdd:g} {START:g} {vdd:g} {START + slew_ns / 0.8 * 1e-9:g} 0 ]",
        f"tran {stop / 200:g} {stop:g}",
        f"meas tran rise_delay trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} rise=1",
        f"meas tran rise_slew trig v(y) val={0.1 * vdd:g} rise=1 targ v(y) val={0.9 * vdd:g} rise=1",
        f"meas tran fall_input integ i(vin) from=0 to={stop:g}",
    ])


EDGES = ["fall_delay", "fall_slew", "rise_input", "rise_delay", "rise_slew", "fall_input"]


@pytest.fixture(scope="module")
def simulated(library, tmp_path_factory):
    """Operating points and both edges, one thread a run."""
    folder = tmp_path_factory.mktemp("second")
    slew, load = POINT
    with ThreadPoolExecutor(max_workers=spice.workers(2)) as pool:
        op = pool.submit(spice.run, operating_deck(), folder / "op", OPERATING)
        edges = pool.submit(spice.run, edge_deck(slew, load), folder / "edges", EDGES)
        return {"op": op.result(), "edges": edges.result(), "slew": slew, "load": load}


def near(ours, theirs, tolerance):
    return abs(ours / theirs - 1) <= tolerance


def test_delay_and_slew_equal_a_second_simulation(library, simulated, capsys):
    s, l = library["point"]
    edges, tables = simulated["edges"], library["tables"]
    pairs = {
        "cell_rise":        (edges["rise_delay"] * 1e9, tables["cell_rise"][s][l]),
        "cell_fall":        (edges["fall_delay"] * 1e9, tables["cell_fall"][s][l]),
        "rise_transition":  (edges["rise_slew"] * 1e9, tables["rise_transition"][s][l]),
        "fall_transition":  (edges["fall_slew"] * 1e9, tables["fall_transition"][s][l]),
    }
    with capsys.disabled():
        print(f"\ninv_1 tt_027C at {simulated['slew']:g} ns and {simulated['load']:g} fF (ns):")
        for name, (ours, theirs) in pairs.items():
            print(f"  {name:16s} second simulation {ours:9.4f}   Liberty {theirs:9.4f}")
    for name, (ours, theirs) in pairs.items():
        assert near(ours, theirs, TOLERANCE["edge"]), (name, ours, theirs)

    # rise and fall far enough apart that a swapped edge fails above
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        for side in (0, 1):
            assert not near(pairs[rise][side], pairs[fall][side], TOLERANCE["edge"]), (rise, fall, side)


def test_pin_capacitance_equals_a_second_simulation(library, simulated, capsys):
    # Liberty takes the mean over every grid point of each edge, and the
    # geometric mean of the edges; this is one grid point
    vdd, edges, theirs = CORNER.vdd, simulated["edges"], library["capacitance"]
    ours = {"rise": -edges["rise_input"] / vdd * 1e15, "fall": edges["fall_input"] / vdd * 1e15}
    ours["both"] = math.sqrt(ours["rise"] * ours["fall"])
    with capsys.disabled():
        print(f"\ninv_1 tt_027C pin A capacitance over {WINDOW * 1e6:g} us (fF):")
        for name in ("rise", "fall", "both"):
            print(f"  {name:5s} second simulation {ours[name]:8.4f}   Liberty {theirs[name]:8.4f}")
    for name in ("rise", "fall", "both"):
        assert near(ours[name], theirs[name], TOLERANCE["capacitance"]), (name, ours[name], theirs[name])


def test_leakage_equals_an_operating_point(library, simulated, capsys):
    op, vdd = simulated["op"], CORNER.vdd
    ours = {"!A": -vdd * op["a_low_supply"] * 1e9, "A": -vdd * op["a_high_supply"] * 1e9}
    with capsys.disabled():
        print("\ninv_1 tt_027C leakage (nW):")
        for when in ("!A", "A"):
            print(f"  {when:3s} operating point {ours[when]:9.5f}   Liberty {library['leakage'][when]:9.5f}")
    for when in ("!A", "A"):
        assert near(ours[when], library["leakage"][when], TOLERANCE["leakage"]), (when, ours[when])


# ------------------------------------------------------------------------------
# Stand-in for signoff's slowest tt_027C slew trial
# ------------------------------------------------------------------------------

# signoff's arc trial of inv_1's output rise at 512 ns and 7 fF reads 246.8
# ns with its own reltol of 1e-3, and 224.7 ns from the same deck with 1e-5.
# This run, with steps of at most 1 ns, stands in for it.
def test_slowest_input_slew_equals_a_one_nanosecond_step_run(library, tmp_path, capsys):
    s, l = len(library["slews"]) - 1, 0
    slew, load, vdd = library["slews"][s], library["loads"][l], CORNER.vdd
    stop = START + slew / 0.8 * 1e-9 + 2e-6
    deck = bench("inv_1 slowest input", ramp(vdd, 0, slew), load, [
        f"tran 1n {stop:g} 0 1n",
        f"meas tran rise_delay trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} rise=1",
        f"meas tran rise_slew trig v(y) val={0.1 * vdd:g} rise=1 targ v(y) val={0.9 * vdd:g} rise=1",
    ])
    fine = spice.run(deck, tmp_path / "fine", ["rise_delay", "rise_slew"])
    pairs = {"cell_rise": (fine["rise_delay"] * 1e9, library["tables"]["cell_rise"][s][l]),
             "rise_transition": (fine["rise_slew"] * 1e9, library["tables"]["rise_transition"][s][l])}
    with capsys.disabled():
        print(f"\ninv_1 tt_027C at {slew:g} ns and {load:g} fF, 1 ns steps (ns):")
        for name, (ours, theirs) in pairs.items():
            print(f"  {name:16s} fine run {ours:9.4f}   Liberty {theirs:9.4f}")
    for name, (ours, theirs) in pairs.items():
        assert near(ours, theirs, TOLERANCE["edge"]), (name, ours, theirs)
