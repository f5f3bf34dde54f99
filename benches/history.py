# ==============================================================================
# history.py    Worst-history delays, static ratio and late derates
# ==============================================================================
#
# Each arc of the central GLBB cells is measured after its opposite edge and
# each interval, while VB still moves, and against the cell's static twin,
# as sections 7 and 8 of "safebody architecture" say. signoff runs it once a
# corner from the project's root with
# PYTHONPATH=src .venv/bin/python benches/history.py
# and by hand it takes --corner tt_027C or --corner ss_m40C.

import argparse
import csv
import io
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from safebody import characterise, functions, spice
from safebody.characterise import CharacteriseError
from safebody.views.liberty import read_indices, read_tables

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CELLS      = ("safebody__inv_1", "safebody__xor2_1", "safebody__xnor2_1", "safebody__gt1_1")
INTERVALS  = (0.0, 1e-6, 1e-5, 1e-4, 1e-3, 1e-2)   # s, from full levels to the measured edge
POINT      = characterise.SPECIFY_POINT            # (slew, load) indices of each corner's grid
BAND       = 0.02                                  # of VDD, around a driven net's rail
EDGE       = characterise.EDGE_NS * 1e-9           # s, the first input edge starts here
AFTER      = characterise.STEP_NS * 1e-9           # s, after the last edge, as the Liberty's runs
POINTS     = characterise.POINTS                   # tstep is the stop time over this
HALF       = characterise.DELAY_LEVEL              # of VDD, for delays

# Digits of wrdata's and the PWL's times. ngspice's default of nine steps
# 0.1 ns at 10 ms, 1% of inv_1's delay at tt_027C.
DIGITS     = 15

EXTRACTED  = Path("build/extracted")
LIBERTY    = "build/lib/safebody_{corner}.lib"
OUTPUT     = Path("build/history")
TWIN       = "{cell}_twin"
TWIN_PORT  = "{port}T"   # the twin's output nodes, beside the GLBB cell's


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner and header
# ------------------------------------------------------------------------------

def corner_of(argument):
    """The corner that signoff sets in the environment, or the one given by hand."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        if argument is None:
            raise BenchError("no corner: SIGNOFF_CORNER is not set and --corner was not given")
        if argument not in spice.CORNERS:
            raise BenchError(f"corner {argument} is not one of {', '.join(spice.CORNERS)}")
        return spice.CORNERS[argument]
    if argument is not None and argument != name:
        raise BenchError(f"--corner {argument} differs from SIGNOFF_CORNER {name}")
    try:
        corner = spice.Corner(name, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                              float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise BenchError(f"corner {name}: {missing.args[0]} is not set") from None
    except ValueError as error:
        raise BenchError(f"corner {name}: SIGNOFF_VDD or SIGNOFF_TEMP is not a number ({error})") from None
    if name not in characterise.GRIDS:
        raise BenchError(f"corner {name} has no Liberty grid; the grids are {', '.join(characterise.GRIDS)}")
    return corner


def header(corner, title):
    """signoff's models, options and temperature when it runs the bench, else the project's."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        return spice.header(corner, title=title)
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"SIGNOFF_HEADER {path} is missing")
    return f"* {title}\n.include {path.resolve()}\n"


def grid_point(corner):
    grid = characterise.GRIDS[corner.name]
    return grid.slews[POINT[0]], grid.loads[POINT[1]]


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

