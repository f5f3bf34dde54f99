.. ============================================================================
.. design_review.rst    Findings against the plan and their cover
.. ============================================================================

==========================
safebody design review
==========================

1. Scope
========

This record holds every finding against the library's plan and design. Each finding gives the failing case, its severity, the fix, and the test or run that covers it, or "not built yet" where the part that the fix belongs to does not exist. Section 2 holds the findings of "Design review of the safebody plan", section 3 those found while building the cells and the comparator block, and section 4 the cases of "Cases from a second review of the plan". Section 5 gives the figures that the findings rely on, each with the command that made it.

The cells built are safebody__inv_1, safebody__xor2_1, safebody__xnor2_1, safebody__gt1_1 and safebody__tap_1. Every part that is not built yet stands in ``signoff/pending``.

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
     - The topology of every GLBB cell and its CDL. ``tests/test_spice.py`` solves inv_1's CDL and requires VH above VL by 0.25 V at tt_027C and ss_m40C (section 5.1). ``tests/test_circuits.py`` requires the BBG of every form to be one nfet_01v8 and one pfet_01v8_hvt gated on YN, the only devices that drive VB. ``benches/bbg.py`` holds the node model's VB of every cell and input state to the extracted cell's operating point, and the rows bbg_high and bbg_low are judged at both corners (section 5.10). The closed form, which balances the BBG alone, misses VH by about 100 mV (finding M1).
   * - R2
     - VB settles in microseconds to seconds while a gate switches in nanoseconds to microseconds, so Liberty from a settled body is optimistic after a recent edge.
     - high
     - Liberty keeps the settled start. A history bench measures every arc after the opposite edge, and its worst ratio becomes the late derate.
     - ``benches/history.py``, the [[bench]] history of the configuration, and the derates that ``make history`` writes for the block's OpenSTA runs (section 5.9). ``benches/path.py`` drives the block's worst derated path back to back at ss_m40C and holds it to the derated figure ("safebody datasheet", section 1.4). Section 4, case C1, adds a rule for the bench.
   * - R3
     - A junction bound of 1.0 nA at 125 C lies below the physical floor of two series junctions across VDD.
     - high
     - The bound is 100 nA, and the junction bench solves VB with the junction currents.
     - Not built yet: the junction bench and the row junction_forward. Section 4, case C2, changes how the bench counts junctions.
   * - R4
     - With ngspice's default gmin of 1e-12 S the simulator sets VB at ss_m40C.
     - high
     - gmin = 1e-18 in the configuration's [spice] options and in every deck header.
     - ``[spice] options`` of ``signoff/safebody.toml``, and ``safebody.spice.header``. ``tests/test_spice.py`` solves inv_1's CDL at ss_m40C with gmin 1e-18 and 1e-21 and fails if VB moves by more than 5 mV. It moved by less than 0.001 mV, and the default gmin of 1e-12 S moves VH by 26 mV (section 5.2), which a further case of the test requires to break the bound.
   * - R5
     - The kit's xor2_1 does not cross half supply at ss_m40C within a short window.
     - medium
     - kit.speedup with a 50 ms window, the window counting as the kit's delay when it is not crossed, and kit.crossed printed.
     - Not built yet: the kit comparison bench and the row kit_speedup.
   * - R6
     - OpenROAD put SYMMETRY X Y double-height cells on flipped rows, and staggered taps left no room for a GLBB cell.
     - high
     - GLBB macros are SYMMETRY Y. The block places tap columns aligned across each row pair 60 sites apart, and the generator refuses a GLBB cell wider than the 58 sites (26.68 um) that a 2-site tap leaves between them.
     - ``tests/test_views.py`` requires SYMMETRY Y and no X in a GLBB LEF. ``tests/test_placer.py`` plans a 58-site cell, refuses a 59-site one, and requires a cell that does not route within 58 sites to be refused with the cell and the channel named. ``block/flow.tcl`` places the tap columns as FIRM instances, and after detailed placement ``block/rows.tcl`` requires every double-height instance to be R0 or MY on an R0 row and every cell centre to lie within 15 um of a tap in each row it covers. ``tests/test_block_rows.py`` holds both checks to placements that break them. signoff's routed check passes on the block. ``signoff run --early`` does not run on this configuration (finding B3).
   * - R7
     - The CI budget did not close on 2 cores.
     - medium
     - The budget is written for 2 cores, with characterisation held by its grid and by one deck per cell and corner.
     - Each step of ``make check`` prints its minutes (``tools/timed``). The run of section 5.7 took 7.75 minutes on 2 cores against the budget's 57, with characterisation at 2.07 against 16, the history, path and kit benches and the corner table at 2.53 against 8, the block's netlist, routing and GDS at 0.15 against 6, signoff, with the bbg, thesis and kit benches, at 1.45 against 20, and install and unit tests at 1.41 against 3. The model's fit, 0.05, has no line of its own.
   * - R8
     - At the 12.0 um minimum of the keep-outs the pocket holds no transistor.
     - medium
     - The generator sizes the pocket from the rule table.
     - The placer tries each width from the least whose pocket row holds the cell's devices and the pocket's p+ tap. ``tests/test_placer.py::test_inverter_least_width`` finds no placement of inv_1 at 29 sites and places it at 30 (13.80 um). xor2_1 and xnor2_1 are 46 sites (21.16 um) and gt1_1 38 sites (17.48 um), all passing signoff's drc, lvs and abutment checks. xor2_1 is wider than the plan's 34 sites, because each gate takes a contact column of its own (section 3, finding P5).
   * - R9
     - A swapped gt1 topology is not caught when every view takes its function from the topology.
     - medium
     - Each cell's function is a table of its own, from which the Verilog model is written, and a unit test holds the topology to it.
     - ``safebody.functions`` and ``tests/test_switchlevel.py`` for inv_1, including swapped and open pull networks. ``tests/test_circuits.py`` holds every form to its table and finds gt1 with A and B exchanged. signoff's faults check plants gt1_swapped, which exchanges A and B in gt1's topology and leaves its table, and requires logic to fail on safebody__gt1_1.

3. Findings while building
==========================

