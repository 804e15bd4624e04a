..
   ==============================================================================
   direct_clock.rst  direct clock and wiring budget of the StrongARM
   ==============================================================================

Direct clock and wiring budget of strongarm_sky130
==================================================

1. Purpose
----------

The first cell of strongarm_sky130 drove its tail and reset switches from a two-inverter clock buffer and missed decision_time and energy after extraction, with 686.2 ps at ss_cold and 295.5 fJ at tt in its last run. This note records the second attempt at both rows. The CLK pin now drives the tail and the four reset switches directly, every net has a wiring budget, and the sizing reads the wiring of the drawn cell. Each figure names the run that made it. A sign-off run below is ``signoff run signoff/strongarm_sky130.toml`` from the project's root, with its output in a scratch folder, and is named by the tree it judged.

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

The search takes, among the candidates whose CLK pin is at most 20 fF, the least energy at tt of those that meet every design point (decision time 510 ps at ss_cold, energy 207 fJ at tt, noise 0.47 mV at ff_hot and offset 4.5 mV). When none meets them all, the candidate that uses the least of the room between design point and limit wins, scored by the largest share over the four rows. The energy row is held to its design point with the others, because with the other three held and energy free the search picked a 20 um pair at 0.25 um that was predicted at 294 fJ. No candidate meets all four design points on this kit, so the cell is the least-share candidate.

The noise entry of the corrections is 0.58, the mean of three runs of the noise bench at ff_hot on the extracted cell of commit 554b4e2, which has the sizes below. The entries of decision time and energy, 0.88 and 1.04, come from a run by hand of the schematic of a 16 um pair with the wiring budget as grounded capacitors. The same extracted cell gives 0.93 and 0.97 for them, and with those the search moves to a 16 um pair at 0.18 um, whose extracted cell read 0.6532 mV of noise at ff_hot (section 6). The entries stay as they are until the model correction of the next step, which takes the noise factor from 4 x 576 decisions.

The sizes are given below.

.. list-table::
   :header-rows: 1

   * - Role
     - W
     - L
     - nf
   * - input
     - 12.00 um
     - 0.25 um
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

The size step predicts 559 ps at ss_cold, 237 fJ at tt, 0.513 mV of noise and 5.22 mV of offset at ff_hot, and a CLK pin of 10.4 fF at tt. With the tail halved it predicts 717 ps at ss_cold.

4. Layout
---------

The Magic generator was redrawn without the buffer. CLK enters on metal4 on the axis at the reset switches' metal2 clock line, runs down the axis to the tail and forks there in metal1 to the tail's two gate contacts. The tail's drain is its middle strip on the axis and rises straight into the input rows. The input strips are contacted over the lower part of each finger where they carry the tail and over the upper part where they carry a drain, so that neighbouring strips do not face each other along the finger. The integration nodes cross between the rows as mirror images, each node passing over the other once, with metal1 and metal2 screens that show each side of the axis the same node at both heights. One p-tap ring closes round the whole cell and the n-tap ring round the PMOS core, and the internal nets carry labels with their names, so that the extraction and ``compsize wiring`` name them. The cell is 9.44 um by 14.79 um, 139.6 um2, against 9.13 um by 21.28 um before.

The wiring of each net against its budget is given below, from ``make wiring`` on the layout of the sizes above. Only the outputs meet their budget. The integration nodes and latch outputs each carry about 1 fF more than budgeted, which costs about 11 fJ at tt against the budget.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Budget
   * - integration_p, integration_n
     - 2.411 fF, 2.407 fF
     - 1.5 fF
   * - latch_p, latch_n
     - 2.618 fF, 2.614 fF
     - 1.5 fF
   * - tail
     - 2.928 fF
     - 2.0 fF
   * - CLK
     - 3.647 fF
     - 3.0 fF
   * - OUTP, OUTN
     - 0.573 fF each
     - 1.0 fF

``make check-layout`` on the same layout passes every line. The common centroid offset is 0, the integration nodes differ by 0.05 % and the latch outputs by 0.100 %, and CLK couples unequally by 0.02 % to the integration nodes, 0.60 % to the latch outputs, 0.47 % to INP and INN and 0 to the outputs. Before the screens of the crossing, the clock line over the reset switches coupled 9.8 % more to one integration node than to the other with a 16 um pair, because Magic's extraction reaches 8 um and one node's crossing lay just inside that reach and the other's just outside.

5. Results after extraction
---------------------------

