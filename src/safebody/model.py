# ==============================================================================
# model.py    Subthreshold device model, BBG levels and delay ratio
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from safebody.circuits import NFET, NFET_LVT, PFET, PFET_HVT

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

BOLTZMANN_EV     = 8.617087e-5   # eV/K, the value BSIM4 takes
KELVIN           = 273.15
THRESHOLD_AMPS   = 100e-9        # per square, current at VGS = VTH (constant-current threshold)
ON_LIMIT_VT      = 4             # the on device's VDS below this many VT marks a level
SOLVE_TOLERANCE  = 1e-9          # V, node model and closed form
SOLVE_SWEEPS     = 20000         # Gauss-Seidel sweeps before the node model gives up
SOLVE_MARGIN     = 0.1           # V, a net's search range beyond the rails


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_EV * (temp_c + KELVIN)


def polarity(model):
    if "nfet" in model:
        return "n"
    if "pfet" in model:
        return "p"
    raise ModelError(f"device model {model!r} is neither an nfet nor a pfet")


# ------------------------------------------------------------------------------
# Device parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Junction:
    """Source and drain junction parameters of a model card, at its tnom."""
    jss:     float     # A/m2, area saturation current density
    jsws:    float     # A/m, sidewall saturation current density
    jswgs:   float     # A/m, gate-edge sidewall saturation current density
    njs:     float     # emission coefficient
    xtis:    float     # saturation current temperature exponent
    tnom_c:  float     # C, the card's nominal temperature


@dataclass(frozen=True)
class Device:
    """Fitted subthreshold parameters of one device and size at one corner.

    For a pfet the voltages are taken source to gate, source to drain and
    source to body, so both polarities share equations 2.1 to 2.4.
    """
    model:     str
    width:     float     # um, drawn
    length:    float     # um, drawn
    temp_c:    float
    n:         float     # subthreshold slope factor
    vth0:      float     # V, zero-bias constant-current threshold, a magnitude
    eta_d:     float     # DIBL coefficient
    eta_b:     float     # body coefficient
    rms_ln:    float     # RMS error of the fit in ln(I)
    points:    int       # swept points that the fit used
    junction:  Junction
    weff:      float     # um, effective width that ngspice gives the instance

    @property
    def polarity(self):
        return polarity(self.model)

    @property
    def beta(self):
        """Current factor of equations 2.1 and 2.2, fixed by the threshold criterion."""
        return THRESHOLD_AMPS * self.width / self.length

    @property
    def vt(self):
        return thermal_voltage(self.temp_c)


def threshold(device, vds, vbs):
    """Equations 2.3 and 2.4: DIBL and the body effect lower the threshold."""
    return device.vth0 - device.eta_d * vds - device.eta_b * vbs


def drain_current(device, vgs, vds, vbs):
    """Equations 2.1 and 2.2, in the device's own sense (source to gate for a pfet).

    VDS must not be negative; a caller with the terminals the other way
    round exchanges them first.
    """
    if vds < 0:
        raise ModelError(f"{device.model}: VDS of {vds:g} V is negative")
    vt = device.vt
    exponent = (vgs - threshold(device, vds, vbs)) / (device.n * vt)
    return device.beta * math.exp(exponent) * -math.expm1(-vds / vt)


def log_current_terms(device):
    """Coefficients of ln I - ln(1 - exp(-VDS/VT)) on (1, VGS, VDS, VBS)."""
    slope = 1 / (device.n * device.vt)
    return (math.log(device.beta) - device.vth0 * slope, slope, device.eta_d * slope, device.eta_b * slope)


# ------------------------------------------------------------------------------
# Junctions
# ------------------------------------------------------------------------------

def band_gap(temp_k):
    """Silicon band gap (eV) as BSIM4 takes it."""
    return 1.16 - 7.02e-4 * temp_k * temp_k / (temp_k + 1108.0)


