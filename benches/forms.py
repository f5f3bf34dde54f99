# ==============================================================================
# forms.py    Form of xor2, xnor2 and gt1 picked by delay
# ==============================================================================
#
# Every form is measured on every arc at each corner, settled and after a
# recent opposite edge, against its static twin, and the form with the least
# worse-of-both ratio that meets the history row is picked, as section 3.2 of
# "safebody architecture" says. Run from the project's root with
# PYTHONPATH=src .venv/bin/python benches/forms.py

import argparse
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from safebody import cells, circuits, spice
from safebody.functions import function_of
from safebody.views.cdl import cdl_text, twin_name, twin_text

FOLDER         = Path("build/forms")
LOAD           = 8e-15
BODY_LOAD      = 7.4e-15     # VB to VSS, as Magic extracts it for inv_1
FULL_BAND      = 0.02        # of VDD, around a node's final rail
HISTORY_LIMIT  = 1.0         # history row, worst history over the twin
INTERVALS      = (0.0, 1e-6, 1e-5, 1e-4, 1e-3, 1e-2)
SLEW_LOW       = 0.1
SLEW_HIGH      = 0.9
GROWTH         = 0.05        # breakpoint spacing over the time since an edge


@dataclass(frozen=True)
class Timing:
    first_ramp:  float       # inv_1's first drive, 10% to 90%
    step:        float       # breakpoint spacing at an edge
    window:      float       # after an edge, for every node to settle


TIMING = {
    "tt_027C": Timing(first_ramp=10e-9,  step=0.5e-9, window=20e-6),
    "ss_m40C": Timing(first_ramp=300e-9, step=20e-9,  window=1e-3),
}


# The cell under test is the GLBB CDL with the body capacitance of the
# extracted inv_1, the same CDL with device capacitance only on VB, as in
# the probe of section 3.2 of "safebody architecture", or the static twin.
@dataclass(frozen=True)
class Config:
    name:       str
    netlist:    str          # glbb or twin
    body_load:  float


CDL        = Config("cdl",       "glbb", BODY_LOAD)
SCHEMATIC  = Config("schematic", "glbb", 0.0)
TWIN       = Config("twin",      "twin", 0.0)

# Section 3.2 of "safebody architecture" gives figures for xor2 only (ns).
ARCHITECTURE = {
    ("xor2", "two_stage", "tt_027C"): {"settled": 166,   "history": 83,    "twin": 210},
    ("xor2", "two_stage", "ss_m40C"): {"settled": 17300, "history": 8000,  "twin": 23300},
    ("xor2", "direct",    "tt_027C"): {"settled": 55,    "history": 155,   "twin": 181},
    ("xor2", "direct",    "ss_m40C"): {"settled": 3200,  "history": 23200, "twin": 21500},
    ("xor2", "kit_like",  "tt_027C"): {"settled": 72,    "history": 153,   "twin": 170},
    ("xor2", "kit_like",  "ss_m40C"): {"settled": 5900,  "history": 20000, "twin": 20000},
}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def netlists(topology):
    """Subcircuit name and text of the GLBB cell and of its static twin.

    Both carry the junction areas and perimeters of the cell's own layout.
    """
    junctions = cells.Cell(topology).junctions
    return {
        "glbb": (topology.cell_name, cdl_text(topology, junctions)),
        "twin": (twin_name(topology), twin_text(topology, junctions)),
    }


def write_netlists(topology, folder):
    """Netlist files of one form by kind, each with its subcircuit name."""
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for kind, (cell, text) in netlists(topology).items():
        path = folder / f"{kind}.cdl"
        path.write_text(text)
        written[kind] = (path, cell)
    return written


