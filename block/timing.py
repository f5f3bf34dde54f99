# ==============================================================================
# timing.py    Worst paths of a routed block from OpenSTA
# ==============================================================================
#
# Run from the project's root with
# PYTHONPATH=src .venv/bin/python block/timing.py --top safebody_comparator16
#     --sdc block/comparator.sdc --corners tt_027C,ss_m40C

import argparse
import csv
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from safebody.views.liberty import read_pin_capacitances

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

BLOCK      = Path("build/block")
LIBERTY    = "build/lib/safebody_{corner}.lib"
DERATES    = "build/history/derate_{corner}.tcl"
OUTPUT     = Path("build/block/timing")
SCRIPT     = Path(__file__).with_name("timing.tcl")
MODES      = ("plain", "derated")
EDGES      = {"^": "rise", "v": "fall"}
ALLOWED    = r"^Warning 469: derate_\w+\.tcl line \d+, derating factor greater than 2\.0\.$"


class TimingError(Exception):
    pass


@dataclass
class Block:
    top:     str
    folder:  Path
    sdc:     Path


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

@dataclass
class Stage:
    instance:        str
    cell:            str
    input:           str
    output:          str
    input_edge:      str
    output_edge:     str
    input_slew_ns:   float
    output_slew_ns:  float
    load_ff:         float
    next_pin_ff:     float
    delay_ns:        float
    arrival_ns:      float


@dataclass
class TimingPath:
    corner:          str
    derated:         bool
    startpoint:      str
    start_edge:      str
    endpoint:        str
    input_slew_ns:   float
    output_load_ff:  float
    arrival_ns:      float
    stages:          list = field(default_factory=list)


NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POINT  = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([v^])\s+(.*?)\s*$")
PIN    = re.compile(r"^(\S+)/(\w+) \((\S+)\)$")
PORT   = re.compile(r"^(\S+) \((in|out)\)$")


def read_points(path):
    """Startpoint, endpoint and the points of a full report_checks path."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path} is missing")
    lines = path.read_text().splitlines()
    found = {}
    for line in lines:
        for key in ("Startpoint", "Endpoint"):
            match = re.match(rf"^{key}: (\S+) \(", line)
            if match:
                found[key] = match.group(1)
    if set(found) != {"Startpoint", "Endpoint"}:
        raise TimingError(f"{path}: no startpoint or endpoint; is it a report_checks path?")

    rules = [number for number, line in enumerate(lines) if re.match(r"^-{20,}$", line)]
    if len(rules) < 2:
        raise TimingError(f"{path}: the path table's rules are missing")
    points = []
    arrival = None
    for line in lines[rules[0] + 1:rules[1]]:
        if not line.strip():
            continue
        match = re.match(rf"^\s*({NUMBER})\s+data arrival time\s*$", line)
        if match:
            arrival = float(match.group(1))
            continue
        match = POINT.match(line)
        if not match:
            raise TimingError(f"{path}: cannot read the path line '{line.strip()}'")
        numbers = [float(word) for word in match.group(1).split()]
        points.append({"numbers": numbers, "edge": EDGES[match.group(2)], "what": match.group(3)})
    if arrival is None:
        raise TimingError(f"{path}: no data arrival time")
    return found["Startpoint"], found["Endpoint"], points, arrival


def read_path(path, corner, derated, pin_capacitances, output_load_ff):
    """One TimingPath from a report, with each stage's input, output and load."""
    startpoint, endpoint, points, arrival = read_points(path)
    if not points or points[0]["what"] != "input external delay":
        raise TimingError(f"{path}: the path does not start at an input's external delay")
    body = points[1:]

    # Port, then pairs of input and output pins, then the output port.
    start = PORT.match(body[0]["what"]) if body else None
    end   = PORT.match(body[-1]["what"]) if body else None
    if not start or start.group(1) != startpoint or not end or end.group(1) != endpoint:
        raise TimingError(f"{path}: the path does not run from port {startpoint} to port {endpoint}")
    if len(body[0]["numbers"]) != 4:
        raise TimingError(f"{path}: the start port's line lacks its capacitance")
    result = TimingPath(corner, derated, startpoint, body[0]["edge"], endpoint, body[0]["numbers"][1],
                   output_load_ff, arrival)

    pins = body[1:-1]
    if len(pins) % 2:
        raise TimingError(f"{path}: an odd number of cell pins on the path")
    for entry, leave in zip(pins[0::2], pins[1::2]):
        into, out_of = PIN.match(entry["what"]), PIN.match(leave["what"])
        if not into or not out_of or into.group(1) != out_of.group(1):
            raise TimingError(f"{path}: '{entry['what']}' and '{leave['what']}' are not one cell's pins")
        if len(entry["numbers"]) != 3 or len(leave["numbers"]) != 4:
            raise TimingError(f"{path}: the columns of {into.group(1)} are not slew, delay, time "
                              f"and cap, slew, delay, time")
        result.stages.append(Stage(
            instance=into.group(1), cell=into.group(3), input=into.group(2), output=out_of.group(2),
            input_edge=entry["edge"], output_edge=leave["edge"], input_slew_ns=entry["numbers"][0],
            output_slew_ns=leave["numbers"][1], load_ff=leave["numbers"][0], next_pin_ff=0.0,
            delay_ns=leave["numbers"][2], arrival_ns=leave["numbers"][3]))
    if not result.stages:
        raise TimingError(f"{path}: the path passes no cell")

    # The next stage's pin, or the output port's load, on each output net.
    for stage, following in zip(result.stages, result.stages[1:] + [None]):
        if following is None:
            stage.next_pin_ff = output_load_ff
            continue
        key = (following.cell, following.input)
        if key not in pin_capacitances:
            raise TimingError(f"{path}: the Liberty has no capacitance for {following.cell} pin {following.input}")
        stage.next_pin_ff = pin_capacitances[key][following.input_edge]
    return result


