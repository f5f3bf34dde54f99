# ==============================================================================
# characterise.py    NLDM tables of the cells from ngspice
# ==============================================================================

import hashlib
import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from safebody import circuits, functions, spice
from safebody.views.liberty import write_library
from safebody.views.verilog import verilog_text

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# Least time after an input edge, in ns, equal to signoff's library step_ns.
# At ss_m40C the slowest body, xnor2_1's with its output rising, needs 5.3 ms
# to come within 2% of its swing (a characterisation run with a 20 ms
# window), so every window, signoff's and this one, is 8 ms long.
STEP_NS      = 8_000_000

EDGE_NS      = 1.0       # every input edge starts here
SETTLED      = 0.02      # share of a swing that counts as arrived
SLEW_LOW     = 0.1       # slew thresholds, share of VDD
SLEW_HIGH    = 0.9
DELAY_LEVEL  = 0.5
POINTS       = 200       # least number of output rows in a window

# Transient tolerances. Subthreshold currents are picoamperes, far below
# ngspice's default abstol and chgtol, which let a 0.5 V edge take steps that
# misplace its slew by a factor of 2. The trapezoidal rule rings in the
# currents once the steps grow long (nanoamperes of alternating sign on a
# settled input), so gear integrates. With ngspice's reltol of 1e-3 a 512 ns
# input ramp at tt_027C put inv_1's delay 3% off a run with 1 ns steps.
TRANSIENT    = "method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-16 trtol=0.15"

BUILD        = Path("build")
EXTRACTED    = BUILD / "extracted"
RUNS         = BUILD / "char"
LIBRARY      = "safebody"


@dataclass(frozen=True)
class Grid:
    slews: tuple    # ns, 10% to 90% of the input edge
    loads: tuple    # fF on the output

    def points(self):
        return [(s, l) for s in range(len(self.slews)) for l in range(len(self.loads))]


# Loads run from one to sixteen inputs of inv_1, whose charge over swing is
# 7.0 to 7.3 fF. Slews rise by four from the fastest output slew that a cell
# gives at the smallest load to about the slowest at the largest: 4.6 to 340
# ns at tt_027C and 172 ns to 61 us at ss_m40C in the output slew tables of a
# first characterisation, whose input slews ran from 1 to 256 ns and from
# 40 ns to 10.24 us.
GRIDS = {
    "tt_027C": Grid(slews=(2.0, 8.0, 32.0, 128.0, 512.0),
                    loads=(7.0, 14.0, 28.0, 56.0, 112.0)),
    "ss_m40C": Grid(slews=(160.0, 640.0, 2560.0, 10240.0, 40960.0),
                    loads=(7.0, 14.0, 28.0, 56.0, 112.0)),
}

# Grid point of the Verilog model's specify delays, as (slew, load) indices
SPECIFY_POINT = (1, 1)


class CharacteriseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    pin:          str       # switching input
    edge:         str       # rise or fall of that input
    side:         tuple     # other inputs, as ((name, value), ...)
    output:       str
    output_edge:  str

    @property
    def when(self):
        return "&".join(name if value else f"!{name}" for name, value in self.side)

    @property
    def sense(self):
        return "positive_unate" if self.edge == self.output_edge else "negative_unate"

    @property
    def label(self):
        side = f" when {self.when}" if self.side else ""
        return f"{self.pin} {self.edge} to {self.output} {self.output_edge}{side}"

    def vectors(self):
        """Input vectors before and after the edge."""
        before = dict(self.side)
        after = dict(self.side)
        before[self.pin] = 0 if self.edge == "rise" else 1
        after[self.pin] = 1 - before[self.pin]
        return before, after


def arcs_of(function):
    """Every arc of every input, one for each side state that passes the edge."""
    found = []
    for pin in function.inputs:
        others = [name for name in function.inputs if name != pin]
        for code in range(2 ** len(others)):
            side = tuple((name, (code >> (len(others) - 1 - i)) & 1) for i, name in enumerate(others))
            low = dict(side, **{pin: 0})
            high = dict(side, **{pin: 1})
            for output in function.outputs:
                before, after = function.value(output, low), function.value(output, high)
                if before == after:
                    continue
                rising = "rise" if after > before else "fall"
                falling = "fall" if rising == "rise" else "rise"
                found.append(Arc(pin, "rise", side, output, rising))
                found.append(Arc(pin, "fall", side, output, falling))
    return found