ELEMENT = re.compile(r"^([CR]\S*)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)


def subcircuit(text, cell):
    """Lines of CELL's subcircuit, .subckt to .ends, or None."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[:1] and lines[stop].split()[0].lower() == ".ends":
                    return lines[start:stop + 1]
            raise BenchError(f"{cell}: its subcircuit has no .ends")
    return None


def extracted(cell):
    """CELL's extracted subcircuit, from signoff's netlist when it holds it.

    signoff's netlist holds the bench's own cell; the others come from
    build/extracted, which `make extracted` writes with `signoff extract`.
    """
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        if not Path(path).is_file():
            raise BenchError(f"SIGNOFF_NETLIST {path} is missing")
        lines = subcircuit(Path(path).read_text(), cell)
        if lines:
            return lines
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"{cell}: netlist {path} is missing; run make extracted")
    lines = subcircuit(path.read_text(), cell)
    if not lines:
        raise BenchError(f"{cell}: {path} holds no subcircuit {cell}")
    return lines


@dataclass(frozen=True)
class Cell:
    name:      str
    ports:     tuple
    body:      str
    internal:  tuple     # nets inside the cell that are not ports or the body
    glbb:      str       # netlist texts
    twin:      str


def cell_netlists(name, lines):
    """The GLBB cell and its static twin, both with the extracted parasitics.

    The twin moves every nfet body to VSS and every pfet body to VDD, and
    drops the BBG, the devices with drain or source on the body net. The
    wiring capacitors on the body net go to VSS, since the pocket becomes the
    substrate, so the twin's outputs and inner nets keep the same load; a
    capacitor that ends up between VSS and VSS is dropped.
    """
    ports = tuple(lines[0].split()[2:])
    devices, others = [], []
    for line in lines[1:-1]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        device = characterise.DEVICE.match(stripped)
        if device:
            devices.append((line, device.groups()))
            continue
        element = ELEMENT.match(stripped)
        if not element:
            raise BenchError(f"{name}: cannot read the netlist line {stripped!r}")
        others.append((line, element.groups()))

    # body net
    bodies = {bulk for _, (_, drain, _, source, bulk, _) in devices if drain == bulk or source == bulk}
    bodies -= {"VDD", "VSS"}
    if len(bodies) != 1:
        raise BenchError(f"{name}: found {len(bodies)} body nets ({', '.join(sorted(bodies)) or 'none'}), not one")
    body = bodies.pop()

    # twin
    kept = []
    for line, (instance, drain, gate, source, bulk, model) in devices:
        if body in (drain, source):
            continue
        rail = "VSS" if "nfet" in model.lower() else "VDD"
        rest = line.strip().split()[6:]
        kept.append(" ".join([instance, drain, gate, source, rail, model] + rest))
    if len(kept) == len(devices):
        raise BenchError(f"{name}: no BBG device on {body}")
    for line, (element, first, second, rest) in others:
        first, second = ("VSS" if net == body else net for net in (first, second))
        if first != second:
            kept.append(f"{element} {first} {second} {rest}")
    twin = TWIN.format(cell=name)
    twin_lines = [f"* {twin}: static twin of the extracted {name}, written by benches/history.py",
                  f".subckt {twin} {' '.join(ports)}", *kept, f".ends {twin}"]

    nets = {net for _, (_, drain, gate, source, _, _) in devices for net in (drain, gate, source)}
    internal = tuple(sorted(nets - set(ports) - {body}))
    return Cell(name, ports, body, internal, "\n".join(lines) + "\n", "\n".join(twin_lines) + "\n")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _pwl(pairs):
    for (t0, _), (t1, _) in zip(pairs, pairs[1:]):
        if t1 <= t0:
            raise BenchError(f"input corners at {t0:.6g} s and {t1:.6g} s are out of order")
    return " ".join(f"{t:.{DIGITS}g} {v:.6g}" for t, v in pairs)


def held(level, vdd):
    """PWL corners of an input that stays at LEVEL."""
    return [(0.0, level * vdd), (1.0, level * vdd)]


def edges(start, levels, moments, ramp, vdd):
    """PWL corners of an input from level START through an edge at each moment."""
    pairs = [(0.0, start * vdd)]
    level = start
    for moment, target in zip(moments, levels):
        if moment > pairs[-1][0]:
            pairs.append((moment, level * vdd))
        pairs.append((moment + ramp, target * vdd))
        level = target
    return pairs


def cell_lines(cell, function, files, load_ff, twin):
    """Supplies, input sources and the GLBB cell, and its twin when asked, each with its load."""
    lines = [f".include {files['glbb'].resolve()}"]
    lines += [f".include {files['twin'].resolve()}"] if twin else []
    lines += ["VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    lines += [f"VIN_{pin} {pin} 0 DC 0 PWL(0 0 1 0)" for pin in function.inputs]
    lines += [f"XDUT {' '.join(cell.ports)} {cell.name}"]
    lines += [f"CL_{output} {output} 0 {load_ff * 1e-15:g}" for output in function.outputs]
    if twin:
        ports = [TWIN_PORT.format(port=p) if p in function.outputs else p for p in cell.ports]
        lines += [f"XTWIN {' '.join(ports)} {TWIN.format(cell=cell.name)}"]
        lines += [f"CL_{output}T {TWIN_PORT.format(port=output)} 0 {load_ff * 1e-15:g}"
                  for output in function.outputs]
    return lines


def control():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"set numdgt={DIGITS}"]


@dataclass(frozen=True)
class Run:
    """One transient of a deck, as its waveform file must show it."""
    name:   str       # arc and interval, for messages
    stop:   float     # s
    first:  dict      # input levels at 0 s, share of VDD
    last:   dict      # input levels at the stop


def transient(number, sources, stop, probes):
    lines = [f"alter @vin_{pin.lower()}[pwl] = [ {_pwl(pairs)} ]" for pin, pairs in sources.items()]
    lines += [f"tran {stop / POINTS:.{DIGITS}g} {stop:.{DIGITS}g}",
              f"wrdata run_{number:04d}.txt " + " ".join(probes),
              f'echo "done_{number:04d} = 1"']
    return lines


def settled_probes(cell, function):
    names = [f"v({p.lower()})" for p in function.inputs + function.outputs]
    names += [f"v({TWIN_PORT.format(port=o).lower()})" for o in function.outputs]
    return names + [f"v(xdut.{n.lower()})" for n in cell.internal] + [f"v(xdut.{cell.body.lower()})"]


def history_probes(cell, function):
    names = [f"v({p.lower()})" for p in function.inputs + function.outputs]
    return names + [f"v(xdut.{cell.body.lower()})"]


def settled_deck(cell, function, arcs, corner, files):
    """Each arc from the operating point of its first vector, GLBB and twin side by side."""
    slew, load = grid_point(corner)
    ramp = characterise.ramp_seconds(slew)
    stop = EDGE + ramp + AFTER
    probes = settled_probes(cell, function)
    lines = [f".option {characterise.TRANSIENT}"] + cell_lines(cell, function, files, load, True) + control()
    runs = []
    for number, arc in enumerate(arcs):
        before, after = arc.vectors()
        sources = {pin: edges(before[pin], [after[pin]], [EDGE], ramp, corner.vdd) if pin == arc.pin
                   else held(before[pin], corner.vdd) for pin in function.inputs}
        lines += transient(number, sources, stop, probes)
        runs.append(Run(f"arc {arc.label}, settled", stop, before, after))
    lines += ["quit", ".endc", ".end"]
    text = header(corner, f"{cell.name} settled and static twin at {corner.name}") + "\n".join(lines) + "\n"
    return text, runs


def history_runs(arcs):
    return [(arc, interval) for arc in arcs for interval in INTERVALS]


def history_deck(cell, function, arcs, full, corner, files):
    """Each arc after its opposite edge and each interval from full levels.

    A run starts settled in the arc's second vector; the pin goes back at
    EDGE and forward again at the arc's full-level time plus the interval.
    """
    slew, load = grid_point(corner)
    ramp = characterise.ramp_seconds(slew)
    probes = history_probes(cell, function)
    lines = [f".option {characterise.TRANSIENT}"] + cell_lines(cell, function, files, load, False) + control()
    runs = []
    for number, (arc, interval) in enumerate(history_runs(arcs)):
        before, after = arc.vectors()
        start = full[arc] + interval
        sources = {}
        for pin in function.inputs:
            if pin == arc.pin:
                sources[pin] = edges(after[pin], [before[pin], after[pin]], [EDGE, start], ramp, corner.vdd)
            else:
                sources[pin] = held(after[pin], corner.vdd)
        stop = start + ramp + AFTER
        lines += transient(number, sources, stop, probes)
        runs.append(Run(f"arc {arc.label}, interval {interval:g} s", stop, after, after))
    lines += ["quit", ".endc", ".end"]
    return header(corner, f"{cell.name} history at {corner.name}") + "\n".join(lines) + "\n", runs


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def waveform(path, probes, run, vdd, where):
    """Columns of one run's wrdata file, which must end at its stop with its inputs."""
    try:
        return characterise.read_run(path, probes, where, run.stop, run.first, run.last, vdd)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None


def crossing(columns, probe, direction, after, vdd, where):
    try:
        return characterise.crossing(columns["time"], columns[probe], HALF * vdd, direction, after,
                                     f"{where}, {probe}")
    except CharacteriseError as error:
        raise BenchError(str(error)) from None


def delay(columns, arc, output, start, vdd, where):
    """50% of the pin's edge from START to 50% of OUTPUT's edge after it."""
    t_in = crossing(columns, f"v({arc.pin.lower()})", arc.edge, start, vdd, where)
    t_out = crossing(columns, output, arc.output_edge, start, vdd, where)
    return t_out - t_in


def full_level(columns, nets, vdd, start, where, band=BAND):
    """Time from which every driven net of NETS stays at its full level, and that net.

    A net that ends at a rail is driven there and could swing the whole
    supply, so it is at its full level once it stays within BAND of VDD of
    that rail. A net that ends between the rails lies inside a series stack
    whose devices are off; it has no full level and follows VB, so it is left
    out, as VB is. The first net must be the output, which must end at a rail.
    """
    times = columns["time"]
    latest, decider = start, None
    limit = band * vdd
    for number, net in enumerate(nets):
        values = columns[net]
        final = values[-1]
        rail = vdd if final > vdd / 2 else 0.0
        if abs(final - rail) > limit:
            if number == 0:
                raise BenchError(f"{where}: {net} ends at {final:.4f} V, not within {band:.0%} of VDD of a rail")
            continue
        outside = [i for i, v in enumerate(values) if abs(v - rail) > limit]
        if not outside:
            continue
        i = outside[-1]
        d0, d1 = abs(values[i] - rail), abs(values[i + 1] - rail)
        arrival = times[i] + (d0 - limit) / (d0 - d1) * (times[i + 1] - times[i])
        if arrival > latest:
            latest, decider = arrival, net
    return latest, decider


def value_at(columns, probe, moment):
    return characterise.value_at(columns["time"], columns[probe], moment)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass
class ArcResult:
    cell:      str
    arc:       characterise.Arc
    liberty:   float                 # s, settled, from the Liberty table
    settled:   float | None = None   # s, settled, from this bench's run
    twin:      float | None = None   # s, the static twin's, settled
    full:      float | None = None   # s, from the opposite edge to full levels
    decider:   str | None = None     # the net that reached its full level last
    history:   dict = field(default_factory=dict)    # interval -> s
    body:      dict = field(default_factory=dict)    # interval -> VB at the measured edge

    @property
    def worst(self):
        if not self.history:
            raise BenchError(f"{self.cell} arc {self.arc.label}: no history delay")
        return max(self.history.values())

    @property
    def worst_interval(self):
        return min(i for i, d in self.history.items() if d == self.worst)


def static_ratio(results):
    """Greatest worst-history delay over the static twin's delay, and its arc."""
    if not results:
        raise BenchError("no arc to take the static ratio from")
    for result in results:
        if not result.twin or result.twin <= 0:
            raise BenchError(f"{result.cell} arc {result.arc.label}: the twin's delay is {result.twin}")
    worst = max(results, key=lambda r: r.worst / r.twin)
    return worst.worst / worst.twin, worst


def derates(results):
    """Late derate of each cell and input edge, never below 1.

    It is the greatest, over the cell's arcs whose input makes that edge, of
    the worst-history delay over the Liberty delay of the same arc. OpenSTA
    applies a -rise or -fall cell-delay derate by the arc's input edge, not
    its output edge, so an inverting arc's output fall is derated as a rise.
    """
    found = {}
    for result in results:
        if result.liberty <= 0:
            raise BenchError(f"{result.cell} arc {result.arc.label}: the Liberty delay is {result.liberty}")
        key = (result.cell, result.arc.edge)
        found[key] = max(found.get(key, 1.0), result.worst / result.liberty)
    return found


LIBERTY_TABLE = {"rise": "cell_rise", "fall": "cell_fall"}


def liberty_delay(path, cell, arc, corner):
    """The settled Liberty delay of ARC at the bench's grid point, in s.

    A cell may have load points of its own, so the point is found by its
    slew and load in that cell's template.
    """
    where = f"{cell} arc {arc.label} at {corner.name}"
    path = Path(path)
    try:
        tables = read_tables(path)
        indices = read_indices(path).get(cell)
    except ValueError as error:
        raise BenchError(f"{where}: {error}") from None
    slew, load = grid_point(corner)
    if not indices:
        raise BenchError(f"{where}: {path} gives {cell} no readable delay template")
    found = [[i for i, value in enumerate(index) if math.isclose(value, wanted)]
             for index, wanted in zip(indices, (slew, load))]
    if not found[0] or not found[1]:
        raise BenchError(f"{where}: {path}'s indices for {cell} hold no grid point at {slew:g} ns and {load:g} fF")
    s, l = found[0][0], found[1][0]
    group = tables.get((cell, arc.output, arc.pin, arc.when))
    if group is None:
        raise BenchError(f"{where}: {path} has no timing group of {arc.pin} to {arc.output} "
                         f"when {arc.when or 'always'}")
    table = group.get(LIBERTY_TABLE[arc.output_edge])
    try:
        value = table[s][l]
    except (TypeError, IndexError):
        raise BenchError(f"{where}: {path} has no {LIBERTY_TABLE[arc.output_edge]} value at "
                         f"{slew:g} ns and {load:g} fF") from None
    if not value > 0:
        raise BenchError(f"{where}: {path} gives a delay of {value} ns")
    return value * 1e-9


# ------------------------------------------------------------------------------
# One cell at one corner
# ------------------------------------------------------------------------------

def opposite(arc):
    flip = {"rise": "fall", "fall": "rise"}
    return characterise.Arc(arc.pin, flip[arc.edge], arc.side, arc.output, flip[arc.output_edge])


def run_spice(text, folder, runs, probes, vdd, where, figures=()):
    """Run a deck of transients and return the figures it prints, FIGURES among
    them; a failure names the first run without its waveform. A run whose stop
    ngspice computes (stop None) is judged by its file alone."""
    try:
        return spice.run(text, folder, [f"done_{n:04d}" for n in range(len(runs))] + list(figures))
    except spice.SpiceError as error:
        for number, run in enumerate(runs):
            path = Path(folder) / f"run_{number:04d}.txt"
            try:
                if run.stop is None and not path.is_file():
                    raise BenchError(f"no {path.name}")
                if run.stop is not None:
                    waveform(path, probes, run, vdd, where)
            except BenchError:
                raise BenchError(f"{where}, {run.name}: {error}") from None
        raise BenchError(f"{where}, after its last run: {error}") from None


def read_settled(folder, cell, function, arcs, runs, corner, results):
    """Settled and twin delays of each arc, and the full-level time after each opposite edge.

    The settled run of an arc starts where the history runs of its opposite
    arc start, and makes the same edge, so it gives their full-level time.
    """
    slew, _ = grid_point(corner)
    probes = settled_probes(cell, function)
    nets = [f"v(xdut.{n.lower()})" for n in cell.internal]
    full = {}
    for number, arc in enumerate(arcs):
        where = f"{cell.name} arc {arc.label} at {corner.name}, settled"
        columns = waveform(Path(folder) / f"run_{number:04d}.txt", probes, runs[number], corner.vdd, where)
        output = f"v({arc.output.lower()})"
        twin = f"v({TWIN_PORT.format(port=arc.output).lower()})"
        results[arc].settled = delay(columns, arc, output, EDGE, corner.vdd, where)
        results[arc].twin = delay(columns, arc, twin, EDGE, corner.vdd, where + ", twin")
        moment, decider = full_level(columns, [output] + nets, corner.vdd, EDGE + characterise.ramp_seconds(slew), where)
        full[opposite(arc)] = moment
        results[opposite(arc)].full = moment - EDGE
        results[opposite(arc)].decider = decider
    return full


def read_history(folder, cell, function, arcs, runs, full, corner, results):
    """Delay of each arc after each interval, and VB as its edge starts."""
    probes = history_probes(cell, function)
    vdd = corner.vdd
    for number, (arc, interval) in enumerate(history_runs(arcs)):
        where = f"{cell.name} arc {arc.label} at {corner.name}, interval {interval:g} s"
        columns = waveform(Path(folder) / f"run_{number:04d}.txt", probes, runs[number], vdd, where)
        start = full[arc] + interval
        output = f"v({arc.output.lower()})"

        # The output must have made the opposite edge as in the settled run; at
        # the interval 0 it sits on the band's edge, so twice the band is allowed.
        level = value_at(columns, output, start)
        expected = vdd if arc.output_edge == "fall" else 0.0
        if abs(level - expected) > 2 * BAND * vdd:
            raise BenchError(f"{where}: {output} is at {level:.4f} V when the measured edge starts, "
                             f"not at its full level {expected:g} V")

        results[arc].history[interval] = delay(columns, arc, output, start, vdd, where)
        results[arc].body[interval] = value_at(columns, f"v(xdut.{cell.body.lower()})", start)


def measure_cell(name, corner, folder, liberty_path):
    """Every arc of one cell at one corner: Liberty, settled, twin and history delays."""
    function = functions.function_of(characterise.family_of(name))
    if function is None:
        raise BenchError(f"{name} has no logic function, so no arcs")
    arcs = characterise.arcs_of(function)
    where = f"{name} at {corner.name}"
    results = {arc: ArcResult(name, arc, liberty_delay(liberty_path, name, arc, corner)) for arc in arcs}

    # netlists
    cell = cell_netlists(name, extracted(name))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = {"glbb": folder / f"{name}.spice", "twin": folder / f"{TWIN.format(cell=name)}.spice"}
    files["glbb"].write_text(cell.glbb)
    files["twin"].write_text(cell.twin)

    # settled runs, twin beside
    text, runs = settled_deck(cell, function, arcs, corner, files)
    run_spice(text, folder / "settled", runs, settled_probes(cell, function), corner.vdd, where)
    full = read_settled(folder / "settled", cell, function, arcs, runs, corner, results)

    # history runs
    text, runs = history_deck(cell, function, arcs, full, corner, files)
    run_spice(text, folder / "history", runs, history_probes(cell, function), corner.vdd, where)
    read_history(folder / "history", cell, function, arcs, runs, full, corner, results)
    return list(results.values())


def measure(cells, corner, folder, liberty_path):
    """Every cell at one corner, one worker a cell, over the allowed cores."""
    with ThreadPoolExecutor(max_workers=spice.workers(len(cells))) as pool:
        jobs = [pool.submit(measure_cell, cell, corner, Path(folder) / cell, liberty_path) for cell in cells]
        try:
            results = []
            for job in jobs:
                results += job.result()
        except BaseException:
            for job in jobs:
                job.cancel()
            raise
    return results


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def interval_name(interval):
    return f"{interval * 1e6:g}us"


def csv_text(results, corner):
    buffer = io.StringIO()
    buffer.write(f"# History delays of every arc at {corner.name}, ns; written by benches/history.py\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["cell", "pin", "edge", "when", "output", "output_edge", "liberty_ns", "settled_ns",
                     "twin_ns", "full_ns", "full_net"]
                    + [f"after_{interval_name(i)}_ns" for i in INTERVALS]
                    + [f"vb_at_{interval_name(i)}_v" for i in INTERVALS]
                    + ["worst_history_ns", "worst_interval_us", "history_over_twin", "history_over_liberty"])
    for r in results:
        a = r.arc
        writer.writerow([r.cell, a.pin, a.edge, a.when, a.output, a.output_edge, f"{r.liberty * 1e9:.6g}",
                         f"{r.settled * 1e9:.6g}", f"{r.twin * 1e9:.6g}", f"{r.full * 1e9:.6g}", r.decider or ""]
                        + [f"{r.history[i] * 1e9:.6g}" for i in INTERVALS]
                        + [f"{r.body[i]:.4f}" for i in INTERVALS]
                        + [f"{r.worst * 1e9:.6g}", f"{r.worst_interval * 1e6:g}", f"{r.worst / r.twin:.4f}",
                           f"{r.worst / r.liberty:.4f}"])
    return buffer.getvalue()


