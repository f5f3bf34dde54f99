# ==============================================================================
# circuits.py    Cell topologies: devices, nets and sizes
# ==============================================================================

from dataclasses import dataclass, field

from safebody.technology import LIBRARY_PREFIX

NFET_LVT  = "sky130_fd_pr__nfet_01v8_lvt"
NFET      = "sky130_fd_pr__nfet_01v8"
PFET      = "sky130_fd_pr__pfet_01v8"
PFET_HVT  = "sky130_fd_pr__pfet_01v8_hvt"

DEVICE_MODELS = (NFET_LVT, NFET, PFET, PFET_HVT)
SUPPLIES      = ("VDD", "VSS")
ROLES         = ("logic", "bbg_inverter", "bbg")
BODY          = "VB"


# ------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:    str
    model:   str
    drain:   str
    gate:    str
    source:  str
    body:    str
    width:   float
    length:  float
    role:    str      # logic, bbg_inverter or bbg
    fingers: int = 1

    @property
    def polarity(self):
        return "n" if "nfet" in self.model else "p"


@dataclass
class Topology:
    family:   str
    drive:    int | None
    kind:     str              # glbb, static or tap
    rows:     int
    inputs:   tuple
    outputs:  tuple
    devices:  list = field(default_factory=list)
    form:     str | None = None

    @property
    def name(self):
        return self.family if self.drive is None else f"{self.family}_{self.drive}"

    @property
    def cell_name(self):
        return LIBRARY_PREFIX + self.name

    @property
    def ports(self):
        return tuple(self.inputs) + tuple(self.outputs) + SUPPLIES

    @property
    def nets(self):
        names = set(self.ports)
        for d in self.devices:
            names.update((d.drain, d.gate, d.source, d.body))
        return sorted(names)

    def check(self):
        """Refuse a topology that no view can be written from."""
        problems = []
        if not self.family or not isinstance(self.family, str):
            problems.append("the cell has no family name")
        if self.kind not in ("glbb", "static", "tap"):
            problems.append(f"unknown kind {self.kind!r}")
        if self.kind != "tap" and not self.devices:
            problems.append("a logic cell without devices")
        seen = set()
        for d in self.devices:
            if not isinstance(d, Device):
                problems.append(f"{d!r} is not a device")
                continue
            if d.name in seen:
                problems.append(f"device {d.name} appears twice")
            seen.add(d.name)
            if d.model not in DEVICE_MODELS:
                problems.append(f"device {d.name} has unknown model {d.model!r}")
            if d.role not in ROLES:
                problems.append(f"device {d.name} has unknown role {d.role!r}")
            for terminal in ("drain", "gate", "source", "body"):
                if not getattr(d, terminal):
                    problems.append(f"device {d.name} has no {terminal} net")
            if not (_is_number(d.width) and d.width >= 0.42):
                problems.append(f"device {d.name} width {d.width!r} is under 0.42 um")
            if not (_is_number(d.length) and d.length >= 0.15):
                problems.append(f"device {d.name} length {d.length!r} is under 0.15 um")
            if not (isinstance(d.fingers, int) and not isinstance(d.fingers, bool) and d.fingers >= 1):
                problems.append(f"device {d.name} has {d.fingers!r} fingers")
        used = set()
        for d in self.devices:
            if isinstance(d, Device):
                used.update((d.drain, d.gate, d.source))
        for port in tuple(self.inputs) + tuple(self.outputs):
            if port not in used:
                problems.append(f"port {port} reaches no device")
        if problems:
            raise ValueError(f"topology {self.name}: " + "; ".join(problems))
        return self


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sizes:
    logic_n:       float
    logic_p:       float
    bbg_p:         float
    bbg_n:         float
    bbg_n_length:  float


# Widths and lengths (um) of the inverter of the design review's probe. Every
# logic device of a drive-1 cell has the inverter's size.
SIZES = {
    1: Sizes(logic_n=0.42, logic_p=0.84, bbg_p=0.42, bbg_n=0.42, bbg_n_length=1.0),
}
LOGIC_LENGTH = 0.15


def sizes(family, drive):
    if drive not in SIZES:
        raise ValueError(f"{family} has drives {sorted(SIZES)}, not {drive!r}")
    return SIZES[drive]


# ------------------------------------------------------------------------------
# Static gates with their bodies on VB
# ------------------------------------------------------------------------------

class _Builder:
    """Devices of one GLBB cell, named in the order they are added."""

    def __init__(self, size):
        self.size = size
        self.devices = []
        self.internal = 0

    def net(self):
        self.internal += 1
        return f"N{self.internal}"

    def add(self, prefix, model, drain, gate, source, body, width, length, role):
        name = f"{prefix}{sum(d.name.startswith(prefix) for d in self.devices) + 1}"
        self.devices.append(Device(name, model, drain, gate, source, body, width, length, role))

    def network(self, prefix, model, expression, top, bottom, width, role):
        """Series-parallel network from TOP to BOTTOM.

        EXPRESSION is a gate net, or ("series", ...) or ("parallel", ...)
        of expressions; in a series the first part sits next to TOP.
        """
        if isinstance(expression, str):
            self.add(prefix, model, top, expression, bottom, BODY, width, LOGIC_LENGTH, role)
            return
        kind, *parts = expression
        if kind == "parallel":
            for part in parts:
                self.network(prefix, model, part, top, bottom, width, role)
        elif kind == "series":
            nodes = [top] + [self.net() for _ in parts[1:]] + [bottom]
            for part, upper, lower in zip(parts, nodes, nodes[1:]):
                self.network(prefix, model, part, upper, lower, width, role)
        else:
            raise ValueError(f"network part {kind!r} is neither series nor parallel")

    def gate(self, output, pull_down, role="logic"):
        """Static CMOS gate: the pull-down network and its dual pull-up."""
        self.network("MN", NFET_LVT, pull_down, output, "VSS", self.size.logic_n, role)
        self.network("MP", PFET, _dual(pull_down), output, "VDD", self.size.logic_p, role)

    def inverter(self, input, output, role="logic"):
        self.gate(output, input, role)

    def bbg(self, gate):
        """Push-pull BBG driving VB, its gates on the cell's !Y node."""
        s = self.size
        self.add("MBP", PFET_HVT, BODY, gate, "VDD", BODY, s.bbg_p, LOGIC_LENGTH, "bbg")
        self.add("MBN", NFET, BODY, gate, "VSS", "VSS", s.bbg_n, s.bbg_n_length, "bbg")


