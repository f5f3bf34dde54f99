# ==============================================================================
# thesis.py    GLBB delay over the static twin's at the thesis's supply
# ==============================================================================

import argparse
import csv
import dataclasses
import io
import os
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from safebody import characterise, functions, model, scripts, spice

history = scripts.load(Path(__file__).with_name("history.py"))

BenchError = history.BenchError

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CELLS              = history.CELLS                  # the central GLBB cells
INVERTER           = "safebody__inv_1"              # the cell the model predicts
CORNER             = "tt_027C"                      # corner and supply by hand,
VDD                = 0.4                            # when signoff sets neither
FIT                = Path("build/model/fit.csv")    # from make fit
OUTPUT             = Path("build/thesis")

# The logic devices of inv_1. Their output capacitance is the same in the
# GLBB cell and its twin, since inv_1's BBG loads A, not Y, and the twin
# keeps the extracted parasitics. The BBG moves picoamperes into
# femtofarads, so VB holds its level through an output edge (gain 0).
NFET               = (model.NFET_LVT, 0.42, 0.15)
PFET               = (model.PFET, 0.84, 0.15)
CAPACITANCE_RATIO  = 1.0
GAIN               = 0.0


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

def corner_of(corner_argument, vdd_argument):
    """signoff's corner and supply from the environment, or the ones given by hand."""
    if os.environ.get("SIGNOFF_CORNER"):
        corner = history.corner_of(corner_argument)
        if vdd_argument is not None and abs(vdd_argument - corner.vdd) > 1e-9:
            raise BenchError(f"--vdd {vdd_argument:g} differs from SIGNOFF_VDD {corner.vdd:g}")
        return corner
    corner = history.corner_of(corner_argument or CORNER)
    return dataclasses.replace(corner, vdd=VDD if vdd_argument is None else vdd_argument)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    high:  float     # V, VB with A low (Y high)
    low:   float     # V, VB with A high (Y low)
    fall:  float     # GLBB over twin, output fall
    rise:  float     # GLBB over twin, output rise


def predict(corner, netlist, fit=None):
    """inv_1's delay ratios from the fitted model, VH and VL by the node model at the corner's VDD.

    NETLIST is the text of inv_1's extracted subcircuit.
    """
    fit = FIT if fit is None else fit
    try:
        parameters = model.fitted(fit, corner)
        ports, instances = model.read_instances(netlist, INVERTER)
        body = model.body_net(instances, INVERTER)
        where = f"{INVERTER} at {corner.name} and {corner.vdd:g} V"
        high, _ = model.body_level(instances, body, parameters, {"A": 0.0}, corner.vdd, corner.temp,
                                   f"{where}, A low")
        low, _ = model.body_level(instances, body, parameters, {"A": corner.vdd}, corner.vdd, corner.temp,
                                  f"{where}, A high")
        fall, rise = model.delay_ratio(parameters.of(*NFET), parameters.of(*PFET), corner.vdd, high, low,
                                       CAPACITANCE_RATIO, GAIN)
    except model.ModelError as error:
        raise BenchError(f"model: {error}") from None
    return Prediction(high, low, fall, rise)


# ------------------------------------------------------------------------------
# Measured
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ArcDelay:
    cell:   str
    arc:    characterise.Arc
    glbb:   float     # s, settled
    twin:   float     # s, the static twin's, settled

    @property
    def ratio(self):
        return self.glbb / self.twin


def netlists(cells):
    """Each cell's GLBB netlist and static twin, all read before any run."""
    return {name: history.cell_netlists(name, history.extracted(name)) for name in cells}


def measure_cell(cell, corner, folder):
    """Every arc of one cell, settled, GLBB and twin side by side in one deck."""
    function = functions.function_of(characterise.family_of(cell.name))
    if function is None:
        raise BenchError(f"{cell.name} has no logic function, so no arcs")
    arcs = characterise.arcs_of(function)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = {"glbb": folder / f"{cell.name}.spice", "twin": folder / f"{history.TWIN.format(cell=cell.name)}.spice"}
    files["glbb"].write_text(cell.glbb)
    files["twin"].write_text(cell.twin)

    text, runs = history.settled_deck(cell, function, arcs, corner, files)
    probes = history.settled_probes(cell, function)
    where = f"{cell.name} at {corner.name} and {corner.vdd:g} V"
    history.run_spice(text, folder, runs, probes, corner.vdd, where)

    found = []
    for number, arc in enumerate(arcs):
        at = f"{cell.name} arc {arc.label} at {corner.name} and {corner.vdd:g} V"
        columns = history.waveform(folder / f"run_{number:04d}.txt", probes, runs[number], corner.vdd, at)
        glbb = history.delay(columns, arc, f"v({arc.output.lower()})", history.EDGE, corner.vdd, at)
        twin = history.delay(columns, arc, f"v({history.TWIN_PORT.format(port=arc.output).lower()})",
                             history.EDGE, corner.vdd, at + ", twin")
        if not glbb > 0 or not twin > 0:
            raise BenchError(f"{at}: delays of {glbb:.4g} s and, for the twin, {twin:.4g} s are not positive")
        found.append(ArcDelay(cell.name, arc, glbb, twin))
    return found