def checked_netlist(path, cell):
    """Absolute path of a netlist file that holds CELL's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist {path} is missing")
    if f".subckt {cell.lower()} " not in path.read_text().lower():
        raise BenchError(f"netlist {path} holds no subcircuit {cell}")
    return path.resolve()


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    pin:     str
    edge:    str             # rise or fall of the pin
    output:  str             # rise or fall of Y
    other:   str | None = None
    side:    int = 0         # level of the other input

    @property
    def name(self):
        if self.other is None:
            return f"{self.pin}_{self.edge}".lower()
        return f"{self.pin}_{self.edge}_{self.other}{self.side}".lower()

    @property
    def opposite(self):
        """The same pin back, from the vector after this arc to the one before."""
        return Arc(self.pin, flip(self.edge), flip(self.output), self.other, self.side)

    def vector(self, when):
        """Input levels before or after the edge."""
        rises = self.edge == "rise"
        levels = {self.pin: int(rises if when == "after" else not rises)}
        if self.other is not None:
            levels[self.other] = self.side
        return levels


def flip(edge):
    return {"rise": "fall", "fall": "rise"}[edge]


def arcs(family):
    """Every pin edge that moves Y, in each side state of the other input.

    A pin edge that leaves Y where it is is not an arc.
    """
    function = function_of(family)
    if function is None or len(function.inputs) != 2 or function.outputs != ("Y",):
        raise BenchError(f"{family} is not a two-input cell with output Y")
    found = []
    for pin in function.inputs:
        other = next(name for name in function.inputs if name != pin)
        for side in (0, 1):
            for edge in ("rise", "fall"):
                before = {pin: int(edge == "fall"), other: side}
                after = {pin: int(edge == "rise"), other: side}
                old, new = function.value("Y", before), function.value("Y", after)
                if old != new:
                    found.append(Arc(pin, edge, "rise" if new else "fall", other, side))
    return found


def gate_nets(topology):
    """Y and the internal nets that a complementary gate drives.

    A node inside a series stack has no rail of its own while a device
    beside it is off, and reaches only a degraded level through an nfet, so
    it is left out of the full-level test.
    """
    kinds = {}
    for d in topology.devices:
        if d.role == "bbg":
            continue
        for net in (d.drain, d.source):
            kinds.setdefault(net, set()).add(d.polarity)
    skip = set(topology.inputs) | set(circuits.SUPPLIES) | {circuits.BODY}
    return sorted(net for net, polarity in kinds.items() if polarity == {"n", "p"} and net not in skip)


# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    """One instance of a cell in a deck, with its own input sources."""
    key:     str             # name of its delay in the deck, lower case
    arc:     Arc
    cell:    str
    config:  Config
    start:   dict            # input levels at the operating point
    edges:   tuple           # start times of the arc pin's edges; the last is measured

    @property
    def measured(self):
        return self.edges[-1]


def ramp_length(slew):
    """Full length of a linear ramp with this 10% to 90% time."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def grid(start, stop, step, growth):
    """Breakpoints after START, STEP apart and then GROWTH of the time since it."""
    times = []
    moment = start
    while True:
        moment += max(step, (moment - start) * growth)
        if moment >= stop:
            return times
        times.append(moment)


def pin_waveform(start, edges, ramp, stop, step, growth, span):
    """(time, level) corners of a pin with linear edges from level START.

    Each edge is followed by breakpoints for SPAN or up to the next edge,
    since ngspice's error control alone let a delay drift by 10% between
    coarse samples.
    """
    def level(moment):
        value = start
        for edge in edges:
            if moment <= edge:
                break
            if moment < edge + ramp:
                return value + (1 - 2 * value) * (moment - edge) / ramp
            value = 1 - value
        return value

    moments = {0.0}
    ends = list(edges[1:]) + [stop]
    for edge, end in zip(edges, ends):
        if end <= edge + ramp:
            raise BenchError(f"edges at {edge:.4g} s and {end:.4g} s overlap with a ramp of {ramp:.4g} s")
        moments.update((edge, edge + ramp))
        moments.update(grid(edge, min(end, edge + span), step, growth))
    return [(moment, level(moment)) for moment in sorted(moments)]


def probe_lines(index, probe, pins, ramp, vdd, stop, step, growth, span):
    """Sources, instance and loads of one probe."""
    lines = []
    for pin in pins:
        source = f"VIN{pin}{index} {pin}{index} 0"
        if pin == probe.arc.pin:
            points = pin_waveform(probe.start[pin], probe.edges, ramp, stop, step, growth, span)
            text = " ".join(f"{moment:.12e} {value * vdd:.6g}" for moment, value in points)
            lines.append(f"{source} PWL({text})")
        else:
            lines.append(f"{source} {probe.start[pin] * vdd:g}")
    lines.append(f"XD{index} {' '.join(f'{pin}{index}' for pin in pins)} Y{index} VDD VSS {probe.cell}")
    lines.append(f"CL{index} Y{index} VSS {LOAD:g}")
    if probe.config.body_load:
        lines.append(f"CB{index} XD{index}.VB VSS {probe.config.body_load:g}")
    return lines