def saturation_current(junction, area_um2, perimeter_um, gate_edge_um, temp_c):
    """Saturation current (A) of one junction at TEMP_C, BSIM4 with tempmod 0.

    The perimeter includes the gate edge (permod 1), whose length is taken
    off and counted with its own density. Areas and lengths are in um, as
    the netlists give them under the kit's scale of 1u.
    """
    temp_k = temp_c + KELVIN
    tnom_k = junction.tnom_c + KELVIN
    exponent = (band_gap(tnom_k) / (BOLTZMANN_EV * tnom_k) - band_gap(temp_k) / (BOLTZMANN_EV * temp_k)
                + junction.xtis * math.log(temp_k / tnom_k))
    scale = math.exp(exponent / junction.njs)
    sidewall = max(perimeter_um - gate_edge_um, 0.0)
    return scale * (junction.jss * area_um2 * 1e-12 + junction.jsws * sidewall * 1e-6
                    + junction.jswgs * gate_edge_um * 1e-6)


def junction_current(junction, area_um2, perimeter_um, gate_edge_um, forward_v, temp_c):
    """Current (A) of one junction diode forward-biased by FORWARD_V."""
    saturation = saturation_current(junction, area_um2, perimeter_um, gate_edge_um, temp_c)
    return saturation * math.expm1(forward_v / (junction.njs * thermal_voltage(temp_c)))


# ------------------------------------------------------------------------------
# Closed form of the push-pull BBG
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Level:
    volts:     float
    on_vds:    float     # V, drain-source voltage of the BBG device that is on
    below:     bool      # that VDS is under ON_LIMIT_VT thermal voltages


def bisect(function, low, high, where, tolerance=SOLVE_TOLERANCE):
    """Root of an increasing FUNCTION between LOW and HIGH."""
    f_low, f_high = function(low), function(high)
    if not (f_low < 0 < f_high):
        raise ModelError(f"{where}: no root between {low:g} and {high:g} V "
                         f"(balance {f_low:.3g} and {f_high:.3g})")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def closed_high(pull_up, pull_down, vdd):
    """VH: the pfet (gate at VSS) against the nfet (gate at VSS), bodies VB and VSS.

    Equating 2.1 and 2.2 the thesis's way, with the off nfet's factor
    1 - exp(-VDS/VT) taken as 1 and the on pfet's kept. Without that factor
    the balance is linear in VH and gives equation 2.5's form; with it, it is
    solved by bisection.
    """
    def balance(vb):
        source_drain = vdd - vb
        vt = pull_up.vt
        up = (math.log(pull_up.beta) + (vdd - threshold(pull_up, source_drain, source_drain)) / (pull_up.n * vt)
              + math.log(-math.expm1(-source_drain / vt)))
        down = math.log(pull_down.beta) + (0.0 - threshold(pull_down, vb, 0.0)) / (pull_down.n * pull_down.vt)
        return down - up

    volts = bisect(balance, 0.0, vdd * (1 - 1e-12), "closed-form VH")
    on = vdd - volts
    return Level(volts, on, on < ON_LIMIT_VT * pull_up.vt)


def closed_low(pull_up, pull_down, vdd):
    """VL: the nfet (gate at VDD) against the pfet (gate at VDD), the pfet's factor taken as 1."""
    def balance(vb):
        vt = pull_down.vt
        down = (math.log(pull_down.beta) + (vdd - threshold(pull_down, vb, 0.0)) / (pull_down.n * vt)
                + math.log(-math.expm1(-vb / vt)))
        source_drain = vdd - vb
        up = math.log(pull_up.beta) + (0.0 - threshold(pull_up, source_drain, source_drain)) / (pull_up.n * pull_up.vt)
        return down - up

    volts = bisect(balance, vdd * 1e-12, vdd, "closed-form VL")
    return Level(volts, volts, volts < ON_LIMIT_VT * pull_down.vt)


def explicit_high(pull_up, pull_down, vdd):
    """Equation 2.5's form for VH: both factors 1 - exp(-VDS/VT) taken as 1."""
    a_up = (pull_up.eta_d + pull_up.eta_b) / (pull_up.n * pull_up.vt)
    a_down = pull_down.eta_d / (pull_down.n * pull_down.vt)
    constant = (math.log(pull_up.beta / pull_down.beta) + (vdd - pull_up.vth0) / (pull_up.n * pull_up.vt)
                + pull_down.vth0 / (pull_down.n * pull_down.vt) + a_up * vdd)
    return constant / (a_up + a_down)


