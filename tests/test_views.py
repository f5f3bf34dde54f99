# ==============================================================================
# test_views.py    CDL, LEF and Verilog writer tests
# ==============================================================================

import dataclasses
import re

import pytest

from safebody import cells, circuits
from safebody.cells import SITE_FILE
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

# The drawing is used by the LEF writer only.
WRITERS = {
    "cdl":     (lambda topology, drawing: cdl_text(topology),
                lambda topology, drawing, path: write_cdl(topology, path)),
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
    lines = device_lines(cdl_text(inv_cell.topology))
    names = [line.split()[0] for line in lines]
    assert names == ["X" + d.name for d in inv_cell.topology.devices]


def test_cdl_device_parameters(inv_cell):
    for line in device_lines(cdl_text(inv_cell.topology)):
        assert set(parameters(line)) == {"W", "L", "AD", "AS", "PD", "PS"}


def test_cdl_junction_areas_above_zero(inv_cell):
    for line in device_lines(cdl_text(inv_cell.topology)):
        values = parameters(line)
        assert float(values["AD"]) > 0
        assert float(values["AS"]) > 0


def test_cdl_tap_has_no_devices(tap_cell):
    assert device_lines(cdl_text(tap_cell.topology)) == []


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
    assert "SIZE 13.34 BY 10.88 ;" in lines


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
    cell.write(tmp_path)
    expected = {f"{cell.name}{suffix}" for suffix in (".gds", ".cdl", ".lef", ".v")} | {SITE_FILE}
    assert {p.name for p in tmp_path.iterdir()} == expected