def input_states(function):
    """Every input vector of FUNCTION, in binary order of its inputs."""
    count = len(function.inputs)
    return [{name: (code >> (count - 1 - i)) & 1 for i, name in enumerate(function.inputs)}
            for code in range(2 ** count)]


def state_name(function, vector):
    return "".join(str(int(vector[name])) for name in function.inputs)


def slowest(tables):
    """Greatest value at each grid point over side states.

    TABLES maps a side state to a table (rows of numbers); every table must
    have the same shape.
    """
    if not tables:
        raise CharacteriseError("no side state to pick the slowest from")
    shapes = {(len(t), tuple(len(row) for row in t)) for t in tables.values()}
    widths = {len(row) for t in tables.values() for row in t}
    if len(shapes) != 1 or len(widths) != 1:
        raise CharacteriseError("the side states' tables differ in shape or are not rectangular")
    states = list(tables)
    rows, columns = len(tables[states[0]]), len(tables[states[0]][0])
    return [[max(tables[s][i][j] for s in states) for j in range(columns)] for i in range(rows)]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s", re.I)


@dataclass(frozen=True)
class Netlist:
    path:     Path
    cell:     str
    ports:    tuple
    pullups:  tuple     # (instance, model): BBG devices from VDD into VB
    body:     str | None
    text:     str


def read_netlist(path, cell):
    """Ports and BBG pull-ups of an extracted cell."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{cell}: netlist {path} is missing; run signoff extract")
    text = path.read_text()
    ports = None
    pullups = []
    body = None
    for line in text.splitlines():
        match = SUBCKT.match(line.strip())
        if match and match.group(1) == cell:
            ports = tuple(match.group(2).split())
        device = DEVICE.match(line.strip())
        if device:
            name, drain, _, source, bulk, model = device.groups()
            channel = {drain, source}
            if "pfet" in model and channel == {"VDD", bulk} and bulk not in ("VDD", "VSS"):
                body = bulk
                pullups.append((name.lower(), model.lower()))
    if ports is None:
        raise CharacteriseError(f"{cell}: {path} holds no subcircuit {cell}")
    return Netlist(path, cell, ports, tuple(pullups), body, text)


# ngspice gives a pfet's id positive for a channel current from its higher
# terminal to its lower, whichever of them the netlist calls the drain, so a
# pull-up's id is its current from VDD into VB.
def device_current(pullup):
    name, model = pullup
    return f"@m.xdut.{name}.m{model}[id]"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def ramp_seconds(slew_ns):
    """Whole length of a straight ramp whose 10% to 90% time is SLEW_NS."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW) * 1e-9


def ramp(before, after, slew_ns, vdd):
    """Straight ramp of one input, as PWL pairs in seconds and volts."""
    start = EDGE_NS * 1e-9
    return [(0.0, before * vdd), (start, before * vdd), (start + ramp_seconds(slew_ns), after * vdd)]


def window_s(slew_ns):
    return EDGE_NS * 1e-9 + ramp_seconds(slew_ns) + STEP_NS * 1e-9


def _pwl(pairs):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pairs)


def probes(function, netlist):
    names = [f"v({p.lower()})" for p in function.inputs + function.outputs]
    if netlist.body:
        names.append(f"v(xdut.{netlist.body})")
    names.append("i(vdd)")
    names += [f"i(vin_{p.lower()})" for p in function.inputs]
    names += [device_current(p) for p in netlist.pullups]
    return names


def runs_of(function, grid):
    """Every transient of one cell: arc and grid point, in deck order."""
    return [(arc, point) for arc in arcs_of(function) for point in grid.points()]


