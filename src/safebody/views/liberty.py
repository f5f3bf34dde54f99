# ==============================================================================
# liberty.py    Liberty library of one corner
# ==============================================================================

import re
from pathlib import Path

from safebody.views import write_view

NOTE = "Written by safebody.characterise from its ngspice runs; do not edit."


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def _numbers(values):
    return ", ".join(f"{v:.6g}" for v in values)


def _table(name, template, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_numbers(row)}"' for row in values)
    return [f"{pad}{name} ({template}) {{", f"{pad}  values ( \\", f"{rows} \\", f"{pad}  );", f"{pad}}}"]


def library_text(name, corner, grid, cells):
    """Liberty text of one corner.

    CELLS is a list of dicts with name, area, function (or None), pins
    (input name to capacitance in fF), leakage (when to nW), and timing, a
    list of groups with output, pin, when, sense and the tables cell_rise,
    cell_fall, rise_transition, fall_transition, rise_energy, fall_energy.
    A cell whose grid differs from GRID gets templates of its own.
    """
    lines = [
        f"/* {name}: safebody cells at {corner.name} */",
        f"/* {NOTE} */",
        f"library ({name}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, ff);",
        "  nom_process : 1;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 10;",
        "  slew_lower_threshold_pct_fall : 10;",
        "  slew_upper_threshold_pct_rise : 90;",
        "  slew_upper_threshold_pct_fall : 90;",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {max(grid.slews):g};",
    ]
    lines += _templates("delay_template", "energy_template", grid)
    placed = []
    for cell in cells:
        own = cell.get("grid", grid)
        names = ("delay_template", "energy_template")
        if own != grid:
            names = template_names(cell["name"])
            lines += _templates(*names, own)
        placed.append((cell, own, names))
    for cell, own, names in placed:
        lines += _cell(cell, own, names)
    lines.append("}")
    return "\n".join(lines) + "\n"


def template_names(cell):
    """Delay and energy templates of a cell with load points of its own."""
    return f"{cell}_delay", f"{cell}_energy"


def _templates(delay, energy, grid):
    return [
        f"  lu_table_template ({delay}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{_numbers(grid.slews)}\");",
        f"    index_2 (\"{_numbers(grid.loads)}\");",
        "  }",
        f"  power_lut_template ({energy}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{_numbers(grid.slews)}\");",
        f"    index_2 (\"{_numbers(grid.loads)}\");",
        "  }",
    ]


def _cell(cell, grid, templates):
    delay, energy = templates
    lines = ["", f"  cell ({cell['name']}) {{", f"    area : {cell['area']:.4f};"]
    if cell["function"] is None:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    leakage = cell["leakage"]
    lines.append(f"    cell_leakage_power : {sum(leakage.values()) / len(leakage) if leakage else 0:.6g};")
    for when, value in leakage.items():
        lines += ["    leakage_power () {", f"      when : \"{when}\";", f"      value : {value:.6g};", "    }"]
    lines += [
        "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
        "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }",
    ]
    for pin, capacitance in cell["pins"].items():
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            f"      capacitance : {capacitance['both']:.6g};",
            f"      rise_capacitance : {capacitance['rise']:.6g};",
            f"      fall_capacitance : {capacitance['fall']:.6g};",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            "    }",
        ]
    for output, expression in (cell["function"] or {}).items():
        lines += [
            f"    pin ({output}) {{",
            "      direction : output;",
            f"      function : \"{expression}\";",
            f"      max_capacitance : {max(grid.loads):g};",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
        ]
        for group in cell["timing"]:
            if group["output"] != output:
                continue
            when = [f"        when : \"{group['when']}\";"] if group["when"] else []
            lines += ["      timing () {", f"        related_pin : \"{group['pin']}\";",
                      f"        timing_sense : {group['sense']};", "        timing_type : combinational;"]
            lines += when
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                lines += _table(table, delay, group[table], 8)
            lines.append("      }")
            lines += ["      internal_power () {", f"        related_pin : \"{group['pin']}\";"]
            lines += when
            lines += _table("rise_power", energy, group["rise_energy"], 8)
            lines += _table("fall_power", energy, group["fall_energy"], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write_library(path, name, corner, grid, cells):
    return write_view(path, library_text(name, corner, grid, cells))


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

GROUP = re.compile(r"(\w+)\s*\(([^)]*)\)\s*\{")


def _plain(text):
    """TEXT without comments and line continuations."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    return text


def read_tables(path):
    """Delay and slew tables of a Liberty file written here.

    Returns {(cell, output, pin, when): {table name: rows}}; a file without a
    library group or with a table that is not numbers is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"Liberty file {path} is missing")
    text = _plain(path.read_text())
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise ValueError(f"{path} holds no library group")
    found = {}
    cell = output = None
    stack = []
    group = None
    for line in text.splitlines():
        stripped = line.strip()
        opened = GROUP.match(stripped)
        if opened:
            kind, argument = opened.group(1), opened.group(2).strip()
            stack.append(kind)
            if kind == "cell":
                cell = argument
            elif kind == "pin" and stack[-2:-1] == ["cell"]:
                output = argument
            elif kind == "timing":
                group = {"pin": None, "when": "", "tables": {}}
            elif group is not None and kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                group["current"] = kind
            continue
        if stripped.startswith("}"):
            if not stack:
                raise ValueError(f"{path}: unbalanced braces")
            kind = stack.pop()
            if kind == "timing" and group is not None:
                found[(cell, output, group["pin"], group["when"])] = group["tables"]
                group = None
            continue
        if group is None:
            continue
        attribute = re.match(r'(\w+)\s*:\s*"?([^";]*)"?\s*;', stripped)
        if attribute and attribute.group(1) == "related_pin":
            group["pin"] = attribute.group(2)
        elif attribute and attribute.group(1) == "when":
            group["when"] = attribute.group(2)
        elif stripped.startswith("values") or stripped.startswith('"'):
            rows = re.findall(r'"([^"]*)"', stripped)
            for row in rows:
                try:
                    numbers = [float(v) for v in row.split(",")]
                except ValueError:
                    raise ValueError(f"{path}: cell {cell} has a table row that is not numbers: {row}") from None
                group["tables"].setdefault(group["current"], []).append(numbers)
    if stack:
        raise ValueError(f"{path}: unbalanced braces")
    return found


