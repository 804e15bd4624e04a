..
   ==============================================================================
   direct_clock.rst  direct clock and wiring budget of the StrongARM
   ==============================================================================

Direct clock and wiring budget of strongarm_sky130
==================================================

1. Purpose
----------

The first cell of strongarm_sky130 drove its tail and reset switches from a two-inverter clock buffer and missed decision_time and energy after extraction, with 673.6 ps at ss_cold and 287.7 fJ at tt. This note records the second attempt at both rows. The CLK pin now drives the tail and the four reset switches directly, every net has a wiring budget, and the sizing reads the wiring of the drawn cell. Each figure names the run that made it. SIGNOFF_RUN below is ``signoff run signoff/strongarm_sky130.toml`` on the tree of commit COMMIT, with its output in a scratch folder.

2. Design
---------

The cell keeps the roles of the first cell without the clock buffer. The table gives the devices and the nets of their gates.

.. list-table::
   :header-rows: 1

   * - Role
     - Count
     - Gate
   * - tail
     - 1
     - CLK
   * - input
     - 2
     - INP, INN
   * - latch_n, latch_p
     - 2 each
     - the opposite latch output
   * - reset_integration, reset_latch
     - 2 each
     - CLK
   * - output_n, output_p
     - 2 each
     - a latch output

The equations change where the buffer stood. The decision time starts with the tail turn-on, the time from the 50 % point of the CLK edge until the tail's saturation current, square in its gate overdrive over a linear ramp, reaches the pair's current. The CLK pin capacitance is the charge that the pin takes in a cycle over the clock's high level. It sums the gate swing of the tail and the four resets, their gate-drain overlap charged again while the integration nodes and one latch output fall by the supply and the other dips by the PMOS threshold, the tail's overlap against the fall of the tail node, and the CLK wiring allowance. The energy counts that pin capacitance times the square of the supply, and adds the charge from VDD while the tail and the resets conduct together on both clock edges. That charge takes the least of the tail's, the four resets' and the pair's currents over the window between the NMOS threshold and the supply less the PMOS threshold.

The offset equation now takes the Pelgrom coefficient of each device from a table that the kit measurement fills for finger widths of 0.42 um to 2 um and lengths of 0.15 um to 0.30 um, from 100 pairs each, so each entry has a standard error of about 7 %. The table below gives some of its NMOS entries, from the quantities that ``make views`` measures on this machine. A coefficient taken from long pairs alone predicted 4.47 mV for the 20 um pair of section 6, where the extracted cell read 6.09 mV.

.. list-table::
   :header-rows: 1

   * - Finger width
     - L = 0.15 um
     - L = 0.25 um
   * - 1.0 um
     - 11.2 mV um
     - 8.4 mV um
   * - 2.0 um
     - 8.1 mV um
     - 6.4 mV um

3. Sizing
---------

The size step reads two committed files of the cell beside its sizes. ``design/strongarm_sky130/wiring.tcl`` holds the extracted wiring of each net, written by ``make wiring`` after a layout build, and the greater of a pair's two nets is the allowance of its node. ``design/strongarm_sky130/corrections.tcl`` holds the ratio of simulated to predicted figure for decision time at ss_cold, energy at tt and noise at ff_hot, each rounded to two significant digits and naming its run. A missing file is reported by the size step, the wiring budget then stands in for the wiring and the equations stand uncorrected.

The search takes, among the candidates whose CLK pin is at most 20 fF, the least energy at tt of those that meet every design point (decision time 510 ps at ss_cold, energy 207 fJ at tt, noise 0.47 mV at ff_hot and offset 4.5 mV). When none meets them all, the candidate that uses the least of the room between design point and limit wins, scored by the largest share over the four rows. The energy row is held to its design point with the others, because with the other three held and energy free the search picked a 20 um pair at 0.25 um that was predicted at 294 fJ. No candidate meets all four design points on this kit, so the cell is the least-share candidate. The sizes and the predicted figures are given below, from the committed corrections and wiring.

.. list-table::
   :header-rows: 1

   * - Role
     - W
     - L
     - nf
   * - input
     - 16.00 um
     - 0.18 um
     - 8
   * - tail
     - 3.50 um
     - 0.15 um
     - 2
   * - latch_n, latch_p
     - 2.00 um
     - 0.15 um
     - 2
   * - reset_integration, reset_latch
     - 0.50 um
     - 0.15 um
     - 1
   * - output_n, output_p
     - 0.67 um, 1.34 um
     - 0.15 um
     - 1

The size step predicts 552 ps at ss_cold, 232 fJ at tt, 0.512 mV of noise and 5.25 mV of offset at ff_hot, and a CLK pin of 10.5 fF at tt. With the tail halved it predicts 732 ps at ss_cold.

4. Layout
---------

The Magic generator was redrawn without the buffer. CLK enters on metal4 on the axis at the reset switches' metal2 clock line, runs down the axis to the tail and forks there in metal1 to the tail's two gate contacts. The tail's drain is its middle strip on the axis and rises straight into the input rows. The input strips are contacted over the lower part of each finger where they carry the tail and over the upper part where they carry a drain, so that neighbouring strips do not face each other along the finger. The integration nodes cross between the rows as mirror images, each node passing over the other once, with metal1 and metal2 screens that show each side of the axis the same node at both heights. One p-tap ring closes round the whole cell and the n-tap ring round the PMOS core, and the internal nets carry labels with their names, so that the extraction and ``compsize wiring`` name them. The cell is 9.32 um by 15.79 um, 147.2 um2, against 9.13 um by 21.28 um before.

The wiring of each net against its budget is given below, from ``make wiring`` on the layout of the sizes above. Only the outputs meet their budget. The integration nodes and latch outputs each carry about 1 fF more than budgeted, which costs about 11 fJ at tt against the budget.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Budget
   * - integration_p, integration_n
     - 2.501 fF, 2.497 fF
     - 1.5 fF
   * - latch_p, latch_n
     - 2.594 fF, 2.590 fF
     - 1.5 fF
   * - tail
     - 3.061 fF
     - 2.0 fF
   * - CLK
     - 3.728 fF
     - 3.0 fF
   * - OUTP, OUTN
     - 0.574 fF each
     - 1.0 fF

``make check-layout`` on the same layout passes every line. The common centroid offset is 0, the integration nodes differ by 0.050 % and the latch outputs by 0.105 %, and CLK couples unequally by 0.05 % to the integration nodes, 0.38 % to the latch outputs, 0.46 % to INP and INN and 0 to the outputs. Before the screens of the crossing, the clock line over the reset switches coupled 9.8 % more to one integration node than to the other at these sizes, because Magic's extraction reaches 8 um and one node's crossing lay just inside that reach and the other's just outside.

5. Results after extraction
---------------------------

RESULTS

6. Record of the attempt
------------------------

RECORD

7. Edge rate and the overlap term
---------------------------------

EDGES

8. Not run and open points
--------------------------

OPEN