These findings came up while the cells were built, and each is fixed at its cause where a fix exists.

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
     - The CDL writer gives each device the area and perimeter of its drawn source and drain, which the placement reports. Perimeters count the gate edges, and a region between two gates is shared evenly by the terminals beside it, as Magic's extraction does. For inv_1 and xor2_1 every device's areas and perimeters equal those of ``signoff extract signoff/safebody.toml`` on 2026-12-19.
     - ``tests/test_placer.py`` holds the areas to a hand calculation for a device drawn drain first and for a device of two fingers, and requires a device with no drawn junction to be refused. ``tests/test_spice.py`` requires the levels of section 5.1, and that a netlist stripped of its areas holds VB between 0.15 and 0.35 V.
   * - P2
     - signoff's logic check, with its default of 6 ns a vector, failed inv_1 at both corners, since at 0.5 V the output needs microseconds. With ``step_ns`` set to 3000 and then 10000, ``signoff run signoff/safebody.toml --only logic`` failed inv_1 at ss_m40C with the first and passed with the second on 2026-12-19.
     - medium
     - ``step_ns = 100000`` in the configuration's [library], since raised to 8 ms by finding E2.
     - signoff's logic check on inv_1 at tt_027C and ss_m40C.
   * - P3
     - The keep-out check accepted a deep nwell taller than the cell can hold, 4.585 um against 4.58 um.
     - low
     - ``check_keepouts`` also requires the deep nwell and both row-edge keep-outs to fit the cell's height.
     - ``tests/test_technology.py``, with each keep-out at its limit and one grid step past it.
   * - P4
     - In inv_1's CDL, where VB carries no wiring or well capacitance, the input's edge moves VB through the gate capacitance. At ss_m40C a 1 ns rising input lifts VB from 0.431 V to 0.554 V at the end of the edge, which forward-biases the lvt nfet's source junction by 0.554 V, and a falling one drives it from 0.000 V to -0.132 V, which forward-biases the pfet's source junction by 0.632 V (section 5.5). On the junction areas that the CDL carried before the layout gave them, the same bench gives 0.595 V and -0.165 V.
     - medium
     - None in the design yet. The history and junction benches of the extracted cells must see this swing, and the junction bench must take the worst transient bias as well as the settled one.
     - ``benches/review/body_kick.py`` reports VB before the edge, at its extreme and at the output's crossing, and ``tests/test_review_benches.py`` compares these with a simulation at a tenfold finer time step. The junction bench is not built yet; listed as ``plan:review:body_kick``.
   * - P5
     - Each gate of the placer stands on a contact column of its own, with its poly contact in line below the pocket row, so the diffusion between two gates is 0.77 um long and a gate takes two columns. xor2_1 is 46 sites against the plan's estimate of 34, and the shared diffusion carries 0.32 um² on an lvt nfet where a gate between contact columns would leave 0.13 um².
     - low
     - None yet. A placer with gates between contact columns needs their poly contacts on free columns, which the channel router does not offer today.
     - signoff's drc and lvs pass on every cell at these widths. The junction areas reach the CDL and the benches (finding P1).
   * - P6
     - The first drawings of xor2_1, xnor2_1 and gt1_1 failed signoff's drc with licon.1 and li.5 where an li1 strap ended inside a region's contact. Magic splits the contact at the strap's edge and finds the pieces too narrow.
     - medium
     - The cell merges the li1 rectangles of one net on one column into one before it is written.
     - signoff's drc on every cell.
   * - P7
     - signoff's abutment check failed li.3, ct.2 and mcon.2 where safebody__tap_1, with its rail contacts at x = 0.46 um, was stacked across the VSS rail from a GLBB cell, whose rail contacts stood on the track centres.
     - medium
     - Every cell's contacts to the outer rails stand off the rail on their own li1, with met1 down into the rail.
     - signoff's abutment check.
   * - P8
     - The placer ranked every order and flip of the pieces, and did not finish within ten minutes on a test topology of seventeen one-device stages.
     - low
     - Beyond 50,000 orders the placer grows a beam of 200 partial orders one piece at a time.
     - ``tests/test_placer.py::test_block_wider_than_any_pocket_is_refused``, whose nine pieces take the beam.
   * - P9
     - Once the CDL carried the layout's junction areas, the review bench of case C2 found no operating point with the kit diode added, and the bench of case C1 failed, because its fixed shortest interval of 53 ns ended before Y crossed half supply at 81.5 ns.
     - low
     - The junction bench gives VB a starting guess with ``.nodeset``. The history bench measures its two shortest intervals, to the output's half-supply and full-swing times, from a first run of the rise.
     - ``tests/test_review_benches.py`` and the runs of sections 5.3 and 5.4.
   * - P10
     - The documents omitted the fs section's failure, Liberty's lack of local mismatch, and inv_1's junction miss on a fast edge.
     - medium
     - The README, the datasheet and the pending row state them.
     - None; no bench of the project runs these.

