.. ============================================================================
.. design_review.rst    Findings against the plan and their cover
.. ============================================================================

==========================
safebody design review
==========================

1. Scope
========

This record holds every finding against the library's plan and design. Each finding gives the failing case, its severity, the fix, and the test or run that covers it, or "not built yet" where the part that the fix belongs to does not exist. Section 2 holds the findings of "Design review of the safebody plan", section 3 those found while building the first cells, and section 4 the cases of "Cases from a second review of the plan". Section 5 gives the figures that the findings rely on, each with the command that made it.

The cells built are safebody__inv_1 and safebody__tap_1. Every part that is not built yet stands in ``signoff/pending``.

2. Findings of the plan's review
================================

The findings R1 to R9 are those of "Design review of the safebody plan", with their fixes as the plan took them. The table gives what covers each fix in this project now.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 28 33

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The thesis's source-follower BBG moved VB by 63 mV at tt_027C, since the forward-biased source junctions of the logic devices carry more current than its devices.
     - high
     - A push-pull BBG, pfet_01v8_hvt from VDD and nfet_01v8 to VSS, both gates on the cell's !Y node (on A in inv_1). A node model of VB holds the levels to 50 mV.
     - The inv_1 topology and its CDL. ``tests/test_spice.py`` solves the CDL and requires VH above VL by 0.25 V at tt_027C and ss_m40C (section 5.1). The node model, the bbg bench and the rows bbg_high and bbg_low are not built yet.
   * - R2
     - VB settles in microseconds to seconds while a gate switches in nanoseconds to microseconds, so Liberty from a settled body is optimistic after a recent edge.
     - high
     - Liberty keeps the settled start. A history bench measures every arc after the opposite edge, and its worst ratio becomes the late derate.
     - Not built yet: the history bench, the derate and the block's back-to-back bench. Section 4, case C1, adds a rule for the bench.
   * - R3
     - A junction bound of 1.0 nA at 125 C lies below the physical floor of two series junctions across VDD.
     - high
     - The bound is 100 nA, and the junction bench solves VB with the junction currents.
     - Not built yet: the junction bench and the row junction_forward. Section 4, case C2, changes how the bench counts junctions.
   * - R4
     - With ngspice's default gmin of 1e-12 S the simulator sets VB at ss_m40C.
     - high
     - gmin = 1e-18 in the configuration's [spice] options and in every deck header.
     - ``[spice] options`` of ``signoff/safebody.toml``, and ``safebody.spice.header``. ``tests/test_spice.py`` solves inv_1's CDL at ss_m40C with gmin 1e-18 and 1e-21 and fails if VB moves by more than 5 mV. It moved by less than 0.001 mV, and the default gmin of 1e-12 S moves VH by 31 mV (section 5.2), which a further case of the test requires to break the bound.
   * - R5
     - The kit's xor2_1 does not cross half supply at ss_m40C within a short window.
     - medium
     - kit.speedup with a 50 ms window, the window counting as the kit's delay when it is not crossed, and kit.crossed printed.
     - Not built yet: the kit comparison bench and the row kit_speedup.
   * - R6
     - OpenROAD put SYMMETRY X Y double-height cells on flipped rows, and staggered taps left no room for a GLBB cell.
     - high
     - GLBB macros are SYMMETRY Y. The block places aligned tap columns at a pitch of at most 28 um, and the generator refuses a GLBB cell wider than 27.5 um.
     - ``tests/test_views.py`` requires SYMMETRY Y and no X in a GLBB LEF. ``tests/test_placer.py`` requires the refusal of a cell 27.6 um wide. The block, its tap columns and ``signoff run --early`` are not built yet.
   * - R7
     - The CI budget did not close on 2 cores.
     - medium
     - The budget is written for 2 cores, with characterisation held by its grid and by one deck per cell and corner.
     - Each step of ``make check`` prints its minutes (``tools/timed``). The run of section 5.5 took 2.33 minutes on 2 cores. Characterisation and the benches are not built yet, so the budget's larger lines are not measured.
   * - R8
     - At the 12.0 um minimum of the keep-outs the pocket holds no transistor.
     - medium
     - The generator sizes the pocket from the rule table.
     - inv_1 is 29 sites (13.34 um), the least width at which the placer fits its devices, and passes signoff's drc, lvs and abutment checks. ``tests/test_placer.py`` requires a refusal at 26 sites. xor2_1 is not built yet.
   * - R9
     - A swapped gt1 topology is not caught when every view takes its function from the topology.
     - medium
     - Each cell's function is a table of its own, from which the Verilog model is written, and a unit test holds the topology to it.
     - ``safebody.functions`` and ``tests/test_switchlevel.py`` for inv_1, including swapped and open pull networks. gt1_1 and its fault gt1_swapped are not built yet.

