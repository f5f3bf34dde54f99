# ==============================================================================
# path.py    Critical path of the comparator against static timing
# ==============================================================================
#
# The cells of the comparator's worst path are simulated from their extracted
# netlists, settled and driven back to back, against OpenSTA's arrivals
# without and with the late derates, as section 9 of "safebody architecture"
# says. Run it from the project's root with
# PYTHONPATH=src .venv/bin/python benches/path.py
# for ss_m40C, or with --corner tt_027C, and --timing for another folder of
# OpenSTA's paths.

import argparse
import csv
import io
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from safebody import characterise, functions, scripts, spice

history = scripts.load(Path(__file__).with_name("history.py"))

BenchError = history.BenchError

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CORNER     = "ss_m40C"                           # the corner of section 9
TIMING     = Path("build/block/timing")          # {corner}.{mode}.json, from block/timing.py
OUTPUT     = Path("build/path")
MODES      = ("plain", "derated")
TOLERANCE  = 0.10                                # settled delay against the plain arrival
HOLD       = characterise.STEP_NS * 1e-9         # s, inputs held before the first edge
AFTER      = history.AFTER                       # s, after the last edge
INTERVALS  = history.INTERVALS                   # s, from full level to the measured edge
BAND       = history.BAND                        # of VDD, the output's full level
EDGES      = ("rise", "fall")

# ngspice's meas keeps seven digits of the full-level time, 1 ns at 8 ms,
# against the bench's own from the same rows.
AGREEMENT  = 1e-6

# The measured edge's 50% point, placed by ngspice's own arithmetic, must sit
# half a ramp after ngspice's full level plus the interval, within this share
# of the ramp.
PLACEMENT  = 0.01

# OpenSTA keeps each delay and arrival as a single-precision float, whose step
# at an arrival of 320,000 ns is 0.04 ns, and its reports round each figure to
# three decimals, so an arrival may sit that much before the previous one
# plus the delay.
ROUNDING   = 0.01                                # ns, the reports' decimals
SINGLE     = 2.0 ** -22                          # two steps of a float's 24-bit significand

PATH_KEYS  = ("corner", "derated", "startpoint", "start_edge", "endpoint", "input_slew_ns",
              "output_load_ff", "arrival_ns", "stages")
STAGE_KEYS = ("instance", "cell", "input", "output", "input_edge", "output_edge", "input_slew_ns",
              "output_slew_ns", "load_ff", "next_pin_ff", "delay_ns", "arrival_ns")


# ------------------------------------------------------------------------------
# OpenSTA's paths
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    instance:    str
    cell:        str
    arc:         characterise.Arc   # switching pin, side inputs and both edges
    load_ff:     float              # the output net's, every pin and the wire
    pin_ff:      float              # Liberty's of the next pin, or the port's load
    delay_ns:    float              # OpenSTA's cell delay
    arrival_ns:  float

    @property
    def added_ff(self):
        """Load beside the next pin: wire and pins off the path."""
        return self.load_ff - self.pin_ff


@dataclass(frozen=True)
class TimingPath:
    source:      Path
    corner:      str
    derated:     bool
    startpoint:  str
    start_edge:  str
    endpoint:    str
    slew_ns:     float
    port_ff:     float
    arrival_ns:  float
    stages:      tuple

    @property
    def end_edge(self):
        return self.stages[-1].arc.output_edge

    @property
    def circuit(self):
        """What the simulated chain depends on; two paths with the same share a chain."""
        return (self.slew_ns, tuple((s.instance, s.cell, s.arc, s.load_ff, s.pin_ff) for s in self.stages))

    @property
    def label(self):
        return f"{self.startpoint} {self.start_edge} to {self.endpoint} {self.end_edge}"


def stage_arc(function, pin, edge, output, output_edge, where):
    """The one arc in which PIN's EDGE moves OUTPUT by OUTPUT_EDGE, with its side inputs."""
    found = [arc for arc in characterise.arcs_of(function)
             if (arc.pin, arc.edge, arc.output, arc.output_edge) == (pin, edge, output, output_edge)]
    if not found:
        raise BenchError(f"{where}: no side input value makes {output} {output_edge} when {pin} makes a {edge}")
    if len(found) > 1:
        sides = " and ".join(arc.when for arc in found)
        raise BenchError(f"{where}: {output} makes a {output_edge} when {pin} makes a {edge} with {sides}, "
                         f"so the side inputs are not fixed")
    return found[0]