The characterisation of the five central cells found nine more, entered with the prefix E.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With ngspice's default abstol and chgtol, subthreshold currents of picoamperes let a 0.5 V edge take long steps. At ss_m40C xor2_1's output slew read 11.9 us where tighter tolerances give 5.3 us, and signoff's arcs check failed 107 of 294 items. Over long steps the trapezoidal rule also rang in the currents, so inv_1's settled supply current read 3.73 nA against 5.11 nA at the operating point, and the input source carried 6.9 nA of alternating sign (section 5.8).
     - high
     - The characteriser's transients use gear integration with abstol and chgtol of 1e-16, trtol of 0.15 and reltol of 1e-4. The reltol came from inv_1's delay at tt_027C, 512 ns and 7 fF, which lay 3% off a run of 1 ns steps with ngspice's 1e-3 and 0.4% off with 1e-4. Against abstol 1.25e-16 and chgtol 1e-16, tolerances of 1e-17 and 1e-18 moved no delay or slew of xor2_1 at ss_m40C, 160 ns and 6 fF, by more than 0.05%.
     - signoff's arcs check passes every delay and slew of the five cells at both corners. ``tests/test_characterise.py`` compares one delay, one slew, one pin capacitance and one leakage state with simulations of its own, and ``tests/test_liberty_accuracy.py`` one energy.
   * - E2
     - A window of 100 us after each edge, signoff's ``step_ns`` of finding P2, ends long before VB settles at ss_m40C. The slowest body, xnor2_1's with its output rising, needs 5.3 ms to come within 2% of its swing. With that window signoff's arcs check read 1.85 fJ for inv_1's rise plus fall energy at ss_m40C, 160 ns and 7 fF, against the table's 3.44 fJ over the whole settling.
     - medium
     - ``step_ns = 8000000`` in the configuration's [library], and the characteriser's windows are as long. On 2 cores, signoff's logic and arcs checks took 20.7 s against 18.5 s with 100 us (section 5.8).
     - signoff's arcs check passes every energy at ss_m40C.
   * - E3
     - Liberty held the edge part plus the body part of the plan's first section 7. The body part counted every charge that the BBG moves into VB, but part of VB's capacitance lies to VDD and returns its charge to VDD, and the logic's junction leakage moves with VB while it settles. At tt_027C, 2 ns and 7 fF, inv_1's rise plus fall read 3.10 fJ in Liberty against 1.81 fJ of net supply energy less the final state's leakage in signoff's arcs check, and xor2_1 and xnor2_1 read 8.73 and 8.68 fJ against 6.10 and 5.95 fJ.
     - medium
     - The plan's section 7 now defines the energy as the supplies deliver it, and the characteriser measures it so: VDD's net charge after the edge times VDD, less the final leakage, the mean of the window's last 5%, over the same span, less the load's charge where VDD charges it, integrated until the rest of the window moves it by less than 1%. The BBG's charge into VB is reported apart, in the body report's bbg_fj column. inv_1, xor2_1 and xnor2_1 now read 1.81, 6.05 and 5.93 fJ against signoff's 1.811, 6.099 and 5.954 fJ (section 5.11).
     - signoff's arcs check passes every energy at both corners. ``tests/test_liberty_accuracy.py`` holds one energy to a second simulation with tenfold tighter tolerances over the whole window, the body part and the BBG's charge to hand calculations. ``tests/test_characterise.py`` refuses an energy still moving at the window's end, a final leakage 1.01% of the energy off the operating point's, either way, and a missing supply column.
   * - E4
     - signoff's arcs check failed inv_1's output rise slew at tt_027C, 512 ns and 7 fF, with 246.8 ns against the table's 224.8 ns. signoff's own trial deck, run again by hand, gives 246.8 ns with the reltol of 1e-3 that it sets, and 224.7 ns when only that is made 1e-5. The same circuit from its operating point with steps of at most 1 ns gives 224.7 ns.
     - low
     - None in the design, which the table describes. The item stands in ``signoff/pending`` as a 'tool:' row.
     - ``tests/test_characterise.py::test_slowest_input_slew_equals_a_one_nanosecond_step_run`` holds the table's delay and slew at that point within 2% of the 1 ns run.
   * - E5
     - The characteriser first took a BBG pull-up's id as its current into VB when VB was the drain and as the opposite when VB was the source. ngspice gives a pfet's id positive from its higher terminal whichever it calls the drain, so inv_1 with its pull-up's drain and source exchanged in the netlist read -2.41 fJ of body energy for the output rise instead of 2.41 fJ. Magic names VB the drain in every extracted cell today, so no table was wrong.
     - low
     - A pull-up's id counts as its current from VDD into VB in either naming.
     - ``tests/test_library_views.py::test_pull_up_named_either_way_gives_the_same_bbg_charge``, on the BBG charge that the body report now gives apart.
   * - E6
     - The characteriser took each operating point's supply current from ngspice's echo, which keeps six digits. xnor2_1's B rise to Y fall when !A, at tt_027C, 8 ns and 7 fF, has an energy of 0.045 fJ that converges only after 932 us, and over that span the echo's rounding of its 9.74 nA leakage moved the energy by 1.5%, so the run was refused.
     - low
     - The deck prints each operating-point figure with ``print`` after ``set numdgt=15``.
     - ``make liberty`` characterises every arc of the five cells with no refusal (section 5.11).
   * - E7
     - The bend search first took every bend for a kink between the straight piece left of its interval and the one right of it. inv_1's output fall slew at ss_m40C and 160 ns does not kink but grows smoothly from 1342 ns at 28 fF to 13,900 ns at 56 fF, and its delay grows from 1126 ns at 56 fF to 4864 ns at 112 fF. Bisection against the two pieces then drove its bracket to one end of the interval and put loads at 27.56 and 44.66 fF beside 28 and 46.38 fF, where they gained nothing, and the interpolated slew at 3236 ns and 52.67 fF, 10,352 ns, lay 8.0% above the 9581 ns of a simulation of the extracted cell.
     - medium
     - A probe that follows neither piece lies in the curve's knee and is taken as the bend, and a bracket that never leaves one end of its interval takes the interval's midpoint. inv_1's loads at ss_m40C are now 7, 14, 21, 28, 42, 49, 56, 64.75, 78.04 and 112 fF, and the interpolation at 3236 ns and 52.67 fF lies 2.5% above its simulation. Three midpoints of inv_1 still miss with the template full.
     - ``tests/test_bends.py`` finds a made-up kink within a sixteenth of its interval, adds no load to a straight table, takes a knee and a midpoint as its rules say, and lists what misses once a template is full. ``tests/test_liberty_accuracy.py`` holds the interpolation at 3236 ns and 52.67 fF to a simulation of the extracted cell within 5%. The three misses stand in ``signoff/pending`` as ``plan:bend:safebody__inv_1/ss_m40C``.
   * - E8
     - B's charge over swing in xor2_1 and xnor2_1 at ss_m40C is 2.76 and 2.85 fF with A in one state and 5.50 and 5.46 fF with A in the other, ratios of 1.99 and 1.92. No single capacitance lies within a factor of 1.35 of both states when the states differ by more than 1.35 squared, 1.82.
     - low
     - None in the cells. Liberty gives the geometric mean of the extreme states, 1.41 and 1.39 from each.
     - ``lib/safebody_ss_m40C.checks.csv`` gives each pin's factor, and the two misses stand in ``signoff/pending``. ``tests/test_characterise.py`` takes the geometric mean with the states in either order and marks a spread just past 1.35 squared as unmet.
   * - E9
     - Once a cell has load points of its own, index 1 of its loads need not be 14 fF. The history bench read the Liberty delay at index 1 of the library's shared template, which at tt_027C would have given inv_1's delay at 12.04 fF as the settled delay at 14 fF.
     - medium
     - The history bench and the Verilog writer find the grid point by its slew and load in the cell's own template.
     - ``tests/test_history.py::test_liberty_delay_of_a_cell_with_load_points_of_its_own`` and ``tests/test_library_views.py::test_specify_rows_follow_the_timing_groups``.

