# ==============================================================================
# test_liberty_accuracy.py    Energy and interpolation by second simulations
# ==============================================================================

import csv
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from safebody import characterise, spice
from safebody.views import liberty

ROOT       = Path(__file__).resolve().parents[1]
CELL       = "safebody__inv_1"
NETLIST    = ROOT / "build" / "extracted" / f"{CELL}.spice"
TYPICAL    = spice.CORNERS["tt_027C"]
SLOW       = spice.CORNERS["ss_m40C"]
LIBRARY    = {name: ROOT / "build" / "lib" / f"safebody_{name}.lib" for name in ("tt_027C", "ss_m40C")}
BODY       = ROOT / "build" / "lib" / "safebody_tt_027C.body.csv"

START      = 1e-9        # s, where every input edge starts
WINDOW     = 8e-3        # s, after the input ramp
TOLERANCE  = {"energy": 0.05, "body": 0.25, "slew": 0.05, "settle": 0.05}
BODY_WAVEFORM = "body.txt"

# Output rise of the energy and body part
ENERGY_SLEW  = 8.0       # ns
ENERGY_LOAD  = 14.0      # fF

# Output fall between the ss_m40C load points 28 and 56 fF
BEND_SLEW    = 3236.0    # ns
BEND_LOAD    = 52.67     # fF
BEND_AFTER   = 40e-6     # s after the input ramp, past the output's 10%
BEND_STEP    = 10e-9     # s, longest time step

# Tenfold tighter than the characteriser's tolerances.
TIGHT        = "method=gear reltol=1e-5 abstol=1e-17 chgtol=1e-17 trtol=0.15"

BODY_COLUMNS = ["cell", "output", "pin", "when", "output_edge", "slew_ns", "load_ff",
                "edge_fj", "body_fj", "total_fj", "bbg_fj", "settle_ns"]


