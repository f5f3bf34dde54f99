# ==============================================================================
# spice.py    Corners, deck header and the ngspice runner
# ==============================================================================

import os
import re
import subprocess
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


def header(corner, gmin=GMIN, title="safebody bench"):
    """Title, models, options and temperature of one corner."""
    if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"corner {corner.name} has unknown process {corner.process!r}")
    return "\n".join([
        f"* {title}",
        f".lib {model_library()} {corner.process}",
        f".option gmin={gmin}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]) + "\n"


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

# A figure line, with the trig and targ times that ngspice's meas may append.
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})((?:\s+(?:targ|trig)=\s*{NUMBER})*)\s*$")
FAILURE = re.compile(r"(error|no convergence|singular matrix|timestep too small|aborted)", re.I)


def run(deck, folder, expect):
    """Run DECK in FOLDER with one thread and return the figures it prints.

    Every name in EXPECT must be printed once as "name = number"; an error
    line, a missing or repeated figure or a non-zero exit is an error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode}; see {folder / 'ngspice.log'}")
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if bad:
        raise SpiceError(f"ngspice reported: {bad[0].strip()}")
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