The comparator block found seven more, entered with the prefix B.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The narrowest GLBB cell, inv_1, is 30 sites wide, so no two cells fit in the 58 sites between tap columns. Each segment of a row pair holds one cell, and the block's 101 cells take 101 of its 140 segments at a utilisation of 48% ("safebody datasheet", section 1.2).
     - medium
     - None within the plan, whose tap pitch and cell widths are kept. The block's area is therefore set by its cell count and not by its cell area.
     - The block's figures in "safebody datasheet", section 1.2.
   * - B2
     - Yosys's read_slang left each cell model out of the design when the models and the netlist were read in one call, since the models lie between ```celldefine`` and ```endcelldefine``. The proof then stopped at a cell without a model.
     - medium
     - ``block/prove.py`` reads each model in a call of its own, then the reference and the netlist, and requires that no library cell is left after flattening.
     - ``tests/test_block_netlist.py``, which proves the generated netlist and fails the proof on copies with one gt1's inputs exchanged.
   * - B3
     - ``signoff run signoff/safebody.toml --early build/block/safebody_comparator16.odb`` ends with "SIGNOFF ERROR: --early takes a block's .odb, .def or synthesised .v file", and the same with the DEF, so signoff's early tap rule does not judge the block of a cell library's configuration.
     - low
     - ``check_tap_distance`` in ``block/rows.tcl`` requires every cell centre to lie within 15 um of a tap in each row it covers, and ``make block`` fails without it. The item stands in ``signoff/pending`` as a 'tool:' row.
     - ``tests/test_block_rows.py``, with a cell 14.72 um and one 15.18 um from its tap, and one with a tap in one of its two rows.
   * - B4
     - OpenSTA prints "Warning 469: derating factor greater than 2.0" for each of inv_1's history derates, 5.23 to 16.51.
     - low
     - ``block/timing.py`` lets that warning pass for lines of the derate files and fails on every other warning or error.
     - ``tests/test_block_timing.py``.
   * - B5
     - The history bench first keyed each derate by the arc's output edge, and OpenSTA applies a -rise or -fall cell-delay derate by the arc's input edge. In the first timing of the block at ss_m40C, inv_1's output rise took the fall derate of 16.51 instead of 10.73, and gt1_1's B rise to Y fall, whose worst history is 1.374 times its settled delay, was derated by 1.0001.
     - high
     - ``derates`` in ``benches/history.py`` takes, for each cell and input edge, the greatest ratio over the arcs whose input makes that edge, so arcs of both senses from one input edge share the greater value.
     - ``tests/test_block_timing.py::test_opensta_derates_by_the_input_edge`` runs OpenSTA on one inv_1 and requires its output fall to take the rise derate. ``tests/test_history.py`` requires the keying, with two arcs of opposite senses from one input edge.
   * - B6
     - The path bench required each OpenSTA arrival to be at least the previous arrival plus the stage's delay, less 0.01 ns for the reports' three decimals. OpenSTA keeps delays as single-precision floats, whose step at 320,000 ns is 0.04 ns. After the Liberty of findings E3, E7 and E8, the derated worst path at ss_m40C read 320245.656 ns at inv_1 l3_g0_not_equal, 0.016 ns before 248938.547 plus 71307.125 ns, and ``make path`` stopped in the fresh-clone ``.ci/run`` of commit dd1b5e0.
     - low
     - The bench allows 0.01 ns plus two steps of a float's 24-bit significand at the arrival's size.
     - ``tests/test_path_bench.py`` reads that path from ``tests/cases/path/single`` and puts an arrival just inside and just past the allowance.
   * - B7
     - ``block/flow.tcl`` named its top, safebody_comparator16, and fixed its core at 10 tap segments across and 14 row pairs, and ``block/timing.tcl`` reported only eq and gt, so no other netlist of the library's cells could be placed, routed or timed without an edit to the scripts.
     - medium
     - The flow takes its top, netlist, cells' folder and output folder from its environment, stops where the netlist does not link, after OpenROAD's own message names the instance and its missing master, and sizes the core from the netlist's count of logic cells, at least four segments for every three cells and about twice as wide as high. The comparator still gets 10 by 14 segments, and its DEF, routed Verilog and SPEF came out byte for byte as before. The timing scripts take the top and the SDC and report the worst path to every output.
     - ``tests/test_block_flow.py`` places, routes and times ``tests/cases/block/byte_check.v``, 22 cells in 5 by 6 segments, with an empty DRC report after detailed routing, checks its function on 9,216 vectors in Icarus Verilog, and requires the flow to refuse each unset input, a missing netlist, garbled Verilog, a wrong top and an unknown cell.

The body-bias model found four more, entered with the prefix M. Its figures are in section 5.10.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The closed form, which balances the BBG's two devices alone the way the thesis derives equation 2.5, puts VH within 50 uV of VDD at every corner. The off nfet_01v8 of 1 um carries 1.2e-4 of the on pfet's current at tt_027C and 1.4e-3 at ss_m40C, so only the on device's factor 1 - exp(-VDS/VT) balances them, at a VDS of 3.0 uV and 28.6 uV (section 5.10). The extracted cells' VH lies 98 mV lower at tt_027C and 109 mV lower at ss_m40C, because the logic nfets' source junctions, forward-biased by VH, carry far more than the BBG's off device. Equation 2.5's own form, with both factors taken as 1, gives 1.46 V with the tt_027C fit, beyond the supply.
     - medium
     - None to the closed form, which is the specification's stretch figure. The node model adds every junction on VB and every net of the logic. It meets the binding rows with 8.7 mV at worst at tt_027C and ss_m40C, and stays within 27 mV at tt and ss at 125 C. The stretch row bbg_closed_high stands in ``signoff/pending`` as a true miss. The closed form's VL meets bbg_closed_low at both corners (22.8 and 0.6 mV).
     - ``benches/bbg.py`` prints both figures at each corner. ``tests/test_model.py`` holds the closed form to a fixed-point solution and equation 2.5's form to a hand calculation.
   * - M2
     - In weak inversion the thesis's current factor beta and the zero-bias threshold VTH0 enter the current only as beta exp(-VTH0 / n VT), so a least-squares fit on ln(I) has one coefficient for both and cannot return either.
     - low
     - beta is fixed at 100 nA times W/L, the constant-current criterion, and VTH0 is the threshold under that criterion. VH, VL and the delay ratio depend on the product alone, so no figure changes with the choice.
     - ``tests/test_fit.py`` recovers n, VTH0, eta_D and eta_B to 1% from currents that the model itself generates.
   * - M3
     - The fit's error follows the body bias in a curve rather than scattering. For the lvt nfet at tt_027C, ln(I) from ngspice less ln(I) from the model averages +0.23 at VBS = -0.2 V, -0.20 at +0.2 V and +0.34 at +0.5 V, and the whole-range RMS error is 0.15 to 0.76 in ln(I) over the devices and corners. A straight body term cannot follow BSIM4's body effect over 0.7 V of body bias, and the logic nfet sits near VBS = VH, where the line is worst.
     - low
     - The thesis's linear term is kept, as the specification asks for its model. The node model's error stays within 27 mV of the extracted levels at every corner.
     - ``tests/test_fit.py`` compares one swept point of each device with a fresh ngspice run within the fit's own RMS error. The bbg bench's rows judge the levels themselves.
   * - M4
     - The model's delay ratio for inv_1 at tt_027C and 0.4 V is 0.106 for the fall and 0.071 for the rise, against 0.133 and 0.089 simulated on the extracted cell. The model takes a step input and a body held at its level, while the bench drives an 8 ns ramp and the input's edge kicks VB by 30 to 40 mV through the BBG's gates and the wiring from A to VB.
     - low
     - None. The bench prints the model's ratio beside the measured one, and the row thesis_delay judges the measured ratio.
     - ``tests/test_thesis.py`` holds the model's ratio to a hand calculation at gain 0 and to a numerical integral of equation 2.13 at gain 0.3, and holds the measured ratio of inv_1 to a second simulation with ngspice's own measures within 2%.

