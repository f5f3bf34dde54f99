# ==============================================================================
# test_block_flow.py    Block flow on a second netlist of the library
# ==============================================================================

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

from safebody.views.liberty import read_pin_capacitances

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "block"
NETLIST   = CASES / "byte_check.v"
SDC       = CASES / "byte_check.sdc"
DERATES   = CASES / "derate_inv_2.tcl"
TOP       = "safebody_byte_check"
OUTPUTS   = ["accept", "match", "parity_error"]
CELLS     = ROOT / "build" / "cells"
LIBERTY   = ROOT / "lib" / "safebody_tt_027C.lib"
FLOW      = ROOT / "block" / "flow.tcl"
TIMING    = ROOT / "block" / "timing.tcl"
TECH_LEF  = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
RC_RULES  = "libs.tech/openlane/rules.openrcx.{pdk}.nom.calibre"

# nproc, which sets the flow's thread count, honours OMP_NUM_THREADS.
THREADS   = "2"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "block" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


timing = load("timing")


def flow_environment(out, netlist=NETLIST, top=TOP):
    pdk = os.environ.get("PDK", "sky130A")
    kit = Path(os.environ["PDK_ROOT"]) / pdk
    environment = dict(os.environ, OMP_NUM_THREADS=THREADS, BLOCK_TOP=top, BLOCK_NETLIST=str(netlist),
                       BLOCK_CELLS=str(CELLS), BLOCK_OUT=str(out), BLOCK_TECH_LEF=str(kit / TECH_LEF),
                       BLOCK_RC_RULES=str(kit / RC_RULES.format(pdk=pdk)))
    for name in ("BLOCK_TECH_LEF", "BLOCK_RC_RULES"):
        assert Path(environment[name]).is_file(), f"{environment[name]} is missing"
    assert (CELLS / "safebody__tap_1.lef").is_file(), "build/cells is missing; run make cells first"
    return environment


