# ==============================================================================
# kit.py    GLBB cells against the kit's cells, same supply
# ==============================================================================

import argparse
import csv
import io
import os
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from safebody import characterise, functions, scripts, spice
from safebody.characterise import CharacteriseError

history = scripts.load(Path(__file__).with_name("history.py"))

BenchError = history.BenchError

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CELLS        = history.CELLS
KIT_LIBRARY  = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SLEW_INDEX   = 1          # of the corner's Liberty grid
LOAD_FF      = 8.0
WINDOW       = 50e-3      # s after the input ramp; an output that has not crossed by then takes it
OUTPUT       = Path("build/kit")
POINTS       = characterise.POINTS
HALF         = characterise.DELAY_LEVEL
LEVEL        = 0.1        # of VDD, an output's rest from its function's level

# The judged kit cell first, then the kit cells printed beside it.
COUNTERPARTS = {
    "safebody__inv_1":    ("sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__inv_1"),
    "safebody__xor2_1":   ("sky130_fd_sc_hd__xor2_1",),
    "safebody__xnor2_1":  ("sky130_fd_sc_hd__xnor2_1",),
    "safebody__gt1_1":    ("sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__and2b_1"),
}

# Functions of the kit cells, by the kit's pin names.
KIT_FUNCTIONS = {
    "sky130_fd_sc_hd__inv_1":   functions.Function(("A",), ("Y",), {"Y": "!A"}, {"0": "1", "1": "0"}),
    "sky130_fd_sc_hd__xor2_1":  functions.Function(("A", "B"), ("X",), {"X": "(A^B)"},
                                                   {"00": "0", "01": "1", "10": "1", "11": "0"}),
    "sky130_fd_sc_hd__xnor2_1": functions.Function(("A", "B"), ("Y",), {"Y": "!(A^B)"},
                                                   {"00": "1", "01": "0", "10": "0", "11": "1"}),
    "sky130_fd_sc_hd__and2b_1": functions.Function(("A_N", "B"), ("X",), {"X": "(!A_N&B)"},
                                                   {"00": "0", "01": "1", "10": "0", "11": "0"}),
}

# Supply and well pins of a kit cell, and the bench's nets that they take.
KIT_SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
WRAPPER      = "bench_{cell}"


# ------------------------------------------------------------------------------
# Cells under test
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Dut:
    """One cell as the deck instantiates it, with ports inputs, outputs, VDD, VSS."""
    name:      str
    function:  functions.Function
    subckt:    str       # the name instantiated
    ports:     tuple
    text:      str       # netlist text, written into the run folder
    pullups:   tuple     # BBG pull-ups, as characterise.read_netlist finds them
    body:      str | None
    kit:       bool


def kit_library():
    root, kit = os.environ.get("PDK_ROOT"), os.environ.get("PDK", "sky130A")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell library cannot be found")
    path = Path(root) / kit / KIT_LIBRARY
    if not path.is_file():
        raise BenchError(f"the kit's cell library {path} is missing")
    return path


def kit_dut(name, library=None):
    """A kit cell from the kit's SPICE library, its wells on the rails."""
    function = KIT_FUNCTIONS.get(name)
    library = Path(library) if library else kit_library()
    lines = history.subcircuit(library.read_text(), name)
    if lines is None:
        raise BenchError(f"the kit's cell library {library} has no subcircuit {name}")
    if function is None:
        raise BenchError(f"{name} has no function table in the kit bench")
    ports = lines[0].split()[2:]
    logic = set(function.inputs + function.outputs)
    unknown = [p for p in ports if p not in logic and p not in KIT_SUPPLIES]
    missing = sorted(logic - set(ports))
    if unknown or missing:
        raise BenchError(f"{name} in {library} has ports {' '.join(ports)}; the bench expects "
                         f"{' '.join(sorted(logic))} and {' '.join(KIT_SUPPLIES)}")
    wrapper = WRAPPER.format(cell=name)
    outer = function.inputs + function.outputs + ("VDD", "VSS")
    text = "\n".join([f"* {name} from {library}, its wells on the rails; written by benches/kit.py",
                      *lines, "",
                      f".subckt {wrapper} {' '.join(outer)}",
                      f"X0 {' '.join(KIT_SUPPLIES.get(p, p) for p in ports)} {name}",
                      f".ends {wrapper}"]) + "\n"
    return Dut(name, function, wrapper, outer, text, (), None, True)


