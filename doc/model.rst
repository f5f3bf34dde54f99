.. ============================================================================
.. model.rst    Subthreshold model of the GLBB cells
.. ============================================================================

=====================================
safebody body-bias model
=====================================

1. Design
=========

The model predicts the body levels VH and VL of every GLBB cell and the delay ratio of a GLBB inverter against its static twin. It follows "Low voltage digital design exploiting dynamic body biasing techniques", sections 1.4, 2.2.1 and 2.2.2, with parameters fitted to the sky130_fd_pr devices in ngspice. It has four parts.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Part
     - What it gives
     - Where
   * - Device model
     - subthreshold drain current with DIBL and body effect, and the junction currents of the model cards
     - ``safebody.model``
   * - Fit
     - the device parameters at each corner, from DC sweeps in ngspice
     - ``safebody.fit``, ``make fit``
   * - Body levels
     - VH and VL in closed form and from the node model of VB
     - ``safebody.model``, ``benches/bbg.py``
   * - Delay ratio
     - the GLBB inverter's delay over its static twin's
     - ``safebody.model``, ``benches/thesis.py``

The text of the thesis that the project holds lost the symbols of its equations. Every equation below was rebuilt from the sentences around it and from the fragments that remain, and is numbered as in the thesis. Equation 2.5 was derived again for the push-pull BBG, since the thesis's BBG is a source follower. The junction equations are those of the BSIM4 model that the kit's cards use.

2. Device model
===============

2.1 Subthreshold current
------------------------

Equations 2.1 and 2.2 give the drain current of an nfet and a pfet in weak inversion. A pfet takes its voltages from the source, so both share one form.

.. math::

   I_D = \beta \, e^{(V_{GS} - V_{TH}) / (n V_T)} \left(1 - e^{-V_{DS} / V_T}\right)

Equations 2.3 and 2.4 lower the threshold by DIBL and by forward body bias.

.. math::

   V_{TH} = V_{TH0} - \eta_D V_{DS} - \eta_B V_{BS}

The following table gives the parameters and the sense of each bias.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Symbol
     - Meaning
     - nfet, pfet
   * - n
     - subthreshold slope factor
     -
   * - VTH0
     - zero-bias threshold, a magnitude
     -
   * - eta_D
     - DIBL coefficient
     -
   * - eta_B
     - body coefficient
     -
   * - VGS, VDS, VBS
     - gate, drain and body voltage from the source
     - VGS, VDS, VBS and VSG, VSD, VSB
   * - VT
     - kT/q at the corner's temperature
     -

In weak inversion the current factor beta and VTH0 enter the current only through beta times exp(-VTH0 / n VT), so a fit cannot tell them apart. The model therefore fixes beta at 100 nA times W/L, the usual constant-current criterion, and VTH0 is the gate voltage at which the zero-bias current reaches it. The thesis writes beta as the mobility times Cox times W/L times (n - 1) VT squared. That product is not needed by any figure here, since VH, VL and the delay ratio depend on beta and VTH0 only through the product above.

2.2 Junctions
-------------

Every source and drain junction is a diode of the kit's BSIM4 card, with diomod 1 and permod 1. Its saturation current comes from the card's area and sidewall densities, the instance's junction area and perimeter from the extracted netlist, and the gate edge, which permod 1 takes off the perimeter and counts with its own density.

.. math::

   I_S = A_S J_{SS}(T) + (P_S - W_{eff}) J_{SWS}(T) + W_{eff} J_{SWGS}(T)

.. math::

   J(T) = J(T_{nom}) \exp\left[\frac{1}{N_{JS}} \left(\frac{E_g(T_{nom})}{k T_{nom}} - \frac{E_g(T)}{k T} + X_{TIS} \ln\frac{T}{T_{nom}}\right)\right]

The band gap is 1.16 - 7.02e-4 T^2 / (T + 1108) eV, and the diode passes I_S (exp(V / N_JS VT) - 1) at a forward bias V. The fit reads JSS, JSWS, JSWGS, NJS, XTIS and TNOM of each device's model bin with ngspice's showmod, and the effective width from the instance.

3. Fit
======