def rounded_up(value, places=4):
    """VALUE to PLACES decimals, never below it."""
    return math.ceil(value * 10 ** places - 1e-9) / 10 ** places


def derate_text(found, corner):
    library = f"{characterise.LIBRARY}_{corner.name}"
    lines = [f"# Late cell derates at {corner.name} from the history bench; written by benches/history.py"]
    for (cell, edge), value in sorted(found.items()):
        lines.append(f"set_timing_derate -late -cell_delay -{edge} {rounded_up(value):.4f} "
                     f"[get_lib_cells {library}/{cell}]")
    return "\n".join(lines) + "\n"


def write(path, text):
    """Write through a temporary file, so a reader never sees half of it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst-history delays, static ratio and late derates")
    parser.add_argument("--corner", help="corner when signoff does not set SIGNOFF_CORNER")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    try:
        corner = corner_of(arguments.corner)
        folder = Path(os.environ.get("SIGNOFF_DIR") or OUTPUT / "runs" / corner.name)
        outputs = (OUTPUT / f"derate_{corner.name}.tcl", OUTPUT / f"history_{corner.name}.csv")

        # A failed run leaves no derates, so static timing cannot read stale ones.
        for path in outputs:
            path.unlink(missing_ok=True)

        results = measure(CELLS, corner, folder, LIBERTY.format(corner=corner.name))
        ratio, worst = static_ratio(results)
        found = derates(results)
        write(outputs[0], derate_text(found, corner))
        write(outputs[1], csv_text(results, corner))
    except (BenchError, spice.SpiceError) as error:
        print(f"history: {error}", file=sys.stderr)
        return 1

    slew, load = grid_point(corner)
    print(f"history at {corner.name}, {slew:g} ns slew and {load:g} fF load, "
          f"{(time.monotonic() - began) / 60:.2f} minutes on {spice.workers(len(CELLS))} workers")
    print(f"greatest ratio: {worst.cell} arc {worst.arc.label}, {worst.worst * 1e9:.4g} ns "
          f"after {interval_name(worst.worst_interval)} against the twin's {worst.twin * 1e9:.4g} ns")
    for (cell, edge), value in sorted(found.items()):
        print(f"derate {cell} {edge}: {rounded_up(value):.4f}")
    print(f"wrote {outputs[0]} and {outputs[1]}")
    print(f"static_ratio = {ratio:.4f}")
    print(f"derate_max = {rounded_up(max(found.values())):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
