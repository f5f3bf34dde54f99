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

from safebody import bends, circuits, functions, spice
from safebody.views.liberty import write_library
from safebody.views.verilog import verilog_text

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# Least time after an input edge, in ns, equal to signoff's library step_ns.
# At ss_m40C the slowest body, xnor2_1's with its output rising, needs 5.3 ms
# to come within 2% of its swing (a characterisation run with a 20 ms
# window), so every window, signoff's and this one, is 8 ms long. A run
# whose VB is still outside that band at the window's end is refused.
STEP_NS      = 8_000_000
SETTLED      = 0.02      # of VB's swing, around its final operating point

EDGE_NS      = 1.0       # every input edge starts here
SLEW_LOW     = 0.1       # slew thresholds, share of VDD
SLEW_HIGH    = 0.9
DELAY_LEVEL  = 0.5
POINTS       = 200       # least number of output rows in a window

# Energy is integrated until the rest of the window would change it by under
# CONVERGED, which must happen before the window's last TAIL share, and the
# final leakage, the mean over that last share, may differ from the operating
# point's by no more than moves the energy by LEAKAGE_SHIFT.
CONVERGED     = 0.01
TAIL          = 0.05
LEAKAGE_SHIFT = 0.01

# A pin's charge over swing may differ between side states by this factor
# either way of the figure that Liberty gives it.
CAPACITANCE_FACTOR = 1.35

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

def corner_names(corners):
    """CORNERS as a tuple, each one a corner that has a grid here."""
    corners = (corners,) if isinstance(corners, str) else tuple(corners)
    unknown = [c for c in corners if c not in spice.CORNERS or c not in GRIDS]
    if unknown:
        raise ValueError(f"no corner {', '.join(unknown)}; the corners are {sorted(GRIDS)}")
    return corners


# Grid point of the Verilog model's specify delays, as (slew, load) indices
# of the corner's grid, whose loads every cell's own template keeps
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
        if self.output is None:
            return f"{self.pin} {self.edge}{side}, no output edge"
        return f"{self.pin} {self.edge} to {self.output} {self.output_edge}{side}"

    def vectors(self):
        """Input vectors before and after the edge."""
        before = dict(self.side)
        after = dict(self.side)
        before[self.pin] = 0 if self.edge == "rise" else 1
        after[self.pin] = 1 - before[self.pin]
        return before, after


def side_states(function):
    """Each input with each state of the other inputs, and the two vectors of its edge."""
    for pin in function.inputs:
        others = [name for name in function.inputs if name != pin]
        for code in range(2 ** len(others)):
            side = tuple((name, (code >> (len(others) - 1 - i)) & 1) for i, name in enumerate(others))
            yield pin, side, dict(side, **{pin: 0}), dict(side, **{pin: 1})


def arcs_of(function):
    """Every arc of every input, one for each side state that passes the edge."""
    found = []
    for pin, side, low, high in side_states(function):
        for output in function.outputs:
            before, after = function.value(output, low), function.value(output, high)
            if before == after:
                continue
            rising = "rise" if after > before else "fall"
            falling = "fall" if rising == "rise" else "rise"
            found.append(Arc(pin, "rise", side, output, rising))
            found.append(Arc(pin, "fall", side, output, falling))
    return found


def toggles_of(function):
    """Input edges that move no output, one for each side state that blocks.

    They are simulated only for the pin's charge over swing, whose side
    states Liberty's capacitance must cover.
    """
    found = []
    for pin, side, low, high in side_states(function):
        if all(function.value(o, low) == function.value(o, high) for o in function.outputs):
            found += [Arc(pin, "rise", side, None, None), Arc(pin, "fall", side, None, None)]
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
    return parse_netlist(path.read_text(), cell, path)


def parse_netlist(text, cell, path):
    """Ports and BBG pull-ups of CELL's subcircuit in TEXT, read from PATH."""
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


def window_s(slew_ns, window_ns=STEP_NS):
    return EDGE_NS * 1e-9 + ramp_seconds(slew_ns) + window_ns * 1e-9


def pwl(pairs):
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
    """Every transient of one cell on GRID: arc and grid indices, in deck order."""
    return [(arc, point) for arc in arcs_of(function) for point in grid.points()]


@dataclass(frozen=True)
class Point:
    arc:   Arc
    slew:  float     # ns
    load:  float     # fF


def grid_points(function, grid):
    return [Point(arc, grid.slews[s], grid.loads[l]) for arc, (s, l) in runs_of(function, grid)]