``safebody fit`` sweeps each device of a drive-1 cell at its drawn size, one ngspice deck for each device and corner, and fits equations 2.1 to 2.4 by least squares on ln(I). With the factor 1 - exp(-VDS/VT) taken to the left, ln(I) is linear in VGS, VDS and VBS, so the fit is linear in four coefficients and has one solution.

The sweep holds the source at 0 V and takes these biases as shares of VDD.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Bias
     - Values
   * - VGS
     - 0 to VDD in 20 steps
   * - VDS
     - 0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8 and 1.0
   * - VBS, forward
     - -0.4, -0.2, 0, 0.2, 0.4, 0.6, 0.8 and 1.0

The channel current is ngspice's own drain current of the instance, without the junctions. A point enters the fit while its current stays under a tenth of the threshold current, which keeps it in weak inversion. A fit needs 16 such points and two values of each bias. The corners are tt_027C and ss_m40C, and tt and ss at 125 C, all at 0.5 V.

.. include:: model/fit.rst

.. figure:: model/current.png
   :width: 100%

   Fitted current against the sweep at tt_027C and ss_m40C, at VDS = VDD, from the run make model-doc on fe3f03f.

The fit's error is not scattered. A straight body term cannot follow BSIM4's body effect over 0.7 V of body bias, so ngspice's current lies above the fitted line at both ends of the body-bias range and below it in the middle, as the markers of the figure show ("safebody design review", finding M3).

4. Body levels
==============

4.1 Closed form
---------------

The closed form balances the BBG's two devices the thesis's way, by equating equations 2.1 and 2.2. With Y high the BBG's gates sit at VSS, so the pfet_01v8_hvt from VDD, whose body is VB, is on and the nfet_01v8 to VSS is off. The on device keeps its factor 1 - exp(-VDS/VT) and the off device's factor is taken as 1.

.. math::

   \ln\beta_P + \frac{V_{DD} - V_{TH0,P} + (\eta_{D,P} + \eta_{B,P})(V_{DD} - V_H)}{n_P V_T} + \ln\left(1 - e^{-(V_{DD} - V_H)/V_T}\right) = \ln\beta_N + \frac{\eta_{D,N} V_H - V_{TH0,N}}{n_N V_T}

With Y low the gates sit at VDD, the nfet is on and the pfet is off.

.. math::

   \ln\beta_N + \frac{V_{DD} - V_{TH0,N} + \eta_{D,N} V_L}{n_N V_T} + \ln\left(1 - e^{-V_L/V_T}\right) = \ln\beta_P + \frac{(\eta_{D,P} + \eta_{B,P})(V_{DD} - V_L) - V_{TH0,P}}{n_P V_T}

Each balance rises with its level, so it is solved by bisection to 1 nV. With both factors taken as 1 the balance for VH is linear and gives equation 2.5's form, with a_P = (eta_D,P + eta_B,P) / (n_P VT) and a_N = eta_D,N / (n_N VT).

.. math::

   V_H = \frac{\ln(\beta_P / \beta_N) + (V_{DD} - V_{TH0,P}) / (n_P V_T) + V_{TH0,N} / (n_N V_T) + a_P V_{DD}}{a_P + a_N}

With the tt_027C fit that form gives 1.46 V, beyond the supply, because the off nfet_01v8 of 1 um carries far less current than the on pfet. With the on device's factor kept, the balance holds only where that factor is small. In the runs of section 4.3 the on device's VDS was at most 47 uV for VH and 36 uV for VL over the four corners, far below 4 VT, and the bench marks every level so.

4.2 Node model
--------------

The node model solves every net of the cell that is not a supply or an input. At each net the channel currents of equations 2.1 to 2.4 and the junction currents of section 2.2 sum to zero. VB carries the BBG's two channels and every junction of the pocket and the ring. The logic's nets carry their devices' channels, whose subthreshold leakage sets the nets that no device drives, such as the node between two off devices of a stack. A device whose VDS is negative has its drain and source exchanged, since the device is symmetric.

Each net's outflow rises with its own voltage, so one step solves one net by bisection to 1 pV with the others held. The sweeps over all nets stop when no net moves by more than 1 nV, and a solve that has not stopped after 20,000 sweeps fails. The devices take their areas and perimeters from the extracted netlist and their parameters from the fit of their model and drawn size.

