# ==============================================================================
# simulate.py    Vector simulation of the comparator netlist in Icarus
# ==============================================================================
#
# Run from the project's root with
# .venv/bin/python block/simulate.py --netlist build/block/comparator.v
#
# Icarus ignores specify delays unless given -gspecify. The bench applies
# them, and holds each vector for the netlist's instance count times the
# models' largest delay, which bounds the settling time of any acyclic
# netlist whether the delays are applied or not.

import argparse
import math
import os
import random
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

MODULE    = "safebody_comparator16"
BENCH     = "safebody_comparator16_bench"
WIDTH     = 16
ONES      = (1 << WIDTH) - 1
PREFIX    = "safebody__"
TIMESCALE = "`timescale 1ns / 1ps"

# Vectors
EQUAL       = (0x0000, ONES, 0xaaaa, 0x5555, 0x00ff, 0xff00, 0x8001, 0x1234)
BACKGROUNDS = (0x0000, ONES, 0xa5a5)
EXTREMES    = (
    (0x0000, ONES),   (ONES, 0x0000),
    (0x0000, 0x0001), (0x0001, 0x0000),
    (0x8000, 0x7fff), (0x7fff, 0x8000),
    (ONES, 0xfffe),   (0xfffe, ONES),
    (0x8000, 0x0000), (0x0000, 0x8000),
    (0x0001, ONES),   (ONES, 0x0001),
)
SEED        = 20161
RANDOM      = 200         # pairs of independent random values
PREFIXED    = 4           # pairs for each length of a shared high part

# Guards against a hung tool, not a limit on the work.
HANG_SECONDS = 600

NUMBER  = r"[0-9]+(?:\.[0-9]+)?"
DELAY   = re.compile(rf"^(?:if\s*\([^)]*\)\s*)?\(\s*\w+\s*=>\s*\w+\s*\)\s*=\s*\(\s*({NUMBER})\s*,\s*({NUMBER})\s*\)\s*;$")
CELL    = re.compile(rf"^\s*({PREFIX}\w+)\s+\w+\s*\(", re.M)
RESULT  = re.compile(r"^vector (\d+) ([0-9a-fxz]{4}) ([0-9a-fxz]{4}) ([01xz]) ([01xz])$")


class SimulationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Vectors
# ------------------------------------------------------------------------------

def single_bit_differences():
    """Each bit set in a and clear in b, then the reverse, on each background."""
    pairs = []
    for background in BACKGROUNDS:
        for index in range(WIDTH):
            bit = 1 << index
            high, low = background | bit, background & ~bit
            pairs += [(high, low), (low, high)]
    return pairs


def random_pairs():
    """Independent pairs, then pairs that share their high bits, from SEED."""
    generator = random.Random(SEED)
    pairs = [(generator.getrandbits(WIDTH), generator.getrandbits(WIDTH)) for _ in range(RANDOM)]
    for shared in range(1, WIDTH):
        mask = ONES & ~((1 << (WIDTH - shared)) - 1)
        for _ in range(PREFIXED):
            a = generator.getrandbits(WIDTH)
            b = (a & mask) | (generator.getrandbits(WIDTH) & ~mask)
            pairs.append((a, b))
    return pairs


def vectors():
    """(a, b) pairs in the order the bench applies them."""
    return ([(value, value) for value in EQUAL] + single_bit_differences()
            + list(EXTREMES) + random_pairs())


def expected(a, b):
    return int(a == b), int(a > b)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def models(cells):
    """The cell models in folder CELLS, in name order."""
    cells = Path(cells)
    if not cells.is_dir():
        raise SimulationError(f"cell model folder {cells} is missing")
    found = sorted(cells.glob(f"{PREFIX}*.v"))
    if not found:
        raise SimulationError(f"cell model folder {cells} holds no {PREFIX}*.v model")
    return found


def largest_delay(paths):
    """Largest rise or fall delay, in ns, in the specify blocks of PATHS."""
    largest = 0.0
    for path in paths:
        lines = [line.strip() for line in Path(path).read_text().splitlines()]
        if TIMESCALE not in lines:
            raise SimulationError(f"{path} does not set {TIMESCALE}, so its delays are not in ns")
        inside = False
        for line in lines:
            if line == "specify":
                inside = True
            elif line == "endspecify":
                inside = False
            elif inside and line:
                match = DELAY.match(line)
                if not match:
                    raise SimulationError(f"{path}: unparsed specify line {line!r}")
                largest = max(largest, float(match.group(1)), float(match.group(2)))
        if inside:
            raise SimulationError(f"{path}: specify block without endspecify")
    return largest


def hold_ns(netlist, paths):
    """Time each vector is held: instances times the largest delay, up to whole us."""
    instances = len(CELL.findall(Path(netlist).read_text()))
    if instances == 0:
        raise SimulationError(f"{netlist} instantiates no {PREFIX} cell")
    return max(1, math.ceil(instances * largest_delay(paths) / 1000)) * 1000


