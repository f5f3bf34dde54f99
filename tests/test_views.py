# ==============================================================================
# test_views.py    CDL, LEF and Verilog writer tests
# ==============================================================================

import dataclasses
import re
import shutil
import subprocess

import pytest

from safebody import cells, circuits
from safebody.cells import SITE_FILE
from safebody.functions import FUNCTIONS
from safebody.views.cdl import cdl_text, write_cdl
from safebody.views.lef import lef_text, write_lef
from safebody.views.verilog import verilog_text, write_verilog


@pytest.fixture(scope="module")
def inv_cell():
    return cells.inv()


@pytest.fixture(scope="module")
def tap_cell():
    return cells.tap()


# ------------------------------------------------------------------------------
# Writers by name
# ------------------------------------------------------------------------------

# The drawing is used by the LEF writer only, and the CDL takes inv_1's
# junctions.
INV_JUNCTIONS = cells.inv().junctions

WRITERS = {
    "cdl":     (lambda topology, drawing: cdl_text(topology, INV_JUNCTIONS),
                lambda topology, drawing, path: write_cdl(topology, INV_JUNCTIONS, path)),
    "lef":     (lambda topology, drawing: lef_text(topology, drawing),
                lambda topology, drawing, path: write_lef(topology, drawing, path)),
    "verilog": (lambda topology, drawing: verilog_text(topology),
                lambda topology, drawing, path: write_verilog(topology, path)),
}


# ------------------------------------------------------------------------------
# Faulty topologies
# ------------------------------------------------------------------------------

def with_device(index, **changes):
    """The inverter with one device changed."""
    topology = circuits.inv()
    devices = list(topology.devices)
    devices[index] = dataclasses.replace(devices[index], **changes)
    return dataclasses.replace(topology, devices=devices)


def with_gates_on(net):
    """The inverter with every gate moved to NET."""
    topology = circuits.inv()
    devices = [dataclasses.replace(d, gate=net) for d in topology.devices]
    return dataclasses.replace(topology, devices=devices)


FAULTS = {
    "unknown-model":     (lambda: with_device(0, model="sky130_fd_pr__nfet_nokit"),
                          "device MN has unknown model"),
    "no-gate-net":       (lambda: with_device(0, gate=""),
                          "device MN has no gate net"),
    "narrow-width":      (lambda: with_device(0, width=0.2),
                          "device MN width 0.2 is under 0.42 um"),
    "port-to-nothing":   (lambda: with_gates_on("G"),
                          "port A reaches no device"),
    "duplicate-device":  (lambda: with_device(1, name="MN"),
                          "device MN appears twice"),
}


@pytest.mark.parametrize("writer", WRITERS)
def test_missing_topology_raises(writer, inv_cell):
    text_of, _ = WRITERS[writer]
    with pytest.raises(TypeError, match="needs a topology, not NoneType"):
        text_of(None, inv_cell.drawing)


@pytest.mark.parametrize("writer", WRITERS)
def test_missing_topology_writes_no_file(writer, inv_cell, tmp_path):
    _, write = WRITERS[writer]
    path = tmp_path / "view"
    with pytest.raises(TypeError):
        write(None, inv_cell.drawing, path)
    assert not path.exists()


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("writer", WRITERS)
def test_faulty_topology_raises(writer, fault, inv_cell):
    text_of, _ = WRITERS[writer]
    build, message = FAULTS[fault]
    with pytest.raises(ValueError, match=re.escape(message)):
        text_of(build(), inv_cell.drawing)


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("writer", WRITERS)
def test_faulty_topology_writes_no_file(writer, fault, inv_cell, tmp_path):
    _, write = WRITERS[writer]
    build, _ = FAULTS[fault]
    path = tmp_path / "view"
    with pytest.raises(ValueError):
        write(build(), inv_cell.drawing, path)
    assert not path.exists()


# ------------------------------------------------------------------------------
# CDL
# ------------------------------------------------------------------------------