4.3 Results
-----------

``benches/bbg.py`` gives every GLBB cell's VB in each input state from the extracted cell's operating point in ngspice, from the node model and from the closed form. A figure is the greatest error over every cell and input state whose output has that level. The following table gives the bench's figures, each from ``benches/bbg.py --corner CORNER`` on commit 973126a. signoff judges the rows bbg_high and bbg_low, and the stretch rows bbg_closed_high and bbg_closed_low, at tt_027C and ss_m40C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Node model, VH (mV)
     - Node model, VL (mV)
     - Closed form, VH (mV)
     - Closed form, VL (mV)
   * - tt_027C
     - 8.68
     - 2.57
     - 98.03
     - 22.81
   * - ss_m40C
     - 2.37
     - 0.04
     - 109.40
     - 0.59
   * - tt, 125 C
     - 26.85
     - 11.13
     - 196.98
     - 199.47
   * - ss, 125 C
     - 13.59
     - 5.67
     - 236.38
     - 216.03

The node model meets the limit of 50 mV at every corner. The closed form misses VH at both Liberty corners, because the logic nfets' source junctions, forward-biased by VH, carry far more current than the BBG's off device and pull VH some 100 mV below the supply. It meets VL at both Liberty corners, where the same junctions are barely biased. At 125 C the junctions hold VL near 0.13 to 0.22 V, and the closed form misses both levels by about 200 mV. The node model's error grows with temperature, with VH too high and VL too low, which points to junction currents that read low or BBG currents that read high when hot.

.. include:: model/levels.rst

.. figure:: model/vb_temperature.png
   :width: 100%

   VB of every cell and input state against temperature, extracted simulation and node model, tt and ss at 0.5 V, from the run make model-doc on fe3f03f. Each temperature has its own fit of the four devices.

5. Delay ratio
==============

5.1 Equations
-------------

Equations 2.12 and 2.13 give the fall delay through an effective resistance averaged over the output's fall from VDD to VDD/2.

.. math::

   t_{HL} = \ln 2 \; C_{TOT} R_N, \qquad R_N = \frac{2}{V_{DD}} \int_{V_{DD}/2}^{V_{DD}} \frac{V_{OUT}}{I_N(V_{OUT})} \, dV_{OUT}

Equation 2.14 lets the body follow the output with the BBG's gain A, VB = VH - A (VDD - VOUT) on a fall and VB = VL + A VOUT on a rise. With the input at VDD and the nfet's factor 1 - exp(-VDS/VT) taken as 1, the current is I_0 exp(k VOUT), with k = (eta_D + eta_B A) / (n VT), and the integral gives equation 2.15.

.. math::

   t_{HL} = \frac{2 \ln 2 \; C_{TOT}}{V_{DD} \, I_0 \, k^2} \left[e^{-k V_{DD}/2}\left(1 + \frac{k V_{DD}}{2}\right) - e^{-k V_{DD}}\left(1 + k V_{DD}\right)\right], \qquad I_0 = \beta \, e^{(V_{DD} - V_{TH0} + \eta_B (V_H - A V_{DD})) / (n V_T)}

The rise, equation 2.16, takes the pfet with its source-to-drain voltage in place of VOUT and its source-to-body bias VDD - VB. The static inverter's delays, equations 2.17 and 2.18, are the same with the bodies on the rails and A = 0, and their ratios are equations 2.19 and 2.20. With A = 0 each ratio reduces to one term.

.. math::

   \frac{t_{HL}}{t_{HL,C}} = \frac{C_{TOT}}{C_{TOT,C}} \, e^{-\eta_{B,N} V_H / (n_N V_T)}, \qquad \frac{t_{LH}}{t_{LH,C}} = \frac{C_{TOT}}{C_{TOT,C}} \, e^{-\eta_{B,P} (V_{DD} - V_L) / (n_P V_T)}

The bench takes A = 0 and a capacitance ratio of 1. The BBG moves picoamperes into femtofarads, so VB holds its level through an output edge of nanoseconds. inv_1's BBG loads A, not Y, and the static twin keeps the extracted parasitics, so the output carries the same capacitance in both.

