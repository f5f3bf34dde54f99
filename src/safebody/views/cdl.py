# ==============================================================================
# cdl.py    CDL netlists of cells and their static twins
# ==============================================================================

from safebody.circuits import Topology
from safebody.views import write_view


def _number(value):
    return f"{round(value, 6):g}" if abs(value) >= 1e-3 else f"{value:.6g}"


def _device_line(d, body, junctions):
    """One device, with the area and perimeter of its drawn source and drain.

    The kit's models give an unphysical junction current for a zero area,
    one that falls as the temperature rises, so every device carries the
    junctions of its layout, which the placement reports.
    """
    values = {}
    for terminal in ("drain", "source"):
        try:
            values[terminal] = junctions[(d.name, terminal)]
        except KeyError:
            raise ValueError(f"the layout gives no {terminal} junction for device {d.name}") from None
    (drain_area, drain_perimeter), (source_area, source_perimeter) = values["drain"], values["source"]
    return (f"X{d.name} {d.drain} {d.gate} {d.source} {body} {d.model} "
            f"W={_number(d.width * d.fingers)} L={_number(d.length)} "
            f"AD={_number(drain_area)} AS={_number(source_area)} "
            f"PD={_number(drain_perimeter)} PS={_number(source_perimeter)}")


def _checked(topology, view):
    if not isinstance(topology, Topology):
        raise TypeError(f"a {view} needs a topology, not {type(topology).__name__}")
    return topology.check()


def cdl_text(topology, junctions):
    """CDL subcircuit of one cell; the topology is checked first.

    JUNCTIONS maps (device, "drain" or "source") to the area and perimeter
    of that terminal's diffusion in the cell's layout.
    """
    _checked(topology, "CDL netlist")
    lines = [
        f"* {topology.cell_name}",
        "* Written by safebody.views.cdl from the cell's topology and layout; do not edit.",
        f".SUBCKT {topology.cell_name} {' '.join(topology.ports)}",
    ]
    lines += [_device_line(d, d.body, junctions) for d in topology.devices]
    lines.append(f".ENDS {topology.cell_name}")
    return "\n".join(lines) + "\n"


def twin_name(topology):
    return f"{topology.cell_name}_twin"


def twin_text(topology, junctions):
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
        "* Static twin written by safebody.views.cdl from the cell's topology and layout; a bench netlist.",
        f".SUBCKT {name} {' '.join(topology.ports)}",
    ]
    lines += [_device_line(d, "VSS" if d.polarity == "n" else "VDD", junctions)
              for d in topology.devices if d.role == "logic"]
    lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n"


def write_cdl(topology, junctions, path):
    """Write the netlist; nothing is written when the topology is refused."""
    return write_view(path, cdl_text(topology, junctions))
