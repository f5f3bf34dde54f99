.. ============================================================================
.. datasheet.rst    Datasheet of the safebody library
.. ============================================================================

==================
safebody datasheet
==================

1. Comparator block
===================

1.1 Design
----------

safebody_comparator16 is a 16-bit unsigned comparator built of the library's cells alone. EQ is high when A equals B, and GT is high when A is greater than B. ``block/comparator.py`` writes its structural Verilog, and ``block/flow.tcl`` places and routes it in OpenROAD. The block is the routed block of signoff's routed check, and every cell of the library appears in it.

The block has the following ports. Power and ground reach it on met4 straps, which are its VDD and VSS pins.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - a
     - input
     - 16
     - first operand, unsigned
   * - b
     - input
     - 16
     - second operand, unsigned
   * - eq
     - output
     - 1
     - high when a equals b
   * - gt
     - output
     - 1
     - high when a is greater than b
   * - VDD, VSS
     - inout
     - 1
     - supply and ground on met4

Each bit forms its greater signal with gt1 and the complement of it with inv. An odd bit forms its equality with xnor2, and an even bit its inequality with xor2. A balanced tree of four levels then joins each high group to its low group. gt1 is positive in A and negative in B, so an AND or OR of two signals of one sense needs an inverter, and the tree carries the greater signal as its complement to need none. A node forms the high group's equality AND the low group's greater signal, the complement of greater from that and the high group's complement, and the equality of both groups. A node that is the low child of the next level passes its equality through an inverter. The root's complement of greater passes through an inverter to gt.

The following table gives each role, as ``block/comparator.py`` writes it to ``build/block/roles.csv``.

.. list-table::
   :header-rows: 1

   * - Role
     - Cell
     - Instances
     - Function
   * - bit_equal
     - safebody__xnor2_1
     - 8
     - a and b agree at an odd bit
   * - bit_unequal
     - safebody__xor2_1
     - 8
     - a and b differ at an even bit
   * - bit_greater
     - safebody__gt1_1
     - 16
     - a is 1 and b is 0 at a bit
   * - bit_not_greater
     - safebody__inv_1
     - 16
     - complement of bit_greater
   * - and
     - safebody__gt1_1
     - 30
     - high group equal and low group greater, or both groups equal
   * - or
     - safebody__gt1_1
     - 15
     - neither the high group greater nor the and of greater
   * - not_equal
     - safebody__inv_1
     - 7
     - complement of a low child's equality
   * - gt_output
     - safebody__inv_1
     - 1
     - gt from the root's complement of greater
   * - tap
     - safebody__tap_1
     - 308
     - substrate and rail nwell ties, placed by the flow

1.2 Floorplan and routing
-------------------------

The core holds 28 rows of the safebody site, 14 pairs of an R0 row with VSS at the bottom under an MX row. Every logic cell is two rows high and stands on an R0 row in R0 or MY. Tap columns stand 60 sites (27.6 um) apart across every row, 11 columns of one tap_1 a row, so that each cell's centre lies within 15 um of a tap. Each 58-site segment between columns holds one cell, since the narrowest cell, inv_1, is 30 sites wide. ``block/flow.tcl`` takes the top, the netlist, the cells' views and the output folder from its environment, so any netlist of the library's cells places and routes with no edit to it. It sizes the core from the netlist's count of logic cells, with at least four segments for every three cells and a core about twice as wide as high, which gives the comparator 10 segments across and 14 pairs. Every row's rails are met1 follow-pins. A 1.6 um met4 strap stands over each tap column but the first, VDD and VSS in turn, and joins the rails through via stacks that land on the taps' rails. OpenROAD's global and detailed placement place the logic cells, and its global and detailed routers route the signals on li1 to met3.

The following figures are those of the run named in section 1.4.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 287.96 by 163.20 um
   * - core
     - 276.92 by 152.32 um
   * - logic cells
     - 101
   * - taps
     - 308
   * - cell area over core area
     - 48%
   * - routed wire
     - 8,792 um
   * - vias
     - 624
   * - violations after detailed routing
     - 0

1.3 Timing
----------

OpenSTA times the routed block with its extracted parasitics and each corner's Liberty. Every input has the slew of the Liberty grid's second point, 8 ns at tt_027C and 640 ns at ss_m40C, and every output drives 14 fF. The derated figures apply each cell's late derate from the history bench, for each input edge, with ``set_timing_derate -late -cell_delay``. The following table gives the worst path from a and b to eq and gt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst path without derate
     - Delay without derate (ns)
     - Worst path with derate
     - Delay with derate (ns)
   * - tt_027C
     - b[1] rise to gt, 10 cells
     - 1,754
     - b[0] fall to gt, 11 cells
     - 2,142
   * - ss_m40C
     - b[1] fall to gt, 10 cells
     - 167,980
     - b[1] fall to eq, 8 cells
     - 345,810