The comparison with the kit found three more, entered with the prefix K. Their figures are in section 5.12.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The project's ngspice runs read no initialisation, while signoff's read one that sets the kit's compatibility mode, hsa, as the kit's own ``libs.tech/ngspice/spinit`` does. The kit's cells carry no source and drain areas in its SPICE library, and without that mode they switched faster. At ss_m40C, 640 ns and 8 fF, sky130_fd_sc_hd__xor2_1's slowest arc took 15.14 ms in ``benches/kit.py --corner ss_m40C`` and 15.67 ms in ``signoff sim signoff/safebody.toml kit --corner ss_m40C``, both run on the working tree before commit 7547307, so the bench gave kit.speedup 517.3 by hand and 534.5 under signoff. The extracted GLBB cells moved by under 0.01% in delay.
     - medium
     - ``spice.run`` writes the kit's spinit into each run folder as ``.spiceinit``, and a characterisation run's key includes it. The Liberty files changed in their fifth or sixth digit, inv_1's three bend misses at ss_m40C read 20.1%, 11.8% and 10.0% against 19.8%, 11.7% and 9.8%, and the fit of the 0.42/1 nfet_01v8 at ss_m40C and ss_125C moved its slope factor in the fourth digit.
     - ``tests/test_spice.py::test_a_run_folder_gets_the_kit_initialisation``. ``make corners`` and ``signoff run`` print the same kit figures, 534.481 and 14.7131 at ss_m40C.
   * - K2
     - Every deck loaded the kit's models with a ``.lib`` call of the combined library's corner section, which ngspice took about 6 s to read against 0.7 s for the same files included one by one, for the kit's xor2_1 deck at ss_m40C run by hand with ``ngspice -b``. Characterisation took 6.48 minutes on 2 cores in the fresh-clone run of commit 67a653d.
     - low
     - ``spice.header`` writes the section's lines out with absolute paths, as signoff's header does, and refuses a section that holds anything but parameters, options and includes. Before K1's change the rebuilt Liberty and checks files were byte for byte those committed, and characterisation took 2.42 minutes on 2 cores, in ``safebody char`` under ``taskset -c 4,5`` on a worktree of commit 25df41e with only this change, and 2.07 in the run of section 5.7.
     - ``tests/test_spice.py`` requires absolute includes of existing files, a section read alone, and a failure for a section without its end or with a line that the header cannot write out.
   * - K3
     - The kit's SPICE library gives its cells' transistors without source and drain areas and without wiring capacitance, while the GLBB cells carry both from their extraction. The comparison therefore favours the kit in delay and energy.
     - low
     - None; the kit's cells are taken as the kit gives them. "safebody datasheet", section 3.1, says so beside the figures.
     - None.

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
     - The history bench measures the second edge after the shortest interval that toggles the output, when the output has barely swung. At ss_m40C, inv_1's fall after such an interval took 379 ns, and 4,869 ns once the output had reached full swing with VB still near 0 V. The settled fall took 127 ns (section 5.3).
     - yes
     - The history bench starts the measured edge only after the output and the internal nodes have reached their full levels, sweeps the interval from there while VB is still unsettled, and takes the greatest delay for the history row and for the late derate.
     - ``benches/history.py``, the [[bench]] history of the configuration (section 5.9). A stack node that ends between the rails drifts with VB for milliseconds, 6.96 ms for xor2_1's n2 at ss_m40C, so only nets that end at a rail set the full level. ``tests/test_history.py`` compares inv_1's ratio at tt_027C with a deck of its own.
   * - C2
     - The junction bench adds kit diodes on areas where the extracted transistors already carry their own junctions, so each junction counts twice. For inv_1 at tt and 125 C with Y high, counting twice lowered VB from 0.3788 V to 0.3323 V, and the added diode read 53.5 nA where the junction alone carries 59.1 nA (section 5.4). The diode reads low, though not by half, since the kit's diode carries about three times the transistor's junction current at the same bias.
     - in part
     - The junction bench adds no diodes on source and drain areas. It reads the junction currents of the transistors of the unmodified extracted cell, and checks one point against the same device simulated alone.
     - Not built yet; listed as ``plan:review:junction_count``.
   * - C3
     - In a cell built as a first stage and an output inverter, VB follows Y, so with Y high the first stage's pfets, which must pull !Y up for the next edge, see a body only 60 mV below VDD. The first stage switches at nearly static speed on both edges and only the output stage gains. The form bench measured every form on its CDL (section 5.6). The first stage of a two-stage form is indeed not faster than static, but every direct and kit-like form fails the history row at ss_m40C, since after a long low output VB is still near VL when Y must fall.
     - in part
     - The case's rule gives way to the measurement. xor2, xnor2 and gt1 are two-stage, the forms with the least worse-of-settled-and-history delay over their static twins among those that meet the history row. buf_2 is two-stage by nature.
     - ``benches/forms.py`` prints the table of section 5.6, and ``tests/test_forms.py`` compares one of its delays with a simulation at a tenfold finer time step. ``circuits.PICKED`` holds the picks.
   * - C4
     - Liberty energy and the kit energy comparison leave out the charge of the deep nwell's junction, and a window that ends with the output edge misses the charge of VB, which settles over microseconds. Magic's extraction by ``signoff extract signoff/safebody.toml`` on 2026-12-19 does carry 7.8 fF between VB and VSS for inv_1 and 12.8 fF for xor2_1, the sums of their capacitors between those nets, as linear capacitance, so the charge is not wholly absent. An earlier extraction of inv_1, before its layout changed, gave the 7.4 fF that the form bench puts on VB. The window half holds.
     - in part
     - Both energy measurements include the well diodes and integrate until VB settles, less the static current. If signoff's arcs check cannot accept such an energy, a 'tool:' row stands in the pending list.
     - Liberty's body part integrates until VB is within 2% of its swing (finding E2), and ``tests/test_characterise.py`` compares one with VB's extracted capacitance times its swing times VDD. The kit comparison bench measures its energy with the characteriser's own function, integrated until it converges, and ``tests/test_kit.py`` holds one kit energy to a run with tenfold tighter tolerances. Neither adds the deep nwell's junction to the substrate, whose capacitance the extraction carries. signoff's arcs check accepts the energy at ss_m40C and not at tt_027C, where the definition itself differs from the supply's net energy (finding E3), so no 'tool:' row stands.

5. Figures
==========

The figures of sections 5.1 to 5.5 are inv_1's CDL as ``make cells`` writes it, with the junction areas of its layout. They were printed on 2026-12-19 by the commands that each section names.

5.1 Body levels
---------------