# The netlist is copied into each run folder and included by its name there,
# so a deck's text, and with it the run's key, does not depend on where the
# netlist was extracted.
NETLIST_COPY = "netlist.spice"


def operating_points(function, netlist, vdd):
    """Control lines that solve and print each input state's operating point.

    The figures are printed to 15 digits because echo keeps six, and at
    tt_027C the leakage times a converged span can move a small energy by
    more than that rounding.
    """
    lines = []
    for vector in input_states(function):
        state = state_name(function, vector)
        for pin in function.inputs:
            lines.append(f"alter vin_{pin.lower()} dc = {vector[pin] * vdd:g}")
        lines.append("op")
        figures = [(f"op_{state}_supply", "i(vdd)")]
        figures += [(f"op_{state}_pullup{index}", device_current(pullup))
                    for index, pullup in enumerate(netlist.pullups)]
        if netlist.body:
            figures.append((f"op_{state}_body", f"v(xdut.{netlist.body})"))
        figures += [(f"op_{state}_{output.lower()}", f"v({output.lower()})") for output in function.outputs]
        for name, vector_name in figures:
            lines += [f"let {name} = {vector_name}", f"print {name}"]
    return lines


def deck(cell, function, netlist, corner, points, header=None, options=TRANSIENT, window_ns=STEP_NS,
         maximum_step=None):
    """One deck with every state's operating point and a transient per point.

    HEADER replaces the project's header of the corner, and MAXIMUM_STEP,
    in s, limits every transient's time step.
    """
    saved = probes(function, netlist)
    vdd = corner.vdd
    limit = "" if maximum_step is None else f" 0 {maximum_step:.6g}"
    lines = [
        f".option {options}",
        f".include {NETLIST_COPY}",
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
              "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    lines += operating_points(function, netlist, vdd)

    # transient of each point
    for number, point in enumerate(points):
        arc = point.arc
        before, after = arc.vectors()
        stop = window_s(point.slew, window_ns)
        for pin in function.inputs:
            if pin == arc.pin:
                pairs = ramp(before[pin], after[pin], point.slew, vdd)
            else:
                pairs = [(0.0, before[pin] * vdd), (1.0, before[pin] * vdd)]
            lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {pwl(pairs)} ]")
        loaded = arc.output or function.outputs[0]
        lines.append(f"alter cl_{loaded.lower()} = {point.load * 1e-15:g}")
        lines.append(f"tran {stop / POINTS:.15g} {stop:.15g}{limit}")
        lines.append(f"wrdata run_{number:04d}.txt " + " ".join(saved))
        lines.append(f'echo "done_{number:04d} = 1"')
    lines += ["quit", ".endc", ".end"]
    header = header or spice.header(corner, title=f"{cell} characterisation at {corner.name}")
    return header + "\n".join(lines) + "\n"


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


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

@dataclass
class State:
    supply:   float     # A from VDD
    pullup:   float     # A from VDD into VB through the BBG
    body:     float | None
    outputs:  dict


def column(columns, name, where):
    try:
        return columns[name]
    except KeyError:
        raise CharacteriseError(f"{where}: the run has no column {name}") from None


def measure_run(columns, arc, load_ff, vdd, states, function, netlist, where):
    """Delay, slew, input charge, energy and VB's settling time of one transient.

    An edge that moves no output gives its input charge only, and a cell
    without a body gives no settling time.
    """
    times = columns["time"]
    pin = f"v({arc.pin.lower()})"
    start = EDGE_NS * 1e-9

    # input charge
    current = column(columns, f"i(vin_{arc.pin.lower()})", where)
    charge = -integral(times, current, 0.0, times[-1])
    if arc.output is None:
        return {"charge_fc": charge * 1e15}

    # delay and slew
    out = f"v({arc.output.lower()})"
    t_in = crossing(times, column(columns, pin, where), DELAY_LEVEL * vdd, arc.edge, start, where)
    t_out = crossing(times, column(columns, out, where), DELAY_LEVEL * vdd, arc.output_edge, start, where)
    first, second = (SLEW_LOW, SLEW_HIGH) if arc.output_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
    t_first = crossing(times, columns[out], first * vdd, arc.output_edge, start, where)
    t_second = crossing(times, columns[out], second * vdd, arc.output_edge, t_first, where)

    # energy
    before, after = arc.vectors()
    final = states[state_name(function, after)]
    energy = arc_energy(columns, arc, load_ff, vdd, final, netlist, where)

    # VB's settling
    settle = None
    if netlist.body:
        body = column(columns, f"v(xdut.{netlist.body})", where)
        initial = states[state_name(function, before)].body
        settle = settling(times, body, start, initial, final.body, where) * 1e9
    return {
        "delay_ns":  (t_out - t_in) * 1e9,
        "slew_ns":   (t_second - t_first) * 1e9,
        "charge_fc": charge * 1e15,
        **energy,
        "settle_ns": settle,
        "rows":      len(times),
    }


