# ==============================================================================
# verilog.py    Verilog models from the function tables
# ==============================================================================

from safebody.circuits import SUPPLIES, Topology
from safebody.functions import function_of
from safebody.views import write_view


def sum_of_products(function, output):
    """Verilog expression of OUTPUT from the rows of the function table."""
    terms = []
    for bits, result in sorted(function.table.items()):
        if result[function.outputs.index(output)] != "1":
            continue
        literals = [name if bit == "1" else f"~{name}" for name, bit in zip(function.inputs, bits)]
        terms.append("(" + " & ".join(literals) + ")")
    if not terms:
        return "1'b0"
    if len(terms) == 2 ** len(function.inputs):
        return "1'b1"
    return " | ".join(terms)


def specify_lines(delays):
    """A specify block from (condition, pin, output, rise, fall) rows, in ns."""
    lines = ["    specify"]
    for condition, pin, output, rise, fall in delays:
        prefix = f"if ({condition}) " if condition else ""
        lines.append(f"        {prefix}({pin} => {output}) = ({rise:.4f}, {fall:.4f});")
    lines.append("    endspecify")
    return lines


def verilog_text(topology, delays=None, note=None):
    if not isinstance(topology, Topology):
        raise TypeError(f"a Verilog model needs a topology, not {type(topology).__name__}")
    topology.check()
    function = function_of(topology.family)
    name = topology.cell_name
    signals = [f"    input  {p}" for p in topology.inputs] + [f"    output {p}" for p in topology.outputs]
    supplies = [f"    inout  {p}" for p in SUPPLIES]
    lines = [
        f"// {name}",
        note or "// Written by safebody.views.verilog from the cell's function table; do not edit.",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {name} (",
    ]
    if signals:
        lines.append(",\n".join(signals))
        lines += ["`ifdef USE_POWER_PINS", "    ,", ",\n".join(supplies), "`endif"]
    else:
        lines += ["`ifdef USE_POWER_PINS", ",\n".join(supplies), "`endif"]
    lines.append(");")
    if function is not None:
        if tuple(function.inputs) != tuple(topology.inputs) or tuple(function.outputs) != tuple(topology.outputs):
            raise ValueError(f"{name}: the function table's pins differ from the topology's")
        for output in function.outputs:
            lines.append(f"    assign {output} = {sum_of_products(function, output)};")
        if delays:
            lines += specify_lines(delays)
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_verilog(topology, path):
    """Write the model; nothing is written when the topology is refused."""
    return write_view(path, verilog_text(topology))
