# ==============================================================================
# comparator.py    Structural 16-bit comparator from library cells
# ==============================================================================
#
# Run from the project's root with
# PYTHONPATH=src .venv/bin/python block/comparator.py --out build/block

import argparse
import csv
import io
import sys
from dataclasses import dataclass
from pathlib import Path

from safebody.functions import FUNCTIONS

MODULE = "safebody_comparator16"
WIDTH  = 16
LEVELS = 4             # tree levels above the bits, log2 of WIDTH
PREFIX = "safebody__"

INV    = "safebody__inv_1"
XOR2   = "safebody__xor2_1"
XNOR2  = "safebody__xnor2_1"
GT1    = "safebody__gt1_1"

# Every library cell with a function table, at the drive the block uses.
LOGIC_CELLS = tuple(f"{PREFIX}{family}_1" for family, function in FUNCTIONS.items() if function is not None)

# Role table in output order; the description is that of one instance.
ROLES = {
    "bit_equal":       (XNOR2, "a and b agree at an odd bit"),
    "bit_unequal":     (XOR2,  "a and b differ at an even bit"),
    "bit_greater":     (GT1,   "a is 1 and b is 0 at a bit"),
    "bit_not_greater": (INV,   "complement of bit_greater"),
    "and":             (GT1,   "high group equal and low group greater, or both groups equal"),
    "or":              (GT1,   "neither the high group greater nor the and of greater"),
    "not_equal":       (INV,   "complement of a group's equality where it is a low child"),
    "gt_output":       (INV,   "gt from the root's not-greater signal"),
}


class ComparatorError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name:  str
    cell:  str
    role:  str
    place: str         # bit or tree node, such as bit03 or l2_g1
    pins:  tuple       # (pin, net) pairs in pin order


@dataclass(frozen=True)
class Group:
    """Signals that a tree node hands to its parent."""
    not_greater:  str
    equal:        str  # set for a high child and the root
    not_equal:    str  # set for a low child


# ------------------------------------------------------------------------------
# Structure
# ------------------------------------------------------------------------------

class Netlist:
    def __init__(self):
        self.instances = []

    def add(self, place, name, cell, role, output=None, **inputs):
        """One instance; its output net is OUTPUT or, by default, NAME_y."""
        if ROLES[role][0] != cell:
            raise ComparatorError(f"instance {name}: role {role} is built of {ROLES[role][0]}, not {cell}")
        net = output or f"{name}_y"
        self.instances.append(Instance(name, cell, role, place, tuple(inputs.items()) + (("Y", net),)))
        return net

    def wires(self):
        """Nets driven inside the module, in the order of their drivers."""
        ports = {"eq", "gt"}
        return [net for instance in self.instances for pin, net in instance.pins
                if pin == "Y" and net not in ports]


def bit(netlist, index):
    place = f"bit{index:02d}"
    a, b = f"a[{index}]", f"b[{index}]"

    # greater and its complement
    greater = netlist.add(place, f"{place}_greater", GT1, "bit_greater", A=a, B=b)
    not_greater = netlist.add(place, f"{place}_not_greater", INV, "bit_not_greater", A=greater)

    # equality, by the bit's side in the first level
    if index % 2:
        equal = netlist.add(place, f"{place}_equal", XNOR2, "bit_equal", A=a, B=b)
        return Group(not_greater, equal, None)
    not_equal = netlist.add(place, f"{place}_unequal", XOR2, "bit_unequal", A=a, B=b)
    return Group(not_greater, None, not_equal)


def node(netlist, level, index, high, low):
    place = f"l{level}_g{index}"
    root = level == LEVELS

    # greater: high greater, or high equal and low greater
    low_greater = netlist.add(place, f"{place}_and_greater", GT1, "and", A=high.equal, B=low.not_greater)
    not_greater = netlist.add(place, f"{place}_or", GT1, "or", A=high.not_greater, B=low_greater)

    # equal: both equal
    equal = netlist.add(place, f"{place}_and_equal", GT1, "and", A=high.equal, B=low.not_equal,
                        output="eq" if root else None)
    if root:
        netlist.add(place, "gt_output", INV, "gt_output", A=not_greater, output="gt")
        return Group(not_greater, equal, None)
    if index % 2:
        return Group(not_greater, equal, None)
    not_equal = netlist.add(place, f"{place}_not_equal", INV, "not_equal", A=equal)
    return Group(not_greater, None, not_equal)


def build():
    """The comparator's instances, bits first and then the tree by level."""
    netlist = Netlist()
    groups = [bit(netlist, index) for index in range(WIDTH)]
    for level in range(1, LEVELS + 1):
        groups = [node(netlist, level, index, groups[2 * index + 1], groups[2 * index])
                  for index in range(len(groups) // 2)]
    check_cells_used(netlist.instances)
    return netlist


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def check_cells_used(instances, cells=LOGIC_CELLS):
    """Refuse a netlist that leaves a cell of CELLS without an instance."""
    used = {instance.cell for instance in instances}
    unused = [cell for cell in cells if cell not in used]
    if unused:
        raise ComparatorError(f"no instance of the library cell {', '.join(unused)} in {MODULE}")


def cell_counts(instances):
    counts = {}
    for instance in instances:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    return counts


def role_counts(instances):
    counts = {role: 0 for role in ROLES}
    for instance in instances:
        counts[instance.role] += 1
    return counts


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

def verilog_text(netlist):
    name_width = max(len(instance.name) for instance in netlist.instances)
    cell_width = max(len(instance.cell) for instance in netlist.instances)
    lines = [
        "// Generated by block/comparator.py from the comparator's tree structure; do not edit.",
        f"// {MODULE}    eq = (a == b), gt = (a > b), unsigned",
        "`timescale 1ns / 1ps",
        f"module {MODULE} (",
        f"    input  [{WIDTH - 1}:0] a,",
        f"    input  [{WIDTH - 1}:0] b,",
        "    output        eq,",
        "    output        gt",
        ");",
        "",
    ]
    lines += [f"    wire {net};" for net in netlist.wires()]

    # instances, a blank line between places
    place = None
    for instance in netlist.instances:
        if instance.place != place:
            lines.append("")
            place = instance.place
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins)
        lines.append(f"    {instance.cell:<{cell_width}} {instance.name:<{name_width}} ({pins});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def roles_text(netlist):
    counts = role_counts(netlist.instances)
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["role", "cell", "count", "description"])
    for role, (cell, description) in ROLES.items():
        writer.writerow([role, cell, counts[role], description])
    return buffer.getvalue()


def write(folder):
    """Write comparator.v and roles.csv into FOLDER and return their paths."""
    netlist = build()
    texts = {"comparator.v": verilog_text(netlist), "roles.csv": roles_text(netlist)}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        (folder / name).write_text(text)
        paths.append(folder / name)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="comparator.py")
    parser.add_argument("--out", default="build/block", help="folder for comparator.v and roles.csv")
    args = parser.parse_args(argv)
    try:
        paths = write(args.out)
    except (ComparatorError, OSError) as error:
        print(f"comparator.py: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