def deck(cell, function, netlist, corner, grid):
    """One deck with every state's operating point and every arc's transient."""
    saved = probes(function, netlist)
    vdd = corner.vdd
    lines = [
        f".option {TRANSIENT}",
        f".include {netlist.path.resolve()}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
    ]
    for pin in function.inputs:
        lines.append(f"VIN_{pin} {pin} 0 DC 0 PWL(0 0 1 0)")
    ports = " ".join(netlist.ports)
    lines += [f"XDUT {ports} {cell}"]
    for output in function.outputs:
        lines.append(f"CL_{output} {output} 0 1f")
    lines += [".save " + " ".join(saved), ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]

    # operating point of each state
    for vector in input_states(function):
        state = state_name(function, vector)
        for pin in function.inputs:
            lines.append(f"alter vin_{pin.lower()} dc = {vector[pin] * vdd:g}")
        lines.append("op")
        lines.append(f'echo "op_{state}_supply = $&i(vdd)"')
        for index, pullup in enumerate(netlist.pullups):
            lines.append(f'echo "op_{state}_pullup{index} = $&{device_current(pullup)}"')
        if netlist.body:
            lines.append(f'echo "op_{state}_body = $&v(xdut.{netlist.body})"')
        for output in function.outputs:
            lines.append(f'echo "op_{state}_{output.lower()} = $&v({output.lower()})"')

    # transient of each arc and grid point
    for number, (arc, (s, l)) in enumerate(runs_of(function, grid)):
        before, after = arc.vectors()
        slew = grid.slews[s]
        stop = window_s(slew)
        for pin in function.inputs:
            if pin == arc.pin:
                pairs = ramp(before[pin], after[pin], slew, vdd)
            else:
                pairs = [(0.0, before[pin] * vdd), (1.0, before[pin] * vdd)]
            lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {_pwl(pairs)} ]")
        lines.append(f"alter cl_{arc.output.lower()} = {grid.loads[l] * 1e-15:g}")
        lines.append(f"tran {stop / POINTS:.15g} {stop:.15g}")
        lines.append(f"wrdata run_{number:04d}.txt " + " ".join(saved))
        lines.append(f'echo "done_{number:04d} = 1"')
    lines += ["quit", ".endc", ".end"]
    return spice.header(corner, title=f"{cell} characterisation at {corner.name}") + "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_waveform(path, names, where):
    """Columns of a wrdata file, by the names that were saved."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{where}: ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharacteriseError(f"{where}: {path.name} is empty")
    header = lines[0].split()
    if header[:1] != ["time"] or header[1:] != list(names):
        raise CharacteriseError(f"{where}: {path.name} has columns {header}, not time and {list(names)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise CharacteriseError(f"{where}: {path.name} line {number} has {len(fields)} fields, "
                                    f"not {len(header)}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise CharacteriseError(f"{where}: {path.name} line {number} is not numbers: {line.strip()}") from None
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise CharacteriseError(f"{where}: {path.name} line {number} holds nan or inf")
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise CharacteriseError(f"{where}: {path.name} has fewer than two rows")
    return columns


def read_run(path, names, where, stop, first, last, vdd):
    """A transient's columns, which must end at STOP with its inputs' levels.

    After a failed tran, ngspice's wrdata writes the previous run's plot
    again, so a file that ends elsewhere, or whose inputs FIRST and LAST (pin
    to 0 or 1) start or end at other levels, is not this run's.
    """
    columns = read_waveform(path, names, where)
    end = columns["time"][-1]
    if not math.isclose(end, stop, rel_tol=1e-9):
        raise CharacteriseError(f"{where}: {Path(path).name} ends at {end:.6g} s, not at its stop {stop:.6g} s")
    for pin in first:
        values = columns[f"v({pin.lower()})"]
        for level, value, moment in ((first[pin], values[0], "starts"), (last[pin], values[-1], "ends")):
            if abs(value - level * vdd) > 1e-3:
                raise CharacteriseError(f"{where}: {Path(path).name} {moment} with {pin} at {value:.4g} V, "
                                        f"not {level * vdd:g} V")
    return columns


def crossing(times, values, level, direction, after, where):
    """First time after AFTER at which VALUES crosses LEVEL going DIRECTION.

    The time is interpolated between the two rows that bracket the level. A
    waveform that never reaches the level is an error, not an extrapolation.
    """
    rising = direction == "rise"
    for i in range(1, len(times)):
        if times[i] < after:
            continue
        a, b = values[i - 1], values[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return times[i - 1] + (level - a) * (times[i] - times[i - 1]) / (b - a)
    reached = max(values) if rising else min(values)
    raise CharacteriseError(f"{where}: never crosses {level:.4g} V going {direction} "
                            f"(it reaches {reached:.4g} V)")


def value_at(times, values, t):
    """VALUES at time T, linear between rows, the last row's after them."""
    for i in range(1, len(times)):
        if times[i] >= t:
            span = times[i] - times[i - 1]
            share = 0.0 if span == 0 else (t - times[i - 1]) / span
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def integral(times, values, start, stop):
    """Trapezoid integral of VALUES from START to STOP, with interpolated ends."""
    if stop < start:
        raise CharacteriseError(f"an integral from {start:g} to {stop:g} s runs backwards")

    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def arrival(times, values, final, start, where):
    """Time after which VALUES stays within SETTLED of its swing to FINAL."""
    first = values[0]
    band = SETTLED * abs(final - first)
    if abs(values[-1] - final) > band:
        raise CharacteriseError(f"{where}: ends at {values[-1]:.4g} V, not within {SETTLED:.0%} of "
                                f"its swing to {final:.4g} V; the window is too short")
    for i in range(len(times) - 1, -1, -1):
        if abs(values[i] - final) > band:
            return max(times[min(i + 1, len(times) - 1)], start)
    return start


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

