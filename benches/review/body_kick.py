# ==============================================================================
# body_kick.py    VB kicked by an input edge of inv_1
# ==============================================================================
#
# From a settled body, A rises with Y high and VB at VH, and falls with Y low
# and VB at VL. VB is read before the edge, at its extreme until Y crosses
# half supply, and at that crossing. Run from the project's root with
# PYTHONPATH=src .venv/bin/python benches/review/body_kick.py

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from safebody import spice

CELL     = "safebody__inv_1"
NETLIST  = Path("build/cells") / f"{CELL}.cdl"
LOAD     = "8f"
CORNER   = spice.CORNERS["ss_m40C"]
FIRST    = 1e-6        # the input's edge starts here
EDGE     = 1e-9        # the history bench's input edge
STEP     = 1e-9
WINDOW   = 2e-6        # from the edge to the end of the run

# A rising input pulls Y down and kicks VB up, a falling one the reverse.
EDGES = {
    "rise": {"input": ("0", "{vdd}"), "output": "fall", "extreme": "max"},
    "fall": {"input": ("{vdd}", "0"), "output": "rise", "extreme": "min"},
}

# VB's range at ss_m40C in inv_1's CDL as the plan's review measured it, on
# the junction areas that the CDL carried before the layout gave them.
REVIEW = {"min": -0.165, "max": 0.595}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(netlist, edge, step=STEP):
    low, high = EDGES[edge]["input"]
    output, extreme = EDGES[edge]["output"], EDGES[edge]["extreme"]
    half = CORNER.vdd / 2
    source = f"0 {low} {FIRST} {low} {FIRST + EDGE} {high}"

    # The maximum step equals the print step, so a finer step is a finer run.
    lines = spice.driven_cell(netlist, CELL, source, LOAD) + [
        f".tran {step} {FIRST + WINDOW} 0 {step}",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran vb_before find v(xdut.vb) at={FIRST}",
        f"meas tran y_cross when v(y)={half} {output}=1",
        f"meas tran vb_at_cross find v(xdut.vb) when v(y)={half} {output}=1",
        f"meas tran vb_extreme {extreme} v(xdut.vb) from={FIRST} to=$&y_cross",
        f"meas tran extreme_time {extreme}_at v(xdut.vb) from={FIRST} to=$&y_cross",
        ".endc",
        ".end",
    ]
    return spice.header(CORNER, title=f"{CELL} body kick of a {edge} of A") + "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def forward_bias(vb, vdd):
    """The source junction that VB forward-biases, and by how much.

    Above 0 V it is the lvt nfet's, whose source is on VSS; at or below it,
    the pfet's, whose source is on VDD.
    """
    if vb > 0:
        return "nfet", vb
    return "pfet", vdd - vb


def measure(netlist, folder, step=STEP):
    """Figures of VB for a rising and a falling input edge."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise spice.SpiceError(f"{netlist} is missing; run make cells")
    folder = Path(folder)
    names = ("vb_before", "y_cross", "vb_at_cross", "vb_extreme", "extreme_time")
    with ThreadPoolExecutor(max_workers=spice.workers(len(EDGES))) as pool:
        jobs = {edge: pool.submit(spice.run, deck(netlist, edge, step), folder / edge, names)
                for edge in EDGES}
        results = {edge: job.result() for edge, job in jobs.items()}
    for figures in results.values():
        figures["junction"], figures["forward"] = forward_bias(figures["vb_extreme"], CORNER.vdd)
    return results


def main():
    try:
        results = measure(NETLIST, Path("build/review/body_kick"))
    except spice.SpiceError as error:
        print(f"body_kick: {error}", file=sys.stderr)
        return 1
    for edge, r in results.items():
        extreme = EDGES[edge]["extreme"]
        print(f"{edge}.vb_before = {r['vb_before']:.4f}")
        print(f"{edge}.vb_{extreme} = {r['vb_extreme']:.4f}")
        print(f"{edge}.vb_{extreme}_after_edge_ns = {(r['extreme_time'] - FIRST) * 1e9:.2f}")
        print(f"{edge}.vb_at_cross = {r['vb_at_cross']:.4f}")
        print(f"{edge}.y_cross_after_edge_ns = {(r['y_cross'] - FIRST) * 1e9:.2f}")
        print(f"{edge}.{r['junction']}_forward_v = {r['forward']:.4f}")
        print(f"{edge}.review_vb_{extreme} = {REVIEW[extreme]:.3f}")
        print(f"{edge}.vb_{extreme}_minus_review = {r['vb_extreme'] - REVIEW[extreme]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