The figures below were measured on the extracted cell of the sizes and layout of sections 3 and 4 by the sign-off run of the tree committed with this note, called the final run below. DRC and LVS pass, and every binding row is met. The table gives each row at each corner, with the design point of each deterministic row after extraction. Every row but kickback is measured with ideal sources at INP and INN and with 50 ps edges at the CLK pin. Kickback is measured with 1 kOhm in series with each input and a 1 mV input. Runs by hand of the delay and kickback benches on the same extracted cell, outside CI, show that kickback grows with the input difference, and that at ss_cold decision time fails its limit when each input is driven through 1 kOhm, or when the CLK pin is driven by sky130_fd_sc_hd__clkbuf_4 or sky130_fd_sc_hd__clkbuf_2.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Design point after extraction
   * - decision time
     - 335.3 ps
     - 585.4 ps
     - 255.1 ps
     - 600 ps
     - 540 ps
   * - energy
     - 220.9 fJ
     -
     -
     - 250 fJ
     - 225 fJ
   * - noise
     - 0.424 mV
     - 0.398 mV
     - 0.521 mV
     - 0.6 mV
     - 0.50 mV
   * - offset sigma
     - 4.26 mV
     - 4.19 mV
     - 4.34 mV
     - 6 mV
     - 4.5 mV
   * - systematic offset
     - -0.214 mV
     - -0.175 mV
     - -0.253 mV
     - 0.3 mV in magnitude
     -
   * - supply trip shift
     - 0.031 mV
     - 0.031 mV
     - 0.031 mV
     - 1 mV
     -
   * - kickback, stretch row
     - 12.8 mV
     - 6.9 mV
     - 25.2 mV
     - 5 mV
     -

Decision time meets its limit and misses the design point of 540 ps after extraction by 45 ps. Energy meets both. The noise at ff_hot lies over its 0.50 mV aim in this run.

The CLK pin capacitance at tt is 11.27 fF from the energy deck of the final run, the charge that the CLK source delivered per cycle over the clock's high level. The equation gives 10.43 fF from the gates, 3.5 um x 1.258 fF/um for the tail and 2 x 1.098 fF/um x (0.5 + 0.5) um for the resets, 6.60 fF in all, from 0.19 fF of overlap and from the 3.65 fF of CLK wiring. The simulated pin is 8 % above the hand sum, which takes the overlap from cgdo alone and leaves out the fringe of the gates. Both are within the 20 fF bound. The deck gives the clock's share of the energy as 36.5 fJ.

The half_tail fault halves the tail to 1.76 um. The size step predicts 717 ps at ss_cold for it, and the fault's run in the final sign-off measured 711.65 ps, so the fault now fails decision_time while the cell with its full tail meets it.

6. Record of the attempt
------------------------

The sizing and the layout went through five sign-off runs in this step, each on the extracted cell of the tree named. The last two share the sizes of 554b4e2, and the final run's layout adds the screens at the integration crossing. The table gives their sizes and the rows that decided them. Each noise figure is one run of 576 decisions at ff_hot, and each offset figure is the sigma of the 30 fixed-seed samples at its worst corner.

.. list-table::
   :header-rows: 1

   * - Tree
     - Pair
     - Tail, latch, resets
     - Decision time at ss_cold
     - Energy at tt
     - Noise at ff_hot
     - Offset
   * - b032479
     - 20.04 um by 0.15 um, nf 12
     - 3.5 um, 1.5 um, 0.5 um
     - 514.8 ps
     - 250.15 fJ
     - 0.4906 mV
     - 6.09 mV
   * - 554b4e2
     - 12 um by 0.25 um, nf 8
     - 3.5 um, 2 um, 0.5 um
     - 585.9 ps
     - 220.14 fJ
     - 0.5852 mV
     - 4.34 mV
   * - 1b9285a
     - 16 um by 0.18 um, nf 8
     - 3.5 um, 2 um, 0.5 um
     - 533.8 ps
     - 236.37 fJ
     - 0.6532 mV
     - 5.86 mV
   * - 1b9285a with its corrections
     - 16 um by 0.15 um, nf 8
     - 2.5 um, 2 um, 1 um
     - 570.7 ps
     - 241.73 fJ
     - 0.4482 mV
     - 6.88 mV
   * - the final run
     - 12 um by 0.25 um, nf 8
     - 3.5 um, 2 um, 0.5 um
     - 585.4 ps
     - 220.89 fJ
     - 0.5209 mV
     - 4.34 mV