@dataclass
class State:
    supply:   float     # A from VDD
    pullup:   float     # A from VDD into VB through the BBG
    body:     float | None
    outputs:  dict


def measure_run(columns, arc, load_ff, vdd, states, function, netlist, where):
    """Delay, slew, input charge and the two energies of one transient."""
    times = columns["time"]
    pin = f"v({arc.pin.lower()})"
    out = f"v({arc.output.lower()})"
    before, after = arc.vectors()
    final = states[state_name(function, after)]
    start = EDGE_NS * 1e-9

    # delay and slew
    t_in = crossing(times, columns[pin], DELAY_LEVEL * vdd, arc.edge, start, where)
    t_out = crossing(times, columns[out], DELAY_LEVEL * vdd, arc.output_edge, start, where)
    first, second = (SLEW_LOW, SLEW_HIGH) if arc.output_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
    t_first = crossing(times, columns[out], first * vdd, arc.output_edge, start, where)
    t_second = crossing(times, columns[out], second * vdd, arc.output_edge, t_first, where)

    # input charge
    current = columns[f"i(vin_{arc.pin.lower()})"]
    charge = -integral(times, current, 0.0, times[-1])

    # edge part, less the logic's leakage along VB's path and the load's charge
    supply = [-i for i in columns["i(vdd)"]]
    pullup = [sum(row) for row in zip(*(columns[device_current(p)] for p in netlist.pullups))] \
        if netlist.pullups else [0.0] * len(times)
    initial = states[state_name(function, before)]
    leakage = leakage_path(columns, initial, final, netlist)
    logic = [s - p - k for s, p, k in zip(supply, pullup, leakage)]
    t_edge = arrival(times, columns[out], final.outputs[arc.output], start, where + " output")
    t_edge = max(t_edge, t_second)
    swing = value_at(times, columns[out], t_edge) - columns[out][0]
    load_charge = load_ff * 1e-15 * swing if arc.output_edge == "rise" else 0.0
    edge = vdd * (integral(times, logic, start, t_edge) - load_charge)

    # body part, the BBG's charge into VB until VB arrives, less its static current
    body = 0.0
    settle = None
    if netlist.body:
        vb = columns[f"v(xdut.{netlist.body})"]
        settle = arrival(times, vb, final.body, start, where + " body")
        body = vdd * (integral(times, pullup, start, settle) - final.pullup * (settle - start))

    return {
        "delay_ns":    (t_out - t_in) * 1e9,
        "slew_ns":     (t_second - t_first) * 1e9,
        "charge_fc":   charge * 1e15,
        "edge_fj":     edge * 1e15,
        "body_fj":     body * 1e15,
        "settle_ns":   None if settle is None else (settle - start) * 1e9,
        "rows":        len(times),
    }


# Most of the logic's leakage is well junction current, which grows about
# tenfold for each 60 mV of forward bias, so while VB moves between its two
# levels the leakage is taken between the two states' own on a log scale.
LEAKAGE_FLOOR = 1e-18