5.2 Results
-----------

``benches/thesis.py`` measures every arc of inv_1, xor2_1, xnor2_1 and gt1_1 settled, beside its static twin, at tt_027C and 0.4 V with an 8 ns slew and a 14 fF load. The figure thesis.delay_ratio is the greatest GLBB delay over the twin's delay over every arc. The following table gives the run ``benches/thesis.py --corner tt_027C --vdd 0.4`` on commit 973126a, with the model's ratio for inv_1 from the node model's VH and VL at 0.4 V (0.3652 V and 0.0046 V).

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - Measured ratio
     - Model's ratio
   * - inv_1, output fall
     - 1
     - 0.133
     - 0.106
   * - inv_1, output rise
     - 1
     - 0.089
     - 0.071
   * - xor2_1
     - 8
     - 0.460 to 0.747
     -
   * - xnor2_1
     - 8
     - 0.466 to 0.736
     -
   * - gt1_1
     - 4
     - 0.362 to 0.755
     -

thesis.delay_ratio is 0.755, from gt1_1's A rise to Y rise with B low, against the row's limit of 1.0. The two-stage cells gain less than inv_1, because their first stage's output moves against Y and its body is biased for the other edge. The model applies to the inverter only. It predicts 20% less than the measured ratio on both edges, since it takes a step input and a body held at its level, while the bench drives an 8 ns ramp whose edge kicks VB by 30 to 40 mV through the BBG's gates and the wiring from A to VB ("safebody design review", finding M4).

6. What the model leaves out
============================

The model leaves out the following currents, and says why for each.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Current
     - Reason
   * - Gate tunnelling and gate-induced drain leakage
     - The kit's cards set igcmod = 0, igbmod = 0 and agidl = 0, so ngspice computes none either.
   * - Deep nwell to substrate, and ring nwell to substrate
     - Magic extracts no diode for either well, so the extracted simulation carries none. Both junctions are reverse-biased by VB. The diode that "safebody architecture" plans for the junction, levels and history benches is not built yet.
   * - Impact ionisation
     - At tt and 125 C, VGS = VDS = 0.5 V and 0.45 V of forward body bias, ngspice gives the logic nfet 0.57 aA of impact-ionisation current against 293 nA in its source junction, in ``tests/test_model.py::test_impact_ionisation_is_a_millionth_of_the_junction_current_at_125c``.

The gate edge of each junction is ngspice's effective width of the instance. BSIM4 takes its own width for junctions, weffCJ. The model's junction current of the logic nfet at tt and 125 C and VBS = 0.35 V, 30.90 nA, lies 0.02% from ngspice's in ``tests/test_model.py::test_junction_current_meets_ngspice_at_125c_within_5_percent``.

7. Verification
===============

The following table gives the test or run that covers each part of the model.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Covered by
   * - Fit
     - ``tests/test_fit.py`` recovers n, VTH0, eta_D and eta_B to 1% from currents that the model generates, compares one swept point of each device with a fresh ngspice run within its fit's RMS error, and fails a garbled, missing or short sweep with the device and corner named.
   * - Junctions
     - ``tests/test_model.py`` compares the logic nfet's source junction at tt and 125 C and VBS = 0.35 V with ngspice's own junction current within 5%, and the temperature scaling with a hand evaluation.
   * - Closed form
     - ``tests/test_model.py`` holds equation 2.5's form to a hand calculation, the closed form to a fixed-point solution, and the 4 VT mark to levels just under and just over it.
   * - Node model
     - ``tests/test_model.py`` compares inv_1's VH at tt_027C with a settled transient of the extracted cell, and fails a solve that does not settle. ``tests/test_bbg.py`` compares the bench's operating point with that transient within 2 mV and tests the greatest-error pick with unequal errors in both orders.
   * - Delay ratio
     - ``tests/test_thesis.py`` holds the model's ratio to a hand calculation at A = 0 and to a numerical integral of equation 2.13 at A = 0.3, and the measured ratio of inv_1 to a second simulation with ngspice's own measures within 2%.
   * - Levels and ratio in sign-off
     - The benches bbg and thesis of ``signoff/safebody.toml``, which ``signoff run`` judges on every CI run.