The levels of inv_1's CDL, solved by an operating point with gmin = 1e-18, are given in the following table. They were printed by ``PYTHONPATH=src .venv/bin/python -m pytest -q tests/test_spice.py``. On the junction areas that the CDL carried before, they were 0.4653 V and 0.0069 V at tt_027C and agreed with the probe of section 3.2 of "safebody architecture" to 1 mV. A transient at tt_027C from VL settles to the operating point's VH within 2 mV, which the same test requires.

.. list-table::
   :header-rows: 1

   * - Corner
     - VH (V)
     - VL (V)
   * - tt_027C
     - 0.4558
     - 0.0094
   * - ss_m40C
     - 0.4312
     - 0.0002

5.2 gmin
--------

The same run solved the levels at ss_m40C with gmin 1e-18 and 1e-21, and VH and VL each moved by less than 0.001 mV. With gmin 1e-12 S, ngspice's default, VH was 0.4053 V. The stripped netlist of finding P1 gave VH 0.262 V and VL 0.215 V at ss_m40C, and the zero-area lvt nfet junction at 0.25 V forward carried 0.151 nA at -40 C and 2.79 pA at 125 C, both at tt.

5.3 History interval
--------------------

The figures of case C1 are inv_1's CDL at ss_m40C with 8 fF on Y, printed by ``PYTHONPATH=src .venv/bin/python benches/review/history_interval.py``. The interval runs from the input's fall, which starts the output's rise, to the input's rise. The two shortest intervals are the rise's half-supply and full-swing (98% of VDD) times, rounded up to the next ns. The test ``tests/test_review_benches.py`` holds the settled fall to a hand calculation, 8 fF over 0.25 V at the nfet's current with its body at the value of the output's crossing.

.. list-table::
   :header-rows: 1

   * - Interval
     - Y at the edge (V)
     - VB at the edge (V)
     - Fall delay (ns)
   * - settled body
     - 0.500
     - 0.431
     - 127
   * - 82 ns, the shortest
     - 0.251
     - -0.051
     - 379
   * - 343 ns, full swing
     - 0.490
     - 0.022
     - 4,869
   * - 2 us
     - 0.500
     - 0.050
     - 4,788
   * - 20 us
     - 0.500
     - 0.155
     - 3,288

5.4 Junction count
------------------

The figures of case C2 are inv_1's CDL at tt, 125 C and 0.5 V with A low, printed by ``PYTHONPATH=src .venv/bin/python benches/review/junction_count.py``. The test ``tests/test_review_benches.py`` requires the transistor's junction current to equal, within 1%, that of the same device simulated alone at the solved VB.

.. list-table::
   :header-rows: 1

   * - Netlist
     - VB (V)
     - Transistor junction (nA)
     - Added diode (nA)
   * - transistors alone
     - 0.3788
     - 59.1
     - none
   * - with the kit diode added
     - 0.3323
     - 20.7
     - 53.5

5.5 Body kick
-------------

The figures of finding P4 are inv_1's CDL at ss_m40C with 8 fF on Y and a 1 ns input edge from a settled body, printed by ``PYTHONPATH=src .venv/bin/python benches/review/body_kick.py``. The extreme of VB comes at the end of the input's edge. The same bench on the junction areas that the CDL carried before gives 0.595 V and -0.165 V, the range that the plan's review measured.

.. list-table::
   :header-rows: 1

   * - Input edge
     - VB before (V)
     - VB extreme (V)
     - VB at Y's crossing (V)
     - Forward bias (V)
   * - rising, Y falls
     - 0.431
     - 0.554
     - 0.443
     - 0.554, lvt nfet source
   * - falling, Y rises
     - 0.000
     - -0.132
     - -0.051
     - 0.632, pfet source

5.6 Forms
---------

The figures of case C3 are the CDL of each form with 7.4 fF on VB and 8 fF on Y, printed by ``PYTHONPATH=src .venv/bin/python benches/forms.py`` on 2026-12-19 in 5.3 minutes on 8 cores. Each input is a ramp whose 10% to 90% time is inv_1's own settled output slew into 8 fF, 16.1 ns at tt_027C and 463 ns at ss_m40C. Each delay is the worst over every arc. The history delay is the worst over the intervals 0, 1 us, 10 us, 100 us, 1 ms and 10 ms that follow the output and the outputs of the inner gates reaching full levels after the opposite edge. The pick figure is the greater of the settled and history delays over the static twin's. The history ratio is the greatest over the arcs of an arc's history delay over its twin's, which the history row bounds at 1.0.

.. list-table::
   :header-rows: 1

   * - Cell
     - Form
     - Corner
     - Settled (ns)
     - History (ns)
     - Twin (ns)
     - Pick figure
     - History ratio
   * - xor2
     - two-stage
     - tt_027C
     - 167.3
     - 167.4
     - 218.7
     - 0.765
     - 0.891
   * - xor2
     - two-stage
     - ss_m40C
     - 16,754
     - 16,572
     - 23,325
     - 0.718
     - 0.818
   * - xor2
     - direct
     - tt_027C
     - 70.6
     - 178.4
     - 221.1
     - 0.807
     - 0.941
   * - xor2
     - direct
     - ss_m40C
     - 3,891
     - 22,108
     - 24,843
     - 0.890
     - 1.084
   * - xor2
     - kit-like
     - tt_027C
     - 87.7
     - 142.4
     - 215.4
     - 0.661
     - 0.924
   * - xor2
     - kit-like
     - ss_m40C
     - 6,794
     - 16,841
     - 24,386
     - 0.691
     - 1.009
   * - xnor2
     - kit-like
     - tt_027C
     - 90.4
     - 154.9
     - 213.1
     - 0.727
     - 0.947
   * - xnor2
     - kit-like
     - ss_m40C
     - 8,876
     - 18,555
     - 23,475
     - 0.790
     - 1.055
   * - xnor2
     - two-stage
     - tt_027C
     - 177.0
     - 177.0
     - 227.2
     - 0.779
     - 0.814
   * - xnor2
     - two-stage
     - ss_m40C
     - 17,435
     - 17,266
     - 24,801
     - 0.703
     - 0.714
   * - gt1
     - direct
     - tt_027C
     - 45.1
     - 102.3
     - 176.2
     - 0.580
     - 1.011
   * - gt1
     - direct
     - ss_m40C
     - 3,397
     - 7,345
     - 20,123
     - 0.365
     - 1.213
   * - gt1
     - two-stage
     - tt_027C
     - 126.6
     - 126.7
     - 187.9
     - 0.674
     - 0.804
   * - gt1
     - two-stage
     - ss_m40C
     - 12,276
     - 12,135
     - 21,227
     - 0.578
     - 0.696