def built(path):
    """A file under build/, or a failure that says how to build it."""
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make liberty` builds it")
    return path


def near(ours, theirs, tolerance):
    return abs(ours / theirs - 1) <= tolerance


def ramp_s(slew_ns):
    """Whole length of a straight ramp whose 10% to 90% time is SLEW_NS."""
    return slew_ns / 0.8 * 1e-9


# ------------------------------------------------------------------------------
# Bilinear interpolation
# ------------------------------------------------------------------------------

def bracket(index, value, name):
    """Position i of the index span index[i] to index[i + 1] that holds VALUE."""
    if any(b <= a for a, b in zip(index, index[1:])):
        raise ValueError(f"{name} index {index} does not rise")
    if not index[0] <= value <= index[-1]:
        raise ValueError(f"{name} {value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    return next(i for i in range(len(index) - 1) if value <= index[i + 1])


def bilinear(table, slews, loads, slew, load):
    """TABLE at SLEW and LOAD, linear along each index between its neighbours.

    A point outside the indices is refused, not extrapolated.
    """
    if len(table) != len(slews) or any(len(row) != len(loads) for row in table):
        raise ValueError(f"a table of {len(table)} rows does not fit {len(slews)} slews by {len(loads)} loads")
    s, l = bracket(slews, slew, "slew"), bracket(loads, load, "load")
    u = (slew - slews[s]) / (slews[s + 1] - slews[s])
    v = (load - loads[l]) / (loads[l + 1] - loads[l])
    return ((1 - u) * (1 - v) * table[s][l] + u * (1 - v) * table[s + 1][l]
            + (1 - u) * v * table[s][l + 1] + u * v * table[s + 1][l + 1])


SQUARE = {"table": [[1.0, 3.0], [5.0, 11.0]], "slews": [10.0, 20.0], "loads": [1.0, 3.0]}


def test_bilinear_centre_is_the_mean_of_the_corners():
    assert bilinear(SQUARE["table"], SQUARE["slews"], SQUARE["loads"], 15.0, 2.0) == pytest.approx(5.0)
    assert bilinear(SQUARE["table"], SQUARE["slews"], SQUARE["loads"], 20.0, 1.0) == 5.0


@pytest.mark.parametrize("slew, load", [(20.01, 2.0), (9.99, 2.0), (15.0, 3.01), (15.0, 0.99)],
                         ids=["slew above", "slew below", "load above", "load below"])
def test_bilinear_refuses_a_point_outside_the_indices(slew, load):
    with pytest.raises(ValueError, match="lies outside the index"):
        bilinear(SQUARE["table"], SQUARE["slews"], SQUARE["loads"], slew, load)


# ------------------------------------------------------------------------------
# Library figures
# ------------------------------------------------------------------------------

POWER = re.compile(r'internal_power \(\) \{\s*related_pin : "A";\s*'
                   r"rise_power \(\w+\) \{\s*values \((.*?)\);", re.S)


def position(index, value, name):
    """Position of VALUE in INDEX, which must hold it."""
    found = [i for i, v in enumerate(index) if math.isclose(v, value, rel_tol=1e-9)]
    if len(found) != 1:
        pytest.fail(f"{CELL}'s {name} index {index} does not hold {value:g}")
    return found[0]


def rise_power(path, slew, load):
    """inv_1's output rise energy in fJ at a point of its indices."""
    text = built(path).read_text()
    block = re.search(rf"^  cell \({CELL}\) \{{$(.*?)^  \}}$", text, re.S | re.M)
    if not block:
        pytest.fail(f"{path} holds no cell {CELL}")
    power = POWER.findall(block.group(1))
    if len(power) != 1:
        pytest.fail(f"{path}: cell {CELL} has {len(power)} rise_power tables related to A, not one")
    rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', power[0])]
    slews, loads = liberty.read_indices(path)[CELL]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        pytest.fail(f"{path}: {CELL}'s rise_power is not {len(slews)} by {len(loads)}")
    return rows[position(slews, slew, "slew")][position(loads, load, "load")]


def body_row(path, slew, load):
    """inv_1's output rise row of the body report at one point."""
    lines = [line for line in built(path).read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != BODY_COLUMNS:
        pytest.fail(f"{path} has columns {reader.fieldnames}, not {BODY_COLUMNS}")
    found = []
    for number, row in enumerate(reader, 2):
        if None in row or None in row.values():
            pytest.fail(f"{path} row {number} does not have {len(BODY_COLUMNS)} fields")
        if row["cell"] != CELL or row["output_edge"] != "rise":
            continue
        try:
            figures = {name: float(row[name]) for name in BODY_COLUMNS[5:]}
        except ValueError:
            pytest.fail(f"{path} row {number} is not numbers: {row}")
        if (math.isclose(figures["slew_ns"], slew, rel_tol=1e-9)
                and math.isclose(figures["load_ff"], load, rel_tol=1e-9)):
            found.append(figures)
    if len(found) != 1:
        pytest.fail(f"{path} has {len(found)} rows for {CELL}'s output rise at {slew:g} ns and {load:g} fF")
    return found[0]


def capacitance_between(path, first, second=None):
    """Sum of the extracted capacitors between two nets, or on FIRST alone, in F."""
    total, count = 0.0, 0
    for line in built(path).read_text().splitlines():
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            pytest.fail(f"{path}: capacitor line is not name, two nets and a value: {line}")
        if first in fields[1:3] and (second is None or {fields[1], fields[2]} == {first, second}):
            total += value
            count += 1
    if not count:
        pytest.fail(f"{path} holds no capacitor between {first} and {second or 'any net'}")
    return total


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench(corner, title, options, source, load_ff, analyses):
    return spice.header(corner, title=title) + "\n".join([
        f".option {options}",
        f".include {built(NETLIST)}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"VIN A 0 {source}",
        f"XDUT A Y VDD VSS {CELL}",
        f"CL Y 0 {load_ff:g}f",
        ".control",
        "set num_threads=1",
        "save v(a) v(y) v(xdut.vb) i(vdd)",
        *analyses,
        ".endc",
        ".end",
    ]) + "\n"


def energy_deck():
    """A fall, Y rise, over the whole window, and the final state's leakage."""
    vdd = TYPICAL.vdd
    stop = START + ramp_s(ENERGY_SLEW) + WINDOW
    source = f"DC 0 PWL(0 {vdd:g} {START:g} {vdd:g} {START + ramp_s(ENERGY_SLEW):.9g} 0)"

    # The op takes the source's DC level, A low, and the tran's own operating
    # point its PWL level at time zero, A high. The tran runs in a plot of its
    # own, so the leakage is taken from the op's plot by name.
    return bench(TYPICAL, "inv_1 output rise energy", TIGHT, source, ENERGY_LOAD, [
        "op",
        "let leakage = -i(vdd)",
        'echo "final_leakage = $&leakage"',
        'echo "final_body = $&v(xdut.vb)"',
        f"tran {stop / 200:.6g} {stop:.15g}",
        "let excess = -i(vdd) - op1.leakage",
        f"meas tran supply integ i(vdd) from={START:g} to={stop:.15g}",
        f"meas tran charge integ excess from={START:g} to={stop:.15g}",
        "meas tran y_start find v(y) at=0",
        "meas tran vb_start find v(xdut.vb) at=0",
        f"meas tran y_end find v(y) at={stop:.15g}",
        f"meas tran t_edge when v(y)={0.9 * vdd:g} rise=1",
        "meas tran vb_edge find v(xdut.vb) at=t_edge",
        f"meas tran charge_edge integ excess from={START:g} to=t_edge",
        "set wr_vecnames",
        f"wrdata {BODY_WAVEFORM} v(xdut.vb)",
    ])


ENERGY = ["final_leakage", "final_body", "supply", "charge", "y_start", "vb_start", "y_end", "t_edge", "vb_edge",
          "charge_edge"]


def bend_deck():
    """A rise, Y fall, at ss_m40C until well past the output's 10%."""
    vdd = SLOW.vdd
    stop = START + ramp_s(BEND_SLEW) + BEND_AFTER
    source = f"PWL(0 0 {START:g} 0 {START + ramp_s(BEND_SLEW):.9g} {vdd:g})"

    # With free steps the rows lie microseconds apart, and meas's straight
    # line between them misplaces the slew by up to 1%.
    return bench(SLOW, "inv_1 output fall slew at the bend", characterise.TRANSIENT, source, BEND_LOAD, [
        f"tran {stop / 200:.6g} {stop:.9g} 0 {BEND_STEP:g}",
        f"meas tran fall_slew trig v(y) val={0.9 * vdd:g} fall=1 targ v(y) val={0.1 * vdd:g} fall=1",
    ])


BEND = ["fall_slew"]


def timed(deck, folder, expect):
    started = time.monotonic()
    figures = spice.run(deck, folder, expect)
    return figures, (time.monotonic() - started) / 60


@pytest.fixture(scope="module")
def pool():
    with ThreadPoolExecutor(max_workers=spice.workers(2)) as workers:
        yield workers


@pytest.fixture(scope="module")
def runs(pool, tmp_path_factory):
    """Both second simulations, started together, one thread a run."""
    folder = tmp_path_factory.mktemp("accuracy")
    return {
        "energy":  pool.submit(timed, energy_deck(), folder / "energy", ENERGY),
        "bend":    pool.submit(timed, bend_deck(), folder / "bend", BEND),
        "folder":  folder,
    }


@pytest.fixture(scope="module")
def energy_run(runs):
    return runs["energy"].result()


@pytest.fixture(scope="module")
def energy_folder(runs):
    runs["energy"].result()
    return runs["folder"] / "energy"


@pytest.fixture(scope="module")
def bend_run(runs):
    return runs["bend"].result()


# ------------------------------------------------------------------------------
# Internal energy
# ------------------------------------------------------------------------------

def test_output_rise_energy_equals_a_second_simulation(energy_run, capsys):
    figures, minutes = energy_run
    vdd, load = TYPICAL.vdd, ENERGY_LOAD * 1e-15
    span = ramp_s(ENERGY_SLEW) + WINDOW

    # The energy is a thousandth of the supply charge, whose six printed
    # digits would leave it three, so it is taken from ngspice's integral of
    # the supply current above the final leakage.
    supply = -vdd * figures["supply"] * 1e15
    leakage = vdd * figures["final_leakage"] * span * 1e15
    stored = vdd * load * (figures["y_end"] - figures["y_start"]) * 1e15
    ours = vdd * figures["charge"] * 1e15 - stored

    with capsys.disabled():
        print(f"\ninv_1 tt_027C output rise at {ENERGY_SLEW:g} ns and {ENERGY_LOAD:g} fF over "
              f"{span * 1e3:.6f} ms (fJ):")
        print(f"  supply charge times VDD   {supply:12.4f}")
        print(f"  final leakage term        {leakage:12.4f}   ({figures['final_leakage'] * 1e9:.6f} nA)")
        print(f"  load term                 {stored:12.4f}")
        print(f"  internal energy           {ours:12.4f}")
        print(f"  run                       {minutes:12.2f} min")

    # Liberty
    theirs = rise_power(LIBRARY["tt_027C"], ENERGY_SLEW, ENERGY_LOAD)
    with capsys.disabled():
        print(f"  Liberty rise_power        {theirs:12.4f}")
    assert near(ours, theirs, TOLERANCE["energy"]), (ours, theirs)


def test_body_part_equals_a_hand_calculation(energy_run, capsys):
    figures, _ = energy_run
    vdd, load = TYPICAL.vdd, ENERGY_LOAD * 1e-15

    # Hand estimate: VB's swing after the output's 90% crossing, times the
    # extracted capacitance between vb and VSS, times VDD. On a rising VB the
    # charge on vb's capacitance to VDD returns to VDD and is not counted.
    capacitance = capacitance_between(NETLIST, "vb", "VSS")
    swing = figures["final_body"] - figures["vb_edge"]
    hand = capacitance * swing * vdd * 1e15

    # simulated body part
    total = vdd * figures["charge"] - vdd * load * (figures["y_end"] - figures["y_start"])
    edge = vdd * figures["charge_edge"] - vdd * load * (0.9 * vdd - figures["y_start"])
    simulated = (total - edge) * 1e15

    with capsys.disabled():
        print(f"\ninv_1 tt_027C body part of the output rise at {ENERGY_SLEW:g} ns and {ENERGY_LOAD:g} fF:")
        print(f"  VB at the output's 90%    {figures['vb_edge']:10.6f} V at {figures['t_edge'] * 1e9:.3f} ns")
        print(f"  VB settled                {figures['final_body']:10.6f} V")
        print(f"  capacitance vb to VSS     {capacitance * 1e15:10.4f} fF")
        print(f"  hand calculation          {hand:10.4f} fJ")
        print(f"  second simulation         {simulated:10.4f} fJ, edge {edge * 1e15:.4f} fJ")

    # body report
    reported = body_row(BODY, ENERGY_SLEW, ENERGY_LOAD)["body_fj"]
    with capsys.disabled():
        print(f"  report                    {reported:10.4f} fJ, ratio to hand {reported / hand:.3f}")
    assert near(reported, hand, TOLERANCE["body"]), (reported, hand)


def test_body_settling_equals_a_second_simulation(energy_run, energy_folder, capsys):
    figures, _ = energy_run
    lines = (energy_folder / BODY_WAVEFORM).read_text().splitlines()
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    times, body = [row[0] for row in rows], [row[1] for row in rows]

    # VB swings from its level with A high, the tran's start, to its
    # operating point with A low.
    simulated = characterise.settling(times, body, START, figures["vb_start"], figures["final_body"],
                                      "second simulation") * 1e9
    reported = body_row(BODY, ENERGY_SLEW, ENERGY_LOAD)["settle_ns"]
    with capsys.disabled():
        print(f"\ninv_1 tt_027C VB settling after the output rise at {ENERGY_SLEW:g} ns and {ENERGY_LOAD:g} fF: "
              f"report {reported:.1f} ns, second simulation {simulated:.1f} ns")
    assert near(reported, simulated, TOLERANCE["settle"]), (reported, simulated)


def test_bbg_charge_equals_a_hand_calculation(energy_run, capsys):
    figures, _ = energy_run

    # Hand estimate: the BBG charges all of vb's extracted capacitance, to
    # every net, over VB's whole swing, from the edge on.
    capacitance = capacitance_between(NETLIST, "vb")
    swing = figures["final_body"] - figures["vb_start"]
    hand = capacitance * swing * TYPICAL.vdd * 1e15
    reported = body_row(BODY, ENERGY_SLEW, ENERGY_LOAD)["bbg_fj"]
    with capsys.disabled():
        print(f"\ninv_1 tt_027C BBG charge into VB on the output rise at {ENERGY_SLEW:g} ns and "
              f"{ENERGY_LOAD:g} fF: report {reported:.4f} fJ, hand {capacitance * 1e15:.4f} fF x "
              f"{swing:.4f} V x {TYPICAL.vdd:g} V = {hand:.4f} fJ, ratio {reported / hand:.3f}")
    assert near(reported, hand, TOLERANCE["body"]), (reported, hand)


# ------------------------------------------------------------------------------
# Interpolation at the bend
# ------------------------------------------------------------------------------

def test_output_fall_slew_at_the_bend_equals_the_interpolated_table(bend_run, capsys):
    figures, minutes = bend_run
    path = built(LIBRARY["ss_m40C"])
    slews, loads = liberty.read_indices(path)[CELL]
    table = liberty.read_tables(path)[(CELL, "Y", "A", "")]["fall_transition"]
    theirs = bilinear(table, slews, loads, BEND_SLEW, BEND_LOAD)
    ours = figures["fall_slew"] * 1e9

    with capsys.disabled():
        print(f"\ninv_1 ss_m40C output fall slew at {BEND_SLEW:g} ns and {BEND_LOAD:g} fF: "
              f"second simulation {ours:.1f} ns, interpolated Liberty {theirs:.1f} ns "
              f"(loads {', '.join(f'{l:g}' for l in loads)} fF), run {minutes:.2f} min")
    assert near(ours, theirs, TOLERANCE["slew"]), (ours, theirs)
