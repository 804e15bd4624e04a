..
   ==============================================================================
   transient_noise.rst  transient noise method, checks and noise figures
   ==============================================================================

Transient noise of strongarm_sky130
===================================

1. Runs
-------

The figures of this note come from the runs in the table below. Each names its command and the commit it ran on. Runs with ``signoff sim`` use the layout's extraction unless they name ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
   * - sign-off
     - ``.ci/run`` on a clean clone with an empty HOME, with ``nproc`` at 8, and its ``signoff run signoff/strongarm_sky130.toml``
     - 107d468
   * - static checks
     - ``tclsh bin/compsize noise-checks build/benches/strongarm_sky130/noise.tcl build/design/strongarm_sky130.spice CORNER INTERVAL FOLDER``, at each corner and interval of section 4
     - 92b2572
   * - five runs at tt
     - ``signoff sim signoff/strongarm_sky130.toml noise --corner tt``, five times
     - 92b2572
   * - schematic at tt
     - ``signoff sim signoff/strongarm_sky130.toml noise --corner tt --schematic``
     - 92b2572
   * - two more at ff_hot
     - ``signoff sim signoff/strongarm_sky130.toml noise --corner ff_hot``, twice
     - 92b2572
   * - noise tests
     - ``tclsh tests/noise.test``
     - 647445a

2. Method
---------

ngspice has no device noise in a transient, so the noise bench gives every MOSFET of the netlist that it is handed a channel-noise current from drain to source. The current is a unit trnoise source, 1 V rms over samples an interval NT apart, times the root of 4 k T G / (2 NT), because such a source has a one-sided density of 2 NT V\ :sup:`2`/Hz. The noise conductance G follows the device at every time step. From the smoothed pinch-off overdrives U\ :sub:`f` and U\ :sub:`r` at the source and drain ends, each taken in the body-referred form (V\ :sub:`GB` - V\ :sub:`T0`) / n - V\ :sub:`SB` with a softplus of kT/q, the conductance is given by the equation below.

    G = a (U\ :sub:`f` - U\ :sub:`r`)\ :sup:`2` / (U\ :sub:`f` + U\ :sub:`r`) + 2 b U\ :sub:`f` U\ :sub:`r` / (U\ :sub:`f` + U\ :sub:`r`)

The first term is a U\ :sub:`f` in saturation and vanishes in a channel at zero V\ :sub:`DS`. The second is b U in such a channel and vanishes in saturation. Both are flat in V\ :sub:`DS` near zero, so that a switch's own noise voltage adds nothing to its noise. In weak inversion U\ :sub:`f` follows the exponential of the gate voltage, as the current does.

The bench calibrates a and b on the netlist it runs, at three static cases of the cell. One ngspice start lists every expanded MOSFET and solves the operating point of the three cases. A second start holds an isolated copy of every device at its terminal voltages in each case, and reads its drain noise density from ``.noise`` between 0.9 GHz and 1.1 GHz, its threshold, its threshold with the body reversed by 0.2 V more, and its drain current with the drain raised by 1 mV. A device takes its threshold and slope factor from the first case in which it conducts, a = S / (4 k T (U\ :sub:`f` - U\ :sub:`r`)\ :sup:`2` / (U\ :sub:`f` + U\ :sub:`r`)) from the first in which it is saturated, and b from the conductance at its terminals in the first in which its channel is in triode. A device with no such case takes the median of its type per width. Devices in parallel, as the extraction splits the fingers, share one source whose a and b are their sums.

A switch takes its terminal conductance and not its ``.noise`` density, for two reasons. The kit's noise model gives a 1 um reset switch at zero V\ :sub:`DS` a density of 0.64 times 4 k T g\ :sub:`ds` at tt, where thermal equilibrium demands 4 k T times the conductance at the terminals. The model's own g\ :sub:`ds` of 324 uS also leaves out the diffusion resistances of the schematic netlist, which bring the conductance at the terminals to 241 uS. Either way the reset node would not show kT/C.

Every listed MOSFET that is not a kit device of the cell is read once more at the three cases. One that carries more than 1 nA or conducts more than 1 uS in any case fails the run, as does a failed simulation, a cycle that the log does not give, fewer than 3 levels strictly between 0 % and 100 %, or a fit that does not converge.

The bench then finds the trip point without noise by the offset bench's bisection, 11 probes of two cycles, and steps the input over plus or minus 2.5 predicted sigma in 9 levels of 64 decisions. The levels take turns with a stride of 5, so that no level sits in one stretch of a run, and the 576 cycles run as four runs of 144 side by side. A maximum-likelihood probit fit gives sigma and its standard error. A cycle whose outputs are less than half the supply apart when the evaluation phase ends counts by the sign of its outputs and is reported as slow.

3. Static cases
---------------

The three static cases of the table below tie the sources to ``.noise`` and to kT/C. Each holds the cell with ideal sources, an inductor of 1 mH that fixes a DC level, or a noiseless resistor, and compares the variance of a node in a 200 ns transient with the sources against the reference, within 15 %.