def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def parameters(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_cdl_lists_each_device(inv_cell):
    lines = device_lines(cdl_text(inv_cell.topology, inv_cell.junctions))
    names = [line.split()[0] for line in lines]
    assert names == ["X" + d.name for d in inv_cell.topology.devices]


def test_cdl_device_parameters(inv_cell):
    for line in device_lines(cdl_text(inv_cell.topology, inv_cell.junctions)):
        assert set(parameters(line)) == {"W", "L", "AD", "AS", "PD", "PS"}


def test_cdl_junction_areas_above_zero(inv_cell):
    for line in device_lines(cdl_text(inv_cell.topology, inv_cell.junctions)):
        values = parameters(line)
        assert float(values["AD"]) > 0
        assert float(values["AS"]) > 0


def test_cdl_tap_has_no_devices(tap_cell):
    assert device_lines(cdl_text(tap_cell.topology, {})) == []


# ------------------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------------------

def macro_lines(text, name):
    """Stripped lines of the MACRO statement NAME."""
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index(f"MACRO {name}")
    end = lines.index(f"END {name}")
    return lines[start:end + 1]


def symmetry_lines(cell):
    lines = macro_lines(lef_text(cell.topology, cell.drawing), cell.name)
    return [line for line in lines if line.startswith("SYMMETRY")]


def test_lef_glbb_symmetry_y_only(inv_cell):
    # design review R6
    assert symmetry_lines(inv_cell) == ["SYMMETRY Y ;"]
    assert "X" not in symmetry_lines(inv_cell)[0]


def test_lef_tap_symmetry_x_y(tap_cell):
    assert symmetry_lines(tap_cell) == ["SYMMETRY X Y ;"]


def test_lef_inv_size(inv_cell):
    lines = macro_lines(lef_text(inv_cell.topology, inv_cell.drawing), inv_cell.name)
    assert "SIZE 13.8 BY 10.88 ;" in lines


def test_lef_inv_pins(inv_cell):
    lines = macro_lines(lef_text(inv_cell.topology, inv_cell.drawing), inv_cell.name)
    pins = [line.split()[1] for line in lines if line.startswith("PIN ")]
    assert pins == ["A", "Y", "VDD", "VSS"]


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell_fixture", ["inv_cell", "tap_cell"])
def test_verilog_module_named_after_cell(cell_fixture, request):
    cell = request.getfixturevalue(cell_fixture)
    assert f"module {cell.name} (" in verilog_text(cell.topology)


# ------------------------------------------------------------------------------
# Cell files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell_fixture", ["inv_cell", "tap_cell"])
def test_cell_write_makes_every_file(cell_fixture, request, tmp_path):
    cell = request.getfixturevalue(cell_fixture)
    cell.write(tmp_path, corners=())
    expected = {f"{cell.name}{suffix}" for suffix in (".gds", ".cdl", ".lef", ".v")} | {SITE_FILE}
    assert {p.name for p in tmp_path.iterdir()} == expected


# ------------------------------------------------------------------------------
# Verilog models in simulation
# ------------------------------------------------------------------------------

TABLED = [family for family, function in FUNCTIONS.items() if function is not None]


class SimulationError(Exception):
    pass


def tabled_topology(family):
    """One topology of FAMILY; its model depends on its pins and table only."""
    if family == "inv":
        return circuits.inv(1)
    return circuits.form(family, next(iter(circuits.FORMS[family])))


def bench_text(topology):
    """Test module that prints each input vector and the outputs."""
    function = FUNCTIONS[topology.family]
    inputs, outputs = function.inputs, function.outputs
    signals = [f".{p}({p})" for p in inputs + outputs]
    supplies = [f".{p}({p})" for p in circuits.SUPPLIES]
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        f"    reg  {', '.join(inputs)};",
        f"    wire {', '.join(outputs)};",
        "    integer vector;",
        "`ifdef USE_POWER_PINS",
        "    supply1 VDD;",
        "    supply0 VSS;",
        f"    {topology.cell_name} dut ({', '.join(signals + supplies)});",
        "`else",
        f"    {topology.cell_name} dut ({', '.join(signals)});",
        "`endif",
        "    initial begin",
        f"        for (vector = 0; vector < {2 ** len(inputs)}; vector = vector + 1) begin",
        f"            {{{', '.join(inputs)}}} = vector;",
        f'            #1 $display("row %b %b", {{{", ".join(inputs)}}}, {{{", ".join(outputs)}}});',
        "        end",
        "    end",
        "endmodule",
    ]) + "\n"


def simulate(model, topology, folder, power):
    """Rows printed by Icarus Verilog for MODEL, as input bits to output bits."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.v").write_text(model)
    (folder / "bench.v").write_text(bench_text(topology))

    # compile
    defines = ["-DUSE_POWER_PINS"] if power else []
    compiled = subprocess.run(["iverilog", "-o", "bench.vvp", "-s", "bench", *defines, "model.v", "bench.v"],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout or compiled.stderr:
        raise SimulationError(f"iverilog refused the model ({compiled.returncode}): "
                              f"{compiled.stdout}{compiled.stderr}")

    # simulate
    ran = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    if ran.returncode != 0 or ran.stderr:
        raise SimulationError(f"vvp failed ({ran.returncode}): {ran.stderr}")
    rows = {}
    for line in ran.stdout.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] != "row" or words[1] in rows:
            raise SimulationError(f"vvp printed an unexpected line: {line!r}")
        rows[words[1]] = words[2]
    return rows


def check_model(model, topology, folder, power=False):
    """Refuse MODEL unless its simulation equals the function table."""
    table = FUNCTIONS[topology.family].table
    rows = simulate(model, topology, folder, power)
    if rows != table:
        wrong = sorted(set(rows) ^ set(table) | {bits for bits in rows if rows.get(bits) != table.get(bits)})
        raise SimulationError(f"{topology.cell_name}: rows {wrong} differ, simulated {rows}, table {table}")


def test_tabled_families_are_the_four():
    assert TABLED == ["inv", "xor2", "xnor2", "gt1"]


@pytest.mark.parametrize("power", [False, True], ids=["signals", "power-pins"])
@pytest.mark.parametrize("family", TABLED)
def test_verilog_model_simulates_its_table(family, power, tmp_path):
    topology = tabled_topology(family)
    check_model(verilog_text(topology), topology, tmp_path, power)


def test_broken_model_fails_to_compile(tmp_path):
    topology = tabled_topology("xor2")
    broken = verilog_text(topology).replace("endmodule", "")
    with pytest.raises(SimulationError, match="iverilog refused the model"):
        check_model(broken, topology, tmp_path)


def test_model_of_another_function_fails(tmp_path):
    topology = tabled_topology("xor2")
    text = verilog_text(topology)
    wrong = re.sub(r"assign Y = .*;", "assign Y = A & B;", text)
    assert wrong != text
    with pytest.raises(SimulationError, match=r"rows \['01', '10', '11'\] differ"):
        check_model(wrong, topology, tmp_path)


def test_model_without_assign_fails(tmp_path):
    topology = tabled_topology("inv")
    text = verilog_text(topology)
    floating = re.sub(r"    assign Y = .*;\n", "", text)
    assert floating != text
    with pytest.raises(SimulationError, match=r"rows \['0', '1'\] differ"):
        check_model(floating, topology, tmp_path)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    topology = tabled_topology("inv")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="iverilog is not on PATH"):
        check_model(verilog_text(topology), topology, tmp_path / "run")
