..
   ==============================================================================
   first_signoff.rst  figures and cost of the first sign-off run
   ==============================================================================

First sign-off of strongarm_sky130
==================================

1. Runs
-------

The figures below come from two runs of commit 8fcbf00. The first is ``.ci/run`` on a clean clone with an empty HOME, on a machine where ``nproc`` reports 8. Its ``signoff run signoff/strongarm_sky130.toml`` ended in SIGNOFF OPEN, with DRC, LVS, extraction and the rebuilt views passing. The clone had no locked folder beside it, so its lock check was not applicable. The second is ``signoff run signoff/strongarm_sky130.toml`` in the project's own folder, where the lock check also ran. The schematic-level figures come from ``make`` on the same commit.

2. Design
---------

The first sizing pass chose the sizes in the table below. The sizing searched 960 candidates and kept the one whose worst row used the least of the room between its design point and its limit. The equations add the wiring that the compact layout showed on each node, because the layout's wiring decides both unmet rows.

.. list-table::
   :header-rows: 1

   * - Role
     - W (um)
     - L (um)
     - Fingers
   * - input
     - 16.00
     - 0.15
     - 8
   * - tail
     - 4.00
     - 0.15
     - 2
   * - latch_n, latch_p
     - 2.00
     - 0.15
     - 2
   * - reset_integration
     - 1.00
     - 0.15
     - 1
   * - reset_latch
     - 0.50
     - 0.15
     - 1
   * - clock_first_n, clock_first_p
     - 0.42, 0.82
     - 0.15
     - 1
   * - clock_second_n, clock_second_p
     - 1.24, 2.46
     - 0.15
     - 2
   * - output_n, output_p
     - 0.70, 1.40
     - 0.15
     - 1

The layout measures 9.13 um by 21.28 um, 198.56 um\ :sup:`2` as ``signoff`` reports it.

3. Figures after extraction
---------------------------

The table gives each row of the specification as ``signoff`` measured it on the extracted cell in the clean-clone run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - decision_time
     - 600 ps
     - 393.0 ps
     - 673.6 ps
     - 296.1 ps
     - missed at ss_cold
   * - energy_per_comparison
     - 250 fJ
     - 287.7 fJ
     - not run
     - not run
     - missed
   * - offset_sigma, 30 samples
     - 6 mV
     - 4.84 mV
     - 4.77 mV
     - 4.90 mV
     - met
   * - supply_trip_shift
     - 1 mV
     - 0.031 mV
     - 0.031 mV
     - 0.031 mV
     - met
   * - systematic_offset, nominal cell
     - 0.3 mV
     - 0.097 mV
     - 0.097 mV
     - 0.097 mV
     - met
   * - kickback, stretch
     - 5 mV
     - 7.3 mV
     - 4.7 mV
     - 16.6 mV
     - missed, gates nothing
   * - input_noise
     - 0.6 mV
     - no bench
     - no bench
     - no bench
     - open until the noise bench exists

The offset bench finds the trip point with a resolution of 0.039 mV, so the systematic offset and the supply trip shift are given to that step. The three systematic offsets fall in the same step of the search.

4. Predicted against simulated
------------------------------

The table compares the equations with the schematic-level runs of ``make`` and with the extracted cell. The schematic prediction leaves the wiring out, and the prediction for the drawn cell adds the wiring allowance of the equations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic predicted
     - Schematic simulated
     - Drawn predicted
     - Extracted
   * - decision_time
     - tt
     - 298.5 ps
     - 339.2 ps
     - 375.2 ps
     - 393.0 ps
   * - decision_time
     - ss_cold
     - 523.3 ps
     - 539.1 ps
     - 667.3 ps
     - 673.6 ps
   * - decision_time
     - ff_hot
     - 220.3 ps
     - 260.8 ps
     - 273.6 ps
     - 296.1 ps
   * - energy
     - tt
     - 224.6 fJ
     - 235.4 fJ
     - 278.4 fJ
     - 287.7 fJ
   * - offset_sigma
     - ff_hot
     - 4.82 mV
     - not run
     - 4.82 mV
     - 4.90 mV
   * - kickback
     - ff_hot
     - 94.7 mV
     - 21.1 mV
     - 72.6 mV
     - 16.6 mV

The kickback equation overstates the simulated figure by a factor of four to seven, because it takes the whole drain swing as if it reached the source at once. It is the weakest equation of the first pass, and the model correction of a later step must replace it. The schematic netlist carries the kit's diffusion resistance terms, which the extracted netlist lacks. This slows the schematic against the extracted devices alone.

5. Unmet rows
-------------

Both unmet rows are set by the same trade. At ss_cold the input common mode of 0.90 V leaves the input pair near its threshold, so the winning latch output falls slowly through the latch NMOS, the input device and the tail, and the output inverter switches late. A wider pair speeds this fall, but it adds integration-node capacitance and channel charge, which are drawn again in every cycle. The compact layout adds about 29 fF of wiring in all, about 2.8 fF on each integration node and on each latch output and 4.4 fF on the internal clock. Runs of the layout work on an earlier candidate with a 14 um pair, changing the wiring of one net at a time, put the cost of each femtofarad on a latch output at about 19 ps at ss_cold and 3 fJ at tt, and of each on the internal clock at about 8 ps and 4 fJ.

Hand runs of the delay and energy benches on five variants of the schematic, with that wiring added as grounded capacitors, gave 595 ps at ss_cold with 262 fJ at tt at best, and none met both limits. The extracted cell adds coupling between nets on top. The rows therefore stand open in ``signoff/pending`` with their measured figures. This is the first attempt of three that the specification asks before a row can be called out of reach.

6. Cost of the sign-off run
---------------------------

``bin/compsize costs`` read the run folders of the clean-clone run. The table gives ngspice starts and the seconds of each run, summed per bench and corner, with eight runs side by side.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Starts
     - Seconds
   * - offset
     - tt
     - 31
     - 228.8
   * - offset
     - ss_cold
     - 31
     - 224.0
   * - offset
     - ff_hot
     - 31
     - 202.6
   * - supply
     - tt, ss_cold, ff_hot
     - 3
     - 82.2
   * - delay
     - tt, ss_cold, ff_hot
     - 3
     - 5.1
   * - kickback
     - tt, ss_cold, ff_hot
     - 3
     - 4.0
   * - energy
     - tt
     - 1
     - 2.8
   * - all benches
     -
     - 103
     - 749.6

The checks took 6.5 s for DRC, 0.8 s for LVS and 0.8 s for extraction, and the whole specification check 109.6 s of wall time. CI as a whole took 276 s of wall time: 96 s of tests, 63 s of views, 1 s of layout and 112 s of sign-off.

The budget of the plan (*Clocked comparator sizing tool, architecture*, section 9) sets 13 CPU minutes for the offset row, 1 minute for supply and 1 minute for delay, energy and kickback, about 27 minutes for one SKY130 cell with its noise and faults. The runs measured 10.9 CPU minutes for offset, 1.4 minutes for supply and 0.2 minutes for the other benches, 12.5 minutes in all without noise and faults. Each delay run took under 2 s with its model loading, because ``signoff`` writes the model sections out, so the 5.5 s per start of the plan does not arise. On two cores the benches would take about 6.3 minutes of wall time.