The two-stage form is picked for xor2, xnor2 and gt1, with pick figures of 0.765, 0.779 and 0.674. Every direct and kit-like form breaks the history row at ss_m40C, on an arc where Y falls right after a long low output, while the hvt pull-up has not yet lifted VB from VL. xor2's kit-like form has the least pick figure of its cell, but its history ratio at ss_m40C is 1.009. That verdict is close: the deciding arc, A rising with B high, takes 16,715 ns against its twin's 16,562 ns, and 16,268 ns when the measured edge comes 1 us later. ``tests/test_forms.py`` compares one settled delay with a simulation at a tenfold finer time step and requires them to agree within 1%.

With device capacitance only on VB, as in the probe of section 3.2 of "safebody architecture", the same run gives the following xor2 figures beside the probe's. That section gives no figures for xnor2 and gt1, so their forms have none to reproduce.

.. list-table::
   :header-rows: 1

   * - Form
     - Corner
     - Settled (ns), probe
     - History at the shortest interval (ns), probe
     - Twin (ns), probe
   * - two-stage
     - tt_027C
     - 168.9, 166
     - 90.5, 83
     - 218.7, 210
   * - two-stage
     - ss_m40C
     - 16,731, 17,300
     - 8,479, 8,000
     - 23,325, 23,300
   * - direct
     - tt_027C
     - 71.5, 55
     - 172.9, 155
     - 221.1, 181
   * - direct
     - ss_m40C
     - 3,958, 3,200
     - 21,978, 23,200
     - 24,843, 21,500
   * - kit-like
     - tt_027C
     - 88.2, 72
     - 136.0, 153
     - 215.4, 170
   * - kit-like
     - ss_m40C
     - 6,850, 5,900
     - 16,328, 20,000
     - 24,386, 20,000

The probe's two-stage history figures match the delay at the shortest interval. Over the whole sweep the two-stage history is 168.9 ns at tt_027C and 16,557 ns at ss_m40C, close to the settled delay, which the probe's figures do not show. The other figures lie within 30% of the probe's. The CDL now carries its layout's junction areas, which slow the static twins as well.

5.7 CI time
-----------

``.ci/run`` on a fresh clone of commit f9f4b98, with a copy of shared/ beside it, an empty HOME and under ``taskset -c 0,1``, took the minutes of the following table. The form bench of section 5.6 and ``make model-doc`` are not part of CI; their tests are. netlist, route and stream build the comparator block, history, timing and path time it, kit and corners make the corner study, and fit fits the body-bias model. The bbg, thesis and kit benches also run inside signoff. The char step holds the bend search of finding E7. The run of commit 67a653d before findings K1 and K2 took 14.55 minutes, with char 6.48, fit 0.70 and test 2.95.

.. list-table::
   :header-rows: 1

   * - Step
     - Minutes
   * - install
     - 0.38
   * - cells
     - 0.03
   * - extract
     - 0.05
   * - char
     - 2.07
   * - fit
     - 0.05
   * - test
     - 1.03
   * - netlist
     - 0.02
   * - route
     - 0.08
   * - stream
     - 0.05
   * - history
     - 0.50
   * - timing
     - 0.00
   * - path
     - 1.63
   * - kit
     - 0.10
   * - corners
     - 0.30
   * - signoff
     - 1.45
   * - all
     - 7.75

5.8 Characterisation
--------------------

``make liberty`` characterises the five cells at both corners in one ngspice run for each cell and corner. In the ``.ci/run`` on a fresh clone of the commit "Characterise the central cells at tt_027C and ss_m40C: Liberty, specify delays, history bench and its derates", under ``taskset -c 0,1``, the runs took the minutes of the following table, and the step 1.67 minutes in all, with every input edge followed by the 8 ms window of finding E2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - tt_027C
     - ss_m40C
   * - safebody__inv_1
     - 2
     - 0.20
     - 0.18
   * - safebody__xor2_1
     - 8
     - 0.55
     - 0.62
   * - safebody__xnor2_1
     - 8
     - 0.55
     - 0.64
   * - safebody__gt1_1
     - 4
     - 0.25
     - 0.24
   * - safebody__tap_1
     - 0
     - 0.00
     - 0.00

With a window of 20 ms, the time for VB to come within 2% of its swing after an output rise at ss_m40C was at most 3.1 ms for inv_1, 4.0 ms for gt1_1, 5.2 ms for xor2_1 and 5.3 ms for xnor2_1. ``signoff run signoff/safebody.toml --only logic,arcs`` under ``taskset -c 0,1`` took 20.7 s with ``step_ns`` at 8 ms and 18.5 s at 100 us.

The tolerances of finding E1 were chosen on xor2_1 at ss_m40C, 160 ns and 6 fF, whose eight arcs the following table gives for three settings. The first is ngspice's defaults with a largest step of 40 us.

.. list-table::
   :header-rows: 1

   * - Arc
     - Defaults, delay and slew (ns)
     - abstol 1.25e-16, chgtol 1e-16, gear (ns)
     - abstol 1e-17, chgtol 1e-18, gear (ns)
   * - A rise to Y rise when !B
     - 20,583 and 11,902
     - 20,759 and 10,329
     - 20,760 and 10,328
   * - A fall to Y fall when !B
     - 16,992 and 6,925
     - 17,149 and 5,291
     - 17,150 and 5,289
   * - A rise to Y fall when B
     - 20,923 and 7,871
     - 21,314 and 5,355
     - 21,315 and 5,353
   * - B rise to Y fall when A
     - 18,379 and 7,332
     - 18,810 and 4,945
     - 18,811 and 4,944

5.9 History
-----------

``signoff run signoff/safebody.toml`` ran the history bench at both corners, with the input slew and load of each corner's second grid point (8 ns and 14 fF at tt_027C, 640 ns and 14 fF at ss_m40C). The following table gives, for each cell, its greatest ratio of worst-history delay to the static twin's delay over its arcs from that run, and its late derates for a rising and a falling input as ``make history`` wrote them to ``build/history/derate_CORNER.tcl`` in the ``.ci/run`` on a fresh clone of the commit "Commit the placement cases that .gitignore hid, and the CI tool list in its test". OpenSTA applies a derate by the arc's input edge (finding B5).

.. list-table::
   :header-rows: 1

   * - Cell
     - Ratio to twin, tt_027C
     - Ratio to twin, ss_m40C
     - Derate, input rise and fall, tt_027C
     - Derate, input rise and fall, ss_m40C
   * - safebody__inv_1
     - 0.828
     - 0.987
     - 5.23 and 8.07
     - 16.51 and 10.74
   * - safebody__xor2_1
     - 0.727
     - 0.659
     - 1.00 and 1.00
     - 1.00 and 1.00
   * - safebody__xnor2_1
     - 0.676
     - 0.602
     - 1.00 and 1.00
     - 1.00 and 1.00
   * - safebody__gt1_1
     - 0.670
     - 0.587
     - 1.00 and 1.00
     - 1.37 and 1.00

