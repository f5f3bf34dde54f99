# ==============================================================================
# history_interval.py    Fall delay of inv_1 after a recent rise
# ==============================================================================
#
# The output rises from a settled low state, with VB near 0 V, and the input
# rises again after each interval. The two shortest intervals are those that
# a first run of the rise gives: Y at half supply, and Y within 2% of VDD.
# Run from the project's root with
# PYTHONPATH=src .venv/bin/python benches/review/history_interval.py

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from safebody import spice

CELL     = "safebody__inv_1"
NETLIST  = Path("build/cells") / f"{CELL}.cdl"
LOAD     = "8f"
CORNER   = spice.CORNERS["ss_m40C"]
FIRST    = 1e-6        # input falls here
FULL     = 0.98        # share of VDD at which Y has swung fully
LONGER   = {           # from the input's fall to its rise
    "long":     2e-6,
    "longer":   20e-6,
}


def transient(netlist, source, stop, measures, title):
    """A deck that drives inv_1 with SOURCE until STOP and runs MEASURES."""
    lines = spice.driven_cell(netlist, CELL, source, LOAD) + [
        f".tran 1n {stop}",
        ".control",
        "set num_threads=1",
        "run",
        *measures,
        ".endc",
        ".end",
    ]
    return spice.header(CORNER, title=f"{CELL} {title}") + "\n".join(lines) + "\n"


def deck(netlist, interval):
    rise = FIRST + interval
    source = f"0 {{vdd}} {FIRST} {{vdd}} {FIRST + 1e-9} 0 {rise} 0 {rise + 1e-9} {{vdd}}"
    return transient(netlist, source, rise + 20e-6, [
        "meas tran rise_cross when v(y)=0.25 rise=1",
        f"meas tran y_at_edge find v(y) at={rise}",
        f"meas tran vb_at_edge find v(xdut.vb) at={rise}",
        "meas tran fall_delay trig v(a) val=0.25 rise=1 targ v(y) val=0.25 fall=1",
    ], f"fall after {interval:g} s")


def settled_deck(netlist):
    source = f"0 0 {FIRST} 0 {FIRST + 1e-9} {{vdd}}"
    return transient(netlist, source, FIRST + 20e-6, [
        f"meas tran y_at_edge find v(y) at={FIRST}",
        f"meas tran vb_at_edge find v(xdut.vb) at={FIRST}",
        "meas tran vb_at_cross find v(xdut.vb) when v(y)=0.25 fall=1",
        "meas tran fall_delay trig v(a) val=0.25 rise=1 targ v(y) val=0.25 fall=1",
    ], "fall from a settled body")


def rise_deck(netlist):
    source = f"0 {{vdd}} {FIRST} {{vdd}} {FIRST + 1e-9} 0"
    return transient(netlist, source, FIRST + 20e-6, [
        "meas tran half when v(y)=0.25 rise=1",
        f"meas tran full when v(y)={FULL * CORNER.vdd} rise=1",
    ], "rise from a settled body")


def measured_intervals(netlist, folder):
    """Intervals to the rise's half-supply and full-swing times, to the next ns."""
    rise = spice.run(rise_deck(netlist), Path(folder) / "rise", ("half", "full"))
    found = {key: math.ceil((rise[key] - FIRST) * 1e9) * 1e-9 for key in ("half", "full")}
    return {"shortest": found["half"], "full": found["full"], **LONGER}


def measure(netlist, folder, chosen=None):
    """Figures of the settled fall and of the fall after each interval."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise spice.SpiceError(f"{netlist} is missing; run make cells")
    folder = Path(folder)
    if chosen is None:
        chosen = measured_intervals(netlist, folder)
    names = ("rise_cross", "y_at_edge", "vb_at_edge", "fall_delay")
    with ThreadPoolExecutor(max_workers=spice.workers(len(chosen) + 1)) as pool:
        jobs = {key: pool.submit(spice.run, deck(netlist, value), folder / key, names)
                for key, value in chosen.items()}
        settled = pool.submit(spice.run, settled_deck(netlist), folder / "settled",
                              ("y_at_edge", "vb_at_edge", "vb_at_cross", "fall_delay"))
        results = {key: job.result() for key, job in jobs.items()}
        results["settled"] = settled.result()
    for key, value in chosen.items():
        results[key]["interval"] = value
    return results


def main():
    try:
        results = measure(NETLIST, Path("build/review/history_interval"))
    except spice.SpiceError as error:
        print(f"history_interval: {error}", file=sys.stderr)
        return 1
    base = results["settled"]
    print(f"settled.y_at_edge = {base['y_at_edge']:.4f}")
    print(f"settled.vb = {base['vb_at_edge']:.4f}")
    print(f"settled.vb_at_cross = {base['vb_at_cross']:.4f}")
    print(f"settled.fall_delay_ns = {base['fall_delay'] * 1e9:.2f}")
    for key in ("shortest", "full", *LONGER):
        r = results[key]
        print(f"{key}.interval_ns = {r['interval'] * 1e9:.1f}")
        print(f"{key}.y_at_edge = {r['y_at_edge']:.4f}")
        print(f"{key}.vb_at_edge = {r['vb_at_edge']:.4f}")
        print(f"{key}.fall_delay_ns = {r['fall_delay'] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