def _number(record, key, where, least=0.0):
    """RECORD's KEY as a finite number, not below LEAST."""
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where}: {key} is {value!r}, not a number")
    if value < least:
        raise BenchError(f"{where}: {key} is {value}, below {least:g}")
    return float(value)


def _edge(record, key, where):
    if record[key] not in EDGES:
        raise BenchError(f"{where}: {key} is {record[key]!r}, not rise or fall")
    return record[key]


def _keys(record, keys, where):
    if not isinstance(record, dict):
        raise BenchError(f"{where} is not a JSON object")
    missing = [key for key in keys if key not in record]
    if missing:
        raise BenchError(f"{where} has no {', '.join(missing)}")


def read_stage(record, number, where):
    where = f"{where} stage {number}"
    _keys(record, STAGE_KEYS, where)
    cell = record["cell"]
    try:
        function = functions.function_of(characterise.family_of(str(cell)))
    except KeyError:
        function = None
    if function is None:
        raise BenchError(f"{where}: cell {cell!r} has no logic function")
    if record["input"] not in function.inputs or record["output"] not in function.outputs:
        raise BenchError(f"{where}: {cell} has no arc from {record['input']!r} to {record['output']!r}")
    where = f"{where} {record['instance']} ({cell})"
    arc = stage_arc(function, record["input"], _edge(record, "input_edge", where), record["output"],
                    _edge(record, "output_edge", where), where)
    for key in ("input_slew_ns", "output_slew_ns"):
        _number(record, key, where)
    stage = Stage(str(record["instance"]), cell, arc, _number(record, "load_ff", where),
                  _number(record, "next_pin_ff", where), _number(record, "delay_ns", where, -math.inf),
                  _number(record, "arrival_ns", where))
    if stage.added_ff < 0:
        raise BenchError(f"{where}: load_ff {stage.load_ff} is below next_pin_ff {stage.pin_ff}")
    return stage


