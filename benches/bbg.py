# ==============================================================================
# bbg.py    Body levels: node model and closed form against extraction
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

from safebody import characterise, fit, functions, model, scripts, spice

history = scripts.load(Path(__file__).with_name("history.py"))

BenchError = history.BenchError

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CELLS    = ("safebody__inv_1", "safebody__xor2_1", "safebody__xnor2_1", "safebody__gt1_1")
FIT      = Path("build/model/fit.csv")
OUTPUT   = Path("build/bbg")
LEVEL    = 0.1           # of VDD, an output within this of its rail has its level


# ------------------------------------------------------------------------------
# Corner and parameters
# ------------------------------------------------------------------------------

def corner_of(argument):
    """signoff's corner, or one of the fitted corners by hand."""
    if os.environ.get("SIGNOFF_CORNER"):
        return history.corner_of(argument)
    if argument is None:
        raise BenchError("no corner: SIGNOFF_CORNER is not set and --corner was not given")
    try:
        return fit.corner_by_name(argument)
    except fit.FitError as error:
        raise BenchError(str(error)) from None


def parameters_of(corner, path=FIT):
    """The fitted devices of CORNER, which must be fitted at its process and temperature."""
    try:
        return model.fitted(path, corner)
    except model.ModelError as error:
        raise BenchError(str(error)) from None


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def state_label(function, vector):
    return characterise.state_name(function, vector)


def deck(cell, function, ports, body, corner, netlist_path):
    """The operating point of every input state, VB and the outputs echoed."""
    states = characterise.input_states(function)
    lines = [history.header(corner, f"{cell} body levels at {corner.name}"),
             f".include {Path(netlist_path).resolve()}",
             "VDD VDD 0 {vdd}",
             "VSS VSS 0 0"]
    lines += [f"VIN_{pin} {pin} 0 0" for pin in function.inputs]
    lines += [f"XDUT {' '.join(ports)} {cell}", ".control", "set num_threads=1"]
    for vector in states:
        label = state_label(function, vector)
        lines += [f"alter VIN_{pin} dc = {vector[pin] * corner.vdd:g}" for pin in function.inputs]
        lines += ["op", f'echo "vb_{label} = $&v(xdut.{body.lower()})"']
        lines += [f'echo "{output.lower()}_{label} = $&v({output.lower()})"' for output in function.outputs]
    lines += [".endc", ".end"]
    figures = [f"vb_{state_label(function, v)}" for v in states]
    figures += [f"{o.lower()}_{state_label(function, v)}" for v in states for o in function.outputs]
    return "\n".join(lines) + "\n", figures


# ------------------------------------------------------------------------------
# One cell
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Level:
    cell:       str
    state:      str
    output:     int          # the output's logic level, 1 for VH
    simulated:  float        # V
    node:       float        # V
    closed:     float        # V
    on_vds:     float        # V, the closed form's on device
    below:      bool         # that VDS is under 4 VT

    @property
    def node_error_mv(self):
        return abs(self.node - self.simulated) * 1e3

    @property
    def closed_error_mv(self):
        return abs(self.closed - self.simulated) * 1e3


def bbg_devices(instances, body, parameters, cell):
    """The fitted pull-up and pull-down of the BBG: the devices whose channel ends on VB."""
    ups = [i for i in instances if body in (i.drain, i.source) and model.polarity(i.model) == "p"]
    downs = [i for i in instances if body in (i.drain, i.source) and model.polarity(i.model) == "n"]
    if len(ups) != 1 or len(downs) != 1:
        raise BenchError(f"{cell}: the BBG has {len(ups)} pull-ups and {len(downs)} pull-downs on {body}, "
                         f"not one each")
    try:
        return (parameters.of(ups[0].model, ups[0].width, ups[0].length),
                parameters.of(downs[0].model, downs[0].width, downs[0].length))
    except model.ModelError as error:
        raise BenchError(f"{cell}: {error}") from None