inv_1's output fall at ss_m40C decides the history row, 9,307 ns right after full level against the twin's 9,431 ns and the settled 564 ns. The two-stage cells are faster right after an opposite edge than settled, 9,188 ns against 23,483 ns for xor2_1's A rise when !B at ss_m40C, and their derates above 1 lie within 0.03% of it, the difference between two runs of the same settled edge. gt1_1's B rise when A at ss_m40C is the one two-stage arc that is slower after its opposite edge.

5.10 Body-bias model
--------------------

The figures of findings M1, M3 and M4 come from runs on commit 973126a, from the project's root, after ``make lib``. The body levels are those of "safebody body-bias model", section 4.3, printed by ``PYTHONPATH=src .venv/bin/python benches/bbg.py --corner CORNER`` at tt_027C, ss_m40C, tt_125C and ss_125C. The delay ratios are those of its section 5.2, printed by ``PYTHONPATH=src .venv/bin/python benches/thesis.py --corner tt_027C --vdd 0.4``. The closed form's on-device VDS is the bench's printed column at each corner, and the factor 1 - exp(-VDS/VT) at that VDS gives the current ratios of finding M1. The fit's RMS errors are those of its section 3, written by ``PYTHONPATH=src .venv/bin/python -m safebody.cli fit``, and they range from 0.149 to 0.757 in ln(I), the greatest for pfet_01v8 at ss_m40C. The averages of finding M3 are over the weak-inversion points of the tt_027C sweep of nfet_01v8_lvt at each body bias, against the fitted table.

5.11 Energy, bends and pin capacitance
--------------------------------------

The energies of finding E3 are the rise plus fall of each cell's pin at the first grid point, 2 ns and 7 fF at tt_027C and 160 ns and 7 fF at ss_m40C, in the side state that signoff's arcs check picks. The Liberty figures are those of ``make liberty`` on commit dd1b5e0, and the supply figures are those that ``signoff run signoff/safebody.toml --only arcs,liberty -v`` printed for the same files. The following table gives them in fJ.

.. list-table::
   :header-rows: 1

   * - Cell and pin
     - tt_027C, Liberty
     - tt_027C, supplies
     - ss_m40C, Liberty
     - ss_m40C, supplies
   * - safebody__inv_1, A
     - 1.810
     - 1.811
     - 3.076
     - 3.085
   * - safebody__xor2_1, A
     - 6.046
     - 6.099
     - 12.62
     - 12.71
   * - safebody__xnor2_1, A
     - 5.929
     - 5.954
     - 12.34
     - 12.44
   * - safebody__gt1_1
     - 5.795 (B)
     - 5.839 (B)
     - 8.401 (A)
     - 8.467 (A)

In the ``.ci/run`` on a fresh clone of commit 67a653d under ``taskset -c 0,1``, before finding K2, the char step took 6.48 minutes, against 2.07 in the run of section 5.7. The following table gives each cell's minutes, with the bend search's runs and minutes apart, and the loads that it added.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Minutes
     - Bend runs
     - Bend minutes
     - Loads added (fF)
   * - safebody__inv_1
     - tt_027C
     - 1.33
     - 104
     - 1.24
     - 12.04, 64.75, 78.04, 89.72
   * - safebody__xor2_1
     - tt_027C
     - 0.47
     - 64
     - 0.15
     - none
   * - safebody__xnor2_1
     - tt_027C
     - 0.44
     - 64
     - 0.15
     - none
   * - safebody__gt1_1
     - tt_027C
     - 0.68
     - 72
     - 0.52
     - 71.75
   * - safebody__inv_1
     - ss_m40C
     - 0.95
     - 126
     - 0.87
     - 21, 42, 49, 64.75, 78.04
   * - safebody__xor2_1
     - ss_m40C
     - 3.34
     - 444
     - 2.95
     - 64.75, 78.04, 87.59, 94.45, 103.77
   * - safebody__xnor2_1
     - ss_m40C
     - 3.54
     - 444
     - 3.19
     - 64.75, 78.04, 87.59, 94.45, 101.58
   * - safebody__gt1_1
     - ss_m40C
     - 1.55
     - 190
     - 1.36
     - 42, 63, 66.94, 84

The bend search on inv_1 at ss_m40C, with the rules of finding E7, leaves the three misses that ``lib/safebody_ss_m40C.checks.csv`` lists. ``tests/test_liberty_accuracy.py`` simulated the output fall slew at 3236 ns and 52.67 fF at 9580.9 ns with steps of at most 10 ns, against 9816.3 ns interpolated from the table. With free steps the same circuit reads 9488 to 9556 ns, because meas draws a straight line between rows microseconds apart. The pin capacitance spreads of finding E8 are those of the same checks report.

5.12 Kit comparison
-------------------

``benches/kit.py`` at both corners took 0.46 and 0.42 minutes on 2 cores with the ``.lib`` header of finding K2, run by hand under ``taskset -c 0,1`` on the working tree before commit 7547307, and 0.03 and 0.02 minutes on 8 cores with the files included one by one, in ``make path corners`` on the same tree after the change. Its figures are those of "safebody datasheet", section 3.2, and signoff's spec check reads the same, kit.speedup 14.04 at tt_027C and 534.5 at ss_m40C, and kit.energy_ratio 7.03 and 14.71.

``tests/test_kit.py`` checks the bench against second simulations, the delays and the energy at ss_m40C and the leakage at tt_027C. The following table gives them. The finer run repeats the slowest arc with a largest step of a tenth of the bench's largest step between the edge and one and a half delays after it, and ends at three delays.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second simulation
     - Difference
   * - sky130_fd_sc_hd__xor2_1, A fall to X rise when B, step 250 us against 25 us
     - 15.6669 ms
     - 15.6676 ms
     - 0.005%
   * - safebody__xnor2_1, B fall to Y rise when !A, step 868 ns against 87 ns
     - 28,645.8 ns
     - 28,654.1 ns
     - 0.03%
   * - sky130_fd_sc_hd__xor2_1 energy, reltol, abstol and chgtol tenfold tighter
     - 0.90447 fJ
     - 0.90443 fJ
     - 0.005%
   * - sky130_fd_sc_hd__inv_1 mean leakage at tt_027C, two operating points of the kit's cell alone
     - 24.925 fA
     - 24.926 fA
     - 0.004%

``tests/test_liberty_accuracy.py`` holds VB's settling time of the corner study to its second simulation of inv_1's output rise at tt_027C, 8 ns and 14 fF, with tenfold tighter tolerances. The body report gives 2417.0 ns and the second simulation 2421.2 ns.