# ------------------------------------------------------------------------------
# Netlist devices
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name:    str
    model:   str
    drain:   str
    gate:    str
    source:  str
    body:    str
    width:   float     # um
    length:  float     # um
    ad:      float     # um2
    as_:     float     # um2
    pd:      float     # um
    ps:      float     # um


INSTANCE = re.compile(r"^([XM]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)((?:\s+\S+=\S+)*)\s*$", re.I)
SUBCKT   = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def read_instances(text, cell):
    """Devices of CELL's subcircuit in a netlist TEXT, with their junction geometry."""
    found, inside, ports = [], False, None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        words = stripped.split()
        if not words or stripped.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            match = SUBCKT.match(stripped)
            inside = bool(match) and match.group(1) == cell
            if inside:
                ports = tuple(match.group(2).split())
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0].upper() not in "XM":
            continue
        match = INSTANCE.match(stripped)
        if not match:
            raise ModelError(f"{cell}: cannot read device line {number}: {stripped!r}")
        name, drain, gate, source, body, model, rest = match.groups()
        values = {}
        for pair in rest.split():
            key, _, value = pair.partition("=")
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise ModelError(f"{cell}: line {number} gives {key} as {value!r}") from None
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise ModelError(f"{cell}: device {name} has no {', '.join(missing)}")
        found.append(Instance(name, model, drain, gate, source, body, values["w"], values["l"],
                              values["ad"], values["as"], values["pd"], values["ps"]))
    if ports is None:
        raise ModelError(f"the netlist holds no subcircuit {cell}")
    if not found:
        raise ModelError(f"{cell}: its subcircuit holds no device")
    return ports, found


def body_net(instances, cell):
    """The body net that the BBG drives: a body that is also a drain or source."""
    bodies = {i.body for i in instances if i.body in (i.drain, i.source)} - {"VDD", "VSS"}
    if len(bodies) != 1:
        raise ModelError(f"{cell}: found {len(bodies)} body nets ({', '.join(sorted(bodies)) or 'none'}), not one")
    return bodies.pop()


# ------------------------------------------------------------------------------
# Node model
# ------------------------------------------------------------------------------

class Parameters:
    """Fitted devices of one corner, looked up by model and drawn size."""

    def __init__(self, corner, process, temp_c, devices):
        self.corner = corner
        self.process = process
        self.temp_c = temp_c
        self.devices = {(d.model, round(d.width, 4), round(d.length, 4)): d for d in devices}

    def check(self, process, temp_c):
        """Refuse parameters fitted at another process or temperature."""
        if process != self.process or abs(temp_c - self.temp_c) > 1e-9:
            raise ModelError(f"the fit of {self.corner} is at {self.process} and {self.temp_c:g} C, "
                             f"not {process} and {temp_c:g} C")
        return self

    def of(self, model, width, length):
        key = (model, round(width, 4), round(length, 4))
        if key not in self.devices:
            raise ModelError(f"corner {self.corner} has no fit of {model} {width:g}/{length:g}")
        return self.devices[key]


def channel_current(device, v_drain, v_gate, v_source, v_body):
    """Channel current (A) from the netlist's drain to its source."""
    sign = 1.0
    if device.polarity == "n":
        if v_drain < v_source:
            v_drain, v_source, sign = v_source, v_drain, -1.0
        return sign * drain_current(device, v_gate - v_source, v_drain - v_source, v_body - v_source)
    if v_drain > v_source:
        v_drain, v_source, sign = v_source, v_drain, -1.0
    return -sign * drain_current(device, v_source - v_gate, v_source - v_drain, v_source - v_body)


def diode_current(device, instance, terminal, voltages, temp_c):
    """Junction current (A) from the body into one diffusion, positive when it leaves the body."""
    area, perimeter = (instance.ad, instance.pd) if terminal == "drain" else (instance.as_, instance.ps)
    node = getattr(instance, terminal)
    forward = voltages[instance.body] - voltages[node]
    if device.polarity == "p":
        forward = -forward
    current = junction_current(device.junction, area, perimeter, device.weff, forward, temp_c)
    return current if device.polarity == "n" else -current


