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
    role:    str      # logic or bbg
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
# GLBB inverter
# ------------------------------------------------------------------------------

# Sizes (um) of the inverter of the design review's probe.
INV_SIZES = {
    1: {"logic_n": 0.42, "logic_p": 0.84, "bbg_p": 0.42, "bbg_n": 0.42, "bbg_n_length": 1.0},
}


def inv(drive=1):
    """GLBB inverter. The BBG gates sit on A, which equals !Y."""
    if drive not in INV_SIZES:
        raise ValueError(f"inv has drives {sorted(INV_SIZES)}, not {drive!r}")
    size = INV_SIZES[drive]
    devices = [
        Device("MN",  NFET_LVT, "Y",  "A", "VSS", "VB",  size["logic_n"], 0.15, "logic"),
        Device("MP",  PFET,     "Y",  "A", "VDD", "VB",  size["logic_p"], 0.15, "logic"),
        Device("MBP", PFET_HVT, "VB", "A", "VDD", "VB",  size["bbg_p"],   0.15, "bbg"),
        Device("MBN", NFET,     "VB", "A", "VSS", "VSS", size["bbg_n"],   size["bbg_n_length"], "bbg"),
    ]
    return Topology("inv", drive, "glbb", 2, ("A",), ("Y",), devices).check()


# ------------------------------------------------------------------------------
# Tap
# ------------------------------------------------------------------------------

def tap():
    """Substrate tap to VSS and rail nwell tap to VDD."""
    return Topology("tap", 1, "tap", 1, (), (), []).check()


BUILDERS = {
    "inv": inv,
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
