# ==============================================================================
# cdl.py    CDL netlist written from the topology alone
# ==============================================================================

from safebody.circuits import Topology
from safebody.layout.primitives import diffusion_length, gate_span_columns, mos_regions
from safebody.technology import TRACK_PITCH_X, snap
from safebody.views import write_view


def _number(value):
    return f"{round(value, 6):g}" if abs(value) >= 1e-3 else f"{value:.6g}"


def junction(device, terminal):
    """Area and perimeter of a terminal's diffusion in the drawn primitive.

    The kit's models give an unphysical junction current for a zero area,
    one that falls as the temperature rises, so every device carries the
    area of its contacted diffusion. The perimeter counts the gate edges, as
    Magic's extraction does. The leftmost region is the source.
    """
    end = diffusion_length(device.length)
    inner = snap(gate_span_columns(device.length) * TRACK_PITCH_X - device.length)
    area = perimeter = 0.0
    for index, name in enumerate(mos_regions(device, "source")):
        if name != terminal:
            continue
        outer = index in (0, device.fingers)
        length = end if outer else inner
        area += device.width * length
        perimeter += 2 * (device.width + length)
    return area, perimeter


def _device_line(d, body):
    drain_area, drain_perimeter = junction(d, "drain")
    source_area, source_perimeter = junction(d, "source")
    return (f"X{d.name} {d.drain} {d.gate} {d.source} {body} {d.model} "
            f"W={_number(d.width * d.fingers)} L={_number(d.length)} "
            f"AD={_number(drain_area)} AS={_number(source_area)} "
            f"PD={_number(drain_perimeter)} PS={_number(source_perimeter)}")


def _checked(topology, view):
    if not isinstance(topology, Topology):
        raise TypeError(f"a {view} needs a topology, not {type(topology).__name__}")
    return topology.check()


def cdl_text(topology):
    """CDL subcircuit of one cell; the topology is checked first."""
    _checked(topology, "CDL netlist")
    lines = [
        f"* {topology.cell_name}",
        "* Written by safebody.views.cdl from the cell's topology; do not edit.",
        f".SUBCKT {topology.cell_name} {' '.join(topology.ports)}",
    ]
    lines += [_device_line(d, d.body) for d in topology.devices]
    lines.append(f".ENDS {topology.cell_name}")
    return "\n".join(lines) + "\n"


def twin_name(topology):
    return f"{topology.cell_name}_twin"


def twin_text(topology):
    """Static twin of a GLBB cell, a bench netlist and never a library cell.

    It keeps the logic devices with their sizes and junctions, puts every
    nfet body on VSS and every pfet body on VDD, and drops the BBG with the
    inverter that drives it.
    """
    _checked(topology, "static twin")
    if topology.kind != "glbb":
        raise ValueError(f"{topology.name} is not a GLBB cell, so it has no static twin")
    name = twin_name(topology)
    lines = [
        f"* {name}",
        "* Static twin written by safebody.views.cdl from the cell's topology; a bench netlist.",
        f".SUBCKT {name} {' '.join(topology.ports)}",
    ]
    lines += [_device_line(d, "VSS" if d.polarity == "n" else "VDD")
              for d in topology.devices if d.role == "logic"]
    lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n"


def write_cdl(topology, path):
    """Write the netlist; nothing is written when the topology is refused."""
    return write_view(path, cdl_text(topology))