def worst(paths):
    """The path with the greatest arrival; the first of equals."""
    if not paths:
        raise TimingError("no path to pick the worst of")
    best = paths[0]
    for path in paths[1:]:
        if path.arrival_ns > best.arrival_ns:
            best = path
    return best


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

def output_load(sdc):
    """The SDC's set_load on the outputs, fF."""
    sdc = Path(sdc)
    if not sdc.is_file():
        raise TimingError(f"{sdc} is missing")
    match = re.search(rf"^set_load\s+({NUMBER})\s+\[all_outputs\]", sdc.read_text(), re.M)
    if not match:
        raise TimingError(f"{sdc} sets no load on all outputs")
    return float(match.group(1))


def read_outputs(out, corner):
    """Each output port of the block and its reports' name, as timing.tcl
    listed them from all_outputs."""
    path = Path(out) / f"{corner}.outputs"
    if not path.is_file():
        raise TimingError(f"{path} is missing")
    outputs = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise TimingError(f"{path}: cannot read the line '{line}'")
        outputs.append(tuple(words))
    if not outputs:
        raise TimingError(f"{path} lists no output")
    return outputs


def run_sta(corner, out, block):
    if shutil.which("sta") is None:
        raise TimingError("sta is not on PATH")
    environment = dict(os.environ, TIMING_CORNER=corner, TIMING_TOP=block.top,
                       TIMING_BLOCK=str(block.folder), TIMING_SDC=str(block.sdc),
                       TIMING_LIBERTY=LIBERTY.format(corner=corner),
                       TIMING_DERATES=DERATES.format(corner=corner), TIMING_OUT=str(out))
    log = out / f"{corner}.log"
    out.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        status = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], env=environment,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    check_log(log.read_text(), status, f"sta at {corner}, see {log}")


def check_log(text, status, where):
    """OpenSTA warns of any derate above 2, as inv_1's history derates are;
    every other warning or error fails."""
    text = re.sub(ALLOWED, "", text, flags=re.M)
    if status != 0:
        raise TimingError(f"{where}: exit status {status}")
    found = re.search(r"^(Error|Warning).*$", text, re.M)
    if found:
        raise TimingError(f"{where}: {found.group(0)}")


def corner_paths(corner, out, sdc):
    pins = read_pin_capacitances(LIBERTY.format(corner=corner))
    load = output_load(sdc)
    outputs = read_outputs(out, corner)
    found = {}
    for mode in MODES:
        paths = []
        for port, stem in outputs:
            path = read_path(out / f"{corner}.{mode}.{stem}.rpt", corner, mode == "derated", pins, load)
            if path.endpoint != port:
                raise TimingError(f"{corner}.{mode}.{stem}.rpt ends at {path.endpoint}, not {port}")
            paths.append(path)
        found[mode] = paths
    return found


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write_outputs(results, out, top):
    rows = []
    for corner, modes in results.items():
        for mode, paths in modes.items():
            block_worst = worst(paths)
            with open(out / f"{corner}.{mode}.json", "w") as handle:
                json.dump(asdict(block_worst), handle, indent=2)
                handle.write("\n")
            for path in paths:
                rows.append({"corner": corner, "mode": mode, "endpoint": path.endpoint,
                             "startpoint": path.startpoint, "start_edge": path.start_edge,
                             "stages": len(path.stages), "arrival_ns": f"{path.arrival_ns:.3f}",
                             "worst": "yes" if path is block_worst else "no"})
    with open(out / "summary.csv", "w", newline="") as handle:
        handle.write(f"# Worst paths of {top}; written by block/timing.py\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst paths of a routed block from OpenSTA")
    parser.add_argument("--top", required=True, help="the block's top module")
    parser.add_argument("--sdc", type=Path, required=True, help="the block's constraints")
    parser.add_argument("--block", type=Path, default=BLOCK, help="folder of the flow's outputs")
    parser.add_argument("--corners", default="tt_027C,ss_m40C")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    block = Block(arguments.top, arguments.block, arguments.sdc)
    try:
        results = {}
        for corner in arguments.corners.split(","):
            run_sta(corner, arguments.out, block)
            results[corner] = corner_paths(corner, arguments.out, block.sdc)
        rows = write_outputs(results, arguments.out, block.top)
    except (TimingError, ValueError, OSError) as error:
        print(f"timing.py: {error}", file=sys.stderr)
        return 1
    start = max([5] + [len(row["startpoint"]) for row in rows])
    end   = max([2] + [len(row["endpoint"]) for row in rows])
    for row in rows:
        print(f"timing: {row['corner']} {row['mode']:7} {row['startpoint']:>{start}} {row['start_edge']:4} -> "
              f"{row['endpoint']:{end}} {float(row['arrival_ns']):12.3f} ns {row['stages']:2} cells"
              f"{'  worst' if row['worst'] == 'yes' else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
