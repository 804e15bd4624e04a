..
   ==============================================================================
   layout_check.rst  the project's layout check and its planted cases
   ==============================================================================

Layout check of strongarm_sky130
================================

1. Purpose
----------

``signoff`` judges DRC, LVS and the figures of the extracted cell, but not whether the input pair shares a common centroid, whether the guard rings are closed and tied, or whether the two halves of the cell load their nodes alike. The project's layout check confirms these features. It reads the built GDS and Magic's flat extraction of it, and never the generator's intent. ``make check-layout`` extracts and checks every layout in ``build/layout/``, and CI runs it after ``make layout``.

2. Design
---------

``checks/extract.tcl`` reads the GDS in Magic, flattens the top cell and writes one extraction file with every device, node and coupling capacitor at its position in the top cell. ``checks/layout_check.py`` reads that file and the GDS with KLayout's Python module. Each device of the extraction is paired with the gate polygon of the GDS that holds its position, and the drawn gate area must agree with the extracted W times L within 10 %. The margin is wide because Magic takes a finger's width as the mean of its two diffusion edges, and it is there to catch a wrong unit or a mismatched file, not a size.

Each device is then given its role from the extraction's connectivity alone. The input devices are the NMOS on INP and INN, and the net that they all share is the tail node. The tail device joins the tail node to VSS, and its gate net is the clock net of the check. The integration nodes are the other terminals of the INP and the INN devices, and the latch outputs are the drains of the latch NMOS over them. The table gives every role and how it is recognised.

.. list-table::
   :header-rows: 1

   * - Role
     - Recognised by
   * - input
     - NMOS with its gate on INP or INN
   * - tail
     - NMOS between the tail node and VSS
   * - latch_n
     - NMOS between an integration node and a latch output, gated by the other latch output
   * - latch_p
     - PMOS between VDD and a latch output, gated by the other latch output
   * - reset_integration, reset_latch
     - PMOS between VDD and an integration node or a latch output, gated by the clock net
   * - output_n, output_p
     - NMOS or PMOS between its supply and OUTP or OUTN, gated by a latch output
   * - clock_buffer
     - inverter stages from CLK to the clock net, where the clock net is not CLK itself
   * - dummy
     - every terminal and the gate on one supply

A missing or unreadable file, a line of the extraction that is not parsed, a device that lies on no gate of the layout and a device that no role fits each end the check with an error line and a failing exit status.

3. Checks and limits
--------------------

Every check prints what it measured on one line that starts with ``pass`` or ``FAIL``. The last line is ``LAYOUT CHECK PASS`` or ``LAYOUT CHECK FAIL``, and only the first gives a zero exit status. The table gives each check and its pass condition.

.. list-table::
   :header-rows: 1

   * - Line
     - Pass condition
   * - common centroid
     - The gate-area centroids of the INP and the INN devices coincide within 0.05 um in x and in y.
   * - segments
     - Each device has at least two segments, and along x, and along y where the pair spans more than one row, neither device's segments lie wholly beyond the other's.
   * - p-tap ring
     - A hole of one merged p-tap polygon holds every gate of the tail, the input pair and the latch NMOS, and the tap is wired to VSS.
   * - n-tap ring
     - A hole of one merged n-tap polygon in the n-well holds every gate of the latch PMOS and the reset switches, and the tap is wired to VDD.
   * - balance integration
     - The capacitances of the two integration nodes differ by at most 0.3 % of their mean.
   * - balance latch
     - The capacitances of the two latch outputs differ by at most 1 % of their mean.
   * - clock coupling integration, latch, input, output
     - The coupling capacitances of the clock net to the two nodes of the pair differ by at most 1 % of their mean. The pairs are the integration nodes, the latch outputs, INP and INN, and OUTP and OUTN.

A segment is a run of adjacent fingers of one device within a row. A run is cut where it crosses the pair's axis, so that the two middle halves of an ABBA row count as two segments. A ring's net is traced by KLayout from the tap through the contacts and metals to a label of the top cell.

The capacitance of a node is the extracted wiring, its capacitance to substrate and every coupling capacitor that names it, plus the junctions of the device terminals on it. Each terminal adds its area and perimeter from the extraction times the coefficients of the table below. The coefficients are the zero-bias junction capacitances of the kit's models at tt and 27 °C. Zero bias gives the largest junction, so that a difference of diffusion weighs at least as much as it does in operation. The gate capacitance of the devices on a node is not counted, because W and L are held to the schematic by LVS and the layout adds only wiring and junctions.

.. list-table::
   :header-rows: 1

   * - Device
     - Per area (fF/um²)
     - Per perimeter (fF/um)
   * - sky130_fd_pr__nfet_01v8
     - 1.347
     - 0.0367
   * - sky130_fd_pr__pfet_01v8
     - 0.738
     - 0.0991

In the direct-clocked cell the CLK pin drives the tail and the four reset switches, so CLK is the clock net that the coupling check bounds. In the first cell a two-inverter clock buffer drove them, and its output was the clock net.

4. Planted cases
----------------