def read_path(source, corner, derated):
    """OpenSTA's worst path of one mode, checked against the cells' functions."""
    source = Path(source)
    where = str(source)
    if not source.is_file():
        raise BenchError(f"{where} is missing; run the block's static timing")
    try:
        record = json.loads(source.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise BenchError(f"{where} is not JSON: {error}") from None
    _keys(record, PATH_KEYS, where)
    if record["corner"] != corner:
        raise BenchError(f"{where}: corner is {record['corner']!r}, not {corner}")
    if record["derated"] is not derated:
        raise BenchError(f"{where}: derated is {record['derated']!r}, not {derated}")
    if not isinstance(record["stages"], list) or not record["stages"]:
        raise BenchError(f"{where}: stages is not a list of one stage or more")
    stages = tuple(read_stage(stage, number, where) for number, stage in enumerate(record["stages"], 1))
    path = TimingPath(source, corner, derated, str(record["startpoint"]), _edge(record, "start_edge", where),
                      str(record["endpoint"]), _number(record, "input_slew_ns", where),
                      _number(record, "output_load_ff", where), _number(record, "arrival_ns", where), stages)
    check_chain(path)
    return path


def rounding(arrival_ns):
    """How far OpenSTA's rounding may put ARRIVAL_NS before its exact sum."""
    return ROUNDING + SINGLE * abs(arrival_ns)


def check_chain(path):
    """Each stage's input edge is the previous output's, and the figures follow each other."""
    where = str(path.source)
    if path.slew_ns <= 0 or path.arrival_ns <= 0:
        raise BenchError(f"{where}: input_slew_ns and arrival_ns must be above 0")
    edge, arrival = path.start_edge, 0.0
    for number, stage in enumerate(path.stages, 1):
        if stage.arc.edge != edge:
            source = "start_edge" if number == 1 else f"stage {number - 1}'s output_edge"
            raise BenchError(f"{where} stage {number} {stage.instance}: input_edge {stage.arc.edge} "
                             f"does not follow {source} {edge}")
        if stage.arrival_ns < arrival + stage.delay_ns - rounding(stage.arrival_ns):
            raise BenchError(f"{where} stage {number} {stage.instance}: arrival_ns {stage.arrival_ns} is "
                             f"before the previous arrival {arrival} plus delay_ns {stage.delay_ns}")
        edge, arrival = stage.arc.output_edge, stage.arrival_ns
    if path.arrival_ns < arrival - rounding(path.arrival_ns):
        raise BenchError(f"{where}: arrival_ns {path.arrival_ns} is before the last stage's {arrival}")
    if not math.isclose(path.stages[-1].pin_ff, path.port_ff, rel_tol=1e-6):
        raise BenchError(f"{where}: the last stage's next_pin_ff {path.stages[-1].pin_ff} is not "
                         f"output_load_ff {path.port_ff}")


def read_paths(folder, corner):
    """The plain and derated worst paths of CORNER from FOLDER."""
    return [read_path(Path(folder) / f"{corner}.{mode}.json", corner, mode == "derated") for mode in MODES]


def chains_of(plain, derated):
    """Paths to simulate by chain name: the plain one, and the derated one when it differs."""
    chains = {"plain": plain}
    if derated.circuit != plain.circuit:
        chains["derated"] = derated
    return chains


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

def net(chain, number):
    """Net NUMBER of a chain: 0 is the path's input, then each stage's output."""
    return f"{chain}_{number}"


def levels(path):
    """The path input's levels before and after the measured edge, share of VDD."""
    return (0, 1) if path.start_edge == "rise" else (1, 0)


def chain_lines(name, path, cells):
    """The path's cells in a chain, each side input on a rail and each output loaded.

    The next cell's own input stands for its Liberty pin capacitance, so each
    output carries a capacitor of the rest of OpenSTA's load on its net. The
    last output has no cell behind it and carries the whole load, the port's
    too. Wire resistance is left out.
    """
    lines = [f"VIN_{net(name, 0)} {net(name, 0)} 0 DC 0 PWL(0 0 1 0)"]
    for number, stage in enumerate(path.stages, 1):
        side = dict(stage.arc.side)
        nodes = []
        for port in cells[stage.cell].ports:
            if port == stage.arc.pin:
                nodes.append(net(name, number - 1))
            elif port == stage.arc.output:
                nodes.append(net(name, number))
            elif port in side:
                nodes.append("VDD" if side[port] else "VSS")
            elif port in ("VDD", "VSS"):
                nodes.append(port)
            else:
                raise BenchError(f"{path.source} stage {number}: port {port} of the extracted {stage.cell} "
                                 f"is not in its function")
        lines.append(f"X{name}_{number} {' '.join(nodes)} {stage.cell}")
        load = stage.load_ff if number == len(path.stages) else stage.added_ff
        if load > 0:
            lines.append(f"C{name}_{number} {net(name, number)} 0 {load * 1e-15:.6g}")
    return lines


def circuit_lines(chains, cells, files):
    lines = [f".option {characterise.TRANSIENT}"]
    lines += [f".include {files[cell].resolve()}" for cell in sorted(files)]
    lines += ["VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for name, path in chains.items():
        lines += chain_lines(name, path, cells)
    return lines + history.control()


def probes_of(chains):
    return [f"v({net(name, n)})" for name, path in chains.items() for n in range(len(path.stages) + 1)]


def write_netlists(chains, folder):
    """Each cell's extracted subcircuit in FOLDER, and its ports."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells, files = {}, {}
    for name in sorted({stage.cell for path in chains.values() for stage in path.stages}):
        cells[name] = history.cell_netlists(name, history.extracted(name))
        files[name] = folder / f"{name}.spice"
        files[name].write_text(cells[name].glbb)
    return cells, files


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def ramp(path):
    return characterise.ramp_seconds(path.slew_ns)


def settled_deck(chains, cells, files, corner):
    """Every chain's input held for HOLD from its operating point, then the measured edge."""
    vdd = corner.vdd
    stop = HOLD + max(ramp(p) for p in chains.values()) + AFTER
    sources, first, last = {}, {}, {}
    for name, path in chains.items():
        before, after = levels(path)
        sources[net(name, 0)] = history.edges(before, [after], [HOLD], ramp(path), vdd)
        first[net(name, 0)], last[net(name, 0)] = before, after
    lines = circuit_lines(chains, cells, files)
    lines += history.transient(0, sources, stop, probes_of(chains))
    lines += ["quit", ".endc", ".end"]
    text = history.header(corner, f"critical path settled at {corner.name}") + "\n".join(lines) + "\n"
    return text, [history.Run("settled", stop, first, last)], []


def full_name(chain):
    return f"full_{chain}"


def stop_name(number):
    return f"stop_{number:04d}"


def back_to_back_deck(chains, cells, files, corner):
    """The opposite edge first, then the measured edge after each interval from full level.

    ngspice finds each chain's full level after the opposite edge with meas
    and places the measured edge from it. The edge's corners are vectors,
    since a number written into a command keeps only six digits, which is
    100 ns at 20 ms.
    """
    vdd = corner.vdd
    probes = probes_of(chains)
    lines = circuit_lines(chains, cells, files)

    # opposite edge
    stop = HOLD + max(ramp(p) for p in chains.values()) + AFTER
    sources, first, last = {}, {}, {}
    for name, path in chains.items():
        before, after = levels(path)
        sources[net(name, 0)] = history.edges(after, [before], [HOLD], ramp(path), vdd)
        first[net(name, 0)], last[net(name, 0)] = after, before
    lines += history.transient(0, sources, stop, probes)
    runs = [history.Run("opposite edge", stop, first, last)]

    # full levels, and the measured edge's corners as a shape and the times that move
    for name, path in chains.items():
        before, after = levels(path)
        rising = path.end_edge == "fall"
        level = (1 - BAND) * vdd if rising else BAND * vdd
        output = f"v({net(name, len(path.stages))})"
        lines.append(f"meas tran {full_name(name)} when {output}={level:.6g} {'rise' if rising else 'fall'}=last")
        r, high, low = ramp(path), after * vdd, before * vdd
        shape = [0.0, high, HOLD, high, HOLD + r, low, 0.0, low, r, high]
        moves = [0, 0, 0, 0, 0, 0, 1, 0, 1, 0]
        lines.append(f"compose shape_{name} values " + " ".join(f"{v:.{history.DIGITS}g}" for v in shape))
        lines.append(f"compose moves_{name} values " + " ".join(str(m) for m in moves))
    lines.append('set base = "$curplot"')

    # measured edge after each interval
    for number, interval in enumerate(INTERVALS, 1):
        lines += ["setplot $base", f"let ends = vector({len(chains)})"]
        for index, name in enumerate(chains):
            lines.append(f"let pwl_{name} = shape_{name} + moves_{name} * ({full_name(name)} + {interval!r})")
            lines.append(f"let ends[{index}] = pwl_{name}[8]")
            lines.append(f"alter @vin_{net(name, 0)}[pwl] = pwl_{name}")
        lines += [f"let stop = vecmax(ends) + {AFTER!r}", 'set stop = "$&stop"',
                  f"let step = stop / {history.POINTS}", 'set step = "$&step"',
                  "tran $step $stop",
                  f"wrdata run_{number:04d}.txt " + " ".join(probes),
                  f'echo "{stop_name(number)} = $stop"',
                  f'echo "done_{number:04d} = 1"']
        runs.append(history.Run(f"interval {interval:g} s", None, first, first))
    lines += ["quit", ".endc", ".end"]
    text = history.header(corner, f"critical path back to back at {corner.name}") + "\n".join(lines) + "\n"
    figures = [full_name(name) for name in chains] + [stop_name(n) for n in range(1, len(INTERVALS) + 1)]
    return text, runs, figures


def run_deck(text, folder, runs, figures, probes, vdd, where):
    """Run a deck through the history bench's runner; its minutes and figures."""
    began = time.monotonic()
    found = history.run_spice(text, folder, runs, probes, vdd, where, figures)
    return (time.monotonic() - began) / 60, found


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def stage_delays(columns, name, path, start, vdd, where):
    """Each stage's delay, 50% to 50%, of the edge that enters the chain after START."""
    edge = history.crossing(columns, f"v({net(name, 0)})", path.start_edge, start, vdd, where)
    delays, previous = [], edge
    for number, stage in enumerate(path.stages, 1):
        moment = history.crossing(columns, f"v({net(name, number)})", stage.arc.output_edge, start, vdd, where)
        delays.append(moment - previous)
        previous = moment
    return edge, delays


@dataclass
class ChainResult:
    path:      TimingPath
    settled:   list = None                            # s, each stage's delay
    full:      float = None                           # s, full level after the opposite edge
    back:      dict = field(default_factory=dict)     # interval -> each stage's delay, s

    @property
    def settled_total(self):
        return sum(self.settled)

    def total(self, interval):
        return sum(self.back[interval])


def read_settled(folder, chains, runs, vdd, where, results):
    probes = probes_of(chains)
    columns = history.waveform(Path(folder) / "run_0000.txt", probes, runs[0], vdd, f"{where}, settled")
    for name, path in chains.items():
        _, results[name].settled = stage_delays(columns, name, path, HOLD, vdd, f"{where}, settled, {name} path")


def read_back_to_back(folder, chains, runs, figures, vdd, where, results):
    """Each chain's full level, then its delays after each interval."""
    probes = probes_of(chains)
    folder = Path(folder)

    # full level after the opposite edge, the bench's own against ngspice's
    columns = history.waveform(folder / "run_0000.txt", probes, runs[0], vdd, f"{where}, {runs[0].name}")
    for name, path in chains.items():
        output = f"v({net(name, len(path.stages))})"
        full, _ = history.full_level(columns, [output], vdd, HOLD + ramp(path), f"{where}, {name} path")
        if abs(full - figures[full_name(name)]) > AGREEMENT * full:
            raise BenchError(f"{where}, {name} path: ngspice's full level at {figures[full_name(name)]:.7g} s "
                             f"is not the bench's {full:.7g} s")
        results[name].full = full

    # measured edge after each interval
    for number, interval in enumerate(INTERVALS, 1):
        run = history.Run(runs[number].name, figures[stop_name(number)], runs[number].first, runs[number].last)
        label = f"{where}, {run.name}"
        columns = history.waveform(folder / f"run_{number:04d}.txt", probes, run, vdd, label)
        for name, path in chains.items():
            start = figures[full_name(name)] + interval
            output = f"v({net(name, len(path.stages))})"

            # The output must sit at its full level as the edge starts; at the
            # interval 0 it is on the band's edge, so twice the band is allowed.
            level = history.value_at(columns, output, start)
            expected = 0.0 if path.end_edge == "rise" else vdd
            if abs(level - expected) > 2 * BAND * vdd:
                raise BenchError(f"{label}, {name} path: {output} is at {level:.4f} V when the measured edge "
                                 f"starts, not at its full level {expected:g} V")

            edge, delays = stage_delays(columns, name, path, start, vdd, f"{label}, {name} path")
            if abs(edge - (start + ramp(path) / 2)) > PLACEMENT * ramp(path):
                raise BenchError(f"{label}, {name} path: the input crosses 50% at {edge:.9g} s, not half a "
                                 f"ramp after {start:.9g} s")
            results[name].back[interval] = delays


def worst_interval(totals):
    """Interval of the greatest delay in TOTALS (interval to s), the shortest of equals."""
    if not totals:
        raise BenchError("no back-to-back delay to take the greatest from")
    greatest = max(totals.values())
    return min(interval for interval, total in totals.items() if total == greatest)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

@dataclass
class Measurement:
    chains:   dict                                # chain name -> TimingPath
    results:  dict                                # chain name -> ChainResult
    minutes:  dict = field(default_factory=dict)  # deck -> minutes on one core

    def chain(self, mode):
        return "derated" if mode == "derated" and "derated" in self.chains else "plain"


def measure(chains, corner, folder):
    """Both decks over the allowed cores, one ngspice thread each."""
    folder = Path(folder)
    cells, files = write_netlists(chains, folder)
    vdd = corner.vdd
    where = f"critical path at {corner.name}"
    decks = {"settled": settled_deck(chains, cells, files, corner),
             "back_to_back": back_to_back_deck(chains, cells, files, corner)}
    results = {name: ChainResult(path) for name, path in chains.items()}
    measurement = Measurement(chains, results)

    with ThreadPoolExecutor(max_workers=spice.workers(len(decks))) as pool:
        jobs = {mode: pool.submit(run_deck, text, folder / mode, runs, figures, probes_of(chains), vdd,
                                  f"{where}, {mode.replace('_', ' ')}")
                for mode, (text, runs, figures) in decks.items()}
        try:
            found = {mode: job.result() for mode, job in jobs.items()}
        except BaseException:
            for job in jobs.values():
                job.cancel()
            raise

    for mode, (minutes, _) in found.items():
        measurement.minutes[mode] = minutes
    read_settled(folder / "settled", chains, decks["settled"][1], vdd, where, results)
    read_back_to_back(folder / "back_to_back", chains, decks["back_to_back"][1], found["back_to_back"][1],
                      vdd, f"{where}, back to back", results)
    return measurement


def within_settled(simulated_ns, arrival_ns):
    """The settled delay lies within TOLERANCE of OpenSTA's arrival without derate."""
    return abs(simulated_ns - arrival_ns) <= TOLERANCE * arrival_ns


def within_derated(worst_ns, arrival_ns):
    """The worst back-to-back delay does not exceed OpenSTA's arrival with the derates."""
    return worst_ns <= arrival_ns


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def csv_text(measurement, paths, corner):
    """Stage by stage, OpenSTA's delay of each mode's path beside the simulated ones."""
    buffer = io.StringIO()
    buffer.write(f"# Critical path at {corner.name} stage by stage, ns; written by benches/path.py\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["path", "stage", "instance", "cell", "pin", "edge", "when", "output_edge", "load_ff",
                     "added_ff", "opensta_ns", "settled_ns", "back_to_back_ns", "worst_interval_us"])
    for mode, path in zip(MODES, paths):
        result = measurement.results[measurement.chain(mode)]
        worst = worst_interval({i: result.total(i) for i in result.back})
        for number, (stage, settled, back) in enumerate(zip(path.stages, result.settled, result.back[worst]), 1):
            added = stage.load_ff if number == len(path.stages) else stage.added_ff
            writer.writerow([mode, number, stage.instance, stage.cell, stage.arc.pin, stage.arc.edge,
                             stage.arc.when, stage.arc.output_edge, f"{stage.load_ff:g}", f"{added:.6g}",
                             f"{stage.delay_ns:.6g}", f"{settled * 1e9:.6g}", f"{back * 1e9:.6g}",
                             f"{worst * 1e6:g}"])
        writer.writerow([mode, "total", path.startpoint, "", "", path.start_edge, "", path.end_edge, "", "",
                         f"{path.arrival_ns:.6g}", f"{result.settled_total * 1e9:.6g}",
                         f"{result.total(worst) * 1e9:.6g}", f"{worst * 1e6:g}"])
    return buffer.getvalue()


def corner_of(argument):
    """The corner given, or signoff's, or that of section 9."""
    if argument is None and not os.environ.get("SIGNOFF_CORNER"):
        argument = CORNER
    return history.corner_of(argument)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Critical path of the comparator against static timing")
    parser.add_argument("--corner", help=f"corner, {CORNER} unless given or set by signoff")
    parser.add_argument("--timing", default=str(TIMING), help="folder of OpenSTA's paths")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    try:
        corner = corner_of(arguments.corner)
        output = OUTPUT / f"path_{corner.name}.csv"

        # A failed run leaves no table, so nobody reads a stale one.
        output.unlink(missing_ok=True)

        paths = read_paths(arguments.timing, corner.name)
        chains = chains_of(*paths)
        measurement = measure(chains, corner, OUTPUT / "runs" / corner.name)
        history.write(output, csv_text(measurement, paths, corner))
    except (BenchError, spice.SpiceError) as error:
        print(f"path: {error}", file=sys.stderr)
        return 1

    # figures
    plain, derated = paths
    settled = measurement.results[measurement.chain("plain")].settled_total * 1e9
    result = measurement.results[measurement.chain("derated")]
    worst = worst_interval({i: result.total(i) for i in result.back})
    back = result.total(worst) * 1e9
    print(f"path at {corner.name}, {plain.slew_ns:g} ns input slew, "
          f"{(time.monotonic() - began) / 60:.2f} minutes on {spice.workers(len(measurement.minutes))} workers")
    for mode in measurement.minutes:
        print(f"{mode.replace('_', ' ')} deck: {measurement.minutes[mode]:.2f} minutes on one core")
    print(f"plain path {plain.label}, {len(plain.stages)} stages; derated path {derated.label}, "
          f"{len(derated.stages)} stages")
    print(f"derated path at full level {(result.full - HOLD) * 1e9:.6g} ns after the opposite edge starts")
    for interval in INTERVALS:
        print(f"derated path after {history.interval_name(interval)}: {result.total(interval) * 1e9:.6g} ns")
    print(f"wrote {output}")
    print(f"path.settled_ns = {settled:.6g}")
    print(f"path.plain_arrival_ns = {plain.arrival_ns:.6g}")
    print(f"path.settled_ratio = {settled / plain.arrival_ns:.4f}")
    print(f"path.back_to_back_ns = {back:.6g}")
    print(f"path.worst_interval_us = {worst * 1e6:g}")
    print(f"path.derated_arrival_ns = {derated.arrival_ns:.6g}")
    print(f"path.back_to_back_ratio = {back / derated.arrival_ns:.4f}")

    # bounds
    failed = []
    if not within_settled(settled, plain.arrival_ns):
        failed.append(f"the settled delay {settled:.6g} ns is not within {TOLERANCE:.0%} of OpenSTA's "
                      f"{plain.arrival_ns:.6g} ns")
    if not within_derated(back, derated.arrival_ns):
        failed.append(f"the worst back-to-back delay {back:.6g} ns exceeds OpenSTA's derated "
                      f"{derated.arrival_ns:.6g} ns")
    for message in failed:
        print(f"path: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