def measure_cell(cell, corner, parameters, folder):
    """Simulated, node-model and closed-form VB of every input state of one cell."""
    function = functions.function_of(characterise.family_of(cell))
    if function is None or len(function.outputs) != 1:
        raise BenchError(f"{cell} has no single-output function")
    where = f"{cell} at {corner.name}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = history.extracted(cell)
    netlist_path = folder / f"{cell}.spice"
    netlist_path.write_text("\n".join(lines) + "\n")
    try:
        ports, instances = model.read_instances(netlist_path.read_text(), cell)
        body = model.body_net(instances, cell)
    except model.ModelError as error:
        raise BenchError(str(error)) from None
    up, down = bbg_devices(instances, body, parameters, cell)

    # closed form
    try:
        high = model.closed_high(up, down, corner.vdd)
        low = model.closed_low(up, down, corner.vdd)
    except model.ModelError as error:
        raise BenchError(f"{where}: {error}") from None

    # extracted cell in ngspice
    text, names = deck(cell, function, ports, body, corner, netlist_path)
    try:
        figures = spice.run(text, folder / "op", names)
    except spice.SpiceError as error:
        raise BenchError(f"{where}: {error}") from None

    # node model, state by state
    output = function.outputs[0]
    levels = []
    for vector in characterise.input_states(function):
        label = state_label(function, vector)
        logic = function.value(output, vector)
        level = figures[f"{output.lower()}_{label}"]
        if abs(level - logic * corner.vdd) > LEVEL * corner.vdd:
            raise BenchError(f"{where}, inputs {label}: {output} is at {level:.4f} V, not at its level {logic}")
        inputs = {pin: vector[pin] * corner.vdd for pin in function.inputs}
        try:
            node, _ = model.body_level(instances, body, parameters, inputs, corner.vdd, corner.temp,
                                       f"{where}, inputs {label}")
        except model.ModelError as error:
            raise BenchError(str(error)) from None
        closed = high if logic else low
        levels.append(Level(cell, label, logic, figures[f"vb_{label}"], node, closed.volts, closed.on_vds,
                            closed.below))
    return levels


def measure(cells, corner, parameters, folder):
    """Every cell at one corner, one worker a cell, over the allowed cores."""
    calls = [partial(measure_cell, cell, corner, parameters, Path(folder) / cell) for cell in cells]
    return [level for levels in spice.run_all(calls) for level in levels]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def greatest(levels, output, error):
    """The level of that output whose ERROR ('node' or 'closed') is greatest; the first on a tie."""
    chosen = [level for level in levels if level.output == output]
    if not chosen:
        raise BenchError(f"no input state with the output at {output}")
    return max(chosen, key=lambda level: getattr(level, f"{error}_error_mv"))


def figures_of(levels):
    """The four printed figures, each with the level that decides it."""
    return {
        "vh_error_mv":         greatest(levels, 1, "node"),
        "vl_error_mv":         greatest(levels, 0, "node"),
        "closed_vh_error_mv":  greatest(levels, 1, "closed"),
        "closed_vl_error_mv":  greatest(levels, 0, "closed"),
    }


def value_of(name, level):
    return level.closed_error_mv if name.startswith("closed") else level.node_error_mv


def csv_text(levels, corner):
    buffer = io.StringIO()
    buffer.write(f"# Body levels of every cell and input state at {corner.name}, V; written by benches/bbg.py\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["cell", "inputs", "output", "simulated_v", "node_v", "closed_v", "closed_on_vds_v",
                     "on_vds_below_4vt", "node_error_mv", "closed_error_mv"])
    for level in levels:
        writer.writerow([level.cell, level.state, level.output, f"{level.simulated:.5f}", f"{level.node:.5f}",
                         f"{level.closed:.5f}", f"{level.on_vds:.3e}", int(level.below),
                         f"{level.node_error_mv:.2f}", f"{level.closed_error_mv:.2f}"])
    return buffer.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Body levels: node model and closed form against extraction")
    parser.add_argument("--corner", help="a fitted corner when signoff does not set SIGNOFF_CORNER")
    parser.add_argument("--fit", default=str(FIT), help="the fitted table")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    try:
        corner = corner_of(arguments.corner)
        output = OUTPUT / f"levels_{corner.name}.csv"

        # A failed run leaves no table, so nobody reads a stale one.
        output.unlink(missing_ok=True)

        parameters = parameters_of(corner, arguments.fit)
        folder = Path(os.environ.get("SIGNOFF_DIR") or OUTPUT / "runs" / corner.name)
        levels = measure(CELLS, corner, parameters, folder)
        history.write(output, csv_text(levels, corner))
        figures = figures_of(levels)
    except (BenchError, spice.SpiceError) as error:
        print(f"bbg: {error}", file=sys.stderr)
        return 1

    print(f"bbg at {corner.name}, {corner.vdd:g} V and {corner.temp:g} C, "
          f"{(time.monotonic() - began) / 60:.2f} minutes on {spice.workers(len(CELLS))} workers")
    print(f"{'cell':<20} {'inputs':>6} {'Y':>2} {'simulated':>10} {'node':>8} {'closed':>8}  closed on VDS")
    for level in levels:
        mark = "  under 4 VT" if level.below else ""
        print(f"{level.cell:<20} {level.state:>6} {level.output:>2} {level.simulated:>10.4f} "
              f"{level.node:>8.4f} {level.closed:>8.4f}  {level.on_vds:.2e} V{mark}")
    for name, level in figures.items():
        print(f"{name} = {value_of(name, level):.2f}")
        print(f"  decided by {level.cell} inputs {level.state}")
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