``tests/layout.test`` draws the clean cell from the committed sizes, extracts it and checks it. Each planted case is built from the clean layout or its extraction by a script in ``tests/cases/layout/``, which prints that it builds a deliberate test case. A planted layout is extracted again before it is checked. The table lists the cases and the line that each must fail or pass.

.. list-table::
   :header-rows: 1

   * - Test
     - Script
     - Case
     - Expected
   * - layout-2.1
     - ``ring_gap.py``
     - a 0.5 um gap through the p-tap ring, its contacts and its wiring beside the NMOS core
     - p-tap ring fails
   * - layout-2.2, layout-2.3
     - ``side_by_side.py``
     - one input row without diffusion, so that the other row holds INN beside INP, or INP beside INN
     - common centroid and segments fail
   * - layout-2.4, layout-2.5
     - ``centroid.py``
     - the upper INP or INN segment moved down by 0.2 um, its fingers drawn on to the gate bar, so that the centroids lie 0.1 um apart
     - common centroid fails
   * - layout-2.6
     - ``centroid.py``
     - the upper INP segment moved down by 0.08 um, centroids 0.04 um apart
     - common centroid passes
   * - layout-2.7
     - ``extra_strip.py``
     - 0.2 um of diffusion added beyond the outer source strip of the latch NMOS on integration_p
     - balance integration fails
   * - layout-2.8, layout-2.9
     - ``wire.py``
     - a stub of metal on integration_p or on integration_n, its length found by bisection on the extracted difference to land at 0.31 % within 0.008 %
     - balance integration fails
   * - layout-2.10
     - ``wire.py``
     - the same stub on integration_p landing at 0.29 %
     - balance integration passes
   * - layout-3.1 to layout-3.15
     - ``edit_extraction.py``
     - the latch_p node's capacitance, or the clock's coupling to one node of each of the four pairs, edited to 1.02 % over or under its partner, or 0.98 % apart
     - the named line fails at 1.02 % in both orders and passes at 0.98 %
   * - layout-4.1 to layout-4.4
     - none
     - a missing layout, a missing extraction, the kit nokit, a cell that the layout does not hold
     - error
   * - layout-4.5 to layout-4.8
     - ``edit_extraction.py``
     - a device line cut off half way, a line of no known kind, a latch PMOS gated from a net that nothing else has, a device moved 5 um away from its gate
     - error
   * - layout-4.9
     - none
     - the extraction script given a missing layout
     - no extraction and a failing exit status

The centroid, wire and edit cases each sit just past or just inside their bound, and the wire and edit cases are built in both orders, so that a check that took the larger of the two nodes the wrong way round would fail one of them.

5. Figures against a hand sum and the models
--------------------------------------------

``layout-5.1`` sums the capacitance of integration_p by hand from the extraction's own lines, in Tcl and apart from the check's Python, and requires the check's figure within 0.2 %. ``layout-5.2`` runs ngspice on the kit's models and takes the zero-bias junction capacitance per area and per perimeter from the drain capacitance of devices with a 10 um² drain and with 100 um more perimeter. The models take the perimeter with the gate edge in it, so the reference device has a perimeter equal to its width. The check's coefficients must agree within 2 %.

6. Layout of the first cell
---------------------------

This section describes the layout of the first cell, with its clock buffer, as the check found it in the runs named below. The redrawn direct-clocked cell, its floorplan and its check figures are in the note Direct clock and wiring budget of strongarm_sky130.

The layout generator draws each input row as two half rows, one per input, placed by one line each, with their inner strips meeting on the axis. The drawn geometry of the pair is the same as that of the single-row generator before it, which a per-layer XOR of the two flattened layouts confirmed.

The clock net leaves the buffer down the axis to the clock line over the reset switches, and two mirror-image branches of metal4 carry it from the line's ends down over the sides of the n-tap ring to two gate contacts of the tail, one on each side. A VSS plate of metal4 covers the crossing of the integration nodes between the input rows, and metal1 tied to the n-tap ring's top screens the crossing of the latch outputs from the buffer above it. Before this route, the clock ran down the axis over both crossings and coupled 13.7 % more to integration_p than to integration_n and 2.4 % more to latch_n than to latch_p, because integration_p crosses in metal2 over the metal1 of integration_n.

The inputs cross over the tail in a twisted crossing. Each input runs in metal3 from its lower-row contact to the axis and in metal2 from the axis out to its lane, so that the two halves are mirror images under the tail's gate contacts. The two cannot change layers at one point, so INP drops past the lower run to a short jog run under it, away from the contacts, and comes back up beyond INN's via. With a straight crossing, INN in metal3 over INP in metal2, the clock coupled 37 % more to INN than to INP, and a 1 mV input through the kickback bench's 1 kOhm sources decided the wrong way at ff_hot.

The table gives the check's figures on the clean cell, from the layout-check part of ``.ci/run`` on a clean clone of commit 0c17d55. The cell measures 9.13 um by 21.28 um.

