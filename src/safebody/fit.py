# ==============================================================================
# fit.py    Subthreshold parameters fitted to ngspice DC sweeps
# ==============================================================================

import math
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy

from safebody import circuits, model, spice
from safebody.model import Device, Junction

# ------------------------------------------------------------------------------
# Devices, corners and grid
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Size:
    model:   str
    width:   float     # um
    length:  float     # um

    @property
    def polarity(self):
        return model.polarity(self.model)


# The four devices of a drive-1 GLBB cell at their drawn sizes.
_DRIVE = circuits.SIZES[1]
SIZES = (
    Size(circuits.NFET_LVT, _DRIVE.logic_n, circuits.LOGIC_LENGTH),
    Size(circuits.PFET,     _DRIVE.logic_p, circuits.LOGIC_LENGTH),
    Size(circuits.PFET_HVT, _DRIVE.bbg_p,   circuits.LOGIC_LENGTH),
    Size(circuits.NFET,     _DRIVE.bbg_n,   _DRIVE.bbg_n_length),
)

# The two Liberty corners and both processes at the hot margin's 125 C.
CORNERS = {
    **spice.CORNERS,
    "tt_125C": spice.Corner("tt_125C", "tt", 0.5, 125),
    "ss_125C": spice.Corner("ss_125C", "ss", 0.5, 125),
}

# Biases as shares of VDD: gate, drain and forward body bias, each from the
# source (a pfet's source to gate, source to drain and source to body).
GATE_STEPS   = 20
DRAIN_SHARES = (0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0)
BODY_SHARES  = (-0.4, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8, 1.0)

# Weak inversion: a point counts while its current is under this share of
# the current at the constant-current threshold.
WEAK_SHARE   = 0.1
LEAST_POINTS = 16

JUNCTION_KEYS = ("jss", "jsws", "jswgs", "njs", "xtis", "tnom", "diomod", "permod")
OUTPUT        = Path("build/model")


class FitError(Exception):
    pass


def gate_values(vdd):
    return [vdd * step / GATE_STEPS for step in range(GATE_STEPS + 1)]


def instance_name(size):
    return f"m.x1.m{size.model}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def sweep_file(drain, body):
    return f"sweep_{drain:02d}_{body:02d}.txt"