.. list-table::
   :header-rows: 1

   * - Case
     - Conducting
     - Held
     - Compared
     - Reference
   * - evaluation
     - input pair, tail
     - CLK at VDD, integration nodes at VDD through 1 mH and 5 kOhm, latch outputs at VDD
     - integration node difference
     - ``.noise`` from 1 / 200 ns to 1 / (2 NT)
   * - regeneration
     - latch NMOS and PMOS
     - CLK at VDD, integration nodes at VDD less the latch NMOS and PMOS thresholds, latch outputs across 2 / g\ :sub:`m` of the latch
     - latch output difference
     - ``.noise`` over the same band
   * - reset
     - reset switches
     - CLK and the internal clock at VSS
     - one integration node
     - kT/C, C read at 1 GHz

Two cases differ from the plan's table, because the plan's would have tested nothing useful. The plan holds the integration nodes at VDD less the latch threshold in the regeneration case. There both latch pairs conduct 4.5 nA at tt on the schematic, a node bandwidth of a few MHz, and the transient of a 1 mV decision shows the latch PMOS joining only when the integration nodes have fallen a PMOS threshold further, to about 0.25 V at tt. The case holds them there, or at VSS where the two thresholds exceed VDD, as at ss_cold. The bridge across the latch outputs leaves the latch the conductance of one side's transconductance, so that the case is stable and its bandwidth that of regeneration. The reset case holds CLK at VSS, so that the reset switches conduct and the tail does not. The evaluation case loads each integration node with 2 fF, about the wiring of the drawn cell, because on the bare nodes of the direct-clocked schematic ngspice's time step collapsed on an integration node in four of six runs of that case at tt. The first cell's schematic with its clock buffer ran clean in three of three, and the direct-clocked schematic with the 2 fF loads in seven of seven.

4. Sample interval
------------------

A trnoise sample that meets a corner of the clock or the inputs can leave ngspice two breakpoints a rounding error apart, and the run then stops with a time step too small. The bench therefore starts each input step half a clock edge after the quarter period, so that every corner lies on an odd multiple of 25 ps, and takes NT as 50 ps over an odd number, which puts every corner midway between two samples. The table gives the ratio of each static check at the three candidates that bracket the limit, on the schematic.

.. list-table::
   :header-rows: 1

   * - NT
     - Corner
     - evaluation
     - regeneration
     - reset
   * - 50/3 ps
     - tt
     - 0.920
     - 0.905
     - 0.831
   * - 50/3 ps
     - ss_cold
     - 0.943
     - 0.972
     - 0.888
   * - 50/3 ps
     - ff_hot
     - 0.964
     - 0.938
     - 0.787
   * - 10 ps
     - tt
     - 0.966
     - 0.873
     - 0.935
   * - 10 ps
     - ss_cold
     - 0.980
     - 0.956
     - 0.899
   * - 10 ps
     - ff_hot
     - 1.018
     - 0.918
     - 0.865
   * - 50/7 ps
     - tt
     - 1.012
     - 0.942
     - 0.937
   * - 50/7 ps
     - ss_cold
     - 1.054
     - 0.916
     - 0.989
   * - 50/7 ps
     - ff_hot
     - 1.028
     - 0.933
     - 0.928

The bench uses NT = 50/7 ps, with a transient step of at most NT. At 50/3 ps the reset case fails at tt and ff_hot, because the sinc\ :sup:`4` fall of the linearly interpolated trnoise spectrum cuts the variance of a node whose bandwidth is several GHz. 10 ps passed in this run, but with the reset case at ff_hot 1.5 % and the regeneration case at tt 2.3 % inside the bound. Two runs of the same checks at 50/7 ps and tt, the one in the table and one before it on the same method, differed by 3 % to 6 % in each case, so 10 ps would fail about as often as it passes. 50/7 ps is therefore the largest interval of the set that passes every check at every corner with room for that scatter, at least 6.6 %. The same spectral fall costs the regeneration case 6 % to 8 % at 50/7 ps, so the bench reads the latch's share of the noise a few percent low.

5. Latch and reset alone
------------------------

A run of the bench on the schematic at tt with only the latch and reset sources, ``noise-5.2``, gave 0.171 mV, with a standard error of 0.012 mV. The model's latch term, the reset noise of both integration nodes and the latch noise divided by the integration gain, is 0.146 mV for the same sizes without wiring, a ratio of 1.17, within the 25 % that the test allows. Two more runs of the same test read 1.19 and 1.20. With a standard error of 7 % on each figure, such a ratio passes the 25 % bound only about four times in five, so ``noise-5.2`` stands in ``tests/misses`` and does not gate CI, because a random draw is a score and not a gate. The model reads the latch and reset noise low, which the model correction of a later step must take up.

6. Predicted against simulated
------------------------------

The bench on the schematic at tt read 0.454 mV, with a standard error of 0.032 mV. Equation (4.6) with the latch term predicts 0.567 mV for the schematic, a ratio of 0.80 of simulated to predicted. The integrator model stops its gain at the latch threshold while the pair goes on integrating as the latch NMOS pull down, so it overstates the pair's noise.