def settling(times, body, start, initial, final, where):
    """Time after START from which BODY stays within SETTLED of its swing of FINAL, in s.

    The swing runs from INITIAL, VB's operating point before the edge, to
    FINAL, its operating point after it. The time is interpolated between
    the last row outside the band and the first inside it, and a VB still
    outside the band at the window's end is an error.
    """
    swing = abs(final - initial)
    if swing == 0:
        raise CharacteriseError(f"{where}: VB's operating points before and after the edge are both "
                                f"{final:.6g} V, so it has no swing to settle")
    band = SETTLED * swing

    # rows from the edge on
    after = [i for i, t in enumerate(times) if t > start]
    moments = [start] + [times[i] for i in after]
    values = [value_at(times, body, start)] + [body[i] for i in after]

    # last row outside the band
    outside = [i for i, value in enumerate(values) if abs(value - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        distance = values[-1] - final
        raise CharacteriseError(f"{where}: VB ends {distance * 1e3:+.4g} mV from its final operating point "
                                f"{final:.4g} V, {abs(distance) / swing:.2%} of its swing of {swing * 1e3:.4g} mV "
                                f"and outside {SETTLED:.0%}, at the window's end {(moments[-1] - start) * 1e9:.6g} "
                                f"ns after the edge")

    # entry into the band, on the side the row lies
    a, b = values[last], values[last + 1]
    level = final + band if a > final else final - band
    entry = moments[last] + (a - level) * (moments[last + 1] - moments[last]) / (a - b)
    return entry - start


def arc_energy(columns, arc, load_ff, vdd, final, netlist, where):
    """Internal energy of one arc as the supplies deliver it, and its split.

    The energy is VDD times VDD's net charge after the edge, less the final
    leakage over the same span, less the load's charge where VDD charges
    it. The final leakage is the mean supply current over the window's last
    TAIL share. The integral runs only until the rest of the window would
    change the energy by under CONVERGED, because at tt_027C the leakage
    term over the whole window is three to four orders above the energy. The edge
    part closes where the output crosses its 90% (rise) or 10% (fall)
    level, and the body part is the rest. bbg_fj is the BBG's own charge
    into VB less its final current, a figure that is never energy.
    """
    times = columns["time"]
    supply = [-i for i in column(columns, "i(vdd)", where)]
    output = column(columns, f"v({arc.output.lower()})", where)
    start, end = EDGE_NS * 1e-9, times[-1]
    if end <= start:
        raise CharacteriseError(f"{where}: the run ends at {end:.6g} s, before its edge")

    # final leakage, from the end of the run
    tail_start = end - TAIL * (end - start)
    leakage = integral(times, supply, tail_start, end) / (end - tail_start)

    # energy at each row after the edge
    load = load_ff * 1e-15 if arc.output_edge == "rise" else 0.0
    after = next(i for i, t in enumerate(times) if t > start)
    v_start = value_at(times, output, start)
    moments = [start] + times[after:]
    currents = [value_at(times, supply, start)] + supply[after:]
    values = [v_start] + output[after:]
    charge = [0.0]
    for i in range(1, len(moments)):
        charge.append(charge[-1] + (moments[i] - moments[i - 1])
                      * ((currents[i - 1] + currents[i]) / 2 - leakage))
    energy = [vdd * (q - load * (v - v_start)) for q, v in zip(charge, values)]

    # converged where the rest of the window moves it by under CONVERGED
    last = len(energy) - 1
    for i in range(last, -1, -1):
        if abs(energy[-1] - energy[i]) > CONVERGED * abs(energy[i]):
            break
    else:
        i = -1
    converged = i + 1
    if converged >= last or moments[converged] > tail_start:
        rest = abs(energy[-1] - energy[i]) / abs(energy[i]) if energy[i] else math.inf
        raise CharacteriseError(f"{where}: the energy has not converged by the window's end; the window's "
                                f"rest still changes it by {rest:.1%} at {moments[i] * 1e9:.6g} ns")
    span = moments[converged] - start
    total = energy[converged]

    # final leakage against the operating point's
    shift = vdd * abs(leakage - final.supply) * span
    if shift > LEAKAGE_SHIFT * abs(total):
        raise CharacteriseError(f"{where}: the run ends with {leakage:.6g} A of leakage and the operating point "
                                f"gives {final.supply:.6g} A; over {span * 1e9:.6g} ns that moves the energy "
                                f"of {total * 1e15:.4g} fJ by {shift / abs(total):.1%}")

    # edge part to the output's far slew level
    level = (SLEW_HIGH if arc.output_edge == "rise" else SLEW_LOW) * vdd
    closed = crossing(times, output, level, arc.output_edge, start, where)
    edge = vdd * (integral(times, supply, start, closed) - leakage * (closed - start)
                  - load * (value_at(times, output, closed) - v_start))

    # BBG's charge into VB
    bbg = 0.0
    if netlist.pullups:
        pullup = [sum(row) for row in zip(*(column(columns, device_current(p), where) for p in netlist.pullups))]
        pullup_final = integral(times, pullup, tail_start, end) / (end - tail_start)
        bbg = vdd * (integral(times, pullup, start, moments[converged]) - pullup_final * span)

    return {
        "energy_fj":    total * 1e15,
        "edge_fj":      edge * 1e15,
        "body_fj":      (total - edge) * 1e15,
        "bbg_fj":       bbg * 1e15,
        "converged_ns": span * 1e9,
        "leakage_a":    leakage,
    }


def pair_energy(first, second):
    """Rise plus fall energy of one pin's two opposite arcs, in fJ.

    FIRST and SECOND are measured runs of the same pin, side state, slew
    and load with opposite input edges, in either order.
    """
    keys = ("pin", "side", "output")
    if any(first["arc"][k] != second["arc"][k] for k in keys) or \
            {first["arc"]["edge"], second["arc"]["edge"]} != {"rise", "fall"} or \
            (first["input_ns"], first["load_ff"]) != (second["input_ns"], second["load_ff"]):
        raise CharacteriseError(f"runs of {first['arc']} and {second['arc']} are not one pin's rise and fall "
                                f"at one grid point")
    return first["energy_fj"] + second["energy_fj"]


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
    digest.update(spice.initialisation().encode())
    digest.update(deck_text.encode())
    digest.update(netlist.text.encode())
    return digest.hexdigest()


def simulate(cell, function, netlist, corner, points, folder, where):
    """Operating points and the measured POINTS of one deck.

    The ngspice run is kept in FOLDER under the hash of its deck and netlist,
    and is repeated only when either changed; the measurements are always
    taken again from its waveforms.
    """
    text = deck(cell, function, netlist, corner, points)
    key = run_key(text, netlist)
    folder = Path(folder)

    # ngspice, unless this very deck has run here
    started = time.monotonic()
    key_path, figures_path = folder / "key.txt", folder / "figures.json"
    cached = (key_path.is_file() and key_path.read_text() == key and figures_path.is_file()
              and all((folder / f"run_{n:04d}.txt").is_file() for n in range(len(points))))
    if cached:
        figures = json.loads(figures_path.read_text())
    else:
        key_path.unlink(missing_ok=True)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / NETLIST_COPY).write_text(netlist.text)
        try:
            figures = spice.run(text, folder, expected_figures(function, netlist, len(points)))
        except spice.SpiceError as error:
            raise CharacteriseError(f"{where}: {error}") from None
        figures_path.write_text(json.dumps(figures))
        key_path.write_text(key)

    # measurements
    states = read_states(figures, function, netlist, where)
    saved = probes(function, netlist)
    measured = []
    for number, point in enumerate(points):
        label = f"{where}, arc {point.arc.label}, slew {point.slew:g} ns, load {point.load:g} fF"
        before, after = point.arc.vectors()
        columns = read_run(folder / f"run_{number:04d}.txt", saved, label, window_s(point.slew),
                           before, after, corner.vdd)
        result = measure_run(columns, point.arc, point.load, corner.vdd, states, function, netlist, label)
        measured.append({"arc": arc_record(point.arc), "input_ns": point.slew, "load_ff": point.load, **result})
    return {"states": states, "runs": measured, "cached": cached,
            "minutes": (time.monotonic() - started) / 60}


def characterise_cell(cell, corner, grid, folder, netlist_path=None):
    """Tables, leakage, energies and load points of one cell at one corner.

    The grid's runs and the edges that move no output are one deck in
    FOLDER. The search for bends runs its decks in subfolders.
    """
    function = functions.function_of(family_of(cell))
    if function is None:
        return {"cell": cell, "corner": corner.name, "grid": {"slews": list(grid.slews), "loads": list(grid.loads)},
                "runs": [], "toggles": [], "states": {}, "minutes": 0.0, "cached": False,
                "bends": {"added": [], "misses": [], "runs": 0, "minutes": 0.0}}
    netlist = read_netlist(netlist_path or EXTRACTED / f"{cell}.spice", cell)
    if netlist.body and not netlist.pullups:
        raise CharacteriseError(f"{cell}: no BBG pull-up found on {netlist.body}")
    folder = Path(folder)
    where = f"{cell} at {corner.name}"

    # grid and blocked edges
    table = grid_points(function, grid)
    toggles = [Point(arc, grid.slews[0], grid.loads[0]) for arc in toggles_of(function)]
    base = simulate(cell, function, netlist, corner, table + toggles, folder, where)
    runs, blocked = base["runs"][:len(table)], base["runs"][len(table):]

    # load points at bends
    search = BendSearch(cell, function, netlist, corner, grid, folder, where, runs)
    search.run()
    return {
        "cell":     cell,
        "corner":   corner.name,
        "grid":     {"slews": list(grid.slews), "loads": search.loads},
        "states":   {name: vars(state) for name, state in base["states"].items()},
        "runs":     runs + search.table_runs,
        "toggles":  blocked,
        "minutes":  base["minutes"] + search.minutes,
        "cached":   base["cached"] and search.cached,
        "bends":    {"added": sorted(set(search.loads) - set(grid.loads)), "misses": search.misses,
                     "runs": search.count, "minutes": search.minutes},
    }


# ------------------------------------------------------------------------------
# Load points at bends
# ------------------------------------------------------------------------------

QUANTITIES = {"delay_ns": "delay", "slew_ns": "slew"}


class BendSearch:
    """Load points where a delay or slew table of one cell bends.

    On the fastest and slowest slew rows, every arc is simulated at the
    midpoint of each load interval. Where linear interpolation misses a
    midpoint by more than bends.MISS, the interval is halved toward its bend,
    one deck a halving, and a load point is added at the bend, with every
    arc's runs at every slew. The new intervals' midpoints are checked again,
    until none misses or the template holds bends.MOST_LOADS loads.
    """

    def __init__(self, cell, function, netlist, corner, grid, folder, where, runs):
        self.cell, self.function, self.netlist, self.corner = cell, function, netlist, corner
        self.grid, self.folder, self.where = grid, Path(folder), where
        self.rows = tuple(sorted({grid.slews[0], grid.slews[-1]}))
        self.loads = list(grid.loads)
        self.samples = [run for run in runs if run["input_ns"] in self.rows]
        self.table_runs = []
        self.misses = []
        self.count = 0
        self.minutes = 0.0
        self.cached = True
        self.decks = 0

    def simulate(self, points, name):
        if not points:
            return []
        self.decks += 1
        result = simulate(self.cell, self.function, self.netlist, self.corner, points,
                          self.folder / f"{self.decks:02d}_{name}", self.where)
        self.count += len(points)
        self.minutes += result["minutes"]
        self.cached = self.cached and result["cached"]
        return result["runs"]

    def middles(self, intervals):
        arcs = arcs_of(self.function)
        return [Point(arc, slew, bends.midpoint(low, high)) for arc in arcs for slew in self.rows
                for low, high in intervals]

    def series(self):
        """Values along each outer row: {(arc, slew, quantity): {load: value}}."""
        found = {}
        for run in self.samples:
            arc = arc_from_record(run["arc"])
            for quantity in QUANTITIES:
                found.setdefault((arc, run["input_ns"], quantity), {})[run["load_ff"]] = run[quantity]
        return found

    def find_misses(self):
        series = self.series()
        found = []
        for key, values in series.items():
            missed, unknown = bends.interval_misses(values, self.loads)
            if unknown:
                raise CharacteriseError(f"{self.where}: no midpoint run of {key[0].label} at {key[1]:g} ns "
                                        f"between {unknown[0][0]:g} and {unknown[0][1]:g} fF")
            found += [(key, low, high, error) for low, high, error in missed]
        return series, found

    def run(self):
        self.samples += self.simulate(self.middles(list(zip(self.loads, self.loads[1:]))), "middles")
        while True:
            series, missed = self.find_misses()
            if not missed:
                return
            room = bends.MOST_LOADS - len(self.loads)
            if room <= 0:
                break

            # worst miss of each interval, worst intervals first
            worst = {}
            for key, low, high, error in missed:
                if error > worst.get((low, high), (0.0, None))[0]:
                    worst[(low, high)] = (error, key)
            chosen = sorted(worst.items(), key=lambda item: -item[1][0])[:room]
            brackets = [(key, bends.Bracket.around(series[key], self.loads, low, high))
                        for (low, high), (_, key) in chosen]

            # halvings toward each bend
            while not all(bracket.done for _, bracket in brackets):
                points = [Point(key[0], key[1], bracket.probe()) for key, bracket in brackets]
                for (key, bracket), run in zip(brackets, self.simulate(points, "halving")):
                    bracket.take(run["load_ff"], run[key[2]])
                    self.samples.append(run)

            # every arc at every slew on the new loads, and the new midpoints
            added = sorted({bracket.bend() for _, bracket in brackets} - set(self.loads))
            if not added:
                break
            self.loads = sorted(self.loads + added)
            table = [Point(arc, slew, load) for arc in arcs_of(self.function)
                     for slew in self.grid.slews for load in added]
            around = sorted({pair for load in added for pair in zip(self.loads, self.loads[1:]) if load in pair})
            runs = self.simulate(table + self.middles(around), "loads")
            self.table_runs += runs[:len(table)]
            self.samples += [run for run in runs if run["input_ns"] in self.rows]

        # what still misses once the template is full
        self.misses = [{"arc": key[0].label, "quantity": QUANTITIES[key[2]], "input_ns": key[1],
                        "low_ff": low, "high_ff": high, "miss": error}
                       for key, low, high, error in missed]


def arc_record(arc):
    return {"pin": arc.pin, "edge": arc.edge, "side": [list(p) for p in arc.side],
            "output": arc.output, "output_edge": arc.output_edge}


def arc_from_record(record):
    return Arc(record["pin"], record["edge"], tuple(tuple(p) for p in record["side"]),
               record["output"], record["output_edge"])


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def characterise(cells, corners, root=RUNS, progress=print, netlists=None):
    """Every cell at every corner, one ngspice run each, over the allowed cores.

    NETLISTS maps a cell to its extracted netlist, by default the one that
    signoff extract writes into build/extracted.
    """
    netlists = netlists or {}
    jobs = [(cell, corner) for corner in corners for cell in cells]
    results = {}
    started = time.monotonic()
    done = 0
    with ThreadPoolExecutor(max_workers=spice.workers(len(jobs))) as pool:
        futures = {pool.submit(characterise_cell, cell, spice.CORNERS[corner], GRIDS[corner],
                               Path(root) / corner / cell, netlists.get(cell)): (cell, corner)
                   for cell, corner in jobs}
        for future in as_completed(futures):
            cell, corner = futures[future]
            result = future.result()
            results[(cell, corner)] = result
            done += 1
            progress(f"char: {done}/{len(jobs)} {cell} {corner}: {progress_line(result)}, "
                     f"{(time.monotonic() - started) / 60:.2f} min in all")
    return results


def pin_energies(result, slew=None, load=None):
    """Greatest rise plus fall energy of each pin over its side states, at one grid point.

    The point is SLEW and LOAD, by default the cell's first, whose figure is
    the one that signoff's arcs check measures for a pin.
    """
    slew = result["grid"]["slews"][0] if slew is None else slew
    load = result["grid"]["loads"][0] if load is None else load
    pairs = {}
    for run in result["runs"]:
        if (run["input_ns"], run["load_ff"]) == (slew, load):
            arc = run["arc"]
            pairs.setdefault((arc["pin"], json.dumps(arc["side"]), arc["output"]), []).append(run)
    found = {}
    for (pin, _, _), runs in pairs.items():
        if len(runs) != 2:
            raise CharacteriseError(f"{result['cell']}: pin {pin} has {len(runs)} runs of one side state "
                                    f"at {slew:g} ns and {load:g} fF, not a rise and a fall")
        found[pin] = max(found.get(pin, -math.inf), pair_energy(*runs))
    return found


def progress_line(result):
    """Arcs, runs, minutes and pin energies of one cell at one corner, bends apart."""
    arcs = len({json.dumps(r["arc"]) for r in result["runs"]})
    if not arcs:
        return "no arcs"
    bend = result["bends"]
    added = ", ".join(f"{load:g}" for load in bend["added"])
    added = f"{added} fF added" if added else "none added"
    source = "cached" if result["cached"] else f"{result['minutes']:.2f} min"
    energies = ", ".join(f"{pin} {value:.4g}" for pin, value in sorted(pin_energies(result).items()))
    return (f"{arcs} arcs, {source}; bends: {bend['runs']} runs in {bend['minutes']:.2f} min, "
            f"{added}, {len(bend['misses'])} misses left; rise plus fall {energies} fJ")




# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def cell_grid(result):
    """The grid of one cell's tables, with its own load points."""
    return Grid(slews=tuple(result["grid"]["slews"]), loads=tuple(result["grid"]["loads"]))


def _grid_runs(runs, grid, where):
    """RUNS of one arc placed on GRID, by their slew and load."""
    table = [[None] * len(grid.loads) for _ in grid.slews]
    for run in runs:
        try:
            s, l = grid.slews.index(run["input_ns"]), grid.loads.index(run["load_ff"])
        except ValueError:
            raise CharacteriseError(f"{where}: a run at {run['input_ns']:g} ns and {run['load_ff']:g} fF "
                                    f"is off the grid") from None
        table[s][l] = run
    if any(run is None for row in table for run in row):
        raise CharacteriseError(f"{where}: a grid point has no run")
    return table


def _values(placed, key):
    return [[run[key] for run in row] for row in placed]


def timing_groups(result, grid):
    """Liberty timing groups of one cell: tables of the slowest allowed side state.

    Each energy is that of the side state whose energy is greatest at that
    grid point, with that same run's split into its edge and body parts.
    """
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
            where = f"{result['cell']} at {result['corner']}, {pin} to {output} {output_edge}"
            placed = {side: _grid_runs(runs, grid, where) for side, runs in states.items()}
            entry[delay] = slowest({side: _values(table, "delay_ns") for side, table in placed.items()})
            entry[transition] = slowest({side: _values(table, "slew_ns") for side, table in placed.items()})
            greatest = [[max((table[s][l] for table in placed.values()), key=lambda run: run["energy_fj"])
                         for l in range(len(grid.loads))] for s in range(len(grid.slews))]
            entry[energy] = _values(greatest, "energy_fj")
            entry[energy.replace("energy", "split")] = greatest
        found.append(entry)
    return found


def pin_capacitances(function, result, vdd):
    """Charge over swing of each input, in fF, over its side states and edges.

    Each side state's figure for an edge is the mean over that edge's runs,
    the edges that move no output included. Liberty gives the geometric
    mean of the least and greatest state, which lies within a factor of
    CAPACITANCE_FACTOR of every state when any figure does.
    """
    pins = {}
    for pin in function.inputs:
        states = {}
        for run in result["runs"] + result["toggles"]:
            if run["arc"]["pin"] == pin:
                key = (json.dumps(run["arc"]["side"]), run["arc"]["edge"])
                states.setdefault(key, []).append(abs(run["charge_fc"]) / vdd)
        means = {key: sum(values) / len(values) for key, values in states.items()}
        by_edge = {edge: [value for (_, e), value in means.items() if e == edge] for edge in ("rise", "fall")}
        if not by_edge["rise"] or not by_edge["fall"]:
            raise CharacteriseError(f"{result['cell']}: input {pin} has no run to measure its capacitance")
        least, most = min(means.values()), max(means.values())
        figure = math.sqrt(least * most)
        pins[pin] = {
            "rise":   math.sqrt(min(by_edge["rise"]) * max(by_edge["rise"])),
            "fall":   math.sqrt(min(by_edge["fall"]) * max(by_edge["fall"])),
            "both":   figure,
            "least":  least,
            "most":   most,
            "factor": most / figure,
        }
    return pins


def leakage_states(function, result, vdd):
    """Leakage power of every input state, in nW, by its Liberty condition."""
    leakage = {}
    for state, figures in result["states"].items():
        when = "&".join(name if bit == "1" else f"!{name}" for name, bit in zip(function.inputs, state))
        leakage[when] = vdd * figures["supply"] * 1e9
    return leakage


def cell_entry(cell, function, result, vdd, area):
    grid = cell_grid(result)
    if function is None:
        return {"name": cell, "area": area, "function": None, "pins": {}, "leakage": {}, "timing": [],
                "grid": grid, "bends": result["bends"]}
    return {
        "name":      cell,
        "area":      area,
        "function":  dict(function.expression),
        "pins":      pin_capacitances(function, result, vdd),
        "leakage":   leakage_states(function, result, vdd),
        "timing":    timing_groups(result, grid),
        "grid":      grid,
        "bends":     result["bends"],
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
    """Each arc's energy, its edge and body parts, the BBG's charge and VB's settling, as CSV."""
    lines = [f"# Internal energy at {corner.name} split into its edge and body parts, and the BBG's charge "
             f"into VB times VDD, which is no part of it, in fJ, and the time from the edge until VB stays "
             f"within {SETTLED:.0%} of its swing, in ns; written by safebody.characterise",
             "cell,output,pin,when,output_edge,slew_ns,load_ff,edge_fj,body_fj,total_fj,bbg_fj,settle_ns"]
    for entry in entries:
        grid = entry["grid"]
        for group in entry["timing"]:
            for edge in ("rise", "fall"):
                for s, row in enumerate(group[f"{edge}_split"]):
                    for l, run in enumerate(row):
                        settle = "" if run["settle_ns"] is None else f"{run['settle_ns']:.4g}"
                        lines.append(f"{entry['name']},{group['output']},{group['pin']},{group['when']},{edge},"
                                     f"{grid.slews[s]:g},{grid.loads[l]:g},{run['edge_fj']:.4g},"
                                     f"{run['body_fj']:.4g},{run['energy_fj']:.4g},{run['bbg_fj']:.4g},{settle}")
    return "\n".join(lines) + "\n"


def checks_report(corner, entries):
    """Load points added at bends, misses left, and pin capacitance spreads."""
    lines = [f"# Load points at bends and pin capacitance over side states at {corner.name}; written by "
             f"safebody.characterise. A bend row gives a midpoint's interpolation miss in percent, a "
             f"capacitance row the factor between Liberty's figure and its farthest side state.",
             "cell,check,item,value,limit,met"]
    for entry in entries:
        if entry["function"] is None:
            continue
        name, bend = entry["name"], entry["bends"]
        added = " ".join(f"{load:g}" for load in bend["added"])
        added = f"{added} fF added" if added else "none added"
        lines.append(f"{name},loads,{added},{len(entry['grid'].loads)},{bends.MOST_LOADS},yes")
        for miss in bend["misses"]:
            item = (f"{miss['arc']} {miss['quantity']} at {miss['input_ns']:g} ns "
                    f"between {miss['low_ff']:g} and {miss['high_ff']:g} fF")
            lines.append(f"{name},bend,{item},{miss['miss'] * 100:.1f},{bends.MISS * 100:g},no")
        for pin, figures in entry["pins"].items():
            met = "yes" if figures["factor"] <= CAPACITANCE_FACTOR else "no"
            lines.append(f"{name},capacitance,{pin} {figures['least']:.4g} to {figures['most']:.4g} fF,"
                         f"{figures['factor']:.3f},{CAPACITANCE_FACTOR:g},{met}")
    return "\n".join(lines) + "\n"


def specify_delays(entry, typical):
    """Specify rows of one cell at the stated grid point of the corner's grid."""
    base = GRIDS[typical]
    slew, load = base.slews[SPECIFY_POINT[0]], base.loads[SPECIFY_POINT[1]]
    s, l = entry["grid"].slews.index(slew), entry["grid"].loads.index(load)
    return [(group["when"], group["pin"], group["output"], group["cell_rise"][s][l], group["cell_fall"][s][l])
            for group in entry["timing"]]


def write_views(cells, corners, results, cells_folder, lib_folder, typical="tt_027C", library=LIBRARY):
    """Liberty and its two reports for each corner, and Verilog from the typical one.

    Each corner's files are named LIBRARY_CORNER.lib, LIBRARY_CORNER.body.csv
    and LIBRARY_CORNER.checks.csv.
    """
    lib_folder = Path(lib_folder)
    lib_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner_name in corners:
        corner, grid = spice.CORNERS[corner_name], GRIDS[corner_name]
        entries = []
        for cell in cells:
            function = functions.function_of(family_of(cell))
            area = area_from_lef(Path(cells_folder) / f"{cell}.lef", cell)
            entries.append(cell_entry(cell, function, results[(cell, corner_name)], corner.vdd, area))
        name = f"{library}_{corner_name}"
        written.append(write_library(lib_folder / f"{name}.lib", name, corner, grid, entries))
        for suffix, text in ((".body.csv", body_report(corner, entries)),
                             (".checks.csv", checks_report(corner, entries))):
            path = lib_folder / f"{name}{suffix}"
            path.write_text(text)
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
            path.write_text(verilog_text(topology, specify_delays(entry, typical), note))
            written.append(path)
    return written


def drive_of(cell):
    return int(cell.rsplit("_", 1)[1])
