# ==============================================================================
# spice.py    Corners, deck header and the ngspice runner
# ==============================================================================

import os
import re
import signal
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

GMIN = "1e-18"


@dataclass(frozen=True)
class Corner:
    name:     str
    process:  str
    vdd:      float
    temp:     float


# Corners of the specification; a unit test holds them to the locked limits.
CORNERS = {
    "tt_027C": Corner("tt_027C", "tt", 0.5, 27),
    "ss_m40C": Corner("ss_m40C", "ss", 0.5, -40),
}


class SpiceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def model_library():
    """The kit's combined model library, which signoff also simulates with."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    kit = os.environ.get("PDK", "sky130A")
    path = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"the kit's model library {path} is missing")
    return path


def model_section(process):
    """The lines of the model library's section PROCESS, its includes made absolute.

    ngspice took about 6 s to read a .lib call of the section and 0.7 s to
    read the same files included one by one, so the section is written
    out as signoff's header writes it.
    """
    path = model_library()
    lines, inside = [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
            continue
        if not inside or not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".endl":
            return lines
        if keyword == ".include" and len(words) == 2:
            lines.append(f".include {(path.parent / words[1].strip(chr(34))).resolve()}")
        elif keyword in (".param", ".option", ".options"):
            lines.append(line.strip())
        else:
            raise SpiceError(f"{path} line {number}: section {process} holds {line.strip()!r}, "
                             f"which the header cannot write out")
    raise SpiceError(f"the kit's model library {path} has no complete section {process}")


def initialisation():
    """The kit's ngspice initialisation, which ngspice reads from a run's folder.

    It sets the kit's compatibility mode, hsa, as signoff's runs do. Without
    it, the kit's own cells, which carry no junction areas, switch faster:
    the slowest arc of sky130_fd_sc_hd__xor2_1 at ss_m40C, 640 ns and 8 fF
    took 15.14 ms against 15.67 ms.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's ngspice initialisation cannot be found")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise SpiceError(f"the kit's ngspice initialisation {path} is missing")
    return path.read_text()


def header(corner, gmin=GMIN, title="safebody bench"):
    """Title, models, options and temperature of one corner."""
    if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"corner {corner.name} has unknown process {corner.process!r}")
    return "\n".join([
        f"* {title}",
        *model_section(corner.process),
        f".option gmin={gmin}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]) + "\n"


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

# A figure line, with the suffixes that ngspice's meas may append (trig and
# targ of a delay, at of a max or min, from and to of an average or integral,
# with of a max_at).
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX  = rf"\s+(?:targ|trig|at|from|to|with)=\s*{NUMBER}"
FIGURE  = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})((?:{SUFFIX})*)\s*$")
FAILURE = re.compile(r"(error|no convergence|singular matrix|timestep too small|aborted)", re.I)
TITLE   = re.compile(r"^Circuit: ")

# Guards against a hung ngspice, not a limit on the work.
HANG_SECONDS = 3600


def workers(jobs):
    """Pool size for JOBS runs, at most the cores this process may run on."""
    if not isinstance(jobs, int) or isinstance(jobs, bool) or jobs < 1:
        raise ValueError(f"a pool needs at least one job, not {jobs!r}")
    return min(len(os.sched_getaffinity(0)), jobs)


def run_all(calls):
    """Each call of CALLS on a pool over the allowed cores, the results in order.

    The first failure cancels the calls that have not started and is raised.
    """
    calls = list(calls)
    with ThreadPoolExecutor(max_workers=workers(len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def failures(log):
    """Lines of LOG that report a failure.

    A figure line is never one, nor the line that echoes the deck's title.
    """
    return [line for line in log.splitlines()
            if FAILURE.search(line) and not FIGURE.match(line) and not TITLE.match(line)]


def _kill(process):
    """Kill ngspice's process group, which it leads from its own session."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run(deck, folder, expect, hang_seconds=HANG_SECONDS):
    """Run DECK in FOLDER with one thread and return the figures it prints.

    Every name in EXPECT must be printed once as "name = number"; an error
    line, a missing or repeated figure, a non-zero exit or a run that has
    not ended after HANG_SECONDS seconds is an error, and a run that has
    not ended is killed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(initialisation())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # start
    try:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   start_new_session=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None

    # wait, or kill a hung run
    try:
        stdout, stderr = process.communicate(timeout=hang_seconds)
    except subprocess.TimeoutExpired:
        _kill(process)
        stdout, stderr = process.communicate()
        (folder / "ngspice.log").write_text(stdout + stderr)
        raise SpiceError(f"ngspice did not finish in {folder} within the hang guard of "
                         f"{hang_seconds} s and was killed; see {folder / 'ngspice.log'}") from None
    except BaseException:
        _kill(process)
        process.communicate()
        raise
    log = stdout + stderr
    (folder / "ngspice.log").write_text(log)

    # exit status and error lines
    bad = failures(log)
    if process.returncode != 0:
        reported = f": {bad[0].strip()}" if bad else ""
        raise SpiceError(f"ngspice exited with {process.returncode}{reported}; see {folder / 'ngspice.log'}")
    if bad:
        raise SpiceError(f"ngspice reported: {bad[0].strip()}; see {folder / 'ngspice.log'}")

    # figures
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in expect:
            if match.group(1) in figures:
                raise SpiceError(f"figure {match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no figure for {', '.join(missing)}")
    return figures


# ------------------------------------------------------------------------------
# One-input cells
# ------------------------------------------------------------------------------

def driven_cell(netlist, cell, source, load):
    """A cell with ports A Y VDD VSS, its supplies, a PWL input and a load on Y."""
    return [
        f".include {Path(netlist).resolve()}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"VA A 0 PWL({source})",
        f"XDUT A Y VDD VSS {cell}",
        f"CL Y 0 {load}",
    ]


# ------------------------------------------------------------------------------
# Body levels
# ------------------------------------------------------------------------------

def body_levels(netlist, cell, corner, folder, gmin=GMIN, body="vb"):
    """VH and VL of a one-input GLBB cell's body net, solved by .op.

    The input is held low for VH (output high) and high for VL. The netlist's
    port order must be A Y VDD VSS.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"netlist {netlist} is missing")
    text = header(corner, gmin, f"{cell} body levels") + "\n".join([
        f".include {netlist.resolve()}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VA A 0 0",
        f"XDUT A Y VDD VSS {cell}",
        ".control",
        "set num_threads=1",
        "op",
        f'echo "vh = $&v(xdut.{body})"',
        'echo "vh_out = $&v(y)"',
        f"alter VA dc = {corner.vdd}",
        "op",
        f'echo "vl = $&v(xdut.{body})"',
        'echo "vl_out = $&v(y)"',
        ".endc",
        ".end",
    ]) + "\n"
    return run(text, folder, ("vh", "vl", "vh_out", "vl_out"))