def leakage_path(columns, initial, final, netlist):
    """Logic leakage at each row, from the two states' operating points."""
    before = max(initial.supply - initial.pullup, LEAKAGE_FLOOR)
    after = max(final.supply - final.pullup, LEAKAGE_FLOOR)
    rows = len(columns["time"])
    if not netlist.body or initial.body == final.body:
        return [after] * rows
    path = []
    for vb in columns[f"v(xdut.{netlist.body})"]:
        share = min(max((vb - initial.body) / (final.body - initial.body), 0.0), 1.0)
        path.append(before * (after / before) ** share)
    return path


def read_states(figures, function, netlist, where):
    states = {}
    for vector in input_states(function):
        state = state_name(function, vector)
        try:
            states[state] = State(
                supply=-figures[f"op_{state}_supply"],
                pullup=sum(figures[f"op_{state}_pullup{i}"] for i in range(len(netlist.pullups))),
                body=figures[f"op_{state}_body"] if netlist.body else None,
                outputs={o: figures[f"op_{state}_{o.lower()}"] for o in function.outputs},
            )
        except KeyError as missing:
            raise CharacteriseError(f"{where}: no operating point figure {missing}") from None
    return states


def expected_figures(function, netlist, runs):
    names = []
    for vector in input_states(function):
        state = state_name(function, vector)
        names.append(f"op_{state}_supply")
        names += [f"op_{state}_pullup{i}" for i in range(len(netlist.pullups))]
        if netlist.body:
            names.append(f"op_{state}_body")
        names += [f"op_{state}_{o.lower()}" for o in function.outputs]
    names += [f"done_{n:04d}" for n in range(runs)]
    return names


# ------------------------------------------------------------------------------
# One cell at one corner
# ------------------------------------------------------------------------------

def family_of(cell):
    name = cell[len(LIBRARY) + 2:] if cell.startswith(LIBRARY + "__") else cell
    return name.rsplit("_", 1)[0]


def run_key(deck_text, netlist):
    digest = hashlib.sha256()
    digest.update(deck_text.encode())
    digest.update(netlist.text.encode())
    return digest.hexdigest()


def characterise_cell(cell, corner, grid, folder, netlist_path=None):
    """Tables, leakage and energies of one cell at one corner.

    The ngspice run is kept in FOLDER under the hash of its deck and netlist,
    and is repeated only when either changed; the measurements are always
    taken again from its waveforms.
    """
    function = functions.function_of(family_of(cell))
    if function is None:
        return {"cell": cell, "corner": corner.name, "runs": [], "states": {}, "minutes": 0.0,
                "cached": False}
    netlist = read_netlist(netlist_path or EXTRACTED / f"{cell}.spice", cell)
    if netlist.body and not netlist.pullups:
        raise CharacteriseError(f"{cell}: no BBG pull-up found on {netlist.body}")
    text = deck(cell, function, netlist, corner, grid)
    key = run_key(text, netlist)
    folder = Path(folder)
    runs = runs_of(function, grid)
    where = f"{cell} at {corner.name}"

    # ngspice, unless this very deck has run here
    started = time.monotonic()
    key_path, figures_path = folder / "key.txt", folder / "figures.json"
    cached = (key_path.is_file() and key_path.read_text() == key and figures_path.is_file()
              and all((folder / f"run_{n:04d}.txt").is_file() for n in range(len(runs))))
    if cached:
        figures = json.loads(figures_path.read_text())
    else:
        key_path.unlink(missing_ok=True)
        try:
            figures = spice.run(text, folder, expected_figures(function, netlist, len(runs)))
        except spice.SpiceError as error:
            raise CharacteriseError(f"{where}: {error}") from None
        figures_path.write_text(json.dumps(figures))
        key_path.write_text(key)

    # measurements
    states = read_states(figures, function, netlist, where)
    saved = probes(function, netlist)
    measured = []
    for number, (arc, (s, l)) in enumerate(runs):
        label = f"{where}, arc {arc.label}, slew {grid.slews[s]:g} ns, load {grid.loads[l]:g} fF"
        before, after = arc.vectors()
        columns = read_run(folder / f"run_{number:04d}.txt", saved, label, window_s(grid.slews[s]),
                           before, after, corner.vdd)
        result = measure_run(columns, arc, grid.loads[l], corner.vdd, states,
                             function, netlist, label)
        measured.append({"arc": arc_record(arc), "slew": s, "load": l, **result})
    return {
        "cell":     cell,
        "corner":   corner.name,
        "grid":     {"slews": list(grid.slews), "loads": list(grid.loads)},
        "states":   {name: vars(state) for name, state in states.items()},
        "runs":     measured,
        "minutes":  (time.monotonic() - started) / 60,
        "cached":   cached,
    }