@dataclass
class Solution:
    voltages:  dict
    sweeps:    int


def net_outflow(net, voltages, attached, temp_c):
    """Current leaving NET through channels and junctions at VOLTAGES."""
    total = 0.0
    for instance, device in attached:
        v = voltages
        if net in (instance.drain, instance.source):
            current = channel_current(device, v[instance.drain], v[instance.gate], v[instance.source],
                                      v[instance.body])
            if instance.drain == net and instance.source != net:
                total += current
            elif instance.source == net and instance.drain != net:
                total -= current
        for terminal in ("drain", "source"):
            node = getattr(instance, terminal)
            if node == instance.body:
                continue
            current = diode_current(device, instance, terminal, voltages, temp_c)
            if instance.body == net:
                total += current
            if node == net:
                total -= current
    return total


def solve(instances, parameters, fixed, vdd, temp_c, where):
    """DC voltages of every net not in FIXED, by Gauss-Seidel over per-net bisection.

    Each net's outflow rises with its own voltage, so each step solves one
    net exactly with the others held; the sweeps stop when no net moves by
    more than SOLVE_TOLERANCE, and a solve that has not stopped after
    SOLVE_SWEEPS is an error.
    """
    devices = [(i, parameters.of(i.model, i.width, i.length)) for i in instances]
    nets = sorted({n for i in instances for n in (i.drain, i.gate, i.source, i.body)} - set(fixed))
    gated_only = [n for n in nets if not any(n in (i.drain, i.source, i.body) for i in instances)]
    if gated_only:
        raise ModelError(f"{where}: nets {', '.join(gated_only)} reach only gates and have no DC level")
    attached = {n: [(i, d) for i, d in devices if n in (i.drain, i.source, i.body)] for n in nets}
    voltages = dict(fixed)
    for net in nets:
        voltages[net] = 0.5 * vdd
    low, high = -SOLVE_MARGIN, vdd + SOLVE_MARGIN

    for sweep in range(1, SOLVE_SWEEPS + 1):
        moved = 0.0
        for net in nets:
            def outflow(v, net=net):
                trial = dict(voltages)
                trial[net] = v
                return net_outflow(net, trial, attached[net], temp_c)
            new = bisect(outflow, low, high, f"{where}, net {net}", SOLVE_TOLERANCE * 1e-3)
            moved = max(moved, abs(new - voltages[net]))
            voltages[net] = new
        if moved < SOLVE_TOLERANCE:
            return Solution(voltages, sweep)
    raise ModelError(f"{where}: the node model did not settle within {SOLVE_SWEEPS} sweeps")


def body_level(instances, body, parameters, inputs, vdd, temp_c, where):
    """VB of a cell with its inputs held at INPUTS (volts), and every net's level."""
    fixed = {"VDD": vdd, "VSS": 0.0, **inputs}
    solution = solve(instances, parameters, fixed, vdd, temp_c, where)
    return solution.voltages[body], solution


# ------------------------------------------------------------------------------
# Delay ratio
# ------------------------------------------------------------------------------

def _integral(k, vdd):
    """The integral of V exp(-kV) over VDD/2 to VDD, from equation 2.13.

    Below k VDD of 1e-4 the series limit 3 VDD^2 / 8 stands in, since the
    difference of exponentials loses its digits there.
    """
    if abs(k * vdd) < 1e-4:
        return 3 * vdd * vdd / 8
    return (math.exp(-k * vdd / 2) * (1 + k * vdd / 2) - math.exp(-k * vdd) * (1 + k * vdd)) / (k * k)


def fall_delay(device, capacitance, vdd, body, gain=0.0):
    """Equations 2.12 to 2.15: the output falls through the nfet, its body at BODY.

    During the edge the body follows VB = BODY - GAIN (VDD - VOUT), as
    equation 2.14 has it; with GAIN 0 the body holds its level.
    """
    vt, n = device.vt, device.n
    k = (device.eta_d + device.eta_b * gain) / (n * vt)
    current = device.beta * math.exp((vdd - device.vth0 + device.eta_b * (body - gain * vdd)) / (n * vt))
    return 2 * math.log(2) * capacitance * _integral(k, vdd) / (vdd * current)