7. Figures after extraction
---------------------------

The table gives the input_noise row as the sign-off run measured it on the extracted cell, with the standard error of each fit.

.. list-table::
   :header-rows: 1

   * - Corner
     - noise_sigma_mv
     - Standard error (mV)
     - Levels strictly inside
     - Slow decisions
   * - tt
     - 0.419
     - 0.031
     - 5
     - 0
   * - ss_cold
     - 0.401
     - 0.027
     - 8
     - 2
   * - ff_hot
     - 0.452
     - 0.037
     - 5
     - 0

The row is met at every corner of this run. The design aims at 0.50 mV after extraction, three standard errors under the limit, and ff_hot does not hold that aim. Two more runs of the bench at ff_hot on the extracted cell, at commit 92b2572, read 0.498 mV and 0.572 mV, with standard errors of 0.040 mV and 0.043 mV, so the three runs average 0.507 mV. A sign-off run can therefore read ff_hot over 0.6 mV by chance, roughly one run in twenty at the spread of these three, and the sizing search of the later step must bring ff_hot under 0.50 mV.

At ss_cold, 2 decisions of 576 were still short of half the supply when the evaluation phase ended. There the latch NMOS and PMOS thresholds, 0.95 V and 0.86 V, add up to more than the 1.62 V supply, so the latch has almost no gain near its balance point and an input on the trip point takes long to resolve.

8. Run-to-run scatter
---------------------

trnoise does not repeat from run to run, even with a fixed seed. Five runs of the bench at tt on the extracted cell gave the figures below.

.. list-table::
   :header-rows: 1

   * - Run
     - noise_sigma_mv
     - Standard error of the fit (mV)
   * - 1
     - 0.3997
     - 0.0297
   * - 2
     - 0.4194
     - 0.0307
   * - 3
     - 0.4218
     - 0.0308
   * - 4
     - 0.3996
     - 0.0299
   * - 5
     - 0.4201
     - 0.0305

The five figures have a mean of 0.412 mV and a standard deviation of 0.011 mV, 2.8 % of the mean, with a range of 0.400 mV to 0.422 mV. Each fit puts its own standard error at about 0.030 mV. The scatter of five runs is itself uncertain by about a third, and these five spread less than the fits' errors lead one to expect, which independent runs would do about one time in thirty. The margin of section 7 is therefore taken from the fits' errors, the larger of the two.

9. Cost
-------

The bench makes 7 ngspice starts at each corner: the operating points and the device copies of the calibration, the coarse pass and four runs of 144 cycles, 598 cycles in all. Run alone at tt on the extracted cell (the first of the five runs of section 8), its runs took 1397 s, 2.4 s a cycle, and the bench 371 s of wall time with its four runs side by side. In the sign-off run of ``.ci/run``, where every bench and corner ran side by side on 8 cores, ``bin/compsize costs`` gave 7 starts and 2312 s to 2338 s of run time at each corner, the specification check took 623 s of wall time and CI 1023 s in all, of which 336 s were tests.

The plan (*Clocked comparator sizing tool, architecture*, section 9) estimated 8 CPU minutes of noise for a cell's three corners at 0.23 s a cycle. Alone the bench needs about 70 CPU minutes, nine times as much. Runs of 12 cycles of the extracted cell at tt, copies of one run of the bench with parts of the sources taken out, show where it goes. The trnoise breakpoints, after each of which ngspice cuts its step to a tenth, give 4.4 times as many time points and 3.6 times the time of the same run without noise, the noise currents take 1.8 times more, nearly all of it in evaluating the devices, whose load time rose from 6.4 s to 11.1 s against 8 % more Newton iterations, and the overdrive nodes and the root 1.5 times more again. The extracted cell also holds 44 devices where the schematic holds 19. The cell of this note fits a CI run of 17 minutes on 8 cores, but four cells on 2 cores would not fit the plan's 60 minutes at this cost. The plan's own cuts, in its order, are a coarser time step in the benches that only read a decision, where the offset runs took 1128 s in that CI run, and the coarse pass, which here is already a noiseless bisection of 22 cycles.

10. Known weaknesses
--------------------

* The saturation term does not follow the rise of g\ :sub:`m` with V\ :sub:`DS`. The pair is calibrated at the start of evaluation, where V\ :sub:`DS` is largest. The g\ :sub:`m` of a 2 um input device at the evaluation bias of ff_hot falls by about 23 % between a V\ :sub:`DS` of 1.86 V and the 1.05 V at which integration ends, while its gamma stays between 1.65 and 1.77, so the pair's noise power is read up to that much high late in integration.
* The conduction term of a device in triode with a large V\ :sub:`DS`, such as the tail during evaluation, is fitted at one point only. The tail's noise is common to both sides and reaches the difference only through mismatch.
* The threshold's body effect is linear in V\ :sub:`SB`, from a step of 0.2 V at the calibration point.
* The noise bench runs no static check on the netlist it measures. The checks run in the tests on the schematic at tt and in the study of section 4 at every corner.