def arc_record(arc):
    return {"pin": arc.pin, "edge": arc.edge, "side": [list(p) for p in arc.side],
            "output": arc.output, "output_edge": arc.output_edge}


def arc_from_record(record):
    return Arc(record["pin"], record["edge"], tuple(tuple(p) for p in record["side"]),
               record["output"], record["output_edge"])


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def characterise(cells, corners, root=RUNS, progress=print):
    """Every cell at every corner, one ngspice run each, over the allowed cores."""
    jobs = [(cell, corner) for corner in corners for cell in cells]
    results = {}
    started = time.monotonic()
    done = 0
    with ThreadPoolExecutor(max_workers=spice.workers(len(jobs))) as pool:
        futures = {pool.submit(characterise_cell, cell, spice.CORNERS[corner], GRIDS[corner],
                               Path(root) / corner / cell): (cell, corner)
                   for cell, corner in jobs}
        for future in as_completed(futures):
            cell, corner = futures[future]
            result = future.result()
            results[(cell, corner)] = result
            done += 1
            arcs = len({json.dumps(r["arc"]) for r in result.get("runs", [])})
            source = "cached" if result.get("cached") else f"{result['minutes']:.2f} min"
            progress(f"char: {done}/{len(jobs)} {cell} {corner}: {arcs} arcs, {source}, "
                     f"{(time.monotonic() - started) / 60:.2f} min in all")
    return results




# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def _grid_table(runs, grid, key):
    table = [[None] * len(grid.loads) for _ in grid.slews]
    for run in runs:
        table[run["slew"]][run["load"]] = run[key]
    if any(value is None for row in table for value in row):
        raise CharacteriseError("a grid point has no run")
    return table


def timing_groups(result, grid):
    """Liberty timing groups of one cell: tables of the slowest allowed side state."""
    groups = {}
    for run in result["runs"]:
        arc = arc_from_record(run["arc"])
        key = (arc.output, arc.pin, arc.when)
        edge = groups.setdefault(key, {"sense": arc.sense, "edges": {}})
        if edge["sense"] != arc.sense:
            raise CharacteriseError(f"{result['cell']}: arc {arc.label} is not {edge['sense']}")
        edge["edges"].setdefault(arc.output_edge, {}).setdefault(arc.side, []).append(run)
    found = []
    for (output, pin, when), group in groups.items():
        entry = {"output": output, "pin": pin, "when": when, "sense": group["sense"]}
        for output_edge, delay, transition, energy in (("rise", "cell_rise", "rise_transition", "rise_energy"),
                                                       ("fall", "cell_fall", "fall_transition", "fall_energy")):
            states = group["edges"].get(output_edge)
            if not states:
                raise CharacteriseError(f"{result['cell']}: {pin} to {output} when {when or 'always'} "
                                        f"has no output {output_edge}")
            entry[delay] = slowest({side: _grid_table(runs, grid, "delay_ns") for side, runs in states.items()})
            entry[transition] = slowest({side: _grid_table(runs, grid, "slew_ns") for side, runs in states.items()})
            energies = {side: _grid_table([dict(r, total=r["edge_fj"] + r["body_fj"]) for r in runs], grid, "total")
                        for side, runs in states.items()}
            entry[energy] = slowest(energies)
            entry[energy.replace("energy", "body")] = slowest(
                {side: _grid_table(runs, grid, "body_fj") for side, runs in states.items()})
        found.append(entry)
    return found