The first run sized with a Pelgrom coefficient from long pairs and a 1.5 um latch of 0.75 um fingers, and its offset showed both to be optimistic. The table of section 2 followed from it. The third and fourth runs followed from corrections taken from the run before each, and each failed a row that the cell of 554b4e2 met, the third on noise and the fourth on offset. The noise bench's figure scattered from 0.43 mV to 0.59 mV in three runs on one netlist, well beyond its stated 7 % standard error, so a single run cannot rank two designs whose noise lies within 15 % of each other. The offset figure is a fixed set of 30 draws for each netlist and moves with the device count and order, so it ranks designs only through the model.

Decision time at ss_cold is set by the input pair, which sits near its threshold at the 0.90 V common mode. The equations split the 635 ps that they give the final sizes, before correction, into 10 ps of tail turn-on, 115 ps of integration, 212 ps of handover, 158 ps of regeneration and 140 ps for the latch's fall and the output inverter. Energy at tt is set by the integration nodes (66 fJ), the latch outputs (51 fJ), the pair's refill (55 fJ), the clock load (34 fJ) and the outputs (22 fJ), before the correction of 1.04. The wiring over budget adds about 11 fJ and 20 ps, and the pair's refill, which the plan's budget does not list, is the largest share after the integration nodes. A 12 um pair at 0.25 um holds the offset under its limit with the least energy of the runs, and it pays for it with the slowest decision time of the five.

7. Edge rate and the overlap term
---------------------------------

The energy deck of the final run at tt was run again by hand on the same extracted netlist, once as it stands with 50 ps edges and once with the CLK source's edges set to 10 ps, in folders of their own. The table gives the energy and its two parts.

.. list-table::
   :header-rows: 1

   * - CLK edges
     - Energy
     - From VDD
     - Through the CLK pin
     - CLK pin capacitance
   * - 50 ps
     - 220.89 fJ
     - 184.36 fJ
     - 36.53 fJ
     - 11.27 fF
   * - 10 ps
     - 232.43 fJ
     - 185.83 fJ
     - 46.60 fJ
     - 14.38 fF

The overlap term of the energy equation gives 0.23 fJ at tt with 50 ps edges and 0.05 fJ with 10 ps edges, because the window between the NMOS threshold of 0.78 V and the supply less the PMOS threshold of 0.66 V is only 0.37 V wide. The runs draw 1.47 fJ more from VDD with the faster edges, not 0.19 fJ less, so the overlap charge lies below what this comparison can resolve, and far below the 9 fJ that the plan's review estimated. The faster edges also raise the charge counted through the CLK pin by 10 fJ, because the counting of delivered charge only takes up the current that rings after each fast edge as the kicked integration nodes and latch outputs settle. The term stays in the equation at its small value.

8. Not run and open points
--------------------------

The points below were not run in this step or stay open.

* Only the outputs meet their wiring budget. The integration nodes and latch outputs carry about 1 fF each more than budgeted, tail 0.9 fF and CLK 0.6 fF. The remaining capacitance of the latch outputs lies in the gate poly outside the channels and in their coupling to VDD over the n-well.
* The noise figure at ff_hot scatters between runs by more than its standard error, and a run of CI can read over 0.6 mV on this cell. The mean of the three runs on the netlist of 554b4e2 is 0.513 mV.
* The offset sigma of 4.34 mV after extraction lies under the model's 5.22 mV, because the 30 fixed-seed draws of this netlist are favourable. Another device order draws another set.
* The corrections of decision time and energy come from a schematic run, not from the extracted cell (section 3). The search is sensitive to them, and the noise equation does not follow the rise of noise with the pair's length that the runs of section 6 show.
* The systematic offset of the extracted cell is 0.253 mV at ff_hot, near its 0.3 mV limit, while the schematic of the 20 um sizing read 0.019 mV at tt. The offset bench resolves 0.039 mV, and the runs of b032479 and 554b4e2 read the same three values as the final run.
* Kickback, a stretch row, is missed at every corner.
* The p-tap strip between the NMOS and PMOS cores was removed, and the p-tap ring closes round the whole cell. The input strips are contacted over part of each finger, which adds source and drain resistance that the extraction, capacitance only, does not see.
* The crossings of section 2 of the specification, the 300-sample offset study, the supply mismatch study, the common-mode study and the datasheet were not run. SG13G2 and the preamplifier cells are not built.