def glbb_dut(name):
    """A GLBB cell's extracted netlist, from signoff's or build/extracted."""
    function = functions.function_of(characterise.family_of(name))
    if function is None:
        raise BenchError(f"{name} has no logic function, so no arcs")
    text = "\n".join(history.extracted(name)) + "\n"
    try:
        netlist = characterise.parse_netlist(text, name, f"{name}'s extracted netlist")
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    if not netlist.pullups:
        raise BenchError(f"{name}: no BBG pull-up found in its netlist")
    return Dut(name, function, name, netlist.ports, text, netlist.pullups, netlist.body, False)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def grid_slew(corner):
    return characterise.GRIDS[corner.name].slews[SLEW_INDEX]


def stop_of(slew_ns, window=WINDOW):
    return characterise.window_s(slew_ns, window * 1e9)


def deck(dut, corner, arcs, options=characterise.TRANSIENT, maximum_step=None, window=WINDOW):
    """The characteriser's deck of every arc at the bench's slew and load, from signoff's header."""
    points = [characterise.Point(arc, grid_slew(corner), LOAD_FF) for arc in arcs]
    header = history.header(corner, f"{dut.name} against the kit at {corner.name}")
    return characterise.deck(dut.subckt, dut.function, dut, corner, points, header, options, window * 1e9,
                             maximum_step)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ArcResult:
    cell:       str
    arc:        characterise.Arc
    delay:      float     # s; the rest of the window where the output has not crossed
    crossed:    bool
    energy:     float     # fJ
    converged:  bool      # the energy converged; else it is the whole window's


def window_energy(columns, arc, vdd, final, where):
    """Section 7's energy over the whole window, for an output that has not crossed.

    It is VDD's net charge less the final state's leakage, both over the
    window after the edge, less the load's charge where VDD charges it.
    """
    times = columns["time"]
    start, end = characterise.EDGE_NS * 1e-9, times[-1]
    supply = [-i for i in characterise.column(columns, "i(vdd)", where)]
    output = characterise.column(columns, f"v({arc.output.lower()})", where)
    load = LOAD_FF * 1e-15 if arc.output_edge == "rise" else 0.0
    swing = characterise.value_at(times, output, end) - characterise.value_at(times, output, start)
    charge = characterise.integral(times, supply, start, end) - final.supply * (end - start) - load * swing
    return vdd * charge * 1e15


def measure_arc(columns, dut, arc, states, vdd, where):
    """Delay and energy of one arc; only a kit cell may fail to cross in the window."""
    times = columns["time"]
    start = characterise.EDGE_NS * 1e-9
    _, after = arc.vectors()
    final = states[characterise.state_name(dut.function, after)]
    try:
        t_in = characterise.crossing(times, columns[f"v({arc.pin.lower()})"], HALF * vdd, arc.edge, start, where)
        try:
            t_out = characterise.crossing(times, columns[f"v({arc.output.lower()})"], HALF * vdd,
                                          arc.output_edge, start, where)
        except CharacteriseError:
            if not dut.kit:
                raise
            return ArcResult(dut.name, arc, times[-1] - t_in, False,
                             window_energy(columns, arc, vdd, final, where), False)
        energy = characterise.arc_energy(columns, arc, LOAD_FF, vdd, final, dut, where)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    return ArcResult(dut.name, arc, t_out - t_in, True, energy["energy_fj"], True)


@dataclass(frozen=True)
class CellResult:
    name:     str
    arcs:     list
    leakage:  float     # A, mean over input states

    @property
    def worst(self):
        if not self.arcs:
            raise BenchError(f"{self.name}: no arc to take the delay from")
        worst = max(self.arcs, key=lambda r: r.delay)
        if not worst.delay > 0:
            raise BenchError(f"{self.name}: its worst delay, {worst.delay * 1e9:.4g} ns of arc {worst.arc.label}, "
                             f"is not positive")
        return worst

    @property
    def crossed(self):
        return all(r.crossed for r in self.arcs)

    def pairs(self):
        """Rise plus fall energy, fJ, of each pin and side state."""
        found = {}
        for r in self.arcs:
            found.setdefault((r.arc.pin, r.arc.side, r.arc.output), []).append(r)
        for key, runs in found.items():
            if sorted(r.arc.edge for r in runs) != ["fall", "rise"]:
                raise BenchError(f"{self.name}: pin {key[0]} has edges {[r.arc.edge for r in runs]} "
                                 f"in one side state, not a rise and a fall")
        return {key: sum(r.energy for r in runs) for key, runs in found.items()}

    @property
    def energy(self):
        """The greatest rise plus fall energy over pins and side states, fJ."""
        pairs = self.pairs()
        if not pairs:
            raise BenchError(f"{self.name}: no arc to take the energy from")
        return max(pairs.values())