def pin_capacitances(function, result, vdd):
    """Charge over swing of each input, in fF, over its arcs' whole windows."""
    pins = {}
    for pin in function.inputs:
        rise = [abs(r["charge_fc"]) / vdd for r in result["runs"] if r["arc"]["pin"] == pin and r["arc"]["edge"] == "rise"]
        fall = [abs(r["charge_fc"]) / vdd for r in result["runs"] if r["arc"]["pin"] == pin and r["arc"]["edge"] == "fall"]
        if not rise or not fall:
            raise CharacteriseError(f"{result['cell']}: input {pin} has no arc to measure its capacitance")
        pins[pin] = {"rise": sum(rise) / len(rise), "fall": sum(fall) / len(fall)}
        pins[pin]["both"] = (pins[pin]["rise"] + pins[pin]["fall"]) / 2
    return pins


def leakage_states(function, result, vdd):
    """Leakage power of every input state, in nW, by its Liberty condition."""
    leakage = {}
    for state, figures in result["states"].items():
        when = "&".join(name if bit == "1" else f"!{name}" for name, bit in zip(function.inputs, state))
        leakage[when] = vdd * figures["supply"] * 1e9
    return leakage


def cell_entry(cell, function, result, grid, vdd, area):
    if function is None:
        return {"name": cell, "area": area, "function": None, "pins": {}, "leakage": {}, "timing": []}
    return {
        "name":      cell,
        "area":      area,
        "function":  dict(function.expression),
        "pins":      pin_capacitances(function, result, vdd),
        "leakage":   leakage_states(function, result, vdd),
        "timing":    timing_groups(result, grid),
    }


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)


def area_from_lef(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{cell}: LEF {path} is missing; run make cells")
    match = SIZE.search(path.read_text())
    if not match:
        raise CharacteriseError(f"{cell}: {path} gives no SIZE")
    return float(match.group(1)) * float(match.group(2))


def body_report(corner, entries):
    """Body part of each arc's energy at every grid point, as CSV rows."""
    lines = [f"# Body part of the internal energy at {corner.name}, fJ; written by safebody.characterise",
             "cell,output,pin,when,output_edge,slew_index,load_index,body_fj,total_fj"]
    for entry in entries:
        for group in entry["timing"]:
            for edge in ("rise", "fall"):
                for s, row in enumerate(group[f"{edge}_body"]):
                    for l, value in enumerate(row):
                        total = group[f"{edge}_energy"][s][l]
                        lines.append(f"{entry['name']},{group['output']},{group['pin']},{group['when']},"
                                     f"{edge},{s},{l},{value:.4g},{total:.4g}")
    return "\n".join(lines) + "\n"


def specify_delays(entry):
    """Specify rows of one cell at the stated grid point of its tables."""
    s, l = SPECIFY_POINT
    return [(group["when"], group["pin"], group["output"], group["cell_rise"][s][l], group["cell_fall"][s][l])
            for group in entry["timing"]]


def write_views(cells, corners, results, cells_folder, lib_folder, typical="tt_027C"):
    """Liberty and body report of each corner, and Verilog from the typical one."""
    lib_folder = Path(lib_folder)
    lib_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner_name in corners:
        corner, grid = spice.CORNERS[corner_name], GRIDS[corner_name]
        entries = []
        for cell in cells:
            function = functions.function_of(family_of(cell))
            area = area_from_lef(Path(cells_folder) / f"{cell}.lef", cell)
            entries.append(cell_entry(cell, function, results[(cell, corner_name)], grid, corner.vdd, area))
        name = f"{LIBRARY}_{corner_name}"
        written.append(write_library(lib_folder / f"{name}.lib", name, corner, grid, entries))
        path = lib_folder / f"{name}.body.csv"
        path.write_text(body_report(corner, entries))
        written.append(path)
        if corner_name != typical:
            continue
        slew, load = GRIDS[typical].slews[SPECIFY_POINT[0]], GRIDS[typical].loads[SPECIFY_POINT[1]]
        note = (f"// Written by safebody.characterise: function table, and specify delays from the "
                f"{typical} Liberty at {slew:g} ns and {load:g} fF; do not edit.")
        for entry in entries:
            if entry["function"] is None:
                continue
            topology = circuits.topology(family_of(entry["name"]), drive_of(entry["name"]))
            path = Path(cells_folder) / f"{entry['name']}.v"
            path.write_text(verilog_text(topology, specify_delays(entry), note))
            written.append(path)
    return written


def drive_of(cell):
    return int(cell.rsplit("_", 1)[1])
