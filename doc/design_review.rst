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
     - The delay bench at ss_cold in ``signoff run`` (step 1). The sizing tests belong to step 4, and the tracking crossing to step 6.
   * - 2
     - Transient noise left out the latch and reset noise.
     - high
     - At a frozen start of evaluation the latch devices conduct nothing, so a per-device source sized there is zero, and a cell with 0.65 mV of total noise would read 0.59 mV.
     - Every device gets a noise source whenever it conducts, tied to ``.noise`` by three static checks and a latch-only run.
     - Step 2. Until then the input_noise row has no bench and stands open in ``signoff/pending``.
   * - 3
     - A systematic offset after extraction voids the decision-time row.
     - high
     - One femtofarad more on one integration node moves the trip point by 8 mV to 16 mV, so a 1 mV test input decides wrongly and decision_time has no figure.
     - The layout is mirror-symmetric with the clock buffer on the axis, and the offset bench reports the trip point of the nominal extracted cell. The project row systematic_offset holds it to 0.3 mV at every corner.
     - The systematic_offset row in ``signoff run`` (step 1). The balance check of the layout and its planted case belong to step 3.
   * - 4
     - CI could not end within 60 minutes.
     - high
     - Each SKY130 ngspice start spends about 5.5 s loading models, and the offset row alone starts 90 runs per cell.
     - Costs are counted in starts and cycles, decision benches use a coarser step where a test shows the figure unchanged, and CI prints the wall time of each part.
     - ``.ci/run`` prints the time of each part, and the note on the first sign-off run records the measured cost (step 1).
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
     - Step 3 (the half_tail fault). It stands open in ``signoff/pending``.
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
     - The energy equation counts the clock buffer, the tail and reset gates, the refill of the pair's channels and tail node, and the CLK pin as its driver pays it.
     - The energy row at tt in ``signoff run`` (step 1). The sizing report belongs to step 4.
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
     - Step 3 (the half_tail fault) and step 4 (the prediction in the sizing report).