def check_levels(dut, states, vdd, where):
    """Every state's outputs at the function's levels, within LEVEL of VDD.

    A kit output that never crosses is taken as late, so a wrong function
    table or pin would otherwise pass as a slow cell.
    """
    for vector in characterise.input_states(dut.function):
        state = characterise.state_name(dut.function, vector)
        for output in dut.function.outputs:
            expected = dut.function.value(output, vector) * vdd
            found = states[state].outputs[output]
            if abs(found - expected) > LEVEL * vdd:
                raise BenchError(f"{where}: with inputs {state}, {output} rests at {found:.4g} V, "
                                 f"not at {expected:g} V as its function gives")


def simulate(dut, corner, folder, options=characterise.TRANSIENT, maximum_step=None):
    """Every arc of one cell at one corner, in a folder of its own."""
    arcs = characterise.arcs_of(dut.function)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / characterise.NETLIST_COPY).write_text(dut.text)
    where = f"{dut.name} at {corner.name}"
    text = deck(dut, corner, arcs, options, maximum_step)
    saved = characterise.probes(dut.function, dut)
    runs = [history.Run(f"arc {arc.label}", stop_of(grid_slew(corner)), *arc.vectors()) for arc in arcs]
    figures = history.run_spice(text, folder, runs, saved, corner.vdd, where,
                                characterise.expected_figures(dut.function, dut, 0))
    try:
        states = characterise.read_states(figures, dut.function, dut, where)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    check_levels(dut, states, corner.vdd, where)

    found = []
    for number, (arc, run) in enumerate(zip(arcs, runs)):
        at = f"{where}, arc {arc.label}"
        columns = history.waveform(folder / f"run_{number:04d}.txt", saved, run, corner.vdd, at)
        found.append(measure_arc(columns, dut, arc, states, corner.vdd, at))
    leakage = sum(s.supply for s in states.values()) / len(states)
    return CellResult(dut.name, found, leakage)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    cell:  CellResult
    kit:   CellResult

    @property
    def speedup(self):
        return self.kit.worst.delay / self.cell.worst.delay

    @property
    def energy_ratio(self):
        if not self.kit.energy > 0:
            raise BenchError(f"{self.kit.name}'s energy of {self.kit.energy:.4g} fJ is not positive")
        return self.cell.energy / self.kit.energy


def least_speedup(comparisons):
    if not comparisons:
        raise BenchError("no cell to take the speedup from")
    return min(comparisons, key=lambda c: c.speedup)


def greatest_energy_ratio(comparisons):
    if not comparisons:
        raise BenchError("no cell to take the energy ratio from")
    return max(comparisons, key=lambda c: c.energy_ratio)


def compare(results, judged=True):
    """Each GLBB cell against its judged kit cell, or against those printed beside it."""
    found = []
    for cell, kits in COUNTERPARTS.items():
        for kit in (kits[:1] if judged else kits[1:]):
            if cell not in results or kit not in results:
                raise BenchError(f"no result for {cell if cell not in results else kit}")
            found.append(Comparison(results[cell], results[kit]))
    return found


def short(name):
    return name.split("__", 1)[1]


def figures(comparisons):
    """The figures that signoff reads, by name, as printed."""
    found = {"speedup": least_speedup(comparisons).speedup,
             "energy_ratio": greatest_energy_ratio(comparisons).energy_ratio,
             "crossed": float(all(c.kit.crossed for c in comparisons))}
    for c in comparisons:
        found[f"speedup_{short(c.cell.name)}"] = c.speedup
        found[f"energy_ratio_{short(c.cell.name)}"] = c.energy_ratio
    return found


def figure_lines(found):
    """One `name = number` line a figure, to six significant digits, never clipped."""
    return [f"{name} = {value:.6g}" for name, value in found.items()]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

COMPARISON_COLUMNS = ["cell", "kit_cell", "cell_delay_ns", "cell_arc", "kit_delay_ns", "kit_arc", "speedup",
                      "crossed", "cell_energy_fj", "kit_energy_fj", "energy_ratio", "cell_leakage_na",
                      "kit_leakage_na"]