def run_flow(environment, folder):
    """Exit status and log of openroad running the block flow in FOLDER."""
    result = subprocess.run(["openroad", "-exit", "-no_init", str(FLOW)], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result.returncode, result.stdout


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("byte_check")
    status, log = run_flow(flow_environment(folder), folder)
    (folder / "flow.log").write_text(log)
    assert status == 0, log[-3000:]
    return folder, log


# ------------------------------------------------------------------------------
# Placement and routing
# ------------------------------------------------------------------------------

def test_detailed_routing_leaves_no_violation(routed):
    folder, log = routed
    report = folder / "route_drc.rpt"
    assert report.is_file()
    assert report.stat().st_size == 0, report.read_text()[:2000]
    assert "[INFO DRT-0199]   Number of violations = 0." in log
    assert "route: no violation in detailed routing" in log


def test_placement_and_tap_checks_pass(routed):
    folder, log = routed
    for line in ("rows: 12 safebody rows, bottom R0, orientations alternating",
                 "placement: check_placement found no violation",
                 "orientation: 22 double-height instances, each R0 or MY on an R0 row",
                 "taps: 22 cells, each centre within 15.0 um of a tap in every row it covers"):
        assert line in log.splitlines(), line


def test_core_is_sized_from_the_cell_count(routed):
    folder, log = routed
    lines = log.splitlines()
    assert "flow: 22 logic cells in 5 columns by 6 row pairs of tap segments" in lines
    assert ("flow: die 149.96 by 76.16 um, core 138.92 by 65.28 um, 12 rows, "
            "94 instances of which 72 taps") in lines


def test_outputs_are_written(routed):
    folder, log = routed
    for suffix in ("odb", "def", "routed.v", "spef"):
        path = folder / f"{TOP}.{suffix}"
        assert path.is_file() and path.stat().st_size > 0, path


# ------------------------------------------------------------------------------
# Static timing
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def timed(routed):
    folder, log = routed
    out = folder / "timing"
    environment = dict(os.environ, TIMING_CORNER="tt_027C", TIMING_TOP=TOP, TIMING_BLOCK=str(folder),
                       TIMING_SDC=str(SDC), TIMING_LIBERTY=str(LIBERTY), TIMING_DERATES=str(DERATES),
                       TIMING_OUT=str(out))
    result = subprocess.run(["sta", "-no_init", "-exit", str(TIMING)], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    timing.check_log(result.stdout, result.returncode, "sta on the byte check")
    return out


def test_timing_lists_every_output(timed):
    assert timing.read_outputs(timed, "tt_027C") == [(name, name) for name in OUTPUTS]


def test_worst_path_to_each_output(timed):
    """The derate doubles inv_1 alone, which the parity paths do not pass."""
    pins = read_pin_capacitances(LIBERTY)
    load = timing.output_load(SDC)
    arrival = {}
    for mode in timing.MODES:
        for name in OUTPUTS:
            path = timing.read_path(timed / f"tt_027C.{mode}.{name}.rpt", "tt_027C", mode == "derated",
                                    pins, load)
            assert path.endpoint == name
            assert path.stages and path.arrival_ns > 0
            arrival[mode, name] = path.arrival_ns
    for name in OUTPUTS:
        assert arrival["derated", name] >= arrival["plain", name], name
    assert arrival["derated", "parity_error"] == pytest.approx(arrival["plain", "parity_error"], abs=1e-3)
    assert arrival["derated", "match"] > arrival["plain", "match"]


@pytest.mark.parametrize("text, message", [
    (None,                 "missing"),
    ("",                   "lists no output"),
    ("accept\n",           "cannot read the line 'accept'"),
    ("sum[0] sum_0 x\n",   "cannot read the line"),
])
def test_faulty_output_list_fails(text, message, tmp_path):
    if text is not None:
        (tmp_path / "tt_027C.outputs").write_text(text)
    with pytest.raises(timing.TimingError, match=message):
        timing.read_outputs(tmp_path, "tt_027C")


# ------------------------------------------------------------------------------
# Function of the netlist
# ------------------------------------------------------------------------------

def test_netlist_function(tmp_path):
    """Every data and check value with equal and unequal tags, and every tag
    and key with even and odd parity, against the banner's function."""
    bench = tmp_path / "bench.v"
    bench.write_text(f"""`timescale 1ns / 1ps
module bench;
    reg  [7:0] data;
    reg        check;
    reg  [5:0] tag, key;
    wire       parity_error, match, accept;
    integer    index, vectors = 0, wrong = 0;

    {TOP} block (.data(data), .check(check), .tag(tag), .key(key),
        .parity_error(parity_error), .match(match), .accept(accept));

    task compare;
        begin
            #10000;
            vectors = vectors + 1;
            if (parity_error !== ^{{data, check}} || match !== (tag == key)
                    || accept !== (tag == key && !(^{{data, check}})))
                wrong = wrong + 1;
        end
    endtask

    initial begin
        for (index = 0; index < 1024; index = index + 1) begin
            {{check, data}} = index[8:0];
            tag = 6'd37;
            key = index[9] ? 6'd37 : 6'd5;
            compare;
        end
        for (index = 0; index < 8192; index = index + 1) begin
            {{tag, key}} = index[11:0];
            data = 8'ha5;
            check = index[12];
            compare;
        end
        $display("vectors %0d wrong %0d", vectors, wrong);
        $finish;
    end
endmodule
""")
    models = sorted(str(path) for path in CELLS.glob("safebody__*.v"))
    assert models, "build/cells holds no cell model"
    simulation = tmp_path / "bench.vvp"
    result = subprocess.run(["iverilog", "-o", str(simulation), str(bench), str(NETLIST)] + models,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "vectors 9216 wrong 0" in result.stdout.splitlines(), result.stdout


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def refused(environment, folder, message):
    status, log = run_flow(environment, folder)
    assert status != 0
    assert message in log, log[-2000:]
    assert not (folder / "out" / "route_drc.rpt").exists()
    return log


@pytest.mark.parametrize("name", ["BLOCK_TOP", "BLOCK_NETLIST", "BLOCK_CELLS", "BLOCK_OUT",
                                  "BLOCK_TECH_LEF", "BLOCK_RC_RULES"])
def test_unset_input_fails(name, tmp_path):
    environment = flow_environment(tmp_path / "out")
    del environment[name]
    refused(environment, tmp_path, f"flow: {name} is not set")


def test_empty_input_fails(tmp_path):
    environment = flow_environment(tmp_path / "out")
    environment["BLOCK_TOP"] = ""
    refused(environment, tmp_path, "flow: BLOCK_TOP is not set")


def test_missing_netlist_fails(tmp_path):
    netlist = tmp_path / "none.v"
    environment = flow_environment(tmp_path / "out", netlist=netlist)
    refused(environment, tmp_path, f"flow: BLOCK_NETLIST names {netlist}, which is not a file")


def test_cells_folder_without_cells_fails(tmp_path):
    environment = flow_environment(tmp_path / "out")
    environment["BLOCK_CELLS"] = str(tmp_path)
    refused(environment, tmp_path, f"flow: {tmp_path} holds no safebody_site.lef")


def test_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "foreign.v"
    text = NETLIST.read_text()
    old = "safebody__inv_1   match45_inv"
    assert old in text
    netlist.write_text(text.replace(old, "safebody__nand2_1 match45_inv"))
    environment = flow_environment(tmp_path / "out", netlist=netlist)
    log = refused(environment, tmp_path, f"flow: {TOP} does not link from {netlist} with the cells of {CELLS}")
    assert "instance match45_inv LEF master safebody__nand2_1 not found" in log


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.v"
    text = NETLIST.read_text()
    old = ".Y(match45_not));"
    assert old in text
    netlist.write_text(text.replace(old, ".Y(match45_not);"))
    environment = flow_environment(tmp_path / "out", netlist=netlist)
    refused(environment, tmp_path, f"flow: {netlist} does not read as Verilog")


def test_wrong_top_fails(tmp_path):
    environment = flow_environment(tmp_path / "out", top="safebody_nothere")
    refused(environment, tmp_path, f"flow: safebody_nothere does not link from {NETLIST}")