TEMPLATE_GROUP = re.compile(r"lu_table_template\s*\(\s*(\w+)\s*\)\s*\{([^}]*)\}")
INDEX          = re.compile(r'index_(\d)\s*\(\s*"([^"]*)"\s*\)')
DELAY_TABLE    = re.compile(r"\b(?:cell_rise|cell_fall|rise_transition|fall_transition)\s*\(\s*(\w+)\s*\)")


def read_indices(path):
    """Slew and load indices of each cell's delay tables, by its template.

    Returns {cell: (slews, loads)}; a cell whose tables name a missing
    template, or name more than one, is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"Liberty file {path} is missing")
    text = _plain(path.read_text())
    templates = {}
    for name, body in TEMPLATE_GROUP.findall(text):
        indices = dict(INDEX.findall(body))
        try:
            templates[name] = tuple([float(v) for v in indices[n].split(",")] for n in ("1", "2"))
        except (KeyError, ValueError):
            raise ValueError(f"{path}: template {name} has no readable index_1 and index_2") from None
    found = {}
    cells = re.split(r"^\s*cell\s*\(", text, flags=re.M)[1:]
    for block in cells:
        cell = block.split(")", 1)[0].strip()
        used = set(DELAY_TABLE.findall(block))
        if not used:
            continue
        if len(used) != 1 or not used <= set(templates):
            raise ValueError(f"{path}: cell {cell}'s delay tables name the templates {sorted(used)}, "
                             f"not one of {sorted(templates)}")
        found[cell] = templates[used.pop()]
    return found


def read_pin_capacitances(path):
    """Input pins' rise and fall capacitances of a Liberty file written here.

    Returns {(cell, pin): {"rise": fF, "fall": fF}}; a pin with either value
    missing or not a number is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"Liberty file {path} is missing")
    text = _plain(path.read_text())
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise ValueError(f"{path} holds no library group")
    found = {}
    cell = pin = None
    values = {}
    stack = []
    for line in text.splitlines():
        stripped = line.strip()
        opened = GROUP.match(stripped)
        if opened:
            kind, argument = opened.group(1), opened.group(2).strip()
            stack.append(kind)
            if kind == "cell":
                cell = argument
            elif kind == "pin" and stack[-2:-1] == ["cell"]:
                pin, values = argument, {}
            continue
        if stripped.startswith("}"):
            if not stack:
                raise ValueError(f"{path}: unbalanced braces")
            if stack.pop() == "pin" and values.get("direction") == "input":
                for edge in ("rise", "fall"):
                    try:
                        values[edge] = float(values[f"{edge}_capacitance"])
                    except KeyError:
                        raise ValueError(f"{path}: {cell} pin {pin} has no {edge}_capacitance") from None
                    except ValueError:
                        raise ValueError(f"{path}: {cell} pin {pin} has a {edge}_capacitance "
                                         f"that is not a number") from None
                found[(cell, pin)] = {"rise": values["rise"], "fall": values["fall"]}
            continue
        if stack[-1:] == ["pin"]:
            attribute = re.match(r'(\w+)\s*:\s*"?([^";]*)"?\s*;', stripped)
            if attribute:
                values[attribute.group(1)] = attribute.group(2).strip()
    if stack:
        raise ValueError(f"{path}: unbalanced braces")
    return found