def recorded(index, nets):
    """Deck names of a probe's nets."""
    return [f"y{index}" if net == "Y" else f"xd{index}.{net.lower()}" for net in nets]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(corner, includes, probes, slew, stop, timing, pins=("A", "B"), finer=1, record=(),
         extra=(), title="forms bench"):
    """One transient of PROBES from the operating point of their start levels.

    INCLUDES holds (netlist, cell) pairs. A delay runs from the last 50%
    crossing of the arc's pin to the last of Y in the arc's direction, so a
    glitch that crosses earlier is not taken for the edge. The crossings
    are found by ngspice itself, since meas reads an at= time to seven
    digits, 10 ns at 10 ms. FINER divides the breakpoint spacing, its
    growth and the largest step.
    """
    lines = [f".include {checked_netlist(path, cell)}" for path, cell in includes]
    lines += [f"VDD VDD 0 {corner.vdd:g}", "VSS VSS 0 0"]
    ramp = ramp_length(slew)
    step, growth = timing.step / finer, GROWTH / finer
    for index, probe in enumerate(probes, 1):
        lines += probe_lines(index, probe, pins, ramp, corner.vdd, stop, step, growth, timing.window)
    half = corner.vdd / 2
    lines += [
        f".tran {step:.6e} {stop:.6e} 0 {stop / 50 / finer:.6e}",
        ".control",
        "set num_threads=1",
        "run",
    ]
    lines += [f"meas tran {probe.key} trig v({probe.arc.pin}{index}) val={half:g} {probe.arc.edge}=last "
              f"targ v(y{index}) val={half:g} {probe.arc.output}=last"
              for index, probe in enumerate(probes, 1)]
    lines += list(extra)
    if record:
        lines += ["set wr_singlescale", "set wr_vecnames",
                  f"wrdata levels.txt {' '.join(f'v({net})' for net in record)}"]
    lines += [".endc", ".end"]
    return spice.header(corner, title=title) + "\n".join(lines) + "\n"


def run_deck(text, folder, probes, where, expect=()):
    """Figures of one deck; a delay that is not found names its arc."""
    keys = [probe.key for probe in probes]
    try:
        return spice.run(text, folder, keys + list(expect))
    except spice.SpiceError as error:
        words = set(str(error).replace(",", " ").split())
        named = [f"{probe.arc.name} ({probe.config.name}, {probe.key})" for probe in probes if probe.key in words]
        if named:
            raise BenchError(f"{where}: Y never crossed half supply on {', '.join(named)}; "
                             f"see {Path(folder) / 'ngspice.log'}") from error
        raise BenchError(f"{where}: {error}") from error


def delays(figures, probes, slew, where):
    """Delay of each probe by key, from its input's 50% to Y's 50%.

    A last crossing of Y before the edge began means that Y did not move.
    """
    ramp = ramp_length(slew)
    result = {}
    for probe in probes:
        delay = figures[probe.key]
        if delay <= -ramp / 2:
            raise BenchError(f"{where}: Y never crossed half supply after the edge on {probe.arc.name} "
                             f"({probe.config.name}, {probe.key}); its last crossing is {-delay:.4g} s "
                             "before the input's")
        result[probe.key] = delay
    return result