def deck(size, corner, header=None):
    """One device at one corner: a gate sweep for each drain and body bias.

    The source sits at 0 V; a pfet's terminals go below it, so its gate,
    drain and body voltages are the negatives of the biases.
    """
    sign = 1 if size.polarity == "n" else -1
    vdd = corner.vdd
    probe = f"@{instance_name(size)}[id]"
    lines = [
        header or spice.header(corner, title=f"{size.model} {size.width:g}/{size.length:g} sweep at {corner.name}"),
        f"X1 d g 0 b {size.model} w={size.width:g} l={size.length:g}",
        "VD d 0 0",
        "VG g 0 0",
        "VB b 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "op",
        f"let weff = @{instance_name(size)}[weff]",
        'echo "weff = $&weff"',
        f"save v(g) v(d) v(b) {probe}",
    ]
    for i, drain in enumerate(DRAIN_SHARES):
        for j, body in enumerate(BODY_SHARES):
            lines += [f"alter VD dc = {sign * drain * vdd:.6g}",
                      f"alter VB dc = {sign * body * vdd:.6g}",
                      f"dc VG 0 {sign * vdd:.6g} {sign * vdd / GATE_STEPS:.6g}",
                      f"wrdata {sweep_file(i, j)} v(g) v(d) v(b) {probe}"]
    lines += [f"showmod {instance_name(size)} : {' '.join(JUNCTION_KEYS)}",
              'echo "swept = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    vgs:      float
    vds:      float
    vbs:      float
    current:  float


def read_sweep(folder, size, corner):
    """Every swept point of one device and corner, in the device's own sense."""
    where = f"{size.model} at {corner.name}"
    folder = Path(folder)
    sign = 1 if size.polarity == "n" else -1
    gates = gate_values(corner.vdd)
    points = []
    for i, drain in enumerate(DRAIN_SHARES):
        for j, body in enumerate(BODY_SHARES):
            path = folder / sweep_file(i, j)
            if not path.is_file():
                raise FitError(f"{where}: sweep {path} is missing")
            lines = [line for line in path.read_text().splitlines() if line.strip()]
            if len(lines) != len(gates) + 1:
                raise FitError(f"{where}: {path} has {len(lines) - 1} rows, not {len(gates)}")
            for number, line in enumerate(lines[1:], 2):
                try:
                    values = [float(word) for word in line.split()]
                except ValueError:
                    raise FitError(f"{where}: {path} line {number} is not numbers: {line.strip()!r}") from None
                if len(values) != 5:
                    raise FitError(f"{where}: {path} line {number} has {len(values)} columns, not 5")
                if not all(math.isfinite(value) for value in values):
                    raise FitError(f"{where}: {path} line {number} holds a value that is not finite")
                _, gate, drain_v, body_v, current = values
                expected = (gates[number - 2], drain * corner.vdd, body * corner.vdd)
                found = (sign * gate, sign * drain_v, sign * body_v)
                if any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
                    raise FitError(f"{where}: {path} line {number} is at {found}, not {expected}")
                points.append(Point(*expected, current))
    currents = [p.current for p in points]
    if all(c > 0 for c in currents):
        return points
    raise FitError(f"{where}: the channel current is not positive at every point "
                   f"({sum(c <= 0 for c in currents)} of {len(currents)})")


def read_junction(log, size, corner):
    """The junction parameters that showmod prints for the instance's model bin."""
    where = f"{size.model} at {corner.name}"
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() in JUNCTION_KEYS:
            try:
                found[words[0].lower()] = float(words[1])
            except ValueError:
                raise FitError(f"{where}: showmod gives {words[0]} as {words[1]!r}") from None
    missing = [key for key in JUNCTION_KEYS if key not in found]
    if missing:
        raise FitError(f"{where}: showmod printed no {', '.join(missing)}")
    if found["diomod"] != 1 or found["permod"] != 1:
        raise FitError(f"{where}: the junction equations hold for diomod 1 and permod 1, "
                       f"not {found['diomod']:g} and {found['permod']:g}")
    return Junction(found["jss"], found["jsws"], found["jswgs"], found["njs"], found["xtis"],
                    found["tnom"] - model.KELVIN)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def weak(points, size):
    limit = WEAK_SHARE * model.THRESHOLD_AMPS * size.width / size.length
    return [p for p in points if p.current < limit]


def fit(points, size, corner, junction, weff):
    """Least squares of equations 2.1 to 2.4 on ln(I) over the weak-inversion points.

    With the factor 1 - exp(-VDS/VT) taken to the left, ln(I) is linear in
    VGS, VDS and VBS, so the fit is linear in its four coefficients.
    """
    where = f"{size.model} at {corner.name}"
    kept = weak(points, size)
    if len(kept) < LEAST_POINTS:
        raise FitError(f"{where}: {len(kept)} points in weak inversion, fewer than the {LEAST_POINTS} a fit needs")
    for name in ("vgs", "vds", "vbs"):
        if len({round(getattr(p, name), 9) for p in kept}) < 2:
            raise FitError(f"{where}: the weak-inversion points hold one value of {name.upper()}")
    vt = model.thermal_voltage(corner.temp)
    matrix = numpy.array([[1.0, p.vgs, p.vds, p.vbs] for p in kept])
    target = numpy.array([math.log(p.current) - math.log(-math.expm1(-p.vds / vt)) for p in kept])
    coefficients, _, rank, _ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if rank < 4:
        raise FitError(f"{where}: the swept points do not fix all four coefficients")
    intercept, slope, drain, body = (float(c) for c in coefficients)
    if not slope > 0:
        raise FitError(f"{where}: the fitted gate slope is {slope:g} per volt")
    n = 1 / (slope * vt)
    beta = model.THRESHOLD_AMPS * size.width / size.length
    vth0 = (math.log(beta) - intercept) / slope
    residual = matrix @ coefficients - target
    rms = float(numpy.sqrt(numpy.mean(residual * residual)))
    return Device(size.model, size.width, size.length, corner.temp, n, vth0, drain / slope, body / slope,
                  rms, len(kept), junction, weff)


def fit_device(size, corner, folder, header=None):
    """Sweep one device at one corner in ngspice and fit it."""
    where = f"{size.model} at {corner.name}"
    folder = Path(folder)
    for old in folder.glob("sweep_*.txt"):
        old.unlink()
    try:
        figures = spice.run(deck(size, corner, header), folder, ("weff", "swept"))
    except spice.SpiceError as error:
        raise FitError(f"{where}: {error}") from None
    log = (folder / "ngspice.log").read_text()
    junction = read_junction(log, size, corner)
    return fit(read_sweep(folder, size, corner), size, corner, junction, figures["weff"] * 1e6)


def fit_all(corners, folder=OUTPUT / "runs", sizes=SIZES, progress=print):
    """Every device at every corner, one ngspice run each, over the allowed cores."""
    jobs = [(corner, size) for corner in corners for size in sizes]
    started = time.monotonic()
    devices = spice.run_all(partial(fit_device, size, corner, Path(folder) / corner.name / size.model)
                            for corner, size in jobs)
    for (corner, _), device in zip(jobs, devices):
        progress(f"fit: {device.model} at {corner.name}: n {device.n:.4f}, VTH0 {device.vth0:.4f} V, "
                 f"RMS {device.rms_ln:.4f} in ln(I) over {device.points} points")
    progress(f"fit: {len(jobs)} sweeps in {(time.monotonic() - started) / 60:.2f} min")
    return [(corner, device) for (corner, _), device in zip(jobs, devices)]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table_text(fitted):
    """The committed table: one row for each corner and device."""
    lines = ["# Subthreshold fit of each device and corner; written by safebody.fit (make fit)",
             ",".join(model.FIELDS)]
    for corner, d in fitted:
        j = d.junction
        lines.append(",".join([
            corner.name, corner.process, f"{corner.temp:g}", f"{corner.vdd:g}", d.model, f"{d.width:g}",
            f"{d.length:g}", str(d.points), f"{d.n:.5f}", f"{d.vth0:.5f}", f"{d.eta_d:.5f}", f"{d.eta_b:.5f}",
            f"{d.rms_ln:.4f}", f"{j.jss:.5g}", f"{j.jsws:.5g}", f"{j.jswgs:.5g}", f"{j.njs:.5g}",
            f"{j.xtis:.5g}", f"{j.tnom_c:.5g}", f"{d.weff:.5f}"]))
    return "\n".join(lines) + "\n"


def write_table(fitted, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(table_text(fitted))
    partial.replace(path)
    return path


def corner_by_name(name):
    if name not in CORNERS:
        raise FitError(f"no corner {name}; the fitted corners are {', '.join(CORNERS)}")
    return CORNERS[name]