def _dual(expression):
    if isinstance(expression, str):
        return expression
    kind, *parts = expression
    other = {"series": "parallel", "parallel": "series"}[kind]
    return (other, *[_dual(part) for part in parts])


def series(*parts):
    return ("series", *parts)


def parallel(*parts):
    return ("parallel", *parts)


# ------------------------------------------------------------------------------
# GLBB inverter
# ------------------------------------------------------------------------------

def inv(drive=1):
    """GLBB inverter. The BBG gates sit on A, which equals !Y."""
    size = sizes("inv", drive)
    devices = [
        Device("MN",  NFET_LVT, "Y",  "A", "VSS", BODY,  size.logic_n, LOGIC_LENGTH, "logic"),
        Device("MP",  PFET,     "Y",  "A", "VDD", BODY,  size.logic_p, LOGIC_LENGTH, "logic"),
        Device("MBP", PFET_HVT, BODY, "A", "VDD", BODY,  size.bbg_p,   LOGIC_LENGTH, "bbg"),
        Device("MBN", NFET,     BODY, "A", "VSS", "VSS", size.bbg_n,   size.bbg_n_length, "bbg"),
    ]
    return Topology("inv", drive, "glbb", 2, ("A",), ("Y",), devices).check()


# ------------------------------------------------------------------------------
# Forms of the two-input cells
# ------------------------------------------------------------------------------

# In a two-stage form the first stage makes YN = !Y, an output inverter drives
# Y, and the BBG sits on YN. In a direct form the network drives Y, and an
# inverter off the signal path makes YN for the BBG.

def _xor2_two_stage(b):
    b.inverter("A", "AN")
    b.inverter("B", "BN")
    b.gate("YN", parallel(series("A", "BN"), series("AN", "B")))
    b.inverter("YN", "Y")


def _xor2_direct(b):
    b.inverter("A", "AN")
    b.inverter("B", "BN")
    b.gate("Y", parallel(series("A", "B"), series("AN", "BN")))
    b.inverter("Y", "YN", role="bbg_inverter")


def _xor2_kit_like(b):
    b.gate("NOR", parallel("A", "B"))
    b.gate("Y", parallel(series("A", "B"), "NOR"))
    b.inverter("Y", "YN", role="bbg_inverter")


def _xnor2_kit_like(b):
    b.gate("NAND", series("A", "B"))
    b.gate("Y", series(parallel("A", "B"), "NAND"))
    b.inverter("Y", "YN", role="bbg_inverter")


def _xnor2_two_stage(b):
    b.inverter("A", "AN")
    b.inverter("B", "BN")
    b.gate("YN", parallel(series("A", "B"), series("AN", "BN")))
    b.inverter("YN", "Y")


def _gt1_direct(b):
    b.inverter("A", "AN")
    b.gate("Y", parallel("AN", "B"))
    b.inverter("Y", "YN", role="bbg_inverter")


def _gt1_two_stage(b):
    b.inverter("B", "BN")
    b.gate("YN", series("A", "BN"))
    b.inverter("YN", "Y")


FORMS = {
    "xor2":  {"two_stage": _xor2_two_stage, "direct": _xor2_direct, "kit_like": _xor2_kit_like},
    "xnor2": {"kit_like": _xnor2_kit_like, "two_stage": _xnor2_two_stage},
    "gt1":   {"direct": _gt1_direct, "two_stage": _gt1_two_stage},
}


# Form of each library cell, picked by the form bench (design review record,
# case C3).
PICKED = {
    "xor2":  "two_stage",
    "xnor2": "two_stage",
    "gt1":   "two_stage",
}


def form(family, name, drive=1):
    """GLBB topology of one form of a two-input cell."""
    try:
        build = FORMS[family][name]
    except KeyError:
        raise ValueError(f"no form {name!r} of cell family {family!r}") from None
    builder = _Builder(sizes(family, drive))
    build(builder)
    builder.bbg("YN")
    return Topology(family, drive, "glbb", 2, ("A", "B"), ("Y",), builder.devices, name).check()


# ------------------------------------------------------------------------------
# Tap
# ------------------------------------------------------------------------------

def tap():
    """Substrate tap to VSS and rail nwell tap to VDD."""
    return Topology("tap", 1, "tap", 1, (), (), []).check()


BUILDERS = {
    "inv":   inv,
    "xor2":  lambda drive=1: form("xor2", PICKED["xor2"], drive),
    "xnor2": lambda drive=1: form("xnor2", PICKED["xnor2"], drive),
    "gt1":   lambda drive=1: form("gt1", PICKED["gt1"], drive),
    "tap": lambda drive=1: tap() if drive == 1 else _no_drive("tap", drive),
}


def _no_drive(family, drive):
    raise ValueError(f"{family} has drive 1 only, not {drive!r}")


def topology(family, drive=1):
    """Topology of one cell by family and drive."""
    try:
        builder = BUILDERS[family]
    except KeyError:
        raise ValueError(f"no cell family {family!r}; the built ones are {sorted(BUILDERS)}") from None
    return builder(drive)