def full_level_times(path, nets, edge, vdd, where, band=FULL_BAND):
    """Time from EDGE until each of NETS stays within BAND of VDD of its final rail.

    PATH holds ngspice's wrdata table, a time column and then the nets.
    The time is interpolated between the samples on either side of the
    band's edge. A net that ends away from both rails is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{where}: the waveform table {path} is missing")
    rows = path.read_text().splitlines()
    names = rows[0].split() if rows else []
    try:
        table = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
    except ValueError:
        raise BenchError(f"{where}: the waveform table {path} holds a line that is not numbers") from None
    if not table or not names or names[0] != "time" or any(len(row) != len(names) for row in table):
        raise BenchError(f"{where}: the waveform table {path} is empty, garbled or has no time column")
    limit = band * vdd
    result = {}
    for net in nets:
        column = f"v({net})"
        if column not in names:
            raise BenchError(f"{where}: the waveform table {path} has no column {column}")
        index = names.index(column)
        final = table[-1][index]
        rail = vdd if final > vdd / 2 else 0.0
        if abs(final - rail) > limit:
            raise BenchError(f"{where}: {net} ends at {final:.4f} V, not within {band:.0%} of VDD of a rail")
        outside = [number for number, row in enumerate(table) if abs(row[index] - rail) > limit]
        if not outside:
            result[net] = 0.0
            continue
        (t0, v0), (t1, v1) = [(table[n][0], abs(table[n][index] - rail)) for n in (outside[-1], outside[-1] + 1)]
        entry = t0 + (t1 - t0) * (v0 - limit) / (v0 - v1)
        result[net] = max(0.0, entry - edge)
    return result


# ------------------------------------------------------------------------------
# Input ramp
# ------------------------------------------------------------------------------

def inv_slew(corner, slew, folder, finer=1):
    """Slower settled 10% to 90% output time of inv_1, 8 fF on Y, 7.4 fF on VB."""
    timing = TIMING[corner.name]
    topology = circuits.inv(1)
    path, cell = write_netlists(topology, folder)["glbb"]
    edge = ramp_length(slew)
    probes = [Probe(arc.name, arc, cell, CDL, arc.vector("before"), (edge,))
              for arc in (Arc("A", "rise", "fall"), Arc("A", "fall", "rise"))]
    extra = []
    for index, probe in enumerate(probes, 1):
        for name, fraction in (("low", SLEW_LOW), ("high", SLEW_HIGH)):
            extra.append(f"meas tran {probe.key}_{name} when v(y{index})={fraction * corner.vdd:g} "
                         f"{probe.arc.output}=last")
    text = deck(corner, [(path, cell)], probes, slew, 2 * edge + timing.window, timing,
                pins=("A",), finer=finer, extra=extra, title=f"inv_1 output slew, {corner.name}")
    expect = [f"{probe.key}_{name}" for probe in probes for name in ("low", "high")]
    figures = run_deck(text, folder, probes, f"inv_1 {corner.name}", expect)
    return max(abs(figures[f"{probe.key}_high"] - figures[f"{probe.key}_low"]) for probe in probes)


def input_slew(corner, folder):
    """inv_1 driven by a first ramp, then by its own output slew."""
    first = TIMING[corner.name].first_ramp
    once = inv_slew(corner, first, folder / "first")
    twice = inv_slew(corner, once, folder / "second")
    return {"first": first, "once": once, "twice": twice}


# ------------------------------------------------------------------------------
# Settled and history runs
# ------------------------------------------------------------------------------

@dataclass
class FormRun:
    """One form at one corner, its decks and their delays (s)."""
    topology:  circuits.Topology
    files:     dict                                 # kind -> (netlist, cell)
    corner:    spice.Corner
    slew:      float
    configs:   tuple
    folder:    Path
    settled:   dict = field(default_factory=dict)   # config -> arc -> delay
    full:      dict = field(default_factory=dict)   # config -> arc -> full levels after its edge
    history:   dict = field(default_factory=dict)   # config -> arc -> interval -> delay

    @property
    def name(self):
        return f"{self.topology.family}.{self.topology.form}.{self.corner.name}"


def settle(run, finer=1):
    """Every arc of every configuration from its settled operating point.

    Returns the delays and, for the GLBB configurations, the time from each
    edge until Y and every gate net have reached their full levels.
    """
    timing = TIMING[run.corner.name]
    edge = ramp_length(run.slew)
    family_arcs = arcs(run.topology.family)
    nets = gate_nets(run.topology)
    probes = []
    for config in run.configs:
        _, cell = run.files[config.netlist]
        probes += [Probe(f"{config.name}_{arc.name}", arc, cell, config, arc.vector("before"), (edge,))
                   for arc in family_arcs]
    record = [name for index, probe in enumerate(probes, 1) if probe.config.netlist == "glbb"
              for name in recorded(index, nets)]
    includes = sorted({run.files[config.netlist] for config in run.configs})
    text = deck(run.corner, includes, probes, run.slew, edge + timing.window, timing, finer=finer,
                record=record, title=f"{run.name} settled")
    where = f"{run.name} settled"
    folder = run.folder / "settled"
    found = delays(run_deck(text, folder, probes, where), probes, run.slew, where)
    settled = {config.name: {} for config in run.configs}
    full = {config.name: {} for config in run.configs if config.netlist == "glbb"}
    for index, probe in enumerate(probes, 1):
        settled[probe.config.name][probe.arc.name] = found[probe.key]
        if probe.config.netlist == "glbb":
            times = full_level_times(folder / "levels.txt", recorded(index, nets), probe.measured,
                                     run.corner.vdd, f"{where} {probe.arc.name} ({probe.config.name})")
            full[probe.config.name][probe.arc.name] = max(times.values())
    return settled, full


def follow(run, config, arc, finer=1):
    """ARC's delay after its opposite edge and each interval, by interval.

    Each probe starts settled in the vector after the arc and the same pin
    goes back. The arc's edge follows once Y and every gate net have
    reached their full levels, a time taken from the opposite arc's settled
    run, which is the same circuit, and the interval has passed.
    """
    timing = TIMING[run.corner.name]
    ramp = ramp_length(run.slew)
    path, cell = run.files[config.netlist]
    wait_for = run.full[config.name][arc.opposite.name]
    probes = [Probe(f"{config.name}_{arc.name}_{number}", arc, cell, config, arc.vector("after"),
                    (ramp, ramp + wait_for + interval))
              for number, interval in enumerate(INTERVALS)]
    stop = max(probe.measured for probe in probes) + ramp + timing.window
    where = f"{run.name} {arc.name} history ({config.name})"
    text = deck(run.corner, [(path, cell)], probes, run.slew, stop, timing, finer=finer, title=where)
    found = delays(run_deck(text, run.folder / f"history_{config.name}_{arc.name}", probes, where),
                   probes, run.slew, where)
    return {interval: found[probe.key] for interval, probe in zip(INTERVALS, probes)}


# ------------------------------------------------------------------------------
# Worst and pick
# ------------------------------------------------------------------------------

def worst(values, what):
    """The greatest of VALUES; none at all is an error."""
    values = list(values)
    if not values:
        raise BenchError(f"no figure for {what}")
    return max(values)


def worst_history(by_interval, what):
    """Greatest delay over the intervals, and the shortest interval that gives it."""
    greatest = worst(by_interval.values(), what)
    return greatest, min(interval for interval, delay in by_interval.items() if delay == greatest)


@dataclass(frozen=True)
class Summary:
    worst_settled:  float
    worst_history:  float
    worst_twin:     float
    history_ratio:  float    # greatest over arcs of history over the same arc's twin

    @property
    def pick_figure(self):
        return max(self.worst_settled, self.worst_history) / self.worst_twin


def summarise(settled_delays, history_delays, twin_delays, what):
    """Worst figures over arcs; every arc must have all three delays."""
    names = set(settled_delays)
    if not names or set(history_delays) != names or set(twin_delays) != names:
        raise BenchError(f"{what}: the arcs of the settled, history and twin delays differ")
    for name in names:
        if twin_delays[name] <= 0:
            raise BenchError(f"{what}: the twin's delay on {name} is {twin_delays[name]:.4g} s")
    return Summary(
        worst_settled=worst(settled_delays.values(), what),
        worst_history=worst(history_delays.values(), what),
        worst_twin=worst(twin_delays.values(), what),
        history_ratio=worst((history_delays[name] / twin_delays[name] for name in names), what),
    )


def pick(forms, limit=HISTORY_LIMIT):
    """Form whose larger pick figure over the corners is least.

    FORMS maps a form to its summaries by corner. Only a form whose history
    ratio is at most LIMIT at every corner qualifies; None when none does.
    """
    qualified = {name: worst((s.pick_figure for s in corners.values()), name)
                 for name, corners in forms.items()
                 if corners and all(s.history_ratio <= limit for s in corners.values())}
    if not qualified:
        return None
    return min(qualified, key=lambda name: (qualified[name], name))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure(families, corners, schematic_corners, folder):
    """Every run of the bench, history runs as soon as their settled run ends."""
    workers = len(os.sched_getaffinity(0))
    decks = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:

        # input ramps
        jobs = {name: pool.submit(input_slew, spice.CORNERS[name], folder / "ramp" / name) for name in corners}
        slews = {name: job.result() for name, job in jobs.items()}
        decks += 2 * len(corners)

        # settled runs
        runs = []
        pending = {}
        for family in families:
            for form_name in circuits.FORMS[family]:
                topology = circuits.form(family, form_name)
                files = write_netlists(topology, folder / f"{family}.{form_name}")
                for name in corners:
                    again = name in schematic_corners and (family, form_name, name) in ARCHITECTURE
                    configs = (CDL, TWIN, SCHEMATIC) if again else (CDL, TWIN)
                    run = FormRun(topology, files, spice.CORNERS[name], slews[name]["twice"], configs,
                                  folder / f"{family}.{form_name}" / name)
                    runs.append(run)
                    pending[pool.submit(settle, run)] = (run, None, None)
                    decks += 1

        # history runs
        try:
            while pending:
                done, _ = wait(pending, return_when=FIRST_COMPLETED)
                for job in done:
                    run, config, arc = pending.pop(job)
                    if config is not None:
                        run.history[config.name][arc.name] = job.result()
                        continue
                    run.settled, run.full = job.result()
                    for body in (each for each in run.configs if each.netlist == "glbb"):
                        run.history[body.name] = {}
                        for edge in arcs(run.topology.family):
                            pending[pool.submit(follow, run, body, edge)] = (run, body, edge)
                            decks += 1
        except BaseException:
            for job in pending:
                job.cancel()
            raise
    return slews, runs, decks, workers


def figure(value):
    """A figure to four significant digits, without an exponent."""
    if value == 0:
        return "0"
    digits = max(0, 3 - int(f"{abs(value):e}".split("e")[1]))
    return f"{value:.{digits}f}"


def summaries(runs, config):
    """Summary of each run that holds CONFIG, by family, form and corner."""
    found = {}
    for run in runs:
        if config.name not in run.history:
            continue
        worst_of = {name: worst_history(by_interval, f"{run.name} {name}")[0]
                    for name, by_interval in run.history[config.name].items()}
        summary = summarise(run.settled[config.name], worst_of, run.settled[TWIN.name], run.name)
        found.setdefault(run.topology.family, {}).setdefault(run.topology.form, {})[run.corner.name] = summary
    return found


def first_interval(run, config):
    """Worst delay over arcs at the shortest interval, full levels just reached."""
    return worst((by_interval[INTERVALS[0]] for by_interval in run.history[config.name].values()),
                 f"{run.name} {config.name}")


def print_figures(slews, runs, table, repeat):
    """Ramps, each arc's delays and each form's worst figures.

    An arc's full_levels_ns is counted from the opposite edge that begins
    its history run.
    """

    # input ramps
    for name, slew in slews.items():
        print(f"ramp.{name}.first_ns = {figure(slew['first'] * 1e9)}")
        print(f"ramp.{name}.inv_1_once_ns = {figure(slew['once'] * 1e9)}")
        print(f"ramp.{name}.inv_1_twice_ns = {figure(slew['twice'] * 1e9)}")

    # each arc
    for run in runs:
        for arc in arcs(run.topology.family):
            delay, interval = worst_history(run.history[CDL.name][arc.name], f"{run.name} {arc.name}")
            prefix = f"{run.name}.{arc.name}"
            print(f"{prefix}.settled_ns = {figure(run.settled[CDL.name][arc.name] * 1e9)}")
            print(f"{prefix}.full_levels_ns = {figure(run.full[CDL.name][arc.opposite.name] * 1e9)}")
            print(f"{prefix}.history_ns = {figure(delay * 1e9)}")
            print(f"{prefix}.history_interval_us = {figure(interval * 1e6)}")
            print(f"{prefix}.twin_ns = {figure(run.settled[TWIN.name][arc.name] * 1e9)}")

    # each form and corner
    for config, by_family in ((CDL, table), (SCHEMATIC, repeat)):
        for run in runs:
            family, form_name, corner = run.topology.family, run.topology.form, run.corner.name
            if config.name not in run.history:
                continue
            s = by_family[family][form_name][corner]
            prefix = run.name if config is CDL else f"{run.name}.{config.name}"
            print(f"{prefix}.worst_settled_ns = {figure(s.worst_settled * 1e9)}")
            print(f"{prefix}.worst_history_ns = {figure(s.worst_history * 1e9)}")
            print(f"{prefix}.worst_history_first_ns = {figure(first_interval(run, config) * 1e9)}")
            print(f"{prefix}.worst_twin_ns = {figure(s.worst_twin * 1e9)}")
            if config is CDL:
                print(f"{prefix}.pick_figure = {s.pick_figure:.3f}")
                print(f"{prefix}.history_ratio = {s.history_ratio:.3f}")


def print_table(table):
    print("Worst delays over all arcs with 7.4 fF on VB, and the figures of the pick.")
    columns = "{:<6} {:<10} {:<8} {:>11} {:>11} {:>11} {:>7} {:>8}"
    print(columns.format("family", "form", "corner", "settled_ns", "history_ns", "twin_ns", "pick", "history"))
    for family, forms in table.items():
        for form_name, by_corner in forms.items():
            for corner, s in by_corner.items():
                print(columns.format(family, form_name, corner, figure(s.worst_settled * 1e9),
                                     figure(s.worst_history * 1e9), figure(s.worst_twin * 1e9),
                                     f"{s.pick_figure:.3f}", f"{s.history_ratio:.3f}"))


def print_reproduction(runs, repeat):
    print("Device capacitance only on VB, beside section 3.2 of \"safebody architecture\" (ns).")
    print("history_first is the worst delay at the shortest interval, once full levels are reached.")
    columns = "{:<6} {:<10} {:<8} {:<14} {:>9} {:>13} {:>6}"
    print(columns.format("family", "form", "corner", "figure", "measured", "architecture", "ratio"))
    for run in runs:
        family, form_name, corner = run.topology.family, run.topology.form, run.corner.name
        if SCHEMATIC.name not in run.history:
            continue
        s = repeat[family][form_name][corner]
        book = ARCHITECTURE[(family, form_name, corner)]
        for label, value, theirs in (("settled", s.worst_settled, "settled"),
                                     ("history", s.worst_history, "history"),
                                     ("history_first", first_interval(run, SCHEMATIC), "history"),
                                     ("twin", s.worst_twin, "twin")):
            print(columns.format(family, form_name, corner, label, figure(value * 1e9),
                                 figure(book[theirs]), f"{value * 1e9 / book[theirs]:.2f}"))


def print_picks(table):
    for family, forms in table.items():
        over = ", ".join(sorted({corner for by_corner in forms.values() for corner in by_corner}))
        chosen = pick(forms)
        if chosen is None:
            print(f"pick {family}: none, no form meets the history row at {over}")
        else:
            score = max(s.pick_figure for s in forms[chosen].values())
            print(f"pick {family}: {chosen}, pick figure {score:.3f} over {over}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Form of xor2, xnor2 and gt1 by delay")
    parser.add_argument("--family", action="append", choices=sorted(circuits.FORMS),
                        help="a family to measure, repeatable; all when left out")
    parser.add_argument("--corner", action="append", choices=sorted(spice.CORNERS),
                        help="a corner to measure, repeatable; all when left out")
    parser.add_argument("--schematic", default=",".join(spice.CORNERS),
                        help="corners of the runs with device capacitance only on VB, or none")
    arguments = parser.parse_args(argv)
    families = arguments.family or list(circuits.FORMS)
    corners = arguments.corner or list(spice.CORNERS)
    schematic = [] if arguments.schematic == "none" else arguments.schematic.split(",")
    unknown = [name for name in schematic if name not in spice.CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)} in --schematic")

    began = time.monotonic()
    try:
        slews, runs, decks, workers = measure(families, corners, schematic, FOLDER)
        table, repeat = summaries(runs, CDL), summaries(runs, SCHEMATIC)
        print_figures(slews, runs, table, repeat)
        print(f"forms.decks = {decks}")
        print(f"forms.workers = {workers}")
        print(f"forms.minutes = {(time.monotonic() - began) / 60:.2f}")
        print()
        print_table(table)
        if repeat:
            print()
            print_reproduction(runs, repeat)
        print()
        print_picks(table)
    except (BenchError, spice.SpiceError) as error:
        print(f"forms: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