Without derate the longest path at both corners runs through bit 1's xnor2 and the greater chain of every level to gt. With the derates at ss_m40C the equality chain to eq is the slowest, because it passes three not_equal inverters and inv_1's derate for a rising input is 16.5 there. OpenSTA applies each derate by the arc's input edge. The derates are per cell and input edge, the greatest over the cell's arcs, so the derated figure is that of a path whose every cell meets its own worst history at once. Section 1.4 shows that a path driven back to back comes out far faster.

Liberty, the late derates and the path delays of this section and section 1.4 are nominal and carry no local mismatch. Below threshold, mismatch spreads each cell's delay widely, so a design must add its own margin for it.

1.4 Verification
----------------

The figures of this section and of sections 1.2 and 1.3 come from ``.ci/run`` on a fresh clone of the commit "Commit the placement cases that .gitignore hid, and the CI tool list in its test", with an empty HOME and under ``taskset -c 0,1``. The following table gives each check of the block and its result.

.. list-table::
   :header-rows: 1

   * - Check
     - Run by
     - Result
   * - function equal to ``assign eq = a == b; assign gt = a > b;``
     - ``block/prove.py``, Yosys SAT on the miter
     - proved
   * - vectors: 8 equal pairs, every single-bit difference in both directions on 3 backgrounds, 12 extremes and 260 fixed-seed random pairs
     - ``block/simulate.py``, Icarus Verilog with the models' specify delays
     - 376 of 376 as expected
   * - rows, orientation and tap distance after placement
     - ``block/rows.tcl`` in ``block/flow.tcl``
     - 28 rows, 101 double-height cells on R0 rows, every centre within 15 um of a tap
   * - detailed routing
     - OpenROAD's detailed router
     - no violation
   * - DRC and LVS of the block's GDS, each transistor with its body
     - signoff's routed check
     - 8 of 8 items, 962 devices match, no violation in Magic or KLayout

A bench simulates the cells of each worst path at ss_m40C from their extracted netlists in ngspice, with every side input held at the value that passes the edge and each output loaded by OpenSTA's net capacitance. The path's input is a 640 ns ramp. With the body settled, every input holds for 8 ms before the edge. Back to back, the input makes the opposite edge first, and the measured edge follows 0 us to 10 ms after the path's output has reached its full level. The following table compares both runs with OpenSTA, as ``benches/path.py`` printed them.

.. list-table::
   :header-rows: 1

   * - Path
     - OpenSTA (ns)
     - ngspice (ns)
     - Ratio
     - Bound
   * - b[1] fall to gt, settled, against OpenSTA without derate
     - 167,980
     - 157,692
     - 0.939
     - 0.90 to 1.10
   * - b[1] fall to eq, back to back, against OpenSTA with derate
     - 345,810
     - 134,114
     - 0.388
     - at most 1

The back-to-back run is slowest when its edge follows at once, and then lies 4.7% above the same path settled, 128,124 ns. Each inverter on that path takes about 1.5 times its settled delay, against its derate of 16.5, because the edge before it leaves its body only partly moved.

2. Corner study
===============

2.1 Measurement
---------------

The corner study sets each central GLBB cell's figures at tt_027C beside those at ss_m40C. ``make corners`` runs the history bench and the kit comparison bench at both corners, and then ``tools/corners.py``. That tool reads the characterisation runs that ``make lib`` keeps in ``build/char``, the history bench's ``build/history/history_CORNER.csv`` and the kit comparison bench's ``build/kit/kit_CORNER.csv``, and writes ``build/corners/table.csv`` and the table of section 2.2. A missing file, cell, corner or arc stops it with an error, and so does a line that does not parse or a history table whose settled delays differ from the characterisation's.

The characterisation's figures are taken at the specify point of each corner's grid, the second input slew and the second load, which are 8 ns and 14 fF at tt_027C and 640 ns and 14 fF at ss_m40C. Every arc starts from the operating point of the vector before its edge, with the body settled. The history bench measures at the same point. The following table gives each column of the table and its source.

.. list-table::
   :header-rows: 1

   * - Column
     - Figure
     - Source
   * - Settled delay, slowest settled arc
     - The greatest delay over the cell's arcs, from 50% of the input to 50% of the output, and the arc that gives it.
     - Characterisation, the Liberty table's value
   * - Worst-history delay
     - The greatest delay over the cell's arcs when the edge follows the opposite edge by 0 us to 10 ms, while VB still moves.
     - History bench
   * - Late derate
     - The least and the greatest of the cell's two derates, one for a rising and one for a falling input. Each is the greatest worst-history delay over the settled delay among the arcs that the input edge starts, and at least 1.
     - History bench
   * - Mean leakage
     - The current from VDD, averaged over every input state.
     - Characterisation's operating points
   * - Rise plus fall energy
     - The greatest sum of a pin's rise and fall internal energy over the cell's pins and side states.
     - Characterisation, as Liberty's internal energy
   * - VH (V)
     - The least VB over the input states whose output is high.
     - Characterisation's operating points
   * - VL (V)
     - The greatest VB over the input states whose output is low.
     - Characterisation's operating points
   * - VB settling, slowest settling arc
     - The greatest settling time of VB over the cell's arcs, and the arc that gives it.
     - Characterisation
   * - Speedup over the kit
     - The kit cell's worst delay over the GLBB cell's worst delay.
     - Kit comparison bench
   * - Kit output crossed
     - Whether the kit cell's output crossed half supply on every arc within the bench's window.
     - Kit comparison bench
   * - Energy over the kit
     - The GLBB cell's greatest rise plus fall energy over the kit cell's.
     - Kit comparison bench

