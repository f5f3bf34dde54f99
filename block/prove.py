# ==============================================================================
# prove.py    Equivalence of the comparator netlist and its reference
# ==============================================================================
#
# Run from the project's root with
# .venv/bin/python block/prove.py --netlist build/block/comparator.v
#
# read_slang leaves a model between `celldefine and `endcelldefine out of
# the design when it is read in the same call as the netlist, and sat then
# stops at a cell without a model. Each cell model is therefore read in a
# call of its own, and the netlist's call finds them as modules already
# loaded. After flattening, no library cell may remain.

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

MODULE    = "safebody_comparator16"
REFERENCE = "safebody_comparator16_reference"
MITER     = "safebody_comparator16_miter"
PREFIX    = "safebody__"
HERE      = Path(__file__).resolve().parent

# Guards against a hung Yosys, not a limit on the work.
HANG_SECONDS = 600

SUCCESS = "SAT proof finished - no model found: SUCCESS!"
FAILED  = "SAT proof finished - model found: FAIL!"
BUILT   = re.compile(r"^Build succeeded: (\d+) errors, (\d+) warnings$")
TROUBLE = re.compile(r"(error|warning|fail|model found:|assertion)", re.I)
PORT    = re.compile(r"^\\in_(a|b)\s+\d+\s+([0-9a-fx]+)\s+[01x]+$")


class ProofError(Exception):
    pass


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

def models(cells):
    """The cell models in folder CELLS, in name order."""
    cells = Path(cells)
    if not cells.is_dir():
        raise ProofError(f"cell model folder {cells} is missing")
    found = sorted(cells.glob(f"{PREFIX}*.v"))
    if not found:
        raise ProofError(f"cell model folder {cells} holds no {PREFIX}*.v model")
    return found


def script(netlist, reference, cells):
    """Yosys commands that prove NETLIST equal to REFERENCE."""
    lines = [f"read_slang {path.resolve()}" for path in models(cells)]
    lines += [
        f"read_slang {Path(reference).resolve()} --top {REFERENCE}",
        f"read_slang {Path(netlist).resolve()} --top {MODULE}",
        "",
        "# library cells only, every one with its model",
        f"select -assert-none {MODULE}/t:* {MODULE}/t:{PREFIX}* %d",
        "setattr -mod -unset top *",
        "flatten",
        f"select -assert-none t:{PREFIX}*",
        "",
        "# miter and proof",
        f"miter -equiv -flatten -make_assert {REFERENCE} {MODULE} {MITER}",
        f"hierarchy -top {MITER}",
        f"sat -verify -prove-asserts -show-ports {MITER}",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def problems(log):
    """Lines of LOG that report an error, a warning or a failure."""
    found = []
    for line in log.splitlines():
        text = line.strip()
        built = BUILT.match(text)
        if built and (built.group(1), built.group(2)) != ("0", "0"):
            found.append(text)
        elif TROUBLE.search(text) and not built and text != SUCCESS:
            found.append(text)
    return found


def counterexample(log):
    """Inputs of the failing model that sat -show-ports prints."""
    ports = {}
    for line in log.splitlines():
        match = PORT.match(line.strip())
        if match:
            ports[match.group(1)] = match.group(2)
    return f"a={ports.get('a', '?')} b={ports.get('b', '?')}"


def _kill(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def prove(netlist, cells, folder, reference=HERE / "reference.v", hang_seconds=HANG_SECONDS):
    """Prove NETLIST equal to REFERENCE with the models in CELLS; return the log's path.

    Only an exit status of zero, no trouble line, and the SAT pass's success
    line printed once make a pass.
    """
    netlist, reference, folder = Path(netlist), Path(reference), Path(folder)
    for path in (netlist, reference):
        if not path.is_file():
            raise ProofError(f"{path} is missing")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise ProofError("yosys is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "prove.ys").write_text(script(netlist, reference, cells))
    log_path = folder / "yosys.log"

    # run, or kill a hung run
    process = subprocess.Popen([yosys, "-s", "prove.ys"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        log, _ = process.communicate(timeout=hang_seconds)
    except subprocess.TimeoutExpired:
        _kill(process)
        log, _ = process.communicate()
        log_path.write_text(log)
        raise ProofError(f"yosys did not finish within the hang guard of {hang_seconds} s "
                         f"and was killed; see {log_path}") from None
    except BaseException:
        _kill(process)
        process.communicate()
        raise
    log_path.write_text(log)

    # verdict, status, trouble lines and the success line
    if FAILED in log:
        raise ProofError(f"the proof does not hold: the outputs differ at {counterexample(log)}; see {log_path}")
    bad = problems(log)
    if process.returncode != 0:
        reported = f": {bad[0]}" if bad else ""
        raise ProofError(f"yosys exited with {process.returncode}{reported}; see {log_path}")
    if bad:
        raise ProofError(f"yosys reported: {bad[0]}; see {log_path}")
    successes = sum(1 for line in log.splitlines() if line.strip() == SUCCESS)
    if successes != 1:
        raise ProofError(f"yosys printed the proof's success line {successes} times, not once; see {log_path}")
    return log_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prove.py")
    parser.add_argument("--netlist", default="build/block/comparator.v", help="generated comparator netlist")
    parser.add_argument("--cells", default="build/cells", help="folder of the cell models")
    parser.add_argument("--run", default="build/block/prove", help="run folder for the script and log")
    args = parser.parse_args(argv)
    try:
        log = prove(args.netlist, args.cells, args.run)
    except (ProofError, OSError) as error:
        print(f"prove.py: {error}", file=sys.stderr)
        return 1
    print(f"prove.py: {MODULE} equals {REFERENCE}; see {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