def measure(cells, corner, folder):
    """Every cell, one worker a cell, over the allowed cores."""
    calls = [partial(measure_cell, cell, corner, Path(folder) / name) for name, cell in cells.items()]
    return [delay for delays in spice.run_all(calls) for delay in delays]


def greatest(delays):
    """The arc with the greatest GLBB over twin ratio."""
    if not delays:
        raise BenchError("no arc to take the delay ratio from")
    return max(delays, key=lambda d: d.ratio)


def inverter_ratios(delays):
    """inv_1's measured ratio of its output fall and its output rise."""
    found = {d.arc.output_edge: d.ratio for d in delays if d.cell == INVERTER}
    if set(found) != {"fall", "rise"}:
        raise BenchError(f"{INVERTER}: no measured output {' and '.join(sorted({'fall', 'rise'} - set(found)))}")
    return found["fall"], found["rise"]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def csv_text(delays, prediction, corner):
    buffer = io.StringIO()
    buffer.write(f"# Settled GLBB and static twin delays of every arc at {corner.name} and {corner.vdd:g} V, ns, "
                 f"and the model's ratio for {INVERTER}; written by benches/thesis.py\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["cell", "pin", "edge", "when", "output", "output_edge", "vdd_v", "glbb_ns", "twin_ns",
                     "ratio", "model_ratio"])
    for d in delays:
        a = d.arc
        predicted = ""
        if d.cell == INVERTER:
            predicted = f"{prediction.fall if a.output_edge == 'fall' else prediction.rise:.4f}"
        writer.writerow([d.cell, a.pin, a.edge, a.when, a.output, a.output_edge, f"{corner.vdd:g}",
                         f"{d.glbb * 1e9:.6g}", f"{d.twin * 1e9:.6g}", f"{d.ratio:.4f}", predicted])
    return buffer.getvalue()


def figures(delays, prediction):
    """The figures that signoff reads, by name, as printed."""
    inv_fall, inv_rise = inverter_ratios(delays)
    return {"delay_ratio": greatest(delays).ratio, "inv_fall_ratio": inv_fall, "inv_rise_ratio": inv_rise,
            "model_fall_ratio": prediction.fall, "model_rise_ratio": prediction.rise}


def figure_lines(found):
    """One `name = number` line a figure, to six significant digits, never clipped."""
    return [f"{name} = {value:.6g}" for name, value in found.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="GLBB delay over the static twin's at the thesis's supply")
    parser.add_argument("--corner", help=f"corner when signoff does not set SIGNOFF_CORNER (default {CORNER})")
    parser.add_argument("--vdd", type=float, help=f"supply in V when signoff does not set SIGNOFF_VDD "
                                                  f"(default {VDD:g})")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    try:
        corner = corner_of(arguments.corner, arguments.vdd)
        folder = Path(os.environ.get("SIGNOFF_DIR") or OUTPUT / "runs" / f"{corner.name}_{corner.vdd:g}")
        output = OUTPUT / f"thesis_{corner.name}.csv"
        output.unlink(missing_ok=True)

        cells = netlists(CELLS)
        prediction = predict(corner, cells[INVERTER].glbb)
        delays = measure(cells, corner, folder)
        worst = greatest(delays)
        found = figures(delays, prediction)
        history.write(output, csv_text(delays, prediction, corner))
    except (BenchError, spice.SpiceError) as error:
        print(f"thesis: {error}", file=sys.stderr)
        return 1

    slew, load = history.grid_point(corner)
    print(f"thesis at {corner.name} and {corner.vdd:g} V, {slew:g} ns slew and {load:g} fF load, "
          f"{(time.monotonic() - began) / 60:.2f} minutes on {spice.workers(len(CELLS))} workers")
    for d in delays:
        print(f"{d.cell} arc {d.arc.label}: GLBB {d.glbb * 1e9:.4g} ns, twin {d.twin * 1e9:.4g} ns, "
              f"ratio {d.ratio:.4f}")
    print(f"greatest ratio: {worst.cell} arc {worst.arc.label}")
    print(f"model of {INVERTER}: VH {prediction.high:.4f} V, VL {prediction.low:.4f} V from the node model")
    print(f"wrote {output}")
    for line in figure_lines(found):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