def comparison_text(comparisons, corner, what):
    buffer = io.StringIO()
    slew = grid_slew(corner)
    buffer.write(f"# {what} at {corner.name}, {slew:g} ns and {LOAD_FF:g} fF; written by benches/kit.py\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COMPARISON_COLUMNS)
    for c in comparisons:
        writer.writerow([c.cell.name, c.kit.name, f"{c.cell.worst.delay * 1e9:.6g}", c.cell.worst.arc.label,
                         f"{c.kit.worst.delay * 1e9:.6g}", c.kit.worst.arc.label, f"{c.speedup:.4f}",
                         int(c.kit.crossed), f"{c.cell.energy:.6g}", f"{c.kit.energy:.6g}",
                         f"{c.energy_ratio:.4f}", f"{c.cell.leakage * 1e9:.6g}", f"{c.kit.leakage * 1e9:.6g}"])
    return buffer.getvalue()


def arcs_text(results, corner):
    buffer = io.StringIO()
    buffer.write(f"# Every arc of the GLBB and kit cells at {corner.name}, {grid_slew(corner):g} ns and "
                 f"{LOAD_FF:g} fF; written by benches/kit.py\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["cell", "pin", "edge", "when", "output", "output_edge", "delay_ns", "crossed", "energy_fj",
                     "energy_converged"])
    for result in results.values():
        for r in result.arcs:
            a = r.arc
            writer.writerow([r.cell, a.pin, a.edge, a.when, a.output, a.output_edge, f"{r.delay * 1e9:.6g}",
                             int(r.crossed), f"{r.energy:.6g}", int(r.converged)])
    return buffer.getvalue()


def duts():
    """Every GLBB cell and kit cell of the comparison, all read before any run."""
    found = {name: glbb_dut(name) for name in CELLS}
    for kits in COUNTERPARTS.values():
        for kit in kits:
            if kit not in found:
                found[kit] = kit_dut(kit)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="GLBB cells against the kit's cells at the same supply")
    parser.add_argument("--corner", help="corner when signoff does not set SIGNOFF_CORNER")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    try:
        corner = history.corner_of(arguments.corner)
        folder = Path(os.environ.get("SIGNOFF_DIR") or OUTPUT / "runs" / corner.name)
        outputs = {name: OUTPUT / f"{name}_{corner.name}.csv" for name in ("kit", "context", "arcs")}
        for path in outputs.values():
            path.unlink(missing_ok=True)

        cells = duts()
        calls = [partial(simulate, dut, corner, folder / name) for name, dut in cells.items()]
        results = dict(zip(cells, spice.run_all(calls)))
        judged, context = compare(results), compare(results, judged=False)
        found = figures(judged)
        history.write(outputs["kit"], comparison_text(judged, corner, "GLBB cells against the judged kit cell"))
        history.write(outputs["context"], comparison_text(context, corner, "GLBB cells against kit cells "
                                                                          "of their own function"))
        history.write(outputs["arcs"], arcs_text(results, corner))
    except (BenchError, spice.SpiceError) as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1

    print(f"kit at {corner.name}, {grid_slew(corner):g} ns slew and {LOAD_FF:g} fF load, "
          f"{(time.monotonic() - began) / 60:.2f} minutes on {spice.workers(len(cells))} workers")
    for c in judged + context:
        print(f"{c.cell.name} against {c.kit.name}: worst {c.cell.worst.delay * 1e9:.5g} ns "
              f"({c.cell.worst.arc.label}) and {c.kit.worst.delay * 1e9:.5g} ns ({c.kit.worst.arc.label}), "
              f"speedup {c.speedup:.4f}; energy {c.cell.energy:.4g} and {c.kit.energy:.4g} fJ, "
              f"ratio {c.energy_ratio:.4f}; mean leakage {c.cell.leakage * 1e9:.4g} and "
              f"{c.kit.leakage * 1e9:.4g} nA")
    for result in results.values():
        late = [r.arc.label for r in result.arcs if not r.crossed]
        if late:
            print(f"{result.name}: {', '.join(late)} did not cross half supply within {WINDOW * 1e3:g} ms; "
                  f"the window is taken as the delay, so the speedup is a lower bound")
    print(f"wrote {', '.join(str(p) for p in outputs.values())}")
    for line in figure_lines(found):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
