..
   ==============================================================================
   design_review.rst  review table of the comparator project
   ==============================================================================

Design review of the comparator project
=======================================

1. Purpose
----------

This table carries the faults that the review of the project plan found, each restated for this project, with the case that shows it, its severity, the fix that the project carries and the test or run that covers it. A fault whose test belongs to a later step of the work says so. Cases from the second review of the plan are entered after the ten original faults.

2. Faults of the plan
---------------------

The ten faults of the first review are listed in the table below. A cover that names a later step is not yet in force.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - No.
     - Fault
     - Severity
     - Failing case
     - Fix carried by the project
     - Covered by
   * - 1
     - Figures and sizing order ignored the input common mode.
     - high
     - With the common mode following the ss_cold supply to 0.81 V, the input pair sat at its threshold and the first cell took 683 ps from the CLK pin. A wider tail barely helped.
     - The benches hold the common mode at 0.90 V from a clean reference at every corner, and time is taken from the CLK pin. The sizing first sets the pair from its ss_cold current at that common mode.
     - The delay bench at ss_cold in ``signoff run``, where the direct-clocked cell meets the row at 585.4 ps after extraction, as the note on the direct clock records. The sizing tests belong to step 4, and the tracking crossing to step 6.
   * - 2
     - Transient noise left out the latch and reset noise.
     - high
     - At a frozen start of evaluation the latch devices conduct nothing, so a per-device source sized there is zero, and a cell with 0.65 mV of total noise would read 0.59 mV.
     - Every MOSFET of the netlist that the noise bench is given carries a channel-noise source whose conductance follows its overdrives at both channel ends, calibrated in saturation from ``.noise`` and as a switch from its conductance at three static cases. A device that conducts in a static case without a source fails the run. Three static checks and a latch-only run tie the sources to ``.noise``, to kT/C and to the model.
     - ``noise-2.1`` to ``noise-2.6`` (a source at every device of a schematic and of an extracted netlist), ``noise-3.1`` to ``noise-3.3`` (calibration, and a conducting device without a source that fails), ``noise-4.1`` to ``noise-4.3`` (the three static checks), ``noise-4.4`` to ``noise-4.6`` (planted sources off by a factor of 2, by a square root and by a two-sided density, each failing every check), ``noise-5.1`` and ``noise-5.2`` (latch and reset sources alone against the model's latch term) in ``tests/noise.test``, and the input_noise row of ``signoff run`` at every corner on the extracted cell.
   * - 3
     - A systematic offset after extraction voids the decision-time row.
     - high
     - One femtofarad more on one integration node moves the trip point by 8 mV to 16 mV, so a 1 mV test input decides wrongly and decision_time has no figure.
     - The layout is mirror-symmetric with the CLK route on the axis, and the offset bench reports the trip point of the nominal extracted cell. The project row systematic_offset holds it to 0.3 mV at every corner. The layout check holds the capacitances of the two integration nodes within 0.3 % and of the two latch outputs within 1 %, wiring and junctions counted, and the clock's coupling to the two nodes of each pair within 1 %.
     - The systematic_offset row in ``signoff run`` (step 1). The balance lines of ``make check-layout``, which CI runs, and in ``tests/layout.test`` the planted cases ``layout-2.7`` to ``layout-2.10`` (extra diffusion, and wire just past and just inside the bound on either node) and ``layout-3.1`` to ``layout-3.15`` (latch outputs and clock couplings just past the bound in both orders and just inside it), with ``layout-5.1``, a hand sum of one node.
   * - 4
     - CI could not end within 60 minutes.
     - high
     - Each SKY130 ngspice start spends about 5.5 s loading models, and the offset row alone starts 90 runs per cell.
     - Costs are counted in starts and cycles, decision benches use a coarser step where a test shows the figure unchanged, and CI prints the wall time of each part.
     - ``.ci/run`` prints the time of each part and ``bin/compsize costs`` prints the starts and seconds of each bench and corner. The note on the first sign-off run records the measured cost, 103 starts and 12.5 CPU minutes of benches (step 1).
   * - 5
     - The datasheet could never pass the rebuilt check.
     - high
     - ``report.json`` exists only after a sign-off run, and a datasheet that names its commit can never equal a rebuilt one.
     - The datasheet is written after a sign-off run and is not among the rebuilt views.
     - Step 4 (the datasheet suite).
   * - 6
     - A half_tail patch on a value breaks at the next re-sizing.
     - medium
     - A hunk that replaces a tail width of 3.20 um no longer applies once the search writes 3.36 um, and the fault's build crashes.
     - The fault patches the sizing procedure with context lines that hold no values, and its build regenerates every view.
     - ``faults-2.1`` to ``faults-2.4`` in ``tests/faults.test`` apply every planted patch, ``tests/faults/half_tail.patch`` among them, to a fresh copy of the tracked files with no fuzz, and ``faults-3.1`` shows that the patched size step writes half the tail. The half_tail entry of ``signoff run`` regenerates sizes, views and layout from the patch.
   * - 7
     - Model correction made the sizes impossible to rebuild.
     - high
     - Factors taken from transient noise change from run to run, so the sizes changed between builds.
     - Corrections are a committed file written outside CI and rounded to two significant digits. The size step reads only committed files and the kit's models.
     - Step 4 (a rebuild equals the committed sizes). In step 1 the rebuilt check of ``signoff run`` already holds the committed sizes equal to a rebuild.
   * - 8
     - The energy budget gave the clock path a quarter of what it draws.
     - medium
     - The first cell drew 72 fJ at tt in its clock buffer, tail gate and reset gates against 20 fJ budgeted.
     - The CLK pin drives the tail and reset gates directly. The energy equation counts the CLK pin as its driver pays it, from the gates of the tail and resets, their gate-drain overlap and the CLK wiring, together with the refill of the pair's channels and tail node and the overlap of tail and resets on the clock edges. The sizing holds the CLK pin within 20 fF.
     - The energy row at tt in ``signoff run``, where the direct-clocked cell meets it at 220.9 fJ after extraction, and ``equations-4.3``, ``equations-9.1`` and ``equations-9.3`` in ``tests/equations.test`` (the CLK pin, the energy and its overlap term against hand sums). The sizing report belongs to step 4.
   * - 9
     - The offset and noise margins lay inside their measurement error.
     - medium
     - A sigma from 30 samples has 13 % standard error, so a true 4.8 mV fails the 6 mV row about one time in eight.
     - The offset design point is 4.5 mV and the noise design point 0.50 mV after extraction.
     - Step 4 (characterisation from 300 pairs and the 300-sample study).
   * - 10
     - The half_tail fault would not fail at the planned design point.
     - high
     - Halving the tail of the first cell added only 24 ps to 90 ps at ss_cold, less than the margin to the limit.
     - The sizing step predicts the ss_cold decision time with the tail halved and prints it.
     - The size step's line for the tail halved, and the half_tail entry of ``signoff run``. The direct-clocked cell meets decision_time with its full tail, 585.4 ps at ss_cold, and fails it with half the tail, 711.65 ps against 717 ps predicted, as the note on the direct clock records. The prediction in the sizing report belongs to step 4.

3. Cases from the second review of the plan
-------------------------------------------

The second review of the plan found three cases in its benches and energy count. Each is listed below with what was run to settle it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - No.
     - Fault
     - Severity
     - Failing case
     - Fix carried by the project
     - Covered by
   * - 11
     - A decision time taken at the first 50 % crossing of the output that must rise accepts a late or wrong decision.
     - high
     - Both latch outputs precharge high, so both output inverters start low. In a cell whose latch outputs fall far together, both outputs rise through half the supply and the losing one returns low much later. In a run of the delay bench at tt on a deliberately skewed copy of the cell, ``tests/cases/benches/glitch.spice``, the winning output crossed half the supply 313 ps after the CLK edge and the losing output fell back only at 1012 ps.
     - The delay bench times the last entry into the final state, with the correct output above half the supply and the other below it, and prints no figure when any cycle ends in the wrong state.
     - ``benches-5.2``, ``benches-5.3`` and ``benches-5.4`` in ``tests/benches.test``. The last runs the skewed copy ``tests/cases/benches/glitch.spice`` and expects the figure at the losing output's return.
   * - 12
     - The supply row on the nominal cell cannot show the trip shift of a cell with mismatch.
     - high
     - The nominal extracted cell is mirror-symmetric, so ripple moves both halves alike and the seven trip points stay together. The schematic of the first sizing read 0.016 mV at every corner, the resolution of the search.
     - Every sample of the supply mismatch study must hold the trip shift to 1 mV at all three corners before the cell is released, and a failing sample is mended or listed.
     - Not built yet. The study belongs to step 6 and stands open in ``signoff/pending``.
   * - 13
     - The energy bench counts the energy drawn through the CLK source as zero.
     - medium
     - The CLK pin drives only inverter gates, so the charge that enters on the rising edge returns on the falling edge and the net integral of the source current is zero. A real clock driver pays that charge from its supply every cycle.
     - The energy bench integrates only the current that the CLK source delivers into the pin, multiplies it by the clock's high level and adds it to the energy drawn from VDD.
     - ``benches-5.5`` compares the charge drawn through the CLK pin with a hand sum of the gate and overlap charge of the tail and reset switches, 17.67 fC per cycle, within 15 %, which separates it from both edges counted and from the net integral.

4. Cases from the review of the direct clock and the wiring budget
------------------------------------------------------------------

The review of the direct clock and the wiring budget continues the numbering. Its five cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - No.
     - Fault
     - Severity
     - Failing case
     - Fix carried by the project
     - Covered by
   * - 14
     - The energy bench of the plan integrated the net CLK charge, and the 20 fF pin bound counted gates only.
     - high
     - A gate load returns its charge on the falling edge, so a net integral reads a 45 fJ clock share as about zero, and a cell at 215 fJ from VDD with a 20 fF clock load would pass. A 20 fF gate load with 3 fF of CLK wiring is a 23 fF pin that nothing reports.
     - The energy bench counts only the charge delivered into the CLK pin, at the clock's high level, and prints the clock's share and the CLK pin capacitance, the delivered charge per cycle over the high level. The equation of the pin sums the gates of the tail and resets, their gate-drain overlap and the CLK wiring allowance, and the sizing holds it within 20 fF.
     - ``benches-7.1`` to ``benches-7.4`` in ``tests/benches.test`` (a bare 10 fF capacitor on CLK reads 32.4 fJ and 10 fF within 5 %, 20 fF reads 64.8 fJ, a capacitor on VDD gives no clock share, and a deck without the pin figure fails), ``benches-5.5`` (the CLK charge of the test netlist against a hand sum of its gate and overlap charge), ``equations-4.3`` (the pin equation against a hand sum) and ``equations-14.10`` and ``equations-14.11`` (the 20 fF bound in the search). The note on the direct clock gives the extracted cell's pin capacitance beside the equation's.
   * - 15
     - A 1 % balance bound allowed about three times the 0.3 mV systematic offset budget.
     - high
     - An imbalance e between the integration nodes gives an offset of e over g_m/I_D, so 1 % gives 1.0 mV at 10 per volt. One more drain strip on one node adds about 2 % and is invisible to a comparison of wiring alone.
     - The layout check holds the integration nodes to 0.3 %, counting the junction area and perimeter of every device terminal on the node with the extracted wiring, and the latch outputs to 1 %.
     - ``layout-2.7`` (0.2 um of extra diffusion on integration_p), ``layout-2.8`` and ``layout-2.9`` (wire just past 0.3 % on either node), ``layout-2.10`` (wire just inside) and ``layout-5.1`` (the integration_p figure against a hand sum) in ``tests/layout.test``, and the balance lines of ``make check-layout`` in CI.
   * - 16
     - The CI budget still rested on a start cost of 5.5 s.
     - medium
     - Step 1 measured under 2 s a start, but 10.9 CPU minutes for offset, so a noise bench could cost 8 minutes rather than 6 and CI could reach 64 minutes.
     - The noise bench was timed before it entered CI, and CI prints the time of each part and the starts and seconds of each bench.
     - The noise issue's timing in the note on transient noise, and the costs table that ``.ci/run`` prints after every sign-off run.
   * - 17
     - The tracking common-mode crossing was planned as a lasting miss, which would block every release.
     - medium
     - At ss, 1.62 V and -40 °C with the common mode at 0.81 V, the direct-clocked cell took 704 ps, and no sizing step aimed at that case.
     - The common mode comes from a clean reference at 0.90 V, so the case is a datasheet study of the decision time against the input common mode, which gives the lowest common mode that still meets 600 ps at ss_cold.
     - Step 4 (the datasheet's common-mode study). It is not built yet.
   * - 18
     - The energy model had no term for the tail and the reset switches conducting together on each clock edge.
     - low
     - With a 50 ps edge both conduct for about 25 ps on each edge at tt, and about 100 uA over those windows would be about 9 fJ a cycle.
     - The energy equation adds the charge drawn while the tail and the resets conduct together on both edges, with the least of the tail's, the resets' and the pair's currents over the window.
     - ``equations-9.2`` and ``equations-9.3`` (the term against hand integrals at tt and ff_hot, and zero where the thresholds fill the supply). The comparison of energy runs with 50 ps and 10 ps edges, run once outside CI, is in the note on the direct clock.