3. Findings while building
==========================

These findings came up while the first two cells were built, and each is fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A CDL written without junction areas and perimeters gives every source and drain a zero area. The kit's models then give a junction current that falls as the temperature rises, 0.151 nA at -40 C against 2.79 pA at 125 C for an lvt nfet at 0.25 V forward. It held inv_1's VB at 0.262 V and 0.215 V at ss_m40C, a failure that looks like R1 (section 5.2).
     - high
     - The CDL writer gives each device the area and perimeter of its drawn diffusion, perimeters counting the gate edges as Magic's extraction does. For inv_1 they equal Magic's extraction. For a two-finger pfet the totals equal Magic's, 0.1302 um² and 1.46 um for the shared drain.
     - ``tests/test_primitives.py`` holds the areas to a hand calculation for one and two fingers. ``tests/test_spice.py`` requires the levels of section 5.1, and that a netlist stripped of its areas holds VB between 0.15 and 0.35 V.
   * - P2
     - signoff's logic check, with its default of 6 ns a vector, failed inv_1 at both corners, since at 0.5 V the output needs microseconds. With ``step_ns`` set to 3000 and then 10000, ``signoff run signoff/safebody.toml --only logic`` failed inv_1 at ss_m40C with the first and passed with the second on 2026-12-19.
     - medium
     - ``step_ns = 100000`` in the configuration's [library].
     - signoff's logic check on inv_1 at tt_027C and ss_m40C.
   * - P3
     - The keep-out check accepted a deep nwell taller than the cell can hold, 4.585 um against 4.58 um.
     - low
     - ``check_keepouts`` also requires the deep nwell and both row-edge keep-outs to fit the cell's height.
     - ``tests/test_technology.py``, with each keep-out at its limit and one grid step past it.
   * - P4
     - In inv_1's CDL, where VB carries no wiring or well capacitance, the input's edge moves VB through the gate capacitance. At ss_m40C a rising input lifts VB from 0.440 V to 0.496 V by the output's crossing, and a falling one drives it to -0.084 V, which forward-biases the logic pfet's source junction by about 0.58 V for a moment (section 5.3).
     - medium
     - None in the design yet. The history and junction benches of the extracted cells must see this swing, and the junction bench must take the worst transient bias as well as the settled one.
     - ``benches/review/history_interval.py`` reports VB at the edge and at the output's crossing. The junction bench is not built yet.

4. Cases of the second review
=============================

"Cases from a second review of the plan" put four cases, found by reading the plan. The shortest simulation that shows a case was run where a built cell serves, and each case is entered here as it stood against the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Held
     - Fix
     - Covered by
   * - C1
     - The history bench measures the second edge after the shortest interval that toggles the output, when the output has barely swung. At ss_m40C, inv_1's fall after such an interval took 381 ns, and 4,690 ns once the output had reached full swing with VB still near 0 V. The settled fall took 80 ns (section 5.3).
     - yes
     - The history bench starts the measured edge only after the output and the internal nodes have reached their full levels, sweeps the interval from there while VB is still unsettled, and takes the greatest delay for the history row and for the late derate.
     - Not built yet; listed as ``plan:review:history_interval``.
   * - C2
     - The junction bench adds kit diodes on areas where the extracted transistors already carry their own junctions, so each junction counts twice. For inv_1 at tt and 125 C with Y high, counting twice lowered VB from 0.3945 V to 0.3454 V, and the added diode read 51.3 nA where the junction alone carries 54.4 nA (section 5.4). The diode reads low, though not by half, since the kit's diode carries about three times the transistor's junction current at the same bias.
     - in part
     - The junction bench adds no diodes on source and drain areas. It reads the junction currents of the transistors of the unmodified extracted cell, and checks one point against the same device simulated alone.
     - Not built yet; listed as ``plan:review:junction_count``.
   * - C3
     - In a cell built as a first stage and an output inverter, VB follows Y, so with Y high the first stage's pfets, which must pull !Y up for the next edge, see a body only 60 mV below VDD. The first stage switches at nearly static speed on both edges and only the output stage gains. Not simulated, since no two-stage cell is built. The case holds on the plan's own levels of section 3.2 of "safebody architecture".
     - yes
     - In xor2, xnor2 and gt1 the logic network drives Y directly, and a small inverter off the signal path makes !Y for the BBG. buf_2 has no single-stage form, and its first stage stays open until it is built.
     - Not built yet; listed as ``plan:review:two_stage``.
   * - C4
     - Liberty energy and the kit energy comparison leave out the charge of the deep nwell's junction, and a window that ends with the output edge misses the charge of VB, which settles over microseconds. Magic's extraction of inv_1 by ``signoff extract signoff/safebody.toml`` on 2026-12-19 does carry 7.4 fF between VB and VSS, the sum of its capacitors between those nets, as linear capacitance, so the charge is not wholly absent. The window half holds.
     - in part
     - Both energy measurements include the well diodes and integrate until VB settles, less the static current. If signoff's arcs check cannot accept such an energy, a 'tool:' row stands in the pending list.
     - Not built yet; listed as ``plan:review:body_energy``.