def bench_text(pairs, hold):
    lines = [
        "// Written by block/simulate.py for one run; do not edit.",
        TIMESCALE,
        f"module {BENCH};",
        f"    reg  [{WIDTH - 1}:0] a;",
        f"    reg  [{WIDTH - 1}:0] b;",
        "    wire        eq;",
        "    wire        gt;",
        "",
        f"    {MODULE} dut (.a(a), .b(b), .eq(eq), .gt(gt));",
        "",
        "    initial begin",
    ]
    for index, (a, b) in enumerate(pairs):
        lines.append(f"        a = {WIDTH}'h{a:04x}; b = {WIDTH}'h{b:04x}; #{hold} "
                     f"$display(\"vector %0d %h %h %b %b\", {index}, a, b, eq, gt);")
    lines += ["        $finish(0);", "    end", "endmodule", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def _kill(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run(command, folder, name, hang_seconds):
    """Run COMMAND in FOLDER, keep its output in NAME.log, return (status, stdout, stderr)."""
    tool = shutil.which(command[0])
    if tool is None:
        raise SimulationError(f"{command[0]} is not on PATH")
    log_path = folder / f"{name}.log"
    process = subprocess.Popen([tool, *command[1:]], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=hang_seconds)
    except subprocess.TimeoutExpired:
        _kill(process)
        stdout, stderr = process.communicate()
        log_path.write_text(stdout + stderr)
        raise SimulationError(f"{name} did not finish within the hang guard of {hang_seconds} s "
                              f"and was killed; see {log_path}") from None
    except BaseException:
        _kill(process)
        process.communicate()
        raise
    log_path.write_text(stdout + stderr)
    return process.returncode, stdout, stderr


def compare(output, pairs):
    """Problems in the bench's OUTPUT against the expected results of PAIRS."""
    problems = []
    lines = output.splitlines()
    for index, line in enumerate(lines):
        match = RESULT.match(line)
        if not match:
            problems.append(f"unexpected line {line!r}")
            continue
        number, a, b, eq, gt = match.groups()
        if index >= len(pairs):
            problems.append(f"extra line {line!r}")
            continue
        if int(number) != index:
            problems.append(f"line {index + 1} is vector {number}, not {index}")
            continue
        want_a, want_b = pairs[index]
        if (a, b) != (f"{want_a:04x}", f"{want_b:04x}"):
            problems.append(f"vector {index} applied a={a} b={b}, not a={want_a:04x} b={want_b:04x}")
            continue
        if {eq, gt} - {"0", "1"}:
            problems.append(f"vector {index} a={a} b={b}: eq={eq} gt={gt} is unknown or floating")
            continue
        want_eq, want_gt = expected(want_a, want_b)
        if (int(eq), int(gt)) != (want_eq, want_gt):
            problems.append(f"vector {index} a={a} b={b}: eq={eq} gt={gt}, expected eq={want_eq} gt={want_gt}")
    if len(lines) < len(pairs):
        problems.append(f"{len(pairs) - len(lines)} vectors have no result line")
    return problems


def simulate(netlist, cells, folder, hang_seconds=HANG_SECONDS):
    """Simulate NETLIST with the models in CELLS over every vector; return the vector count."""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise SimulationError(f"{netlist} is missing")
    paths = models(cells)
    pairs = vectors()
    hold = hold_ns(netlist, paths)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(bench_text(pairs, hold))

    # compile
    sources = [str(path.resolve()) for path in [netlist, *paths]]
    status, stdout, stderr = run(["iverilog", "-g2012", "-gspecify", "-Wall", "-s", BENCH,
                                  "-o", "bench.vvp", "bench.v", *sources], folder, "iverilog", hang_seconds)
    first = (stdout + stderr).strip().splitlines()
    if status != 0:
        reported = f": {first[0]}" if first else ""
        raise SimulationError(f"iverilog exited with {status}{reported}; see {folder / 'iverilog.log'}")
    if first:
        raise SimulationError(f"iverilog reported: {first[0]}; see {folder / 'iverilog.log'}")

    # run and compare
    status, stdout, stderr = run(["vvp", "-n", "bench.vvp"], folder, "vvp", hang_seconds)
    first = stderr.strip().splitlines()
    if status != 0:
        reported = f": {first[0]}" if first else ""
        raise SimulationError(f"vvp exited with {status}{reported}; see {folder / 'vvp.log'}")
    if first:
        raise SimulationError(f"vvp reported: {first[0]}; see {folder / 'vvp.log'}")
    problems = compare(stdout, pairs)
    if problems:
        raise SimulationError(f"{len(problems)} problems in {len(pairs)} vectors, the first {problems[0]}; "
                              f"see {folder / 'vvp.log'}")
    return len(pairs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="simulate.py")
    parser.add_argument("--netlist", default="build/block/comparator.v", help="generated comparator netlist")
    parser.add_argument("--cells", default="build/cells", help="folder of the cell models")
    parser.add_argument("--run", default="build/block/simulate", help="run folder for the bench and logs")
    args = parser.parse_args(argv)
    try:
        count = simulate(args.netlist, args.cells, args.run)
    except (SimulationError, OSError) as error:
        print(f"simulate.py: {error}", file=sys.stderr)
        return 1
    print(f"simulate.py: {MODULE} gave the expected eq and gt for all {count} vectors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