.. list-table::
   :header-rows: 1

   * - Line
     - Figure
     - Limit
   * - common centroid
     - 0.0000 um in x and in y
     - 0.05 um
   * - segments
     - 2 per input, alternating in x and y
     - at least 2
   * - p-tap ring
     - closed round 22 gates, on VSS
     -
   * - n-tap ring
     - closed round 8 gates, on VDD
     -
   * - balance integration
     - 8627.24 aF against 8606.96 aF, 0.235 %
     - 0.3 %
   * - balance latch
     - 4090.52 aF against 4093.90 aF, 0.082 %
     - 1 %
   * - clock coupling integration
     - 64.035 aF against 64.323 aF, 0.45 %
     - 1 %
   * - clock coupling latch
     - 128.610 aF against 129.164 aF, 0.43 %
     - 1 %
   * - clock coupling input
     - 356.022 aF against 356.312 aF, 0.08 %
     - 1 %
   * - clock coupling output
     - 14.954 aF against 14.954 aF, 0.00 %
     - 1 %

The balance of the integration nodes has 0.065 % of room. The stub of local interconnect that lengthens integration_n's reset connection, to make up for the metal2 step of integration_p, already stands at its clearance, and a larger screen over the crossing would add more to integration_p than the stub can make up for.

The new clock route added 2.34 fF of wiring to the clock net, and the twisted crossing about 0.2 fF to 0.46 fF to each input. Runs of ``signoff sim signoff/strongarm_sky130.toml`` with the delay, energy and kickback benches on a copy of the project before the two changes, and on one after them, gave the figures below. The kickback figures before the change are those of the last sign-off run before it. Decision time and energy were unmet before the change and stay unmet. The 5 mV kickback row is a stretch row and was unmet before.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - decision time at ss_cold
     - 673.58 ps
     - 686.24 ps
   * - decision time at tt
     - 392.99 ps
     - 400.86 ps
   * - energy at tt
     - 287.68 fJ
     - 295.47 fJ
   * - kickback at tt, ss_cold, ff_hot
     - 7.3 mV, 4.7 mV, 16.6 mV
     - 7.34 mV, 4.71 mV, 16.52 mV

7. Faults
---------

``signoff/strongarm_sky130.toml`` names three faults, each a patch in ``tests/faults/`` whose first lines say that it is a deliberate test bug. ``signoff run`` plants each in a copy of the project, builds the copy and requires that a check which passes on the clean copy fails. The table gives the three faults.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Build
     - Must fail
   * - half_tail
     - halves the tail width that the sizing search returns, after the search, with context lines that hold no values
     - ``make views layout``
     - spec:decision_time
   * - broken_guard_ring
     - leaves a 0.5 um gap in the right side of the p-tap ring round the NMOS core, through its tap, contacts, local interconnect and metal1
     - ``make layout``
     - ``make check-layout``, which must print ``no closed p-tap ring``
   * - shifted_pair
     - moves the upper INN segment outward by one finger pitch, with its routing following it
     - ``make layout``
     - ``make check-layout``, which must print ``FAIL  common centroid``

In the sign-off run of ``.ci/run`` on a clean clone of commit 0c17d55, broken_guard_ring and shifted_pair were caught. The shifted pair also fails the integration balance and the clock coupling of the integration nodes, because the moved segment's drains move their wiring.

The half_tail fault cannot be caught yet, and it stands in ``signoff/pending``. The decision_time row fails without the fault, so the fault proves nothing until decision_time is met with the full tail. The table gives the predicted and extracted decision times with the full tail and with half of it. The predictions are the size step's, with its wiring allowance. The extracted figures come from the same sign-off run, those with half the tail from the fault's own run and those with the full tail from the decision_time row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full tail, predicted
     - Full tail, extracted
     - Half tail, predicted
     - Half tail, extracted
   * - tt
     - 375.2 ps
     - 400.9 ps
     - 466.1 ps
     - 481.3 ps
   * - ss_cold
     - 667.3 ps
     - 686.2 ps
     - 827.1 ps
     - 791.2 ps
   * - ff_hot
     - 273.6 ps
     - 301.9 ps
     - 330.2 ps
     - 367.5 ps

The size step prints 827 ps at ss_cold for the tail halved, the prediction in the table. Halving the tail adds 105 ps at ss_cold after extraction against 160 ps predicted. With the tail halved the cell misses 600 ps at ss_cold only. A redesigned cell that met 600 ps at ss_cold by more than about 105 ps would meet it with half the tail as well, and the fault would then stay uncaught by design, which the size step's prediction shows before any layout is drawn.

8. What the check leaves out
----------------------------

The check is written for the StrongARM of this release, and the limits below are known.

* The roles are those of the StrongARM with output inverters. The preamplifier cell needs roles of its own, and the check fails on it until they exist, because its devices cannot be assigned.
* The extraction is Magic's typical style only. The balance at the high and low passives of the corners is not checked, but it scales alike on both halves of a mirror-image cell.
* The junction coefficients are taken at zero bias and tt.
* Only the line kinds of a flat extraction of this cell are parsed. A line of any other kind, such as one that joins two labels of one net, ends the check with an error and must be taught to the parser before the check can pass.
* A ring is recognised by a hole of one merged tap polygon. Two rings that touch would merge into one polygon, which still has a hole round each core, so each core is still judged by its own hole.