VB's settling time is measured in every characterisation run. Its swing is the difference between VB's operating points in the vectors before and after the edge. The settling time runs from the start of the input edge until VB stays within 2% of that swing of its operating point after the edge. It is interpolated between the last output row outside that band and the first inside it, so a VB that leaves the band after entering it settles only at its later entry. Each run's window lasts 8 ms after the input ramp, as signoff's ``step_ns`` does, and the characteriser refuses a run whose VB is still outside the band at the window's end. The body report of each corner, ``safebody_CORNER.body.csv``, gives each arc's settling time at every grid point beside its energy.

The last three columns come from the kit comparison of section 3, each cell against the kit cell that it is judged against.

2.2 Results
-----------

.. include:: corners/table.rst

2.3 Other sections of the kit
-----------------------------

The library is characterised at tt_027C and ss_m40C. It fails at the kit's fs section, fast pfet and slow nfet, at 27 C and 125 C. A low output is not held there, and the comparator's answers are wrong. With Y low, VB forward-biases every logic pfet by the whole supply, and at fs the pfets' off current outruns the slow nfet's on current. Neither Liberty corner bounds the delay at the kit's sf and fs sections.

3. Comparison with the kit
==========================

3.1 Measurement
---------------

``benches/kit.py`` simulates every arc of each central GLBB cell's extracted netlist and of a kit cell from the kit's SPICE library, ``sky130_fd_sc_hd.spice``, at the same supply and temperature. The kit cell's VPWR and VPB are on VDD and its VGND and VNB on VSS. The following table gives the kit cell that each GLBB cell is judged against, as the specification names it, and the kit cells of its own function that the bench gives beside it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Judged against
     - Given beside it
   * - safebody__inv_1
     - sky130_fd_sc_hd__xor2_1
     - sky130_fd_sc_hd__inv_1
   * - safebody__xor2_1
     - sky130_fd_sc_hd__xor2_1
     -
   * - safebody__xnor2_1
     - sky130_fd_sc_hd__xnor2_1
     -
   * - safebody__gt1_1
     - sky130_fd_sc_hd__xor2_1
     - sky130_fd_sc_hd__and2b_1

Each arc starts from the operating point of the vector before its edge. The input is a straight ramp at the second slew of the corner's Liberty grid, 8 ns at tt_027C and 640 ns at ss_m40C, the output drives 8 fF, and the window after the ramp lasts 50 ms. The delay runs from 50% of the input to 50% of the output, and a cell's worst delay is the greatest over its arcs. The speedup is the kit cell's worst delay over the GLBB cell's, and kit.speedup is the least over the four cells. A kit output that has not crossed half supply within the window takes the window as its delay, which makes the speedup a lower bound, and kit.crossed is then 0. A GLBB output that does not cross fails the bench.

The energy of each arc is that of Liberty, VDD's net charge after the edge times VDD less the final state's leakage and the load's charge, integrated until it has converged. A kit arc that has not crossed takes the whole window's energy instead. A cell's energy is its greatest sum of a pin's rise and fall over pins and side states, and kit.energy_ratio is the greatest GLBB energy over its kit cell's. The mean leakage is the supply current averaged over every input state.

The kit's SPICE library gives its cells' transistors with no source and drain areas and no wiring capacitance, while the GLBB cells carry both from their extraction. The kit cells therefore switch faster and spend less energy than their layouts would, so the speedups are low and the energy ratios high against a like-for-like comparison.

3.2 Results
-----------

.. include:: corners/kit.rst

The figures of this paragraph are those of the table's run unless it names another. Every central cell meets kit_speedup at both corners. The least speedup is xnor2_1's, 14.0 at tt_027C and 534 at ss_m40C, where the kit's xnor2_1 needs 15.3 ms for its slowest arc because its pull-ups are pfet_01v8_hvt. No cell meets the stretch row kit_energy. A GLBB cell spends 1.7 to 7.0 times the kit cell's energy at tt_027C and 3.4 to 14.7 times at ss_m40C. In the body reports ``lib/safebody_CORNER.body.csv`` of commit 7547307 at the specify point, the body part that VB's settling costs is about a third of xor2_1's and xnor2_1's energy at tt_027C and about two thirds at ss_m40C. A GLBB cell also leaks two to five orders more than its kit cell, 3.0 nA against 0.09 pA for inv_1 against the kit's xor2_1 at tt_027C, since VB forward-biases its logic devices and their source junctions, and the kit's netlist carries no junction areas.