def rise_delay(device, capacitance, vdd, body, gain=0.0):
    """Equation 2.16: the output rises through the pfet, its body at BODY.

    The source-to-body forward bias is VDD - VB, with VB = BODY + GAIN VOUT.
    The pfet's source-to-drain voltage is VDD - VOUT, so the integral takes
    the same shape as the fall's.
    """
    vt, n = device.vt, device.n
    k = (device.eta_d + device.eta_b * gain) / (n * vt)
    current = device.beta * math.exp((vdd - device.vth0 + device.eta_b * (vdd - body - gain * vdd)) / (n * vt))
    return 2 * math.log(2) * capacitance * _integral(k, vdd) / (vdd * current)


def delay_ratio(nfet, pfet, vdd, high, low, capacitance_ratio=1.0, gain=0.0):
    """Equations 2.19 and 2.20: GLBB over static CMOS, for the fall and the rise.

    The static twin's nfet body is VSS and its pfet body VDD. CAPACITANCE_RATIO
    is the GLBB cell's output capacitance over the twin's.
    """
    fall = (fall_delay(nfet, capacitance_ratio, vdd, high, gain) / fall_delay(nfet, 1.0, vdd, 0.0, 0.0))
    rise = (rise_delay(pfet, capacitance_ratio, vdd, low, gain) / rise_delay(pfet, 1.0, vdd, vdd, 0.0))
    return fall, rise


# ------------------------------------------------------------------------------
# Fitted table
# ------------------------------------------------------------------------------

FIELDS = ("corner", "process", "temp_c", "vdd", "device", "width_um", "length_um", "points", "n", "vth0_v",
          "eta_d", "eta_b", "rms_ln", "jss", "jsws", "jswgs", "njs", "xtis", "tnom_c", "weff_um")


def read_table(path):
    """Fitted devices of every corner of a table that safebody.fit wrote, by corner."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"fit table {path} is missing; run make fit")
    rows = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
            if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0][1].split(",")) != FIELDS:
        raise ModelError(f"{path}: the header is not {','.join(FIELDS)}")
    found = {}
    for number, line in rows[1:]:
        cells = line.split(",")
        if len(cells) != len(FIELDS):
            raise ModelError(f"{path}: line {number} has {len(cells)} fields, not {len(FIELDS)}")
        row = dict(zip(FIELDS, cells))
        try:
            number_of = {k: float(v) for k, v in row.items() if k not in ("corner", "process", "device")}
            bad = [k for k, v in number_of.items() if not math.isfinite(v)]
            if bad:
                raise ValueError(f"{', '.join(bad)} not finite")
            device = Device(row["device"], number_of["width_um"], number_of["length_um"], number_of["temp_c"],
                            number_of["n"], number_of["vth0_v"], number_of["eta_d"], number_of["eta_b"],
                            number_of["rms_ln"], int(number_of["points"]),
                            Junction(number_of["jss"], number_of["jsws"], number_of["jswgs"], number_of["njs"],
                                     number_of["xtis"], number_of["tnom_c"]),
                            number_of["weff_um"])
        except ValueError as error:
            raise ModelError(f"{path}: line {number} ({row['device']} at {row['corner']}): {error}") from None
        key = (row["corner"], row["process"], number_of["temp_c"])
        found.setdefault(key, []).append(device)
    corners = [key[0] for key in found]
    if len(set(corners)) != len(corners):
        raise ModelError(f"{path}: a corner appears with two processes or temperatures")
    return {name: Parameters(name, process, temp, devices) for (name, process, temp), devices in found.items()}


def fitted(path, corner):
    """The fitted devices of CORNER in the table at PATH, fitted at its process and temperature."""
    tables = read_table(path)
    if corner.name not in tables:
        raise ModelError(f"{path} holds no fit of {corner.name}; its corners are {', '.join(tables)}; "
                         f"run make fit")
    return tables[corner.name].check(corner.process, corner.temp)