5. Figures
==========

5.1 Body levels
---------------

The levels of inv_1's CDL, solved by an operating point with gmin = 1e-18, are given in the following table. They were printed by ``PYTHONPATH=src .venv/bin/python -m pytest -q tests/test_spice.py`` on 2026-12-19, and agree with the probe of section 3.2 of "safebody architecture" to 1 mV. A transient at tt_027C from VL settles to the operating point's VH within 2 mV, which the same test requires.

.. list-table::
   :header-rows: 1

   * - Corner
     - VH (V)
     - VL (V)
   * - tt_027C
     - 0.4653
     - 0.0069
   * - ss_m40C
     - 0.4396
     - 0.0001

5.2 gmin
--------

The same run solved the levels at ss_m40C with gmin 1e-18 and 1e-21, and VH and VL each moved by less than 0.001 mV. With gmin 1e-12 S, ngspice's default, VH was 0.4085 V. The stripped netlist of finding P1 gave VH 0.262 V and VL 0.215 V at ss_m40C, and the zero-area lvt nfet junction at 0.25 V forward carried 0.151 nA at -40 C and 2.79 pA at 125 C, both at tt.

5.3 History interval
--------------------

The figures of case C1 are inv_1's CDL at ss_m40C with 8 fF on Y, printed by ``PYTHONPATH=src .venv/bin/python benches/review/history_interval.py`` on 2026-12-19. The interval runs from the input's fall, which starts the output's rise, to the input's rise. The test ``tests/test_review_benches.py`` holds the settled fall to a hand calculation, 8 fF over 0.25 V at the nfet's current with its body at the value of the output's crossing.

.. list-table::
   :header-rows: 1

   * - Interval
     - Y at the edge (V)
     - VB at the edge (V)
     - Fall delay (ns)
   * - settled body
     - 0.500
     - 0.440
     - 80
   * - 53 ns, the shortest
     - 0.250
     - -0.084
     - 381
   * - 210 ns, full swing
     - 0.480
     - -0.016
     - 4,690
   * - 2 us
     - 0.500
     - 0.038
     - 4,622
   * - 20 us
     - 0.500
     - 0.167
     - 2,765

5.4 Junction count
------------------

The figures of case C2 are inv_1's CDL at tt, 125 C and 0.5 V with A low, printed by ``PYTHONPATH=src .venv/bin/python benches/review/junction_count.py`` on 2026-12-19. The test ``tests/test_review_benches.py`` requires the transistor's junction current to equal, within 1%, that of the same device simulated alone at the solved VB.

.. list-table::
   :header-rows: 1

   * - Netlist
     - VB (V)
     - Transistor junction (nA)
     - Added diode (nA)
   * - transistors alone
     - 0.3945
     - 54.4
     - none
   * - with the kit diode added
     - 0.3454
     - 18.0
     - 51.3

5.5 CI time
-----------

``.ci/run`` on a fresh clone of the commit "One writer for all views; one overlap test per layer", under ``taskset -c 0,1`` and with the machine otherwise idle, took the minutes of the following table on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Step
     - Minutes
   * - install
     - 0.43
   * - cells
     - 0.02
   * - test
     - 1.55
   * - signoff
     - 0.33
   * - all
     - 2.33
